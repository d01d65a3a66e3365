# Coetherm

Coetherm is a self-calibrating thermal sensing front end on SKY130. A pair of pnp_05v5
transistors at 1:8 emitter area and equal current gives a delta-VBE, and a switched-capacitor
amplifier with a gain of 5 turns it into a PTAT voltage of vcm + 5 dVBE, about 269 mV above the
0.45 V reference at 27 C, for the processor's ADC (2 pF). At every start-up, and again on a
rising `recal`, a successive-approximation loop trims the amplifier's offset through an 8-bit
current DAC in the OTA's folding nodes. The datasheet is doc/datasheet.rst.

A real-number SystemVerilog model of the channel (model/coetherm.sv) runs the same calibration
logic in Icarus in well under a second. It is meant for a user's system simulations and for
records too long for transistors, such as the temperature error over -40 to 125 C. Its
parameters come from block simulations at each corner, and the row model_agreement holds it
to the transistor channel at every corner.

```
           +-------+          +------------+ e1  +---------------------------------+
 en ------>| bias  |--------->|  pnp pair  |---->| switches       Cs 1 pF          |
           | beta  |          | 4 Q + 32 Q |---->| phi1: e1       Cf 0.2 pF        | out
           | mult. |--+       +------------+ e8  | phi2: e8       OTA + trim DAC   |------> ADC, 2 pF
           +-------+  |                          +----------------^----------------+   |
                      |   phi1, phi2 --> phase drivers            | t0..t7             |
                      |                                  +--------+--------+   +-------v------+
                      +--------------------------------->| calibration     |<--| preamp and   |<-- vcm
                                               recal --->| logic           |   | StrongARM    |
                                                         +--------+--------+   +--------------+
                                                                  +--> ready, sat
```

## Results

<!-- results: written by doc/results_table.py -->

