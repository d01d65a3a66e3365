Gain measure: out follows 4.9 times e1 - e8 plus 30 mV, input stepped up by 20 mV at 6.2 us
.option num_threads=1
ve1 e1 0 0.7
ve8 e8 0 pwl(0 0.66 6.2u 0.66 6.21u 0.64)
bout out 0 v = 0.48 + 4.9*(v(e1) - v(e8))
rout out 0 1meg

.tran 2n 12.1u
.control
run
.include ../../../benches/measure/gain.inc
.endc
.end
