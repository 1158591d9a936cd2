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
| output_high, band 0 at fine 8 | at least 4.5 GHz | 6.739 | 4.794 | 9.069 | dco |
| band_overlap, narrowest adjacent pair | at least 20 % | 60.3 | 59.9 | 57.7 | dco |
| divider_counts, N = 12 to 18 at 1.05 f | 0 wrong | 0 | 0 | 0 | divider |
| detector_sign, 10 to 3950 ps both ways, from idle and from standby | 0 wrong | 0 | 0 | 0 | detector |
| detector_dead_zone | at most 10 ps | 2 | 0.5 | 2 | detector |
| detector_blind_zone | at most 50 ps | 25 | 25 | 10 | detector |
| phase_offset, worst of 20 seeds | at most 5 ps | 3.12 | 3.36 | 2.56 | offset |
| quadrature, worst of 20 seeds at 3.0 and 4.5 GHz | at most 3 ps | 4.23 | 4.71 | 3.95 | phases (missed, listed) |
| duty_low, worst of 20 seeds | at least 47 % | 47.93 | 47.27 | 48.30 | phases |
| duty_high, worst of 20 seeds | at most 53 % | 50.40 | 50.17 | 50.50 | phases |
| lock, largest phase error over the last 32 of 150 cycles | at most 10 ps | no figure (settling run 4.41) | no figure (settling run 2.74) | 3.81 | loop: settling run with the behavioural DCO and divider fitted at the corner, transistor detector, Verilated logic, accepted only with both check runs right (listed) |
| lock_ratio, same window | 15.99 to 16.01 | no figure (15.99991) | no figure (15.99971) | 16.00032 | loop, as above (listed) |
| power, locked core | at most 20 mW | no figure (check run 0.70) | | | loop, check run started 5 ps late (listed); dco bench 0.63 to 0.74 mW |
| reference_spur (stretch) | at most -35 dBc | | | -97.6 | loop, check run started 5 ps late |
| logic_reset, unknown output bits after reset | 0 | 0 | | | logic (Icarus) |
| relock, jitter, bandwidths, cold start, model agreement | | not built | | | model rows, listed in signoff/pending |
| logic_bench, logic_routing, setup and hold slack | | not built | | | logic bench and flow, listed |

The loop bench's stand-in pair holds only if its two check runs, ten reference cycles each with every
block on transistors, started 5 ps late and 5 ps early, count 16 DCO cycles between FB edges and move
the DCO's own period the right way after every decision. Each decision is judged over the whole FB
cycle after it against the idle period of the first cycle, so a reversed prop bank, swapped PROP bits or
LATE stuck at 1 fails it. In this run the check judged wrong responses at tt and ss, and the bench gave
no loop figure there. The counts were all right. At ss the ring sped up by about 350 ppm over its first
three cycles whatever the decisions, so the first cycle was no settled idle reference. At tt the period
swung by about 200 ppm from cycle to cycle once the decisions turned, which fits a delta-sigma carry, but
the run does not save the fine code, so that cause is inferred, not shown. Both point at the check
method rather than the loop, and they are listed under the row lock with the fix to make.

| Check runs (transistors) | tt | ss | ff |
|---|---|---|---|
| Wrong counts, wrong responses (decisions judged) | 0, 2 (17) | 0, 2 (17) | 0, 0 (17) |
| CPU seconds a reference cycle, late and early run | 23.1, 22.3 | 15.6, 18.8 | 32.9, 34.9 |

