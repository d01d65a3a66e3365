Coetherm supply rejection at 1 MHz in the amplify phase
.option num_threads=1
vdd vdd 0 dc {vdd} ac 0
vbench vbench 0 {vdd}
.include $ROOT/circuit/sc_amp.spice
.include $ROOT/benches/include/vcm.inc
.include $ROOT/benches/include/code128.inc
xbias vbench vbp vbq vbpd ibp vbt vdd 0 bias
xpnp e1 e8 vbq vdd 0 pnp_pair

* amplify phase held by static levels
vphi1 p1raw 0 0
vphi2 p2raw 0 {vdd}
xbp1 p1raw 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_2
xbp2 p2raw 0 0 vbench vbench phi2 sky130_fd_sc_hd__buf_2
rcal cal 0 1k
rready ready 0 1k
xph phi1 phi2 cal ready s1 s1b s8 s8b rst rstl strobe clkl vdd 0 phase_drivers

* signal injected in series with the e8 emitter
vsig e8 e8in dc 0 ac 0
xamp e1 e8in vcm out s1 s1b s8 s8b rst rstl t0 t1 t2 t3 t4 t5 t6 t7 vbp vbt vbpd vdd 0 sc_amp

.include $ROOT/benches/include/summing_dc.inc

* next stages
cadc out 0 2p
rswap swap 0 1k
rswapb swapb vbench 1k
xpre out vcm swap swapb pp pn ibp vdd 0 preamp
cstrobe strobe 0 30f

.control
op
alter vdd ac = 1
ac lin 1 1meg 1meg
let supply_gain = mag(v(out))

* the paths that carry vdd: the e8 emitter, vcm and the tail's gate, per volt at 1 MHz
let e8_mv_per_v = 1e3*mag(v(e8in))
let vcm_mv_per_v = 1e3*mag(v(vcm))
let tail_gate_follow = mag(v(vbt))
echo "e8_mv_per_v = $&e8_mv_per_v"
echo "vcm_mv_per_v = $&vcm_mv_per_v"
echo "tail_gate_follow = $&tail_gate_follow"
set supplyplot = $curplot
alter vdd ac = 0
alter vsig ac = 1
ac lin 1 1meg 1meg
let signal_gain = mag(v(out))
let psrr_db = 20*log10(signal_gain/{$supplyplot}.supply_gain)
echo "signal_gain = $&signal_gain"
echo "psrr_db = $&psrr_db"
.endc
.end
