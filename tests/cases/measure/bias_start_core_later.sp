Bias start-up measure: reference last within 1% at 5.5 us, core at 6.75 us, DAC at 3.8 us
.option num_threads=1
.param vdd=1.8
vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.002u {vdd})

* currents in amperes, as node voltages
vref ref 0 pwl(0 0 2u 0 3u 11u 4u 9.95u 5u 10.2u 6u 10u)
vcore core 0 pwl(0 0 2u 0 6u 5.2u 7u 5u)
vtail tail 0 pwl(0 0 2u 0 3u 80u)
vpair pair 0 pwl(0 0 2u 0 3u 0.7u)
vdac dac 0 pwl(0 0 2u 0 3u 8.4u 4u 8u)
rref ref 0 1meg
rcore core 0 1meg
rtail tail 0 1meg
rpair pair 0 1meg
rdac dac 0 1meg

.tran 2n 12u
.control
run
let iref = v(ref)
let icore = v(core)
let itail = v(tail)
let ipair = v(pair)
let idac = v(dac)
.include ../../../benches/measure/bias_start.inc
.endc
.end
