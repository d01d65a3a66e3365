Coetherm whole channel: enable, calibration, PTAT output
.option num_threads=1
.model coetherm_cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/coetherm_cal.vvp"] delay=0.3n)
.include $ROOT/benches/include/channel.inc

* common-mode reference
.include $ROOT/benches/include/vcm.inc

* IP supply, measured alone
vdd vdd 0 {vdd}

* test override and recalibration off
rrecal recal 0 1k
rforce trim_force 0 1k
rtv0 tv0 0 1k
rtv1 tv1 0 1k
rtv2 tv2 0 1k
rtv3 tv3 0 1k
rtv4 tv4 0 1k
rtv5 tv5 0 1k
rtv6 tv6 0 1k
rtv7 tv7 0 1k

* ready near 27 us, the supply current's two periods end near 30 us
.tran 10n 30.2u
.control
save v(out) v(vcm) v(ready) v(en) v(phi1) v(phi2) i(vdd) v(tk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
run

* waveform for the plot, in the run folder
wrdata channel_wave.txt v(out) v(ready) v(vcm)

.include $ROOT/benches/measure/channel.inc

* settling sample for the model's comparison, 300 ns into the second amplify phase after ready
meas tran tsettle when v(phi2)=$&vhalf rise=2 from=$&tready
let tsettle = tsettle + 300n
meas tran vsettle find v(out) at=$&tsettle
meas tran vref_settle find v(vcm) at=$&tsettle
let settle_mv = 1e3*(vsettle - vref_settle)
echo "settle_mv = $&settle_mv"
.endc
.end
