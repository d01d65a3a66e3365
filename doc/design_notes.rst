Design notes
============

Each entry is a failure met while building the channel, with its cause and the fix or its
present state. The first group comes from the first cut, the second from closing the corners
and mismatch and from drawing the core, the third from the model, the logic's flow and the
measurement tests, and the fourth from giving the amplifier its margin. Figures are from the schematic unless an entry names the extracted core. Each comes from the bench named beside
it, run with `signoff sim` at tt while designing, or from the CI sign-off run where a corner
or mismatch samples are named.

Reset switch set a pole in phi1
-------------------------------
With a 0.5 um reset nfet, the OTA's unity-gain loop in phi1 had a 56 degree phase margin.
The switch's on-resistance and the 2.2 pF on the summing node made a pole near the loop's
crossover. The switch is now 2 um wide at minimum length, and the loop bench reads 68 degrees
in phi1 (the lower of the two phases).

Output mirror capacitance
-------------------------
The first output mirror's capacitance on its diode-side node gave a 49 degree phase margin,
because the mirror pole sat too close to the unity-gain frequency. The mirror is now
16 um / 1 um in two fingers.

Bias noise through the current sources
--------------------------------------
The noise of the beta multiplier reached the output through the pnp pair's current sources
and through the OTA's tail. Both gates are now fed through a 200 um high-resistance poly
resistor and a 20 um x 20 um pfet capacitor, an RC filter on each bias line.

Reference resistor in the noise bench
-------------------------------------
The 10 kohm resistor that brings vcm onto the decoupling capacitors added its own noise to the
input-referred figure. It stands for the reference's source impedance and is not part of the
channel, so the noise bench uses a noiseless resistor for it.

Supply rejection against noise
------------------------------
With the input pair's bulk on vdd, the gate-to-bulk capacitance couples the supply onto vcm and
the summing node, and psrr_db is 1.3 dB at 1 MHz. Tying the bulk to the common source gave
37.9 dB, but the tail's noise then reached the floating summing node and input_uv rose to 84 uV
at 27 C and 97 uV at 125 C, above the 80 uV limit. Those figures are the first cut's, with a
different OTA and bias. The bulk went back to vdd then; it is on the common source again now,
with the tail's gate filtered (entry "Tail filter and its bypass" below).

No DC path to the summing node in phi2
--------------------------------------
In the amplify phase the summing node is held only by capacitors, so the operating point of an
AC or noise analysis is undefined there. The loop and noise benches first placed a noiseless
1 Gohm resistor from `out` to the summing node, whose corner with the node's 1.2 pF sat near
133 Hz and lifted the noise spectrum from 100 Hz to 1 kHz. At 100 Gohm the junction leakage on
x at 125 C pulled the operating point away, and the loop gain in phi2 at ff_hot read 0.8. The
loop, noise and psrr benches now use a 1 TH inductor, which is a short at DC and open above a
fraction of a hertz.

Trim DAC weights
----------------
The first DAC drew each bit as one device whose width followed its weight, with fingers 0.5 to
4 um wide. The forced sweep of the calibration bench showed steps of about 400 uV at the output
for the least significant bit and a negative step at the carry from code 87 to 88, where the
average step was 97 uV. The kit's models are binned by finger width, so a 0.5 um finger carries
several times the current per micron of a 4 um one. Every bit is now 2^k fingers of one
0.5 um / 16 um unit, and the sweep steps by 94 to 110 uV at the output.

Trim DAC bias at start-up
-------------------------
With the unit fingers the DAC's gate capacitance on vbpd is about 17 pF. The 1 uA bias leg
slewed it down from vdd in about 18 us, so the first search ran on a DAC that was still
turning on, and the code ended outside the four-code window around the crossing. The leg now
carries 8 uA, and the output at code 128 is settled to within 1 mV before the first decision.

Bias filters and the settle cycles
----------------------------------
The gate filters of the pnp sources and the OTA's tail first used a 200 um resistor. Their time
constant of several microseconds kept the emitter currents moving through the six settle
cycles, and out drifted by about 10 mV at the first decision. The resistors are now 20 um long.
The noise bench reads 60.7 uV at 27 C and 69.3 uV at 125 C with them, against 59.2 and 66.9 uV
before.

Two co-simulations in one deck
------------------------------
ngspice 45 crashes when a deck holds two d_cosim instances of any kind (Icarus or Verilator).
It prints "Duplicate value 1 in cm_irreversible()" and then stops on a segmentation fault. The
calibration bench therefore drives `trim_force` and `trim_value` from its control script, which
stops the transient at `ready`, reads the code back, and steps the forced codes with `alter`
and `resume`.

