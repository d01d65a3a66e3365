Settling measure: 0.5 V exponential rise with tau = 50 ns from the fifth phi2 edge
.option num_threads=1
.param vdd=1.8
vsupply vdd 0 {vdd}

* fifth rise crosses vdd/2 at 4.511 us
vphi2 phi2 0 pulse(0 {vdd} 510n 2n 2n 488n 1u)
rphi2 phi2 0 1meg
bout out 0 v = 0.45 + (time > 4.511u ? 0.5*(1 - exp(-(time - 4.511u)/50n)) : 0)
rout out 0 1meg

.tran 1n 7.6u
.control
run
.include ../../../benches/measure/settle.inc
.endc
.end
