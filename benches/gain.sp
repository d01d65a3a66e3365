Coetherm closed-loop gain of the switched-capacitor amplifier
.option num_threads=1
.include $ROOT/benches/include/clock.inc
.include $ROOT/benches/include/amp_bench.inc

* inputs through the emitters' source impedance: 40 mV for 6 us, then 60 mV
ve1 e1raw 0 0.7
ve8 e8raw 0 pwl(0 0.66 6.2u 0.66 6.21u 0.64)
re1 e1raw e1 13k
re8 e8raw e8 13k
ce1 e1 0 0.5p
ce8 e8 0 2p
.tran 2n 12.1u
.control
run
.include $ROOT/benches/measure/gain.inc
.endc
.end
