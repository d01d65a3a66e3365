# Calibration logic flow

We place and route rtl/coetherm_cal.sv on sky130hd with the stock OpenROAD flow scripts. `flow/run.sh` runs the flow in its own work folder and prints three figures from the flow's metrics. Yosys reads the RTL through read_slang (`SYNTH_HDL_FRONTEND = slang`), so the SystemVerilog goes in unchanged.

```
make flow                       # work folder build/flow
flow/run.sh build/some/folder   # any other folder
```

Under signoff the bench `flow` runs the same script, and the work folder goes under `$SIGNOFF_DIR`. Nothing is written inside flow/.

## Timing

The flow repairs and reports two corners together (`CORNERS = slow fast`).

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

Both are the cold libraries. At 1.6 V the cells are slower cold than hot. On the logic as routed with ss_100C_1v60 as its slow corner, ss_n40C_1v60 left 8.3 ns of setup slack against 10.4 ns, and ff_n40C_1v95 left 0.18 ns of hold slack against 0.21 ns for ff_100C_1v95.

The clock is 1000 ns on `clk`, which in the channel is phi1 delayed by about 20 ns. Cells and nets carry a 5% derate, early and late, set in constraint.sdc so that every stage of the flow sees it. `en` and `recal` are asynchronous and each passes through its own synchroniser, so they are not timed. The path from `en_sync[1]` to the other registers' clears is timed as recovery and removal.

The tight path is the comparator's decision. The StrongARM is strobed at phi2's fall, 30 ns before the next logic clock edge, and we give it 5 ns to decide and latch, so `dec` arrives 975 ns after the clock. Setup slack is therefore about 9 ns, not hundreds. Hold repair runs with a 0.1 ns margin.

## Figures

| Figure | Source | Row wants |
|---|---|---|
| setup_slack_ns | `finish__timing__setup__ws` in 6_report.json | at least 0 |
| hold_slack_ns | `finish__timing__hold__ws` in 6_report.json | at least 0 |
| route_violations | `detailedroute__route__drc_errors` in 5_2_route.json | 0 |

Both slacks are the worst over the slow and fast corners. The script fails if the flow fails or any figure is missing.

## Floorplan

The core is sized for 40% utilisation with a 4 um margin to the die edge. With the default 1 um margin, the power via stacks at the core edge sat 0.1 um from a met3 pin and detailed routing spent several minutes on two spacing violations it could not clear.

## Not used

The flow's own `make lvs` fails as installed and is not run. LVS of the logic belongs to sign-off, with Magic and netgen. No GDS or ODB from the work folder is committed.
