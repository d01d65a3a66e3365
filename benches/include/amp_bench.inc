* Amplifier testbench core: bias, phase drivers and sc_amp at code 128, out into the ADC and preamp
* Every leaf block is included, because a configuration of a drawn block lists that block alone.
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/pnp_pair.spice
.include $ROOT/circuit/ota.spice
.include $ROOT/circuit/trim_dac.spice
.include $ROOT/circuit/cap_array.spice
.include $ROOT/circuit/switches.spice
.include $ROOT/circuit/phase_drivers.spice
.include $ROOT/circuit/preamp.spice
.include $ROOT/circuit/sc_amp.spice
vdd vdd 0 {vdd}
.include $ROOT/benches/include/vcm.inc
.include $ROOT/benches/include/code128.inc
xbias vbench vbp vbq vbpd ibp vbt vdd 0 bias
rcal cal 0 1k
rready ready 0 1k
xph phi1 phi2 cal ready s1 s1b s8 s8b rst rstl strobe clkl vdd 0 phase_drivers
xamp e1 e8 vcm out s1 s1b s8 s8b rst rstl t0 t1 t2 t3 t4 t5 t6 t7 vbp vbt vbpd vdd 0 sc_amp

* next stages: ADC sampling capacitor and the comparator preamp
cadc out 0 2p
rswap swap 0 1k
rswapb swapb vbench 1k
xpre out vcm swap swapb pp pn ibp vdd 0 preamp
cstrobe strobe 0 30f
cclkl clkl 0 5f
