# pll_ctrl logic

pll_ctrl is the PLL's control logic in SystemVerilog (`rtl/`). It has two clock domains. The sequencer, band search, register block and standby controller run on the 250 MHz reference (clk_ref). The loop runs on CKD4, the prescaler output (clk_ckd4). It samples LATE once per reference cycle, runs the proportional-integral filter with its gears and gain calibration, and dithers the integral word onto the 64-unit fine bank with a first-order delta-sigma modulator. Only slow levels and handshakes cross between the two domains, each through a two-flop synchroniser. Registers are quasi-static and are read by the CKD4 domain directly, so they should be written in reset, in standby or before the sequencer starts. RATIO is the exception, since only the sequencer reads it.

## Operation

After reset the sequencer turns the ring on (DCO_EN, BUF_EN), releases DIV_RST eight reference cycles later and runs the band search. The search is a binary search on BAND from 32. For each trial band we count CKD4 edges over 32 reference cycles with S held at 0 and compare the count with 8N. A count above 8N means the DCO is too fast, so the bit is kept. After the six steps we measure the two bands either side of the boundary and keep the one whose count is closer to 8N. cal_fail is set when that count misses 8N by more than the spacing of the pair (one band). The search takes about 380 reference cycles.

The loop then closes in the acquisition gear at a boost of 1 with the integral word at 32.0 and prop at its idle code 16. It closes through the wake step described below with the ring left running. DIV_RST is set for one reference cycle and released on a REF edge together with the loop, so the first FB edge lands near the next REF edge and its comparison is acted on. The lock monitor judges windows of 256 decisions. We call a window settled when its signed sum stays within the handover limit and the boost never exceeded its limit during it. Acquisition hands over to tracking after a settled window, except that after a band search the handover waits for the band-step calibration below. Lock asserts after one more window within the loss-of-lock limit. A window beyond that limit while lock is up is a strike, and two strikes in a row drop lock, raise LOL and return the loop to acquisition. LOL falls when lock asserts again. In tracking the prop step is beta half prop LSB. An even beta steps the prop code by beta/2 at every decision, and an odd one adds its extra half LSB as a whole LSB on the decisions where a pseudo-random coin is set. The coin comes from a sequence of its own, so the mean step is exactly beta/2 whatever the decisions do (a plain alternation would line up with alternating decisions and offset the prop code). For example, beta 7 steps by 3 or 4 LSB, 3.5 on average. The gain calibration adds a pseudo-random chip of plus or minus A prop LSB to the prop code at every decision (prop = 16 -/+ step +/- A) and correlates each chip with the decisions one and two comparisons later. Over a window of 2^n decisions that correlation times beta/2 over A is the loop gain, which we call the estimate. Beta steps by one, half an LSB, when a window's estimate leaves the deadband about CAL_TARGET, within BETA_MIN to BETA_MAX and never beyond 30 - 2A, and a step back against the last step needs the estimate to pass the deadband by the hysteresis as well. With A at 0 or CONTROL bit 0 low, beta holds. Beta is loaded from BETA, clamped into the bounds, at every band search.

When the fine word reaches either end (integer part 0 or 63) in acquisition or tracking, BAND moves by one with the loop closed and the word shifts by BAND_STEP on the same CKD4 edge. The hop check reads the registered word on the edge after a decision, so at M = 3 the hop and its gear change land two edges before the next decision. The filter keeps a registered scale factor for each gear and selects it by the gear, so the decision after a hop is already formed in the acquisition gear. A prop excess that comes out negative is taken as zero. The band output is delayed by one edge so that it changes together with the fine bank. Every band move restarts the lock monitor's window. A hop in the opposite direction within 256 decisions, or a hop beyond band 0 or 63, asks the sequencer for a band re-search. A re-search that returns the band the loop asked from (such as the end band it could not leave), or the band that the previous search returned, sets cal_fail, and no re-search starts after that.

### Band step

