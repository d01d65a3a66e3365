* Coetherm switched-capacitor amplifier, gain Cs/Cf = 5
.subckt sc_amp e1 e8 vcm out s1 s1b s8 s8b rst rstl t0 t1 t2 t3 t4 t5 t6 t7 vbp vbt vbpd vdd vss
xsw e1 e8 ctop x out s1 s1b s8 s8b rst rstl vcm vdd vss switches
xcap ctop x out vss cap_array
xota vcm x otaout fa fb vbp vbt vdd vss ota
xdac t0 t1 t2 t3 t4 t5 t6 t7 fa fb vbpd vdd vss trim_dac

* vcm decoupling, 3.2 pF
xdec1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdec2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdec3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdec4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads, estimated
* The OTA's output reaches the array and the switches over about 40 squares of metal 2. The
* loop bench injects across this resistor, so it must stay in series.
rwout otaout out 5
cwfa fa vss 10f
cwfb fb vss 10f
.ends
