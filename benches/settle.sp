Coetherm settling of a 100 mV input step in the amplify phase
.option num_threads=1

* bench clock, the fifth amplify phase held 3 us for the final value
vbench vbench 0 {vdd}
vp1 p1raw 0 pwl(
+ 0 0 10n 0 12n {vdd} 500n {vdd}
+ 502n 0 1010n 0 1012n {vdd} 1500n {vdd}
+ 1502n 0 2010n 0 2012n {vdd} 2500n {vdd}
+ 2502n 0 3010n 0 3012n {vdd} 3500n {vdd}
+ 3502n 0 4010n 0 4012n {vdd} 4500n {vdd}
+ 4502n 0)
vp2 p2raw 0 pwl(
+ 0 0 510n 0 512n {vdd} 1000n {vdd}
+ 1002n 0 1510n 0 1512n {vdd} 2000n {vdd}
+ 2002n 0 2510n 0 2512n {vdd} 3000n {vdd}
+ 3002n 0 3510n 0 3512n {vdd} 4000n {vdd}
+ 4002n 0 4510n 0 4512n {vdd} 7500n {vdd}
+ 7502n 0)
xbp1 p1raw 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_2
xbp2 p2raw 0 0 vbench vbench phi2 sky130_fd_sc_hd__buf_2
.include $ROOT/benches/include/amp_bench.inc

* 100 mV between the sampled and the amplified input
ve1 e1raw 0 0.7
ve8 e8raw 0 0.6
re1 e1raw e1 13k
re8 e8raw e8 13k
ce1 e1 0 0.5p
ce8 e8 0 2p
.tran 1n 7.6u
.control
run

* waveform for the plot, in the run folder
wrdata settle_wave.txt v(out)

.include $ROOT/benches/measure/settle.inc
.endc
.end
