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

RESULTS_TABLE

## Commands

```
make loop      # closed loop on transistors at the typical corner, prints its figures
make check     # unit tests, then the whole sign-off, then the open items
```

`make check` is the test command that CI runs (`.ci/run`), after installing what it uses.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It reads
`signoff/sistel.toml`, which includes the locked limits `signoff/sistel.limits.toml`, runs every bench at
the typical, slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason and best figure.

## Run time

RUN_TIME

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
