* Coetherm switched-capacitor amplifier, gain Cs/Cf = 5
.subckt sc_amp e1 e8 vcm out s1 s1b s8 s8b rst t0 t1 t2 t3 t4 t5 t6 t7 vbp vbpd vdd vss
xsw e1 e8 ctop x out s1 s1b s8 s8b rst vcm vdd vss switches
xcap ctop x out vss cap_array
xota vcm x out fa fb vbp vdd vss ota
xdac t0 t1 t2 t3 t4 t5 t6 t7 fa fb vbpd vdd vss trim_dac

* vcm decoupling, 3.2 pF
xdec1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdec2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdec3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdec4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
