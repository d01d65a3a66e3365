Phase drivers: edge timing against the strobe, the reset switch and the logic clock
.include $ROOT/circuit/phase_drivers.spice
.option num_threads=1

vdd vdd 0 {vdd}
vss vss 0 0

* switch channels at the input level
vbias bias 0 0.6

* two-phase clock, 490 ns phases and 10 ns gaps at the 50% points
vphi1 phi1_s 0 pulse(0 {vdd} 10n 2n 2n 488n 1u)
vphi2 phi2_s 0 pulse(0 {vdd} 510n 2n 2n 488n 1u)
xbphi1 phi1_s vss vss vdd vdd phi1 sky130_fd_sc_hd__buf_2
xbphi2 phi2_s vss vss vdd vdd phi2 sky130_fd_sc_hd__buf_2

* calibration until the third logic clock edge, ready after the fourth
vcal cal_s 0 pwl(0 {vdd} 2.03u {vdd} 2.032u 0)
vready ready_s 0 pwl(0 0 3.03u 0 3.032u {vdd})
xbcal cal_s vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xbready ready_s vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

xdut phi1 phi2 cal ready s1 s1b s8 s8b rst rstl strobe clkl vdd vss phase_drivers

* input switch gates, 2 um / 0.15 um transmission gates
xmn1 bias s1 bias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 bias s1b bias vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn8 bias s8 bias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp8 bias s8b bias vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switch gate
xmrst bias rst bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phi1 load switch gate
xmload bias rstl bias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM clock gates
xmtail bias strobe vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpre1 bias strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpre2 bias strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpre3 bias strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpre4 bias strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic clock input
xlclk clkl vss vss vdd vdd clkl_in sky130_fd_sc_hd__buf_1

.save v(vdd) v(phi1) v(phi2) v(s1) v(s1b) v(s8) v(s8b) v(rst) v(rstl) v(strobe) v(clkl)

.control
set num_threads=1
tran 10p 4.2u 0 0.1n

* a failed measure keeps what its name held, so every name starts at -1
set measures = ( phi2_fall_cal strobe_rise_cal s1_open_cal s1b_open_cal phi1_fall rst_fall rstl_fall s1_open s1b_open s8_close s8b_close phi2_fall strobe_rise s8_open s8b_open rst_rise s1_close s1b_close phi1_rise clkl_rise strobe_ready )
foreach name $measures
  let $name = -1
end
let half = 0.5 * v(vdd)[0]

* strobe after phi2 falls, and s1 opening after phi2 falls in calibration
meas tran phi2_fall_cal when v(phi2)=half fall=1 td=0.9u
meas tran strobe_rise_cal when v(strobe)=half rise=1 td=0.9u
meas tran s1_open_cal when v(s1)=half fall=1 td=0.9u
meas tran s1b_open_cal when v(s1b)=half rise=1 td=0.9u

* phi1 falls: reset switch first, then the e1 switch and the phi1 load
meas tran phi1_fall when v(phi1)=half fall=1 td=2.4u
meas tran rst_fall when v(rst)=half fall=1 td=2.4u
meas tran rstl_fall when v(rstl)=half fall=1 td=2.4u
meas tran s1_open when v(s1)=half fall=1 td=2.4u
meas tran s1b_open when v(s1b)=half rise=1 td=2.4u

* phi2 rises: e8 switch closes after e1 opened
meas tran s8_close when v(s8)=half rise=1 td=2.4u
meas tran s8b_close when v(s8b)=half fall=1 td=2.4u

* phi2 falls: strobe, then the e8 switch opens, the reset switch and the e1 switch close
meas tran phi2_fall when v(phi2)=half fall=1 td=2.9u
meas tran strobe_rise when v(strobe)=half rise=1 td=2.9u
meas tran s8_open when v(s8)=half fall=1 td=2.9u
meas tran s8b_open when v(s8b)=half rise=1 td=2.9u
meas tran rst_rise when v(rst)=half rise=1 td=2.9u
meas tran s1_close when v(s1)=half rise=1 td=2.9u
meas tran s1b_close when v(s1b)=half fall=1 td=2.9u

* logic clock
meas tran phi1_rise when v(phi1)=half rise=1 td=1.9u
meas tran clkl_rise when v(clkl)=half rise=1 td=1.9u

* strobe held low by ready
meas tran strobe_ready max v(strobe) from=3.5u to=4.1u

let failed = 0
foreach name $measures
  if $name < -0.5
    echo measure $name failed
    let failed = failed + 1
  end
end

if failed = 0
  let strobe_delay_ns = 1e9 * (strobe_rise - phi2_fall)
  let strobe_to_s8_ns = 1e9 * (min(s8_open, s8b_open) - strobe_rise)
  let strobe_to_s1_cal_ns = 1e9 * (min(s1_open_cal, s1b_open_cal) - strobe_rise_cal)
  let strobe_to_rst_ns = 1e9 * (rst_rise - strobe_rise)
  let strobe_to_s1_close_ns = 1e9 * (min(s1_close, s1b_close) - strobe_rise)
  let s1_after_rst_ns = 1e9 * (min(s1_open, s1b_open) - rst_fall)
  let load_after_rst_ns = 1e9 * (rstl_fall - rst_fall)
  let load_before_s8_ns = 1e9 * (min(s8_close, s8b_close) - rstl_fall)
  let rst_fall_delay_ns = 1e9 * (rst_fall - phi1_fall)
  let s8_s1_gap_ns = 1e9 * (min(s1_close, s1b_close) - max(s8_open, s8b_open))
  let s1_s8_gap_ns = 1e9 * (min(s8_close, s8b_close) - max(s1_open, s1b_open))
  let clkl_delay_ns = 1e9 * (clkl_rise - phi1_rise)
  let strobe_ready_mv = 1e3 * strobe_ready
  let strobe_margin_ns = min(strobe_to_s8_ns, min(strobe_to_s1_cal_ns, strobe_to_rst_ns))
  let nonoverlap_ns = min(s8_s1_gap_ns, s1_s8_gap_ns)
  echo strobe_delay_ns = $&strobe_delay_ns
  echo strobe_to_s8_ns = $&strobe_to_s8_ns
  echo strobe_to_s1_cal_ns = $&strobe_to_s1_cal_ns
  echo strobe_to_rst_ns = $&strobe_to_rst_ns
  echo strobe_to_s1_close_ns = $&strobe_to_s1_close_ns
  echo s1_after_rst_ns = $&s1_after_rst_ns
  echo load_after_rst_ns = $&load_after_rst_ns
  echo load_before_s8_ns = $&load_before_s8_ns
  echo rst_fall_delay_ns = $&rst_fall_delay_ns
  echo s8_s1_gap_ns = $&s8_s1_gap_ns
  echo s1_s8_gap_ns = $&s1_s8_gap_ns
  echo clkl_delay_ns = $&clkl_delay_ns
  echo strobe_ready_mv = $&strobe_ready_mv
  echo strobe_margin_ns = $&strobe_margin_ns
  echo nonoverlap_ns = $&nonoverlap_ns
end
.endc
.end
