Trim measure: 0.1 mV steps with DNL of +0.8 at step 40, -0.5 at 200 and -0.3 at 220
.option num_threads=1
vref ref 0 0.3
rref ref 0 1k

.control
op
let code = vector(256)
let level = 0.3 + 1e-4*(code + 0.8*(code gt 40) - 0.5*(code gt 200) - 0.3*(code gt 220))
.include ../../../benches/measure/trim.inc

* up 10.5 mV, down 11 mV
let ends = vector(3)
let ends[0] = 0.3
let ends[1] = 0.311
let ends[2] = 0.3215
set side = cold
set celsius = -40
.include ../../../benches/measure/trim_ends.inc
.endc
.end
