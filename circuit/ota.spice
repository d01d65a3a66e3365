* Coetherm OTA: PMOS-input folded cascode, single-ended
.subckt ota inp inn out fa fb vbp vbt vdd vss

* tail, 85 uA: 17 copies of the bias unit
* Its gate vbt comes filtered from the bias block, so vdd at 1 MHz and the bias's own noise
* stay off the tail current.
xtail src vbt vdd vdd sky130_fd_pr__pfet_01v8 w=272 l=4 nf=34 ad=39.4 as=39.4 pd=308 ps=308

* input pair from sizing/noise_design.tcl: 201 um at 1 um, gm 0.57 mS, c_iss 0.57 pF at 40 uA
* The script's optimum counts the pair's gate capacitance in the noise gain and the sinks'
* noise over gm1 squared, so the pair is a third of the closed-form width. nf = 24 keeps the
* two drawn strips ABBA and BAAB. lvt for headroom at ss and -40 C. The bulk is on the common
* source, so the pair's gate-to-bulk capacitance no longer ties the summing node to vdd.
xin1 fa inp src src sky130_fd_pr__pfet_01v8_lvt w=201.6 l=1 nf=24 ad=29.2 as=31.7 pd=209 ps=226
xin2 fb inn src src sky130_fd_pr__pfet_01v8_lvt w=201.6 l=1 nf=24 ad=29.2 as=31.7 pd=209 ps=226

* sink gate, 5 uA into a diode at the sinks' density
xgp gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xgn gn gn vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=8 ad=2.78 as=2.78 pd=19.8 ps=19.8
xgc vss gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.3

* folding sinks, 62 uA: 12.5 times the diode
* They carry the pair's 42 uA, a 15 uA branch and the DAC's mid-scale 4 uA. L = 8 doubles
* their output resistance, which sets the DC gain at ff_hot.
xsa fa gn vss vss sky130_fd_pr__nfet_01v8 w=120 l=8 nf=16 ad=17.4 as=19.6 pd=124 ps=140
xsb fb gn vss vss sky130_fd_pr__nfet_01v8 w=120 l=8 nf=16 ad=17.4 as=19.6 pd=124 ps=140

* NMOS cascodes, low-Vt, 15 uA
* W/L = 32 keeps them near weak inversion, so their saturation voltage leaves the sinks room
* under out at 0.45 V; L = 2 for the output resistance. Their gate capacitance is most of the
* folding node's, which sets the non-dominant pole.
xca da vbnc fa vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.9 pd=68.6 ps=103
xcb out vbnc fb vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.9 pd=68.6 ps=103

* NMOS cascode gate from a replica of sink and cascode, 5 uA
* The replica sink is fed 2/3 of its saturated current, so it sits just below saturation.
* The replica cascode is standard-Vt over low-Vt cascodes, so the sinks get more margin at
* ss_cold and less at ff_hot, where headroom is short.
xrp vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrc vbnc vbnc rs vss sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.31 as=1.31 pd=9.58 ps=9.58
xrs rs gn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=8 nf=3 ad=4.18 as=5.57 pd=31.2 ps=41.6
xnc vss vbnc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* PMOS cascode gate, 5 uA into a wide-swing diode of the cascodes' own type
* The diode runs at about 25 times the cascodes' density, which leaves the mirror 70 to 150 mV
* above its saturation voltage at every crossing and its own sink at least 0.18 V. Mirror,
* cascodes and diode are all standard-Vt, so their thresholds move together over process and
* temperature.
xqn vbpc gn vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=8 ad=2.78 as=2.78 pd=19.8 ps=19.8
xqd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* PMOS cascodes, 15 uA
* W/L = 64 keeps their saturation voltage near 0.1 V, and L = 1 their output resistance well
* above the NMOS side's, which sets the DC gain.
xpa da vbpc pa vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=73.2 ps=88.7
xpb out vbpc pb vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=73.2 ps=88.7

* low-voltage cascode mirror, standard-Vt at L = 1
* A low-Vt mirror left only about 0.2 V of gate-source voltage at ff and 125 C to share between
* its own and the cascode's saturation, and the DC gain fell to 440 there.
xma pa da vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=36.6 ps=54.9
xmb pb da vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=36.6 ps=54.9

* dummies, as drawn
* layout/ota.tcl writes these lines to build/layout/ota_dummies.spice, and LVS fails if they differ.
xdin src vdd src src sky130_fd_pr__pfet_01v8_lvt w=33.6 l=1 nf=4 ad=7.56 as=7.56 pd=52.2 ps=52.2
xdca fa vss fa vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=2 ad=7.2 as=7.2 pd=48.9 ps=48.9
xdcb fb vss fb vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=2 ad=7.2 as=7.2 pd=48.9 ps=48.9
xdpb pb vdd pb vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=3.6 as=3.6 pd=24.9 ps=24.9
xdpa pa vdd pa vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=3.6 as=3.6 pd=24.9 ps=24.9
.ends
