* Whole-channel testbench core: the IP with its clock, enable, vcm and ADC load
.include $ROOT/circuit/coetherm.spice
.include $ROOT/circuit/sc_amp.spice
.include $ROOT/circuit/cal_logic.spice
.csparam vhalf={vdd/2}

.include $ROOT/benches/include/clock.inc

* enable at 1 us
ven enraw 0 pwl(0 0 1u 0 1.002u {vdd})
xben enraw 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

xdut vdd 0 en recal phi1 phi2 vcm out ready sat trim_force tv0 tv1 tv2 tv3 tv4 tv5 tv6 tv7
+ t0 t1 t2 t3 t4 t5 t6 t7 coetherm

* ADC sampling capacitor
cadc out 0 2p
btk tk 0 v=temper
