Coetherm bias start-up from zero current
.option num_threads=1 method=gear
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/trim_dac.spice
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven enraw 0 pwl(0 0 1u 0 1.002u {vdd})
xben enraw 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xb en vbp vbq vbpd ibp vbt vdd 0 bias

* comparator reference load
vmeas vdd ibpm 0
xload ibp ibp ibpm ibpm sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA tail copy on the filtered gate, feeding a copy of the input pair at vcm +- 0.5 mV
xtail src vbt vdd vdd sky130_fd_pr__pfet_01v8 w=272 l=4 nf=34 ad=39.4 as=39.4 pd=308 ps=308
vinp inp 0 0.4505
vinn inn 0 0.4495
xin1 da inp src src sky130_fd_pr__pfet_01v8_lvt w=672.18 l=0.97 nf=68 ad=97.5 as=97.5 pd=692 ps=692
xin2 db inn src src sky130_fd_pr__pfet_01v8_lvt w=672.18 l=0.97 nf=68 ad=97.5 as=97.5 pd=692 ps=692

vda da 0 0.3
vdb db 0 0.3

* trim DAC at code 128, its outputs held near the folding nodes' level
vfa fa 0 0.3
vfb fb 0 0.3
rcode1 lo 0 1k
rcode2 hi vbench 1k
xdac lo lo lo lo lo lo lo hi fa fb vbpd vdd 0 trim_dac

.tran 2n 12u
.control
save all @m.xb.xm4.msky130_fd_pr__pfet_01v8[id]
run
let iref = i(vmeas)
let itail = i(vda) + i(vdb)
let ipair = i(vdb) - i(vda)
let idac = i(vfa) + i(vfb)
let icore = @m.xb.xm4.msky130_fd_pr__pfet_01v8[id]
.include $ROOT/benches/measure/bias_start.inc
.endc
.end
