* Channel figures after ready; takes v(en), v(ready), v(phi1), v(phi2), v(out), v(vcm), v(tk),
* i(vdd), v(t0) to v(t7) and vhalf

* A ready that never rises leaves tready at 0, since a failed measure keeps its old value.
meas tran ten when v(en)=$&vhalf rise=1
let tready = 0
meas tran tready when v(ready)=$&vhalf rise=1
if tready < ten
  echo "channel: ready never rose"
  quit 1
end

* first and second amplify phases after ready, sampled 2 ns before phi2 falls
meas tran tend1 when v(phi2)=$&vhalf fall=1 from=$&tready
meas tran tend2 when v(phi2)=$&vhalf fall=2 from=$&tready
let tsample = tend2 - 2n
let tdrift = tend2 - 52n
meas tran vout find v(out) at=$&tsample
meas tran vout_early find v(out) at=$&tdrift
meas tran vref find v(vcm) at=$&tsample
meas tran tempc find v(tk) at=$&tsample

let ideal = 5*1.380649e-23*(tempc + 273.15)/1.602176634e-19*ln(8)
let ptat_mv = 1e3*(vout - vref)
let ptat_error_pct = 100*((vout - vref)/ideal - 1)

* start-up counts only if the first amplify phase after ready is already the calibrated PTAT
* level: within the function row's 3% and within 100 uV of the next phase
let tfirst = tend1 - 2n
meas tran vfirst find v(out) at=$&tfirst
let first_error_pct = 100*((vfirst - vref)/ideal - 1)
let calibrated = 0
if abs(first_error_pct) <= 3
  if abs(vfirst - vout) < 100u
    let calibrated = 1
  end
end
let startup_us = 1e6*(tend1 - ten)
let drift_uv = 1e6*(vout - vout_early)

* zero-input level of the verify cycle, the last amplify phase before ready
meas tran tverify when v(phi2)=$&vhalf fall=last to=$&tready
let tzero = tverify - 2n
meas tran vzero find v(out) at=$&tzero
let zero_level_mv = 1e3*(vzero - vref)

* supply current over two whole periods after ready
meas tran tp0 when v(phi1)=$&vhalf rise=1 from=$&tready
let tp2 = tp0 + 2u
meas tran iavg avg i(vdd) from=$&tp0 to=$&tp2
let supply_ua = -1e6*iavg

* code read back
let code = 0
let bit = 1
foreach node t0 t1 t2 t3 t4 t5 t6 t7
  meas tran level find v($node) at=$&tsample
  if level > $&vhalf
    let code = code + bit
  end
  let bit = 2*bit
end

echo "ptat_mv = $&ptat_mv"
echo "ptat_error_pct = $&ptat_error_pct"
if calibrated > 0
  echo "startup_us = $&startup_us"
else
  echo "channel: out is not the calibrated PTAT level at the first amplify phase after ready"
end
echo "supply_ua = $&supply_ua"
echo "drift_uv = $&drift_uv"
echo "zero_level_mv = $&zero_level_mv"
echo "code = $&code"
