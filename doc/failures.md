# Design failures

Each entry is a failure met while designing, with its cause and the fix. The newest are at the end of
each section. The figures come from transistor runs of each block's own bench (dco, divider, detector, offset,
phases) or of the loop bench, at tt unless a corner is named. The boost rule's figures in the logic
section come from the RTL loop harness, a model of the loop around the Verilated logic.

## DCO and output buffers

| Failure | Cause | Fix |
|---|---|---|
| Band steps alternated between 6.3 and 7.9 ps | The open switch's plate parasitic costs the small bits relatively more | Bit 0 capacitor 8.7 % larger, bit 1 4.2 %, small trims on bits 2 and 3 |
| TAP duty 52.3 % | The tap threshold sat above the middle of the 0 to 0.6 V ring swing | Tap NMOS 4+4 fins against PMOS 2+2, giving TAP 50.2 % and OUT 49.8 % |
| Stopped ring sat at 0.12 to 0.34 V on every node and drew 0.8 mA | 3-fin clamps lost to the stage-0 drivers, and PMOS clamps fed from the starved supply were too weak | Clamps of 16 fins (NMOS) and 24 fins from VDD (PMOS) on all nodes, fixed load trimmed from 7.68 to 7.51 fF to restore f. The stopped ring still draws about 0.95 mA, which standby work must remove 
| The stopped ring drew 0.95 mA at tt and 1.44 mA at ff | The clamps fought stage 0 | The supply switch turns off and every node is clamped low, with a short start window that pulls R4 high; standby draws 0.04 to 0.49 % of the running current (dco bench) |
| Behavioural DCO failed to parse | `pi` is not defined inside a subcircuit's `.param` | Numeric constants |
| Quadrature 6.74 ps (tt) and 7.10 ps (ss) over 20 seeds with split buffers on the first ring | The ring and taps set the spread: at 3 GHz and tt the spacing sigma is 1.93 ps for the ring core, 1.15 ps for the taps and 0.33 ps for the buffers (phases bench, mismatch on one part at a time) | Buffers kept; the ring was rebuilt |
| Quadrature 4.71 ps (ss) on the rebuilt DCO, 20 seeds | The taps give 1.15 ps of the DCO's 1.45 ps spacing sigma at 3 GHz | Open: more parallel instances on each tap's first inverter |
| Duty as low as 45.7 % at ff, with the nominal run at 50.3 % | The DCO files changed in the middle of a phases run, and each ngspice run read the levels from the working tree, so the runs mixed two DCO versions | The phases bench copies the levels once at its start and prints the hash of dco.sp |
| Seeds 1 and 2 drew the same mismatch | ngspice keeps the first `.option seed`, and the header's came first | The run's own seed is included before the header; the bench checks that seeds 1 and 2 differ and that seed 1 repeats |
| The phases bench took 12 to 13 CPU minutes a corner | 2 ps step, 4-cycle window and 0.6 ns of settling | 3 ps step (spacings move by at most 0.07 ps), a 3-cycle window, 0.25 ns of settling plus one cycle |
| Corners miss the range: band 0 gives 4.04 GHz at ss (at least 4.75 needed), band 31 gives 4.05 GHz at ff (at most 2.85 needed) | The ring is current-starved through a header that mirrors a replica, so f follows the replica's current, -33 % at ss and +56 % at ff against tt | A plain 200-fin supply switch and a 6-bit band bank with little fixed load: band 0 at fine 8 gives 4.794 GHz at ss and band 63 at fine 56 gives 2.841 GHz at ff (dco bench) |
| "Timestep too small" at the ring's supply or R0 at band 0 (9 to 17 GHz) with 1 to 2 ps steps | Newton does not converge on the fastest edges at the default 1 pA abstol | abstol 1e-9 and vntol 1e-5 in every deck that runs the ring; maximum step T/60 (T/100 at ff), at most 4 ps, in the dco bench, and a stopped run repeated at half the step |
| Stack middle nodes swung to -0.18 and 0.90 V and stopped the time step | The middle nets had no wire capacitor | 0.15 fF on each middle net |
| The operating point with the ring stopped failed after 4 CPU minutes | With the header off, the ring's supply has almost no DC path | Runs start from zero node voltages with DCO_EN low, which is the stopped pattern |
| Band step 31 to 32 was 3.6 % against 1.9 % beside it | An open switch keeps C Cp/(C + Cp), which keeps more of a small bit | Capacitors sized for a binary on/off step, with Cp = 0.15 fF plus 0.0113 fF a fin |
| The same code read 0.15 % apart at a 5 ps step | Crossing-time error at coarse steps | The dco bench's table at T/60, at most 4 ps |
| The first band after a code change read 0.8 % off | One settle period left a disturbed period in the window | Two settle periods |
| Prop LSB was 3.2 ppm at tt | The first sizing came from an estimated total capacitance | Bit steps 2.3 times larger (1.56 aF) |
| Single bands read 0.2 to 0.3 % off, repeatably (band 37 at tt, bands 15, 50 and 62 at ss, bands 43 and 55 at ff), which puts the printed band step and fine span outside the plan's figures | Suspected, not shown: the divider's load pattern seen through a two-period window | Open: measure over 16 periods, about four times the CPU |
| The band span misses the plan's 3.9 to 1 at tt (3.55) and ff (3.10), though both end targets hold | The ring's ss-to-ff speed ratio is 1.9 at band 0 but 2.4 at band 63, so the span needed at ff is about 3.1 | Recorded attempts in signoff/pending; the strength code was not needed for the rows |
| The dco bench took 29.5 to 33.4 CPU minutes a corner and ran its ngspice runs side by side | Nine runs each started from standby with 3 to 10 ns of wake settling, 7.3 periods a code, on about 860 devices | One ngspice run at a time on a netlist with identical parallel devices merged (about 600 devices, exact without mismatch, checked within 20 ppm at tt), one-period readings, runs of 4 to 16 bands at T/125, and settling waits measured for each transition |
| Single periods scattered by up to 300 ppm at the slow end with a 4 ps step | The taps' sharp output edges (about 15 ps) are resolved by only a few steps | Periods are read on ring nodes R0 to R3, whose edges are slower: 2 ppm |
| Readings right after band units opened were 200 to 320 ppm short (band 4 after bit 1 opened, band 8 at fine 56, tt) | Plates opened while their ring node was high start far below their level and recover over about 0.5 ns, and the old rule added no wait below 3 units | A wait of max(0.15 + 0.3 ln(2.5 u), 2 ln(u / 4)) ns after u units open, and the band order with the shortest total wait |
| Band steps up to 0.2 LSB high at run boundaries (15/16 and 31/32 at ss) | trap lengthens a period by about 6 (step / T)^2, which differs by up to 290 ppm between the last code of one run and the first of the next | Every reading is brought to T/125 with the measured coefficient |
| The standby share differed by 25 % between equivalent netlists | The 80 ps window read the start-up transient and, through its interpolated ends, the step-to-step ringing of the supply current | 1.3 ns of standby, averaged over the last 0.8 ns on whole steps |
| Duty 46.81 % at ss on seed 25 (PH270 at 4.5 GHz, phases bench over seeds 1 to 60), with every phase at 48.6 % without mismatch, so 20 seeds passed or failed by chance | The ring nodes cross about 30 mV below mid-supply at every corner, and the taps, built with equal edges, read them at mid-supply as 48.5 % high. TAP270 read 46.89 % where PH270 read 46.91 %, so the buffers were not the cause | The bench runs seed 25 beside seeds 1 to 20 (benches/phases_seeds.txt). The second inverter of the phase and spare taps has 2+2 fins of pull-down against 3+3 of pull-up, and the first inverter, which loads the ring, is unchanged. In the phases bench on 150515c the phases read 49.5 and 49.9 % at ss at 3.0 and 4.5 GHz without mismatch, and over the seeds 47.85 to 51.39 % at ss, 48.22 to 51.32 % at tt and 48.47 to 51.20 % at ff. Trials on the bench's deck at band 0 (4.5 GHz) at ss without mismatch, PH0: first inverter 3+3 against 1+1 at the same ring fins, 53.2 %; second inverter 3+3 against 4+4, 49.5 %; 2+2 against 4+4, 50.8 % |
| The dco bench's table run of bands 48 to 63 at ss stopped on "Timestep too small" at a band change (band 58 to 59, 36.95 ns) on the phase taps with centred duty, and sign-off voided the bench although the bench's repeat at 2 ps read every figure | Any ngspice error voids a run in sign-off, and the run's step of 4 ps (the cap over T/125 in the slow bands) met the band code's 10 ps edge badly; the same deck at 3 ps reaches its end | The table and point runs' maximum step is at most 3 ps, which affects bands 40 to 63 at tt and 32 to 63 at ss (signoff sim of the dco bench at tt and ss on b07fafa) |