The benches print more figures than the rows hold. These come from the same run, on transistors.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Standby current over running current | 0.067 % | 0.49 % | 0.043 % | dco |
| DCO_EN rising to the first full-swing TAP0 edge | 175 ps | 218 ps | 141 ps | dco |
| Frozen-code drift at 4 GHz, +10 C / -10 C | -1.06 / +1.10 % | -0.65 / +0.68 % | -1.34 / +1.41 % | dco |
| Band step in fine LSB, least and greatest | 14.6 / 19.9 | 14.4 / 20.0 | 12.3 / 21.0 | dco |
| Fine LSB, greatest share of f | 0.219 % | 0.248 % | 0.186 % | dco |
| Fine span, fewest band steps | 3.21 | 3.20 | 3.05 | dco |
| Prop LSB at the code nearest 4 GHz | 8.8 ppm | 15.4 ppm | 9.7 ppm | dco |
| Prop LSB fitted for the loop's stand-in, at the loop's time step | 15.9 ppm | 13.4 ppm | 9.4 ppm | loop |
| Core power at 3.0 / 4.5 GHz | 0.63 / 0.74 mW | 0.47 / 0.56 mW | 0.89 / 1.00 mW | dco |
| Highest frequency the band search visits | 4.88 GHz | 4.32 GHz | 5.74 GHz | dco |
| Highest frequency counted right (the sweep's top) | at least 8.09 GHz | at least 8.09 GHz | at least 8.09 GHz | divider |
| DIV_TC setup / hold against the sampling CKD4 edge | 419 / 452 ps | 409 / 462 ps | 426 / 445 ps | divider |
| Arbiter's worst decision time | 69 ps | 107 ps | 50 ps | detector |

The two prop LSB figures disagree by up to 1.8 times at tt (the dco bench reads two periods at a step of
T/60, the loop's fit 32 periods either side of a code step at the loop's 5 ps step), and the cause is not
known yet; it is listed. The fine span and the flatness of the band step fall short of the plan's 3.5 steps and 10 %, because
single bands read 0.2 to 0.3 % off in the dco bench's two-period window; the band span of 3.9 to 1 is
missed at tt (3.55) and ff (3.10) while both end targets hold. These and the drift, which is above the
0.9 % per 10 C that the re-centring rule assumes, are listed in signoff/pending. The RTL loop harness
(model: Verilated logic around an ideal phase model, `make test`) settles from 200 ps and 2 fine LSB in
61 to 86 cycles, and from 2 ns in 170 to 219 cycles, over the 155 that the plan states (six listed
misses).

The whole lock run on transistors (`make loop`) costs about 23 CPU seconds a reference cycle at tt on
these netlists. Its one run at tt stopped with "timestep too small" at 189 ns, before the loop decks took
the dco bench's abstol and vntol, and it has not been run since, so no whole-run figure is given here.

![Lock transients of the settling runs](doc/plots/lock.png)

![DCO tuning curves at three corners](doc/plots/tuning.png)

## Commands

```
make loop      # whole lock run on transistors at the typical corner, with its progress every 15 s
make check     # unit tests, then the whole sign-off, then the open items
make plots     # tuning curves from the dco bench at three corners
```

`make loop` runs the whole transistor lock run through `signoff sim` and prints every row of the loop
bench. It costs about an hour of CPU.

`make check` is the test command that CI runs (`.ci/run`), after installing what it uses.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It reads
`signoff/sistel.toml`, which includes the locked limits `signoff/sistel.limits.toml`, runs every bench at
the typical, slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason and best figure.

## Run time

Measured on this machine (8 cores) in the clean-clone run of `.ci/run` that gave the results above.
`signoff run` puts every bench at every corner into one pool of eight single-core runs, in the order of
the rows, so the loop bench starts last and its ff corner sets the end. For its first 20 minutes another
job shared the machine, which stretched the dco and divider runs. The core holds about 860 BSIM-CMG
devices.

| Bench | tt | ss | ff | CPU minutes a corner, as the bench prints them |
|---|---|---|---|---|
| dco | 17 min | 20 min | 20 min | 24.1, 27.0, 23.3 (two ngspice runs at once) |
| divider | 16 | 15 | 17 | |
| detector | 12 | 12 | 11 | 12.3, 12.3, 11.1 |
| offset | 9 | 8 | 7 | 8.6, 7.7, 7.2 |
| phases | 9 | 9 | 9 | |
| loop | 40 | 33 | 65 | |
| logic | under 1 | | | |
| Whole `.ci/run` | 92 minutes | | | |

A transistor reference cycle of the loop costs 16 to 23 CPU seconds, and the behavioural settling run
5 to 6. The whole lock run on transistors at tt (`make loop`) would take about an hour, so the loop
bench runs the stand-in pair at every corner.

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
