* OTA loop testbench core: sc_amp with static phases and code, out into the ADC and preamp
.include $ROOT/circuit/sc_amp.spice
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
.include $ROOT/benches/include/vcm.inc

* trim code from static logic levels through 1 kohm; low7 drives t0 to t6, high drives t7
.param low7=0 high=1
vlow codelo 0 {low7*vdd}
vhigh codehi 0 {high*vdd}
rt0 t0 codelo 1k
rt1 t1 codelo 1k
rt2 t2 codelo 1k
rt3 t3 codelo 1k
rt4 t4 codelo 1k
rt5 t5 codelo 1k
rt6 t6 codelo 1k
rt7 t7 codehi 1k
xbias vbench vbp vbq vbpd ibp vbt vdd 0 bias
xpnp e1 e8 vbq vdd 0 pnp_pair

* phase held by static levels: sel = 1 holds phi1 (reset), sel = 0 holds phi2
.param sel=1
vphi1 p1raw 0 {sel*vdd}
vphi2 p2raw 0 {(1-sel)*vdd}
xbp1 p1raw 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_2
xbp2 p2raw 0 0 vbench vbench phi2 sky130_fd_sc_hd__buf_2
rcal cal 0 1k
rready ready 0 1k
xph phi1 phi2 cal ready s1 s1b s8 s8b rst rstl strobe clkl vdd 0 phase_drivers
xamp e1 e8 vcm out s1 s1b s8 s8b rst rstl t0 t1 t2 t3 t4 t5 t6 t7 vbp vbt vbpd vdd 0 sc_amp

.include $ROOT/benches/include/summing_dc.inc

* loop injection across sc_amp's output wire (rwout, 5 ohm)
* A floating current source across the resistor is a series voltage source of 5 ohm times its
* current, and a current source into out is the current injection.
iloopv xamp.otaout out dc 0 ac 0
iloopi 0 out dc 0 ac 0

* next stages
cadc out 0 2p
rswap swap 0 1k
rswapb swapb vbench 1k
xpre out vcm swap swapb pp pn ibp vdd 0 preamp
cstrobe strobe 0 30f
