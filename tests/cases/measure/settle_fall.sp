Settling measure: 0.4 V exponential fall with tau = 60 ns from the fifth phi2 edge
.option num_threads=1
.param vdd=1.8
vsupply vdd 0 {vdd}

vphi2 phi2 0 pulse(0 {vdd} 510n 2n 2n 488n 1u)
rphi2 phi2 0 1meg
bout out 0 v = 0.85 - (time > 4.511u ? 0.4*(1 - exp(-(time - 4.511u)/60n)) : 0)
rout out 0 1meg

.tran 1n 7.6u
.control
run
.include ../../../benches/measure/settle.inc
.endc
.end
