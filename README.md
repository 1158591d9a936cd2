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
| output_low, highest band at fine 56 | at most 3.0 GHz | 1.841 | 1.172 | 2.841 | dco |
| output_high, band 0 at fine 8 | at least 4.5 GHz | 6.748 | 4.805 | 9.070 | dco |
| band_overlap, narrowest adjacent pair | at least 20 % | 65.1 | 63.9 | 65.7 | dco |
| divider_counts, N = 12 to 18 at 1.05 f | 0 wrong | 0 | 0 | 0 | divider |
| detector_sign, 10 to 3950 ps both ways, from idle and from standby | 0 wrong | 0 | 0 | 0 | detector |
| detector_dead_zone | at most 10 ps | 2 | 0.5 | 2 | detector |
| detector_blind_zone | at most 50 ps | 25 | 25 | 10 | detector |
| phase_offset, worst of 20 seeds | at most 5 ps | 3.12 | 3.36 | 2.56 | offset |
| quadrature, worst of 20 seeds at 3.0 and 4.5 GHz | at most 3 ps | 4.23 | 4.71 | 3.95 | phases (missed, listed) |
| duty_low, worst of 20 seeds | at least 47 % | 47.93 | 47.27 | 48.30 | phases |
| duty_high, worst of 20 seeds | at most 53 % | 50.40 | 50.17 | 50.50 | phases |
| lock, largest phase error over the last 32 of 150 cycles | at most 10 ps | 4.54 | 2.80 | 3.19 | loop: settling run with the behavioural DCO and divider fitted at the corner, transistor detector, Verilated logic, accepted only with both transistor check runs right |
| lock_ratio, same window | 15.99 to 16.01 | 15.99936 | 15.99998 | 15.99971 | loop, as above |
| power, locked core | at most 20 mW | 0.701 | 0.532 | 0.970 | loop, check run started 5 ps late (every block on transistors) |
| reference_spur (stretch) | at most -35 dBc | -86.7 | -84.1 | -110.7 | loop, check run started 5 ps late |
| logic_reset, unknown output bits after reset | 0 | 0 | | | logic (Icarus) |
| relock, jitter, bandwidths, cold start, model agreement | | not built | | | model rows, listed in signoff/pending |
| logic_bench, logic_routing, setup and hold slack | | not built | | | logic bench and flow, listed |

The loop bench's stand-in pair holds only if its two check runs, ten reference cycles each with every
block on transistors, started 5 ps late and 5 ps early, count 16 DCO cycles between FB edges and move
the DCO's own period the right way after every decision. Each check run first holds the logic and the
divider in reset for 18 ns while the ring runs at the check code, so that the plates of the switched-off
bank capacitors settle, and REF runs at the DCO's own settled frequency over N at that code, read in a
tuning run. Each decision is judged over the whole FB cycle after it against the idle FB cycle before the
first comparison, so a reversed prop bank, swapped PROP bits or LATE stuck at 1 fails it. Every run with
the ring on transistors takes a 2 ps step (a 5 ps step scatters single ring periods by 0.8 ps, see
doc/failures.md).

| Check runs (transistors) | tt | ss | ff |
|---|---|---|---|
| Band and fine code of the check runs | 16, 24 | 3, 31 | 37, 26 |
| Wrong counts, wrong responses (decisions judged) | 0, 0 (17) | 0, 0 (15) | 0, 0 (18) |
| Smallest change of the DCO's period after a decision | 112 ppm | 165 ppm | 56 ppm |
| CPU seconds a reference cycle | 31.3 late, 30.4 early | 29.7, 28.4 | 31.0, 32.7 |

