* Settling error at 450 ns; takes v(out), v(phi2) and v(vdd) of the settle transient
meas tran tstart when v(phi2)={vdd/2} rise=5
meas tran vstart find v(out) at=4.5u
meas tran vfinal find v(out) at=7.49u
if tstart > 4.4u and abs(vfinal - vstart) > 0.3
  meas tran v450 find v(out) at=$&tstart+450n
  let error_pct = 100*abs(v450 - vfinal)/abs(vfinal - vstart)
  let step_mv = 1e3*(vfinal - vstart)
  echo "step_mv = $&step_mv"
  echo "error_pct = $&error_pct"
else
  echo "settle: no output step"
end