From `.ci/run` on a clean clone of commit 342f2fe (`signoff run signoff/coetherm.toml`, verdict SIGNOFF OPEN).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Trim |
|---|---|---|---|---|---|---|---|---|
| PTAT output against 5 kT/q ln 8 after calibration, typical | at least -3, at most 3 | 0.78048 | % | tt | 0.78048 | 0.78048 | met on the schematic | after trim |
| PTAT output against 5 kT/q ln 8 after calibration | at least -3, at most 3 | 0.88028 | % | ss_cold | 0.67307 | 0.88028 | met on the schematic | after trim |
| Enable to calibrated output, whole channel | at most 30 | 27 | us | tt | 27 | 27 | met on the schematic | after trim |
| Supply current, schematic | at most 260 | 199.71 | uA | tt | 199.71 | 199.71 | met on the schematic | after trim |
| Input-referred offset after calibration | at most 250 | 23.43 | uV | tt sample 7 | 0.18062 | 23.43 | met on the schematic | after trim |
| Input-referred offset after calibration, stretch | at most 120 | 23.43 | uV | tt sample 7 | 0.18062 | 23.43 | met on the schematic (stretch) | after trim |
| Input-referred offset before calibration, reported | no limit | 766.53 | uV | tt sample 1 | 3.0304 | 766.53 | measured on the schematic (stretch) | before trim, code 128 |
| Calibration code against the code swept at zero input | at most 1 | 1.1843 | LSB | ss_cold sample 9 | 0.024096 | 1.1843 | missed on the schematic | after trim |
| Closed-loop gain, extracted core | at least 4.95, at most 5.05 | 4.962 | V/V | ff_hot | 4.962 | 4.9898 | met on the schematic | before trim, code 128 |
| Error 450 ns into the amplify phase after a 100 mV input step, extracted core | at most 0.1 | 0.061107 | % | ss_cold | 0.0084877 | 0.061107 | met on the schematic | before trim, code 128 |
| Least phase margin of the OTA in each of its feedback configurations | at least 60 | 70.748 | deg | ff_hot | 70.748 | 76.161 | met on the schematic | before trim, code 128 |
| Input-referred noise, 100 Hz to 10 MHz, amplify phase, schematic .noise estimate | at most 80 | 68.592 | uV | tt temp=125 | 59.442 | 68.592 | met on the schematic | before trim, code 128 |
| Sampled kT/C of the sampling capacitor, stated beside the noise | no limit | 64.374 | uV | tt temp=27 | 64.374 | 74.142 | measured on the schematic (stretch) | before trim, code 128 |
| Trim range at the OTA input, the smaller side of plus and minus | at least 8 | 11.434 | mV | ss_cold | 11.434 | 15.71 | met on the schematic | codes 0, 128 and 255 |
| Supply rejection at 1 MHz, extracted | at least 40 | 30.887 | dB | ss_cold | 30.887 | 33.689 | missed on the schematic (stretch) | before trim, code 128 |
| Beta-multiplier start-up from zero current to within 1% of its final current | at most 3 | 1.2075 | us | ss_cold | 0.87994 | 1.2075 | met on the schematic | no trim |
| Temperature error from -40 to 125 C after a one-point trim at 27 C, model | at most 1.5 | 0.26288 | C | ff_hot | 0.077112 | 0.26288 | met on the schematic | after trim, calibrated at each temperature |
| Model against transistors on the output | at most 1000 | 137.27 | uV | ff_hot | 87.46 | 137.27 | met on the schematic | after trim |
| Sizing script's gm against ngspice | at most 20 | 0.25 | % | tt | 0.25 | 0.25 | met | no trim |
| Sizing script's c_iss against ngspice | at most 20 | 3.36 | % | tt | 3.36 | 3.36 | met | no trim |
| Self-checking bench of the calibration logic | at most 0 | 0 |  | tt | 0 | 0 | met | no trim |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | no trim |
| Worst setup slack, slow and fast | at least 0 | 9.316 | ns | tt | 9.316 | 9.316 | met | no trim |
| Worst hold slack, slow and fast | at least 0 | 0.105 | ns | tt | 0.105 | 0.105 | met | no trim |
| Routing violations | at most 0 | 0 |  | tt | 0 | 0 | met | no trim |
| Offset held after a calibration with seeded decision noise, mean and 3 sigma over 20 seeds | at least -250, at most 250 | -170.88 | uV | tt, 3sigma of 20 samples | -170.88 | 135.67 | met on the schematic | after trim, with decision noise |
| Input-referred offset after a recalibration at 1.98 V, first calibrated at 1.62 V | at most 250 | 9.833 | uV | ss_cold | 5.2608 | 9.833 | met on the schematic | after a second trim at 1.98 V |
| Input-referred offset of a code found at 27 C and 1.8 V, held at -40 and 125 C, 1.62 and 1.98 V | at most 250 | 93.274 | uV | ff_hot sample 1 | 19.732 | 93.274 | met on the schematic | after trim, code held from 27 C and 1.8 V |
| Half a trim step plus 3 sigma of the decision noise left after calibration, from .noise | at most 250 | 269.23 | uV | ff_hot | 186.96 | 269.23 | missed on the schematic | calculated from .noise |
| Comparator strobe to the next switch edge (e8 opening, e1 opening in calibration, reset closing) | at least 5 | 6.597 | ns | ff_hot | 6.597 | 9.511 | met on the schematic | no trim |
| Gap between the e1 and e8 switches, both ways | at least 1 | 4.91 | ns | ss_cold | 4.91 | 6.1 | met on the schematic | no trim |
| Reset switch opening ahead of the e1 switch at the end of phi1 | at least 1 | 2.464 | ns | ff_hot | 2.464 | 4.596 | met on the schematic | no trim |
| Phi1 load switch opening after the reset switch at the end of phi1 | at least 1 | 2.458 | ns | ff_hot | 2.458 | 4.584 | met on the schematic | no trim |

<!-- end of results -->

The figures are judged by `signoff run signoff/coetherm.toml` in the run named above the
table. The OTA, the trim DAC and the capacitor array are simulated from their extracted
layouts, every other block from its schematic. The rows not met are on signoff/pending with
their reasons, and doc/design_notes.rst records how each was tried. Each drawn block also
has its own configuration (signoff/ota.toml, signoff/trim_dac.toml, signoff/cap_array.toml)
that checks DRC, LVS and extraction and judges its locked row on the extracted netlist.
Every configuration has ngspice integrate with Gear, since the trapezoidal rule rang on the
switched nodes (doc/design_notes.rst).
Bench CPU times are in doc/bench_times.rst, the runs at the crossings of the ranges in
doc/crossings.rst, and the design reviews in doc/design_review.rst.

