* Finger merge test case: the schematic that sets which fingers merge
.subckt cell d1 d2 g1 g2 g3 g4 g5 s out n sense vdd vss
xa d1 g1 s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.6 as=0.9 pd=4.6 ps=6.9
xb d2 g2 s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.6 as=0.9 pd=4.6 ps=6.9
xc out g3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=3 ad=0.6 as=0.6 pd=5.2 ps=5.2
xu n g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.15 as=0.3 pd=1.6 ps=2.2 mult=3 m=3
xk sense g5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.6 pd=2.6 ps=3.2
.ends