Time reversal in the Icarus shim
--------------------------------
With a 1 ns / 1 ps timescale the Icarus shim reported time reversal whenever ngspice stepped
back by a fraction of a nanosecond. The logic's timescale is now 1 ns / 1 ns.

Bias start-up at ss_cold
------------------------
At ss, -40 C and 1.62 V the beta multiplier stays at about 42 nA instead of 5 uA (bias_start
bench, ifinal, in the CI sign-off run), so it never reaches 1% of its final current and the
whole channel does not work at that corner. The start-up device injected from vbp into ncore,
which stacked the PMOS and NMOS diodes across the supply. It now sinks from vbp to vss (see
the second group).

Cascode headroom at ff_hot
--------------------------
At ff, 125 C and 1.98 V the bias current rises to 7.4 uA (bias_start bench) and the OTA's
NMOS cascodes leave saturation: the loop bench reads cascode_vds_v 0.089 V against
cascode_vdsat_v 0.163 V, and the loop gain in phi1 falls to 55. The phase margin still passes
there, but 6 of the 10 calibration runs at ff_hot find no zero crossing within four codes of
the read-back code. The bias now holds gm1 instead of the current, and the stack was
redesigned (see the second group).

PTAT error of the channel
-------------------------
Before the DAC and bias fixes above, the whole channel read 2.41% above 5 kT/q ln 8 at 27 C,
where the pnp bench reads 1.47%. The calibration bench then showed the first search running on
a DAC still turning on, which leaves an offset of that order at the output. With the fixes the
channel reads 1.02%, which is the pnp pair's 1.47% less the amplifier's 0.38% gain error.

Calibration code with mismatch
------------------------------
Over the 10 mismatch samples at tt, 8 calibration runs end more than 1 LSB from the zero-input
crossing, the worst 3.26 LSB (calibration bench, code_error_lsb, CI sign-off run). The offset
after trim stays at 68.5 uV or less. In the worst sample the first search settles where out
is 3.2 mV below vcm and the second, with the inputs swapped, where it is 3.9 mV above, so the
comparator's offset differs by about 0.7 mV at the output between the two swap states and the
mean of the codes keeps half of it. The review later found the reset switch's charge and the
DAC's carries to be the causes, and the comparator's threshold moved by under 2 uV between
the swap states. Both causes are fixed in the second group.

Start-up held on by its own pull-up
-----------------------------------
With the core in weak inversion, ncore sits at 0.45 to 0.59 V. The old 0.42 / 20 pull-up
(0.54 uA) then held the start-up node at 0.6 to 1.1 V against xs3, so xs1 stayed on and the
core ran at four times its current. The pull-up is now four 0.42 / 20 devices in series (about
0.1 uA) and xs3 is 24 / 0.5, so the node settles near 10 mV. bias_start reads 0.76 us at tt
and 2.25 us at ss_cold.

gm1 followed temperature with a poly resistor
---------------------------------------------
A weak-inversion core on res_high_po gave gm1 +14.6% from -40 to 125 C at tt, because the
input pair is in moderate inversion and its gm/ID falls more slowly than 1/T. An n+ diffusion
resistor (tc1 1.4e-3 /K) slows the core current's rise to match, and gm1 now moves 2.3%
(bias_start, gm1_us, with `--at temp=-40` and `--at temp=125`).

No headroom for the VGS/R current at ss_cold
--------------------------------------------
The DAC reference mixes the core's PTAT current with a VGS / R current so that the trim step
holds over temperature. Driving vbpd directly (0.46 V at ss, 1.62 V, -40 C) left the follower
with no drain voltage, and a PMOS version stacked two low-Vt VSG of 0.72 and 0.86 V. The
generator is now NMOS, with a low-Vt weak-inversion follower and diode, and reaches vbpd through
a PMOS and then an NMOS mirror. The trim bench reads span_mv 11.59 / 11.81 / 11.44 mV at -40,
27 and 125 C at tt, within 3.2%.

DNL from the kit's width-scaled threshold shift
-----------------------------------------------
Bits drawn as one device of 2^k fingers gave -0.20 LSB at the carries at ff_hot and -0.27 LSB
at ss_cold, against 0.008 LSB at tt. The kit scales its corner threshold shift with the total
width, not the finger width. Separate 0.5 / 16 unit instances bring the DNL to 0.008 to
0.010 LSB at every corner, and 0.25 to 0.41 LSB over 5 mismatch samples at tt (trim bench).