The step that a hop sees is not the capacitor ratio (the ring gives 16.2 to 17.8 fine LSB at the corners against 18.29), so the loop measures it with the loop closed. After every band search we wait for the first settled window and keep its mean integral word. The loop then hops one band and shifts the word by BAND_STEP, runs the acquisition gear until the next settled window, and takes the change of the mean word between the two windows as the step. That value is written to BAND_STEP, and the loop hops back, shifting the word by the new step. Tracking and lock follow from the next settled window. The calibration pair is exempt from the hop-back rule.

The first hop goes down (word up) when the mean word is below 32 and up otherwise. A hop is only taken if the shifted word keeps 4 fine LSB from either end at the present BAND_STEP, which is more than the 2 LSB by which the reset value can be off, so the pair never reaches an end. At band 0 only the upward hop is possible and at band 63 only the downward one. For example, a search that leaves the word at 15 hops down to about 33 and back, while word 15 in band 0 leaves BAND_STEP at its value and sets STEP_SKIPPED. Should the word still reach an end after the first hop, that end hop stands and the calibration ends without a measurement. Lock asserts only after the pair, so a standby request during the calibration waits for its end.

### Hops in lock

A hop taken in tracking returns the loop to the acquisition gear with lock kept up, because even a measured step leaves a few tenths of an LSB that the tracking gear cannot pull in. The loss-of-lock test rests for HOP_REST decisions from the hop, and the loop hands back to tracking at the first settled window. The change from the word at the hop to that window's mean word refines BAND_STEP and sets STEP_DONE. Under a temperature ramp the reading also holds the drift over the settling, about 0.1 fine LSB at 1e-4 C a reference cycle. A hop in acquisition, before lock, moves the band without a measurement.

### Standby

A standby request waits until the loop holds lock in tracking, or until cal_fail is set. This holds wherever the request arrives: during a band search (including one for a new ratio), in the acquisition after a wake or a loss of lock, during the band-step calibration or after a hop in lock. The held band and word therefore always belong to a locked loop, and the next wake starts from the tuning that the loop last held. For example, a request during the search for a new ratio is held through the search, the calibration pair and the first two windows, about 1600 reference cycles in the RTL harness.

The sequencer leaves the loop state for the freeze only when it sees lock and tracking (or cal_fail). The CKD4 domain then takes the request on an edge where the loop is locked in tracking and no decision can still lead to a hop, so a hop and its word shift are never split. A hop that comes between the two holds the freeze until the loop is back in tracking. The sequencer's time-out counts only while it sees lock, and a re-search that the loop asks for in that time sends the sequencer back to run it. On entry the CKD4 domain gates the LATE sampling and the lock monitors, clears the gear, and checks the room left in the fine word. When the word is within the re-centring threshold (drift room plus overshoot room) of either end, BAND steps by one towards the centre and the word shifts by the band step. Once that is acknowledged, the sequencer sets PFD_RST, clears DCO_EN and BUF_EN, and sets DIV_RST, all on one REF edge. BAND and the integral word hold through standby, and lock falls at entry. LOL and cal_fail keep their values.

On wake, DCO_EN, BUF_EN and DIV_RST release on one REF edge, and PFD_RST releases on the falling REF edge that follows. The detector therefore sees the first FB edge from idle. The swallow counter's preset DIV_P places that edge near the next REF edge. The first FB edge follows about P + 6 DCO periods, so P is decoded from the ratio in effect as N - 6 (6 at N = 12 to 12 at N = 18). The table is fixed at design time and is the same at every corner. With it the model bench's transistor wake runs at tt put the first comparison at -100 and -18 ps at N = 12 and at -28 and +60 ps at N = 18 (ring 10 C fast and slow), where the N = 16 value of 10 at every ratio gave +1.2 to +1.3 ns at N = 12 and -0.4 to -0.5 ns at N = 18. The start-up delay moves with the corner, so the table leaves a different error at each corner, which the model relocks from.

