Noise measure: lowpass case, 10k at out with 15.9155p
.option num_threads=1
vcmsrc in 0 dc 0 ac 1
rin in out 1g noisy=0
rout out 0 10k
cout out 0 15.9155p

.control
op
.include ../../../benches/measure/noise.inc
.endc
.end
