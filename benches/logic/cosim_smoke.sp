* pll_ctrl d_cosim smoke run
.option seed=1
.temp 25
.param vdd=0.7
.param cap_scale=1.0
.include ../../build/rtl/pll_ctrl_cosim.sp
.include pll_ctrl.sp

* Presets are band 16, M = 4, S = 0, integral word 32.0, acquisition gear, enabled.
* RST_N rises at 5 ns and CKD4 starts at 6 ns with a 1 ns period. DIV_TC is launched
* 50 ps after every fourth CKD4 edge. LATE is high until 150 ns, low until 280 ns, and
* then alternates every reference cycle. REF runs at 250 MHz and STANDBY is low.
Vrst_n RST_N 0 PWL(0 0 5n 0 5.01n {vdd})
Vref REF 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Vstandby STANDBY 0 0
Vckd4 CKD4 0 PULSE(0 {vdd} 6n 10p 10p 490p 1n)
Vdiv_tc DIV_TC 0 PULSE(0 {vdd} 6.05n 10p 10p 990p 4n)
Vlate LATE 0 PWL(0 {vdd} 150n {vdd} 150.01n 0 280n 0 280.01n {vdd} 284n {vdd} 284.01n 0
+ 288n 0 288.01n {vdd} 292n {vdd} 292.01n 0 296n 0 296.01n {vdd} 300n {vdd} 300.01n 0
+ 304n 0 304.01n {vdd} 308n {vdd} 308.01n 0 312n 0 312.01n {vdd} 316n {vdd} 316.01n 0
+ 320n 0 320.01n {vdd} 324n {vdd} 324.01n 0 328n 0 328.01n {vdd} 332n {vdd} 332.01n 0
+ 336n 0 336.01n {vdd} 340n {vdd} 340.01n 0 344n 0 344.01n {vdd} 348n {vdd} 348.01n 0
+ 352n 0 352.01n {vdd} 356n {vdd} 356.01n 0)
Vpre_band0 PRE_BAND0 0 0
Vpre_band1 PRE_BAND1 0 0
Vpre_band2 PRE_BAND2 0 0
Vpre_band3 PRE_BAND3 0 0
Vpre_band4 PRE_BAND4 0 {vdd}
Vpre_band5 PRE_BAND5 0 0
Vpre_div_m PRE_DIV_M 0 {vdd}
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
Vpre_word21 PRE_WORD21 0 {vdd}
Vpre_track PRE_TRACK 0 0
Vpre_enable PRE_ENABLE 0 {vdd}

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

* codes as voltages for the checks
Bfine fine_code 0 V={(v(FINE0)+v(FINE1)+v(FINE2)+v(FINE3)+v(FINE4)+v(FINE5)+v(FINE6)+v(FINE7)+
+ v(FINE8)+v(FINE9)+v(FINE10)+v(FINE11)+v(FINE12)+v(FINE13)+v(FINE14)+v(FINE15)+v(FINE16)+
+ v(FINE17)+v(FINE18)+v(FINE19)+v(FINE20)+v(FINE21)+v(FINE22)+v(FINE23)+v(FINE24)+v(FINE25)+
+ v(FINE26)+v(FINE27)+v(FINE28)+v(FINE29)+v(FINE30)+v(FINE31)+v(FINE32)+v(FINE33)+v(FINE34)+
+ v(FINE35)+v(FINE36)+v(FINE37)+v(FINE38)+v(FINE39)+v(FINE40)+v(FINE41)+v(FINE42)+v(FINE43)+
+ v(FINE44)+v(FINE45)+v(FINE46)+v(FINE47)+v(FINE48)+v(FINE49)+v(FINE50)+v(FINE51)+v(FINE52)+
+ v(FINE53)+v(FINE54)+v(FINE55)+v(FINE56)+v(FINE57)+v(FINE58)+v(FINE59)+v(FINE60)+v(FINE61)+
+ v(FINE62)+v(FINE63))/vdd}
Bprop prop_code 0 V={(v(PROP0)+2*v(PROP1)+4*v(PROP2)+8*v(PROP3)+16*v(PROP4))/vdd}
Bband band_code 0 V={(v(BAND0)+2*v(BAND1)+4*v(BAND2)+8*v(BAND3)+16*v(BAND4)+32*v(BAND5))/vdd}
Bflags flag_code 0 V={(v(PFD_RST)+v(LOCK)+v(LOL)+v(CAL_FAIL))/vdd}
Bwake wake_code 0 V={(v(DIV_P0)+2*v(DIV_P1)+4*v(DIV_P2)+8*v(DIV_P3))/vdd}

.control
tran 5p 360n
meas tran fine_reset find v(fine_code) at=3n
meas tran prop_reset find v(prop_code) at=3n
meas tran band_reset find v(band_code) at=3n
meas tran div_rst_reset find v(DIV_RST) at=3n
meas tran div_rst_run find v(DIV_RST) at=5.5n
meas tran dco_en_run find v(DCO_EN) at=5.5n
meas tran flags_reset find v(flag_code) at=3n
meas tran flags_run find v(flag_code) at=358n
meas tran wake_reset find v(wake_code) at=3n
meas tran wake_run find v(wake_code) at=358n
meas tran prop_late find v(prop_code) at=148n
meas tran fine_late find v(fine_code) at=148n
meas tran prop_early find v(prop_code) at=278n
meas tran fine_early find v(fine_code) at=278n
meas tran prop_toggle_a find v(prop_code) at=354n
meas tran prop_toggle_b find v(prop_code) at=358n
meas tran prop_first when v(prop_code)=12 fall=1
meas tran fine_first when v(fine_code)=31.5 fall=1

let failures = 0
if abs(fine_reset - 32) > 0.1 | abs(prop_reset - 16) > 0.1 | abs(band_reset - 16) > 0.1
  echo "check reset codes: FAIL"
  let failures = failures + 1
end
if div_rst_reset < 0.6 | div_rst_run > 0.1 | dco_en_run < 0.6
  echo "check divider reset and enable: FAIL"
  let failures = failures + 1
end
if flags_reset > 0.1 | flags_run > 0.1 | abs(wake_reset - 10) > 0.1 | abs(wake_run - 10) > 0.1
  echo "check detector reset and status low, wake preset 10 at N = 16: FAIL"
  let failures = failures + 1
end
if prop_late > 0.1 | fine_late > 31
  echo "check codes fall while late: FAIL"
  let failures = failures + 1
end
if prop_early < 30.9 | fine_early < fine_late + 1
  echo "check codes rise while early: FAIL"
  let failures = failures + 1
end
if abs(prop_toggle_a + prop_toggle_b - 32) > 0.1 | abs(prop_toggle_a - prop_toggle_b) < 15.9
  echo "check unboosted step while alternating: FAIL"
  let failures = failures + 1
end
echo "check fine code: reset $&fine_reset, late $&fine_late, early $&fine_early"
echo "check prop code: reset $&prop_reset, late $&prop_late, early $&prop_early, alternating $&prop_toggle_a $&prop_toggle_b"
echo "check first bank changes: prop at $&prop_first s, fine at $&fine_first s"
if failures = 0
  echo "smoke: PASS"
else
  echo "smoke: FAIL"
end
quit
.endc

.end
