Coetherm recalibration: calibrated at 1.62 V, supply ramped to 1.98 V, then recal raised
.option num_threads=1
.model coetherm_cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/coetherm_cal.vvp"] delay=0.3n)
.include $ROOT/benches/include/channel.inc

* common-mode reference
.include $ROOT/benches/include/vcm.inc

* IP supply: 1.62 V through the first calibration, 1.98 V from 32 us
vdd vdd 0 pwl(0 1.62 30u 1.62 32u 1.98)

* recalibration request at 34.2 us, 200 ns into phi1
vrecal recalraw 0 pwl(0 0 34.2u 0 34.202u {vdd})
xbrecal recalraw 0 0 vbench vbench recal sky130_fd_sc_hd__buf_2

* test override off
rforce trim_force 0 1k
rtv0 tv0 0 1k
rtv1 tv1 0 1k
rtv2 tv2 0 1k
rtv3 tv3 0 1k
rtv4 tv4 0 1k
rtv5 tv5 0 1k
rtv6 tv6 0 1k
rtv7 tv7 0 1k

* the second ready near 62 us, its first amplify phase ends near 63 us
.tran 10n 63.3u
.control
save v(out) v(vcm) v(vdd) v(ready) v(sat) v(phi2) v(xdut.cal) v(xdut.e1) v(xdut.e8) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
run
meas tran tready1 when v(ready)=$&vhalf rise=1
meas tran tlow when v(ready)=$&vhalf fall=1
meas tran tready2 when v(ready)=$&vhalf rise=2
if tready2 < tlow or tlow < 34.2u
  echo "recal: ready did not fall after recal and rise again"
  quit 1
end
let recal_us = 1e6*(tready2 - 34.2u)

* verify cycle before the second ready, and the first amplify phase after it
meas tran tverify when v(phi2)=$&vhalf fall=last to=$&tready2
meas tran tamplify when v(phi2)=$&vhalf fall=1 from=$&tready2
let tzero = tverify - 2n
let tptat = tamplify - 2n
meas tran calon find v(xdut.cal) at=$&tzero
if calon < $&vhalf
  echo "recal: the verify cycle does not have the input at zero"
  quit 1
end
meas tran vzero find v(out) at=$&tzero
meas tran vptat find v(out) at=$&tptat
meas tran vref find v(vcm) at=$&tptat
meas tran ve1 find v(xdut.e1) at=$&tptat
meas tran ve8 find v(xdut.e8) at=$&tptat
meas tran vsupply find v(vdd) at=$&tptat
let gain = (vptat - vzero)/(ve1 - ve8)
if gain < 4 or gain > 6
  echo "recal: gain not near 5"
  quit 1
end
let offset_signed_uv = 1e6*(vzero - vref)/gain
let offset_uv = abs(offset_signed_uv)

* codes held after each calibration
let first = 0
let second = 0
let bit = 1
let tcode1 = tready1 + 0.5u
let tcode2 = tready2 + 0.5u
foreach node t0 t1 t2 t3 t4 t5 t6 t7
  meas tran level find v($node) at=$&tcode1
  if level > $&vhalf
    let first = first + bit
  end
  meas tran level find v($node) at=$&tcode2
  if level > $&vhalf
    let second = second + bit
  end
  let bit = 2*bit
end
meas tran satlevel find v(sat) at=$&tcode2

echo "recal_us = $&recal_us"
echo "supply_v = $&vsupply"
echo "code_first = $&first"
echo "code_second = $&second"
echo "sat_v = $&satlevel"
echo "gain = $&gain"
echo "offset_signed_uv = $&offset_signed_uv"
echo "offset_uv = $&offset_uv"
.endc
.end
