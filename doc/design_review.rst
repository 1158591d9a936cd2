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
     - Loop bench: step run from 20 ps late with the boost free (60 cycles, every block on transistors) in
       CI, the acquisition from 200 ps by make loop; RTL loop harness; the model's relock rows and the
       logic bench's wake cases.
     - yes (the harness misses 155 cycles from 2 ns, a listed miss; relock misses 200 cycles at tt and
       ff, listed with its attempts)
   * - 2
     - The DCO range has no corner margin: 28 to 42 ps stage delay gives 4.46 to 2.98 GHz, and 31 steps of
       2.5 to 3.8 % cannot span 1.5 to 1.
     - blocker
     - Per-corner targets (band 0 at least 4.75 GHz at ss, band 31 at most 2.85 GHz at ff), band span 2.2
       to 2.5 to 1.
     - DCO bench rows output_low, output_high and band_overlap at each corner, and the crossings run.
     - dco bench: yes. Crossings run: no
   * - 3
     - The tracking bandwidth rests on 1 ps of detector jitter. At -90 dBc/Hz it is 2.5 MHz, 6 dB quieter
       10 MHz, and one 30 ppm prop unit is too coarse to trim it.
     - blocker
     - Prop bank of 7.5 ppm units, tracking beta in a register, and a background gain calibration.
     - Model rows tracking_bandwidth at each corner, and the model's gains run at fixed beta that set
       CAL_TARGET; logic bench gain calibration from beta 1 and 8.
     - yes (the low bound is missed at every corner, listed with its attempts, and the logic bench's
       gain calibration cases are listed misses)
   * - 4
     - Lock and loss-of-lock thresholds assume short runs of equal decisions, so lock is never declared and
       loss of lock fires in steady lock.
     - serious
     - Lock on the signed sum over 256 cycles, loss of lock on that sum or on integral excursion,
       thresholds in registers set from the model with noise on.
     - Model: no false loss of lock in 100,000 noisy cycles; logic bench lock and loss-of-lock cases.
     - RTL harness (no false loss of lock in 4 million cycles at each N) and the model's row
       model_false_lol (100,000 noisy cycles at each corner) and the logic bench: yes
   * - 5
     - The acquisition gear at lock exceeds 25 MHz (27 to 41 MHz with 4 units and 2^-6).
     - serious
     - Acquisition base 0.24 ps (8 prop LSB) and 2^-9.
     - Model row gear_bandwidth.
     - yes
   * - 6
     - The integral word cannot cross from REF to CKD4 each cycle. At N = 12 a torn capture can jump
       63 LSB.
     - serious
     - Loop filter, modulator and prop bank on CKD4, LATE sampled through two flops at the divider's half
       count, only slow levels cross.
     - RTL on CKD4 in the loop bench lock run; the logic bench at N = 12 and 18.
     - yes
   * - 7
     - Wake alignment within 150 ps is not built: a synchronous divider reset after a free restart leaves
       up to one prescaler period.
     - serious
     - Ring stops in a defined state, DCO_EN and both divider resets release on one REF edge, counter
       preset absorbs the measured latency.
     - Divider bench with the preset DIV_P; model bench transistor wake run at each corner.
     - divider bench, RTL harness wake cases and the model bench's wake runs: yes. The wake runs set
       WAKE_PRESET's reset value to 10
   * - 8
     - The end band can livelock: N = 18 at ss re-searches forever and never sets cal_fail.
     - serious
     - Range figures defined 8 LSB inside the fine code's end with prop idle; a re-search returning the
       same end band sets cal_fail.
     - DCO output rows; logic bench unreachable target; model cold start at N = 12 and 18 at ss and ff.
     - yes
   * - 9
     - Lock monitors run through standby: loss of lock fires within 128 ns and a re-search overwrites the
       frozen band.
     - serious
     - Standby gates LATE sampling and every monitor, and clears them on wake.
     - Logic bench standby of 10,000 cycles.
     - yes
   * - 10
     - The loop bench cannot give a transistor step response: the lock run from 200 ps would pass 30
       minutes, and the fallback has no step.
     - serious
     - A separate 100-cycle step run started in lock, and a lock run of 150 cycles with the fixed gear.
     - Loop bench: one step run a corner with every block on transistors, from the tuned word with REF
       20 ps late and the boost free, 60 cycles, which gives the lock rows and the transistor side of the
       step; make loop runs the lock run of 150 cycles from 200 ps. The model, fitted from the bench's own
       runs, repeats the step with its noise off.
     - yes
   * - 11
     - Quadrature misses under per-device mismatch: about 3.5 ps at the worst of 20 seeds.
     - serious
     - Phase-path devices built from several parallel instances; skew sigma budget 1.2 ps.
     - Phases bench quadrature and duty rows.
     - yes (quadrature still missed, listed)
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

