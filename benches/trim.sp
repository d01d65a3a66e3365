Coetherm trim DAC span and linearity at the OTA input
.option num_threads=1
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/pnp_pair.spice
.include $ROOT/circuit/ota.spice
.include $ROOT/circuit/trim_dac.spice
.include $ROOT/circuit/cap_array.spice
.include $ROOT/circuit/switches.spice
.include $ROOT/circuit/sc_amp.spice
vdd vdd 0 {vdd}
.include $ROOT/benches/include/vcm.inc
vbench vbench 0 {vdd}
xbias vbench vbp vbq vbpd ibp vbt vdd 0 bias
xpnp e1 e8 vbq vdd 0 pnp_pair
xibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* held in phi1: reset, load and e1 switches on, OTA in unity gain
rs1 s1 vbench 1k
rs1b s1b 0 1k
rs8 s8 0 1k
rs8b s8b vbench 1k
rrst rst vbench 1k
rrstl rstl vbench 1k

* code bits from static logic levels through 1 kohm; the code is the swept voltage on vcode
vcode code 0 0
bb0 b0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bb1 b1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb4 b4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb5 b5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bb6 b6 0 v = v(vdd) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bb7 b7 0 v = v(vdd) * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
rt0 t0 b0 1k
rt1 t1 b1 1k
rt2 t2 b2 1k
rt3 t3 b3 1k
rt4 t4 b4 1k
rt5 t5 b5 1k
rt6 t6 b6 1k
rt7 t7 b7 1k

xamp e1 e8 vcm out s1 s1b s8 s8b rst rstl t0 t1 t2 t3 t4 t5 t6 t7 vbp vbt vbpd vdd 0 sc_amp
cadc out 0 2p

.control
* every code at the corner's temperature
dc vcode 0 255 1
let level = v(out)
.include $ROOT/benches/measure/trim.inc

* codes 0, 128 and 255 at both ends of the range
option temp = -40
dc vcode 0 255 127.5
let ends = v(out)
set side = cold
set celsius = -40
.include $ROOT/benches/measure/trim_ends.inc

option temp = 125
dc vcode 0 255 127.5
let ends = v(out)
set side = hot
set celsius = 125
.include $ROOT/benches/measure/trim_ends.inc
.endc
.end