## Divider

| Failure | Cause | Fix |
|---|---|---|
| Operating point failed at ff, -40 C | TSPC nodes float while the clock is static, and leakage is tiny when cold | Benches holding the divider set `.option rshunt=1e9` (1e10 works, 1e11 fails) |
| "Timestep too small" at ff with a 2 ps maximum step | Step control on the CKDCO edges | The divider bench takes a 1 ps maximum step |
| The retimer's complementary output glitched to 0.353 V at ss, above half supply | The TSPC output stage raced its middle node at the clock edge | Stage-2 NMOS at 3 fins and stage-3 NMOS at 1 fin; the FB bump is now 7 mV and the FB delay went from 14 to 19 ps |
| Behavioural divider's FB stuck high | An internal digital node named fb was the port FB, since ngspice names ignore case | Digital nodes renamed to *_state |
| Behavioural divider's FB 9 ps early | The model did not load the tap inverter | A fitted 0.5 fF input capacitor |
| The divider bench aborted ("timestep too small" at the tap input) with a 6 to 8 ps step | A 200 ohm resistor in front of the tap gate made a pole of about 0.3 ps | The tap alone is the clock's source impedance, as in the core, and the step is at most 4 ps |
| At ff and -40 C a 4 ps step aborted where FB falls on a CKDCO edge | Step control at the retimer's edge when fast and cold | A 3 ps step at ff |
| The operating point failed at ff and -40 C for some mode pins with rshunt=1e9 | The preset's start chains and select gates add floating nodes | rshunt=1e8 in the divider bench, which moves a dynamic node by under 4 % in half a CKD4 period |
| A speed sweep with seven reset segments at each of ten frequencies took 5.4 CPU minutes at tt | A 4 ps step costs about 4 ms with about 240 BSIM-CMG devices | One run for each N, the clock stepping up 3 % every FB period |
| The divider bench took 8.1 CPU minutes at ff run alone, over its budget of 8 | A third FB edge after preset 0, and a 10-frequency sweep at the 3 ps step that ff needs | One whole count after each preset and 5 % sweep steps (7 frequencies, up to 8.31 GHz) |
| At ff with a 3.5 ps maximum step, 14 of 16 divider runs stopped with "timestep too small" | FB and CKDCO edges meeting, as seen at 4 ps | 3 ps kept |

