* Calibration logic: coetherm_cal in Icarus through d_cosim, with kit cells at its pins
.subckt cal_logic vdd vss clk en recal dec trim_force tv0 tv1 tv2 tv3 tv4 tv5 tv6 tv7
+ t0 t1 t2 t3 t4 t5 t6 t7 swap swapb cal calb ready sat

* input buffers
xbclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_1 $ light input load
xben en vss vss vdd vdd en_b sky130_fd_sc_hd__buf_1 $ light input load
xbrecal recal vss vss vdd vdd recal_b sky130_fd_sc_hd__buf_1 $ light input load
xbdec dec vss vss vdd vdd dec_b sky130_fd_sc_hd__buf_1 $ light input load
xbforce trim_force vss vss vdd vdd force_b sky130_fd_sc_hd__buf_1 $ light input load
xbtv0 tv0 vss vss vdd vdd tv0_b sky130_fd_sc_hd__buf_1 $ light input load
xbtv1 tv1 vss vss vdd vdd tv1_b sky130_fd_sc_hd__buf_1 $ light input load
xbtv2 tv2 vss vss vdd vdd tv2_b sky130_fd_sc_hd__buf_1 $ light input load
xbtv3 tv3 vss vss vdd vdd tv3_b sky130_fd_sc_hd__buf_1 $ light input load
xbtv4 tv4 vss vss vdd vdd tv4_b sky130_fd_sc_hd__buf_1 $ light input load
xbtv5 tv5 vss vss vdd vdd tv5_b sky130_fd_sc_hd__buf_1 $ light input load
xbtv6 tv6 vss vss vdd vdd tv6_b sky130_fd_sc_hd__buf_1 $ light input load
xbtv7 tv7 vss vss vdd vdd tv7_b sky130_fd_sc_hd__buf_1 $ light input load

* to the event domain
* in_low equals in_high, so the bridge never reports an unknown level that Icarus would take as a clock edge
ain [%vd(clk_b vss) %vd(en_b vss) %vd(recal_b vss) %vd(dec_b vss) %vd(force_b vss)
+ %vd(tv7_b vss) %vd(tv6_b vss) %vd(tv5_b vss) %vd(tv4_b vss)
+ %vd(tv3_b vss) %vd(tv2_b vss) %vd(tv1_b vss) %vd(tv0_b vss)]
+ [clk_d en_d recal_d dec_d force_d tv7_d tv6_d tv5_d tv4_d tv3_d tv2_d tv1_d tv0_d] cal_sense
.model cal_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)

* RTL, vectors in port order with the highest bit first
* Only a deck gets $ROOT resolved, so each bench deck defines the model card (after make rtl):
* .model coetherm_cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/coetherm_cal.vvp"] delay=0.3n)
acal [clk_d en_d recal_d dec_d force_d tv7_d tv6_d tv5_d tv4_d tv3_d tv2_d tv1_d tv0_d]
+ [t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d swap_d cal_d ready_d sat_d] coetherm_cal_cosim

* back to the supply, following the corner's vdd parameter
aout [t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d swap_d cal_d ready_d sat_d]
+ [%vd(t7_a vss) %vd(t6_a vss) %vd(t5_a vss) %vd(t4_a vss) %vd(t3_a vss) %vd(t2_a vss)
+ %vd(t1_a vss) %vd(t0_a vss) %vd(swap_a vss) %vd(cal_a vss) %vd(ready_a vss) %vd(sat_a vss)] cal_drive
.model cal_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.7n t_fall=0.7n)

* output buffers
xbt0 t0_a vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2 $ DAC switch gates
xbt1 t1_a vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2 $ DAC switch gates
xbt2 t2_a vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2 $ DAC switch gates
xbt3 t3_a vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2 $ DAC switch gates
xbt4 t4_a vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2 $ DAC switch gates
xbt5 t5_a vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2 $ DAC switch gates
xbt6 t6_a vss vss vdd vdd t6 sky130_fd_sc_hd__buf_2 $ DAC switch gates
xbt7 t7_a vss vss vdd vdd t7 sky130_fd_sc_hd__buf_2 $ DAC switch gates
xbswap swap_a vss vss vdd vdd swap sky130_fd_sc_hd__buf_2 $ switch gates and wire
xbswapb swap_a vss vss vdd vdd swapb sky130_fd_sc_hd__inv_2 $ edge matches buf_2
xbcal cal_a vss vss vdd vdd cal sky130_fd_sc_hd__buf_2 $ switch gates and wire
xbcalb cal_a vss vss vdd vdd calb sky130_fd_sc_hd__inv_2 $ edge matches buf_2
xbready ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2 $ switch gates and wire
xbsat sat_a vss vss vdd vdd sat sky130_fd_sc_hd__buf_2 $ pin and wire

.ends cal_logic
