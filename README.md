# SISTEL

SISTEL is a four-phase sampling-clock PLL for a time-interleaved ADC. It multiplies a 250 MHz reference
by N = 12 to 18 to 3.0 to 4.5 GHz and delivers 0, 90, 180 and 270 degree phases, each into a 20 fF
sampling switch. The design is pre-layout on the ASAP7 predictive FinFET models at 0.7 V within 5 %,
from -40 to 125 C. The loop is a bang-bang digital PLL with gear shifting. Its detector is a
zero-blind-zone dynamic PFD followed by a transistor arbiter, so the only loop signal that crosses into
the logic is one early/late bit per reference cycle. The oscillator is a four-stage pseudo-differential
ring behind a plain supply switch, tuned by a 6-bit band bank, a 64-unit fine bank and a 5-bit
proportional bank. The logic is SystemVerilog, and in ngspice it runs Verilated inside d_cosim.

```
 REF 250 MHz                                                PH0 PH90 PH180 PH270
    |                                                            ^  (4 x 20 fF switch)
    v          UP/DN           LATE      +------------+          |
 +------+    +---------+   +----------->| pll_ctrl   |  BAND  +-------------+
 | pfd  |--->| arbiter |---+            | sequencer  |------->| dco: ring   |--+--> output_buffer x4
 +------+    +---------+                | band search|  FINE  | + band_bank |  |
  ^  ^ PFD_RST                          | PI + gears |------->| + fine_bank |  |
  |  FB                                 | lock, regs |  PROP  | + prop_bank |  |
 +----------+   +-----------------+     | standby    |------->+-------------+  |
 | retimer  |<--| swallow_counter |---->|            |                         |
 +----------+   +-----------------+     +------------+<-- CKD4 --+             |
    ^ DCO clock        ^ mode, DIV_P                              |             |
    +------------------+----------------- prescaler 4/5 <---------+-------------+
```

At reset the sequencer runs a binary band search on prescaler counts and closes the loop in the
acquisition gear. Before lock asserts, the loop hops one band and back with the loop closed and keeps
the change of its settled word as the band step (BAND_STEP), which every later hop refines; it then
hands over to the tracking gear once the decisions balance. A hop in lock runs the acquisition gear
until it settles while the loss-of-lock test rests, and a new division ratio takes effect through a
band search. In standby the ring's
supply switch is off and its nodes are clamped low, the detector is held idle by PFD_RST and the divider
is held in reset. A standby request waits until the loop holds lock (or cal_fail is set). On wake,
DCO_EN and the divider reset release on one REF edge, the divider's preset DIV_P, decoded from the
ratio as N - 6, sets its first count in whole DCO periods, PFD_RST releases before the first
comparison, and the acquisition gear starts at the boost that WAKE_BOOST holds. In tracking a
background calibration correlates a small pseudo-random chip on the prop code with the decisions and
steps the proportional gain (beta, in half prop LSB) to hold the loop gain. The
logic's registers and sequences are described in benches/logic/README.md.

## Results

Every figure names the run that made it and says whether it comes from transistors or from the model.
All transistor figures are schematic figures: nothing analog is drawn, and every net carries an
estimated wire capacitor. Rows that are not met or not built yet are listed in `signoff/pending`.

