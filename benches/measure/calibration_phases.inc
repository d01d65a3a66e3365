* Levels of every amplify phase, dVBE and the strobe kicks; takes v(out), v(vcm), v(ready), v(t0) to v(t7),
* v(xdut.cal), v(xdut.strobe), v(xdut.e1), v(xdut.e8), run_us, tready and vhalf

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
