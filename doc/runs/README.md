# Recorded loop runs

These tables are the per-cycle phase errors (FB minus REF at the detector, in ps) of whole-loop runs with
every block on transistors, written by the loop bench's measurement (`build/meas/loopmeas --csv`). They are
generated files, kept so that the figures quoted in the README can be traced to the runs that made them.

| Folder | Generator | What it holds |
|---|---|---|
| step_compare | the loop bench at commit 6671b2c, whose step run started with FB 20 ps late (the bench now starts it with REF 20 ps late): `make step-compare CORNER=c STEP=3p` for the 3 ps files, and the first 20 cycles of the bench's own step run (`signoff sim signoff/sistel.toml loop --corner c`) for the 2 ps files | the first 20 cycles of the step run at a 3 ps and a 2 ps maximum time step, each with its own tuning runs |
| acquisition | `make loop CORNER=c` for c in tt, ss, ff | the large acquisition from 200 ps late and 1.5 fine LSB off, 150 cycles, and the figures that make loop printed |
