Coetherm input-referred noise in the amplify phase, with each device group's share, schematic only
.option num_threads=1
* Device probes need the schematic's instance names: run with signoff sim --schematic (make noise-shares).
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
.include $ROOT/circuit/sc_amp.spice

* The reference's own noise is not the channel's, so its source impedance is noiseless here
vcmsrc vcmraw 0 0.45
rcm vcmraw vcm 10k noisy=0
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
xamp e1 e8 vcm out s1 s1b s8 s8b rst rstl t0 t1 t2 t3 t4 t5 t6 t7 vbp vbt vbpd vdd 0 sc_amp

.include $ROOT/benches/include/summing_dc.inc

* next stages
cadc out 0 2p
rswap swap 0 1k
rswapb swapb vbench 1k
xpre out vcm swap swapb pp pn ibp vdd 0 preamp
cstrobe strobe 0 30f

* temperature for kT/C
btk tk 0 v=temper

.control
op

* sampled kT/C of the 1 pF sampling capacitor, stated beside the noise
let ktc_uv = 1e6*sqrt(1.380649e-23*(v(tk)+273.15)/1e-12)
echo "ktc_uv = $&ktc_uv"
alter vcmsrc ac = 1
noise v(out) vcmsrc dec 20 100 10meg 1
setplot noise2

* input-referred through the nominal gain of 5
let input_uv = 1e6*onoise_total/5
echo "input_uv = $&input_uv"


* shares of the device groups
let pair_sq = 0
let pair_sq = pair_sq + onoise_total.m.xamp.xota.xin1.msky130_fd_pr__pfet_01v8_lvt^2
let pair_sq = pair_sq + onoise_total.m.xamp.xota.xin2.msky130_fd_pr__pfet_01v8_lvt^2
let pair_uv = 1e6*sqrt(pair_sq)/5
echo "share_pair_uv = $&pair_uv"
let sinks_sq = 0
let sinks_sq = sinks_sq + onoise_total.m.xamp.xota.xsa.msky130_fd_pr__nfet_01v8^2
let sinks_sq = sinks_sq + onoise_total.m.xamp.xota.xsb.msky130_fd_pr__nfet_01v8^2
let sinks_uv = 1e6*sqrt(sinks_sq)/5
echo "share_sinks_uv = $&sinks_uv"
let cascodes_sq = 0
let cascodes_sq = cascodes_sq + onoise_total.m.xamp.xota.xca.msky130_fd_pr__nfet_01v8_lvt^2
let cascodes_sq = cascodes_sq + onoise_total.m.xamp.xota.xcb.msky130_fd_pr__nfet_01v8_lvt^2
let cascodes_sq = cascodes_sq + onoise_total.m.xamp.xota.xpa.msky130_fd_pr__pfet_01v8^2
let cascodes_sq = cascodes_sq + onoise_total.m.xamp.xota.xpb.msky130_fd_pr__pfet_01v8^2
let cascodes_uv = 1e6*sqrt(cascodes_sq)/5
echo "share_cascodes_uv = $&cascodes_uv"
let mirror_sq = 0
let mirror_sq = mirror_sq + onoise_total.m.xamp.xota.xma.msky130_fd_pr__pfet_01v8^2
let mirror_sq = mirror_sq + onoise_total.m.xamp.xota.xmb.msky130_fd_pr__pfet_01v8^2
let mirror_uv = 1e6*sqrt(mirror_sq)/5
echo "share_mirror_uv = $&mirror_uv"
let ota_bias_sq = 0
let ota_bias_sq = ota_bias_sq + onoise_total.m.xamp.xota.xtail.msky130_fd_pr__pfet_01v8^2
let ota_bias_sq = ota_bias_sq + onoise_total.m.xamp.xota.xgp.msky130_fd_pr__pfet_01v8^2
let ota_bias_sq = ota_bias_sq + onoise_total.m.xamp.xota.xgn.msky130_fd_pr__nfet_01v8^2
let ota_bias_sq = ota_bias_sq + onoise_total.m.xamp.xota.xrp.msky130_fd_pr__pfet_01v8^2
let ota_bias_sq = ota_bias_sq + onoise_total.m.xamp.xota.xrc.msky130_fd_pr__nfet_01v8^2
let ota_bias_sq = ota_bias_sq + onoise_total.m.xamp.xota.xrs.msky130_fd_pr__nfet_01v8^2
let ota_bias_sq = ota_bias_sq + onoise_total.m.xamp.xota.xqn.msky130_fd_pr__nfet_01v8^2
let ota_bias_sq = ota_bias_sq + onoise_total.m.xamp.xota.xqd.msky130_fd_pr__pfet_01v8^2
let ota_bias_sq = ota_bias_sq + onoise_total_r.xbias.xrt.x0.rbody^2
let ota_bias_sq = ota_bias_sq + onoise_total_r.xbias.xrt.x0.rhead^2
let ota_bias_sq = ota_bias_sq + onoise_total.m.xbias.xm17.msky130_fd_pr__nfet_01v8^2
let ota_bias_sq = ota_bias_sq + onoise_total.m.xbias.xm18.msky130_fd_pr__pfet_01v8^2
let ota_bias_uv = 1e6*sqrt(ota_bias_sq)/5
echo "share_ota_bias_uv = $&ota_bias_uv"
let pnp_sq = 0
let pnp_sq = pnp_sq + onoise_total.m.xpnp.xs1.msky130_fd_pr__pfet_01v8^2
let pnp_sq = pnp_sq + onoise_total.m.xpnp.xs8.msky130_fd_pr__pfet_01v8^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq1b.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq1c.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq1d.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_01.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_02.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_03.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_04.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_05.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_06.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_07.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_08.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_09.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_10.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_11.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_12.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_13.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_14.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_15.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_16.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_17.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_18.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_19.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_20.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_21.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_22.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_23.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_24.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_25.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_26.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_27.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_28.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_29.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_30.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_31.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_sq = pnp_sq + onoise_total_q.xpnp.xq8_32.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
let pnp_uv = 1e6*sqrt(pnp_sq)/5
echo "share_pnp_uv = $&pnp_uv"
let rest_uv = sqrt(abs(input_uv^2 - pair_uv^2 - sinks_uv^2 - cascodes_uv^2 - mirror_uv^2 - ota_bias_uv^2 - pnp_uv^2))
echo "share_rest_uv = $&rest_uv"
.endc
.end
