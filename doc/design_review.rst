Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the
specification, the plan, the locked limits and the tool notes. They worked cases by hand and with short
recurrences of the loop rules, and no circuit was simulated. Every finding was checked against the plan,
and the plan carries the fix. The last column says whether the test or run that covers the finding
exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - The acquisition gear diverges. Waking 150 ps late with a 0.1 % drift, an integral-only boost reaches
       32 times and the phase swings past -900 ps. Without a boost, relock takes 530 to 930 cycles.
     - blocker
     - Proportional and integral steps are boosted together, halved at each sign change, capped at 256,
       and the proportional excess goes to the fine word.
     - Loop bench: settling run from 200 ps (150 cycles, acquisition gear) in CI, whole transistor lock run
       by make loop; RTL loop harness; later the model's relock rows and the logic bench's wake case.
     - loop runs and harness: yes (the harness misses 155 cycles from 2 ns, a listed miss). Model and
       logic bench: no
   * - 2
     - The DCO range has no corner margin: 28 to 42 ps stage delay gives 4.46 to 2.98 GHz, and 31 steps of
       2.5 to 3.8 % cannot span 1.5 to 1.
     - blocker
     - Per-corner targets (band 0 at least 4.75 GHz at ss, band 31 at most 2.85 GHz at ff), band span 2.2
       to 2.5 to 1.
     - DCO bench rows output_low, output_high and band_overlap at each corner, and the crossings run.
     - no
   * - 3
     - The tracking bandwidth rests on 1 ps of detector jitter. At -90 dBc/Hz it is 2.5 MHz, 6 dB quieter
       10 MHz, and one 30 ppm prop unit is too coarse to trim it.
     - blocker
     - Prop bank of 7.5 ppm units, tracking beta in a register, and a background gain calibration.
     - Model rows tracking_bandwidth at each corner; logic bench gain calibration from beta 1 and 8.
     - no
   * - 4
     - Lock and loss-of-lock thresholds assume short runs of equal decisions, so lock is never declared and
       loss of lock fires in steady lock.
     - serious
     - Lock on the signed sum over 256 cycles, loss of lock on that sum or on integral excursion,
       thresholds in registers set from the model with noise on.
     - Model: no false loss of lock in 100,000 noisy cycles; logic bench lock and loss-of-lock cases.
     - no
   * - 5
     - The acquisition gear at lock exceeds 25 MHz (27 to 41 MHz with 4 units and 2^-6).
     - serious
     - Acquisition base 0.24 ps (8 prop LSB) and 2^-9.
     - Model row gear_bandwidth.
     - no (the RTL carries the fixed steps)
   * - 6
     - The integral word cannot cross from REF to CKD4 each cycle. At N = 12 a torn capture can jump
       63 LSB.
     - serious
     - Loop filter, modulator and prop bank on CKD4, LATE sampled through two flops at the divider's half
       count, only slow levels cross.
     - RTL on CKD4 in the loop bench lock run; later the logic bench at N = 12 and 18.
     - lock run: yes. Logic bench: no
   * - 7
     - Wake alignment within 150 ps is not built: a synchronous divider reset after a free restart leaves
       up to one prescaler period.
     - serious
     - Ring stops in a defined state, DCO_EN and both divider resets release on one REF edge, counter
       preset absorbs the measured latency.
     - Model bench transistor wake run at each corner.
     - no
   * - 8
     - The end band can livelock: N = 18 at ss re-searches forever and never sets cal_fail.
     - serious
     - Range figures defined 8 LSB inside the fine code's end with prop idle; a re-search returning the
       same end band sets cal_fail.
     - DCO output rows; logic bench unreachable target; model cold start at N = 12 and 18 at ss and ff.
     - no
   * - 9
     - Lock monitors run through standby: loss of lock fires within 128 ns and a re-search overwrites the
       frozen band.
     - serious
     - Standby gates LATE sampling and every monitor, and clears them on wake.
     - Logic bench standby of 10,000 cycles.
     - no
   * - 10
     - The loop bench cannot give a transistor step response: the lock run from 200 ps would pass 30
       minutes, and the fallback has no step.
     - serious
     - A separate 100-cycle step run started in lock, and a lock run of 150 cycles with the fixed gear.
     - Loop bench: the whole lock run takes about 33 CPU minutes at tt, so CI runs the plan's two runs in
       its place (settling run with the behavioural DCO and divider fitted at the corner, ten transistor
       cycles started in lock); make loop runs the whole lock run. The step run comes with the model.
     - lock runs: yes. Step run: no
   * - 11
     - Quadrature misses under per-device mismatch: about 3.5 ps at the worst of 20 seeds.
     - serious
     - Phase-path devices built from several parallel instances; skew sigma budget 1.2 ps.
     - Phases bench quadrature and duty rows.
     - no (the circuits are built from parallel instances)
   * - 12
     - The CI time was estimated from a device count only, and double the 30 minute aim.
     - serious
     - CPU minutes budgeted per bench, seconds per reference cycle measured in the first loop, long
       sweeps as recorded make targets.
     - Loop bench prints the CPU seconds per reference cycle of each run, recorded in the README with
       the device count and each bench's CPU minutes.
     - yes
   * - 13
     - The plan said lock is declared in tracking, though tracking is entered on lock.
     - minor
     - Text fixed.
     - none needed
     - n/a
