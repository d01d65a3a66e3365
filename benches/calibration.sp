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
* the last amplify phase sampled ends at run_us - 1, so the run stops just after it
.tran 10n 40.1u
.control
save v(out) v(vcm) v(ready) v(en) v(xdut.cal) v(xdut.strobe) v(xdut.e1) v(xdut.e8)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
let tstop = run_us*1u

* calibration, up to ready
stop when v(ready) > $&vhalf
run
delete all
.include $ROOT/benches/measure/calibration_readback.inc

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

.include $ROOT/benches/measure/calibration_phases.inc
.endc
.end
