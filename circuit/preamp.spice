* Comparator preamplifier with input swap switches
.subckt preamp inp inn swap swapb outp outn ibp vdd vss

* input swap
xswap1 ga swapb inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswap2 gb swapb inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswap3 gb swap inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswap4 ga swap inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias, 5 uA in and 5 uA to the tail
xref ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* The bulk goes to vdd, not to tail. Its body effect lifts the source by about 0.2 V at ff and
* 125 C, which keeps the pair saturated there, and costs little headroom at ss and -40 C.
xin1 outn ga tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2.4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ offset, 1.4 mV sigma
xin2 outp gb tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2.4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ offset, 1.4 mV sigma

* diode loads with cross-coupled pair
* The cross pair carries 0.7 of the diode current. That sets the gain near 10 and the step
* response within 75 ns, and leaves a wide margin to hysteresis under mismatch.
xdiode1 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode2 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross1 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcross2 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98

* wire loads, estimated
cwoutp outp vss 3f
cwoutn outn vss 3f
cwtail tail vss 2f
.ends preamp