Second round, after the first loop
----------------------------------

The first closed loop was reviewed with short block runs at the corners and at the crossings, a reading of
the netlists and software, a second reading of the plan, and a noiseless recurrence of the loop rules.
Rows 21 to 24 are the four cases of the second reading. Each one held and is entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 14
     - The DCO misses the band at ss and ff. Band 0 at fine 8 gives 4.04 GHz at ss, the highest band at
       fine 56 gives 4.04 GHz at ff, because f follows the replica-biased header across process and
       temperature (a 2.31 to 1 speed spread against a 2.4 to 1 span).
     - blocker
     - Range from the banks: a 6-bit band bank spanning at least 3.9 to 1, a plain supply switch, little
       fixed load.
     - dco bench rows output_low, output_high, band_overlap at three corners; crossings run.
     - dco bench: yes (rows met at three corners). Crossings run: no
   * - 15
     - The stopped ring draws 0.95 mA at tt and 1.44 mA at ff, more than the running core, because its
       clamps fight stage 0.
     - serious
     - The supply switch turns off in standby and small clamps hold the stopped pattern.
     - dco bench prints standby_pct at each corner, at most 2 %.
     - yes
   * - 16
     - The pfd has no reset. REF keeps setting UP through standby, so after a wake with FB 50 ps early
       LATE reads 1 on every comparison and the loop must slip about 3950 ps.
     - blocker
     - PFD_RST holds P and R precharged and UP and DN low, released after the last REF edge before the
       first comparison.
     - detector bench swept from the state standby leaves, first FB edge 50 ps early and late; model
       bench wake run over several comparisons.
     - detector bench: yes. Model wake run: no
   * - 17
     - Quadrature misses with mismatch (3.19 ps at tt and 4.84 ps at ss for one seed) because every
       buffer device is a single instance.
     - serious
     - Buffer devices built from parallel instances.
     - phases bench quadrature at 3.0 and 4.5 GHz over 20 seeds.
     - yes (quadrature still missed, listed in signoff/pending)
   * - 18
     - Duty has no margin at ss (48.5 % without mismatch) because the buffer's enable stacks only the
       pull-down.
     - serious
     - An enable that leaves both edges the same stack.
     - phases bench rows duty_low and duty_high.
     - yes (quadrature still missed, listed in signoff/pending)
   * - 19
     - The check run cannot show a wrong sign. It judges the prop code, not the oscillator, and starts
       late only, so a reversed prop bank, swapped PROP bits or LATE stuck at 1 would pass.
     - serious
     - Two check runs, 5 ps early and 5 ps late, each decision judged by the change of the DCO's output
       period against its idle period, the FB cycle before the first comparison, read after the ring has
       settled with the logic and divider held in reset.
     - The check runs were retired with the stand-in pair (case 40). The loop bench now closes the loop
       on transistors, where a wrong sign must show in the phase-error curve and the lock rows. No planted
       prop-bank fault has been run on the whole loop yet.
     - loop bench: yes. Planted prop-bank fault on the whole loop: no
   * - 20
     - Bench and core load the DCO differently: 1 fF of wire added in both dco and pll_core, dummy taps
       lighter than the used ones, the tuning bench's CKDCO load a single inverter.
     - serious
     - A wire capacitor is placed once, at the level that owns the net, and benches load a block as the
       core does.
     - dco and phases benches instantiate pll_core, as the loop's tuning runs do.
     - yes
   * - 21
     - The detector wakes with UP already set: a first FB edge 50 ps early reads as almost a whole period
       late (the same fault as 16, found by reading).
     - blocker
     - As 16, with PFD_RST released by the standby controller on the REF edge before the first
       comparison.
     - As 16; RTL harness wake cases, early and late.
     - detector bench: yes. Model wake run: no
   * - 22
     - Normal warming in lock is declared a loss of lock, because the integral word leaves its lock-entry
       value by 2 LSB after 2 to 4 C.
     - serious
     - No integral-word test; loss of lock on the 256-cycle signed sum only.
     - RTL harness and logic bench: 10 C ramp in lock with no loss of lock.
     - yes
   * - 23
     - The held fine code can have too little room for the 10 C relock: a perfect band search can leave
       the code 0.9 % from centre, and 10 C of warming in lock takes 0.5 % more.
     - serious
     - Re-centring at standby entry by one band step when either side holds less than a 10 C drift plus
       0.6 %; relock rows from the worst held code the rule allows.
     - RTL harness re-centring case; model relock rows from the worst held code.
     - yes
   * - 24
     - The model-agreement row passes with the proportional gain wrong by a factor of 2, since with the
       boost active its fixed doubling counts dominate the settling time.
     - serious
     - Step runs with the boost held at 1, and the two phase-error curves compared cycle by cycle within
       20 % of the step.
     - loop bench step run and the model's step response (rows model_agreement and
       model_agreement_curves).
     - yes
   * - 25
     - A code that the standby rule accepts cannot relock: at ff and N = 12 a held code 18 LSB from its
       end pins at 0 while unwinding the boost's overshoot.
     - blocker
     - Fine span of at least 3.5 band steps, re-centring threshold a 10 C drift plus 0.6 %, LSB at most
       0.25 %.
     - dco bench prints fine_span_steps_min and fine_lsb_max_pct; model relock rows at N = 12 at ff.
     - yes (the dco figures are short of the plan and the relock rows miss at ff, both listed)
   * - 26
     - A band step read from 32-cycle counts is 1 to 3 counts at N = 12, so a re-centred code can land
       0.84 % off.
     - serious
     - The band step in fine LSB is a register, a capacitor ratio checked on the DCO bench.
     - dco bench prints band_step_lsb_min and _max; RTL harness re-centring case.
     - dco bench: yes (flatness short of the plan, listed). Harness: yes
   * - 27
     - Drift in lock opens the loop: the fine code reaches an end after 6 to 18 C and the re-search puts
       3.06 to 4.40 GHz on the ADC's clock for 192 cycles.
     - serious
     - A band hop with the loop closed when the fine word reaches an end; a re-search only if the hop
       fails.
     - RTL harness and logic bench: drift beyond one band in lock.
     - yes
   * - 28
     - The quadrature budget fails about half the time at a spacing sigma of 1.13 ps.
     - serious
     - Spacing sigma at most 0.93 ps, about 0.65 ps each for ring and buffers.
     - phases bench over 20 seeds at three corners.
     - yes (quadrature still missed, listed in signoff/pending)
   * - 29
     - Wake alignment cannot reach 100 ps, since the preset moves FB in whole DCO periods.
     - minor
     - Wake error budgeted at half a DCO period; the model relocks from the measured wake error.
     - divider bench first count with the preset; model bench wake run.
     - yes (the wake runs give 13 to 95 ps with the preset at 10)

