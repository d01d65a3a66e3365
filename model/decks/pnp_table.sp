Coetherm model: dVBE of the pnp pair from -40 to 125 C in 15 C steps
.option num_threads=1
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vbench vbp vbq vbpd ibp vbt vdd 0 bias
xpnp e1 e8 vbq vdd 0 pnp_pair

* the input switches' load on the emitters
cload1 e1 0 1p
cload8 e8 0 1p

.control
foreach celsius -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$celsius
  op
  let dvbe_uv = 1e6*(v(e1) - v(e8))
  echo "dvbe $celsius $&dvbe_uv"
end
.endc
.end
