# pll_ctrl in ngspice

The loop logic runs in ngspice as Verilated SystemVerilog inside an XSPICE d_cosim instance. The subcircuit `pll_ctrl` in `pll_ctrl.sp` holds the input adc_bridges, the d_cosim instance and the output dac_bridges, so an analog bench connects it through plain nets. Inputs switch at half of `vdd`. Outputs swing from 0 to `vdd` with 10 ps rise and fall times.

The Verilated model sits behind the wrapper `pll_ctrl_cosim`, which has exactly one input vector and one output vector, because vlnggen reorders ports. The shared library is built by `mk/rtl.mk` together with a one-line model card, `build/rtl/pll_ctrl_cosim.sp`, that gives the library's absolute path in the tree it was built in. A deck includes that card before the subcircuit:

```
.include /path/to/repo/build/rtl/pll_ctrl_cosim.sp
.include /path/to/repo/benches/logic/pll_ctrl.sp
Xctrl CKD4 DIV_TC LATE RST_N PRE_BAND0 ... PRE_ENABLE BAND0 ... BUF_EN pll_ctrl
```

A deck that writes its own card must name the model `pll_ctrl_cosim` and set its `delay`, which otherwise defaults to 1 ns.

## Vector bit order

Bit i of a vector is the i-th node in the d_cosim bracket list, least significant bit first. The library carries its own d_cosim shim (`cosim_shim.cpp`), because the shim shipped with vlnggen reaches port bits by shifting an int and so cannot carry vectors wider than 32 bits. Note that the shipped shim also numbers bits from the most significant end.

| cosim_in bits | Net | pll_ctrl port |
|---|---|---|
| 0 | CKD4 | clk_ckd4 |
| 1 | DIV_TC | div_tc |
| 2 | LATE | late |
| 3 | RST_N | rst_n |
| 4 to 8 | PRE_BAND0 to PRE_BAND4 | preset_band[4:0] |
| 9 | PRE_DIV_M | preset_div_m (1 for M = 4) |
| 10, 11 | PRE_DIV_S0, PRE_DIV_S1 | preset_div_s[1:0] |
| 12 to 33 | PRE_WORD0 to PRE_WORD21 | preset_word[21:0], 6 integer and 16 fraction bits |
| 34 | PRE_TRACK | preset_track (0 acquisition, 1 tracking) |
| 35 | PRE_ENABLE | preset_enable |

| cosim_out bits | Net | pll_ctrl port |
|---|---|---|
| 0 to 4 | BAND0 to BAND4 | band[4:0] |
| 5 to 68 | FINE0 to FINE63 | fine[63:0] |
| 69 to 73 | PROP0 to PROP4 | prop[4:0] |
| 74 | DIV_M | div_m |
| 75, 76 | DIV_S0, DIV_S1 | div_s[1:0] |
| 77 | DIV_RST | div_rst |
| 78 | DCO_EN | dco_en |
| 79 | BUF_EN | buf_en |

## Presets and reset

Until the sequencer, band search and register block are in, the band, divider ratio, initial integral word, gear and enable come from the PRE_ nets, which a bench ties to 0 or VDD. RST_N low asserts reset at once. While it is low, DIV_RST is high and the band, divider and fine outputs follow the presets directly, so the DCO sees the preset codes before CKD4 runs (prop sits at its idle code 16, and the fine code is the integer part of the word). DIV_RST falls with RST_N, so the bench times the release against REF. The clk_ckd4 reset synchroniser releases on the second CKD4 edge after that, and the registers load the presets on both edges, so the outputs do not move at the switch-over. PRE_ENABLE low keeps DCO_EN and BUF_EN low and DIV_RST high.

## Timing

| Stage | Delay |
|---|---|
| adc_bridge, rise and fall | 1 ps |
| d_cosim output (clock to output of the logic) | 20 ps, `RTL_COSIM_DELAY` in `mk/rtl.mk` |
| dac_bridge, rise and fall | 10 ps |

The logic samples LATE on the second CKD4 edge after the edge that launched DIV_TC and passes it through a second flop. The prop code moves on the fourth CKD4 edge after that launch edge and the fine code on the fifth, since the delta-sigma modulator registers the new word one edge later. At N = 16 (M = 4, CKD4 about 1 ns) FB follows the launch edge by about one DCO period, so the prop bank changes about 3.7 CKD4 cycles after FB and the fine bank about 4.7 cycles after FB. The prop change lands just before the next FB edge, which gives the loop one reference cycle of latency. In the smoke deck, where the first counted DIV_TC is launched by the CKD4 edge at 10 ns, prop crosses code 12 at 14.03 ns and fine crosses 31.5 at 15.03 ns.

## Builds and runs

Every target runs from the repository root.

| Command | Result |
|---|---|
| `make -f mk/rtl.mk rtl-lint` | Verilator `-Wall` lint of both tops and a yosys `read_slang` parse |
| `make -f mk/rtl.mk rtl-cosim` | `build/rtl/pll_ctrl_cosim.so` and its model card |
| `make -f mk/rtl.mk rtl-test` | builds and runs `build/rtl/loop_harness`, the closed-loop Verilator test |
| `make -f mk/rtl.mk rtl-smoke` | runs `cosim_smoke.sp` in `build/rtl/smoke` and checks its PASS line |

`cosim_smoke.sp` drives CKD4 from a pulse source at 1 GHz, DIV_TC every fourth clock and LATE high, then low, then alternating each reference cycle. It checks that the reset codes are the presets, that prop falls to 0 and the fine code falls while LATE is high, that both rise while it is low, and that the alternating decisions bring the boost back to the unboosted step (prop 8 and 24).
