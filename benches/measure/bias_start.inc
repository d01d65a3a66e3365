* Start-up time and settled currents; takes v(en), v(vdd) and the current vectors iref, icore, itail, ipair and idac
meas tran ifinal avg iref from=11u to=12u
meas tran core avg icore from=11u to=12u
meas tran tail avg itail from=11u to=12u
meas tran pair avg ipair from=11u to=12u
meas tran dac avg idac from=11u to=12u
meas tran ten when v(en)={vdd/2} rise=1

* last entry into a 1% band of each final current
* A current that never rose is left with a time of 0, so that no band is divided by zero.
let tlast = 0
let tcore = 0
let tdac = 0
if ifinal > 1e-6
  let band = abs(iref/ifinal - 1)
  meas tran tlast when band=0.01 fall=last
end
if core > 1e-6
  let core_band = abs(icore/core - 1)
  meas tran tcore when core_band=0.01 fall=last
end
if dac > 1e-6
  let dac_band = abs(idac/dac - 1)
  meas tran tdac when dac_band=0.01 fall=last
end

* start-up of the core and of the comparator reference copy, whichever is later
if ifinal > 1e-6 and ten > 0 and tlast > ten and tcore > ten
  let startup_us = (tlast - ten)*1e6
  if tcore > tlast
    let startup_us = (tcore - ten)*1e6
  end
  let ibias_ua = ifinal*1e6
  echo "startup_us = $&startup_us"
  echo "ibias_ua = $&ibias_ua"
else
  echo "bias_start: no start-up seen"
end

* core, tail and DAC currents and the pair's gm, from 11 to 12 us
if core > 1e-6 and tail > 1e-5 and dac > 1e-6 and tdac > ten
  let core_ua = core*1e6
  let tail_ua = tail*1e6
  let gm1_us = pair/1e-3*1e6
  let dac_ua = dac*1e6
  let dac_start_us = (tdac - ten)*1e6
  echo "core_ua = $&core_ua"
  echo "tail_ua = $&tail_ua"
  echo "gm1_us = $&gm1_us"
  echo "dac_ua = $&dac_ua"
  echo "dac_start_us = $&dac_start_us"
else
  echo "bias_start: currents out of range"
end
