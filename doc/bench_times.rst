Bench run times
===============

Time of each bench's run at tt (the first mismatch sample where the row has samples) in the
CI sign-off run of `.ci/run` on a clean clone of commit 604e58f, read from the first and last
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
     - 145
     - 30
     - whole channel, 40.1 us transient, calibration and nine forced codes
   * - recal
     - 224
     - 3
     - whole channel, 63.3 us transient, supply step and a second calibration
   * - model
     - 201
     - 3
     - block runs for the model's parameters, the model in Icarus, and the whole channel (30.2 us) in the background
   * - flow
     - 186
     - 1
     - OpenROAD flow of the calibration logic on two cores, slow and fast corners
   * - decision_noise
     - 142
     - 20
     - decision_sum's .noise, then the calibration deck with seeded noise on vcm, 32.1 us
   * - channel
     - 107
     - 3
     - whole channel, 30.2 us transient with the logic in Icarus
   * - drift
     - 35
     - 30
     - amplifier at zero input, 3 us transients: trim search, gain and four ends
   * - trim
     - 25
     - 3
     - DAC, DC sweep of all 256 codes and codes 0, 128 and 255 at -40 and 125 C
   * - phase_drivers
     - 22
     - 3
     - phase drivers alone, clock edges
   * - gain
     - 16
     - 3
     - amplifier, two input levels, 12 us transient
   * - settle
     - 12
     - 3
     - amplifier, 100 mV step
   * - loop
     - 10
     - 3
     - OTA loop gain in phi1 and phi2 at codes 0, 128 and 255
   * - logic_bench
     - 7
     - 1
     - the calibration logic inside the model, in Icarus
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
   * - logic_reset
     - 0
     - 1
     - the logic's reset test in Icarus, under a second

The calibration, decision_noise and drift runs make up most of the sign-off's CPU time: about
75, 46 and 17 CPU minutes of its 2.9 or so CPU hours (recal 11, model 10, channel 5). The
planted faults rerun their rows on patched copies after the specification check, two
runs at a time each. Of these, the pnp fault reruns the model bench at all three corners,
and the faults check took 396 s. Since that run the model bench runs its transistor channel
beside the parameter extraction: a run at tt alone on the machine then took 111 s of wall
time and 186 s of CPU with the same figures (`signoff sim signoff/coetherm.toml model
--corner tt`), where the CI run, with the channel after the extraction on a shared machine,
took 201 s.
`make model-params` runs the model_params bench at the three corners beside the drawn blocks'
configurations, before the whole channel's run starts.

That CI run took 31.2 minutes on 8 cores (1869 s): about 2.4 minutes of builds, tests and the model's parameters, 22
minutes of the specification check and 6.6 minutes of faults. The run before it, on commit
a9a46fb without the model, the logic's benches, the flow and the faults, took 26.8 minutes.
