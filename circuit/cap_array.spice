* Coetherm capacitor array: Cs 1 pF and Cf 0.2 pF from 0.2 pF MIM units, as drawn by layout/cap_array.tcl
.subckt cap_array ctop x out vss

* Cs, five units; bottom plates on the driven input side
xs1 x ctop sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs2 x ctop sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs3 x ctop sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs4 x ctop sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs5 x ctop sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Cf, one unit at the centre; bottom plate on out
xf1 x out sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* dummy ring and the three free places of the core
xd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd4 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd5 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd6 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd7 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd8 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd9 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd10 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd11 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd12 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd13 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd14 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd15 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd16 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd17 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd18 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd19 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