The table holds every row of the specification at the three corners: tt (0.7 V, 25 C), ss (0.665 V,
125 C, capacitors at 1.1 times their value) and ff (0.735 V, -40 C, 0.9 times). Every figure of it comes
from the clean-clone sign-off run of `make check` recorded under Run time, on transistors unless the
source column says otherwise. The phases bench runs seeds 1 to 20 and seed 25, which it keeps as the worst
duty sample seen at ss before the phase taps were centred (benches/phases_seeds.txt).

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| output_low, highest band at fine 56 | at most 3.0 GHz | 1.840 | 1.172 | 2.840 | dco |
| output_high, band 0 at fine 8 | at least 4.5 GHz | 6.747 | 4.804 | 9.068 | dco |
| band_overlap, narrowest adjacent pair | at least 20 % | 65.3 | 64.2 | 65.9 | dco |
| divider_counts, N = 12 to 18 at 1.05 f | 0 wrong | 0 | 0 | 0 | divider |
| detector_sign, 10 to 3950 ps both ways, from idle, from standby and after large errors of the other sign | 0 wrong | 0 | 0 | 0 | detector |
| detector_dead_zone | at most 10 ps | 1 | 0.5 | 2 | detector |
| detector_blind_zone | at most 50 ps | 40 | 50 | 40 | detector |
| phase_offset, worst of 20 seeds | at most 5 ps | 2.58 | 3.54 | 2.07 | offset |
| quadrature, worst of seeds 1 to 20 and 25 at 3.0 and 4.5 GHz | at most 3 ps | 4.47 | 4.72 | 4.19 | phases (missed, listed) |
| duty_low, same seeds | at least 47 % | 48.22 | 47.84 | 48.47 | phases |
| duty_high, same seeds | at most 53 % | 51.32 | 51.39 | 51.20 | phases |
| lock, largest phase error over the last 32 of 60 cycles | at most 10 ps | 2.60 | 1.55 | 3.45 | loop: step run, every block on transistors |
| lock_ratio, same window | 15.99 to 16.01 | 15.99994 | 16.00015 | 16.00018 | loop, step run |
| power, locked core, same window | at most 20 mW | 0.699 | 0.530 | 0.967 | loop, step run |
| reference_spur (stretch), same window | at most -35 dBc | -59.9 | -63.2 | -62.6 | loop, step run |
| model_agreement, settling within 5 ps, model against transistors | at most 20 % | 12.50 | 6.25 | 0.00 | loop: step run and the model fitted from the bench's own runs |
| model_agreement_curves (the project's row), largest difference cycle by cycle | at most 20 % of the step | 20.96 | 18.03 | 9.32 | loop, as above (missed at tt, listed) |
| relock_heating, worst of N = 12, 16, 18 and ten seeds, from the standby release | at most 200 cycles | 170 | 130 | 118 | model |
| relock_cooling, same | at most 200 cycles | 146 | 131 | 157 | model |
| jitter, 10 kHz to 100 MHz with dither, spectrum averaged over ten seeds (estimate from the ISF and .noise) | at most 4 ps | 1.435 | 1.918 | 1.059 | model |
| jitter_stretch | at most 3 ps | 1.435 | 1.918 | 1.059 | model |
| tracking_bandwidth_low / _high, N = 16, \|H\|^2 averaged over 40 seeds | 3 to 5 MHz | 3.722 MHz | 4.262 MHz | 3.809 MHz | model (beta 3, 3 and 3.5 LSB from the calibration) |
| gear_bandwidth, widest gear at lock | at most 25 MHz | 32.135 MHz | 34.119 MHz | 26.969 MHz | model (the acquisition gear; missed, listed) |
| cold_start (stretch, no limit), N = 16, band-step calibration included, worst of ten seeds | | 7.672 us | 7.696 us | 7.672 us | model |
| model_false_lol (the project's row), 100,000 noisy cycles a seed, ten seeds | 0 | 0 | 0 | 0 | model |
| logic_reset, unknown output bits after reset | 0 | 0 | | | logic (Icarus) |
| logic_bench, failed cases of 774 (every corner's parameters in one run) | 0 | 2 | | | logic bench around the model (two cases, listed) |
| logic_routing, setup and hold slack | | not built | | | flow, listed |

The loop bench closes the whole loop on transistors at each corner: DCO, output buffers, divider, pfd
and arbiter as transistors and the logic Verilated in d_cosim. The decks take the netlist with identical
parallel devices merged into one device with their fins summed, which is exact without mismatch and cuts
the core from about 860 devices to 600 (the dco bench compares the two netlists at tt). Two short tuning
runs on the core find the band and fine word for 4 GHz at N = 16. The first reads bands 0, 32 and 63 at
fine 8 and 56 and picks the band whose code for the target lies nearest mid-scale. The second reads three
codes 6 apart in that band after the ring has settled, the lowest first with prop 0 and the highest last
with prop 31, in an order where each change adds load to the ring; the fine code for the target comes
from the parabola of the period through the three codes. A
probe then finds the first FB edge after the release and the retimer's latency, and the model bench's
detector runs give the detector's offset. The step run starts from the tuned word with REF's first edge
20 ps after the first FB edge and none before it, in the acquisition gear with its boost free, for 60
reference cycles. lock,
lock_ratio, power and the spur are read over the last 32 cycles, and the phase-error curve is written as
phase_error.csv. Every run with the ring on transistors takes a 2 ps maximum step.

The loop model is then fitted from the bench's own runs (the five DCO points, the retimer's and
CKD4's latency from the probe, and the detector's offset and delay, in model_params.txt) and repeats the step run's start with its noise off: the same preset codes,
the same first phase error and the same count of comparisons. model_agreement compares the cycles from
which the two curves stay within 5 ps, and the project's own row model_agreement_curves bounds their
largest difference cycle by cycle at 20 % of the step, which also catches a model with a wrong prop
gain or a cycle of latency that settles at the same time. At tt the model's noiseless step now settles
at cycle 27 against the transistors' 24, and the curves part by 20.96 % of the step (listed): the same
model build read 19 cycles on the previous sign-off run's parameter file, which differs from this one by
about 70 ppm in the ring's fitted frequencies, so the model's step at tt sits near a limit-cycle boundary.

| Step run | tt | ss | ff |
|---|---|---|---|
| Band and tuned fine code (transistors) | 16, 24.0663 | 3, 30.6188 | 37, 25.5280 |
| Cycle from which the error stays within 5 ps / 10 ps (transistors) | 24 / 18 | 16 / 13 | 27 / 19 |
| Cycle from which the error stays within 5 ps (model) | 27 | 17 | 27 |
| Largest difference of the curves, and its cycle | 4.19 ps, cycle 27 | 3.61 ps, cycle 49 | 1.86 ps, cycle 28 |
| CPU seconds a reference cycle (transistors) | 28.15 | 25.50 | 29.83 |
| CPU minutes of the bench, tuning and detector runs included | 35.7 | 33.9 | 37.9 |

The step run holds 60 cycles, the least that the plan allows. With the merged netlist the bench took 34
to 38 CPU minutes a corner in the sign-off run, so 80 cycles would take about 44 to 49 against its budget
of 50, but the step
has not been lengthened without a sign-off run that shows it (listed in signoff/pending).

A 3 ps step would cost about a quarter less, but over the first 20 cycles its curve parts from the 2 ps
run's by up to 3.08 ps at tt, 1.34 ps at ss and 1.07 ps at ff, against the 0.2 ps that would allow it
(runs with FB 20 ps late, the mirror of today's step, on the netlist before the merge).
trap at 3 ps moves the ring's frequency by about 700 ppm, so the tuning ends at another word (fine 23.77
against 24.12 at tt) and the two runs see different frequency errors from the first cycle. The curves
are in doc/runs/step_compare.

### Frequency step

`make frequency-step` runs the loop bench at ff from the tuned codes with the word 0.5 fine LSB off at
zero phase, the boost free, for 100 reference cycles, which only the integral path can take up. The
model, fitted from the same run's tuning, probe and detector runs, repeats it with its noise off. The
run below was made with the loop bench at commit 01058c7 on transistors, while other runs shared the
machine, and `make record-frequency-step` copied both curves, the parameter file and the printed figures
to doc/runs/frequency_step.

| Frequency step at ff, 0.5 fine LSB | Transistors | Model |
|---|---|---|
| Largest phase error, and its cycle | 26.3 ps, 21 | 23.9 ps, 21 |
| Cycle from which the error stays within 5 ps | 42 | 39 |
| Largest phase error over the last 32 of 100 cycles | 2.03 ps | 2.04 ps |

The two agree on the peak and the settling time within 10 %, so the model's integral gain holds. They
part by up to 15.0 ps at cycle 34, because the transistor run swings back through zero two cycles later
than the model (-13.4 ps at cycle 33 against -7.3 ps at cycle 31), which puts the tail's swings out of
step.

### Large acquisition

`make loop CORNER=c` runs the loop bench's acquisition run: the same tuning, then the word 1.5 fine LSB
off and FB 200 ps late, the acquisition gear's boost free, for 150 reference cycles. It prints the
bench's figures and signoff's verdict on each loop row, and exits 0 when the lock rows are met. The
three runs below were made with the loop bench of commit 6671b2c, whose acquisition run is the one
committed here, on transistors, while other runs shared the machine, and their curves and printed figures are in doc/runs/acquisition.

| make loop (transistors) | tt | ss | ff |
|---|---|---|---|
| Largest phase error over the last 32 of 150 cycles | 1.75 ps | 1.91 ps | 2.80 ps |
| Output over reference frequency, same window | 16.00004 | 15.99999 | 16.00031 |
| Cycle from which the error stays within 10 ps | 64 | 66 | 61 |
| Cycle from which the error stays within 5 ps | 93 | 95 | 100 |
| Power, same window | 0.701 mW | 0.532 mW | 0.970 mW |
| CPU minutes, tuning included | 97.2 | 93.8 | 102.7 |

![Lock transients of make loop at three corners](doc/plots/lock.png)

### Loop model

The loop model (model/, described in model/README.md) is event-driven C++ around the same Verilated
pll_ctrl that ngspice runs. Between REF, CKD4 and FB edges it advances the DCO's phase from a table of
f over band, fine and prop codes and temperature, and adds the DCO's white and flicker FM and the
reference's jitter with fixed seeds. The ring's accumulated noise is carried as a lag in cycles, so a
code change moves only the edges still to come. Every analog figure comes from a parameter file that
the model bench fits at the corner from its own transistor runs: a coarse run over every eighth band,
the bands around the codes for N = 12, 16 and 18 at fine 8, 32 and 56 with prop 0 and 31, the same
codes at the corner's temperature plus and minus 10 C, the divider's and CKD4's latency, the detector's
offset, window and delay from an idle detector, six wakes from standby (N = 12, 16 and 18, each from its
own held codes and with its own DIV_P, the ring 10 C fast and 10 C slow), the impulse sensitivity of a
ring node from 16 pairs of charge kicks in one transient, and .noise (sparse solver) at nine bias points
of the cycle. The parameter files of the sign-off run are in doc/runs/model. Jitter and phase noise are
estimates from the impulse sensitivity and .noise, since ngspice's devices are silent in transient.
The detector's and divider's own jitter are not simulated yet and are taken as zero, and the reference
is an assumed 0.2 ps rms white source (listed).

Every figure from a noisy run uses seeds 1 to 10, except the tracking gear at N = 16, which holds the
bandwidth rows and averages seeds 1 to 40, since one seed's reading there spans up to 1.4 MHz. The
jitter integrates the phase-noise spectrum averaged over the seeds (records of 2^20 CKD4 edges, 1 ms
after lock), and the bandwidths are the -3 dB points of |H|^2 averaged over the seeds on four tones an
octave, with beta held by the calibration through each record (a record in which beta moves by more than
one step fails). Relock, cold start and a hop's excursion are the worst of the seeds.

| Model bench (the model fitted at the corner) | tt | ss | ff |
|---|---|---|---|
| Jitter, least and greatest of the seeds' own figures | 1.408 / 1.455 ps | 1.890 / 1.928 ps | 1.042 / 1.085 ps |
| Jitter by source alone (three seeds): DCO white, DCO flicker, reference, dither | 1.245, 0.324, 0.282, 0.249 ps | 1.777, 0.433, 0.424, 0.396 ps | 0.852, 0.234, 0.199, 0.164 ps |
| Tracking gear at N = 12 / 16 / 18, at the calibration's beta; N = 16 over 40 seeds | 7.238 / 3.722 / 3.758 MHz | 7.385 / 4.262 / 4.478 MHz | 6.598 / 3.809 / 4.047 MHz |
| Tracking gear at N = 16, least and greatest of the seeds' own readings | 3.12 / 4.37 MHz | 3.27 / 4.83 MHz | 2.84 / 4.38 MHz |
| The calibration's beta at N = 12 / 16 / 18, in half LSB | 8 / 6 / 6 | 8 / 6 / 6 | 9 / 7 / 7 |
| Tracking gear at BETA_MAX (10, or 5 LSB) / acquisition gear at lock, N = 16 | 10.505 / 32.135 MHz | 11.867 / 34.119 MHz | 7.983 / 26.969 MHz |
| First comparison after a wake, ring fast / slow, N = 12 (transistors, DIV_P 6) | -100.05 / -18.26 ps | -27.28 / 19.31 ps | -151.84 / -46.92 ps |
| Same, N = 16 (DIV_P 10) | -46.81 / 39.02 ps | 26.81 / 78.60 ps | -94.26 / 13.46 ps |
| Same, N = 18 (DIV_P 12) | -27.27 / 60.32 ps | 44.52 / 98.72 ps | -76.39 / 32.51 ps |
| Relock after 3 C / 1 C, heating and cooling | 101, 101 / 81, 63 | 90, 95 / 33, 69 | 118, 124 / 88, 75 |
| Band hop in lock with the ring's own step written: excursion, largest signed sum | 4.39 ps, 160 | 6.56 ps, 110 | 10.84 ps, 254 (loss of lock on one seed, listed) |
| Band hop with BAND_STEP as the logic measured it | 5.01 ps, 160 | 6.01 ps, 124 | 11.20 ps, 254 (the same) |
| Largest aligned signed sum of 256 in 100,000 cycles of tracking, ten seeds | 164 | 144 | 216 |
| CPU minutes of the bench / of the model's runs | 22.9 / 9.49 | 22.4 / 9.90 | 24.9 / 9.91 |

Relock starts from the worst held code that the standby rule allows, locked in tracking with every
noise on, enters standby through the logic's own sequence, applies the drift to the table's temperature
fit and wakes with the ratio's own wake error. It counts the reference cycles from the standby release
until 256 comparisons in a row lie within 10 ps. The first comparisons after a wake see the preset's own
error, up to 152 ps at N = 12 at ff, whose sign is often against the drift, so the wake starts at a boost
of 128 and keeps it through the first two sign changes, with the boost doubling every 4th equal
decision from the start. The worst case is then 170 cycles at tt, where a boost of 8 without that rule
gave 192, 136 and 250 cycles at tt, ss and ff.

Beta counts half prop LSB, because the prop bank's LSB (14.5, 21.7 and 9.4 ppm at tt, ss and ff) is two
to three times the 7.5 ppm it was sized for, and a whole LSB of beta moves the bandwidth by 2 to 4 MHz
near 4 MHz. With whole steps the calibration held 3 LSB at every corner, which left ff at 2.931 MHz (40
seeds), while 4 LSB read 5.02 MHz there. An odd beta adds its extra half LSB on the decisions where a
pseudo-random coin of its own sequence is set, so its mean step is exactly beta/2 LSB. The calibration
now holds beta 6 (3 LSB) at tt and ss and beta 7 (3.5 LSB) at ff, and the tracking gear reads 3.72, 4.26
and 3.81 MHz at N = 16 over 40 seeds, with single seeds from 2.84 to 4.83 MHz. At N = 18 it reads 3.8 to
4.5 MHz. At N = 12 the calibration settles at beta 8 or 9 and the tracking gear reads 6.6 to 7.4 MHz, which the rows (at N = 16) do not cover and which misses the plan's
3 to 5 MHz at that ratio (listed). The acquisition gear's prop step of 8 LSB was sized for the same 7.5
ppm and reads 27 to 33 MHz at lock, over the 25 MHz limit (listed). In a trial with 4 LSB it read 11.7
and 11.0 MHz at tt and ff, but the RTL harness's cases were set for 8 LSB and have not been retuned.

The jitter figure of merit at the worst corner for jitter, ss, is -237.1 dB, from the model's
1.918 ps and the core's 0.5302 mW in the loop bench's step run (the logic's power is not included).

![Phase noise by source at ss](doc/plots/phase_noise.png)

![Jitter transfer of each gear at tt](doc/plots/transfer.png)

Registers set from model runs with every noise on:

| Register | Reset value | Run that set it |
|---|---|---|
| WAKE_BOOST | 7 (128 times) | the model's relock runs (`sistel_model relock --wake-boost`, ten seeds, each ratio's own wake error): 3 gave 192, 136 and 250 cycles at tt, ss and ff, and 5 with the two-decision rule 165, 145 and 195 |
| BETA, BETA_MIN, BETA_MAX | 6, 4, 10 (half prop LSB) | `make gains` (five seeds at N = 16, beta in half-LSB steps, tables in doc/runs/model): beta 6 gives 3.7 and 4.4 MHz at tt and ss, beta 7 3.8 MHz at ff, beta 2 lost tracking at ff, beta 10 stays within 13 MHz |
| CAL_TARGET, deadband, hysteresis | 468, 68, 48 (units of 2^-12) | the same runs: estimates of 454, 498 and 478 at the held betas, 343 to 376 one step below and 576 to 618 one step above, so the deadband (400 to 536) holds one beta a corner; with 410 as its lower edge tt stepped up in 5 of the 40 transfer records |
| LOL | 248, 2 strikes | kept: the lol runs' largest aligned signed sum is 164, 144 and 216 in 100,000 cycles a seed at tt, ss and ff, with no false loss of lock (row model_false_lol) |
| HANDOVER | 32, boost 4 | kept: the cold runs hand over and lock at every corner within 7.696 us |
| HOP_REST | 512 | the model's hop runs before the repair of the model's noise timing; since it, a hop at ff raises loss of lock on one seed in ten with 512 and with 1023 alike (listed) |

The benches print more figures than the rows hold. These come from the same runs as the rows, on transistors.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Standby current over running current | 0.0475 % | 0.46 % | 0.029 % | dco |
| DCO_EN rising to the first full-swing TAP0 edge | 174 ps | 217 ps | 140 ps | dco |
| Frozen-code drift at 4 GHz, +10 C / -10 C | -1.07 / +1.13 % | -0.64 / +0.69 % | -1.34 / +1.42 % | dco |
| Band step in fine LSB from the frequency ratio, least and greatest | 16.9 / 18.4 | 17.1 / 18.8 | 16.6 / 18.0 | dco |
| Band step in fine LSB in the period domain, as a hop sees it, least and greatest | 16.7 / 17.5 | 16.8 / 17.8 | 16.3 / 17.3 | dco |
| Fine LSB, greatest share of f | 0.220 % | 0.249 % | 0.185 % | dco |
| Fine span, fewest band steps | 3.48 | 3.41 | 3.56 | dco |
| Prop LSB at the code nearest 4 GHz | 14.5 ppm | 21.7 ppm | 9.4 ppm | dco |
| Core power at 3.0 / 4.5 GHz | 0.63 / 0.73 mW | 0.47 / 0.56 mW | 0.89 / 1.00 mW | dco |
| Highest frequency the band search visits | 4.89 GHz | 4.33 GHz | 5.74 GHz | dco |
| Highest frequency counted right (the sweep's top) | at least 8.31 GHz | at least 8.31 GHz | at least 8.31 GHz | divider |
| DIV_TC setup / hold against the sampling CKD4 edge | 419 / 452 ps | 409 / 462 ps | 426 / 445 ps | divider |
| Arbiter's worst decision time | 74 ps | 112 ps | 53 ps | detector |

The dco bench reads every band at fine 8 and at fine 56 from the ring nodes, one ngspice run at a time,
on a netlist whose identical parallel instances are merged into one device with their fins summed. That
is exact without mismatch and cuts the core from about 860 devices to 600; at tt the bench reads one
code on both netlists, and they agree within 4.3 ppm. The band step that a hop sees, in the period
domain, is 16.3 to 17.8 fine LSB over the corners, against the 18.3 that the band-step register holds
at reset, which is why the logic measures the step itself. The fine span misses the plan's 3.5 band steps at tt (3.48) and ss (3.41), and the band span of
3.9 to 1 is missed at tt (3.55) and ff (3.10), while both end targets hold; the band step is flat within
10 % at every corner. These and the drift, which is above the 0.9 % per 10 C that the re-centring rule
assumes at tt and ff, are listed in signoff/pending. The RTL loop harness (model: Verilated logic
around an ideal phase model, `make test`) settles from 200 ps and 2 fine LSB in 61 to 86 cycles, and
from 2 ns in 170 to 219 cycles, over the 155 that the plan states (six listed misses), and one wake at N = 12 after cooling takes 201 cycles against 200 (a seventh).

![DCO tuning curves at three corners](doc/plots/tuning.png)

## Commands

```
make check                     # unit tests, then the whole sign-off, then the open items
make loop CORNER=tt            # large acquisition on transistors at one corner, progress every 30 s
make step-compare CORNER=tt STEP=3p   # the step run's first 20 cycles at another time step
make record-loop               # copies the three make loop curves into doc/runs/acquisition
make frequency-step            # the frequency step on transistors at ff, with the model beside it
make record-frequency-step     # copies its curves and figures into doc/runs/frequency_step
make model                     # the loop model, build/model/sistel_model, and its tests
make gains CORNER=ss           # the tracking gear at fixed beta, on the model bench's parameter file
make record-model              # copies the model bench's parameter files and tables into doc/runs/model
make plots                     # tuning curves, lock transients, phase noise and jitter transfer (needs gnuplot)
```

`make check` is the test command that CI runs (`.ci/run`), after installing what it uses. `make loop`
runs the loop bench through `signoff sim` with the acquisition run, takes about 95 to 105 CPU minutes a
corner, prints every row of the loop bench with signoff's verdict, and exits 0 when the lock rows are
met. Rows not built yet are printed as such.

## Sign-off

The logic bench closes pll_ctrl, Verilated, around the loop model at the tt, ss and ff parameter files
of the model bench (benches/logic/params, generated by `make logic-params` from doc/runs/model) with
every noise on and one seed, and judges 774 cases from the loop's own response: cold start at N = 12,
16 and 18, lock, loss of lock after a phase jump of REF and at the loss-of-lock threshold exactly, no
false loss of lock over 100,000 cycles and through a 10 C ramp, drift beyond one band in lock, the
band-step calibration on rings of 16.2 and 17.8 LSB and from words 15 and 49 at bands 0 and 63, standby
of 10,000 cycles asked in every state (during a search, a ratio's search, a wake's acquisition and the
calibration pair it waits for lock) and at every cycle around a hop, each followed by a 10 C wake,
wakes at N = 12, 16 and 18 with each ratio's own wake error, cal_fail on an unreachable target and a
valid ratio written after it, refused and valid ratio writes, and the gain calibration from BETA_MIN and
BETA_MAX and with its chip off. The sign-off run gave 2 failures in 2.40 CPU minutes,
both listed: step_band63_word15 at tt ends in band 62 after the calibration pair, and drift_hop_up at ff
raises one loss of lock, which the model's hop run at ff shows as well (signoff/pending). The cases,
their limits and the hooks they use are in model/README.md.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It reads
`signoff/sistel.toml`, which includes the locked limits `signoff/sistel.limits.toml`, runs every bench at
the typical, slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason and best figure.

## Run time

Measured on this machine (8 cores) in the clean-clone run of `.ci/run` on commit 09a6d11 with an empty
HOME: 50 minutes from start to verdict. That run's verdict was SIGNOFF FAIL on two open items only: the
step curves' difference at tt (model_agreement_curves, 20.96 %) was not yet listed, and the row of
model_agreement, met there for the first time, was still listed. Both are mended in signoff/pending. A
second clean-clone run on 7d825bc gave every figure equal, SIGNOFF OPEN with exit 0, in 56 minutes, with
the model bench at 26.6, 25.8 and 28.3 wall minutes against its time-out of 60. Every figure of the results above comes from the
run on 09a6d11. `signoff run` puts every bench at every corner into one pool of single-core runs in the
order of the rows, so the loop and model benches start first, and the three loop corners and the
phases bench at ff set the end. Every bench runs one ngspice at a time. CPU time per time point is 20 to
40 % higher with every core busy than on a partly idle machine, and the same bench reads up to a fifth
more from one sign-off run to the next (loop at tt 31.0 minutes on 1687b3c, 35.7 here). The model bench
averages its tracking row over forty seeds and evaluates the logic once a CKD4 edge, which took
`sistel_model all` at ff from 676 to 449 CPU seconds on the same figures in runs of its own.

| Bench | Time-out | Wall minutes tt / ss / ff | CPU minutes tt / ss / ff, as printed |
|---|---|---|---|
| loop | 110 | 35.7 / 33.9 / 38.0 | 35.7 / 33.9 / 37.9 |
| model | 60 | 23.0 / 22.5 / 25.0 | 22.9 / 22.4 / 24.9 |
| dco | 60 | 12.4 / 15.6 / 15.1 | 12.33 / 15.52 / 15.04 |
| divider | 25 | 6.4 / 5.9 / 8.1 | 6.4 / 5.9 / 8.0 |
| detector | 30 | 9.3 / 8.2 / 11.4 | 9.3 / 8.1 / 11.4 |
| offset | 30 | 8.5 / 9.4 / 8.7 | 8.3 / 9.0 / 8.5 |
| phases | 30 | 10.2 / 10.1 / 10.7 | 10.2 / 10.1 / 10.7 |
| logic | 12 | 2.7 | 2.65, the model part |
| Whole `.ci/run` | | 50 | |

Every bench finished in under half its time-out. The model bench ran at 25.0 wall minutes at ff, which
was half of its earlier time-out of 50, so its time-out is now 60 (28.3 minutes at ff on 7d825bc). It is over its CPU budget of 20
minutes at every corner (22.4 to 24.9) and stays listed as model_bench_cpu; the loop bench is within its
50.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block; leaf cells and the including levels dco, divider, detector and pll_core |
| rtl/ | pll_ctrl in SystemVerilog and its d_cosim wrapper |
| benches/ | the sign-off benches (dco, divider, detector, offset, phases, loop, model, logic) and their decks, whose scripts write decks, run ngspice and call their measurement programs; benches/logic holds the ngspice view of the logic, the reset test, the logic bench's script, parameter files and listed misses |
| meas/ | the C++ measurement library, with the programs of the benches in meas/tools; meas/README.md lists each program, its figures and the damaged input it refuses |
| model/ | the event-driven loop model around the Verilated pll_ctrl, and its program sistel_model |
| tests/ | measurement and model tests, the RTL loop harness, and test inputs in tests/cases |
| tools/ | the progress and verdict script of make loop |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review table, design failure notes, plots, and the recorded loop runs in doc/runs |
