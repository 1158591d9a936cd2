# Measurements

Every figure of the sign-off comes from a program in meas/tools, built on one small library in meas/.
A bench script writes its decks, runs ngspice and calls its program; the program prints `name = value`
lines, and the bench prints them on. When a program refuses its input it names the file, the row or the
time and what was missing, writes nothing to standard output that a bench could take for a figure, and
exits non-zero, so the bench stops.

## Checks every program makes

The library (table.hpp) holds the checks that every program shares:

- `read_text` and `read_table` refuse a missing or empty file and a file whose last line has no line end,
  because that file was cut while it was written. A table error names the file.
- ngspice wrdata values must keep the form and digits of the first value, so a row cut inside its last
  number fails rather than reading as a shorter number. A row with a field too few or too many, or a word
  in place of a number, fails.
- `parse_rows` reads the plain tables that the programs write for each other, with a fixed field count.
- `check_count` holds a table to its schedule or to the count that the caller states.
- `window_edges` keeps the edges of a periodic signal inside a reading window and refuses the window when
  the first or last edge lies more than 1.5 periods from its end or two edges lie more than 1.5 periods
  apart.

Two kinds of damage cannot be seen in general. A row missing from the middle of an ngspice table leaves no
trace where the time step is short, so those tables are judged by their edges and by whether the run
reached its end. An edge lost within a small part of a period of a run's last sample has nothing after
it to show the gap, so every reading window ends well before the run does.

## Programs

| Program | Bench | Measures | Refuses |
|---|---|---|---|
| dcomeas | dco | Schedules and decks of the probe, tuning-table and points runs; f and supply current of each scheduled code; standby current and the first TAP0 edge after the wake; the tuning table; range, overlap, band step, fine and prop LSB, drift, start-up, power; the merged-netlist check (20 ppm); CPU minutes | A ring, TAP0 or R0 edge lost where a reading uses it; a lost, cut or garbled wave or schedule row; a wave short of or past its schedule; a schedule that does not tile its run; records that do not match their schedules; a log with an error line or without its end (exit 3 asks for a rerun at half the step) |
| dividermeas | divider | Decks of the count, wake and sweep runs; FB edges numbered by CKDCO edge against the expected count in each reset segment; DIV_TC setup and hold at CKD4; count_errors, wake_count_errors, f_max_ghz, tc_setup_ps, tc_hold_ps; CPU minutes | A run short of t_stop or with an ngspice error line; a row count unlike the log's; a missing CKDCO edge in any clock span or CKD4 edge in any segment; DIV_RST edges off their schedule; no DIV_TC transition between CKD4 edges; a counts file missing, cut, short, out of order or with a word for a count |
| detectormeas | detector | Case schedule and decks, with the sequence cases of benches/detector_sequences.txt; pin delays; each comparison's pin error, LATE, crossings and decision time; wrong_signs, wake_wrong, sequence_wrong, dead and blind zones, decision time, glitches; CPU minutes | A sequence whose FB would stay low under 100 ps between pulses, or with an error of a period or more; a REF or FB edge missing or misplaced; a run short of its stop time or of a sample; LATE between the levels at its sample; a comparison table off its schedule (missing, extra or out-of-order row); a pin error beyond 0.2 ps; a log without one analysis-time line |
| offsetmeas | offset | One comparison's deck and decision; the flip-point search step by step; the draw check; offset and hysteresis | A decision run with a missing or misplaced edge, a short run or LATE between the levels; a decision log row the search did not ask for; no flip within 80 ps; a seed that draws differently twice or two seeds that draw alike; flip lines short of a seed or out of order |
| phasesmeas | phases | Period, drift, rising and falling spacing errors, quadrature and duty of the four phases; run windows; the band search; the seeds to run, 1 to the count and the kept seeds of benches/phases_seeds.txt; worst and spread over seeds, with the seed of each worst figure and the seeds that ran; CPU minutes | A phase with an edge gap over 1.5 periods or no edge within 1.5 periods of a window's end; the four phases' edges out of order; a table whose first or last row misses the window or with a gap over the maximum step; a kept seed without its reason, kept twice or not a whole number from 1; a missing seed, kept seed, repeat or nominal run; a repeat that differs; drift over 0.5 % |
| loopmeas | loop | Lock error, lock ratio, power, spur and settling of the closed-loop run, and its phase-error curve | A REF edge count other than the stated cycles; a REF interval off by 1 %; a REF edge without exactly one FB edge; a PH0 edge missing in the lock window or beside it; a run short of its end |
| looptune | loop | Deck times, tuning schedules, windows and code sources; ring frequency a window; tuned band and fine code; preset word; the model's DCO lines; divider latency; CPU figures | A list whose rows differ from the stated count; a frequency without its 7 decimals; a ring edge missing in a window; a run that does not end with its last window; a figure missing or given twice; a clock edge missing before FB |
| stepcompare | loop | Settling times of the transistor and model step curves, and their largest cycle-by-cycle difference | A curve without exactly the run's cycles; rows out of order; a number with other decimals than its column's first row |
| modelfit | model | DCO frequency of every scheduled code; divider and CKD4 latency; detector offset, window and delay; wake first errors; lock codes; the loop model's parameter file; the bench's CPU | A schedule that does not tile its run; a lost ring crossing around a reading; a lost clock, FB or CKD4 edge in the latency window; a wake FB edge more than 0.1 reference period from REF; points files unlike their schedule; figure files with a figure missing; a noise table short of any key or source; any missing input to the parameter writer; CPU rows unlike their logs or the stated run counts |
| noisefit | model | Kick plan, impulse sensitivity, bias instants, the DCO's white and flicker FM | A kick count unlike the planned pairs; numbers without their 10 decimals; a lost node-0 edge in the three periods before the kicks; an instant table whose count or phases differ from the stated ones; a spectrum that does not cover the band in even steps of log f |
| netmerge | loop, model, dco | The core netlist with identical parallel devices merged into one device with summed fins | An unknown line; a device without four nodes and a model; a parameter that is not name=value; an instance whose node count differs from its subcircuit's ports; a mismatched .ends or an unclosed .subckt |

Every program also refuses what the library refuses: a missing, empty or cut file, a garbled row and a
word in place of a number.

## Tests

`make test` runs one test program a measurement program (tests/meas), each on small cases in tests/cases,
many of them cut from a sign-off run at tt, and on synthetic tables that the tests write. Each figure has a
known answer tight enough to catch a factor of 2, a swapped edge or a swapped sign; a worst is picked from
unequal values in both orders; and each kind of damage sits beside the sound case's figure, so that a
test that cannot fail shows up.
