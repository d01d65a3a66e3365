* Finger merge test case, written as Magic's ext2spice writes it
*
* n+ strip, 2 um fingers of l = 1, contacts 0.3 um apart: dummy, a, a, b, b, dummy over
* contacts s s d1 s d2 s s. The left dummy is shorted, the right one is off with its gate on
* vss, and both are given one side only; the right one carries the whole s node.
* p+ strip, 1 um fingers of l = 0.5: c, c, c over contacts vdd out vdd out. Its last finger
* is written the other way round.
* Three p+ units of 0.5/4, each with a 0.3 um drain and a 0.6 um source, the last written the
* other way round, and a unit dummy with both ends on vdd that carries the whole vdd node.
* k alone on its own n+, with a 0.3 um drain and a 0.6 um source.
.subckt cell d1 d2 g1 g2 g3 g4 g5 s out n sense vdd vss
X0 d1 g1 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X1 s vss s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=3 ps=23 w=2 l=1
X2 d2 g2 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X3 s s s vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0 ps=0 w=2 l=1
X4 d1 g1 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X5 d2 g2 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X6 out g3 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.5
X7 n g4 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.6 as=0.3 ps=2.2 w=0.5 l=4
X8 out g3 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.5
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.6 as=1.8 ps=15 w=0.5 l=4
X10 vdd g3 out vdd sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.5
X11 n g4 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.6 as=0.3 ps=2.2 w=0.5 l=4
X12 vdd g4 n vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.2 as=0.15 ps=1.6 w=0.5 l=4
X13 sense g5 vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=3.2 w=1 l=0.5
C0 out vss 1.5f
C1 s vss 0.4f
.ends
