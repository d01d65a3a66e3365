* Finger merge test case with a decimal comma
.subckt cell d1 g1 s vss
X0 d1 g1 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X1 d1 g1 s vss sky130_fd_pr__nfet_01v8 ad=0,3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
.ends
