* Closed-loop gain from two settled levels; takes v(out), v(e1), v(e8) of the gain transient
meas tran o1 find v(out) at=6.0u
meas tran o2 find v(out) at=12.0u
let vdiff = v(e1) - v(e8)
meas tran d1 find vdiff at=6.0u
meas tran d2 find vdiff at=12.0u
if abs(d2 - d1) > 0.01
  let gain = (o2 - o1)/(d2 - d1)
  echo "gain = $&gain"
else
  echo "gain: input step missing"
end