The benches print more figures than the rows hold. These come from the same run, on transistors.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Standby current over running current | 0.067 % | 0.50 % | 0.043 % | dco |
| DCO_EN rising to the first full-swing TAP0 edge | 175 ps | 218 ps | 141 ps | dco |
| Frozen-code drift at 4 GHz, +10 C / -10 C | -1.07 / +1.13 % | -0.64 / +0.68 % | -1.34 / +1.42 % | dco |
| Band step in fine LSB, least and greatest | 16.8 / 18.3 | 17.1 / 18.6 | 16.6 / 17.9 | dco |
| Fine LSB, greatest share of f | 0.220 % | 0.249 % | 0.185 % | dco |
| Fine span, fewest band steps | 3.51 | 3.44 | 3.58 | dco |
| Prop LSB at the code nearest 4 GHz | 14.3 ppm | 21.2 ppm | 9.4 ppm | dco |
| Prop LSB fitted for the loop's stand-in, read after settling | 14.3 ppm | 21.5 ppm | 9.6 ppm | loop |
| Core power at 3.0 / 4.5 GHz | 0.63 / 0.73 mW | 0.47 / 0.56 mW | 0.89 / 1.01 mW | dco |
| Highest frequency the band search visits | 4.89 GHz | 4.33 GHz | 5.74 GHz | dco |
| Highest frequency counted right (the sweep's top) | at least 8.09 GHz | at least 8.09 GHz | at least 8.09 GHz | divider |
| DIV_TC setup / hold against the sampling CKD4 edge | 419 / 452 ps | 409 / 462 ps | 426 / 445 ps | divider |
| Arbiter's worst decision time | 69 ps | 107 ps | 50 ps | detector |

The fine span misses the plan's 3.5 band steps at ss (3.44, where band 0's step is 18.6 fine LSB), and
the band span of 3.9 to 1 is missed at tt (3.55) and ff (3.10), while both end targets hold; the band step
is flat within 10 % at every corner. These and the drift, which is above the 0.9 % per 10 C that the
re-centring rule assumes at tt and ff, are listed in signoff/pending. The RTL loop harness
(model: Verilated logic around an ideal phase model, `make test`) settles from 200 ps and 2 fine LSB in
61 to 86 cycles, and from 2 ns in 170 to 219 cycles, over the 155 that the plan states (six listed
misses).

The whole lock run on transistors (`make loop`) was run once at tt on these netlists at the 2 ps step,
and its log is not kept. It cost 33 CPU seconds a reference cycle; after 14 minutes of tuning runs it was
stopped by the bench's limit, then 90 minutes, at its 130th of 150 cycles, so no whole-run figure is given. The whole
run would take about 100 minutes a corner, over the 30 that allow it in CI, so the loop bench runs the
stand-in pair at every corner.

![Lock transients of the settling runs](doc/plots/lock.png)

![DCO tuning curves at three corners](doc/plots/tuning.png)

## Commands

```
make loop      # whole lock run on transistors at the typical corner, with its progress every 15 s
make check     # unit tests, then the whole sign-off, then the open items
make plots     # tuning curves and lock transients from the dco and loop benches (needs gnuplot)
```

`make loop` runs the whole transistor lock run through `signoff sim` and prints every row of the loop
bench. It takes about 100 minutes.

`make check` is the test command that CI runs (`.ci/run`), after installing what it uses.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It reads
`signoff/sistel.toml`, which includes the locked limits `signoff/sistel.limits.toml`, runs every bench at
the typical, slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason and best figure.

## Run time

Measured on this machine (8 cores) in the clean-clone run of `.ci/run` that gave the results above, on
commit 02b2251 with an empty HOME. `signoff run` puts every bench at every corner into one pool of
single-core runs, in the order of the rows, so the loop bench starts last and its ff corner sets the end.
The dco bench runs its own ngspice runs side by side, one a core, so it shares the machine with the
other benches in its first 25 minutes. The core holds about 860 BSIM-CMG devices.

| Bench | tt | ss | ff | CPU minutes a corner, as the bench prints them |
|---|---|---|---|---|
| dco | 22 min | 23 min | 25 min | 29.5, 33.0, 33.4 |
| divider | 8 | 7 | 10 | |
| detector | 6 | 6 | 10 | 6.3, 6.2, 10.4 |
| offset | 8 | 8 | 7 | 7.6, 7.7, 7.4 |
| phases | 9 | 8 | 8 | |
| loop | 53 | 49 | 64 | |
| logic | under 1 | | | |
| Whole `.ci/run` | 85 minutes | | | |

In the loop bench a transistor reference cycle of the check runs costs 28 to 33 CPU seconds at the 2 ps
step and a reference cycle of the behavioural settling run 4.9 to 9.6; the tuning runs before them take
16 to 18 minutes a corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block; leaf cells and the including levels dco, divider, detector and pll_core |
| rtl/ | pll_ctrl in SystemVerilog and its d_cosim wrapper |
| benches/ | the sign-off benches (dco, divider, detector, offset, phases, loop) and their decks; benches/models holds the behavioural DCO and divider, benches/logic the ngspice view of the logic and the reset test |
| tools/ | C++ measurement code of the loop bench |
| tests/ | unit tests, the RTL loop harness, and test inputs in tests/cases |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review table, design failure notes and plots |
