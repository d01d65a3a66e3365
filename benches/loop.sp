Coetherm OTA loop gain in the reset and amplify configurations
.option num_threads=1
.include $ROOT/benches/include/loop_bench.inc

.control
foreach code 0 128 255
  if $code = 0
    alterparam low7=0
    alterparam high=0
  end
  if $code = 128
    alterparam low7=0
    alterparam high=1
  end
  if $code = 255
    alterparam low7=1
    alterparam high=1
  end
  foreach s 1 0
    alterparam sel=$s
    reset
    op

    * loop gain by Middlebrook's voltage and current injections at the output wire
    * The driver side of the series source is out less the 5 ohm drop of the injected current.
    alter iloopv ac = 1
    alter iloopi ac = 0
    ac dec 40 1k 1g
    let tv = -(v(out) - 5)/v(out)
    set vplot = $curplot
    alter iloopv ac = 0
    alter iloopi ac = 1
    ac dec 40 1k 1g
    let iy = (v(xamp.otaout) - v(out))/5
    let ti = -iy/(1 + iy)
    let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    .include $ROOT/benches/measure/loop_crossing.inc
    destroy $vplot
    destroy $curplot
  end
  .include $ROOT/benches/measure/loop_worst.inc
end
.include $ROOT/benches/measure/loop_result.inc
.endc
.end
