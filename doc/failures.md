# Design failures

Each entry is a failure met while designing, with its cause and the fix. The newest are at the end of
each section. The figures come from transistor runs of each block's own bench (dco_tune, divider_counts,
detector_sign) or of the loop bench, at tt unless a corner is named. The boost rule's figures in the logic
section come from the RTL loop harness, a model of the loop around the Verilated logic.

## DCO and output buffers

| Failure | Cause | Fix |
|---|---|---|
| Band steps alternated between 6.3 and 7.9 ps | The open switch's plate parasitic costs the small bits relatively more | Bit 0 capacitor 8.7 % larger, bit 1 4.2 %, small trims on bits 2 and 3 |
| TAP duty 52.3 % | The tap threshold sat above the middle of the 0 to 0.6 V ring swing | Tap NMOS 4+4 fins against PMOS 2+2, giving TAP 50.2 % and OUT 49.8 % |
| Stopped ring sat at 0.12 to 0.34 V on every node and drew 0.8 mA | 3-fin clamps lost to the stage-0 drivers, and PMOS clamps fed from the starved supply were too weak | Clamps of 16 fins (NMOS) and 24 fins from VDD (PMOS) on all nodes, fixed load trimmed from 7.68 to 7.51 fF to restore f. The stopped ring still draws about 0.95 mA, which standby work must remove |
| Behavioural DCO failed to parse | `pi` is not defined inside a subcircuit's `.param` | Numeric constants |
| Corners miss the range: band 0 gives 4.04 GHz at ss (at least 4.75 needed), band 31 gives 4.05 GHz at ff (at most 2.85 needed) | The ring is current-starved through a header that mirrors a replica, so f follows the replica's current, -33 % at ss and +56 % at ff against tt | Open. The bias must cancel most of the process and temperature spread, or the table must widen to about 3.9 to 1 |

## Divider

| Failure | Cause | Fix |
|---|---|---|
| Operating point failed at ff, -40 C | TSPC nodes float while the clock is static, and leakage is tiny when cold | Benches holding the divider set `.option rshunt=1e9` (1e10 works, 1e11 fails) |
| "Timestep too small" at ff with a 2 ps maximum step | Step control on the CKDCO edges | The divider bench takes a 1 ps maximum step |
| The retimer's complementary output glitched to 0.353 V at ss, above half supply | The TSPC output stage raced its middle node at the clock edge | Stage-2 NMOS at 3 fins and stage-3 NMOS at 1 fin; the FB bump is now 7 mV and the FB delay went from 14 to 19 ps |
| Behavioural divider's FB stuck high | An internal digital node named fb was the port FB, since ngspice names ignore case | Digital nodes renamed to *_state |
| Behavioural divider's FB 9 ps early | The model did not load the tap inverter | A fitted 0.5 fF input capacitor |

## Detector

| Failure | Cause | Fix |
|---|---|---|
| At +-3950 ps the next UP was cancelled at once | A plain FB-and-UP reset stack is level-sensitive, and the 1.1 ns FB pulse (or REF's 50 % duty) is still high at the next edge | A window device, driven by the inverted input about 18 ps later, tops each reset stack |
| At +10 ps UP stuck high for a whole cycle | The window was too short | The last delay tap became a slow rvt two-stack, giving an 18 ps window |
| False UP at -12 to -40 ps | P picked up charge from the precharge stack while floating | The input-gated precharge devices now sit next to P and R, the UP- and DN-gated ones at VDD |
| At +-1 ps the grant was too short for the latch | The reset pulse was too short | MN3 and MN9 became 1-fin rvt, stretching the pulse to 28 ps |
| +2 ps undecided with the wire loads doubled | The arbiter's NAND nodes and latch were too slow | NAND pull-ups, filter and latch at 2 fins, with the device count unchanged |
| Operating point NaN at ff, -40 C | The dynamic nodes are almost unconnected when cold | The detector bench sets `.option rshunt=1e10`, which moves tt results by under 0.01 ps |

## Logic and its ngspice view

| Failure | Cause | Fix |
|---|---|---|
| d_cosim could not carry the 36-bit and 80-bit vectors | The shim shipped with vlnggen reaches port bits by shifting an int | Own shim (benches/logic/cosim_shim.cpp) with word-wise bit access, least significant bit first |
| prop read 0 during reset in ngspice | Verilated flops with an asynchronous reset react only to an edge, and RST_N starts low | The shim starts every input high and evaluates once, so RST_N low at time zero arrives as an edge |
| Every output wrong after that fix | The shim's table of previous outputs was seeded from the model, while d_cosim starts every output at 0 | The table starts at 0 |
| The plan's boost rule settles from 2 ns phase error in 173 to 217 cycles, over the 155 that the plan states (RTL loop harness, ideal phase model) | At a boost of 256 the integral overshoots by about 13 fine LSB before the first zero crossing, and runs of equal decisions regrow the boost while it unwinds | Open, kept as listed misses of the harness. Variants of the cap and regrowth rule were tried and none met 155 in every case, so the rule is retuned in the model against the measured gains |

## Closed loop

| Failure | Cause | Fix |
|---|---|---|
| The loop deck's operating point failed ("timestep too small") | The logic's bridged outputs are still undefined at time zero, so every bank and control line sits at half supply and the ring and dynamic nodes have no consistent solution | The run starts from zero node voltages (`uic`) with the ring enabled 100 ps in, so every block starts from a defined state |
| The preset fine code sat about 1.2 LSB further from lock than intended, so the loop started 3 LSB off | The tuning runs took a 2 ps maximum step and the loop run 5 ps, and trap's step shortens an oscillator's cycle less at the smaller step: the same codes gave 3.9976 GHz in the tuning deck and 3.9941 GHz in the loop deck | The tuning runs take the loop's 5 ps step and start the same way; the two decks now agree within 33 ppm |
| The behavioural loop run was rejected as stopped 0.1 ps short of its end | The stop time reached `tran` through a control-section substitution that keeps six digits | The stop time is a parameter of a `.tran` line, so the run ends exactly where the measurement expects |
| At ff the tuning run aborted ("timestep too small" at the DCO's starved supply node) | A 5 ps maximum step is too coarse for the ring's edges when fast and cold | The loop bench takes a 2 ps maximum step at ff, 5 ps elsewhere |
| The transistor check run counted one wrong correction in nine at tt and ss | The first comparison after reset goes unanswered, because the logic leaves reset on its second CKD4 edge, after the first terminal count; every later correction was right | The check skips the first comparison. Wake alignment, with the sequencer, must land the first comparison after the logic is running |
| The whole lock run on transistors takes 29 to 33 CPU minutes at tt (11.4 to 13.1 s a reference cycle over two runs), over the 30 that CI allows it | 434 BSIM-CMG devices at about 4 iterations of 2 ms for each 4 ps time point; the sparse and KLU solvers differ little | The loop bench runs the plan's two shorter runs in its place; `make loop` keeps the whole run |
