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
is held in reset. On wake, DCO_EN and the divider reset release on one REF edge, the divider's preset
DIV_P sets its first count in whole DCO periods, and PFD_RST releases before the first comparison. The
logic's registers and sequences are described in benches/logic/README.md.

## Results

Every figure names the run that made it and says whether it comes from transistors or from the model.
All transistor figures are schematic figures: nothing analog is drawn, and every net carries an
estimated wire capacitor. Rows that are not met or not built yet are listed in `signoff/pending`.

The table holds every row of the specification at the three corners: tt (0.7 V, 25 C), ss (0.665 V,
125 C, capacitors at 1.1 times their value) and ff (0.735 V, -40 C, 0.9 times). Every figure of it comes
from the clean-clone sign-off run of `make check` recorded under Run time, on transistors unless the
source column says otherwise.

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| output_low, highest band at fine 56 | at most 3.0 GHz | 1.840 | 1.172 | 2.840 | dco |
| output_high, band 0 at fine 8 | at least 4.5 GHz | 6.748 | 4.805 | 9.070 | dco |
| band_overlap, narrowest adjacent pair | at least 20 % | 65.3 | 64.2 | 65.9 | dco |
| divider_counts, N = 12 to 18 at 1.05 f | 0 wrong | 0 | 0 | 0 | divider |
| detector_sign, 10 to 3950 ps both ways, from idle and from standby | 0 wrong | 0 | 0 | 0 | detector |
| detector_dead_zone | at most 10 ps | 2 | 0.5 | 2 | detector |
| detector_blind_zone | at most 50 ps | 25 | 25 | 10 | detector |
| phase_offset, worst of 20 seeds | at most 5 ps | 3.12 | 3.36 | 2.56 | offset |
| quadrature, worst of 20 seeds at 3.0 and 4.5 GHz | at most 3 ps | 4.23 | 4.71 | 3.95 | phases (missed, listed) |
| duty_low, worst of 20 seeds | at least 47 % | 47.93 | 47.27 | 48.30 | phases |
| duty_high, worst of 20 seeds | at most 53 % | 50.40 | 50.17 | 50.50 | phases |
| lock, largest phase error over the last 32 of 60 cycles | at most 10 ps | 2.93 | 2.08 | 2.92 | loop: step run, every block on transistors |
| lock_ratio, same window | 15.99 to 16.01 | 16.00005 | 15.99984 | 16.00029 | loop, step run |
| power, locked core, same window | at most 20 mW | 0.701 | 0.532 | 0.970 | loop, step run |
| reference_spur (stretch), same window | at most -35 dBc | -73.2 | -64.9 | -76.5 | loop, step run |
| model_agreement, settling within 5 ps, model against transistors | at most 20 % | 20.83 | 6.25 | 3.85 | loop: step run and the model fitted from the bench's own runs (missed at tt, listed) |
| model_agreement_curves (the project's row), largest difference cycle by cycle | at most 20 % of the step | 19.28 | 12.41 | 9.33 | loop, as above |
| relock_heating, worst of N = 12, 16, 18 | at most 200 cycles | 200 | 97 | 243 | model (missed at ff, listed) |
| relock_cooling, same | at most 200 cycles | 207 | 111 | 261 | model (missed at tt and ff, listed) |
| jitter, 10 kHz to 100 MHz with dither (estimate from the ISF and .noise) | at most 4 ps | 1.480 | 2.882 | 1.514 | model |
| jitter_stretch | at most 3 ps | 1.480 | 2.882 | 1.514 | model |
| tracking_bandwidth_low / _high, N = 16 | 3 to 5 MHz | 1.648 MHz | 0.603 MHz | 1.421 MHz | model (the low bound is missed, listed) |
| gear_bandwidth, widest gear at lock | at most 25 MHz | 12.929 MHz | 6.889 MHz | 2.537 MHz | model (the acquisition gear) |
| cold_start (stretch, no limit), N = 16, band-step calibration included | | 7.672 us | 7.696 us | 7.672 us | model |
| model_false_lol (the project's row), 100,000 noisy cycles | 0 | 0 | 0 | 0 | model |
| logic_reset, unknown output bits after reset | 0 | 0 | | | logic (Icarus) |
| logic_bench, failed cases of 750 (every corner's parameters in one run) | 0 | 6 | | | logic bench around the model (the gain calibration cases, listed) |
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
detector runs give the detector's offset. The step run starts from the tuned word with REF 20 ps behind
the first FB edge, in the acquisition gear with its boost free, for 60 reference cycles. lock,
lock_ratio, power and the spur are read over the last 32 cycles, and the phase-error curve is written as
phase_error.csv. Every run with the ring on transistors takes a 2 ps maximum step.

The loop model is then fitted from the bench's own runs (the five DCO points, the latency and the
offset, in model_params.txt) and repeats the step run's start with its noise off: the same preset codes,
the same first phase error and the same count of comparisons. model_agreement compares the cycles from
which the two curves stay within 5 ps, and the project's own row model_agreement_curves bounds their
largest difference cycle by cycle at 20 % of the step, which also catches a model with a wrong prop
gain or a cycle of latency that settles at the same time.

| Step run | tt | ss | ff |
|---|---|---|---|
| Band and tuned fine code (transistors) | 16, 24.1155 | 3, 30.6678 | 37, 25.5861 |
| Cycle from which the error stays within 5 ps / 10 ps (transistors) | 24 / 18 | 16 / 13 | 26 / 19 |
| Cycle from which the error stays within 5 ps (model) | 19 | 17 | 27 |
| Largest difference of the curves, and its cycle | 3.86 ps, cycle 21 | 2.48 ps, cycle 42 | 1.87 ps, cycle 44 |
| CPU seconds a reference cycle (transistors) | 22.69 | 21.42 | 23.45 |
| CPU minutes of the bench, tuning and detector runs included | 29.3 | 29.2 | 30.4 |

The step run holds 60 cycles, the least that the plan allows. With the merged netlist the bench took 29
to 31 CPU minutes a corner in the sign-off run, so 80 cycles would fit its budget of 50, but the step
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
reference's jitter with fixed seeds. Every analog figure comes from a parameter file that the model
bench fits at the corner from its own transistor runs: a coarse run over every eighth band, the bands
around the codes for N = 12, 16 and 18 at fine 8, 32 and 56 with prop 0 and 31, the same codes at the
corner's temperature plus and minus 10 C, the divider's and CKD4's latency, the detector's offset,
window and delay from an idle detector, a wake from standby with the ring 10 C fast and 10 C slow, the
impulse sensitivity of a ring node from 16 pairs of charge kicks in one transient, and .noise (sparse
solver) at nine bias points of the cycle. The parameter files of the sign-off run are in
doc/runs/model. Jitter and phase noise are estimates from the impulse sensitivity and .noise, since
ngspice's devices are silent in transient. The detector's and divider's own jitter are not simulated
yet and are taken as zero, and the reference is an assumed 0.2 ps rms white source (listed).

| Model bench (the model fitted at the corner) | tt | ss | ff |
|---|---|---|---|
| L(1 MHz) of the free ring at 4 GHz, white / flicker part (transistors, ISF and .noise) | -89.1 dBc/Hz (-90.3 / -95.2) | -86.4 dBc/Hz (-87.1 / -94.4) | -91.4 dBc/Hz (-93.2 / -96.2) |
| Jitter by source alone: DCO white, DCO flicker, reference, dither | 1.019, 1.030, 0.794, 0.263 ps | 1.507, 1.511, 0.286, 0.278 ps | 0.694, 1.343, 0.541, 0.063 ps |
| Acquisition / tracking gear bandwidth | 12.929 / 1.648 MHz | 6.889 / 0.603 MHz | 2.537 / 1.421 MHz |
| First comparison after a wake at N = 16, ring fast / slow (transistors, DIV_P 10) | -47.08 / 38.72 ps | 26.40 / 78.17 ps | -94.46 / 13.28 ps |
| Band hop in lock with the ring's own step written: excursion, largest signed sum | 9.08 ps, 116 | 19.85 ps, 140 | 5.98 ps, 166 |
| Band hop with BAND_STEP as the logic measured it | 9.40 ps, 118 | 22.01 ps, 152 | 3.84 ps, 162 |
| Largest signed sum of 256 in 100,000 cycles of tracking | 106 | 92 | 150 |
| CPU minutes of the bench | 12.7 | 11.9 | 13.5 |

Relock starts from the worst held code that the standby rule allows, locked in tracking with every
noise on, enters standby through the logic's own sequence, applies 10 C to the table's temperature fit
and wakes with the wake run's first phase error. It counts the cycles from the wake until 256
comparisons in a row lie within 10 ps, worst of N = 12, 16 and 18 and three seeds. It misses 200 cycles
at tt (207 after cooling) and at ff: the ring drifts most there (1.34 % per 10 C) and its prop LSB is smallest (9.4 ppm), so the
acquisition gear's fixed steps take longest to pull the frequency in, and the boost's overshoot of about
1.4 ns then takes over 150 cycles to unwind. Four boost rules were run and none meets ff (signoff/pending).

The tracking bandwidth misses its 3 MHz bound at every corner. With the gain calibration off, beta 4 to 8
gives about 3 to 4 MHz at tt and ff (`make gains`), but the calibration cannot hold beta there: its count
of equal decisions moves by only about 4 a window for each step of beta, while single windows spread by
over 100 in tracking, so beta walks between 2 and 9. The widest gear, acquisition at lock, stays far
below 25 MHz. A band hop in lock keeps the phase within 23 ps and the lock flag up, whether BAND_STEP
holds the ring's own step or the value that the logic's calibration hop measured. With the reset value
of 18.3 LSB the same hop threw the phase 2.3 to 3.8 ns and lost lock (the model bench on 22246e7, before
the logic measured its own step).

The jitter figure of merit at the worst corner for jitter, ss, is -233.5 dB, from the model's
2.882 ps and the core's 0.5318 mW in the loop bench's step run (the logic's power is not included).

![Phase noise by source at ss](doc/plots/phase_noise.png)

![Jitter transfer of each gear at tt](doc/plots/transfer.png)

Registers set from model runs with every noise on:

| Register | Reset value | Run that set it |
|---|---|---|
| WAKE_BOOST | 3 (8 times) | the loop model's relock runs at the fourth design review (wake error measured at N = 16, ten seeds): 129 to 167 cycles at tt, ss and ff, where a wake at boost 1 took 243 to 261 cycles at ff; not yet rerun with each ratio's own wake error |
| CAL_TARGET | 118 | `make gains` at tt, ss and ff (beta 1 to 15 with the calibration off) and the transfer runs with 216, 125 and 118 (signoff/pending) |
| LOL | 248, 2 strikes | kept: the lol runs' largest aligned signed sum is 106, 92, 150 in 100,000 cycles at tt, ss and ff, with no false loss of lock (row model_false_lol) |
| HANDOVER | 32, boost 4 | kept: the cold runs hand over and lock at every corner within 7.696 us |
| HOP_REST | 512 | the model's hop runs at tt, ss and ff: the slowest settling within 10 ps after a hop is 276 comparisons (ss, cooling), which the first two windows after the hop hold, and the signed sums peak at 166 against LOL's 248 |

The benches print more figures than the rows hold. These come from the same run, on transistors.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Standby current over running current | 0.047 % | 0.46 % | 0.028 % | dco |
| DCO_EN rising to the first full-swing TAP0 edge | 175 ps | 218 ps | 141 ps | dco |
| Frozen-code drift at 4 GHz, +10 C / -10 C | -1.07 / +1.13 % | -0.64 / +0.69 % | -1.34 / +1.42 % | dco |
| Band step in fine LSB from the frequency ratio, least and greatest | 16.9 / 18.4 | 17.1 / 18.8 | 16.6 / 18.0 | dco |
| Band step in fine LSB in the period domain, as a hop sees it, least and greatest | 16.7 / 17.5 | 16.8 / 17.8 | 16.3 / 17.3 | dco |
| Fine LSB, greatest share of f | 0.220 % | 0.249 % | 0.186 % | dco |
| Fine span, fewest band steps | 3.48 | 3.41 | 3.56 | dco |
| Prop LSB at the code nearest 4 GHz | 14.5 ppm | 21.7 ppm | 9.4 ppm | dco |
| Core power at 3.0 / 4.5 GHz | 0.63 / 0.73 mW | 0.47 / 0.56 mW | 0.89 / 1.01 mW | dco |
| Highest frequency the band search visits | 4.89 GHz | 4.33 GHz | 5.74 GHz | dco |
| Highest frequency counted right (the sweep's top) | at least 8.31 GHz | at least 8.31 GHz | at least 8.31 GHz | divider |
| DIV_TC setup / hold against the sampling CKD4 edge | 419 / 452 ps | 409 / 462 ps | 426 / 445 ps | divider |
| Arbiter's worst decision time | 69 ps | 107 ps | 50 ps | detector |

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
every noise on and one seed, and judges 750 cases from the loop's own response: cold start at N = 12,
16 and 18, lock, loss of lock after a phase jump of REF, no false loss of lock over 100,000 cycles and
through a 10 C ramp, drift beyond one band in lock, the band-step calibration on rings of 16.2 and 17.8
LSB and from words 15 and 49 at bands 0 and 63, standby of 10,000 cycles entered from every state and
at every cycle around a hop, wake early and late, cal_fail on an unreachable target, refused and
valid ratio writes, and the gain calibration from beta 1 and 8. The sign-off run gave 6 failures in
1.27 CPU minutes, all listed: the gain calibration cases at every corner. After a cold start the
decisions fall into balanced runs of two to four for about 80,000 cycles whatever beta, which the
calibration reads as a slow loop, so beta climbs to 15 before it comes back down. A decision reaches
the phase error only at the second comparison after it, because LATE is sampled about 2 ns after FB,
so the equal-pair count reads the loop's latency as well as its gain (signoff/pending). The cases, their
limits and the hooks they use are in model/README.md.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It reads
`signoff/sistel.toml`, which includes the locked limits `signoff/sistel.limits.toml`, runs every bench at
the typical, slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason and best figure.

## Run time

Measured on this machine (8 cores) in the clean-clone run of `.ci/run` that gave the results above, on
commit 20dad42 with an empty HOME: 34.1 minutes from start to verdict, SIGNOFF OPEN with exit 0 (every
item that failed is listed in signoff/pending). Its figures equal those of the run on e36b676 (28.9
minutes), which the model and loop tables above were first filled from; only the CPU times differ, with
the machine's load.
`signoff run` puts every bench at every corner into one pool of single-core runs in the order of the
rows, so the loop and model benches start first, and the three loop corners set the end. Every bench
runs one ngspice at a time. CPU time per time point is 20 to 40 % higher with every core busy than on a
partly idle machine.

| Bench | Time-out | Wall minutes tt / ss / ff | CPU minutes tt / ss / ff, as printed |
|---|---|---|---|
| loop | 110 | 29.4 / 29.3 / 30.4 | 29.3 / 29.2 / 30.4 |
| model | 40 | 13.1 / 12.3 / 13.9 | 12.7 / 11.9 / 13.5 |
| dco | 60 | 11.8 / 13.4 / 12.5 | 11.68 / 13.39 / 12.46 |
| divider | 25 | 5.7 / 5.6 / 7.3 | 5.7 / 5.6 / 7.3 |
| detector | 30 | 5.4 / 4.7 / 6.7 | 5.3 / 4.7 / 6.7 |
| offset | 30 | 6.4 / 6.2 / 5.8 | 6.2 / 6.0 / 5.6 |
| phases | 30 | 6.4 / 6.0 / 6.5 | 6.4 / 6.0 / 6.5 |
| logic | 5 | 1.3 | 1.27, the model part |
| Whole `.ci/run` | | 34.1 | |

Every bench is within the plan's CPU budget and finished in under half its time-out. The loop bench's
merged netlist cut its step run to 21 to 24 CPU s a reference cycle (41 to 43 before).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block; leaf cells and the including levels dco, divider, detector and pll_core |
| rtl/ | pll_ctrl in SystemVerilog and its d_cosim wrapper |
| benches/ | the sign-off benches (dco, divider, detector, offset, phases, loop, model, logic) and their decks; benches/logic holds the ngspice view of the logic, the reset test, the logic bench's script, parameter files and listed misses |
| meas/ | the C++ measurement library, with one program a bench in meas/tools |
| model/ | the event-driven loop model around the Verilated pll_ctrl, and its program sistel_model |
| tests/ | measurement and model tests, the RTL loop harness, and test inputs in tests/cases |
| tools/ | the progress and verdict script of make loop |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review table, design failure notes, plots, and the recorded loop runs in doc/runs |
