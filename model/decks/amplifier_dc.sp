Coetherm model: capacitor array, summing-node capacitance and OTA gain
.option num_threads=1
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
.include $ROOT/benches/include/vcm.inc
.include $ROOT/benches/include/code128.inc
xbias vbench vbp vbq vbpd ibp vbt vdd 0 bias
xpnp e1 e8 vbq vdd 0 pnp_pair
cload1 e1 0 1p
cload8 e8 0 1p

* capacitor array alone, each terminal held by a source at its amplify-phase level
vtop ctopa 0 dc 0.7 ac 0
vsum xa 0 dc 0.45 ac 0
vout outa 0 dc 0.72 ac 0
xcap ctopa xa outa 0 cap_array

* the rest of the summing node in phi2: OTA input and switches, x driven and out held
vdrive xs 0 dc 0.45 ac 0
vhold outs 0 dc 0.72 ac 0
vtops ctops 0 dc 0.7
xsw ctops ctops ctops xs outs s1 s1b s8 s8b rst rstl vcm vdd 0 switches
xotas vcm xs outs fas fbs vbp vbt vdd 0 ota
xdacs t0 t1 t2 t3 t4 t5 t6 t7 fas fbs vbpd vdd 0 trim_dac

* switch gates as in phi2: e8 closed, e1 and reset open
vs1 s1 0 0
vs1b s1b 0 {vdd}
vs8 s8 0 {vdd}
vs8b s8b 0 0
vrst rst 0 0
vrstl rstl 0 0

* OTA in unity-gain feedback with a DC shift, which sets out anywhere from vcm up
vshift xg outg dc 0
xotag vcm xg outg fag fbg vbp vbt vdd 0 ota
xdacg t0 t1 t2 t3 t4 t5 t6 t7 fag fbg vbpd vdd 0 trim_dac
cadc outg 0 2p

.control
* capacitances at 1 MHz from the current into the held summing node
let omega = 2*pi*1e6
alter vtop ac=1
ac lin 1 1meg 1meg
let c_ff = 1e15*abs(imag(i(vsum)))/omega
echo "capacitor sample $&c_ff"
destroy all
alter vtop ac=0
alter vout ac=1
ac lin 1 1meg 1meg
let c_ff = 1e15*abs(imag(i(vsum)))/omega
echo "capacitor feedback $&c_ff"
destroy all
alter vout ac=0
alter vsum ac=1
ac lin 1 1meg 1meg
let c_ff = 1e15*abs(imag(i(vsum)))/omega
echo "capacitor array_node $&c_ff"
destroy all
alter vsum ac=0

* per temperature: summing-node capacitance of the OTA and switches, and the OTA's DC output
* against its input from vcm up past the PTAT level of that temperature
alter vdrive ac=1
foreach celsius -40 27 125
  option temp=$celsius
  ac lin 1 1meg 1meg
  let c_ff = 1e15*abs(imag(i(vdrive)))/omega
  echo "capacitor input $celsius $&c_ff"
  destroy all

  * out's own pull on the summing node: fb follows out, and the pair's drain capacitance
  * carries that onto x, so Cf is larger in the loop than in the array
  alter vdrive ac=0
  alter vhold ac=1
  ac lin 1 1meg 1meg
  let c_ff = 1e15*imag(i(vdrive))/omega
  echo "capacitor coupling $celsius $&c_ff"
  destroy all
  alter vhold ac=0
  alter vdrive ac=1
  op
  let swing_mv = 5e3*(v(e1) - v(e8))
  echo "swing $celsius $&swing_mv"
  destroy all
  dc vshift -0.45 0 0.05
  let shift_mv = 1e3*v(xg, outg)
  let out_mv = 1e3*v(outg)
  let input_uv = 1e6*(v(vcm) - v(xg))
  let index = 0
  while index < length(out_mv)
    let shift_point = shift_mv[index]
    let out_point = out_mv[index]
    let input_point = input_uv[index]
    echo "ota $celsius $&shift_point $&out_point $&input_point"
    let index = index + 1
  end
  destroy all
end
.endc
.end
