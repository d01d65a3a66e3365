Design review
=============

Each row below is a fault found in the plan before design work, with its failing case, the
fix taken into the plan, and the run that covers it. The last three rows are cases from a
second reading of the plan. The first was checked with the trim bench at three temperatures,
the other two by reading the plan and the configuration.

.. list-table::
   :header-rows: 1
   :widths: 30 9 33 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The 0.68 um pnp (nf 1.028, 219 ohm emitter resistance) puts dVBE 6 to 8% above
       kT/q ln 8, so the function rows fail at every corner.
     - critical
     - Separate pnp_05v5_W3p40L3p40 devices at equal current, first 1 + 8, now 4 + 32 to keep
       the unit's current density low (design notes, high injection in the pnp pair).
     - Rows function_typ and function (channel.ptat_error_pct); pnp bench
       (dvbe_error_m40_pct, dvbe_error_27_pct, dvbe_error_125_pct).
   * - Standard pfet input pairs need a 1.64 V source at ss and -40 C, above a 1.62 V supply.
     - critical
     - pfet_01v8_lvt pairs in the OTA and the comparator's preamp, sized by the sizing script.
     - Rows gain, settling and stability at ss_cold; loop bench prints tail_vds_v against
       tail_vdsat_v.
   * - StrongARM kickback moves `out` by 8 to 17 mV in both input orders, so the swap does not
       cancel it.
     - critical
     - Continuous lvt preamp ahead of the StrongARM, strobe gated off by `ready`.
     - Rows offset_trimmed and calibration_code; calibration.kick_uv.
   * - With no non-overlap gap, the decision races the logic clock and the e8 switch edge.
     - critical
     - 490 ns phases with 10 ns gaps; strobe on phi2's fall, later switch edges at least 5 ns
       behind it, logic clock 20 ns into phi1.
     - Row calibration_code at ss_cold; phase_drivers bench (strobe_to_s8_ns, clkl_delay_ns).
       Rows strobe_margin and switch_nonoverlap; the zero-gap run in doc/crossings.rst.
   * - The noise budget left out the sinks, the mirror and flicker noise (77 to 116 uV).
     - major
     - Closed-loop budget at 27 and 125 C, L of 8 um for the sinks and DAC sources, 15 uA
       cascode branches, gm1 raised.
     - Row noise at 27 and 125 C, with each device group's share printed.
   * - Noise in the calibration decisions leaves about 100 uV rms at the input, drawn anew at
       each start-up.
     - major
     - In the offset budget, and to be given in the datasheet as calculated. No row can judge
       it.
     - Rows decision_noise and decision_noise_sum.
   * - A full 256-code sweep in the calibration run costs 28 CPU minutes a run.
     - major
     - `trim_force` also routes e1 to both phases, and the bench steps four codes either side
       of the read-back code after `ready`.
     - Row calibration_code; CPU time of the calibration bench in the results.
   * - Calibration started before the bias had settled to 1%.
     - minor
     - Bias row tightened to 3 us, settle cycles (six in the first cut, four since the bias
       holds gm1), two-flop synchroniser on `en`.
     - Rows bias_startup, startup and calibration_code.
   * - Reset-switch leakage at ff_hot was estimated at 0.5 mV at the input.
     - not adopted
     - The estimate took VGS = 0. The switch's gate sits at least 0.45 V below both
       terminals, which leaves well under 1 uV.
     - channel.drift_uv at every corner.
   * - The code frozen at a cold start-up no longer cancels the offset after the die heats,
       because the trim acts as I_DAC / gm1.
     - major
     - Holds. The trim bench at tt reads a span of 15.7, 13.0 and 10.7 mV at -40, 27 and
       125 C, so the step falls by a third over the range. A 4 mV correction made at -40 C
       then moves by 1.27 mV at the OTA input, 254 uV at the channel's input. Open: a
       recalibration request, or a trim step that holds its size over temperature, is still
       to be designed.
     - Rows offset_held (drift bench) and recal (recal bench), and R4 below.
   * - With 100 uV rms of decision noise beside a 125 uV systematic sum, about one start-up
       in ten exceeds 250 uV.
     - major
     - Holds by the plan's own figures. It was not simulated, because the transient benches
       are noiseless. Open: averaged decisions within the 30 us start-up, and a CI check that
       the systematic sum plus three sigma stays below 250 uV.
     - Rows decision_noise and decision_noise_sum, and R5 and P4 below.
   * - The extracted-core rows (gain, settling, psrr) sit in a configuration that simulates
       schematics, so a 2.5 fF coupling from `out` to the summing node (gain 4.94) would pass.
     - major
     - Each drawn block gets its own configuration of kind analog, with the summing-node
       wiring in the drawn core, and the gain, settle and psrr benches run there on the
       extracted netlist against the same limits.
     - signoff/ota.toml, signoff/trim_dac.toml and signoff/cap_array.toml, and R10 below.

