* Coetherm bias: weak-inversion beta multiplier, start-up, enable and mirrors
.subckt bias en vbp vbq vbpd ibp vbt vdd vss

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier core, 5 uA at 27 C
* xm1 and the eight xm2 units run in weak inversion (W/L 40 at 5 uA, gm/Id about 23 /V against
* a limit near 27), so the core current is n UT ln 8 / R and the input pair's gm follows 1/R.
xm1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
xm2a vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
xm2b vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
xm2c vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
xm2d vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
xm2e vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
xm2f vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
xm2g vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
xm2h vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
* The core resistor is n+ diffusion, not poly. Its tc1 of 1.4e-3 /K slows the core current's
* rise with temperature to match the input pair, whose gm/Id in moderate inversion falls more
* slowly than 1/T: gm1 then moves 2% from -40 to 125 C, against 15% with res_high_po.
xrs nsrc vss vss sky130_fd_pr__res_generic_nd w=1 l=118
* PMOS mirror, the unit of every vbp copy
xm3 ncore vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xm4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2

* start-up
* xs1 sinks from vbp to vss until ncore conducts. Tied to ncore instead, it stacked the PMOS and
* NMOS diodes across the supply and left the loop near 40 nA at ss, 1.62 V and -40 C.
xs1 vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up of about 0.1 uA, weak against xs3 at the lowest ncore (0.44 V at ff, 125 C)
xs2a st vss st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2b st1 vss st2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2c st2 vss st3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2d st3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 st ncore vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
xs4 st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xd1 ncore enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS reference leg, 5 uA
xm5 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
* sink gate, L = 8 like the OTA sinks
xm6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pnp source gate, 2 uA at L = 8
xm12 vbq vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm13 vbq vbq vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd6 vbq en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim DAC reference, 8 uA at 27 C
* The DAC step is I / gm1 at the input. gm1 is flat over temperature, so the reference mixes
* the core's PTAT current (2.8 uA at 27 C) with a VGS / R current (5.4 uA) to stay flat too.
xm14 vbpd vbn vss vss sky130_fd_pr__nfet_01v8 w=3.56 l=8 ad=1.0324 as=1.0324 pd=7.7 ps=7.7

* VGS / R generator, 2.8 uA in the resistor
* xv1 sets the CTAT voltage at 1.2 uA. xv1, xv2 and xv4 are low-Vt, and xv2 and xv4 run in weak
* inversion, so that their stack fits 1.62 V at ss and -40 C.
xv3 nvg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xv1 nvg nvs vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xv2 nvd nvg nvs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xrv nvs vss vss sky130_fd_pr__res_high_po_0p35 l=200
* folded onto vbpd through two mirrors, 1:1 and 1:2
xv4 nvd nvd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xv5 nvm nvd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xv6 nvm nvm vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xv7 vbpd nvm vss vss sky130_fd_pr__nfet_01v8 w=11.6 l=8 nf=2 ad=3.364 as=3.364 pd=24.36 ps=24.36
xd8 nvg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9 nvd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd10 nvm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC reference diode, 256 fingers of the units' 0.5 um / 16 um, so the full scale equals its current
* The 23 pF of gate on vbpd slews at the reference's 8 uA; a smaller diode would slow the start-up.
xm15 vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=16 nf=256 ad=37.12 as=37.12 pd=404.48 ps=404.48
xd7 vbpd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator reference sink, 5 uA
xm16 ibp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OTA tail gate, filtered near 20 kHz from a diode of its own
* The capacitor is to vdd, so the tail's gate-source voltage holds when vdd moves at 1 MHz,
* and the filter keeps the bias's noise off the tail current, which reaches the summing node
* through the pair's common source. The diode is fed from vbn rather than taken from vbp, so
* the 9 pF on vbt never loads the core while it starts.
xm17 vbr vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm18 vbr vbr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xd11 vbr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt vbr vbt vss sky130_fd_pr__res_high_po_0p35 l=880 $ about 0.8 Mohm into 9 pF
xct vdd vbt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.3

* filter bypass for about 5 us after en
* The filter's 8 us time constant would hold the tail off through the settle cycles. A timer of
* 0.25 uA from vbp into 3.2 pF opens the bypass about 3 us after the core has started, when
* vbr has settled. Its small channel charge moves vbt by about 0.2 mV when it opens.
xbn vbr byp vbt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp vbr tmd vbt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtm tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtc tm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xtr tm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p tmd tmb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n tmd tmb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p byp tmd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n byp tmd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* decoupling of the bias lines; it filters the core's flicker noise below 100 kHz
xcbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=42.3 ps=42.3
xcbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=42.3 ps=42.3
xcbq vdd vbq vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* wire loads, estimated
cw1 vbp vss 20f
cw2 vbn vss 20f
cw3 vbpd vss 20f
.ends
