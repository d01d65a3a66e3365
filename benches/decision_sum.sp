Coetherm decision noise of the calibration, from .noise in the reset and the amplify phase
.option num_threads=1
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
.include $ROOT/circuit/sc_amp.spice
.csparam vhigh={vdd}

* The reference's own noise is not the channel's, so its source impedance is noiseless here
vcmsrc vcmraw 0 0.45
rcm vcmraw vcm 10k noisy=0
xbias vbench vbp vbq vbpd ibp vbt vdd 0 bias

* e1 through a series source, the input that noise is referred to
xpnp e1p e8 vbq vdd 0 pnp_pair
vin e1p e1 dc 0

* calibration routing, e1 on both phases (cal high); the phases held by static levels
vphi1 p1raw 0 0
vphi2 p2raw 0 {vdd}
xbp1 p1raw 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_2
xbp2 p2raw 0 0 vbench vbench phi2 sky130_fd_sc_hd__buf_2
rcal cal vbench 1k
rready ready 0 1k
xph phi1 phi2 cal ready s1 s1b s8 s8b rst rstl strobe clkl vdd 0 phase_drivers
xamp e1 e8 vcm out s1 s1b s8 s8b rst rstl t0 t1 t2 t3 t4 t5 t6 t7 vbp vbt vbpd vdd 0 sc_amp

* trim code from static levels through 1 kohm, 128 and then 129 for the step
* A kit buffer on these lines made the kit's model check fail on a DAC switch during .noise.
vtv0 tv0 0 0
vhi codehi 0 {vdd}
rt0 t0 tv0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 t5 0 1k
rt6 t6 0 1k
rt7 t7 codehi 1k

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
* In phi1 the reset switch defines the summing node, which junction leakage into the
* 1 Gohm would not at 125 C.
alter vphi1 dc=$&vhigh
alter vphi2 dc=0
op
let level = v(out)
set out128 = "$&level"
alter vtv0 dc=$&vhigh
op
let lsb = 1e6*(v(out) - $out128)/5
set lsb_text = "$&lsb"
echo "lsb_uv = $lsb_text"
alter vtv0 dc=0
alter vphi1 dc=0
alter vphi2 dc=$&vhigh

* amplify phase: the OTA, switches and preamp at the preamp's output, referred to e1 by the
* mid-band gain; the decision sees the output's whole band, where the gain has rolled off
alter vin ac=1
ac lin 1 10k 10k
let through = mag(v(pp) - v(pn))
set gain_text = "$&through"
noise v(pp, pn) vin dec 20 1k 100meg 1
* After noise the current plot is the integrated one.
let amplify = 1e6*onoise_total/$gain_text
set amplify_text = "$&amplify"
echo "preamp_gain = $gain_text"
echo "amplify_uv = $amplify_text"

* reset phase: the voltage that Cs holds when the reset switch opens, over the whole band
alter vphi1 dc=$&vhigh
alter vphi2 dc=0
noise v(xamp.ctop, xamp.x) vin dec 20 1k 1g 1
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
