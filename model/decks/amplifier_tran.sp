Coetherm model: settling of the PTAT output, and the zero-input levels against code and temperature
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

* next stages and the top level's wire loads
cadc out 0 2p
cwout out 0 20f
cwvcm vcm 0 20f
rswap swap 0 1k
rswapb swapb vbench 1k
xpre out vcm swap swapb pp pn ibp vdd 0 preamp
cstrobe strobe 0 30f
cclkl clkl 0 5f

* e1 on both phases (zero input) while cal is high
vcal calraw 0 0
xbcal calraw 0 0 vbench vbench cal sky130_fd_sc_hd__buf_2

* forced trim code, 128 to start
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

.csparam supply={vdd}

.control
save v(out) v(vcm)

* PTAT input at the corner's own temperature: the third period's reset and amplify edges,
* at 2.011 and 2.511 us, on a 1 ns grid
tran 1n 3u
linearize v(out) v(vcm)
wrdata settle_wave.txt v(out) v(vcm)
destroy all

* zero input: out - vcm 2 ns before the third reset opens (the OTA's offset) and 2 ns before
* the third amplify phase ends (with the reset switch's charge)
alter vcal dc=$&supply
foreach celsius -40 27 125
  option temp=$celsius
  foreach code 0 128 255
    let value = $code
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
    meas tran reset_level find v(out) at=2.499u
    meas tran amplify_level find v(out) at=2.999u
    meas tran reference find v(vcm) at=2.999u
    let reset_uv = 1e6*(reset_level - reference)
    let amplify_uv = 1e6*(amplify_level - reference)
    echo "level $celsius $code $&reset_uv $&amplify_uv"
    destroy all
  end
end
.endc
.end
