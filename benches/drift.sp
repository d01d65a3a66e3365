Coetherm drift: a trim code found at 27 C and 1.8 V, held at the ends of temperature and supply
.option num_threads=1
.include $ROOT/circuit/sc_amp.spice
.include $ROOT/benches/include/clock.inc
.include $ROOT/benches/include/vcm.inc
vdd vdd 0 {vdd}

* blocks around the amplifier, enabled from the start
xbias vbench vbp vbq vbpd ibp vbt vdd 0 bias
xpnp e1 e8 vbq vdd 0 pnp_pair
xph phi1 phi2 cal ready s1 s1b s8 s8b rst rstl strobe clkl vdd 0 phase_drivers
xamp e1 e8 vcm out s1 s1b s8 s8b rst rstl t0 t1 t2 t3 t4 t5 t6 t7 vbp vbt vbpd vdd 0 sc_amp
rready ready 0 1k

* next stages
cadc out 0 2p
rswap swap 0 1k
rswapb swapb vbench 1k
xpre out vcm swap swapb pp pn ibp vdd 0 preamp
cstrobe strobe 0 30f
cclkl clkl 0 5f

* e1 on both phases (zero input) while cal is high, stepped by the control section
vcal calraw 0 {vdd}
xbcal calraw 0 0 vbench vbench cal sky130_fd_sc_hd__buf_2

* forced trim code
vtv0 tv0 0 0
vtv1 tv1 0 0
vtv2 tv2 0 0
vtv3 tv3 0 0
vtv4 tv4 0 0
vtv5 tv5 0 0
vtv6 tv6 0 0
vtv7 tv7 0 {vdd}
xbt0 tv0 0 0 vbench vbench t0 sky130_fd_sc_hd__buf_2
xbt1 tv1 0 0 vbench vbench t1 sky130_fd_sc_hd__buf_2
xbt2 tv2 0 0 vbench vbench t2 sky130_fd_sc_hd__buf_2
xbt3 tv3 0 0 vbench vbench t3 sky130_fd_sc_hd__buf_2
xbt4 tv4 0 0 vbench vbench t4 sky130_fd_sc_hd__buf_2
xbt5 tv5 0 0 vbench vbench t5 sky130_fd_sc_hd__buf_2
xbt6 tv6 0 0 vbench vbench t6 sky130_fd_sc_hd__buf_2
xbt7 tv7 0 0 vbench vbench t7 sky130_fd_sc_hd__buf_2

.control
save v(out) v(vcm) v(e1) v(e8)

* the calibration point, whatever the corner's own temperature and supply
let supply = 1.8
alterparam vdd=1.8
reset
option temp=27

* trim search at 27 C and 1.8 V on the zero-input output, out - vcm at the end of the third
* amplify phase; three periods from the operating point settle the reset and the code.
* The output is near linear in the code, and a higher code raises it: a line through codes
* 64 and 192 gives a first code, then single steps go on until the sign changes, and the
* nearer of the last two codes is held. Five or so runs instead of the ten of a binary search.
let trial = 64
let stage = 0
let best = -1
let best_uv = 1e9
let out_uv = 0
let slope = 0
let step = 0
let direction = 0
while stage < 3
  let value = trial
  let weight = 128
  foreach source vtv7 vtv6 vtv5 vtv4 vtv3 vtv2 vtv1 vtv0
    if value >= weight
      alter $source dc=$&supply
      let value = value - weight
    else
      alter $source dc=0
    end
    let weight = weight/2
  end
  tran 10n 3u
  meas tran vo find v(out) at=2.998u
  meas tran vr find v(vcm) at=2.998u
  let out_uv = 1e6*(vo - vr)
  echo "search $&trial $&out_uv"
  * shell variables, because destroy takes the vectors with their plot
  set trial_text = "$&trial"
  set out_text = "$&out_uv"
  destroy all
  let trial = $trial_text
  let out_uv = $out_text
  if stage = 0
    set low_text = "$&out_uv"
    let trial = 192
    let stage = 1
  else
    if stage = 1
      let slope = (out_uv - $low_text)/128
      if slope <= 0
        echo "drift: the output does not rise with the code"
        quit 1
      end
      let trial = floor(64 - $low_text/slope + 0.5)
      if trial < 0
        let trial = 0
      end
      if trial > 255
        let trial = 255
      end
      let stage = 2
    else
      if abs(out_uv) < abs(best_uv)
        let best = trial
        let best_uv = out_uv
      end
      let step = 1
      if out_uv >= 0
        let step = -1
      end
      if direction ne 0 and step ne direction
        let stage = 3
      end
      if trial + step < 0 or trial + step > 255
        let stage = 3
      end
      let direction = step
      let trial = trial + step
    end
  end
end
echo "code = $&best"

* gain at the calibration point: input released, against dVBE at the same moment
alter vcal dc=0
tran 10n 3u
meas tran vo find v(out) at=2.998u
meas tran vr find v(vcm) at=2.998u
meas tran ve1 find v(e1) at=2.998u
meas tran ve8 find v(e8) at=2.998u
let gain = (vo - vr - 1e-6*best_uv)/(ve1 - ve8)
echo "gain = $&gain"
* a shell variable, because destroy takes the vector with its plot
set gain_text = "$&gain"
destroy all
let offset_cal_uv = best_uv/$gain_text
echo "offset_cal_uv = $&offset_cal_uv"

* the held code at the four ends, each from its own operating point
let worst = 0
foreach celsius -40 125
  foreach level 1.62 1.98
    alterparam vdd=$level
    reset
    option temp=$celsius
    alter vcal dc=$level
    let value = best
    let weight = 128
    foreach source vtv7 vtv6 vtv5 vtv4 vtv3 vtv2 vtv1 vtv0
      if value >= weight
        alter $source dc=$level
        let value = value - weight
      else
        alter $source dc=0
      end
      let weight = weight/2
    end
    tran 10n 3u
    meas tran vo find v(out) at=2.998u
    meas tran vr find v(vcm) at=2.998u
    meas tran vs find v(vdd) at=2.998u
    meas tran ve1 find v(e1) at=2.998u
    let held_uv = 1e6*(vo - vr)/$gain_text
    echo "end $celsius $&vs $&ve1 $&held_uv"
    if abs(held_uv) > worst
      let worst = abs(held_uv)
    end
    destroy all
  end
end

* back at the calibration point, which must repeat the search's figure exactly
* This catches a mismatch drawn afresh by reset, which would move it by hundreds of uV.
alterparam vdd=1.8
reset
option temp=27
let value = best
let weight = 128
foreach source vtv7 vtv6 vtv5 vtv4 vtv3 vtv2 vtv1 vtv0
  if value >= weight
    alter $source dc=1.8
    let value = value - weight
  else
    alter $source dc=0
  end
  let weight = weight/2
end
tran 10n 3u
meas tran vo find v(out) at=2.998u
meas tran vr find v(vcm) at=2.998u
let return_uv = 1e6*(vo - vr)
echo "return_uv = $&return_uv"
echo "calibration_uv = $&best_uv"
.endc
.end