Integration ringing on a supply ammeter
---------------------------------------
Trapezoidal ringing of 1.5% on the bias bench's ammeter read 5.2 us of start-up at tt and
-40 C, although vbp had settled 0.7 us after enable. The bench now uses Gear integration and
judges the core current as well.

Reset-switch junction leakage at ff_hot
---------------------------------------
Settling at ff_hot read 0.33%, with out ramping about 0.7 mV/us through the amplify phase, and
the ramp scaled with the reset switch's width. The switch's drain junction on the summing node
leaked about 0.1 nA at 125 C into Cf. The switch and its dummy now sit in an isolated p-well
held at vcm, so that junction has no bias, and settling reads 0.017% on the schematic.

Sink margin sets the phi1 phase margin
--------------------------------------
With the sinks within about 50 mV of saturation, the phi1 margin at ss_cold fell to 57 to 59
degrees, because near triode the sinks' drain capacitance and conductance grow. A low-Vt
replica cascode gave the same sink margin at every corner, while ss_cold needs more and ff_hot
has no room. A standard-Vt replica over the low-Vt cascodes gives 94 mV of sink margin at
ss_cold and 69 mV at ff_hot, and 55 mV of stack headroom at ff_hot (headroom bench,
schematic).

NMOS sink noise
---------------
At equal gm the sinks' thermal noise was about 1.9 times the lvt pair's (60 against 31 uV at
125 C), so sinks at a third of the bias density read 86 uV. They now run at 5/8 of the bias
density, the most that the 0.28 V saturation limit at ff_hot allows, at L = 4 where flicker
is a small share.

Input switch resistance and the phi1 margin
-------------------------------------------
The e1 gate at 35 kohm (ss_cold) cost phase margin in phi1, because Cs's bottom plate was not
held at high frequency. At w = 10 it is 3.5 kohm (4.9 kohm at a +3 sigma threshold over 30
samples), the ss_cold margin rose from 64 to 69 degrees, and the reset switch could shrink to
w = 3. Its half-size dummy cuts the injection at the output from 8.6 / 6.0 / 12.1 mV to
0.14 / 0.10 / 0.22 mV (tt / ss_cold / ff_hot, scratch bench at zero input).

Supply rejection
----------------
With the pair's bulk on vdd, psrr reads 1.2 dB. An n-well fed from vdd through 1.7 Mohm of
poly into 9.8 pF of MIM gave 29.1 dB with noise still passing (76.6 uV at 125 C), and twice
the resistance 29.9 dB, so the filter is no longer the path that limits. The filter is not
built, because it leaves the row 10 dB short for a large area. The stretch row stays open.

Top-plate fringe in the capacitor array
---------------------------------------
The extraction adds about 9.3 fF from each unit's top plate to its own bottom plate: 46.7 fF on
Cs and 9.5 fF on Cf. Every unit carries the same fringe, so the gain moves by only -0.04%, as
a run with the wiring capacitors removed from the extracted netlist showed.

Dummy transistors kept by LVS
-----------------------------
The DAC's first dummy ring had its gates on vbpd with drain and source on vdd, and LVS counted
an extra pfet, since it drops a dummy only when drain, gate and source share a net. The dummy
gates are now tied to vdd.

Latch-up spacing on the steering switches
-----------------------------------------
With the switches scaled with their bit, the MSB switch strip is 58 um long, and its far end
was more than 15 um from the nearest n-well tap. Taps now sit every 8 um under the vdd bar.

Cascodes cannot share diffusion
-------------------------------
Interdigitating ca with cb, or pa with pb, joined fa to fb through their shared contacts,
because each pair has two different sources. These devices are drawn as neighbouring strips,
and only devices that share a source (the input pair, the sinks and the mirror) are
interdigitated.

Layout parasitics in the OTA's settling
---------------------------------------
The pair's 136 fingers put about 120 fF of contact-to-gate fringe on each input and about
165 fF on fa and fb. This costs 0.010 to 0.013% of settling at ss_cold. The first drawn OTA
read 0.105% there against 0.093% on the schematic, and spreading the drain bars halved the
fa-fb coupling without moving the figure. The tail went from 16 to 17 bias units, and the
extracted OTA now reads 0.095% at ss_cold (signoff/ota.toml).

Device probes on an extracted netlist
-------------------------------------
Once the OTA was drawn, the loop bench stopped on its operating-point probes, because the
extracted netlist has no instance names such as xota.xtail. The probes moved to a headroom
bench that runs on the schematic outside CI (`make headroom`), and the loop bench keeps only
the loop gain.

