# SISTEL loop model

The loop model closes the Verilated pll_ctrl around event-driven models of the DCO, the divider, the detector and the reference. Every analog figure comes from a parameter file that the model bench fits at one corner from its transistor runs, so a run of the model stands for that corner. The model prints its figures as `name = number` lines on stdout and explains itself on stderr. Any error (a damaged parameter file, a code beyond the table's reach, a run that does not lock or settle) stops it with a non-zero exit, except in `all`, where a failed run names its error on stderr and leaves its figures out, the other runs go on, and `model_failed_runs` counts the failures, so that sign-off fails exactly the rows whose figures are missing.

## Events

The loop steps from event to event: rising and falling REF edges, CKD4 edges, FB edges, code changes at the DCO and LATE changes.

| Event | Time |
|---|---|
| CKD4 | the DCO edge that ends a prescaler count, plus `ckd4_latency_ps` |
| FB | the DCO edge after the terminal count (the retimer's edge), plus `divider_latency_ps` and the divider's jitter |
| codes at the DCO | 25 ps after the logic's clock edge, the cosim's 20 ps and half of its 10 ps output edge |
| LATE | the later of REF and FB, plus `detector_delay_ps` |

The divider counts DCO edges. A count cycle holds M CKD4 edges, the first S of them after 5 DCO cycles and the rest after 4, as the 4/5 prescaler and swallow counter do, and M and S are taken from the logic at each terminal count. The logic sees DIV_TC and LATE at its next CKD4 edge, so its own latency (the two-flop LATE sampler and the filter's registers) is the RTL's.

The DCO's phase follows its codes without noise, and its noise is a lag of that phase, drawn for each edge that the divider needs. Each step of the lag is drawn as a timing error and turned into cycles at the frequency of its own interval, and an edge comes when the noiseless phase reaches its index plus the lag. The lag must stay in phase: added in time to the noiseless edge, an error that white and flicker FM had grown to nanoseconds made every code change re-time the pending CKD4 and FB edges as if the new code had held since their noiseless times, an instant and inverted step of about 20 ps for one fine LSB at 15 ns of error (`test_loop` checks that a fine code toggled at every CKD4 edge leaves the white FM's intervals independent). White FM is a random walk whose variance grows by `dco_white_fm_ps2_per_ns` a nanosecond. Flicker FM is the integral of a fractional frequency y made of 18 first-order processes with corners from 1 kHz to 300 MHz, three a decade, each with a variance of h ln(ratio), which gives S_y = h / f between the corners. The reference, detector and divider add white jitter. Inside the detector's decision window a uniform draw sets LATE, so its chance rises linearly across the window. PFD_RST holds the detector idle. Random numbers come from one 64-bit LCG with Box-Muller a noise source, each on its own stream of the run's seed, so that turning one source off leaves the others unchanged.

When DCO_EN and DIV_RST release on one REF edge (a wake), the ring restarts with its phase placed so that the first FB lags the next REF edge by the wake error. A DIV_RST release with the ring running (after the band search) starts the count at the next DCO edge.

## DCO table

The period is fitted in the fine code within each measured band at prop 16 and the corner's temperature: a line through two codes, a quadratic through three or more, since each fine unit adds its capacitance to the ring's load and the delay follows the load (through two codes 12 apart in the loop bench's ss run, a line in ln f lies 87 ppm above a line in the period at the tuned code, and the loop bench's tuning, which interpolates the period, chose its code on the latter). A band with one measured code takes the period slope per fine LSB of the nearest band with more, since the fine bank adds the same delay to every band. Between measured bands ln f is interpolated in band. The prop bank is a factor (1 + k_prop (prop - 16)) with one k_prop below 16 and one above, each fitted by least squares to the points on its side (a side without points takes the other's): the bank is binary, so codes below 16 drop its largest unit and codes above add the smaller ones. Temperature is a factor interpolated in ln f through the mean of the points at each measured temperature.

The fit is used over fine 0 to 64 in every band, so codes beyond a band's measured ones are extrapolated. Bands up to 2 beyond the measured ones and temperatures up to 5 C beyond are allowed, and anything further is an error. The loop bench's sparse file (one band) therefore serves the step run only. Every run prints the fitted bands, the prop LSB, the drift and the worst residuals on stderr.

## Runs

| Command | What it runs | Figures |
|---|---|---|
| `relock [--wake-phase-early E --wake-phase-late L] [--seeds K]` | N = 12, 16 and 18, 10, 3 and 1 C of heating and of cooling | `relock_heating_cycles`, `relock_cooling_cycles`, and the same ending in `_3c` and `_1c` |
| `jitter [--table FILE] [--seeds K] [--source-seeds K] [--beta B]` | N = 16 in tracking, every source alone (seeds 1 to 3) and all together | `jitter_rms_ps` with `jitter_rms_seed_least_ps` and `_greatest_ps`, `jitter_dco_white_ps`, `jitter_dco_flicker_ps`, `jitter_reference_ps`, `jitter_detector_ps`, `jitter_divider_ps`, `jitter_dither_ps` |
| `transfer [--table FILE] [--seeds K] [--row-seeds K] [--beta B]` | jitter transfer: the tracking gear at N = 16, 12 and 18, the tracking gear at BETA_MAX and the acquisition gear at N = 16 | `tracking_bw_mhz` with `tracking_bw_seed_least_mhz`, `_greatest_mhz` and `tracking_bw_seed_misses`, `tracking_bw_n12_mhz`, `tracking_bw_n18_mhz`, `acquisition_bw_mhz`, `tracking_bw_beta_max_mhz`, `beta_max`, `max_gear_bw_mhz` |
| `cold [--seeds K]` | reset to lock at N = 16 | `cold_lock_us` |
| `hop [--seeds K]` | a band hop under a temperature ramp in lock, both ways | `hop_excursion_ps`, `hop_signed_sum`, `hop_lol`, `hop_settled`, and the same with `_reset_step` |
| `lol [--cycles C] [--seeds K]` | tracking at the register defaults, C cycles a seed (100,000) | `false_lol`, `lol_max_signed_sum`, `lol_max_aligned_sum`, `lol_equal_share` |
| `gains [--table FILE] [--ratio N] [--seeds K] [--windows W]` | the tracking gear at fixed beta at N (16), from beta 2 (1 LSB) upward by one half LSB until two betas in a row read above the highest tone, the gain calibration's stepping off and its chip on (2 LSB, fewer from beta 27, so that the step and the chip stay within the prop bank), seeds 1 to K (3): \|H\|^2 averaged over the seeds over 2^19 reference cycles a seed, and the calibration's estimate read from CAL_ESTIMATE over W windows a seed (4) after the first | `gains_beta_for_4mhz`, `gains_cal_target_for_4mhz`, `gains_cal_target_register` |
| `step --band B --word W --phase-ps E --cycles C --noise on\|off [--curve FILE] [--seed S]` | the loop bench's start in preset mode | `settle_cycles_5ps` |
| `all [--out DIR] [--seeds K] [--row-seeds K] [--source-seeds K] [--beta B] [--wake-phase-early E --wake-phase-late L]` | every run but step and gains, with the tables in DIR | all of the above |

Each command also takes `--params FILE`, and ends with `model_cpu_seconds` (the process's CPU time), `model_reference_cycles` (the reference cycles that every plant of the run ran) and `model_cpu_us_per_cycle`, their ratio, which includes the spectra and lock-ins. The tables are plain text: `jitter_psd.txt` gives the output phase noise in dBc/Hz by source against offset from 10 kHz to 100 MHz, with the free-running ring for comparison, and `transfer.txt` gives |H| of each gear at each tone (the root of |H|^2 averaged over the gear's seeds, `NaN` where a gear has no tone), and the seeds' least and greatest |H| of the tracking gear at N = 16. The step curve is CSV with the header `cycle,phase_error_ps` and one row a comparison, the first being comparison 0.

### Seeds

A figure from a run with noise takes seeds 1 to 10 (`--seeds` sets another count, for studies), except the tracking gear at N = 16, which holds the bandwidth rows and takes seeds 1 to 40 (`--row-seeds`): the jitter integrates the phase-noise spectrum averaged over the seeds, the bandwidths read |H|^2 averaged over them, and an event (relock, cold start, a hop's excursion and signed sum) is the worst of them. False LOL counts the assertions over all seeds. The seeds' own jitter and bandwidth figures are printed beside the averaged ones, since one seed's figure is no property of the loop.

The tracking records (jitter and transfer) run at the gain calibration's own beta: one run at each ratio from reset with the calibration on (seed 1, 2^21 reference cycles from lock, four windows of the calibration's 2^19 decisions) finds it as the median beta of its second half, and each seed's record then starts from that beta written to BETA before the search, with the calibration on. Beta is sampled every 16 reference cycles through the record, and a record of the total jitter or of a transfer in which beta moves by more than one step stops the run with an error that names the record, its seed and the betas. `--beta B` holds beta at B with the calibration off instead, for studies at a fixed beta. Beta is given and printed in the logic's units of half a prop LSB (7 is 3.5 LSB), and BETA_MAX is read from BETA[14:10].

### Relock

The run locks from reset, holds the fine word just inside the re-centring threshold (DRIFT_ROOM plus OVERSHOOT_ROOM, 0.25 fine LSB inside it) on the side that the drift moves it towards, enters standby through the logic's own handshake, applies the drift to the table's temperature factor and wakes. The held word is reached by a frequency scale on the table, applied as the band search closes the loop, which stands for the process and temperature history that left the word there. The run checks that standby entry did not re-centre it. After heating the ring is slow and the first FB lags by the ratio's late wake error from the parameter file (`wake_error_ps N early late`). After cooling it leads by the early one. The wake runs put the ring 10 C slow or fast, so at 3 C and 1 C the error is taken on the line between early and late: the mean of the two plus their half difference times the drift over 10 C. The figure counts reference cycles from the standby release (the REF edge on which DCO_EN and DIV_RST release, `Loop::wake_cycle`) to the comparison that starts the first 256 in a row within 10 ps, the worst of N = 12, 16 and 18 and the seeds; the 10 C figures are the rows, the 3 C and 1 C ones are printed beside them.

### Jitter

The jitter is an estimate from the model bench's noise figures (the ISF and .noise runs behind `dco_white_fm_ps2_per_ns` and `dco_flicker_fm`), not a transient noise simulation. Each seed locks, settles for 2^18 reference cycles (1 ms) and records the time error of the DCO edge at each CKD4 edge against an ideal N x f_ref clock, a 1 GHz grid at N = 16, for 2^20 edges (1.05 ms). Its Welch PSD (Hann, 2^17 points, 15 half-overlapped segments) is averaged bin by bin over the seeds and integrated from 10 kHz to 100 MHz; the seeds' own integrals give the least and greatest beside it. Before the lag was carried in phase, the tracking gear's phase error grew within milliseconds of lock (at tt with beta at 4 LSB, from 1.1 ps rms to 3 to 12 ps). That growth was the model's fault, not the loop's, and the settling is kept so that a record starts from a loop in its steady state. Each source alone takes seeds 1 to 3 (`--source-seeds`) to keep the bench's CPU time, and says so; "dither" is the run with every noise off, so the bang-bang and delta-sigma limit cycles alone. The sources do not add in squares, because the bang-bang gain and the gain calibration move with the total noise.

### Transfer

Reference phase tones, four an octave, go in at once and together carry a quarter of the detector's own rms phase error (measured over 8192 cycles just before them). Each tone's bin is chosen near its target so that no product of two or three tones (sums, differences and harmonics, folded about half the reference rate) falls on another tone, since the bang-bang detector makes such products: on a plain octave grid each tone's second harmonic lands on the tone an octave up, and whole cycles keep only different bins apart. The output phase at every CKD4 edge is read by lock-in as the loop runs (one complex product a sample and tone), and |H|^2 is averaged over the seeds and read at -3 dB, interpolated in log-log between the tones either side of its first fall below 0.5.

| Gear | Tones | Settling from lock | Record | Seeds |
|---|---|---|---|---|
| tracking at N = 16, the calibration's beta (`tracking_bw_mhz`, a row) | 1 to 16 MHz, 17 | 2^18 cycles | 2^21 cycles (8.4 ms) | 1 to 40 |
| tracking at N = 12 and 18, the calibration's beta at each (printed) | 1 to 16 MHz, 17 | 2^18 cycles | 2^19 cycles | 1 to 10 |
| tracking at N = 16, beta at BETA_MAX, calibration off | 2 to 64 MHz, 21 | 2^16 cycles | 2^19 cycles | 1 to 10 |
| acquisition at N = 16, held at lock by the preset mode with preset_track low | 2 to 64 MHz, 21 | 4000 cycles | 2^19 cycles | 1 to 10 |

`max_gear_bw_mhz` is the wider of the acquisition gear and the tracking gear at BETA_MAX, so that the row holds for every beta the calibration can reach. HANDOVER at 0 does not hold the acquisition gear, because a window with no boost and a signed sum of zero still hands over now and then. The notes on stderr give each seed's reading and betas, its detector phase error before the tones, its largest phase error and band moves in the record, and the averaged curve with the seeds' least and greatest |H|^2 at each tone and a reading that the noise cannot bias: the mean over seeds of Re(H over the record's first half times the conjugate of H over its second), whose noises are apart (the tones sit at whole cycles of each half). Its difference from the mean |H|^2 is the bias that the noise adds.

The record lengths follow from the CPU budget (the model's part of the model bench takes 7 to 8 CPU minutes a corner, about 3 us a reference cycle) and from the scatter of the tracking gear's reading. The scatter figures below were made before the ring's timing error was carried as a phase lag, when code changes re-timed edges by the accumulated noise, and overstate it. These model runs used the tt parameter file recorded with the model bench's tables, beta held at 4 LSB with the calibration off. One seed's reading ranged from 1.1 to 4.7 MHz. Ten seeds of 2^20 cycles read 2.40 and 3.09 MHz on seeds 1 to 10 and 11 to 20, ten seeds of 2^21 cycles 2.86 and 2.73 MHz (these two with 2048 cycles of settling), and records started at lock rather than after 2^18 cycles read 3.21 and 3.88 MHz. The noise's own bias is small beside that scatter (the unbiased reading lies within 1 to 3 % of the plain one), so the scatter is the loop's: its gain moves with its wandering phase error, and only more seeds or longer records narrow it. The row's gear therefore takes the longest record and four times the seeds.

On the ff parameter file one seed's reading of the row's gear ranges from 1.97 to 3.36 MHz. Seeds 1 to 10 read 3.009 MHz, seeds 1 to 20 2.916 MHz and seeds 1 to 40 2.931 MHz, and the halves' cross product of all 40 reads 2.907 MHz, so ten seeds can put the average on the wrong side of the row's 3 MHz. The notes give the reading of the first half of a gear's seeds alone beside that of all of them, and for the row's gear also that of seeds 1 to 10. Thirty more seeds of the row's record cost about 4 CPU minutes a corner.

### Hop

The run locks at N = 16, moves the word to 1.5 LSB from an end (a frequency scale again, a step as the search closes the loop and then a slow ramp in tracking), and ramps the temperature by 1e-4 C a reference cycle until the band hops, in both directions. BAND_STEP is written with the ring's own step from the table at the hop, and in a second pair of runs (the figures ending in `_reset_step`) left as the logic holds it, which since the logic's band-step calibration is the value that its own calibration hop measured, no longer the reset value of 18.3 LSB. The excursion is the largest |phase error| from the hop to the end of the first 256 comparisons within 10 ps, and the signed sum the largest over every window of 256 decisions that holds a decision from the hop on.

### Step

The step run presets band B and word W in the acquisition gear with the boost free, releases the reset on a REF edge and places the ring so that the first comparison sees E (FB lag behind REF). The codes move within the first cycle, so the placement is corrected from a trial until the first comparison is within 0.01 ps of E.

## Logic bench

`build/model/sistel_logic_bench PARAMS_DIR LISTED_MISSES [CORNER]` closes pll_ctrl around the loop at tt, ss and ff and judges the logic from the loop's own response: the phase error at the detector, the band and fine codes, lock, LOL and cal_fail, and the registers read through the register port. It reads only benches/logic/params/{tt,ss,ff}.txt, which `make logic-params` copies from doc/runs/model with a first line that names the source. Every run has every noise on and seed 1, and every limit is a count of cycles or comparisons. `bash benches/logic/logic_bench.sh` runs the Icarus reset test first and then the program, and is the sign-off bench `logic`. The whole bench took 4.2 CPU minutes in a run whose parameter files had no wake errors at N = 12 and 18, so that those standby and wake cases stopped early. The gain calibration cases take most of it, since each window holds 2^19 decisions.

The program prints one line a case (name, corner, pass or FAIL, the figure and its limit, and the first failed condition), then `cases`, `failures`, `listed_misses`, `stale_listings` and `bench_cpu_minutes`. `failures` counts every failed case, listed or not, and every listing that matches a passing case or none. benches/logic/listed_misses.txt names the cases that fail today, one pattern over `case/corner` a line, with the reason after two spaces. An exception in a case (a run that cannot reach its starting point, a code beyond the table) fails that case and the bench goes on.

Four hooks serve the bench. `Loop::jump_phase` moves every REF edge from the next rising one on by a given time, later for a positive one. `DcoTable::set_band_step` gives the bands either side of an anchor band the anchor's period curve shifted by a given number of fine LSB at its mean period slope, which is the band step in the period domain that a hop sees. `Plant::aim` scales the ring so that N times the reference falls at a given band and word, which stands for the process and temperature history that left the loop there, as in the hop and relock runs. `Logic::window_end` and `Logic::window_sum` read the lock monitor's signed sum on the last edge of each window, which the bench catches by running the loop in steps of 100 ps.

| Case | Setup | Passes when |
|---|---|---|
| `cold_n12`, `_n16`, `_n18` | reset to lock | lock within 8000 cycles, no cal_fail, the divider at N, then 256 comparisons within 10 ps |
| `lock` | N = 16, 2048 cycles after lock | rms phase error within 5 ps over 8192 cycles with lock and tracking held |
| `lol_jump_ref_late`, `_ref_early` | REF jumps 1800 ps later or earlier in lock, N = 16 | LOL within 800 cycles (three windows of 256 and the synchroniser), lock falls, relock clears LOL |
| `lol_threshold` | N = 16 in lock, 40 windows read with LOL at its reset value, then two replays with one strike and LOL at the largest magnitude m among them and at m - 1 | no LOL at the reset value or at m, the replay at m gives the same window sums, LOL at m - 1 |
| `no_false_lol_noise` | 100,000 cycles in lock | no LOL and lock held |
| `no_false_lol_heating`, `_cooling` | 10 C at 2e-5 C a cycle from word 32 | no LOL, lock held, no hop |
| `drift_hop_down`, `_up` | N = 16, frequency drift at 2^-13 fine LSB a cycle (half the tracking integral's largest slew) from 8 LSB inside an end until a hop, then 20 LSB on | every hop the drift's way, no LOL, lock held, no re-search, 256 comparisons within 10 ps within 4000 after the first hop |
| `step_ring_16.2`, `_17.8` | the ring's step set at the searched band as the loop closes | BAND_STEP within 0.4 LSB of the step, STEP_DONE, the searched band at lock |
| `step_band0_word15`, `_word49`, `step_band63_word15`, `_word49` | a search into band 0 or 63 (N = 12 for word 15, N = 18 for 49), then the ring aimed at the word | where the inward hop keeps the word inside, as `step_ring`; elsewhere BAND_STEP unchanged and STEP_SKIPPED |
| `standby_nN_MOMENT` | N = 12, 16 and 18, standby asked at each sequencer state of the search, in acquisition, in tracking, in lock, after a loss of lock, at each calibration hop, during the search for N from lock at 16 (`ratio_search`, N = 12 and 18) and 32 cycles into the acquisition after a wake 10 C cooler (`wake_acquisition`); 10 C of heating over 10,000 cycles of standby, then the ratio's late wake error | lock and tracking seen before standby, held codes within 3 fine LSB of the target, lock down in standby, then 256 comparisons within 10 ps within 4000 and lock within 8000 cycles of the wake, the divider at N |
| `standby_nN_acquisition_hop_WAY_K`, `standby_nN_lock_hop_WAY_K` | standby asked K cycles (-8 to 3, and 16, 64 and 256 in lock) from a hop down or up, in acquisition (the ring aimed a band below or above as the loop closes) or in lock (drift as above); in an end band both go the one way left | as above |
| `wake_late_nN`, `wake_early_nN` | 10 C of heating or cooling in standby, then the ratio's late or early wake error from the parameter file | 256 comparisons within 10 ps within 4000, lock, no cal_fail |
| `gain_cal_from_min`, `_from_max` | BETA written with BETA_MIN or BETA_MAX before the search, the other registers at reset | beta, read from CAL_ESTIMATE after each window, moves one way only and then holds one value through three windows whose estimates lie within CAL_TARGET +/- the deadband, within BETA_MAX - BETA_MIN + 5 windows, with lock held |
| `gain_cal_no_dither` | BETA_MIN written, chip amplitude 0 | beta held and the estimate 0 through two windows, then every prop code 16 -/+ beta/2 for 2048 cycles |
| `cal_fail_too_fast`, `_too_slow` | the target 3 % beyond the fastest or slowest code | cal_fail and no lock |
| `ratio_invalid_11`, `_19`, `_0`, `_31` | written in lock | RATIO reads 16, RATIO_ERROR, the divider, band and word kept, lock held, no search |
| `ratio_change_lock`, `_standby`, `_search` | 11 then 12 in lock, 18 in standby, 12 during the first count of the search | lock falls (in lock) and returns with the new N on the divider and in STATUS2, RATIO reads it, RATIO_PENDING and RATIO_ERROR clear (RATIO_ERROR set by 11 first, RATIO_PENDING set in standby), 256 comparisons within 10 ps |
| `ratio_after_cal_fail` | N = 16 3 % beyond the fastest code sets cal_fail, then 12 is written | as `ratio_change`, cal_fail cleared by the search for 12 |

The held codes are judged by the frequency they give. Standby waits for lock, so wherever it is asked the held frequency must lie within 3 fine LSB of the target. A half-done hop or re-centring is a band step, 15 to 18 LSB, off, and a word frozen before lock was 5 to 9 LSB off in a trial with the wait taken out of the logic (tt).

## Parameter file

One file a corner, `#` to the end of a line is a comment, and every other line is a key and its values. `dco` and `noise_source` repeat, every other key appears once. An unknown key, a missing required key, a repeated key, a value that does not parse or is out of range, and a last line without its line end are errors that name the file and line.

| Key | Values | Required | Default |
|---|---|---|---|
| `corner` | name | yes | |
| `temperature_c`, `vdd`, `ref_period_ps` | number | yes | |
| `dco` | band (0 to 63), fine (0 to 64), prop (0 to 31), temperature_c, f_ghz | at least two | |
| `divider_latency_ps`, `detector_offset_ps` | number | yes | |
| `ckd4_latency_ps`, `detector_window_ps` | number | no | 0 |
| `detector_delay_ps` | number | no | 100 |
| `wake_error_ps` | N (12 to 18), early, late; one line a ratio | relock and wake, at each ratio run | |
| `dco_white_fm_ps2_per_ns`, `dco_flicker_fm` | number | jitter only | 0 |
| `reference_jitter_ps`, `detector_jitter_ps`, `divider_jitter_ps` | number | no | 0 |
| `noise_source` | name, white c, flicker h | no | |
| `source` | text | no | |

## Build and tests

`make model` Verilates the rtl/ core into build/model/obj with the prefix Vpll_model and builds build/model/libsistel_model.a, the programs build/model/sistel_model and build/model/sistel_logic_bench, and the tests. `make test` runs the tests with the rest (`make model-test` alone). Each test program takes the folder of test cases and the model's build folder.

| Test | Checks |
|---|---|
| test_params | a good file, a damaged line, an unknown key, a missing key, repeats, ranges and a cut last line |
| test_dco | the table fit on a table of known closed forms, a free-running ring's phase across code, temperature and scale changes, the white FM variance against c T at two intervals, and S_y of the flicker processes and of the ring's edges against h / f |
| test_spectrum | FFT, Welch on a sine and on white noise of known level, band integration and lock-in of two tones |
| test_averaging | the mean of |H|^2 over records against its known value (not the mean of H nor of |H|), the PSD average of two white records of known level (0.791 ps rms, not the mean rms nor the worst) and the seeds' spread, the -3 dB readout on a first-order corner and its failures, the lock-in on the edge grid at N = 18 against the lock-in on times, the tones' bins free of products and the products' test on known cases, the beta check passing a record within one step and failing one that moves by two (on a trace and on a loop record with BETA written from 6 to 8 half LSB), and the wake's REF edge before the first comparison |
| test_hooks | the band step given to a linear and a quadratic band against their closed forms, the phase jump both ways against a loop that holds still, and the aim at two temperatures |
| test_logic_bench | the logic bench program fails on a missing listing, parameter file or corner and on a garbled listing |
| test_loop | a proportional loop with no latency against its recurrence and its closed form, the divider's count at N = 12, 13, 16, 17 and 18, the detector's offset, sign, window and jitter, the reference's jitter and tones, the logic from reset to lock with every CKD4 fall evaluated at once against the same with the fall left to the next evaluation (every comparison equal), and the program's step run, its sparse-table run and four runs that must fail |

tests/cases/model_plausible_tt.txt and model_sparse_tt.txt hold plausible tt figures for development, not measurements.
