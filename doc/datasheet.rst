Coetherm datasheet
==================

Coetherm is a self-calibrating thermal sensing front end on SKY130 (sky130A). It turns the
base-emitter voltage difference of a pnp_05v5 pair, biased at equal current with an emitter
area ratio of 1:8, into a PTAT voltage with a gain of 5. The output is vcm + 5 dVBE,
nominally 269 mV above vcm = 0.45 V at 27 C, and it is read by the processor's ADC, which samples it at
the end of each amplify phase and loads it with 2 pF.

The signal path is a switched-capacitor amplifier around a PMOS-input folded-cascode OTA.
During phi1 the OTA is in unity-gain feedback, the feedback capacitor Cf (0.2 pF) is reset,
and the sampling capacitor Cs (1 pF) charges to the small transistor's emitter (e1). During
phi2 Cs is switched to the large transistor's emitter (e8), and the charge difference lands
on Cf, so out rises by (Cs/Cf) (VBE1 - VBE8). The OTA's offset is stored on Cs in phi1, so it
reaches the output once rather than multiplied by the noise gain. A weak-inversion beta
multiplier biases everything, and it holds the input pair's gm rather than its current over
the corners.

What is left of the offset (the OTA's own, the reset switch's charge injection and the
comparator's) is removed by calibration. At every start-up, and again on a rising ``recal``,
a successive-approximation loop in SystemVerilog sets an 8-bit current DAC that steers
current into the OTA's folding nodes. A preamplifier and a StrongARM comparator decide out
against vcm after each amplify phase, while both phases sample e1, so the loop nulls the
zero-input output. Once ``ready`` is high the comparator's strobe is gated off, and nothing
kicks ``out`` while the ADC samples it.

::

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

The pnp pair is four unit devices (pnp_05v5_W3p40L3p40) against 32 at the same current.
Each unit then runs near 1.3 uA, low enough to keep high injection from bending dVBE over
temperature.

The OTA's input pair (pfet_01v8_lvt, 201.6 um at 1 um, 40 uA each) is sized by the noise
script for the least input-referred noise with its own gate capacitance and the folding sinks'
noise counted, and its bulk is on its common source. The folding branches carry about 15 uA.
The mirror, its cascodes and their wide-swing bias diode are all standard-Vt, so they stay
saturated from ss and -40 C to ff and 125 C, and the code found at one temperature holds at
another. In phi1 a 3.5 pF MIM load is switched onto out: the unity-gain reset loop then
crosses near 11 MHz while the amplify phase keeps its own bandwidth, and the load's switch
opens a few ns after the reset switch. The tail's gate is filtered near 20 kHz, which keeps
the bias's noise and the supply off the tail current; the filter is bypassed for about 5 us
after ``en``.

Pins
----

The pins are listed in the order of the ``coetherm`` subcircuit in circuit/coetherm.spice.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - en
     - input
     - Enable, active high. Must be low while vdd ramps up, because the logic has no
       power-on reset. Calibration starts when en rises. Low powers the bias down and resets
       the logic at once.
   * - recal
     - input
     - A rising edge reruns the calibration without powering down.
   * - phi1, phi2
     - input
     - Two-phase non-overlapping clock, 1 MHz
   * - vcm
     - input
     - 0.45 V reference, decoupled on chip by 3.2 pF
   * - out
     - output
     - vcm + 5 dVBE at the end of phi2, into 2 pF
   * - ready
     - output
     - High once the calibrated code is held
   * - sat
     - output
     - The held code, or either swap state's last code, is at 0 or 255
   * - trim_force
     - input
     - Test override. The code is tv7..tv0, and both phases sample e1.
   * - tv0 to tv7
     - input
     - Forced code, tv7 the most significant bit
   * - t0 to t7
     - output
     - Trim code read-back, t7 the most significant bit

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Clock
     - 1 MHz, 490 ns phases with 10 ns gaps between them
   * - vcm
     - 0.45 V
   * - Load on out
     - 2 pF (the ADC's sampling capacitor)

The benches drive the clock with 2 ns edges through sky130_fd_sc_hd buffers and drive vcm
through 10 kohm onto the on-chip decoupling. The sign-off corners are:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - high
   * - ff_hot
     - ff
     - 1.98
     - 125
     - low
     - low

The crossings of these ranges (for example slow process at 125 C, or fast process at 1.62 V)
are run outside CI, and doc/crossings.rst gives those results.

Specification
-------------

The table below has one line for each row of the sign-off configuration, the specification's
rows first and the project's own after them. It is written by doc/datasheet_table.py from a
sign-off run's spec/values.csv (``make datasheet-table RUN="..." VALUES=...``), and the
paragraph just above the table names that run.

Where a row is judged over mismatch samples, its cell holds the worst of the samples at that
corner. The worst is the value farthest outside, or nearest to, the row's limit. For a
maximum it is the largest value, for a minimum the smallest, for a two-sided limit the one
farthest from the middle, and for a reported row without a limit the largest magnitude.
The row ``decision_noise`` is judged on the mean and sigma of its seeds, so its cell holds
mean + 3 sigma or mean - 3 sigma, whichever is farther out. A row that the configuration defines at fewer corners reads "not run" at the others, and a
row with no value in the run reads "not measured".

The Netlist column says what was simulated. "Extracted core" means that the OTA, the trim
DAC and the capacitor array come from their extracted layouts and every other block from its
schematic. The sign-off tool's own netlist column reads "schematic" whenever any block of a
run is one, so the script keeps its own map of the rows. The Trim column says whether the
figure is taken before calibration (code 128), after it, or without the trim at all. The
Verdict column compares every value of the row with its limit. A stretch row is printed but
gates nothing.

.. specification table: written by doc/datasheet_table.py

From ``signoff run signoff/coetherm.toml`` in ``.ci/run`` on a clean clone of commit 342f2fe
(verdict SIGNOFF OPEN).

.. list-table::
   :header-rows: 1
   :widths: 11 20 8 10 10 10 5 8 12 11 9

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Bench
     - Netlist
     - Trim
     - Verdict
   * - ``function_typ``
     - PTAT output against 5 kT/q ln 8 after calibration, typical
     - -3 to 3
     - 0.78048
     - not run
     - not run
     - %
     - channel
     - extracted core
     - after trim
     - met
   * - ``function``
     - PTAT output against 5 kT/q ln 8 after calibration
     - -3 to 3
     - 0.78048
     - 0.88028
     - 0.67307
     - %
     - channel
     - extracted core
     - after trim
     - met
   * - ``startup``
     - Enable to calibrated output, whole channel
     - at most 30
     - 27
     - 27
     - 27
     - us
     - channel
     - extracted core
     - after trim
     - met
   * - ``supply_current``
     - Supply current, schematic
     - at most 260
     - 199.71
     - not run
     - not run
     - uA
     - channel
     - extracted core
     - after trim
     - met
   * - ``offset_trimmed``
     - Input-referred offset after calibration
     - at most 250
     - 23.43 (worst of 10 samples)
     - 16.454 (worst of 10 samples)
     - 16.688 (worst of 10 samples)
     - uV
     - calibration
     - extracted core
     - after trim
     - met
   * - ``offset_trimmed_stretch``
     - Input-referred offset after calibration, stretch
     - at most 120 (stretch)
     - 23.43 (worst of 10 samples)
     - 16.454 (worst of 10 samples)
     - 16.688 (worst of 10 samples)
     - uV
     - calibration
     - extracted core
     - after trim
     - met (stretch)
   * - ``offset_untrimmed``
     - Input-referred offset before calibration, reported
     - reported
     - 766.53 (worst of 10 samples)
     - 752.43 (worst of 10 samples)
     - 657.3 (worst of 10 samples)
     - uV
     - calibration
     - extracted core
     - before trim, code 128
     - reported
   * - ``calibration_code``
     - Calibration code against the code swept at zero input
     - at most 1
     - 1.0701 (worst of 10 samples)
     - 1.1843 (worst of 10 samples)
     - 0.74721 (worst of 10 samples)
     - LSB
     - calibration
     - extracted core
     - after trim
     - missed
   * - ``gain``
     - Closed-loop gain, extracted core
     - 4.95 to 5.05
     - 4.9898
     - 4.9837
     - 4.962
     - V/V
     - gain
     - extracted core
     - before trim, code 128
     - met
   * - ``settling``
     - Error 450 ns into the amplify phase after a 100 mV input step, extracted core
     - at most 0.1
     - 0.013889
     - 0.061107
     - 0.0084877
     - %
     - settle
     - extracted core
     - before trim, code 128
     - met
   * - ``stability``
     - Least phase margin of the OTA in each of its feedback configurations
     - at least 60
     - 72.634
     - 76.161
     - 70.748
     - deg
     - loop
     - extracted core
     - before trim, code 128
     - met
   * - ``noise``
     - Input-referred noise, 100 Hz to 10 MHz, amplify phase, schematic .noise estimate
     - at most 80
     - 59.442 at 27 C, 68.592 at 125 C
     - not run
     - not run
     - uV
     - noise
     - extracted core, .noise estimate
     - before trim, code 128
     - met
   * - ``noise_ktc``
     - Sampled kT/C of the sampling capacitor, stated beside the noise
     - reported
     - 64.374 at 27 C, 74.142 at 125 C
     - not run
     - not run
     - uV
     - noise
     - calculated, kT/C of 1 pF
     - before trim, code 128
     - reported
   * - ``trim_span``
     - Trim range at the OTA input, the smaller side of plus and minus
     - at least 8
     - 13.611
     - 11.434
     - 15.71
     - mV
     - trim
     - extracted core
     - codes 0, 128 and 255
     - met
   * - ``psrr``
     - Supply rejection at 1 MHz, extracted
     - at least 40 (stretch)
     - 32.559
     - 30.887
     - 33.689
     - dB
     - psrr
     - extracted core
     - before trim, code 128
     - missed (stretch)
   * - ``bias_startup``
     - Beta-multiplier start-up from zero current to within 1% of its final current
     - at most 3
     - 0.97338
     - 1.2075
     - 0.87994
     - us
     - bias_start
     - schematic, extracted trim DAC as load
     - no trim
     - met
   * - ``temperature_error``
     - Temperature error from -40 to 125 C after a one-point trim at 27 C, model
     - at most 1.5
     - 0.14886
     - 0.077112
     - 0.26288
     - C
     - model
     - model, with parameters from the extracted core
     - after trim, calibrated at each temperature
     - met
   * - ``model_agreement``
     - Model against transistors on the output
     - at most 1000
     - 87.46
     - 102.28
     - 137.27
     - uV
     - model
     - model against the extracted core
     - after trim
     - met
   * - ``sizing_gm``
     - Sizing script's gm against ngspice
     - at most 20
     - 0.25
     - not run
     - not run
     - %
     - sizing
     - sizing script against one device in ngspice
     - no trim
     - met
   * - ``sizing_ciss``
     - Sizing script's c_iss against ngspice
     - at most 20
     - 3.36
     - not run
     - not run
     - %
     - sizing
     - sizing script against one device in ngspice
     - no trim
     - met
   * - ``logic_bench``
     - Self-checking bench of the calibration logic
     - at most 0
     - 0
     - not run
     - not run
     -
     - logic_bench
     - RTL in Icarus, inside the model
     - no trim
     - met
   * - ``logic_reset``
     - Outputs unknown after reset
     - at most 0
     - 0
     - not run
     - not run
     -
     - logic_reset
     - RTL in Icarus
     - no trim
     - met
   * - ``flow_setup``
     - Worst setup slack, slow and fast
     - at least 0
     - 9.316
     - not run
     - not run
     - ns
     - flow
     - routed logic, OpenROAD
     - no trim
     - met
   * - ``flow_hold``
     - Worst hold slack, slow and fast
     - at least 0
     - 0.105
     - not run
     - not run
     - ns
     - flow
     - routed logic, OpenROAD
     - no trim
     - met
   * - ``flow_routing``
     - Routing violations
     - at most 0
     - 0
     - not run
     - not run
     -
     - flow
     - routed logic, OpenROAD
     - no trim
     - met
   * - ``decision_noise``
     - Offset held after a calibration with seeded decision noise, mean and 3 sigma over 20 seeds
     - -250 to 250
     - -170.88 (mean - 3 sigma of 20 samples)
     - not run
     - not run
     - uV
     - decision_noise
     - extracted core, seeded noise
     - after trim, with decision noise
     - met
   * - ``recal``
     - Input-referred offset after a recalibration at 1.98 V, first calibrated at 1.62 V
     - at most 250
     - 5.2608
     - 9.833
     - 9.3826
     - uV
     - recal
     - extracted core
     - after a second trim at 1.98 V
     - met
   * - ``offset_held``
     - Input-referred offset of a code found at 27 C and 1.8 V, held at -40 and 125 C, 1.62 and 1.98 V
     - at most 250
     - 71.743 (worst of 10 samples)
     - 71.329 (worst of 10 samples)
     - 93.274 (worst of 10 samples)
     - uV
     - drift
     - extracted core, no logic
     - after trim, code held from 27 C and 1.8 V
     - met
   * - ``decision_noise_sum``
     - Half a trim step plus 3 sigma of the decision noise left after calibration, from .noise
     - at most 250
     - 223.15
     - 186.96
     - 269.23
     - uV
     - decision_sum
     - extracted core, calculated from .noise
     - calculated from .noise
     - missed
   * - ``strobe_margin``
     - Comparator strobe to the next switch edge (e8 opening, e1 opening in calibration, reset closing)
     - at least 5
     - 8.069
     - 9.511
     - 6.597
     - ns
     - phase_drivers
     - schematic
     - no trim
     - met
   * - ``switch_nonoverlap``
     - Gap between the e1 and e8 switches, both ways
     - at least 1
     - 5.537
     - 4.91
     - 6.1
     - ns
     - phase_drivers
     - schematic
     - no trim
     - met
   * - ``reset_first``
     - Reset switch opening ahead of the e1 switch at the end of phi1
     - at least 1
     - 3.083
     - 4.596
     - 2.464
     - ns
     - phase_drivers
     - schematic
     - no trim
     - met
   * - ``load_after_reset``
     - Phi1 load switch opening after the reset switch at the end of phi1
     - at least 1
     - 3.084
     - 4.584
     - 2.458
     - ns
     - phase_drivers
     - schematic
     - no trim
     - met

.. end of the specification table

The rows that are not met stand in signoff/pending, each with its reason, and
doc/design_notes.rst records the attempts made on each. At the time of writing these are
``calibration_code`` and ``decision_noise_sum``, and the stretch row ``psrr``. Outside CI,
gain, settling, phase margin, trim span and bias start-up hold at all 20 crossings of the
ranges (doc/crossings.rst).

Calibration
-----------

The calibration logic (rtl/coetherm_cal.sv) is clocked by a copy of phi1 delayed by about
20 ns, so one clock cycle is 1 us. While it runs, the signal ``cal`` routes e1 to both
phases, so the amplifier sees zero input and out stays near vcm. A part that powers up with
``en`` already high can raise ``ready`` on an arbitrary code, and keeps it until ``recal``
rises or ``en`` falls. The sequence after ``en`` rises is:

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Step
     - Cycles
     - What happens
   * - Synchroniser
     - 2
     - ``en`` is asynchronous and releases the logic's reset through two flip-flops.
   * - Settle
     - 4
     - Code 128, while the bias, the OTA and the pnp currents settle
   * - Search, swap state 0
     - 8
     - One bit a cycle on the comparator's decision of out against vcm
   * - Search, swap state 1
     - 8
     - The same with the comparator's inputs swapped
   * - Fine phase
     - 4
     - The states alternate, and each moves its code one step towards its threshold.
   * - Verify
     - 1
     - The rounded mean of both codes over the fine phase is on the DAC.

``ready`` therefore rises 27 clock cycles (about 27 us) after ``en``, against the
specification's 30 us, and the row ``startup`` measures it on transistors. Because the
comparator's own offset enters the two swap states' codes with opposite signs, their mean
cancels it. The row ``trim_span`` gives the trim's reach at the OTA input.

After ``ready`` the output alternates between the reset level in phi1 and vcm + 5 dVBE at
the end of phi2. Samples taken before ``ready`` rises hold the zero-input level and carry no
temperature.

A rising ``recal`` restarts the sequence at the settle step without powering down. The logic
sees the edge through its own synchroniser, so ``ready`` falls 3 cycles after the edge and
rises again 28 cycles after it. A second ``recal`` during a calibration starts it over.
Pulling ``en`` low clears everything at once (code 128, ``ready`` and ``sat`` low).

``sat`` rises with ``ready`` when the held code, or either swap state's last code, is at 0 or
255. The offset may then lie beyond the trim's reach, and the residual offset is not bounded
by the table. It stays high until the next calibration starts.

``trim_force`` is for test. While it is high the DAC takes tv7..tv0 and both phases sample
e1, so out shows the zero-input level at the forced code. Decisions taken on a forced code
are discarded, and the sequence simply waits. Note that ``ready`` keeps its state while the
code is forced, so a system that uses ``trim_force`` must ignore out until it is released.
The read-back t7..t0 shows whichever code is on the DAC.

Frozen code and recalibration
-----------------------------

A code found at start-up is held until the next calibration. When the die's temperature or
the supply then moves, the OTA's offset and the reset switch's injection move with it and
the held code no longer nulls them. Three figures describe this:

- ``offset_held`` (drift bench) finds the code at 27 C and 1.8 V and holds it at -40 and
  125 C and at 1.62 and 1.98 V, over 10 mismatch samples at each corner.
- ``recal`` calibrates at 1.62 V, ramps the supply to 1.98 V and recalibrates there.
- The model bench prints ``temp_error_frozen_c`` beside ``temperature_error``. It is the
  temperature error of a code found at 27 C and held from -40 to 125 C, noiseless and without
  mismatch, and doc/model_temperature_error.png plots it. In the CI run of commit a955d69 it
  was 0.20 C at tt, 0.16 C at ss_cold and 0.19 C at ff_hot (model, after trim at 27 C), against
  0.15, 0.08 and 0.26 C when the channel calibrates at each temperature.

An input-referred offset reads as a temperature error of offset / (k/q ln 8), which is 1 C
for every 179 uV. The specification's 250 uV thus corresponds to 1.4 C.

Since the OTA's mirror and cascodes stay saturated from ss and -40 C to ff and 125 C, a code
found at 27 C and 1.8 V holds within 93 uV at the four ends of the ranges over ten mismatch
samples at each corner (``offset_held``, CI run of commit a955d69, extracted core). A
recalibration at the new condition brings the offset back to the level of a fresh start-up,
as ``recal`` shows, so a system that needs the least offset can still pulse ``recal`` once
the die has reached its working temperature.
Keep in mind that out carries no temperature for the 28 cycles of a recalibration, and that
every calibration draws a new residual offset (next section).

Decision noise
--------------

The transient benches are noiseless, so ``offset_trimmed`` gives the systematic offset after
calibration only. In silicon every comparator decision also carries the noise of the sampled
kT/C, of the OTA at the moment the reset switch opens, and of the preamp. Each start-up
therefore ends at a slightly different code, and the residual offset is drawn anew every
time the channel calibrates.

Two rows cover this. ``decision_noise_sum`` sizes the noise of one decision from .noise at
each corner and adds half a trim step to three sigma of what the calibration leaves.
``decision_noise`` injects that noise as seeded steps on vcm and runs the whole calibration
over 20 seeds at tt, and it judges the mean and three sigma of the held offset against
-250 and +250 uV.

For a user this means that the offset of a part is a random variable from one start-up to
the next, with a spread that ``decision_noise`` gives. Averaging many readings does not
remove it, because it stays fixed until the next calibration. A reading taken after one start-up and a
reading taken after another can differ by that spread even at the same temperature. In the
CI run of commit a955d69 ``decision_noise`` is met (-171 and +136 uV at mean minus and plus
three sigma), while ``decision_noise_sum`` stays on the pending list at 269 uV at ff_hot, so a
system that needs the full 250 uV with margin should budget for this spread.

The model bench shows what the spread means for a temperature reading. With the model's
decision noise on (94 to 128 uV rms a decision, from .noise at each corner), the reading's
error after the one-point trim at 27 C, calibrated at each start-up and with the trim point's
own start-up noisy too, reaches 1.37 C at tt, 1.13 C at ss_cold and 1.96 C at ff_hot as
|mean| + 3 sigma over 20 seeds (``temp_noise_3sigma_c``, CI run of commit a955d69, model).
The row ``temperature_error`` is the noiseless figure, as every transistor bench is
noiseless, so a single start-up can read more than 1.5 C off until the decision noise is
brought down.

Noise
-----

The row ``noise`` is the input-referred noise from 100 Hz to 10 MHz in the amplify phase at
tt, at 27 C and at 125 C. It is an estimate from an ngspice .noise run on the amplifier at
code 128, because ngspice has no periodic noise analysis and its devices are silent in a
transient.

Two further terms land in every output sample and are not part of that figure:

- The sampled kT/C of Cs, sqrt(kT / 1 pF), which the row ``noise_ktc`` states beside the
  noise at the same two temperatures.
- The OTA's noise sampled on the summing node when the reset switch opens at the end of phi1.
  The architecture's budget put about 58 uV rms there, reaching the output multiplied by
  (Cs + c_iss) / Cf = 11 with the first pair's 1.2 pF, about 130 uV input-referred in each
  output sample. With today's 0.57 pF pair the factor is about 8. The decision_sum bench
  gives the reset phase's share at each corner (75 uV at tt in the CI run of commit a955d69).

Both are drawn afresh in every phi1, so averaging N output samples reduces them by about
sqrt(N).

Supply current
--------------

The row ``supply_current`` is the IP's current from vdd at tt, 1.8 V and 27 C, averaged by
the channel bench over two whole clock periods after ``ready``. The specification states it
at that one condition, against 260 uA. The current with ``en`` low has not been measured.

Layout area
-----------

The OTA, the trim DAC and the capacitor array are drawn in Magic. Their bounding boxes, read
with KLayout from the GDS that ``make layout`` writes into build/layout, are:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Width (um)
     - Height (um)
   * - OTA
     - 175.2
     - 326.4
   * - Trim DAC
     - 482.0
     - 71.6
   * - Capacitor array
     - 73.2
     - 73.2

The bias, the pnp pair, the switches, the phase drivers, the comparator and the logic are not
drawn yet, so no total area is given.

Design review
-------------

The plan was reviewed before design work, the first-cut channel was reviewed by running its
benches, and the revised plan was read again (doc/design_review.rst). Together they found 28
faults, 12 in the plan, 11 in the first cut (R1 to R11) and 5 in the revised plan (P1 to
P5). A 29th (M1, the pnp pair's high injection) was found while building the model and is
closed by the 4 + 32 pair and the row ``temperature_error``. The built channel's review added
findings on the amplifier (S8 to S13, S15, S16, S18, Q3 and Q5), now built, and on the
calibration, which are still open. One fault, the reset-switch leakage, was not adopted,
because its estimate assumed a gate voltage that the switch never sees. The faults that
remain open are the calibration code, the decision-noise estimate and the supply coupling of
the stretch row.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Faults
     - Rows that cover them
     - State
   * - pnp error, input-pair headroom, clock gaps, noise budget, late calibration start, rows
       on schematics, R1, R2, R7, R9, R10, R11, P2 and P3
     - ``function_typ``, ``function``, ``gain``, ``settling``, ``noise``, ``bias_startup``,
       ``startup``, ``strobe_margin``, ``switch_nonoverlap``, ``trim_span``, and the drawn
       blocks' own configurations
     - Closed
   * - Comparator kickback, R3, R8 and P1
     - ``offset_trimmed``, ``calibration_code``
     - Fixed, but ``calibration_code`` is still unmet
   * - R6, S8, S9, S11, S12, S13, S16, S18, Q3 and Q5
     - ``stability``, ``settling``, ``gain``, ``noise``, ``load_after_reset``, the crossings
       run
     - Closed
   * - Frozen code over temperature, R4 and S10
     - ``offset_held``, ``recal``
     - Closed
   * - Decision noise (two plan faults), R5 and P4
     - ``decision_noise``, ``decision_noise_sum``
     - ``decision_noise`` met, ``decision_noise_sum`` open
   * - P5 and S15 (supply coupling)
     - ``psrr`` (stretch)
     - Open at about 31 dB
   * - CPU time of a full code sweep
     - none, the calibration bench sweeps nine codes
     - Closed
   * - Reset-switch leakage
     - none
     - Not adopted

Plots
-----

Each plot below names its run in its title.

.. figure:: model_ptat.png

   PTAT output above 5 kT/q ln 8 at tt (``make model-plots``). The line is the model,
   calibrated at each temperature, with the committed tt parameters. The points are the whole
   channel (extracted core) after trim, from ``signoff sim`` of the channel bench at tt and
   -40, 27 and 125 C.

.. figure:: model_temperature_error.png

   Temperature error after a one-point trim at 27 C, model at tt, noiseless
   (``make model-plots``). One curve is calibrated at each temperature, the other holds the
   code found at 27 C.

.. figure:: offset.png

   Input-referred offset before calibration (code 128) and after it, calibration bench with
   the extracted core at the three corners, ten mismatch samples each, from the CI run of
   commit a955d69 (``make offset-plot`` with that run's spec/values.csv).

.. figure:: settling.png

   Output after a 100 mV input step at tt, extracted core, code 128, before trim
   (``make settling-plot``, settle bench).

.. figure:: noise.png

   Input-referred noise density in the amplify phase at tt, 27 C and 125 C, extracted core,
   code 128, .noise estimate (``make noise-plot``, noise bench).

.. figure:: core.png

   The drawn core (OTA, trim DAC and capacitor array) from ``make layout``, with no
   simulation behind it (``make core-plot``).

Model
-----

The real-number model (model/coetherm.sv) lets a system designer simulate the channel in a
SystemVerilog testbench, and it runs records that are too long for transistors, such as the
temperature sweep. Each phase edge sets a target for out (vcm plus the OTA's offset in phi1,
the amplified dVBE plus the reset switch's injection in phi2), and out moves to it by slewing
and a single time constant. The comparator decides at phi2's falling edge, and the
calibration logic inside the model is rtl/coetherm_cal.sv itself, so the sequence and its
timing are those of the channel.

The module ``coetherm_model`` has the channel's pins with real-valued vdd, vss, vcm and out,
one more real input ``temp_c`` for the die temperature, and trim_value[7:0] and trim[7:0] in
place of tv0 to tv7 and t0 to t7. It is compiled with Icarus together with the logic and one
corner's parameter file:

::

   iverilog -g2012 -DCOETHERM_PARAMS='"model/params/tt.svh"' \
       my_bench.sv model/coetherm.sv rtl/coetherm_cal.sv

Decision noise is off by default, so that the model matches the noiseless transistor
benches. The plusarg ``+model_noise`` turns it on, and ``+model_seed=N`` picks the seed.

``make model`` runs the model alone at each corner with the committed parameters and prints
out - vcm, the held code and the temperature error from -40 to 125 C in 15 C steps, both
calibrated at each temperature and with the code found at 27 C. It runs no transistor
simulation.

The parameters in model/params/CORNER.svh (dVBE at twelve temperatures, the capacitances,
the OTA's gain, slew and time constant, the offset and injection at codes 0, 128 and 255 at
three temperatures, and the comparator's thresholds) come from block simulations at each
corner. ``make model-params`` runs them through the ``model_params`` bench and
``make model-params-update`` copies the result into model/params, and sign-off checks that
the committed files equal freshly built ones. The model bench extracts the same parameters
at its corner, runs the model and the whole channel on transistors, and the row
``model_agreement`` compares their zero-input level, PTAT output and settling level, against
1 mV. The row ``temperature_error`` is the model's error after a one-point trim at 27 C,
against 1.5 C.