The loop relocks in the acquisition gear, and the first decision is acted on. A wake starts the gear at the boost held in WAKE_BOOST rather than at 1, and the first decision keeps that boost, so the drift of a 10 C standby is pulled in at once. Halving at each sign change then brings the steps down. The filter loads the boost at the freeze and again on every CKD4 edge until the wake completes, so a WAKE_BOOST write in standby counts at the next wake. A cold start, a re-search and a loss of lock start at 1.

### Ratio changes

A RATIO write outside 12 to 18 is refused. RATIO keeps its value and RATIO_ERROR is set until the next valid write. A valid write is held pending (RATIO_PENDING) and applied through a band search for the new ratio. From the loop state that search starts at once, a search in progress restarts at its next band step, and in standby the wake runs the cold-start sequence (ring start, divider release, search) instead of the wake step. The divider takes the new M and S, and the search its new target, only at that search's start, which is when STATUS2 shows the new ratio. A search for a new ratio starts with cal_fail cleared, because its target is new. After it the band-step calibration runs again.

### Example

At N = 12 in the RTL harness the search ends in band 51 after 379 reference cycles, next to the ideal band 52, because one band is only about 1.4 counts at N = 12. The word settles near 41.9, so the calibration hops up to band 52 and back. BAND_STEP then reads 4683 (18.29 fine LSB, the ring's step to the LSB shown), and lock asserts at cycle 1919. A 40 C ramp in lock then moves the band by one hop without a re-search, and lock stays up through it.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk_ref, clk_ckd4 | in | Reference and prescaler clock |
| rst_n | in | Asynchronous assert. clk_ref releases through a synchroniser, and the CKD4 domain releases straight from the pin because DIV_RST holds CKD4 stopped whenever rst_n rises |
| div_tc, late, standby | in | Terminal count, arbiter decision, standby request |
| reg_addr[3:0], reg_wdata[15:0], reg_we, reg_rdata[15:0] | in, out | Register port on clk_ref |
| preset_enable, preset_band[5:0], preset_word[21:0], preset_track, preset_div_m, preset_div_s[1:0] | in | Bring-up presets |
| band[5:0], fine[63:0], prop[4:0] | out | Bank codes |
| dco_en, buf_en, pfd_rst, div_m, div_s[1:0], div_rst, div_p[3:0] | out | Ring, buffers, detector and divider controls. div_p is the wake preset, N - 6 for the ratio in effect |
| lock, lol, cal_fail | out | Status |

## Registers

Fine LSB figures are in units of 2^-8 fine LSB.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x0 | RATIO | 4:0 | 16 | N, 12 to 18. M is 4 from N = 16 and 3 below, and S = N - 4M. A write of any other value is refused. Reads the last valid value, which may still be pending |
| 0x1 | BETA | 4:0 | 6 | Tracking proportional step in half prop LSB (6 is 3 LSB), loaded into the calibration at every band search and clamped into the bounds |
| | | 9:5 | 4 | BETA_MIN, the lowest beta the calibration steps to (0 reads as 1). At beta 2 (1 LSB) the loop left tracking at ff on 4 of 5 seeds of the gains runs |
| | | 14:10 | 10 | BETA_MAX, the highest. Beta also stays at or below 30 - 2A, so that the step and the chip stay within the prop bank. At 10 (5 LSB) the tracking gear reads 11.1, 12.6 and 7.8 MHz at tt, ss and ff in the loop model's gains runs at N = 16 (five seeds), and beta 11 passes 16 MHz at ss and beta 12 at tt |
| 0x2 | CAL_TARGET | 11:0 | 468 | Estimate that the calibration holds, in units of 2^-12. The loop model's gains runs at N = 16 (`make gains`, five seeds, chips of 2 LSB, tables in doc/runs/model) give the estimates below. The target and CAL_BAND put the deadband at 400 to 536, which holds beta 6 at tt and ss and beta 7 at ff |
| 0x3 | HANDOVER | 8:0 | 32 | Largest signed sum for the handover to tracking |
| | | 11:9 | 2 | Largest boost during that window, as a shift (2 is 4 times) |
| 0x4 | LOL | 8:0 | 248 | Signed sum beyond which a tracking window is a strike |
| | | 11:9 | 2 | Strikes in a row for loss of lock |
| 0x5 | BAND_STEP | 15:0 | 4681 | Band step, 18.29 fine LSB (64/3.5) at reset. The calibration and every hop in tracking overwrite it with the measured step |
| 0x6 | DRIFT_ROOM | 15:0 | 2880 | 10 C of drift, 11.25 fine LSB (0.9 %) |
| 0x7 | OVERSHOOT_ROOM | 15:0 | 1920 | Relock overshoot, 7.5 fine LSB (0.6 %) |
| 0x8 | WAKE_BOOST | 3:0 | 7 | Boost of a wake's first acquisition decisions, as a shift like the handover's boost limit (7 is 128 times, 0 is no boost). A write above 8 is taken as 8. For the first two decisions after a wake a sign change keeps the boost, and the doubling comes every 4th equal decision from the start. The reset value comes from the loop model's relock runs on the model bench's parameter files, each ratio with its own wake error and ten seeds: 155, 145 and 158 cycles at worst at tt, ss and ff, against 192, 136 and 250 at 3 (8 times) without the two-decision rule |
| 0x9 | CONTROL | 0 | 1 | Gain calibration stepping. With it low, beta follows BETA and the chip and the estimate still run |
| | | 2:1 | 2 | A, the chip amplitude in prop LSB. 0 turns the chip off and holds beta |
| | | 7:3 | 19 | n, the window of 2^n decisions, held within 12 to 24 |
| | | 15:8 | | Read only: windows completed since reset, wrapping at 256 |
| 0xA | STATUS | 15:0 | | Read only: standby (0), lock (1), lol (2), cal_fail (3), tracking (4), sequencer state (9:6), last search band (15:10) |
| 0xB | COUNT | 9:0 | | Read only: the last band-search count |
| 0xC | STATUS2 | 0 | 0 | Read only: RATIO_ERROR, set by a refused RATIO write and cleared by the next valid one |
| | | 1 | 0 | RATIO_PENDING, a valid ratio waits for its band search |
| | | 2 | 0 | STEP_DONE, the band step was measured with the loop closed since the last band search |
| | | 3 | 0 | STEP_SKIPPED, no calibration hop keeps the word inside, so BAND_STEP was kept |
| | | 8:4 | 16 | The ratio in effect on the divider (the presets' ratio in preset mode) |
| 0xD | HOP_REST | 9:0 | 512 | Decisions after a hop in lock for which no window counts as a strike. The reset value comes from the loop model's hop runs at tt, ss and ff (sign-off parameter files). Their slowest settling within 10 ps is 276 comparisons (ss, cooling), which the first two windows after the hop hold. Their signed sums peak at 166 against LOL's 248, and with a rest of 0 they raise no loss of lock either |
| 0xE | CAL_BAND | 7:0 | 68 | Deadband half-width about CAL_TARGET, in units of 2^-12. The deadband is wider than the largest step near the target (126, ss from beta 6 to 7), and the held estimates lie 52 to 84 inside its edges. A window of 2^19 decisions scatters by 2.4 to 3.1 % in the gains runs but further in long records: with the lower edge at 410, tt stepped to beta 7 in 5 of 40 transfer records, so the edge sits at 400, still 24 above ff's estimate at beta 6 |
| | | 15:8 | 48 | Hysteresis, in units of 2^-12, which a step against the last step needs beyond the deadband, three to four times a window's scatter at the target |
| 0xF | CAL_ESTIMATE | 10:0 | 0 | Read only: the last window's estimate, in units of 2^-12, saturating at 0 and 2047 |
| | | 15:11 | 0 | Read only: beta after that window's step |

| Gains run at N = 16 (model) | Beta 5 (2.5 LSB) | 6 (3 LSB) | 7 (3.5 LSB) | 8 (4 LSB) |
|---|---|---|---|---|
| tt, estimate and bandwidth | 348, 3.1 MHz | 461, 3.8 MHz | 572, 5.3 MHz | 698, 6.5 MHz |
| ss | 370, 2.7 MHz | 484, 4.4 MHz | 610, 6.2 MHz | 728, 8.1 MHz |
| ff | 278, 1.6 MHz | 376, 2.0 MHz | 478, 3.8 MHz | 585, 5.2 MHz |

The bandwidths of these five-seed runs are coarse, and the calibrated rows take 40 seeds of longer records.

A boost limit of 0 gives the handover rule as first planned (SISTEL architecture, Loop dynamics), with the boost held at 1, and 1 strike gives a loss of lock on a single window. Both failed in the RTL harness with 0.5 ps of DCO walk per reference cycle, so the defaults differ. Runs of 12 equal decisions appear in 99 % of acquisition windows at lock, so the boost doubles in almost every window. The tracking gear also wanders by about 10 ps for a few hundred cycles now and then, which fills a whole window with one sign. A frequency error fills every window, so two strikes still catch it, in about 520 cycles after a 1 % step.

## ngspice view

In ngspice the logic runs as Verilated SystemVerilog inside an XSPICE d_cosim instance. The subcircuit `pll_ctrl` in `pll_ctrl.sp` holds the input adc_bridges, the d_cosim instance and the output dac_bridges, so an analog bench connects it through plain nets. Inputs switch at half of `vdd`. Outputs swing from 0 to `vdd` with 10 ps rise and fall times. The register port is tied off in the wrapper `pll_ctrl_cosim`, so the registers keep their reset values, except BAND_STEP, which the loop measures itself in sequencer mode.

The wrapper has exactly one input vector and one output vector, because vlnggen reorders ports. The shared library is built by `mk/rtl.mk` together with a one-line model card, `build/rtl/pll_ctrl_cosim.sp`, that gives the library's absolute path in the tree it was built in. A deck includes that card before the subcircuit:

```
.include /path/to/repo/build/rtl/pll_ctrl_cosim.sp
.include /path/to/repo/benches/logic/pll_ctrl.sp
Xctrl CKD4 DIV_TC LATE RST_N REF STANDBY PRE_BAND0 ... PRE_ENABLE BAND0 ... CAL_FAIL pll_ctrl
```

A deck that writes its own card must name the model `pll_ctrl_cosim` and set its `delay`, which otherwise defaults to 1 ns.

Bit i of a vector is the i-th node in the d_cosim bracket list, least significant bit first, and the subcircuit's pins follow the same order, inputs first. The library carries its own d_cosim shim (`cosim_shim.cpp`), because the shim shipped with vlnggen reaches port bits by shifting an int and so cannot carry vectors wider than 32 bits.

| cosim_in bits | Net | pll_ctrl port |
|---|---|---|
| 0 | CKD4 | clk_ckd4 |
| 1 | DIV_TC | div_tc |
| 2 | LATE | late |
| 3 | RST_N | rst_n |
| 4 | REF | clk_ref |
| 5 | STANDBY | standby |
| 6 to 11 | PRE_BAND0 to PRE_BAND5 | preset_band[5:0] |
| 12 | PRE_DIV_M | preset_div_m (1 for M = 4) |
| 13, 14 | PRE_DIV_S0, PRE_DIV_S1 | preset_div_s[1:0] |
| 15 to 36 | PRE_WORD0 to PRE_WORD21 | preset_word[21:0], 6 integer and 16 fraction bits |
| 37 | PRE_TRACK | preset_track (0 acquisition, 1 tracking) |
| 38 | PRE_ENABLE | preset_enable |

| cosim_out bits | Net | pll_ctrl port |
|---|---|---|
| 0 to 5 | BAND0 to BAND5 | band[5:0] |
| 6 to 69 | FINE0 to FINE63 | fine[63:0] |
| 70 to 74 | PROP0 to PROP4 | prop[4:0] |
| 75 | DIV_M | div_m |
| 76, 77 | DIV_S0, DIV_S1 | div_s[1:0] |
| 78 | DIV_RST | div_rst |
| 79 | DCO_EN | dco_en |
| 80 | BUF_EN | buf_en |
| 81 | PFD_RST | pfd_rst |
| 82 to 85 | DIV_P0 to DIV_P3 | div_p[3:0] |
| 86 | LOCK | lock |
| 87 | LOL | lol |
| 88 | CAL_FAIL | cal_fail |

Verilated flops with an asynchronous reset respond only to an edge. The shim therefore starts with every input high and clocks REF twice, so that RST_N low at time zero arrives as a falling edge in both domains.

## Presets and reset

With PRE_ENABLE high the sequencer is bypassed, and a bench ties the PRE_ nets to 0 or VDD. While RST_N is low, DIV_RST is high, DCO_EN and BUF_EN are high, PFD_RST is low, and the band, divider and fine outputs follow the presets directly, so the DCO sees the preset codes before CKD4 runs (prop sits at 16, and the fine code is the integer part of the word). DIV_RST falls with RST_N, so the bench times the release against REF. PFD_RST stays low, so the detector is never cleared. With REF already running, the first FB edge is compared with the REF edge before it, and an FB edge that comes early reads as late by nearly a period, which the loop slews before it locks. The first CKD4 edge takes the presets as its current state, so the outputs do not move at the switch-over and the first comparison is acted on. The loop stays in the preset gear, and band hops, re-searches, standby and the gain calibration are off.

With PRE_ENABLE low, DCO_EN and BUF_EN stay low and DIV_RST and PFD_RST high until the sequencer starts after RST_N rises. Band 32, fine 32 and prop 16 are driven meanwhile.

## Timing

| Stage | Delay |
|---|---|
| adc_bridge, rise and fall | 1 ps |
| d_cosim output (clock to output of the logic) | 20 ps, `RTL_COSIM_DELAY` in `mk/rtl.mk` |
| dac_bridge, rise and fall | 10 ps |

The logic samples LATE on the second CKD4 edge after the edge that launched DIV_TC and passes it through a second flop. The prop code moves on the fourth CKD4 edge after that launch edge and the fine code on the fifth, since the delta-sigma modulator registers the new word one edge later. At N = 16 (M = 4, CKD4 about 1 ns) FB follows the launch edge by about one DCO period, so the prop bank changes about 3.7 CKD4 cycles after FB, just before the next FB edge. At N = 12 (M = 3) the change lands just after the next FB edge, so the loop latency there is a little over one reference cycle. In the smoke deck the first DIV_TC is launched by the CKD4 edge at 6 ns, prop crosses code 12 at 10.03 ns and fine crosses 31.5 at 11.03 ns.

The CKD4 domain must close at 1.6 GHz and the REF domain at 250 MHz. PFD_RST is taken from a flop on the falling REF edge, a half-cycle path of 2 ns from the sequencer. The delta-sigma modulator sums the integer and fraction parts of the word and the prop offset apart, so that no 24-bit adder sits ahead of its accumulator. The band-step calibration registers its window mean apart from the 30-bit sum that forms it, so its compares take a cycle of their own. The longest remaining CKD4 path is the boosted prop excess in the filter (shift, subtract, clip and negate).

## Builds and tests

Every target runs from the repository root.

| Command | Result |
|---|---|
| `make -f mk/rtl.mk rtl-lint` | Verilator `-Wall` lint of both tops and a yosys `read_slang` parse |
| `make -f mk/rtl.mk rtl-cosim` | `build/rtl/pll_ctrl_cosim.so` and its model card |
| `make -f mk/rtl.mk rtl-smoke` | runs `cosim_smoke.sp` and `cosim_sequencer.sp` in `build/rtl/smoke`, fails on an ngspice error line, and checks their PASS lines |
| `make -f mk/rtl.mk rtl-test` | the smoke run, the reset test, then `build/rtl/loop_harness`, the closed-loop Verilator test |
| `make -f mk/rtl.mk rtl-reset` | the Icarus reset test, also the sign-off bench `logic`, and a run with no testbench that must fail |

Each smoke deck is its own ngspice run, because two d_cosim instances of this library in one run crash ngspice. `cosim_sequencer.sp` runs with PRE_ENABLE low and checks the start of the sequencer: DCO_EN and BUF_EN rise a few REF edges after RST_N, DIV_RST falls eight reference cycles (32 ns) later, PFD_RST stays high and the first trial band is 32. `cosim_smoke.sp` runs the preset mode. It drives CKD4 from a pulse source at 1 GHz, DIV_TC every fourth clock and LATE high, then low, then alternating each reference cycle. It checks that the reset codes are the presets, that PFD_RST, DIV_P and the status outputs are low, that prop falls to 0 and the fine code falls while LATE is high, that both rise while it is low, and that the alternating decisions bring the boost back to the unboosted step (prop 8 and 24).

The loop harness (`tests/rtl/loop_harness.cpp`) closes pll_ctrl around an event-driven model of the DCO, prescaler, swallow counter, retimer and a tri-state detector with PFD_RST. The DCO has geometric band and fine steps (64/3.5 fine LSB a band unless a case sets the ring's step, 0.08 % a fine LSB), a 0.088 % per C drift and 0.5 ps of walk per reference cycle. It covers the preset-mode checks, cold start at N = 12, 16 and 18, a 10 C ramp in lock, drift of more than a band in lock with ring steps of 18.29, 16.2 and 17.8 fine LSB (lock and LOL must hold and BAND_STEP must end within 0.25 LSB of the ring's step), standby entered from every sequencer state at N = 12, 16 and 18 only once the loop has locked (the CKD4 domain must never take the freeze out of lock) with lock low through standby, wake early and late by half a DCO period after 10 C of drift, DIV_P at every ratio from 12 to 18 and through a ratio change in standby, WAKE_BOOST at the first decision after a wake (7, 3 and 0) and none after a cold start or a loss of lock, standby asked during the search at N = 12 and 18, between the calibration hops and during the search for a new ratio (the held tuning within 1 fine LSB of the lock codes, then a wake 10 C cooler), re-centring both ways, loss of lock two windows after a 1 % step (512 to 528 cycles), the gain calibration's chip on the prop code at A = 2 and 3 (every tracking code 16 -/+ beta plus A times the chip that went with the decision) and with A = 0, the calibration from BETA_MIN and BETA_MAX with windows of 2^18 decisions and the harness's own target and deadband (590 and 130, from its estimates at fixed beta, `--gain-table`), a hop back across a band gap, and two unreachable targets. The band-step calibration runs at N = 12 and 18 with ring steps of 16.2 and 17.8 fine LSB, from words 15 and 49 in a middle band, band 0 and band 63. Standby is requested in each of the eight reference cycles before a hop and the two after it, for the calibration hop and a hop in lock at N = 12, 16 and 18, and the held band and word must give the tuning of the request within 1 fine LSB. Standby asked from six cycles before to two after a hop in lock across a band gap of 70 LSB must still be entered, after the re-search that the hop needs and the cal_fail it sets, and never out of lock. A hop in tracking at N = 12 whose next decision is the 12th equal one (found by replays that force the decisions from a few cycles before the hop) must leave the fine code off its ends and the phase within 25 ps. The ratio cases write 11, 19, 0 and 31 in lock, which must be refused, and change the ratio in lock, in standby and during a search, each of which must relock at the new ratio. Options `--ratio`, `--phase` (ps), `--offset` (fine LSB) and `--seed` run one preset-mode lock instead. Cases that fail today stay in and are listed in `tests/rtl/listed_misses.txt`.

The reset test (`reset_test.sh`, testbench `reset_tb.sv`) compiles pll_ctrl with `iverilog -g2012`, asserts reset with the clocks and every input driven, and counts the output bits that are x or z in reset, just after release and 400 ns later, with preset_enable low and high. Before that it checks its own counter on a value with three unknown bits. Each check also reads every register from 0x0 to 0xD. It prints `reset_unknowns = N` and exits non-zero when any bit is unknown, when it cannot compile or run, or when it stops early.
