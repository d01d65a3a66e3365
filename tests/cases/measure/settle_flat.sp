Settling measure: no output step
.option num_threads=1
.param vdd=1.8
vsupply vdd 0 {vdd}

vphi2 phi2 0 pulse(0 {vdd} 510n 2n 2n 488n 1u)
rphi2 phi2 0 1meg
vout out 0 0.45
rout out 0 1meg

.tran 1n 7.6u
.control
run
.include ../../../benches/measure/settle.inc
.endc
.end
