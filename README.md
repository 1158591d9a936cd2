# SISTEL

SISTEL is a four-phase sampling-clock PLL for a time-interleaved ADC. It multiplies a 250 MHz reference
by N = 12 to 18 to 3.0 to 4.5 GHz and delivers 0, 90, 180 and 270 degree phases, each into a 20 fF
sampling switch. The design is pre-layout on the ASAP7 predictive FinFET models at 0.7 V within 5 %,
from -40 to 125 C. The loop is a bang-bang digital PLL with gear shifting. Its detector is a
zero-blind-zone dynamic PFD followed by a transistor arbiter, so the only loop signal that crosses into
the logic is one early/late bit per reference cycle. The oscillator is a four-stage pseudo-differential
ring tuned by band, fine and proportional capacitor banks. The loop logic is SystemVerilog, and in
ngspice it runs Verilated inside d_cosim.

```
 REF 250 MHz                                               PH0 PH90 PH180 PH270
    |                                                           ^  (4 x 20 fF switch)
    v          UP/DN           LATE      +-----------+          |
 +------+    +---------+   +----------->| pll_ctrl  |  BAND  +-------------+
 | pfd  |--->| arbiter |---+            |  (logic)  |------->| dco: ring   |--+--> output_buffer x4
 +------+    +---------+                | PI filter |  FINE  | + band_bank |  |
    ^  FB                               | gears     |------->| + fine_bank |  |
    |                                   | delta-    |  PROP  | + prop_bank |  |
 +----------+   +-----------------+     | sigma     |------->+-------------+  |
 | retimer  |<--| swallow_counter |---->|           |                         |
 +----------+   +-----------------+     +-----------+<-- CKD4 --+             |
    ^ DCO clock        ^ mode                                    |             |
    +------------------+----------------- prescaler 4/5 <--------+-------------+
```

## Results

Every figure below names the run that made it and says whether it comes from transistors or from the
model. Figures of rows that are not built yet are listed in `signoff/pending`.

The loop locks at N = 16 at tt and ss. At ff the DCO cannot reach 4.0 GHz, which is the first open
item of the corners. The whole lock run on transistors takes 29 to 33 CPU minutes at tt, and 33 with
its tuning runs, over the 30 that CI allows it. The sign-off's loop bench therefore runs the two
shorter runs of the plan in its place. The settling run starts from a 200 ps phase error with the
behavioural DCO fitted to the core's tuning runs at that corner and the behavioural divider, whose
delays are still the ones fitted at tt (detector on transistors, logic Verilated). The check run takes ten reference cycles with every block on transistors, started in
lock, and must show a count of 16 DCO cycles between FB edges and a correction of the right sign after
every comparison. `make loop` runs the whole lock run on transistors at tt.

| Figure | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|
| Largest phase error at the detector inputs, last 32 of 150 cycles | 2.39 ps | 9.04 ps | not run | loop bench settling run (`make check`) | behavioural DCO and divider, transistors for the rest |
| Output over reference frequency, same window | 15.99986 | 16.00170 | not run | loop bench settling run | behavioural DCO and divider, transistors for the rest |
| Wrong counts, wrong corrections (cycles judged) | 0, 0 (8) | 0, 0 (8) | not run | loop bench check run, 10 cycles from 5 ps | transistors |
| Supply power of the core | 0.617 mW | 0.475 mW | not run | loop bench check run | transistors |
| Reference spur (stretch) | -66.5 dBc | -65.8 dBc | not run | loop bench check run, 8 cycles | transistors |
| Largest phase error, last 32 of 150 cycles | 3.32 ps | 6.91 ps | | whole lock run (`make loop` at tt; at ss an earlier sign-off run of the same bench, measured from its table) | transistors |
| Output over reference frequency | 16.00045 | 15.99951 | | whole lock run | transistors |
| Fine code that gives 4.0 GHz | 24.3 in band 12 | 14.5 in band 0 | 78 in band 31, beyond the 64-unit bank | loop bench tuning runs | transistors |
| Lock from 200 ps and 2 fine LSB, last 32 of 150 cycles | 4.80 ps | | | RTL loop harness (`make test`) | model: Verilated logic around an ideal phase model |

The logic's power is not in these figures; it will come from the flow's power report. The DCO range
at tt is 6.24 GHz (band 0, fine 0) to 2.55 GHz (band 31, fine 64), with the fine bank at 0.075 % of f
per unit and the proportional bank at 7.48 ppm per unit near 4 GHz (dco_tune bench at tt,
transistors; the band sweep is `make plots`). The block benches in benches/ (dco_tune, divider_counts,
detector_sign) are design benches that CI does not run yet; their rows stand in `signoff/pending`.

![Lock transient at tt](doc/plots/lock_tt.png)

![DCO tuning curves at tt](doc/plots/tuning_tt.png)

## Commands

```
make loop      # closed loop on transistors at the typical corner, prints its figures
make check     # unit tests, then the whole sign-off, then the open items
```

`make loop` runs the whole lock run through `signoff sim` and prints every row of the loop bench. It
exits non-zero while the step run, and so the row model_agreement, is not built.

`make check` is the test command that CI runs (`.ci/run`), after installing what it uses.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It reads
`signoff/sistel.toml`, which includes the locked limits `signoff/sistel.limits.toml`, runs every bench at
the typical, slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason and best figure.

## Run time

Measured on this machine (8 cores), with one thread for each ngspice run. The core holds 434
transistors and 549 ideal capacitors (dco 207, four output buffers 44, divider 115, detector 68).

| Run | CPU | Per reference cycle |
|---|---|---|
| Loop bench, tt (tuning, settling run, check run) | 13.6 min | settling 2.8 s, check 10.6 s with the start-up |
| Loop bench, ss | 12.9 min | settling 2.7 s, check 8.7 s |
| Loop bench, ff (stops after the tuning runs) | 6.3 min | |
| Whole lock run on transistors, tt (`make loop`, with its tuning and probe runs) | 32.8 min | 11.4 s (lock run alone 28.6 min); 13.1 s in an earlier run with more jobs on the machine |
| Unit tests and the RTL loop harness | under 1 min | |
| DCO tuning sweep for the plot (`make plots`, three runs side by side) | about 17 min each | |

The three corners of the loop bench run side by side, so CI's sign-off took 12 and 17 minutes in two
runs on a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block; leaf cells and the including levels dco, divider, detector and pll_core |
| rtl/ | pll_ctrl in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks and the loop bench script; benches/models holds the behavioural DCO and divider, benches/logic the ngspice view of the logic |
| tools/ | C++ measurement code |
| tests/ | unit tests, the RTL loop harness, and test inputs in tests/cases |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review table and design failure notes |
