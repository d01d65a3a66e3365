Gain measure: no input step
.option num_threads=1
ve1 e1 0 0.7
ve8 e8 0 0.66
bout out 0 v = 0.45 + 5*(v(e1) - v(e8))
rout out 0 1meg

.tran 2n 12.1u
.control
run
.include ../../../benches/measure/gain.inc
.endc
.end
