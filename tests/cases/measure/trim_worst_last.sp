Trim measure: 0.1 mV steps with DNL of -0.3 at step 40, -0.4 at 60 and +0.7 at 200
.option num_threads=1
vref ref 0 0.3
rref ref 0 1k

.control
op
let code = vector(256)
let level = 0.3 + 1e-4*(code - 0.3*(code gt 40) - 0.4*(code gt 60) + 0.7*(code gt 200))
.include ../../../benches/measure/trim.inc

* up 12 mV, down 9 mV
let ends = vector(3)
let ends[0] = 0.4
let ends[1] = 0.409
let ends[2] = 0.421
set side = hot
set celsius = 125
.include ../../../benches/measure/trim_ends.inc
.endc
.end
