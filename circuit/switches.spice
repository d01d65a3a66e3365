* Coetherm input and reset switches
.subckt switches e1 e8 ctop x out s1 s1b s8 s8b rst rstl vcm vdd vss

* e1 gate, lvt NMOS for 0.5 to 0.85 V inputs
* The PMOS half is off at ss_cold, so the NMOS alone must stay near 5 kohm at 0.85 V
* with its threshold 3 sigma high.
xn1 e1 s1 ctop vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=12.3 ps=12.3
xp1 e1 s1b ctop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* e8 gate
xn8 e8 s8 ctop vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=12.3 ps=12.3
xp8 e8 s8b ctop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset across Cf, the smallest that keeps its pole with the 2.2 pF summing node
* five times above the phi1 unity-gain frequency (158 MHz against 24 MHz at ss_cold)
* Its p-well is isolated in deep n-well and held at vcm. With the well on vss the junction
* on x leaked about 0.1 nA at ff_hot, which ramps out through Cf during the amplify phase.
xr x rst out vcm sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* half-size dummy on x, switched by the complement, takes back the reset switch's channel charge
xrd x rstb x vcm sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrip rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load on out in phi1 alone, 3.5 pF of MIM
* It sets the unity-gain loop's crossover in phi1 near 11 MHz, while the amplify phase keeps its
* own bandwidth. Its switch opens after the reset switch, so its channel charge lands on out
* once the summing node is isolated, and the amplify phase removes it.
xl out rstl lo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near 0.5 kohm, zero far above 11 MHz
xcl lo vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* wire loads, estimated
cw1 ctop vss 5f
cw2 x vss 3f
.ends
