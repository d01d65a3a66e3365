* Phase drivers: switch phases, comparator strobe and logic clock from phi1 and phi2
.subckt phase_drivers phi1 phi2 cal ready s1 s1b s8 s8b rst rstl strobe clkl vdd vss

* strobe, first after phi2 falls
xstrobe phi2 ready vss vss vdd vdd strobe sky130_fd_sc_hd__nor2_2 $ one stage into 30 fF

* reset switch, first after phi1 falls (phi1e)
xrst phi1 vss vss vdd vdd rst sky130_fd_sc_hd__buf_2 $ small gate load

* phi1 delayed 3 ns for the e1 switch
xd1a phi1 vss vss vdd vdd d1a sky130_fd_sc_hd__inv_4 $ strong, so RC dominates
xd1r d1a d1b vss sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 kohm
xd1c d1b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF
xd1b d1b vss vss vdd vdd phi1d sky130_fd_sc_hd__inv_1 $ light load on RC

* phi2 delayed 8 ns, so both input switches open well after the strobe
* The delay spans a ratio of 1.7 from ff_hot to ss_cold, because res and cap move together
* at those corners. It is set so that ff_hot keeps 5 ns after the strobe and ss_cold still
* opens s8 before s1 closes at phi1's rise.
xd2a phi2 vss vss vdd vdd d2a sky130_fd_sc_hd__inv_4 $ strong, so RC dominates
xd2r d2a d2b vss sky130_fd_pr__res_high_po_0p35 l=60 $ about 61 kohm
xd2c d2b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF
xd2b d2b vss vss vdd vdd phi2d sky130_fd_sc_hd__inv_1 $ light load on RC

* e1 switch, phi1 or phi2 in calibration
xs1 phi2d cal phi1d vss vss vdd vdd s1x sky130_fd_sc_hd__a21o_1
xs1p s1x vss vss vdd vdd s1 sky130_fd_sc_hd__buf_2 $ 10 fF gate
xs1n s1x vss vss vdd vdd s1b sky130_fd_sc_hd__inv_2 $ matches buf_2 edge

* e8 switch, phi2 outside calibration
xs8 cal phi2d vss vss vdd vdd s8x sky130_fd_sc_hd__and2b_1
xs8p s8x vss vss vdd vdd s8 sky130_fd_sc_hd__buf_2 $ 10 fF gate
xs8n s8x vss vss vdd vdd s8b sky130_fd_sc_hd__inv_2 $ matches buf_2 edge

* phi1 load switch, opens with the e1 switch, a few ns after the reset switch
xrstl phi1d vss vss vdd vdd rstl sky130_fd_sc_hd__buf_2 $ 5 fF gate

* logic clock, phi1 delayed 19 ns
xdla phi1 vss vss vdd vdd dla sky130_fd_sc_hd__inv_4 $ strong, so RC dominates
xdlr dla dlb vss sky130_fd_pr__res_high_po_0p35 l=55 $ about 56 kohm
xdlc dlb vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 0.4 pF
xdlb dlb vss vss vdd vdd clkn sky130_fd_sc_hd__inv_1 $ light load on RC
xdld clkn vss vss vdd vdd clkl sky130_fd_sc_hd__buf_2 $ sharp edge to logic

* wire loads, estimated
cwrst rst vss 5f
cwrstl rstl vss 5f
cws1 s1 vss 5f
cws1b s1b vss 5f
cws8 s8 vss 5f
cws8b s8b vss 5f
cwstrobe strobe vss 10f
cwclkl clkl vss 5f
.ends phase_drivers
