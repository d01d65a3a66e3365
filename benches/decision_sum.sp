Coetherm decision noise of the calibration, from .noise in the reset and the amplify phase
.option num_threads=1
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
.include $ROOT/circuit/sc_amp.spice
.csparam vhigh={vdd}

* The reference's own noise is not the channel's, so its source impedance is noiseless here
vcmsrc vcmraw 0 0.45
rcm vcmraw vcm 10k noisy=0
xbias vbench vbp vbq vbpd ibp vdd 0 bias

* e1 through a series source, the input that noise is referred to
xpnp e1p e8 vbq vdd 0 pnp_pair
vin e1p e1 dc 0

* calibration routing, e1 on both phases; the phases held by static levels
vphi1 p1raw 0 0
vphi2 p2raw 0 {vdd}
xbp1 p1raw 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_2
xbp2 p2raw 0 0 vbench vbench phi2 sky130_fd_sc_hd__buf_2
vcal calraw 0 {vdd}
xbcal calraw 0 0 vbench vbench cal sky130_fd_sc_hd__buf_2
rready ready 0 1k
xph phi1 phi2 cal ready s1 s1b s8 s8b rst strobe clkl vdd 0 phase_drivers
xamp e1 e8 vcm out s1 s1b s8 s8b rst t0 t1 t2 t3 t4 t5 t6 t7 vbp vbpd vdd 0 sc_amp

* trim code, 128 and then 129 for the step
vtv0 tv0 0 0
vtv7 tv7 0 {vdd}
rtv tvlow 0 1k
xbt0 tv0 0 0 vbench vbench t0 sky130_fd_sc_hd__buf_2
xbt1 tvlow 0 0 vbench vbench t1 sky130_fd_sc_hd__buf_2
xbt2 tvlow 0 0 vbench vbench t2 sky130_fd_sc_hd__buf_2
xbt3 tvlow 0 0 vbench vbench t3 sky130_fd_sc_hd__buf_2
xbt4 tvlow 0 0 vbench vbench t4 sky130_fd_sc_hd__buf_2
xbt5 tvlow 0 0 vbench vbench t5 sky130_fd_sc_hd__buf_2
xbt6 tvlow 0 0 vbench vbench t6 sky130_fd_sc_hd__buf_2
xbt7 tv7 0 0 vbench vbench t7 sky130_fd_sc_hd__buf_2

* The summing node holds charge in phi2 and has no DC path, so a noiseless 1 Gohm
* sets its operating point at the output's, as the reset phase does.
rdcx out xamp.x 1e9 noisy=0

* next stages
cadc out 0 2p
rswap swap 0 1k
rswapb swapb vbench 1k
xpre out vcm swap swapb pp pn ibp vdd 0 preamp
cstrobe strobe 0 30f
cclkl clkl 0 5f

.control
* trim step at the input, from the output's DC step between codes 128 and 129
* shell variables carry values between plots
op
let level = v(out)
set out128 = "$&level"
alter vtv0 dc=$&vhigh
op
let lsb = 1e6*(v(out) - $out128)/5
set lsb_text = "$&lsb"
echo "lsb_uv = $lsb_text"
alter vtv0 dc=0

* amplify phase: the OTA, switches and preamp at the preamp's output, referred to e1
alter vin ac=1
noise v(pp, pn) vin dec 20 1k 100meg 1
setplot noise2
let amplify = 1e6*inoise_total
set amplify_text = "$&amplify"
echo "amplify_uv = $amplify_text"

* reset phase: the voltage that Cs holds when the reset switch opens, over the whole band
alter vphi1 dc=$&vhigh
alter vphi2 dc=0
noise v(xamp.ctop, xamp.x) vin dec 20 1k 1g 1
setplot noise4
let reset = 1e6*onoise_total
echo "reset_uv = $&reset"

* one decision, and the noise left after two independent searches whose mean is held
* The fine phase moves each code by two steps at most, so it averages little.
let decision_uv = sqrt($amplify_text^2 + reset^2)
let left_uv = decision_uv/sqrt(2)
let decision_sum_uv = abs($lsb_text)/2 + 3*left_uv
echo "decision_uv = $&decision_uv"
echo "left_uv = $&left_uv"
echo "decision_sum_uv = $&decision_sum_uv"
.endc
.end
