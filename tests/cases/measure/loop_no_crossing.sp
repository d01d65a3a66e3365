Loop measure: a loop gain under 1 at every frequency
.option num_threads=1
vin in 0 dc 0 ac 1
rin in 0 1k

.control
foreach code 0 128 255
  foreach s 1 0
    ac dec 40 1k 1g
    let tloop = 0.5/(1 + j(frequency/10k))
    .include ../../../benches/measure/loop_crossing.inc
    destroy $curplot
  end
  .include ../../../benches/measure/loop_worst.inc
end
.include ../../../benches/measure/loop_result.inc
.endc
.end
