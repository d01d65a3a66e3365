* Coetherm OTA: PMOS-input folded cascode, single-ended
.subckt ota inp inn out fa fb vbp vdd vss

* tail gate filter, pole near 2.5 MHz; tail noise reaches the floating summing node through the pair
xrt vbp gt vss sky130_fd_pr__res_high_po_0p35 l=20
xct vdd gt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=42.3 ps=42.3

* tail, 85 uA: 17 copies of the bias unit
* One copy more settles faster at ss_cold; two more cost phase margin at ff_hot.
xtail src gt vdd vdd sky130_fd_pr__pfet_01v8 w=272 l=4 nf=34 ad=39.4 as=39.4 pd=308 ps=308

* input pair from sizing/noise_design.tcl: c_iss 1.2 pF, gm 0.70 mS at 39 uA
* lvt for headroom at ss and -40 C, bulk on vdd (see the design notes on supply rejection)
* shared fingers give half the diffusion area
xin1 fa inp src vdd sky130_fd_pr__pfet_01v8_lvt w=672.18 l=0.97 nf=68 ad=97.5 as=97.5 pd=692 ps=692
xin2 fb inn src vdd sky130_fd_pr__pfet_01v8_lvt w=672.18 l=0.97 nf=68 ad=97.5 as=97.5 pd=692 ps=692

* sink gate, 5 uA into a diode at 5/8 of the bias's sink density
* This keeps the sinks' saturation voltage under 0.28 V at ff_hot; lower density costs noise.
xgp gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xgn gn gn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=4 ad=1.39 as=1.39 pd=10.2 ps=10.2
xgc vss gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=42.3 ps=42.3

* folding sinks, 70 uA: 14 times the diode
* They carry the pair's 40 uA, a 25 uA branch and the DAC's mid-scale 4 uA.
xsa fa gn vss vss sky130_fd_pr__nfet_01v8 w=67.2 l=4 nf=14 ad=10.4 as=10.4 pd=87.4 ps=87.4
xsb fb gn vss vss sky130_fd_pr__nfet_01v8 w=67.2 l=4 nf=14 ad=10.4 as=10.4 pd=87.4 ps=87.4

* NMOS cascodes, low-Vt, 25 uA
xca da vbnc fa vss sky130_fd_pr__nfet_01v8_lvt w=120 l=2 nf=24 ad=17.4 as=17.4 pd=147 ps=147
xcb out vbnc fb vss sky130_fd_pr__nfet_01v8_lvt w=120 l=2 nf=24 ad=17.4 as=17.4 pd=147 ps=147

* NMOS cascode gate from a replica of sink and cascode, 5 uA
* The replica sink is fed 2/3 of its saturated current, so it sits just below saturation.
* The replica cascode is standard-Vt over low-Vt cascodes, so the sinks get more margin at
* ss_cold, where the phase margin needs it, and less at ff_hot, where headroom is short.
xrp vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrc vbnc vbnc rs vss sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.31 as=1.31 pd=9.58 ps=9.58
xrs rs gn vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=4 nf=3 ad=2.09 as=2.09 pd=20.1 ps=20.1
xnc vss vbnc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* PMOS cascode gate, 5 uA into a diode at about 23 times the cascodes' density
* Its extra overdrive sets the mirror's drain-source voltage and tracks the current. At 125 C
* the low-Vt mirror's gate voltage falls to 0.34 V at ff, so the left cascode keeps only 45 mV
* and the offset rises by 2.3 mV; a wider diode keeps it saturated but leaves the mirror too
* little drain voltage for the gain (4.946 at ff, res low, 125 C, 1.62 V with w = 1.0).
xqn vbpc gn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=4 ad=1.39 as=1.39 pd=10.2 ps=10.2
xqd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* PMOS cascodes
xpa da vbpc pa vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=4.64 pd=65.2 ps=65.2
xpb out vbpc pb vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=4.64 pd=65.2 ps=65.2

* low-voltage cascode mirror, low-Vt to hold da up at ss and -40 C
xma pa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=32.6 ps=32.6
xmb pb da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=32.6 ps=32.6
.ends