Review of the first-cut channel
-------------------------------

The first-cut channel was reviewed by running its benches at the three corners, by reading
its netlists and operating points, and by trial fixes in scratch copies. Its findings are
rows R1 to R11, named as in the review.

.. list-table::
   :header-rows: 1
   :widths: 8 26 9 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The start-up device injected from vbp into ncore, stacking both diodes across vdd, so
       at ss, 1.62 V, -40 C the bias settled near 42 nA.
     - critical
     - xs1's source on vss. Its weak pull-up is now four long devices in series, so that it
       no longer holds the start-up on once the core runs.
     - Row bias_startup at every corner, function at every corner, and the crossings run.
   * - R2
     - The bias current spread 2.4 times over the corners, so settling missed at ss_cold and
       the NMOS cascodes were in triode at ff_hot.
     - critical
     - A weak-inversion beta multiplier on an n+ diffusion resistor, which holds gm1 rather
       than the current. The bias bench prints core_ua, tail_ua and gm1_us.
     - Rows settling, stability and function at every corner, and the crossings run.
   * - R3
     - Opening the reset switch moved out by 7.5 / 5.1 / 8.8 mV (tt / ss_cold / ff_hot), and
       the same charge moved 1.5 mV/V at the input.
     - critical
     - The smallest reset switch that keeps the phi1 pole five times above the loop's unity
       gain, with a half-size dummy on the complement of rst. The logic's `sat` output flags
       a code held at 0 or 255.
     - Rows offset_trimmed and calibration_code at every corner, calibration.offset_untrimmed_uv,
       and the drift bench.
   * - R4
     - A code found at 27 C and 1.8 V left 579 to 637 uV at the input at the ends of
       temperature and supply (tt, no mismatch).
     - critical
     - R3's dummy, a DAC reference (l = 16 like the units, fed by a PTAT and a VGS/R current)
       that keeps the trim step within 5% over temperature, and a `recal` input. Later the
       decks integrate with Gear; a wider PMOS cascode bias diode was tried and not kept
       (design notes, "Offset held over temperature and supply").
     - Rows offset_held (drift bench) and recal (recal bench); trim.span_cold_mv and
       trim.span_hot_mv.
   * - R5
     - 105 to 213 uV rms of decision noise at the input let 0.1 to 2% of start-ups end above
       250 uV with no systematic offset.
     - major
     - One code for each swap state, a short fine phase and the rounded mean; four settle
       cycles instead of six. The decision noise is sized from .noise in the decision_sum
       bench and injected with seeded trrandom in the decision_noise bench.
     - Rows decision_noise and decision_noise_sum.
   * - R6
     - The DAC's full scale came out of the cascode branches, leaving 6.2 uA at ss_cold and
       58.6 degrees in phi1.
     - major
     - The sinks carry the DAC's mid-scale current. The loop bench runs at codes 0, 128 and
       255 and prints the least margin.
     - Row stability at every corner and code.
   * - R7
     - At ff_hot the zero-input level sat where the NMOS stack was in triode and the PTAT
       level did not, 13 mV apart at the output.
     - critical
     - Sinks at 5/8 of the bias density and L = 4 (0.234 V of saturation voltage at ff_hot),
       low-Vt cascodes whose gate comes from a standard-Vt replica of sink and cascode, 55 mV
       of stack headroom at ff_hot. The channel bench prints the zero-input level
       (zero_level_mv) and the PTAT level from one run.
     - Row function at every corner; channel.zero_level_mv.
   * - R8
     - All steering switches at 0.5 / 0.15 gave -0.31 LSB of DNL at 127 to 128, and -0.61 LSB
       at the carries with mismatch.
     - moderate
     - Each bit's switch has one 0.5 um finger for each unit source, and the units are
       drawn as separate devices, simulated as one instance a bit with m and the kit's mult
       at 2^k (each copy keeps the unit's width and mismatch). Every mismatch sample tried
       was monotonic, so no bit is unary.
     - trim.dnl_lsb at every corner and over mismatch; row calibration_code.
   * - R9
     - At ss_cold only the lvt NMOS of the input switches conducted, 9.9 kohm at 0.80 V and
       35.5 kohm at 0.85 V.
     - moderate
     - The lvt NMOS five times wider (w = 10): 3.5 kohm at 0.85 V at ss_cold, 4.9 kohm at a
       +3 sigma threshold over 30 samples (scratch bench, schematic).
     - Rows settling and function at ss_cold, and the crossings run.
   * - R10
     - gain, settling and supply rejection were judged in a configuration that simulates
       schematics only.
     - major
     - The OTA, the trim DAC and the capacitor array are drawn in Magic, each with a
       configuration of kind analog holding its locked row, and their layout keys are in
       signoff/coetherm.toml.
     - signoff/ota.toml (settling), signoff/trim_dac.toml (trim_span) and
       signoff/cap_array.toml (gain) in CI.
   * - R11
     - `make test-benches` passed a bench that errored, and the sizing tests passed with the
       current doubled, gm doubled or VSG's sign flipped.
     - major
     - pipefail and a pattern that accepts only "name=value" figures; known-answer tests for
       the final W, L, current, gm and VSG.
     - `make test-planted`: four deliberate test bugs in tests/planted/, each applied to a
       copy, which their targets must catch.

The review did not adopt a comparator offset between swap states as the cause of the first
cut's calibration-code miss. With mismatch the threshold moved by under 2 uV between the states.

Review of the revised plan
--------------------------

The revised plan was read against the first cut's figures, by hand arithmetic, in ordinary
operation, at the limits and at mode changes.

.. list-table::
   :header-rows: 1
   :widths: 8 26 9 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - Chopped fine decisions net zero between the two swap thresholds, so an up/down count
       cannot cancel a comparator offset larger than the noise (worst tt sample: thresholds
       at vcm - 3.2 mV and vcm + 3.9 mV).
     - critical
     - The logic keeps one code for each swap state and holds their mean.
     - Rows offset_trimmed and calibration_code over 10 samples; the RTL test's swapped-offset
       cases.
   * - P2
     - A DAC full scale of a quarter branch (3.75 uA) would give about +-4.7 mV at the input,
       under the 8 mV trim span.
     - critical
     - Full scale near 8 uA, with branches that keep 60 degrees at codes 0 and 255.
     - Rows trim_span and stability at codes 0, 128 and 255.
   * - P3
     - Sinks at gm at most 0.4 gm1 need about 0.34 V, so the NMOS stack does not fit under
       0.45 V at ff_hot, and the mirror's diode node sat near 0.37 V at ss_cold.
     - critical
     - Sinks sized for 0.28 V at ff_hot, low-Vt cascodes, and a low-Vt mirror whose diode
       node sits at 0.86 V at ss_cold. Noise reads 67.6 uV at 27 C and 75.7 uV at 125 C on the
       schematic.
     - Rows gain, function and noise; the headroom bench (`make headroom`, schematic).
   * - P4
     - Only 11 to 17 decisions fit after one coarse search, and averaging alone would need
       about 54 to bring 213 uV down far enough.
     - major
     - 20 decisions after four settle cycles. The noise per decision is printed at every
       corner by the decision_sum bench (110 uV at tt), and rows that are not met stay pending
       with their figures.
     - Rows decision_noise and decision_noise_sum.
   * - P5
     - About 1 pF of gate-to-bulk capacitance on the floating summing node passes 0.86 of a
       vdd step.
     - stretch
     - The pair's n-well on an RC-filtered vdd was tried and reached 29.9 dB, with the filter
       no longer the limiting path. It is not built; see the design notes.
     - Stretch row psrr.

Checks made while building the model
------------------------------------

Before the model's temperature error was judged, the pnp bench's dVBE from -40 to 125 C in
15 C steps was turned into a temperature after a one-point trim at 27 C, with the pair and
its bias alone (a scratch copy of the bench, `signoff sim` at each corner, schematic). The
change that followed was checked by the same runs, and the whole CI run of commit 604e58f
covers it. No independent reading of it was made.

.. list-table::
   :header-rows: 1
   :widths: 8 26 9 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The gm-constant bias runs the emitter sources at 5.1 uA, and with one unit against
       eight high injection bends dVBE upward with temperature: 1.52 C at tt, 1.43 C at
       ss_cold and 1.57 C at ff_hot at 125 C after the one-point trim, from the pair alone.
     - critical
     - Four units against 32 at the same current, so the noise is unchanged: 0.64, 0.55 and
       0.72 C from the pair alone.
     - Row temperature_error (model bench, with dVBE from pnp runs at twelve temperatures),
       the planted fault emitter_source_width, and rows function and noise.

Review of the built channel: the amplifier
------------------------------------------

The channel with its drawn core, model, logic flow and datasheet was reviewed by a clean-clone
CI run and by trial fixes in scratch copies. The rows below are the findings on the amplifier,
named as in that review, with the fix built and what covers it now. The findings on the
calibration (S1 to S7, S14, S17) are not built yet and stay on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 26 9 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S8
     - Phase margin 57.3 degrees at ff_hot and 56.9 at a crossing, because the reset phase
       (feedback factor 1) and the amplify phase (about 0.08) shared one crossover, and the
       120/2 NMOS cascodes and the dummies put up to 1 pF on each folding node.
     - critical
     - A 3.5 pF MIM load on out that only phi1 sees (switches.spice, xl and xcl), which moves
       the phi1 crossover near 11 MHz while phi2 keeps its own. Dummy gates on the rails.
       NMOS cascodes 64/2 at 15 uA, sized for their saturation voltage and output resistance.
     - Row stability at every corner and code, the crossings run, and settling.
   * - S9
     - The finger merge counted each group's first finger twice and gave shorted dummies the
       whole node's diffusion: fa and fb carried 105 um2 of n+ against 35.6 um2 drawn.
     - major
     - Groups start at zero, a reversed finger's areas go on the right node, a finger with
       drain and source on one net shares what the node's other devices leave. The merged
       netlist now carries the drawn area and perimeter on every net of both blocks.
     - `make test-merge` (known-answer case in tests/cases/merge), and the deliberate test bug
       tests/planted/merge_finger_twice.patch that it must catch.
   * - S10
     - The held offset read 552 uV at ff_hot because the left PMOS cascode was in triode
       when hot: its 0.55 um diode did not follow the low-Vt mirror.
     - critical
     - The mirror, the cascodes and their bias diode are now all standard-Vt at L = 1. The
       diode sits at about 25 times the cascodes' density, so the mirror keeps 70 to 150 mV
       above its saturation voltage at every crossing. A tracking stack of two low-Vt diodes
       was built first and left only about 0.2 V to share at ff and 125 C (design notes).
     - Row offset_held over 10 samples at every corner; `make headroom` prints vbpc, the
       bias sink's VDS and the mirror's and cascode's margins at the crossings.
   * - S11
     - Noise 76.6 uV at 125 C, 4% from its limit, with the sinks and not the pair dominating.
     - major
     - Branches near 15 uA; the sizing script finds the pair's optimum with the EKV
       inversion level and the sinks' noise over gm1 squared, and the pair follows it
       (201.6 um at 1 um, c_iss 0.57 pF). The closed-form 1.2 pF case stays as its test.
     - Row noise at 27 and 125 C, rows sizing_gm and sizing_ciss, `make test-sizing` and the
       deliberate test bug sizing_sinks_left_out.
   * - S12
     - The pair's and sinks' gate bars were contacted at one end, about 13.4 kohm end to
       end, which the capacitance-only extraction cannot see.
     - major
     - Gate bars strapped in metal with a contact at every finger pair. From the drawn
       geometry about 25 ohm remain for an input device and 36 ohm for a sink, and the noise
       bench adds their noise as equivalent drain currents.
     - Row noise.
   * - S13
     - Sinks with centroids 1.8 um apart, an AABB mirror, no guard rings, pins inside the
       routing spine, and routing free to pass over the summing node.
     - moderate
     - Sinks ABBA over BAAB with eight finger pairs a strip, the mirror ABBA, an n+ ring on
       src around the pair's own well and a p+ ring on vss around the folding NMOS, pins at
       the cell's edge, and a grounded metal 5 plate over the capacitor array and x.
     - DRC and LVS in signoff/ota.toml and signoff/cap_array.toml; row offset_held.
   * - S15
     - Supply rejection was 1.0 dB with the pair's bulk on vdd, and the design notes still
       quoted 37.9 dB from the first cut.
     - stretch
     - The pair's bulk on its common source, and the tail's gate filtered near 20 kHz from a
       diode of its own with a bypass until about 5 us after en. The psrr bench prints the
       e8 and vcm paths, which now set the figure. The preamp's bulk stays on vdd: on its tail
       the preamp lost its gain at ff_hot (design notes).
     - Stretch row psrr on the extracted core; rows noise and bias_startup.
   * - S16
     - `make sim` failed on a clean clone, since it did not build the layout it simulates.
     - critical
     - `make sim` depends on the layout and its extraction, and `.ci/run` runs `make sim`
       before `make test`.
     - .ci/run on a clean clone.
   * - S18
     - The loop bench wired the amplifier by hand, the DC path across the summing node had
       its corner near 133 Hz, and preamp, comparator, phase drivers and the OTA's output
       carried no wire load.
     - minor
     - The loop bench instantiates sc_amp and injects across its 5 ohm output wire; a 1 TH
       inductor sets the summing node's operating point in the loop, noise and psrr benches;
       estimated wire loads in those blocks.
     - Rows stability, noise and psrr; the phase-driver rows.
   * - Q3
     - A phi1 load switched by rst would put its channel charge into the sampled charge.
     - major
     - The load's switch is driven by rstl, phi1 delayed with the e1 switch, so it opens
       2.5 to 4.6 ns after the reset switch.
     - Row load_after_reset (phase_drivers.load_after_rst_ns); row offset_held.
   * - Q5
     - Two stacked diodes with one standard-Vt device do not fit 1.62 V at -40 C.
     - moderate
     - One standard-Vt diode over its 5 uA sink, which keeps at least 0.18 V at every
       crossing.
     - `make headroom` (vbpc_sink_vds_v) at the crossings; settling and offset_held.
