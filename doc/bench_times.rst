Bench run times
===============

Time of each bench's run at tt (the first mismatch sample where the row has samples) in the
CI sign-off run of `.ci/run` on a clean clone, read from the start and end of its run folder.
Eight runs share the 8 cores there, so each figure is close to the run's CPU time. The OTA,
the trim DAC and the capacitor array are extracted layouts with their fingers merged as the
schematic draws them; the other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time (s)
     - Runs in CI
     - What it simulates
   * - calibration
     - 305
     - 30
     - whole channel, 41 us transient, calibration and nine forced codes
   * - decision_noise
     - 246
     - 20
     - decision_sum's .noise, then the calibration deck with seeded noise on vcm
   * - channel
     - 196
     - 3
     - whole channel, 33 us transient with the logic in Icarus
   * - recal
     - 158
     - 3
     - whole channel, 66 us transient, supply step and a second calibration
   * - trim
     - 111
     - 3
     - DAC, DC sweep of all 256 codes and codes 0, 128 and 255 at -40 and 125 C
   * - drift
     - 98
     - 30
     - amplifier at zero input, 15 transients of 3 us: search, gain and four ends
   * - gain
     - 44
     - 3
     - amplifier, two input levels, 12 us transient
   * - settle
     - 41
     - 3
     - amplifier, 100 mV step
   * - loop
     - 20
     - 3
     - OTA loop gain in phi1 and phi2 at codes 0, 128 and 255
   * - bias_start
     - 17
     - 3
     - bias start-up with the tail, pair and DAC as load
   * - psrr
     - 6
     - 3
     - supply rejection, AC
   * - noise
     - 3
     - 2
     - .noise at 27 and 125 C
   * - sizing
     - 1
     - 1
     - one pfet_01v8_lvt against the sizing script

The calibration, decision_noise and drift runs make up most of the sign-off's CPU time: about
150, 80 and 50 CPU minutes of its 5 or so CPU hours.

That CI run took 47 minutes on 8 cores (315 CPU minutes), over the 30 minutes that CI aims
at and within its 120-minute limit. The trim DAC's 255 unit sources, drawn and simulated as
separate devices, set most of a whole-channel run's time.