## Detector

| Failure | Cause | Fix |
|---|---|---|
| At +-3950 ps the next UP was cancelled at once | A plain FB-and-UP reset stack is level-sensitive, and the 1.1 ns FB pulse (or REF's 50 % duty) is still high at the next edge | A window device, driven by the inverted input about 18 ps later, tops each reset stack |
| At +10 ps UP stuck high for a whole cycle | The window was too short | The last delay tap became a slow rvt two-stack, giving an 18 ps window |
| False UP at -12 to -40 ps | P picked up charge from the precharge stack while floating | The input-gated precharge devices now sit next to P and R, the UP- and DN-gated ones at VDD |
| At +-1 ps the grant was too short for the latch | The reset pulse was too short | MN3 and MN9 became 1-fin rvt, stretching the pulse to 28 ps |
| +2 ps undecided with the wire loads doubled | The arbiter's NAND nodes and latch were too slow | NAND pull-ups, filter and latch at 2 fins, with the device count unchanged |
| Operating point NaN at ff, -40 C | The dynamic nodes are almost unconnected when cold | The detector bench sets `.option rshunt=1e10`, which moves tt results by under 0.01 ps |
| After ten REF cycles of standby with FB stopped, FB 50 ps early read LATE = 1 on all four comparisons (detector bench standby run, pfd without a reset, tt) | REF edges set UP in standby and nothing cleared it, so every FB edge was paired with the REF edge before it | PFD_RST gates both receivers through an enable that rises only while its input is low, and pulls UPB and DNB high so that P and R precharge |
| After release the detector never answered, because the receiver enables sat at 0.13 V | A full rvt keeper held the enable low against the two series 1-fin PMOS | The keeper is one weak rvt PMOS that holds only the high state |
| Detector runs stopped with "timestep too small" (10 and 20 ps maximum step at tt, 5 ps at ff and with mismatch at tt; gear, gmin, itl4, vntol and xmu did not help) | Steps rarely shrink below the maximum, and the arbiter's flip fails to converge from a long step | 2 ps maximum step (5 ps for the standby runs at tt and ss), and one repeat at a 2.5 times smaller step |
| Offset flip points moved by up to 0.4 ps between a 5 ps and a 2 ps maximum step (seeds 1 and 2, tt) | The maximum step sets the timing error | 2 ps for every run that judges under 10 ps, which agrees with 1 ps within 0.012 ps |
| A second `.option seed` in a deck after the sign-off header is ignored | Only the header's seed counts | The offset bench writes its own copy of the header for each seed |
| The detector bench took 9.5 CPU minutes at ff run alone (10.4 in a CI run) | Its 13 standby runs each held 40 ns of standby at a 2 ps step | Five REF cycles of standby, since every detector node is driven in standby; the decisions were the same and the decision times within 0.01 ps |
| After a large error the next small errors of the other sign read the held sign: -37, -37, -1500, then +37 three times, and +37, +37, +2500, then -37 three times, read 3 wrong each at tt, and four of five such sequences read 3 wrong at ff (sequence cases by hand on the old pfd, 1 ps step) | The edge that ends a held DN (or UP) came after its partner had fallen, so the precharge of R (or P) ran again through the input-gated devices while the window stack pulled it down, and the reset was too short to clear the output | Each precharge path has a series device gated by the node's own output, and rvt keepers hold P and R while UP or DN is high. Keepers gated from UPB and DNB alone refilled R at ff before DNB had risen. A keeper input device next to P lifted a low P to 0.34 V as FB fell. A keeper on only with the other input low left R part-way after a REF edge 50 ps before an FB edge at ss. The keepers now also hold with their own input high while the other output is low, the precharge devices have 2 fins, and the fast input sits next to P and R in the window stacks, since the stacks' middle nodes lifted an emptied P to 0.24 V as FB fell. The clean-clone sign-off run on 1687b3c, sequences included, reads 0 wrong at tt, ss and ff, with a dead zone of 1, 0.5 and 2 ps and a blind zone of 40, 50 and 40 ps (25, 25 and 10 before). The blind zone grew because P and R now precharge only after the held output has fallen, and at ss it sits on its limit. Wider precharge devices (4 fins on the output-gated pair, or 3 on all eight) left it at 50 ps at ss, and a wider PMOS ending UP and DN (2 or 3 fins) read 7 wrong at ss (detector bench with its idle magnitudes cut to 20, 3950, 3960 and 3975 ps, signoff sim). By hand, the nine sequences read 0 wrong at ss at -40 C and ff at 125 C |
| The offset bench stopped at its mismatch draws on the pfd with keepers (seed 2 at ff, and the first draw at tt): the operating point at rest failed, also with rshunt from 1e8 to 1e11, longer iteration limits or nodesets at VDD on the new nodes, and for seed 1 at ff it settled at 43 uA where the idle detector draws 10 nA (offset bench through signoff sim, and scratch runs of its draw deck) | An operating point alone leaves the dynamic nodes to the solver, and with the keepers' stacks added it no longer found the idle state | The draw runs 20 ps of transient from the idle state that the detector bench sets and reads the current at its end (seeds 1 and 2 at ff: 10.32 and 10.27 nA, seed 1 repeating exactly, in scratch runs of the draw deck on transistors; the offset bench then ran at tt, ss and ff in the clean-clone sign-off run on 1687b3c) |

## Logic and its ngspice view

| Failure | Cause | Fix |
|---|---|---|
| d_cosim could not carry the 36-bit and 80-bit vectors | The shim shipped with vlnggen reaches port bits by shifting an int | Own shim (benches/logic/cosim_shim.cpp) with word-wise bit access, least significant bit first |
| prop read 0 during reset in ngspice | Verilated flops with an asynchronous reset react only to an edge, and RST_N starts low | The shim starts every input high and evaluates once, so RST_N low at time zero arrives as an edge |
| Every output wrong after that fix | The shim's table of previous outputs was seeded from the model, while d_cosim starts every output at 0 | The table starts at 0 |
| The plan's boost rule settles from 2 ns phase error in 173 to 217 cycles, over the 155 that the plan states (RTL loop harness, ideal phase model) | At a boost of 256 the integral overshoots by about 13 fine LSB before the first zero crossing, and runs of equal decisions regrow the boost while it unwinds | Open, kept as listed misses of the harness. Variants of the cap and regrowth rule were tried and none met 155 in every case, so the rule is retuned in the model against the measured gains |
| Lock was never asserted in the RTL harness (no handover in 5000 cycles) | With 0.5 ps of DCO walk per cycle, runs of 12 equal decisions occur in 99 % of acquisition windows at lock, so "the boost stayed at 1" almost never holds | The handover register has a boost-limit field (bits 11:9), default 2, so the handover accepts a boost of up to 4 times. Setting it to 0 restores the strict rule. The model with noise on sets the value |
| False loss of lock in steady lock (RTL harness, cycle 158,975, seed 7) with any single-window threshold, even 255 | The tracking gear wanders about 10 ps either way for a few hundred cycles, which fills one 256-decision window with a single sign | Loss of lock needs two windows in a row beyond the threshold (strike count in the loss-of-lock register, bits 11:9); a real frequency error fills every window |
| The first decision after a cold start used a stale LATE at N = 12 | The loop closed at an arbitrary phase, and the sampler's count, stopped with the clock, fired on restart | The loop closes through the wake step (DIV_RST released on a REF edge, PFD_RST on the next falling edge), and the sampler's count is parked while the loop is held |
| A re-search across a band gap repeated 103 times | The re-search returned the same band each time, and only the end-band case set cal_fail | A re-search that returns the band it started from, or the previous search's band, sets cal_fail; a hop back stops after two re-searches |
| A standby request right after a wake could see the previous freeze's acknowledge (found by reading) | Race in the freeze handshake | The sequencer waits for the acknowledge to fall before it raises freeze again |
| The longest CKD4 path had 92 generic gate levels through the delta-sigma modulator | A 25-bit add and saturation sat ahead of the accumulator | Integer and fraction parts are summed separately with no added latency (64 levels). A pipeline stage was tried instead and reverted: the extra CKD4 edge of latency made relock at N = 12 worse (worst 263 against 221 cycles in the harness) |
| Two d_cosim instances of the logic library in one ngspice run crash ngspice | Found in the smoke decks | The two smoke decks run as separate ngspice processes |
| Every band hop landed 0.05 to 0.21 % off at ss and ff, beyond the tracking gear's reach, and a hop in lock with BAND_STEP at its reset value threw the phase 2 to 4 ns and lost lock (model hop runs) | BAND_STEP held 18.3 fine LSB from the plan's 64/3.5, while the ring's step as a hop sees it is 16.2 to 17.8 LSB | Before lock asserts the loop hops one band with the loop closed, towards the side that keeps the word 4 LSB inside (only inward at bands 0 and 63), and writes the change of the settled window's mean word into BAND_STEP; every later hop refines it. In the RTL harness the measured step lands within 0.03 LSB of rings of 16.2 and 17.8 LSB |
| Standby asked four cycles before a hop at N = 12 held a band one step from its word, and relock took 191 and 214 cycles with no drift | The hop was registered one edge early and not gated by the freeze, and the freeze's restart overrode the word's shift | The CKD4 domain takes the freeze only on an edge where no decision can still lead to a hop, so a hop and its shift are never split (harness and logic bench: standby at every cycle from 8 before to 3 after a hop, N = 12, 16 and 18) |
| The ratio register took any value: 11 aimed the search at 88 counts while the divider ran N = 15, and a write in lock reprogrammed the divider at once | No check on the write, and the divider read the register directly | A write outside 12 to 18 is refused and sets RATIO_ERROR; a valid write is held pending (RATIO_PENDING) and the divider and the search take it at the start of a band search, at once when running or at the wake from standby |
| The reset test passed with cal_fail left out of reset, the harness with the loss-of-lock threshold off by one and with lock kept through standby | The reset test printed its unknown bits but exited 0, the loss-of-lock time had no bound, and no standby case read lock | The reset test fails on any unknown output or register bit, the harness bounds the loss-of-lock time to 512 to 528 cycles after a 1 % step, and every standby case requires lock low in standby; each slip, put back in a scratch copy, fails make test |
| A hop in lock could raise loss of lock, as its signed sum reached 150 to 162 in a recurrence at ff | The tracking gear moves the word by a few tenths of an LSB only slowly after a hop | A hop in lock runs the acquisition gear until a window settles and the loss-of-lock test rests for HOP_REST decisions (512, from the model's hop runs, whose slowest settling is 276 comparisons); lock stays up |
| The logic bench's gain calibration cases ended with beta at 13 to 15 and 132 to 148 equal pairs a window against a target of 118 (model, every corner), and over one transfer record at tt the calibration walked beta from 1 to 15 | The count of equal consecutive decisions reads the loop's latency and the seed more than its gain. A decision reaches the phase error only at the second comparison after it, so even with every noise off the loop runs a limit cycle of runs of two and three, and at beta 8 three seeds gave 135, 153 and 167 equal pairs against a slope of 4 to 8 a step of beta | The equal-pair count is gone. A chip of plus or minus 2 prop LSB from a 23-bit maximal-length sequence rides on the tracking prop code, and beta times its correlation with the decisions one and two comparisons later is the loop-gain estimate. Over windows of 2^19 decisions it scatters by 1 to 7 % (model gains runs, five seeds), and beta steps within a deadband with hysteresis between BETA_MIN and BETA_MAX. Lag 2 alone swung by ten times between stretches of one run at N = 16 and 18, and lag 1 alone reads zero at N = 12, while their sum held within 4 % |
| A hop in tracking at N = 12 whose next decision was the 12th equal one pinned the fine code at 64 on 3 CKD4 edges and threw the phase to 59 ps while lock stayed up (RTL harness, forced decisions around a hop from word 56, seed 91) | The hop landed one edge before the next decision, while the filter's registered gear scale still held the tracking value, so the prop excess came out negative and wrapped to the offset's clip | Each gear's scale in its own register, selected by the gear, a negative excess taken as zero, and the hop check one edge earlier. Each of the three alone removed the pin in that case |
| Standby asked before lock froze a word that had never locked: 5 to 9 fine LSB from the target after a request during the search or the acquisition, and up to 7 LSB at a hop in acquisition (logic bench at tt, with the wait taken out of the logic) | Standby was taken as soon as the loop had closed | A standby request waits until the loop holds lock in tracking, or until cal_fail is set |
| One wake preset (10) served every ratio, so the first comparison after a wake came 1.2 to 1.3 ns late at N = 12 and 0.4 to 0.5 ns early at N = 18 (transistor wake runs at tt) | The first FB edge follows about P + 6 DCO periods | DIV_P is decoded from the ratio as N - 6, fixed at design time |

## Closed loop

| Failure | Cause | Fix |
|---|---|---|
| The loop deck's operating point failed ("timestep too small") | The logic's bridged outputs are still undefined at time zero, so every bank and control line sits at half supply and the ring and dynamic nodes have no consistent solution | The run starts from zero node voltages (`uic`) with the ring enabled 100 ps in, so every block starts from a defined state |
| The preset fine code sat about 1.2 LSB further from lock than intended, so the loop started 3 LSB off | The tuning runs took a 2 ps maximum step and the loop run 5 ps, and trap's step shortens an oscillator's cycle less at the smaller step: the same codes gave 3.9976 GHz in the tuning deck and 3.9941 GHz in the loop deck | The tuning runs take the loop's 5 ps step and start the same way; the two decks now agree within 33 ppm |
| The behavioural loop run was rejected as stopped 0.1 ps short of its end | The stop time reached `tran` through a control-section substitution that keeps six digits | The stop time is a parameter of a `.tran` line, so the run ends exactly where the measurement expects |
| At ff the tuning run aborted ("timestep too small" at the DCO's starved supply node) | A 5 ps maximum step is too coarse for the ring's edges when fast and cold | The loop bench takes a 2 ps maximum step at ff, 5 ps elsewhere |
| The transistor check run counted one wrong correction in nine at tt and ss | The first comparison after reset goes unanswered, because the logic leaves reset on its second CKD4 edge, after the first terminal count; every later correction was right | The check skipped the first comparison until the complete logic, which leaves reset before the first terminal count; the check runs now judge every comparison from the first |
| The whole lock run on transistors takes 29 to 33 CPU minutes at tt (11.4 to 13.1 s a reference cycle over two runs), over the 30 that CI allows it | 434 BSIM-CMG devices at about 4 iterations of 2 ms for each 4 ps time point; the sparse and KLU solvers differ little | The loop bench runs the plan's two shorter runs in its place; `make loop` keeps the whole run |
| The check run's judge, reading the DCO's period over the first half of each FB cycle, saw wrong responses on 4 of 15 decisions at tt | The divider's load gives the ring's period a pattern that repeats every four DCO cycles (about 0.35 ps either way), so 2 ns windows scatter by about 95 ppm against the 67 ppm proportional step | Each response is read over the whole FB cycle of N periods after the decision, which scatters by about 18 ppm; the same tables then gave no wrong response |
| A whole-code preset word let the first late decision drop the fine code by one unit for one CKD4 cycle (750 ppm) in the late check run | The integral step takes the word below the whole code, and the delta-sigma accumulator, starting at 0, misses its first carry | Each check run starts from a whole code plus just enough fraction that its integral steps neither cross the code nor add up to a carry within the run |
| The check runs of the sign-off run judged wrong responses on 2 of 8 decisions at tt (late run) and at ss (early run), with every count right | At ss the rebuilt ring speeds up by about 350 ppm over its first three FB cycles whatever the decisions, so the first cycle is no settled idle reference. At tt the period swings by about 200 ppm a cycle once the decisions turn early, which fits a delta-sigma carry (inferred, since the run does not save the fine code). The tuned code also sits 575 to 667 ppm from the check runs' own frequency, because the tuning runs sample the ring 2 to 10 ns after it starts | Mended by the four rows below, whose causes were found in saved runs |
| The whole lock run on transistors stopped with "timestep too small" at 189 ns at tt | The ring's fastest edges at the default 1 pA abstol, as in the dco bench | The loop decks take abstol 1e-9 and vntol 1e-5; the repeated whole run at tt passed 189 ns and ran to its 130th cycle (see the row on its time limit below) |
| A 16-period mean of the ring's period scattered by about 200 ppm from cycle to cycle in the tt check runs | At the loop's 5 ps step, trap scatters single ring periods by 0.8 ps and lengthens the period by 0.2 %; at 2 ps the scatter is 0.005 ps and the period is within 0.03 % of a 1 ps run (core at band 15, fine 32, tt) | Every loop run with the ring on transistors takes a 2 ps step; the behavioural runs keep 5 ps (2 ps at ff) |
| At ss the ring's period fell by about 800 ppm over the first 16 ns after it started, whatever the codes, and the prop step read in the tuning runs was 2.5 times too small (8.2 against 21.5 ppm a code) | The plate of a switched-off bank capacitor starts from its initial state and settles as its switch leaks (the band bit 5 plate's mean falls from 0.29 V to 0.23 V over 16 ns at 125 C); the prop step was read 2 to 12 ns after the start | The check runs hold the logic and divider in reset until 18 ns after the start (16 ns past the usual release) while the ring runs at its preset codes, and the prop step is read after the same settling |
| The first comparison of a check run went unanswered, and the idle period was that of prop 24 | REF started only after FB had run alone for four cycles, so the detector still held FB's lone edge and the logic had acted on that stale early decision every cycle | The idle cycles run with the divider held in reset, so the detector sees no edge before the first comparison and prop stays at 16 |
| The late check run saw a delta-sigma carry near its ninth decision at tt and ss, and a whole code sat up to 700 ppm off REF | The fraction that keeps the word above the code also accumulated during the idle cycles; rounding to a whole code drove the phase one way | The accumulator starts at the divider's release, and REF runs at the DCO's own settled frequency over N at the check code |
| The dco bench read single bands 0.2 to 0.3 % off the smooth table and the prop LSB at 8.8 / 15.4 / 9.7 ppm | A T/60 step and two-period windows, and plates of band switches that had just opened | T/125 in four runs of 16 bands, 4-period table windows, 16-period prop windows with prop 0 read before and after prop 31, settling after the wake and after band switches open: band step 16.6 to 18.6 LSB, prop LSB 14.31 / 21.22 / 9.40 ppm |
| Under signoff the dco bench ran its ngspice runs one at a time | nproc follows OMP_NUM_THREADS, which signoff sets to 1 | The job count is read with `env -u OMP_NUM_THREADS nproc` |
| The whole lock run on transistors at tt (make loop) was stopped by the bench's 90-minute limit at its 130th of 150 cycles | 33 CPU seconds a reference cycle at the 2 ps step, plus 14 minutes of tuning runs | The loop bench's limit is 150 minutes; CI keeps the stand-in pair at every corner |
| ngspice printed no progress in the loop runs, so `make loop` showed nothing for an hour | ngspice's progress lines do not appear with the d_cosim logic in the deck | The logic's shim prints every tenth REF edge with its time to the run's log, and `make loop` shows the latest |
| The step run at a 3 ps step parted from the 2 ps run by up to 3.08 ps at tt, 1.34 ps at ss and 1.07 ps at ff over its first 20 cycles, against the 0.2 ps that would have allowed 3 ps | trap at 3 ps moves the ring's frequency, so the same tuning ends at another word (fine 23.77 against 24.12 at tt, about 700 ppm) and the two runs see different frequency errors from the first cycle, which the boost's decision counts then amplify | Every run with the ring on transistors keeps the 2 ps step. The curves are in doc/runs/step_compare (`make step-compare`) |
| With eight benches running, a transistor reference cycle of the loop cost 36 to 45 CPU s at 2 ps, against 28 to 36 s with the machine partly idle, and an 80-cycle step run with its tuning would have taken about 60 CPU minutes at ff | The eight ngspice runs share the processor's caches and memory bandwidth | The step run holds 60 cycles (settled within 10 ps by cycle 18 in the 20-cycle runs), and the tuning is two short runs and a probe that stops 4.5 ns after the release |
| The loop measurement printed 3997 ps for a missing FB edge and a ratio of 16.5 for a missing REF edge, and read a row cut inside its last field as a shorter number | Each REF edge took the nearest FB edge, whichever cycle it belonged to, the ratio's window was counted in REF edges, and any number was accepted | Every REF edge needs exactly one FB edge within half a reference period, REF must keep one period within 1 %, and every value must be written as wrdata writes it, with the file's last line ended |
| The loop bench's fine tuning run stopped with "timestep too small" at ss in the sign-off run, on the edge that takes prop from 16 to 0 | A 20 ps code edge met one of the ring's edges; with 60 ps edges the same run passed at ss, but then the tt run stopped on another edge | Code edges of 60 ps, and a run that stops so is repeated once with 20 ps edges at the same 2 ps step. A repeat at a 1.5 ps step also passed, but it moved the ring by 170 ppm against the loop run's 2 ps, which the model comparison would see |
| The step curves of the model and the transistors parted by 20.96 % of the step at tt, over the 20 % of model_agreement_curves, where they had parted by 19.25 % (clean-clone runs on 09a6d11 and 1687b3c) | The model's noiseless step at tt settled at cycle 27 against 19 before, while the transistors' settled at 24 both times. Every model build from c370b27 on reads 19 cycles on the earlier run's parameter file and 27 on the new one, which differs by about 70 ppm in the fitted ring after the phase taps' duty repair, so the model's step sits near a limit-cycle boundary | Not mended; listed in signoff/pending with the suspect named there |

## Loop model

The figures in this section come from the loop model (model/) fitted by the model bench at each corner,
unless a transistor run is named.

| Failure | Cause | Fix |
|---|---|---|
| After a wake the first comparison came 1.44 to 1.59 ns late at every corner, and LATE read 1 on all three comparisons of both wake runs (model bench, transistors) | WAKE_PRESET's reset value was 0, so the first FB edge fell before PFD_RST released and the detector compared the next one | Reset value 10, from the same runs: the first comparison now lands 13 to 95 ps from REF |
| The tracking gear's bandwidth was 0.70 MHz at tt against 3 to 5 MHz, and later 1.4 to 1.9 MHz with the equal-pair target of 118 | The equal-pair target was set for the RTL harness's 0.5 ps walk, and then from counts that the model's timing fault (below) had distorted | The dither-correlation calibration with CAL_TARGET 432 and a deadband of 121 (2^-12 units) holds beta 3, which gives 3.79, 4.08 and 3.01 MHz at tt, ss and ff (model bench, |H|^2 averaged over ten seeds) |
| The hop run stopped at ss ("a hop from band 3 to 2 did not happen") and at ff ("tracking ... before the ramp did not happen") | At ss the ramp's 4 C could not move the word 1.5 LSB, since the drift is only 0.65 % per 10 C, and at ff the settling after the search had already hopped once | The word is brought 2 LSB from its end, the ramp may run 10 C, the run keeps the band that the loop holds before the ramp, and a hop that never settles is reported (hop_settled 0) rather than ending the run |
| Relock after 10 C of drift took 207 and 264 cycles at tt and ff, over 200, and still 192 and 250 with the wake started at a boost of 8 once each ratio had its own wake error | Started at boost 1 the doubling tops out about 50 cycles after the wake, by when the phase has run out 1.8 to 2.3 ns at ff. At boost 8 the first comparisons after a wake see the preset's own error (up to 152 ps early at N = 12 at ff), whose sign is often against the drift, so the first sign change halved the boost again | WAKE_BOOST 7 (128 times), and for the first two decisions after a wake a sign change keeps the boost and the doubling comes every 4th equal decision from the start: 165, 135 and 156 cycles at worst at tt, ss and ff (model bench relock, ten seeds, each ratio's own wake error), with peaks of 180 to 540 ps and at most 133 cycles at 3 C |
| Over ten seeds the model's tracking records showed phase errors of 3 to 12 ps at tt and 23 to 69 ps at ss growing within a few ms of lock, the gain calibration's estimate collapsed to zero on some seeds, and some acquisition transfer records read 10 to 25 dB above the input (seed 2 at tt, beta 8: -13 to -20 ps on every third comparison with the word near 41.33) | The model placed each CKD4 and FB edge at the noiseless edge time plus the accumulated timing error of the ring's white and flicker FM, which grows without bound (15.6 ns after 4.3 ms). Every code change re-timed that edge as if the new code had held since its noiseless time, an instant step of the error times the frequency change, about 20 ps for one fine LSB, with the wrong sign; the word's fraction of 1/3 put the slow code on every third reference cycle | The ring's timing error is carried as a lag in cycles, each step taken at the frequency of its own interval, so a code change moves only the edges still to come. A model test toggles the fine code under white FM and checks that the CKD4 intervals keep their own independent steps (1.081 ps rms and a lag-1 correlation of -0.134 before the repair). The estimate's spread over seeds fell from 78 to 80 % to 2.4 to 4.1 %, and every bandwidth rose: the acquisition gear now reads 27 to 33 MHz at lock (listed as gear_bandwidth) |
| The model's step trailed the transistors' by about a cycle at ss in the loop bench (settling within 5 ps at cycle 27 against 17, clean-clone run on db48ca5) | Two fitting errors. The model took ln f as a line through the fine run's two codes, 12 apart, while the tuning took the period as one, so at the tuned code the model's ring ran 87 ppm above the one the tuning had aimed at; and the prop windows followed changes that switched units off (12 fine units and the prop bank's largest), whose floating plates moved the ring by up to 55 ppm in 4 ns, so the prop LSB read 26 ppm below 16 and 18 above | The model's fine curve is the period, and the fine run reads three codes 6 apart; it starts at prop 0 and changes codes only by adding load, and each side of prop 16 keeps its own slope. The ss run then read 18.9 and 21.1 ppm on the two sides and the middle code 30 ppm above the period's line, and settled at 17 against 16 cycles (loop bench, signoff sim at ss). At tt the model now settles 5 cycles early (listed in signoff/pending) |
| The tracking bandwidth row read 3.009 MHz at ff, inside 3 to 5 MHz, while seeds 1 to 40 of the same record read 2.931 MHz (seeds 1 to 20 2.916 MHz, the halves' cross product 2.907 MHz) | One seed's reading of the row's gear ranges from 1.97 to 3.36 MHz at ff, so an average of ten seeds is uncertain by about the row's margin, and seeds 1 to 10 read high | The row's record averages seeds 1 to 40 (`--row-seeds`), the other gears keep ten, and the row then read 2.931 MHz at ff, under its 3 MHz, which the half-LSB beta below mends |
| Forty seeds of the row's record would have taken the model bench at ff to about 25 CPU minutes, half its time-out: `sistel_model all` took 676 CPU s at ff against 318 s for the ten-seed model of the last sign-off run | Each evaluation of the Verilated logic reruns all of its input paths, a quarter of the model's time, and each CKD4 edge took three (DIV_TC and LATE, the rise, the fall) | A CKD4 edge takes one evaluation with DIV_TC and LATE, and its fall is left to the next one, since no logic acts on it. `sistel_model all` then took 447 to 470 CPU s at the three corners with every figure and table unchanged, and the bench 16.6 to 17.5 CPU minutes |
| The tracking gear read 2.931 MHz at ff over 40 seeds (3.009 over ten), under the rows' 3 MHz, while a beta of 4 LSB read 5.024 MHz there (ten seeds) | The prop LSB at ff (9.4 ppm at the code nearest 4 GHz) is the smallest of the corners, so the calibration's beta of 3 LSB, held at every corner, gave ff the least loop gain, and a whole LSB of beta moved the bandwidth by about 2 MHz, so no beta centred ff | Beta counts half prop LSB, and an odd beta adds its extra half LSB on the decisions that a pseudo-random coin of its own sequence picks. CAL_TARGET 468 and a deadband of 68 hold beta 6 (3 LSB) at tt and ss and 7 at ff, which read 3.791, 4.236 and 3.790 MHz over 40 seeds (`sistel_model transfer --seeds 40` on doc/runs/model at af4878f). A first deadband from 410 let tt step to beta 7 in 5 of 40 records |

## Measurements

| Failure | Cause | Fix |
|---|---|---|
| Damaged copies of the transistor tables of a sign-off run at tt (commit e786ba2) gave figures with exit 0: lock_ratio 15.9688 and a spur of -34 dBc for one missing PH0 crossing (16.000053 and -73.16 dBc sound), a divider latency of 267 ps for one missing clock crossing (17.4), a wake error of 895 ps for a missing FB crossing (-92), band 15 for a cut row (16), a parameter file without DCO noise for an empty noise table, and the same step figures from a transistor curve short of 24 of its 60 rows | Each program took the edges it found in a window as the whole set, read whatever rows a file held, and accepted a number cut short; the noise and step inputs had no stated length | Every reading window must hold the edges its span and period call for, with no gap over 1.5 periods; tables must match their schedule or the count the caller states; a file must end with its line end; numbers keep their written form; netmerge parses every line. Each damage has its test in make test, and the divider, detector, offset and phases benches moved from awk into programs of their own with the same checks. Every bench figure at tt, ss and ff stayed equal on sound input (clean-clone sign-off runs on 642285c and d81555a against the one on c0ae649) |
