Coetherm pnp pair dVBE against kT/q ln 8 at -40, 27 and 125 C
.option num_threads=1
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vbench vbp vbq vbpd ibp vbt vdd 0 bias
xpnp e1 e8 vbq vdd 0 pnp_pair

* the input switches' load on the emitters
cload1 e1 0 1p
cload8 e8 0 1p
btk tk 0 v=temper
.control
foreach t -40 27 125
  option temp=$t
  op
  let dvbe_mv = 1e3*(v(e1) - v(e8))
  let ideal_mv = 1e3*1.380649e-23*(v(tk) + 273.15)/1.602176634e-19*ln(8)
  let error_pct = 100*(dvbe_mv/ideal_mv - 1)
  let vbe_mv = 1e3*v(e1)
  set tag = $t
  if $t < 0
    set tag = m40
  end
  echo "dvbe_{$tag}_mv = $&dvbe_mv"
  echo "ideal_{$tag}_mv = $&ideal_mv"
  echo "dvbe_error_{$tag}_pct = $&error_pct"
  echo "vbe1_{$tag}_mv = $&vbe_mv"
end
.endc
.end