Third round, after the corners
------------------------------

Every block had met its corner rows when the third round was held. The netlists, benches, logic and
tests were read, held-out runs were made on each block and on the whole loop at three corners, and a
clean clone's CI was timed. The rows below are the findings whose fix or covering run is in place; the
others of this round come with the circuit repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 31
     - The band-step register holds 18.3 fine LSB while the ring's step as a hop sees it is 16.2 to 17.8,
       so every hop lands 0.05 to 0.21 % off, beyond the tracking gear's reach.
     - serious
     - The loop measures its own band step with a calibration hop before lock and refines it at every
       hop; the model takes the ring's step from the transistor table at each corner.
     - RTL harness and logic bench: calibration on rings of 16.2 and 17.8 LSB, from words 15 and 49, at
       bands 0 and 63; model hop runs at each corner.
     - yes
   * - 32
     - Standby at the edge of a hop leaves a half-updated band: at N = 12 a request four cycles before a
       hop held a band one step from its word.
     - serious
     - A standby request waits until a hop and its word shift are done.
     - RTL harness and logic bench: standby at every cycle around a hop at N = 12, 16 and 18, in
       acquisition, in lock and at the calibration hops.
     - yes
   * - 33
     - The ratio register takes any value, and a write in lock reprograms the divider at once.
     - serious
     - Writes outside 12 to 18 are refused and flagged; a valid write starts a band search.
     - Logic bench and RTL harness: 11, 19, 0 and 31 refused with the codes kept; a valid change relocks.
     - yes
   * - 34
     - Tests pass over real slips: the reset test exits 0 with unknown bits, and the harness passes a
       loss-of-lock threshold off by one and a lock flag left up through standby.
     - serious
     - Every test fails on its own error; listed misses say what is true.
     - make test, with each slip put back in a scratch copy.
     - yes
   * - 44
     - The calibration hop can clip or fail: a word of 15 hopped upwards goes below 0, and at band 63 an
       upward hop sets cal_fail on a good lock.
     - serious
     - The calibration hop goes towards the side that keeps the word inside, only inward at bands 0 and
       63; with no such hop the register keeps its value and STEP_SKIPPED is set.
     - RTL harness and logic bench: calibration from words 15 and 49 at bands 0 and 63, N = 12 and 18.
     - yes
   * - 45
     - A hop in lock can fire loss of lock, since the signed sum of a calibrated hop reaches 150 to 162 at
       ff in a recurrence.
     - serious
     - The loss-of-lock test rests after a hop for HOP_REST decisions, set from the model's hop runs, and
       the lock flag stays up.
     - Model hop runs at each corner; logic bench and RTL harness: drift beyond one band in lock, no loss
       of lock and no re-search.
     - yes
   * - 46
     - Ratio writes outside a running loop are lost, and standby during a ratio's search freezes a
       half-searched band.
     - serious
     - A valid write is held pending and applied through a band search at once, on wake, or by restarting
       a search; standby waits until a search has closed the loop.
     - Logic bench and RTL harness: ratio writes in lock, in standby and during a search.
     - yes
   * - 39
     - The doubled-wire study would leave out the detector's own nets, since UP, DN, REF and FB stayed at
       a fixed 1 fF.
     - serious
     - The detector's wire scale sets its internal wires and UP, DN, REF and FB together, so doubling one
       parameter doubles them all. At 1x the values are those of before.
     - Detector and offset benches at 1x with unchanged figures; the parasitics study at 2x.
     - 1x runs: yes. Parasitics study: no
   * - 40
     - The loop's stand-in pair was weak and dear: with PROP3 and PROP4 swapped the settling run still met
       lock, no transistor run closed the loop through the fine bank under dither, and the pair cost 55
       to 65 CPU minutes a corner. The whole transistor loop locked but was not recorded.
     - serious
     - The stand-in pair, the behavioural models and their check runs are removed. The loop bench runs
       the whole loop on transistors at each corner, and make loop runs the large acquisition.
     - Loop bench at three corners in CI; make loop at tt, ss and ff, recorded in the README.
     - yes
   * - 41
     - CI had no room left: 85 to 94 minutes of 120 on 8 cores, and time-outs when other work shared the
       machine, because the dco bench ran one ngspice a core beside the pool's eight.
     - blocker
     - Every bench runs one ngspice at a time, counts its runs, prints its CPU minutes and finishes in
       under half its time-out. The loop rows come first, so the longest bench starts first.
     - Clean-clone CI time per bench in the README.
     - yes
   * - 42
     - Measurements were awk inside bash, about 140 uses over six benches.
     - serious
     - A C++ measurement library in meas/ with one short program a bench and tests. Every bench script
       writes its decks, runs ngspice and calls its program, and benches/ holds no awk, perl or python.
     - make test: the measurement tests with known answers, both orders and damaged inputs; every bench's
       figures equal on sound input at tt, ss and ff.
     - yes
   * - 43
     - The loop measurement printed figures for missing edges (no FB edge gave 3997 ps, no REF edge a
       ratio of 16.5) and read a row cut inside its last field.
     - minor
     - Every REF edge needs exactly one FB edge within half a reference period, REF must keep one period,
       and every value must be written as ngspice writes it, with the file's last line ended.
     - make test: the loop measurement's damaged-input cases.
     - yes
   * - 47
     - A step run with the boost held at 1 shows only the proportional gain, and an early stop at 5 ps
       makes the lock row true by construction.
     - serious
     - The step run frees the boost and runs a fixed count of reference cycles; the frequency step of 0.5
       fine LSB at ff is a recorded make target.
     - Loop bench step run at three corners, with the model fitted from the bench's own runs beside it
       (model_agreement and model_agreement_curves); make frequency-step at ff, recorded in
       doc/runs/frequency_step with the model's answer.
     - yes
   * - 48
     - The CI budget left out what the faults and silicon-true matching cost.
     - serious
     - CI within 60 minutes before the faults and 80 with them; a bench's CPU minutes are printed and
       budgeted.
     - Clean-clone CI time per bench in the README after each change of the netlists.
     - yes (the faults and the grown netlists are not built yet)

