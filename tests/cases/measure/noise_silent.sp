Noise measure: silent case, 10k at out
.option num_threads=1
vcmsrc in 0 dc 0 ac 1
rin in out 1g noisy=0
rout out 0 10k noisy=0

.control
op
.include ../../../benches/measure/noise.inc
.endc
.end
