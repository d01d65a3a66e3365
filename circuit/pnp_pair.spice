* Coetherm pnp pair: 4 + 32 units of pnp_05v5_W3p40L3p40 at equal current
.subckt pnp_pair e1 e8 vbq vdd vss

* gate filter, pole near 1 MHz, keeps the bias core's noise off the emitters
* A longer resistor slowed the emitter currents' start-up beyond the six settle cycles.
xrf vbq gq vss sky130_fd_pr__res_high_po_0p35 l=20
xcf vdd gq vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=42.3 ps=42.3

* emitter sources, 5.1 uA at tt
* L = 8 keeps the Early error across the 55 mV dVBE near 0.03 %, so no cascode is needed
xs1 e1 gq vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xs8 e8 gq vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16

* Q1, four units
* Four units to Q8's 32 keep each unit near 1.3 uA: at 5 uA a unit, high injection bent dVBE
* enough for 1.5 C of temperature error after a one-point trim at 27 C; here it is 0.64 C at tt.
xq1a vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1c vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1d vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q8, 32 units, separate instances for separate mismatch draws
xq8_01 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_02 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_03 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_04 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_05 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_06 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_07 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_08 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_09 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_10 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_11 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_12 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_13 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_14 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_15 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_16 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_17 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_18 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_19 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_20 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_21 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_22 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_23 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_24 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_25 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_26 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_27 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_28 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_29 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_30 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_31 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_32 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* wire loads, estimated
cw1 e1 vss 30f
cw8 e8 vss 80f
.ends
