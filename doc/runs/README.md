# Recorded loop runs

These are generated files, kept so that the figures quoted in the README can be traced to the runs that
made them. The phase-error tables (FB minus REF at the detector, in ps, one row a comparison) of
whole-loop runs with every block on transistors are written by the loop bench's measurement
(`build/meas/loopmeas --csv`), and the model's curves beside them by `build/model/sistel_model step`.

| Folder | Generator | What it holds |
|---|---|---|
| step_compare | the loop bench at commit 6671b2c, whose step run started with FB 20 ps late (the bench now starts it with REF 20 ps late): `make step-compare CORNER=c STEP=3p` for the 3 ps files, and the first 20 cycles of the bench's own step run (`signoff sim signoff/sistel.toml loop --corner c`) for the 2 ps files | the first 20 cycles of the step run at a 3 ps and a 2 ps maximum time step, each with its own tuning runs |
| acquisition | `make loop CORNER=c` for c in tt, ss, ff | the large acquisition from 200 ps late and 1.5 fine LSB off, 150 cycles, and the figures that make loop printed |
| frequency_step | `make frequency-step` with the loop bench at commit 01058c7, then `make record-frequency-step` | the frequency step at ff on transistors (ff.csv), the model's answer (ff_model.csv) from the parameter file that the same run fitted (ff_model_params.txt), and the figures that the run printed |
| model | `make check` (the model bench in the sign-off run), then `make record-model` and `make gains CORNER=c` | each corner's parameter file, the model's phase noise by source (jitter_psd.txt) and jitter transfer (transfer.txt) tables, and the tracking gear at fixed beta (gains.txt) |
