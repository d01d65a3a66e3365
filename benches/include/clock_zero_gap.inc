* Bench clock with no non-overlap gap: 1 MHz, phi2 rising as phi1 falls and phi1 rising as phi2
* falls, 2 ns edges; phi2 still falls at the period boundary, where the benches sample
vbench vbench 0 {vdd}
vp1 p1raw 0 pulse(0 {vdd} 0n 2n 2n 498n 1u)
vp2 p2raw 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
xbp1 p1raw 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_2
xbp2 p2raw 0 0 vbench vbench phi2 sky130_fd_sc_hd__buf_2
