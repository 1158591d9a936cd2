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

At reset the sequencer runs a binary band search on prescaler counts, closes the loop in the
acquisition gear and hands over to the tracking gear once the decisions balance. In standby the ring's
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
| lock, largest phase error over the last 32 of 60 cycles | at most 10 ps | 2.09 | 3.70 | 7.63 | loop: step run, every block on transistors |
| lock_ratio, same window | 15.99 to 16.01 | 15.99975 | 15.99988 | 16.00098 | loop, step run |
| power, locked core, same window | at most 20 mW | 0.701 | 0.532 | 0.970 | loop, step run |
| reference_spur (stretch), same window | at most -35 dBc | -65.9 | -77.0 | -59.9 | loop, step run |
| logic_reset, unknown output bits after reset | 0 | 0 | | | logic (Icarus) |
| relock, jitter, bandwidths, cold start, model agreement | | not built | | | model rows, listed in signoff/pending |
| logic_bench, logic_routing, setup and hold slack | | not built | | | logic bench and flow, listed |

The loop bench closes the whole loop on transistors at each corner: DCO, output buffers, divider, pfd
and arbiter as transistors and the logic Verilated in d_cosim. Two short tuning runs on the core find
the band and fine word for 4 GHz at N = 16. The first reads bands 0, 32 and 63 at fine 8 and 56 and picks
the band whose code for the target lies nearest mid-scale, and the second reads two codes 12 apart in
that band after the ring has settled. A probe then finds the first FB edge after the release, and the
step run starts from the tuned word with REF 20 ps behind it, in the acquisition gear with its boost
free, for 60 reference cycles. lock, lock_ratio, power and the spur are read over the last 32 cycles, and
the phase-error curve is written as phase_error.csv. Every run with the ring on transistors takes a
2 ps maximum step. The model's side of the step (model_agreement) comes with the model.

| Step run (transistors) | tt | ss | ff |
|---|---|---|---|
| Band and tuned fine code | 16, 24.11 | 3, 30.64 | 37, 25.59 |
| Cycle from which the error stays within 5 ps / 10 ps | 21 / 18 | 23 / 16 | 30 / 27 |
| CPU seconds a reference cycle | 41.1 | 39.4 | 42.8 |
| CPU minutes of the bench, tuning included | 48.4 | 48.4 | 50.6 |

The step run holds 60 cycles, the least that the plan allows, to keep the bench near its budget of 50
CPU minutes a corner with every core busy. At ff that leaves little room: the loop overshoots to 10.6 ps
at cycle 26 and is within 5 ps from cycle 30, so the window of the last 32 cycles (from cycle 28) still
holds the end of the overshoot and gives 7.63 ps. The bench also took 50.6 CPU minutes there, just over
its budget. Both are listed in signoff/pending; merging identical parallel devices, as the dco bench
does, would cut the core by about 30 % and allow 80 cycles.

A 3 ps step would cost about a quarter less, but over the first 20 cycles its curve parts from the 2 ps
run's by up to 3.08 ps at tt, 1.34 ps at ss and 1.07 ps at ff, against the 0.2 ps that would allow it
(runs with FB 20 ps late, the mirror of today's step).
trap at 3 ps moves the ring's frequency by about 700 ppm, so the tuning ends at another word (fine 23.77
against 24.12 at tt) and the two runs see different frequency errors from the first cycle. The curves
are in doc/runs/step_compare.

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
today. The fine span misses the plan's 3.5 band steps at tt (3.48) and ss (3.41), and the band span of
3.9 to 1 is missed at tt (3.55) and ff (3.10), while both end targets hold; the band step is flat within
10 % at every corner. These and the drift, which is above the 0.9 % per 10 C that the re-centring rule
assumes at tt and ff, are listed in signoff/pending. The RTL loop harness (model: Verilated logic
around an ideal phase model, `make test`) settles from 200 ps and 2 fine LSB in 61 to 86 cycles, and
from 2 ns in 170 to 219 cycles, over the 155 that the plan states (six listed misses).

![DCO tuning curves at three corners](doc/plots/tuning.png)

## Commands

```
make check                     # unit tests, then the whole sign-off, then the open items
make loop CORNER=tt            # large acquisition on transistors at one corner, progress every 30 s
make step-compare CORNER=tt STEP=3p   # the step run's first 20 cycles at another time step
make record-loop               # copies the three make loop curves into doc/runs/acquisition
make plots                     # tuning curves and lock transients (needs gnuplot)
```

`make check` is the test command that CI runs (`.ci/run`), after installing what it uses. `make loop`
runs the loop bench through `signoff sim` with the acquisition run, takes about 95 to 105 CPU minutes a
corner, prints every row of the loop bench with signoff's verdict, and exits 0 when the lock rows are
met. Rows not built yet are printed as such.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It reads
`signoff/sistel.toml`, which includes the locked limits `signoff/sistel.limits.toml`, runs every bench at
the typical, slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason and best figure.

## Run time

Measured on this machine (8 cores) in the clean-clone run of `.ci/run` that gave the results above, on
commit 2261614 with an empty HOME: 52.4 minutes from start to verdict, SIGNOFF OPEN with exit 0.
`signoff run` puts every bench at every corner into one pool of single-core runs in the order of the
rows, so the three loop corners start first and set the end, while the other benches share the
remaining five cores. Every bench runs one ngspice at a time. CPU time per time point is 20 to 40 %
higher with every core busy than on a partly idle machine.

| Bench | Time-out | Wall minutes tt / ss / ff | CPU minutes tt / ss / ff, as printed |
|---|---|---|---|
| loop | 110 | 48.4 / 48.4 / 50.6 | 48.4 / 48.4 / 50.6 |
| dco | 60 | 15.2 / 17.0 / 17.1 | 14.1 / 16.0 / 15.9 |
| divider | 25 | 7.4 / 7.0 / 9.6 | 7.3 / 7.0 / 9.6 |
| detector | 30 | 6.9 / 6.1 / 9.6 | 6.9 / 6.1 / 9.5 |
| offset | 30 | 9.8 / 9.8 / 9.6 | 9.4 / 9.3 / 9.1 |
| phases | 30 | 10.5 / 9.1 / 9.5 | 8.9 / 8.5 / 9.4 |
| logic | 5 | under 1 | |
| Whole `.ci/run` | | 52.4 | |

The dco bench's 16.0 and 15.9 CPU minutes at ss and ff, the divider's 9.6 at ff and the offset bench's
9.1 to 9.4 are over the plan's budgets of 15, 8 and 8, and are listed in signoff/pending. The commits
after 2261614 change the measurement library's internals and tests (checked by `make test` and by
rereading one loop run's tables and the tt dco run's table and readings with the new programs, which
gave the same figures), the documents and
the pending list; the whole `.ci/run` was not repeated on them.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block; leaf cells and the including levels dco, divider, detector and pll_core |
| rtl/ | pll_ctrl in SystemVerilog and its d_cosim wrapper |
| benches/ | the sign-off benches (dco, divider, detector, offset, phases, loop) and their decks; benches/logic holds the ngspice view of the logic and the reset test |
| meas/ | the C++ measurement library, with one program a bench in meas/tools |
| tests/ | measurement tests, the RTL loop harness, and test inputs in tests/cases |
| tools/ | the progress and verdict script of make loop |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review table, design failure notes, plots, and the recorded loop runs in doc/runs |
