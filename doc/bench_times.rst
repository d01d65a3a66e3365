Bench run times
===============

Time of each bench's run at tt (the first mismatch sample where the row has samples) in the
CI sign-off run of `.ci/run` on a clean clone of commit a955d69, read from the first and last
files of its run folder (the model bench's folder holds its channel run too). Eight runs share the 8 cores there, with the drawn blocks' own runs
beside them for the first minutes, so each figure is close to the run's CPU time. The OTA,
the trim DAC and the capacitor array are extracted layouts, with the OTA's fingers and the
DAC's unit copies merged as the schematic draws them; the other blocks are schematics. Every
deck integrates with Gear.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time (s)
     - Runs in CI
     - What it simulates
   * - calibration
     - 177
     - 30
     - whole channel, 40.1 us transient, calibration and nine forced codes
   * - recal
     - 226
     - 3
     - whole channel, 63.3 us transient, supply step and a second calibration
   * - flow
     - 202
     - 1
     - OpenROAD flow of the calibration logic on two cores, slow and fast corners
   * - decision_noise
     - 145
     - 20
     - decision_sum's .noise, then the calibration deck with seeded noise on vcm, 32.1 us
   * - model
     - 138
     - 3
     - block runs for the model's parameters and the model in Icarus, with the whole channel (30.2 us) running beside them
   * - channel
     - 125
     - 3
     - whole channel, 30.2 us transient with the logic in Icarus
   * - drift
     - 34
     - 30
     - amplifier at zero input, 3 us transients: trim search, gain and four ends
   * - trim
     - 193
     - 3
     - DAC, DC sweep of all 256 codes and codes 0, 128 and 255 at -40 and 125 C
   * - phase_drivers
     - 21
     - 3
     - phase drivers alone, clock edges
   * - gain
     - 19
     - 3
     - amplifier, two input levels, 12 us transient
   * - settle
     - 14
     - 3
     - amplifier, 100 mV step
   * - loop
     - 10
     - 3
     - OTA loop gain in phi1 and phi2 at codes 0, 128 and 255
   * - logic_bench
     - 8
     - 1
     - the calibration logic inside the model, in Icarus
   * - bias_start
     - 3
     - 3
     - bias start-up with the tail, pair and DAC as load
   * - noise
     - 2
     - 2
     - .noise at 27 and 125 C
   * - decision_sum
     - 3
     - 3
     - .noise of one decision
   * - psrr
     - 1
     - 3
     - supply rejection, AC
   * - logic_reset
     - 0
     - 1
     - the logic's reset test in Icarus, under a second

The calibration, decision_noise and recal runs make up most of the sign-off's CPU time: about
89, 48 and 11 CPU minutes of its 3.3 or so CPU hours (model and its channel 7, channel 6,
drift 17). The project's own rows start the long decision_noise and recal runs first, and
the short drift runs fill the cores at the end. The planted faults rerun their rows on
patched copies after the specification check, two runs at a time each, and the pnp fault
reruns the model bench at all three corners.

Against the run of commit a7224ba, the calibration runs take 15% longer and recal 18%. The
cause was not traced; the phi1 load's switch adds two edges to every clock period. The
trim bench took 193 s in that run because the phi1 load's switch gate, rstl, was left
floating there, and its operating points fell back to ngspice's transient solution; with
rstl held high it takes about 56 s a corner (`signoff sim` at the three corners).

That CI run took 29.7 minutes on 8 cores (1782 s), with 22.3 minutes in the specification
check and 3.3 minutes in the faults. It also runs `make sim` first now, which the earlier
runs did not. The next run, on commit 342f2fe with rstl held in the trim bench, took 28.2
minutes (1691 s), and its figures equal that run's except the trim span. The run on commit a7224ba took 25.8 minutes, the run on
commit 604e58f 31.2 minutes, and the run on commit a9a46fb, before the model, the logic's
benches, the flow and the faults, 26.8 minutes.
