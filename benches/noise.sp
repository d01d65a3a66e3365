Coetherm input-referred noise in the amplify phase
.option num_threads=1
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

* gate resistance of the drawn pair and sinks (layout/ota.tcl: about 25 ohm an input device and
* 36 ohm a sink, poly, contacts and straps), as the drain noise currents it causes
* A gate resistance Rg adds gm^2 4kT Rg to a device's drain current noise. The extracted netlist
* holds capacitance only, so a noisy resistor of 1/(gm^2 Rg) across each sink, and one of
* 2/(gm1^2 Rg) between fa and fb for the pair's two gates, stand in for it, each blocked at DC.
* gm1 = 0.60 mS and the sinks' gm = 0.63 mS are the typical corner's at 27 C, a little above
* their 125 C values.
rgpair xamp.fa gpair 222k
cgpair gpair xamp.fb 1u
rgsa xamp.fa gsa 70k
cgsa gsa 0 1u
rgsb xamp.fb gsb 70k
cgsb gsb 0 1u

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
.include $ROOT/benches/measure/noise.inc

* spectrum for the datasheet plot, in the run folder
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
