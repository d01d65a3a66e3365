* Coetherm top level: bias, pnp pair, amplifier, comparator and calibration logic
.subckt coetherm vdd vss en recal phi1 phi2 vcm out ready sat trim_force
+ tv0 tv1 tv2 tv3 tv4 tv5 tv6 tv7 t0 t1 t2 t3 t4 t5 t6 t7

xbias en vbp vbq vbpd ibp vbt vdd vss bias
xpnp e1 e8 vbq vdd vss pnp_pair
xamp e1 e8 vcm out s1 s1b s8 s8b rst rstl t0 t1 t2 t3 t4 t5 t6 t7 vbp vbt vbpd vdd vss sc_amp
xphase phi1 phi2 cal ready s1 s1b s8 s8b rst rstl strobe clkl vdd vss phase_drivers

* comparator: out against vcm
xpre out vcm swap swapb pp pn ibp vdd vss preamp
xcmp pp pn strobe dec vdd vss comparator

* calibration logic; the bench deck supplies the model card coetherm_cal_cosim
xlogic vdd vss clkl en recal dec trim_force tv0 tv1 tv2 tv3 tv4 tv5 tv6 tv7
+ t0 t1 t2 t3 t4 t5 t6 t7 swap swapb cal calb ready sat cal_logic

* wire loads, estimated
cwout out vss 20f
cwvcm vcm vss 20f
.ends
