Bench run times
===============

Time of each bench's run at tt (the first mismatch sample where the row has samples) in the
CI sign-off run of `.ci/run` on a clean clone of commit a9a46fb, read from the first and last
files of its run folder. Eight runs share the 8 cores there, with the drawn blocks' own runs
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
     - 265
     - 30
     - whole channel, 41 us transient, calibration and nine forced codes
   * - recal
     - 316
     - 3
     - whole channel, 66 us transient, supply step and a second calibration
   * - decision_noise
     - 167
     - 20
     - decision_sum's .noise, then the calibration deck with seeded noise on vcm, 33 us
   * - channel
     - 183
     - 3
     - whole channel, 33 us transient with the logic in Icarus
   * - drift
     - 31
     - 30
     - amplifier at zero input, 3 us transients: trim search, gain and four ends
   * - trim
     - 24
     - 3
     - DAC, DC sweep of all 256 codes and codes 0, 128 and 255 at -40 and 125 C
   * - phase_drivers
     - 26
     - 3
     - phase drivers alone, clock edges
   * - gain
     - 18
     - 3
     - amplifier, two input levels, 12 us transient
   * - settle
     - 14
     - 3
     - amplifier, 100 mV step
   * - loop
     - 9
     - 3
     - OTA loop gain in phi1 and phi2 at codes 0, 128 and 255
   * - bias_start
     - 3
     - 3
     - bias start-up with the tail, pair and DAC as load
   * - psrr
     - 2
     - 3
     - supply rejection, AC
   * - decision_sum
     - 2
     - 3
     - .noise of one decision
   * - noise
     - 1
     - 2
     - .noise at 27 and 125 C

The calibration, decision_noise and drift runs make up most of the sign-off's CPU time: about
96, 57 and 18 CPU minutes of its 3.3 or so CPU hours (recal 15, channel 9).

That CI run took 26.8 minutes on 8 cores, within the 30 minutes that CI aims at (26.7 on
commit 440a1ec). The next run, on commit 2101c6f, which changes only docs and the pending
list, took 29.9 minutes on the same machine: the margin under 30 minutes is small. The run on commit baf33ea, with the same benches but the binary drift
search, the full decision-noise deck and the drawn blocks judged on Magic's unmerged
netlists, took 32.5 minutes, and the one before the trim DAC's bits were merged (commit
1632eca) 47 minutes.