Gain of the calibration figures
-------------------------------
The calibration figures first divided by the nominal gain of 5. They now divide by the gain
that the same run measures, (PTAT output less the verify cycle's output) over dVBE at the same
moment. The first version divided two integers in Tcl, which its known-answer test caught.

Calibration code against the zero-input crossing
------------------------------------------------
The calibration_code row asks the held code to lie within 1 LSB of the code where the
zero-input output crosses vcm. One LSB is about 75 uV at the output (15 to 19 uV at the input),
so the row is far tighter than offset_trimmed, which every sample meets with 21.7 uV or less.
Three designs were run over 10 mismatch samples (calibration bench, CI sign-off runs):

1. First cut, two searches with the comparator swapped between them and their rounded mean:
   3.26 LSB at tt, no value at ss_cold and at ff_hot.
2. The reset switch's half-size dummy and the DAC's scaled switches (R3, R8), with the same
   two searches: every corner now calibrates, and the error comes from the comparator.
3. One code for each swap state, four alternating fine decisions and the mean of both codes
   over the fine phase: 2.12 LSB at tt, 1.33 at ss_cold and 1.40 at ff_hot, with the extracted
   OTA and DAC.

In the worst tt sample of the last run the state-0 search ends where out is 3.04 mV below vcm
and the state-1 search where it is 2.60 mV above, so the thresholds are not symmetric and the
mean keeps a 220 uV term at the output. Such a term does not flip with the swap, so it sits
ahead of the swap switches (on out, on vcm, or in the switches themselves), and neither more
fine decisions nor chopping can remove it. Part of it was the trapezoidal rule's numerical
ringing (below): with Gear integration the CI sign-off run on commit a9a46fb reads 0.69 LSB
at ss_cold and 0.90 at ff_hot, with every sample within 1 LSB, and 2.16 LSB at tt, where one
sample of 10 ends more than 1 LSB from the crossing. What is left comes from decisions within
a few uV of their threshold, where the held code also moves with the simulator's step
control (next entries). The row stays pending.

Phase margin at ff_hot with the drawn OTA
-----------------------------------------
On its schematic the OTA keeps 62.3 degrees at ff_hot (least of codes 0, 128 and 255, in
phi1). With the extracted OTA the loop bench read 57.5 degrees there, because the pair's
fingers add about 165 fF on each folding node and 120 fF on each input. Three tries:

1. The OTA as drawn, reset switch w = 3 with its 1.5 um dummy: 57.5 degrees.
2. Reset switch w = 4 with a 2 um dummy: 58.3 degrees.
3. Reset switch w = 8 with a 4 um dummy: 59.4 degrees.

A wider reset switch moves its pole up but leaves the folding-node pole, and each width also
moves the charge that the dummy must cancel, so the design keeps w = 3. More load on out
would buy margin at ff_hot but settling at ss_cold has only 3% left (0.0975% on the extracted
OTA). A wider PMOS cascode bias diode (next entry), which keeps the left cascode saturated
at 125 C, brought it to 58.6 degrees at ff_hot (CI sign-off run on commit 440a1ec), but it
cost the gain at the crossings and was not kept. The row stays pending at 57.5 degrees (CI
sign-off run on commit a9a46fb; 61.1 at tt and 61.0 at ss_cold).

Offset held over temperature and supply
---------------------------------------
The drift bench finds the code at 27 C and 1.8 V by a trim search on forced codes and then
holds it at the four ends of the range, with the same process and mismatch. Three designs
were run over 10 mismatch samples at each corner:

1. First cut (review): 579 to 637 uV at tt with no mismatch.
2. The reset dummy and the DAC reference that holds the trim step within 3.2% over
   temperature: 263 uV at tt, 489 uV at ss_cold and 539 uV at ff_hot (CI sign-off run).
3. The PMOS cascode bias diode xqd wider than its 0.55 um. At 125 C the low-Vt mirror's gate
   voltage falls to 0.42 V at tt and 0.34 V at ff, while the old diode set the mirror's
   drain-source voltage to 0.35 and 0.30 V, so the left cascode xpa kept only 77 and 45 mV
   and went into triode. The mirror then copied its current with drain voltages 37 to 84 mV
   apart, and the OTA's offset in phi1 rose from 0.41 to 1.22 mV at tt and from 0.46 to
   2.73 mV at ff (operating points of the schematic OTA in phi1 at code 128, no mismatch, from
   a scratch deck built on the loop bench's netlist, not kept in the project). At w = 1.5 the
   rise fell to 0.36 mV at tt and 0.67 mV at ff (the same scratch deck), but the mirror's lower
   drain voltage cut the DC loop gain in phi2 from 134 to 110 at tt, and the gain row read
   4.94996 there, under its 4.95 (`signoff sim` loop and gain at tt, extracted core). At w = 1.0 the
   cascode keeps 84 mV at ff and 125 C and the mirror 0.17 V at ss and -40 C; the CI sign-off
   run on commit 440a1ec read 146 uV at tt, 138 uV at ss_cold and 322 uV at ff_hot over 10
   samples, gain 4.9508 at ff_hot and phase margin 58.6 degrees there, but the crossings run
   (`make crossings`) read gain 4.9458 at ff, res low, 125 C and 1.62 V, where the design had
   held 4.9504 at every crossing. A standard-Vt mirror nearly removed the rise but puts the
   left cascode's drain under 0.55 V at ss_cold.

The diode stays at w = 0.55, and the row stays pending with 577 uV at ff_hot, 271 uV at tt
and 168 uV at ss_cold (CI sign-off run on commit a9a46fb, Gear integration, extracted core).
A bias for the PMOS cascodes that follows the mirror's own gate voltage, rather than a diode
of its own, would keep both devices saturated over temperature; it is not built. `recal` is the way to keep the offset when the die's temperature moves far from the
calibration point.

Trapezoidal ringing in the switched decks
-----------------------------------------
With ngspice's default trapezoidal rule, the held offset of one ss_cold sample at -40 C and
1.62 V came out 540 uV (`signoff sim` drift at ss_cold, extracted core, xqd at w = 1.5), and
the amplify phases of one run differed from one another by up to 3 mV at the output. Its
waveform, from a copy of that run's deck that also saves the internal nodes, showed e1, ctop, x and even the s1 gate alternating from one
10 ns time step to the next all through the reset phase (x between -0.65 and -0.03 mV), the
trapezoidal rule's numerical ringing, which decays only slowly. With Gear integration the
same sample reads -9 uV (xqd at w = 1.5), and its amplify phases two to six agree within
0.1 uV. All four configurations now set `method=gear`. The calibration error that three
attempts had put down to a threshold asymmetry ahead of the swap switches also fell:
calibration_code read 0.89 LSB at tt, 0.85 at ff_hot and 1.17 at ss_cold over 10 samples
(`signoff sim`, xqd at w = 1.5), against 2.12, 1.40 and 1.33 with the trapezoidal rule.

Simulation time of the whole channel
------------------------------------
The trim DAC's 255 unit sources, drawn and simulated as separate devices, made up most of
the whole channel's transistors, and the sign-off run took 47 minutes on 8 cores. Each bit
is now one instance with m = 2^k and the kit's mult = 2^k: every copy keeps the unit's
0.5 um width, so the kit's corner shift is the unit's, and its mismatch sigma falls as
sqrt(l w mult), as for 2^k separate units. The extracted DAC is merged the same way
(layout/merge_fingers.py); the drawn array is unchanged and still passes LVS. A calibration
run at tt (no mismatch, `signoff sim` on this machine alone, extracted core) took 200 s
before and 96 s after, with the same code and an offset 0.06 uV apart. Gear integration then
took it to 143 s. Two further savings were tried, on copies of that run's deck and with
`signoff sim`, and not kept:

- KLU in place of Sparse 1.3 cut the run to 78 s, but one seed of the decision_noise bench
  stopped with "Too many iterations without convergence" under KLU (with either integration
  rule) and ran under Sparse 1.3; this ngspice also runs no noise analysis with KLU.
- `set xtrtol=7`, which stops ngspice from cutting trtol to 1 in decks with A devices, cut the
  run to 74 s, but calibration_code over 10 samples rose from 0.89 to 2.72 LSB at tt and from
  1.17 to 2.80 LSB at ss_cold: the held code depends on decisions within a few uV of their
  threshold, which the looser step control moves.

With Gear the CI run took 32.5 minutes (`.ci/run` on a clean clone of commit baf33ea), so
three more changes cut work that measured nothing:

- The drift bench's trim search draws a line through codes 64 and 192 and steps from its
  crossing until the sign changes: four or five 3 us runs instead of the ten of a binary
  search, with the same rule for the held code (the nearer of the two codes about zero).
- The decision_noise bench forces only the held code after ready, not the nine codes that
  the calibration bench sweeps for its crossing: 33 us instead of 41, with the gain from
  the same released amplify phase.
- The drawn blocks' own configurations judge their rows on the merged extraction, as the
  whole channel does; the trim bench on Magic's 849 transistors took about 6 minutes a
  corner beside the whole channel's run.

The CI run on commit a9a46fb then took 26.8 minutes (doc/bench_times.rst).

Decision noise
--------------
The decision_sum bench sizes the noise of one calibration decision from .noise: the OTA,
switches and preamp in the amplify phase, referred to e1 by the mid-band gain, and the voltage
that Cs holds when the reset switch opens. It reads 110 uV rms at tt, 93 uV at ss_cold and
129 uV at ff_hot (schematic with the extracted core, CI sign-off run on commit a9a46fb). The
calibration takes 20 decisions (16 in the two searches and 4 fine), and the mean of two
independent searches leaves about sigma / sqrt(2). Half an LSB plus three times that gives
242, 206 and 284 uV, so the ff_hot corner misses the 250 uV limit. The decision_noise bench
injects the sized noise as seeded steps on vcm and runs the whole calibration over 20 seeds
at tt: the held offset has a mean of 8 uV and a sigma of 92 uV, so mean - 3 sigma is -268 uV
and mean + 3 sigma 285 uV (the same run; -498 and +343 uV with the trapezoidal rule).

Drift bench at the corners
--------------------------
The first drift bench searched at the corner's own temperature and supply and came back to
27 C and 1.8 V only at the end, where its check that the calibration point repeats failed by
2.3 mV at ss_cold and ff_hot. The search now starts from 27 C and 1.8 V at every corner. The
check's limit is 25 uV at the output: a fresh mismatch draw would move it by hundreds of uV,
while the 10 ns time step leaves up to 6 uV.

Settling and phase margin at the crossings
------------------------------------------
The crossings run (`make crossings`, doc/crossings.rst) holds gain, trim_span and
bias_startup at all 20 crossings but misses two rows. Settling reads 0.109% at ff and
0.104% at tt, each with res high, -40 C and 1.62 V, where the bias resistor's high corner sets
a lower gm1, and the phase margin falls to 57.2 degrees at ff with res low, 125 C and 1.62 V
(design of commit a9a46fb, Gear integration). Both follow from the drawn pair's folding-node
capacitance described above: a faster loop for the first costs margin for the second. Both
stay open.

High injection in the pnp pair
------------------------------
A first look at the temperature error, the pnp bench's dVBE from -40 to 125 C in 15 C steps
turned into a temperature after a one-point trim at 27 C, gave 1.52 C at tt, 1.43 C at
ss_cold and 1.57 C at ff_hot at 125 C with one unit against eight, from the pair and its bias
alone. The gm-constant bias had raised the emitter sources to 5.1 uA (4.5 uA at -40 C,
5.9 uA at 125 C), and at that density the unit device's dVBE bends upward with temperature.
With ideal 2 uA sources the same pair gave 0.75 C. The pair is now four units against 32 at
the same current, so the noise is unchanged, and the error is 0.64 C at tt, 0.55 C at ss_cold
and 0.72 C at ff_hot (scratch copy of the pnp bench with twelve temperatures, `signoff sim`
at each corner, schematic).

Detailed routing of the logic stalled
-------------------------------------
The first OpenROAD run of the calibration logic spent 7 of its 9 minutes in detailed routing
on two met3 spacing violations that it never cleared. With the default 1 um core margin a
power via stack at the core's edge sat 0.1 um from the `swap` pin. A 4 um core margin
(flow/config.mk) cleared them, and routing now converges in four iterations (`make flow`,
about 3 minutes on two cores).

Hold repair ran out of buffers
------------------------------
The flow stopped at clock tree synthesis with RSZ-0060 after inserting 142 hold buffers,
because the 1 ns clock uncertainty applied to hold as well as setup. It now applies to setup
only (flow/constraint.sdc), and the worst hold slack is 0.105 ns over the slow and fast
corners (`signoff sim signoff/coetherm.toml flow`).

The logic's slow corner is the cold one
---------------------------------------
At 1.6 V the kit's cells are slower cold than hot. On the routed logic ss_n40C_1v60 left
8.3 ns of setup slack against 10.4 ns at ss_100C_1v60, so the flow's slow corner is the cold
Liberty file.

Measurement lines that failed on bad input
------------------------------------------
Feeding the shared measurement scripts (benches/measure/) synthetic waveforms showed three
faults, none of which moved a figure of a working run. A `{vdd/2}` inside a `.control` meas
line is a vector expression, so it reads the node v(vdd) and not the parameter, and the settle
script now lists v(vdd) as an input. A ready that never rose left `tready` undefined, and the
channel deck stopped on "no such vector" instead of printing its message, so `tready` is
preset to 0. A reference that never started, or a flat trim sweep, divided by zero, so the band
measures and the DNL loop now run only on a current above 1 uA or a step above zero.

Feedback capacitance seen by the loop
-------------------------------------
With Cs and Cf taken from the capacitor array alone, the model read the PTAT output 0.53 mV
above the transistors at tt and 1.15 mV above at ff_hot. The OTA's folding node follows out,
and the input pair's drain capacitance and the wiring carry that onto the summing node, which
adds about 0.56 fF (0.26%) to Cf. The extraction now measures this coupling (x held, out
driven at 1 MHz) and the model adds it to Cf. The PTAT level then differs by -152, -54 and
+21 uV at tt, ss_cold and ff_hot (model bench, CI run of 604e58f).

Overshoot of the amplify phase at ff_hot
----------------------------------------
At ff_hot the amplify phase overshoots by 2.2 mV near 200 ns (extracted core), which a model
of slewing and one time constant cannot follow. The model's settling sample is taken 300 ns
into the phase, where the ringing is down to 0.45 mV. It then differs from the transistors by
449 uV at ff_hot, the largest of the three compared levels.

Integer division in the model's extraction
------------------------------------------
The OTA gain's interpolation divided two integers in Tcl when the sweep printed whole
millivolts. Its known-answer test in tests/model.test caught it, and the division is now in
floating point.

Calibration code with the new pnp pair
--------------------------------------
The CI run of 604e58f, the first with the 4 + 32 pnp pair, has 7 of 30 samples over 1 LSB
(1.84 LSB at tt, 6 of 10 samples, and 1.92 at ss_cold), where the last run had 1 of 30. The
zero-input path is the same, since both phases sample e1 during calibration and in the forced
sweep, but the samples are new draws: the untrimmed offset of tt sample 1 moved from 182 to
351 uV, although it does not depend on the pair, so we take it that the pair's 36 instances
shifted the other devices' mismatch draws.
The held code is the fine phase's mean rounded half up, so when both swap states end
alternating between k and k + 1 the code is k + 1 and quantization alone can leave up to
1 LSB. The nominal tt run reads 0.81 LSB (code 123 against 122.19). The row stays open.

Phase margin with a load on out in phi1
---------------------------------------
The reset phase runs the OTA at a feedback factor of 1 and the amplify phase near 0.1, and one
crossover served both: 57.3 degrees at ff_hot. A MIM load on out that only phi1 sees now sets
the phi1 crossover, and the amplify phase keeps its own. At 1.8 pF the least margin read
61.4 degrees and at 3.5 pF 67.2 degrees (loop bench, schematic, three corners, with the first
of the redesigned OTAs). Its switch is driven by rstl, a copy of the e1 switch's delayed phi1,
so it opens 2.5 to 4.6 ns after the reset switch and its channel charge lands on out once x
is isolated. With the 672 um pair, the gain bench's settled levels wandered by up to 0.3 mV
from one amplify phase to the next at ff_hot with a 2 ns time step and not with 0.5 ns, a
charge error of the integration around the load's switching. With the 201 um pair the two
steps agree within 0.0003 in gain at every corner, so the benches keep their step.

The loop bench on sc_amp
------------------------
The loop bench used to wire the amplifier by hand with a 0 V source between the OTA and out.
It now instantiates sc_amp, whose OTA reaches out through an estimated 5 ohm of output wire. A
floating current source across that resistor is the series voltage injection (5 ohm times its
current), and a current source into out the current injection. In a scratch copy that also
put a 0 V source in series, the two methods gave the same loop gain to within 1e-9 in
magnitude and 1e-10 degrees in phase at tt.

DC gain with 15 uA branches
---------------------------
With the branches cut from 25 to about 15 uA for noise, the first redesign (NMOS cascodes
32/1, sinks at L = 4) read a gain of 4.91 at ff_hot, because the NMOS side's output resistance
fell to 0.64 Mohm there (loop bench operating point, schematic). The cascodes became 64/2 and
the sinks L = 8. Moving the sinks to L = 8 while their gate diode stayed at L = 4 first shifted
their current, so the diode, the replica sink and the PMOS cascode bias sink follow at L = 8.
Longer cascodes (96/3) raised the gain at ff_hot from 4.982 to 4.988 on the schematic but cost
6 degrees of phase margin, so they stay at 64/2.

Low-Vt mirror and its cascode bias at ff_hot
--------------------------------------------
The first tracking bias for the PMOS cascodes was a low-Vt replica of the mirror's diode over
a low-Vt diode, with low-Vt cascodes whose bulk was on their own source so that the stack fit
1.62 V at -40 C. At ff and 125 C the low-Vt mirror's gate-source voltage is only about 0.42 V
and its threshold near 0.2 V, which left no room for both the mirror's and the cascode's
saturation: in a sweep of the two diodes and the mirror's width the better of the two margins
never rose above 0.03 V, and the DC gain stayed near 440 there (gain 4.944). A standard-Vt
mirror has about 0.4 V more to share, its diode node still sits at 0.41 V at ss_cold, which
keeps the low-Vt NMOS cascode saturated, and one standard-Vt wide-swing diode then tracks it.
The gain read 4.966 at ff_hot with the old pair (schematic).

Tail filter and its bypass
--------------------------
With the pair's bulk on its source, the bias's own noise reached the summing node through the
tail and the pair's common source. The first redesign read 83.4 uV at 125 C, of which the
core's mirror, resistor and diode gave about 37 uV together (noise bench with each device's
share, schematic, tt). The tail's
gate is now filtered near 20 kHz (880 um of high-resistance poly into the tail's gate and a
3.4 pF MOS capacitor to vdd), and the noise read 68.6 uV at 125 C (extracted OTA). Three
failures came on the way:

1. A bypass timer of 0.5 uA into 1.6 pF opened before vbp had settled at ss_cold and left vbt
   27 mV off, about 15% of the tail current, recovering with the filter's 8 us.
2. Bypassed straight onto vbp, the 9 pF on vbt loaded the core while it started: bias_startup
   read 2.6 us at ss_cold, and with a resistor in series with the bypass up to 3.2 us at the
   crossings.
3. The filter now hangs from a diode of its own (xm18), fed from vbn, so the core never sees
   that capacitance, and a timer of 0.25 uA into 3.2 pF opens the bypass near 5 us. bias_startup
   reads 1.21 us or less at every corner and crossing, and the bypass's charge moves vbt by
   0.17 mV when it opens (bias_start bench, schematic).

Preamp's bulk on its tail
-------------------------
With the preamp's pair bulk on its tail, the body effect no longer lifts its source, and at
ff_hot the pair sat in triode with 85 mV across it: the preamp's gain fell from 9.7 to 1.5
(comparator bench, schematic). Wider load diodes brought the gain back, but the lower output
level slowed the StrongARM to 3.9 ns at ss_cold and raised the kick on out from 28 to 240 uV.
The preamp's bulk stays on vdd until the preamp itself is redesigned for the calibration, and
the psrr bench prints the vcm path it leaves (about 11 mV/V at 1 MHz).

Supply rejection of the redrawn amplifier
-----------------------------------------
With the pair's bulk on its source and the tail's gate filtered, psrr reads 30.9 dB at
ss_cold on the extracted core (CI run of a955d69), where 1.0 dB was the built channel's. The tail's gate follows vdd
to 99.3% at 1 MHz, so the two paths left are the e8 emitter (11 to 15 mV/V through its current
source's drain junction) and vcm (9 to 11 mV/V, mostly the preamp's gate-to-bulk capacitance).
The stretch row's 40 dB needs both to fall by about a factor of three.

Junction areas of the merged extraction
---------------------------------------
layout/merge_fingers.py started each merged group from its first finger's ad, as, pd and ps
and then added that finger again, added a reversed finger's drain area to the group's source,
and kept the whole node's diffusion on every dummy whose drain and source share a net, as
ext2spice gives it. fa and fb carried 105 um2 of n+ against 35.6 um2 drawn, src 808 against
272 um2. Groups now start at zero, reversed fingers swap sides, and such devices share what
the node's other devices leave. Every net of both drawn blocks now carries its drawn area and
perimeter, and tests/merge/merge_test.py checks this on a hand-drawn case.

A floating switch gate in the trim bench
----------------------------------------
The trim bench holds the amplifier in phi1 with static levels, and when the phi1 load's gate
rstl joined sc_amp's pins the bench left it unconnected. Its operating points then fell back to
ngspice's transient solution, and the bench took 193 s at tt in the CI run of a955d69 (its
figures still held). rstl is now held high like rst, and the bench takes about 56 s a corner.