Fourth round, after the loop model and the logic
------------------------------------------------

The loop model, the logic bench and the whole transistor loop in CI had landed when the fourth round was
held. A clean clone's sign-off was run and read, the model's equations were recomputed from its committed
tables, and held-out runs were made on the model, on transistors at tt, on the measurement programs and on
the logic. The rows below are the findings whose fix is in place. Case 55 (damaged input to the
measurement programs) is mended so far for the wake runs only, and cases 63 and 65 to 69 (the logic's
timing through the flow) come with the flow script.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 49
     - The gain calibration did not hold beta: over one transfer record at tt it walked beta from 1 to 15,
       because the count of equal decisions reads the loop's latency and the seed more than its gain.
     - blocker
     - The equal-pair count is gone. A chip of plus or minus two prop LSB from a 23-bit maximal-length
       sequence rides on the tracking prop code, and beta times its correlation with the decisions one and
       two comparisons later, over windows of 2^19 decisions, is the loop-gain estimate that steps beta
       within a deadband, with hysteresis, between BETA_MIN and BETA_MAX.
     - RTL harness: the chip on the prop code at A = 2, 3 and 0, and convergence from BETA_MIN and
       BETA_MAX; logic bench: gain_cal_from_min, _from_max and _no_dither at every corner; model bench:
       the transfer records fail when beta moves by more than a step.
     - yes
   * - 50
     - One seed's -3 dB point is no property of the loop: near -3 dB the transfer is flat from 4 to 8 MHz,
       so single seeds at a fixed beta read 3.4 to 9.7 MHz.
     - serious
     - |H|^2 averaged over ten seeds, four tones an octave from 1 to 16 MHz, each tone placed so that no
       product of two or three tones falls on another, and a record in which beta moves by more than a
       step fails.
     - Model bench: tracking_bw_mhz with the seeds' least and greatest.
     - yes
   * - 51
     - The widest gear held 25 MHz on one seed only, since above beta 8 the tracking gear is the widest.
     - serious
     - BETA_MAX (5) bounds every beta the calibration can reach, and the widest-gear figure takes the
       tracking gear at BETA_MAX beside the acquisition gear.
     - Model bench: max_gear_bw_mhz from the acquisition gear and the tracking gear at BETA_MAX, ten seeds.
     - yes (the acquisition gear exceeds 25 MHz once the model's timing was repaired; listed)
   * - 52
     - The model's rows rested on one to three seeds, and relock was counted from the first comparison.
     - serious
     - Ten seeds for every noisy run; events are the worst of them, and relock counts from the REF edge of
       the standby release.
     - Model bench rows; the seeds' spread printed beside each averaged figure.
     - yes
   * - 53
     - The wake preset suited N = 16 only: the first comparison came 1.2 ns late at N = 12 and 0.4 ns early
       at N = 18 on transistors, while the model took N = 16's error at every ratio.
     - serious
     - DIV_P is decoded from the ratio as N - 6, and the model bench's wake runs at N = 12, 16 and 18 give
       each ratio's error, which the model relocks from.
     - Model bench: six wake runs a corner, wake_error_early_ps_nN and _late_ps_nN printed; RTL harness:
       wake_preset_table; logic bench: wake_late_nN and wake_early_nN.
     - yes
   * - 54
     - Relock missed 200 cycles at ff (251 and 261): started at boost 1 the doubling tops out about 50
       cycles after the wake, when the phase has run out 1.8 to 2.3 ns.
     - serious
     - A wake starts the acquisition gear at WAKE_BOOST (128 times), and for the first two decisions a
       sign change keeps the boost and the doubling rearms every 4th equal decision.
     - Model bench relock rows with 3 C and 1 C printed; RTL harness wake_boost; logic bench wake cases.
     - yes
   * - 55
     - The measurement programs printed figures from damaged input: a missing PH0 crossing gave lock_ratio
       15.9688 and a spur of -34 dBc, a missing clock crossing a divider latency of 267 ps against 17, a
       missing FB crossing a wake error of 895 ps against -92, a cut row moved the tuned band from 16 to 15,
       a missing noise table wrote a parameter file with no DCO noise, a short transistor curve compared as
       if whole, and the netlist merge passed garbage.
     - serious
     - Each reading window must hold the edges that its span and period call for, with no gap over 1.5
       periods, tables must match their schedules or stated counts, a file must end with its line end,
       every number keeps the form it was written in, both step curves hold the whole run, and netmerge
       parses every line it merges.
     - make test: one test for each program and damage, beside the sound case's figure; the table in
       meas/README.md.
     - yes
   * - 56
     - Sign-off could fail at random: the detector self-test piped echo into grep -q under pipefail.
     - serious
     - No pipe into grep -q anywhere in benches/ or tools/. The self-test itself has since moved out of
       the bench into the measurement tests.
     - Clean-clone CI.
     - yes
   * - 57
     - The loss-of-lock magnitude compared with < where <= stands, and cal_fail left set by a new ratio's
       search, both passed make test and the logic bench.
     - serious
     - Cases at the threshold exactly and after cal_fail.
     - Logic bench: lol_threshold (a replay with LOL set to a window's own magnitude and one below) and
       ratio_after_cal_fail; each slip, put back in a scratch copy, fails its case.
     - yes
   * - 58
     - Standby could freeze a word that never locked: after a ratio write, during a wake's acquisition or
       between the calibration hops.
     - serious
     - A standby request waits for lock in tracking, or for cal_fail.
     - RTL harness: standby during the search, between the calibration hops and during a ratio's search;
       logic bench: standby_nN_ratio_search and _wake_acquisition and every other standby moment, each
       followed by a 10 C wake.
     - yes
   * - 59
     - Six transistor wake runs of several cycles and ten seeds of the model would not fit the model
       bench's 20 CPU minutes.
     - serious
     - One comparison a wake run, and the model's CPU time a reference cycle printed.
     - Model bench CPU minutes by part.
     - yes
   * - 60
     - The calibration's window was sized from an optimistic spread.
     - serious
     - Windows of 2^19 decisions, a deadband of about one step of beta (0.076 to 0.135, about beta 3's
       0.092 to 0.119) with hysteresis, bounds from the model.
     - Logic bench and model bench as for case 49.
     - yes
   * - 61
     - The worst of ten seeds overstates rms jitter.
     - serious
     - Jitter integrates the spectrum averaged over ten seeds, and the seeds' own least and greatest are
       printed.
     - Model bench jitter row.
     - yes
   * - 62
     - No preset table puts the wake within half a DCO period at every corner, since the start-up delay
       moves with the corner.
     - serious
     - The table is fixed at design time, the wake runs measure what it leaves at each corner, and the
       half-period claim is dropped.
     - Model bench wake runs at three ratios and corners.
     - yes
   * - 64
     - A hop in tracking at N = 12 landed one CKD4 edge before the next decision, while the gear scale was
       still the tracking one, so with the 12th equal decision next the excess wrapped and the fine code
       pinned at its end for a reference cycle.
     - blocker
     - Each gear's scale in its own register, a negative excess clamped to zero, and the hop check one edge
       earlier.
     - RTL harness: the hop in tracking at N = 12 with the 12th equal decision next, which fails on the
       logic before the repair.
     - yes (no logic bench case yet)
   * - 65
     - A small error after a large one of the other sign read the held sign, because a late reset fought
       a live precharge.
     - blocker
     - Precharge off while the node's own output is high, and keepers.
     - Detector bench sequence cases.
     - yes
   * - 66
     - Ring nodes cross 30 mV below mid-supply, so taps with equal edges gave 48.6 % duty at ss and
       46.8 % on one seed.
     - serious
     - A weaker pull-down in each phase tap's second inverter.
     - Phases bench with seed 25 kept.
     - yes
   * - 67
     - Whole steps of beta cannot centre ff: beta 3 gives 2.93 MHz, beta 4 5.02 MHz.
     - serious
     - Beta in half prop LSB, an independent pseudo-random coin placing the odd half.
     - Model transfer rows, 40 seeds; RTL harness.
     - yes
