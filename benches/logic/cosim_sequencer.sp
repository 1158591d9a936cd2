* pll_ctrl d_cosim smoke run with the sequencer on
.option seed=1
.temp 25
.param vdd=0.7
.param cap_scale=1.0
.include ../../build/rtl/pll_ctrl_cosim.sp
.include pll_ctrl.sp

* PRE_ENABLE and every other preset are low. RST_N rises at 5 ns and REF runs at 250 MHz
* from 1 ns. CKD4 and DIV_TC run as in the preset smoke run, though no DCO is here, so
* only the start of the sequencer is checked.
Vrst_n RST_N 0 PWL(0 0 5n 0 5.01n {vdd})
Vref REF 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Vstandby STANDBY 0 0
Vckd4 CKD4 0 PULSE(0 {vdd} 6n 10p 10p 490p 1n)
Vdiv_tc DIV_TC 0 PULSE(0 {vdd} 6.05n 10p 10p 990p 4n)
Vlate LATE 0 0
Vpre_band0 PRE_BAND0 0 0
Vpre_band1 PRE_BAND1 0 0
Vpre_band2 PRE_BAND2 0 0
Vpre_band3 PRE_BAND3 0 0
Vpre_band4 PRE_BAND4 0 0
Vpre_band5 PRE_BAND5 0 0
Vpre_div_m PRE_DIV_M 0 0
Vpre_div_s0 PRE_DIV_S0 0 0
Vpre_div_s1 PRE_DIV_S1 0 0
Vpre_word0 PRE_WORD0 0 0
Vpre_word1 PRE_WORD1 0 0
Vpre_word2 PRE_WORD2 0 0
Vpre_word3 PRE_WORD3 0 0
Vpre_word4 PRE_WORD4 0 0
Vpre_word5 PRE_WORD5 0 0
Vpre_word6 PRE_WORD6 0 0
Vpre_word7 PRE_WORD7 0 0
Vpre_word8 PRE_WORD8 0 0
Vpre_word9 PRE_WORD9 0 0
Vpre_word10 PRE_WORD10 0 0
Vpre_word11 PRE_WORD11 0 0
Vpre_word12 PRE_WORD12 0 0
Vpre_word13 PRE_WORD13 0 0
Vpre_word14 PRE_WORD14 0 0
Vpre_word15 PRE_WORD15 0 0
Vpre_word16 PRE_WORD16 0 0
Vpre_word17 PRE_WORD17 0 0
Vpre_word18 PRE_WORD18 0 0
Vpre_word19 PRE_WORD19 0 0
Vpre_word20 PRE_WORD20 0 0
Vpre_word21 PRE_WORD21 0 0
Vpre_track PRE_TRACK 0 0
Vpre_enable PRE_ENABLE 0 0

Xctrl CKD4 DIV_TC LATE RST_N REF STANDBY PRE_BAND0 PRE_BAND1 PRE_BAND2 PRE_BAND3 PRE_BAND4 PRE_BAND5
+ PRE_DIV_M PRE_DIV_S0 PRE_DIV_S1 PRE_WORD0 PRE_WORD1 PRE_WORD2 PRE_WORD3 PRE_WORD4 PRE_WORD5
+ PRE_WORD6 PRE_WORD7 PRE_WORD8 PRE_WORD9 PRE_WORD10 PRE_WORD11 PRE_WORD12 PRE_WORD13 PRE_WORD14
+ PRE_WORD15 PRE_WORD16 PRE_WORD17 PRE_WORD18 PRE_WORD19 PRE_WORD20 PRE_WORD21 PRE_TRACK PRE_ENABLE
+ BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9
+ FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23
+ FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31 FINE32 FINE33 FINE34 FINE35 FINE36 FINE37
+ FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49 FINE50 FINE51
+ FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63 PROP0 PROP1
+ PROP2 PROP3 PROP4 DIV_M DIV_S0 DIV_S1 DIV_RST DCO_EN BUF_EN PFD_RST DIV_P0 DIV_P1 DIV_P2 DIV_P3
+ LOCK LOL CAL_FAIL pll_ctrl

* enables as one code (DCO_EN + 2 BUF_EN + 4 DIV_RST + 8 PFD_RST), and the band
Benable enable_code 0 V={(v(DCO_EN)+2*v(BUF_EN)+4*v(DIV_RST)+8*v(PFD_RST))/vdd}
Bband band_code 0 V={(v(BAND0)+2*v(BAND1)+4*v(BAND2)+8*v(BAND3)+16*v(BAND4)+32*v(BAND5))/vdd}

.control
tran 5p 80n
meas tran enable_reset find v(enable_code) at=3n
meas tran enable_started find v(enable_code) at=30n
meas tran enable_released find v(enable_code) at=70n
meas tran band_search find v(band_code) at=70n
meas tran dco_on when v(DCO_EN)=0.35 rise=1
meas tran div_release when v(DIV_RST)=0.35 fall=1

let failures = 0
if abs(enable_reset - 12) > 0.1 | abs(enable_started - 15) > 0.1 | abs(enable_released - 11) > 0.1
  echo "check sequencer enables: FAIL"
  let failures = failures + 1
end
if abs(div_release - dco_on - 32n) > 0.1n | abs(band_search - 32) > 0.1
  echo "check divider release and first band: FAIL"
  let failures = failures + 1
end
echo "check enables: reset $&enable_reset, 30 ns $&enable_started, 70 ns $&enable_released"
echo "check DCO_EN at $&dco_on s, DIV_RST falls at $&div_release s, band $&band_search"
if failures = 0
  echo "smoke: PASS"
else
  echo "smoke: FAIL"
end
quit
.endc

.end