![PTAT output against temperature, model and transistor points](doc/model_ptat.png)

The plot is the model at tt against the whole channel on transistors at three temperatures
(`make model-plots`). The datasheet has the temperature error, the offset over mismatch, the
settling, the noise density and the drawn core.

## Blocks

| Block | File | View judged |
|---|---|---|
| Bias, weak-inversion beta multiplier | circuit/bias.spice | schematic |
| pnp pair, 4 + 32 units | circuit/pnp_pair.spice | schematic |
| OTA, PMOS-input folded cascode | circuit/ota.spice, layout/ota.tcl | extracted layout |
| Trim DAC, 8-bit current steering | circuit/trim_dac.tcl (writes trim_dac.spice), layout/trim_dac.tcl | extracted layout |
| Capacitor array, Cs and Cf | circuit/cap_array.spice, layout/cap_array.tcl | extracted layout |
| Input and reset switches | circuit/switches.spice | schematic |
| Phase drivers | circuit/phase_drivers.spice | schematic |
| Preamp and StrongARM comparator | circuit/preamp.spice, circuit/comparator.spice | schematic |
| Calibration logic | rtl/coetherm_cal.sv, circuit/cal_logic.spice | RTL in Icarus through d_cosim; routed on sky130hd by flow/ |
| Channel model | model/coetherm.sv, model/params/*.svh | real-number model in Icarus |

![OTA, trim DAC and capacitor array layouts](doc/core.png)

## Use

The project needs the `signoff` command (the sign-off tool), ngspice 45, Icarus Verilog,
Magic, netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl,
Python 3 and the sky130A kit under `$PDK_ROOT`. `make` drives
everything, and bare `make` lists the targets:

```
make sim     # drawn blocks and their extraction, then the whole channel at tt: code, levels, plot
make test    # logic, sizing, figure and bench tests, deliberate test bugs, then signoff run
```

`make model` runs the model alone at each corner and prints its output and temperature error
from -40 to 125 C, with no transistor run.

`make test` prints the list of open items (signoff/pending) and then runs `signoff run` on
each configuration in signoff/, the drawn blocks' beside the whole channel's, and prints the
whole channel's log last. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list. CI
(`.ci/run`) installs what it uses and runs `make sim`, then `make test`.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | Enable, active high. Must be low while vdd ramps up, because the logic has no power-on reset. Calibration starts when en rises. Low powers the bias down and resets the logic at once. |
| recal | input | A rising edge reruns the calibration; `ready` is low until the new code is held |
| phi1, phi2 | input | 1 MHz non-overlapping clock, 490 ns phases, 10 ns gaps |
| vcm | input | 0.45 V reference, decoupled on chip |
| out | output | vcm + 5 dVBE at the end of phi2, into 2 pF |
| ready | output | Calibration done |
| sat | output | The held code, or a swap state's code, is at 0 or 255 |
| trim_force, tv0 to tv7 | input | Test override: the code is tv7..tv0 and both phases sample e1 |
| t0 to t7 | output | Trim code read-back, t7 the most significant bit |

## Calibration

After `en` rises the logic waits two cycles in its synchroniser and four settle cycles at
code 128. It then runs an 8-bit search in each of the comparator's two swap states, so that
the comparator's offset enters the two codes with opposite signs. Four fine decisions follow,
alternating the states and moving each state's code one step towards its threshold, and the
rounded mean of both codes over the fine phase is held. One verify cycle later `ready` rises,
27 clock cycles after `en`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One SPICE subcircuit a block; coetherm.spice and sc_amp.spice are the levels above |
| layout/ | Magic scripts of the drawn blocks, their picture script and the finger merge of extracted netlists |
| rtl/ | Calibration logic, run in ngspice through d_cosim and Icarus |
| sizing/ | Noise design script for the OTA's input pair and its EKV fit |
| benches/ | ngspice decks, command benches (calibration, drift, decision noise, sizing) and the crossings configuration |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| model/ | Real-number model, its parameter extraction and its bench |
| flow/ | OpenROAD flow of the calibration logic on sky130hd |
| tests/ | Logic testbenches, sizing, figure and measurement tests, their cases, the deliberate test bugs and the planted faults |
| doc/ | Datasheet, design notes, design review, crossings, bench run times, plots |
