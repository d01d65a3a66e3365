Bench run times
===============

Time of each bench's run at tt (the first mismatch sample where the row has samples) in the
CI sign-off run of `.ci/run` on a clean clone of commit a7224ba, read from the first and last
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
     - 154
     - 30
     - whole channel, 40.1 us transient, calibration and nine forced codes
   * - recal
     - 192
     - 3
     - whole channel, 63.3 us transient, supply step and a second calibration
   * - flow
     - 225
     - 1
     - OpenROAD flow of the calibration logic on two cores, slow and fast corners
   * - decision_noise
     - 182
     - 20
     - decision_sum's .noise, then the calibration deck with seeded noise on vcm, 32.1 us
   * - model
     - 158
     - 3
     - block runs for the model's parameters and the model in Icarus, with the whole channel (30.2 us) running beside them
   * - channel
     - 108
     - 3
     - whole channel, 30.2 us transient with the logic in Icarus
   * - drift
     - 31
     - 30
     - amplifier at zero input, 3 us transients: trim search, gain and four ends
   * - trim
     - 29
     - 3
     - DAC, DC sweep of all 256 codes and codes 0, 128 and 255 at -40 and 125 C
   * - phase_drivers
     - 21
     - 3
     - phase drivers alone, clock edges
   * - gain
     - 16
     - 3
     - amplifier, two input levels, 12 us transient
   * - settle
     - 13
     - 3
     - amplifier, 100 mV step
   * - loop
     - 9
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
     - 1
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

The calibration, decision_noise and drift runs make up most of the sign-off's CPU time: about
73, 46 and 15 CPU minutes of its 2.8 or so CPU hours (recal 10, model and its channel 15,
channel 5). The project's own rows start the long decision_noise and recal runs first, and
the short drift runs fill the cores at the end. The planted faults rerun their rows on
patched copies after the specification check, two runs at a time each, and the pnp fault
reruns the model bench at all three corners.

That CI run took 25.8 minutes on 8 cores (1549 s), with 20.6 minutes in the specification
check and 3 minutes in the faults. The run on commit 604e58f, with the model bench's channel
after its extraction and the own rows in their old order, took 31.2 minutes (22.2 and 6.6),
and the run on commit a9a46fb, before the model, the logic's benches, the flow and the
faults, took 26.8 minutes.
