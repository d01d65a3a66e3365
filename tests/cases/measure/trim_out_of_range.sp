Trim measure: outputs outside 0.2 to 0.8 V and a flat sweep
.option num_threads=1
vref ref 0 0.3
rref ref 0 1k

.control
op
let code = vector(256)
let level = 0.5 + 0*code
.include ../../../benches/measure/trim.inc

let ends = vector(3)
let ends[0] = 0.7
let ends[1] = 0.79
let ends[2] = 0.81
set side = cold
set celsius = -40
.include ../../../benches/measure/trim_ends.inc
.endc
.end
