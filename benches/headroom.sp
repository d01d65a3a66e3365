Coetherm OTA operating point and output-stack headroom in the reset phase, schematic only
.option num_threads=1
* Device probes need the schematic's instance names: run with signoff sim --schematic (make crossings).
.include $ROOT/benches/include/loop_bench.inc

.control
foreach code 0 128 255
  if $code = 0
    alterparam low7=0
    alterparam high=0
  end
  if $code = 128
    alterparam low7=0
    alterparam high=1
  end
  if $code = 255
    alterparam low7=1
    alterparam high=1
  end
  alterparam sel=1
  reset
  op
  * operating point in phi1, where out sits at vcm
  let tail_vds = @m.xamp.xota.xtail.msky130_fd_pr__pfet_01v8[vds]
  let tail_vdsat = @m.xamp.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]
  let sink_vds = @m.xamp.xota.xsb.msky130_fd_pr__nfet_01v8[vds]
  let sink_vdsat = @m.xamp.xota.xsb.msky130_fd_pr__nfet_01v8[vdsat]
  let casn_vds = @m.xamp.xota.xcb.msky130_fd_pr__nfet_01v8_lvt[vds]
  let casn_vdsat = @m.xamp.xota.xcb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let branch_a = 1e6*@m.xamp.xota.xca.msky130_fd_pr__nfet_01v8_lvt[id]
  let branch_b = 1e6*@m.xamp.xota.xcb.msky130_fd_pr__nfet_01v8_lvt[id]
  let headroom = 1e3*(v(out) - sink_vds - casn_vdsat)
  let gm1 = 1e3*@m.xamp.xota.xin1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let da = v(xamp.xota.da)
  let vbpc = v(xamp.xota.vbpc)
  let vbpc_sink_vds = @m.xamp.xota.xqn.msky130_fd_pr__nfet_01v8[vds]
  let mirror_vsd = abs(@m.xamp.xota.xma.msky130_fd_pr__pfet_01v8[vds])
  let mirror_vdsat = abs(@m.xamp.xota.xma.msky130_fd_pr__pfet_01v8[vdsat])
  let pcascode_vsd = abs(@m.xamp.xota.xpa.msky130_fd_pr__pfet_01v8[vds])
  let pcascode_vdsat = abs(@m.xamp.xota.xpa.msky130_fd_pr__pfet_01v8[vdsat])
  echo "branch_a_code{$code}_ua = $&branch_a"
  echo "branch_b_code{$code}_ua = $&branch_b"
  if $code = 128
    echo "tail_vds_v = $&tail_vds"
    echo "tail_vdsat_v = $&tail_vdsat"
    echo "sink_vds_v = $&sink_vds"
    echo "sink_vdsat_v = $&sink_vdsat"
    echo "cascode_vds_v = $&casn_vds"
    echo "cascode_vdsat_v = $&casn_vdsat"
    echo "stack_headroom_mv = $&headroom"
    echo "diode_node_v = $&da"
    echo "gm1_ms = $&gm1"
    echo "vbpc_v = $&vbpc"
    echo "vbpc_sink_vds_v = $&vbpc_sink_vds"
    echo "mirror_vsd_v = $&mirror_vsd"
    echo "mirror_vdsat_v = $&mirror_vdsat"
    echo "pcascode_vsd_v = $&pcascode_vsd"
    echo "pcascode_vdsat_v = $&pcascode_vdsat"
  end
  destroy all
end
.endc
.end
