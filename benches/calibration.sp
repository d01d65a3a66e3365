Coetherm calibration: zero-input offsets and the forced sweep around the read-back code
.option num_threads=1
.model coetherm_cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/coetherm_cal.vvp"] delay=0.3n)
.include $ROOT/benches/include/channel.inc

* common-mode reference
.include $ROOT/benches/include/vcm.inc

* IP supply, measured alone
vdd vdd 0 {vdd}

* trim override, stepped by the control script through kit buffers
vforce forceraw 0 dc 0
vtv0 tv0raw 0 dc 0
vtv1 tv1raw 0 dc 0
vtv2 tv2raw 0 dc 0
vtv3 tv3raw 0 dc 0
vtv4 tv4raw 0 dc 0
vtv5 tv5raw 0 dc 0
vtv6 tv6raw 0 dc 0
vtv7 tv7raw 0 dc 0
xbforce forceraw 0 0 vbench vbench trim_force sky130_fd_sc_hd__buf_2
xbtv0 tv0raw 0 0 vbench vbench tv0 sky130_fd_sc_hd__buf_2
xbtv1 tv1raw 0 0 vbench vbench tv1 sky130_fd_sc_hd__buf_2
xbtv2 tv2raw 0 0 vbench vbench tv2 sky130_fd_sc_hd__buf_2
xbtv3 tv3raw 0 0 vbench vbench tv3 sky130_fd_sc_hd__buf_2
xbtv4 tv4raw 0 0 vbench vbench tv4 sky130_fd_sc_hd__buf_2
xbtv5 tv5raw 0 0 vbench vbench tv5 sky130_fd_sc_hd__buf_2
xbtv6 tv6raw 0 0 vbench vbench tv6 sky130_fd_sc_hd__buf_2
xbtv7 tv7raw 0 0 vbench vbench tv7 sky130_fd_sc_hd__buf_2

* no recalibration request
rrecal recal 0 1k

.csparam vfull={vdd}

* forced codes from the read-back code + sweep_low to + sweep_high, one a period, then the
* input released; the decision-noise bench sets its own (the held code only)
.csparam sweep_low=-4
.csparam sweep_high=4
.csparam run_us=41
.tran 10n 41u
.control
save v(out) v(vcm) v(ready) v(en) v(xdut.cal) v(xdut.strobe) v(xdut.e1) v(xdut.e8)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
let tstop = run_us*1u

* calibration, up to ready
stop when v(ready) > $&vhalf
run
delete all
let last = length(time) - 1
let tready = time[last]
if tready > tstop - 1u
  echo "calibration: ready never rose"
  quit 1
end
echo "ready_s = $&tready"

let code = 0
let bit = 1
foreach node t0 t1 t2 t3 t4 t5 t6 t7
  let level = v($node)
  if level[last] > $&vhalf
    let code = code + bit
  end
  let bit = 2*bit
end
echo "readback_code = $&code"

* forced sweep, one code a period
* Each code is set after a logic clock edge, 200 ns into phi1 from the second on,
* so that exactly the next edge takes it.
let step = sweep_low
while step <= sweep_high + 1
  if step <= sweep_high
    let value = code + step
    if value < 0
      let value = 0
    end
    if value > 255
      let value = 255
    end
    alter vforce dc=$&vfull
  else
    let value = 0
    alter vforce dc=0
  end
  let bit = 128
  foreach source vtv7 vtv6 vtv5 vtv4 vtv3 vtv2 vtv1 vtv0
    if value >= bit
      alter $source dc=$&vfull
      let value = value - bit
    else
      alter $source dc=0
    end
    let bit = bit/2
  end
  let tnext = tready + 0.2u + (step - sweep_low + 1)*1u
  if step <= sweep_high
    stop when time > $&tnext
  end
  resume
  delete all
  let step = step + 1
end

* every amplify phase, sampled 2 ns before phi2 falls, with the code and whether e1 was on
* both phases
let period = 2
while period < run_us
  let tsample = period*1u - 2n
  meas tran vout find v(out) at=$&tsample
  meas tran vref find v(vcm) at=$&tsample
  meas tran calon find v(xdut.cal) at=$&tsample
  meas tran rdy find v(ready) at=$&tsample
  let sampled = 0
  let bit = 1
  foreach node t0 t1 t2 t3 t4 t5 t6 t7
    meas tran level find v($node) at=$&tsample
    if level > $&vhalf
      let sampled = sampled + bit
    end
    let bit = 2*bit
  end
  let zero = 0
  if calon > $&vhalf
    let zero = 1
  end
  let isready = 0
  if rdy > $&vhalf
    let isready = 1
  end
  let out_uv = 1e6*(vout - vref)
  echo "sample $&tsample $&sampled $&zero $&isready $&out_uv"
  let period = period + 1
end

* dVBE in the last amplify phase, for the gain
let tlast = (run_us - 1)*1u - 2n
meas tran vbe1 find v(xdut.e1) at=$&tlast
meas tran vbe8 find v(xdut.e8) at=$&tlast
let dvbe_uv = 1e6*(vbe1 - vbe8)
echo "dvbe_uv = $&dvbe_uv"

* the step of out across each strobe before ready, over the comparator's decision time
let period = 2
while period*1u < tready
  let tfrom = period*1u - 5n
  let tto = period*1u + 9n
  meas tran tstrobe when v(xdut.strobe)=$&vhalf rise=1 from=$&tfrom to=$&tto
  let tbefore = tstrobe - 0.5n
  let tafter = tstrobe + 5n
  meas tran vbefore find v(out) at=$&tbefore
  meas tran vhigh max v(out) from=$&tstrobe to=$&tafter
  meas tran vlow min v(out) from=$&tstrobe to=$&tafter
  let kick_up = 1e6*(vhigh - vbefore)
  let kick_down = 1e6*(vlow - vbefore)
  echo "kick $&tstrobe $&kick_up $&kick_down"
  let period = period + 1
end
.endc
.end
