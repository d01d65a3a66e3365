* Finger merge test case with a shorted dummy and no transistor carrying the node's whole diffusion
.subckt cell d1 g1 s vss
X0 d1 g1 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X1 s s s vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0 ps=0 w=2 l=1
X2 d1 g1 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
.ends
