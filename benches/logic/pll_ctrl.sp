* pll_ctrl logic, Verilated through d_cosim, with bridges to plain nets
* The deck must define model pll_ctrl_cosim, e.g. by including build/rtl/pll_ctrl_cosim.sp.

.subckt pll_ctrl CKD4 DIV_TC LATE RST_N REF STANDBY PRE_BAND0 PRE_BAND1 PRE_BAND2 PRE_BAND3
+ PRE_BAND4 PRE_BAND5 PRE_DIV_M PRE_DIV_S0 PRE_DIV_S1 PRE_WORD0 PRE_WORD1 PRE_WORD2 PRE_WORD3
+ PRE_WORD4 PRE_WORD5 PRE_WORD6 PRE_WORD7 PRE_WORD8 PRE_WORD9 PRE_WORD10 PRE_WORD11 PRE_WORD12
+ PRE_WORD13 PRE_WORD14 PRE_WORD15 PRE_WORD16 PRE_WORD17 PRE_WORD18 PRE_WORD19 PRE_WORD20 PRE_WORD21
+ PRE_TRACK PRE_ENABLE BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6
+ FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20
+ FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31 FINE32 FINE33 FINE34
+ FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48
+ FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62
+ FINE63 PROP0 PROP1 PROP2 PROP3 PROP4 DIV_M DIV_S0 DIV_S1 DIV_RST DCO_EN BUF_EN PFD_RST DIV_P0
+ DIV_P1 DIV_P2 DIV_P3 LOCK LOL CAL_FAIL

* inputs, one threshold at half supply
Ain [ CKD4 DIV_TC LATE RST_N REF STANDBY PRE_BAND0 PRE_BAND1 PRE_BAND2 PRE_BAND3 PRE_BAND4 PRE_BAND5
+ PRE_DIV_M PRE_DIV_S0 PRE_DIV_S1 PRE_WORD0 PRE_WORD1 PRE_WORD2 PRE_WORD3 PRE_WORD4 PRE_WORD5
+ PRE_WORD6 PRE_WORD7 PRE_WORD8 PRE_WORD9 PRE_WORD10 PRE_WORD11 PRE_WORD12 PRE_WORD13 PRE_WORD14
+ PRE_WORD15 PRE_WORD16 PRE_WORD17 PRE_WORD18 PRE_WORD19 PRE_WORD20 PRE_WORD21 PRE_TRACK PRE_ENABLE
+ ] [ d_ckd4 d_div_tc d_late d_rst_n d_ref d_standby d_pre_band0 d_pre_band1 d_pre_band2 d_pre_band3
+ d_pre_band4 d_pre_band5 d_pre_div_m d_pre_div_s0 d_pre_div_s1 d_pre_word0 d_pre_word1 d_pre_word2
+ d_pre_word3 d_pre_word4 d_pre_word5 d_pre_word6 d_pre_word7 d_pre_word8 d_pre_word9 d_pre_word10
+ d_pre_word11 d_pre_word12 d_pre_word13 d_pre_word14 d_pre_word15 d_pre_word16 d_pre_word17
+ d_pre_word18 d_pre_word19 d_pre_word20 d_pre_word21 d_pre_track d_pre_enable ] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* logic, cosim_in and cosim_out least significant bit first
Actrl [ d_ckd4 d_div_tc d_late d_rst_n d_ref d_standby d_pre_band0 d_pre_band1 d_pre_band2
+ d_pre_band3 d_pre_band4 d_pre_band5 d_pre_div_m d_pre_div_s0 d_pre_div_s1 d_pre_word0 d_pre_word1
+ d_pre_word2 d_pre_word3 d_pre_word4 d_pre_word5 d_pre_word6 d_pre_word7 d_pre_word8 d_pre_word9
+ d_pre_word10 d_pre_word11 d_pre_word12 d_pre_word13 d_pre_word14 d_pre_word15 d_pre_word16
+ d_pre_word17 d_pre_word18 d_pre_word19 d_pre_word20 d_pre_word21 d_pre_track d_pre_enable ] [
+ q_band0 q_band1 q_band2 q_band3 q_band4 q_band5 q_fine0 q_fine1 q_fine2 q_fine3 q_fine4 q_fine5
+ q_fine6 q_fine7 q_fine8 q_fine9 q_fine10 q_fine11 q_fine12 q_fine13 q_fine14 q_fine15 q_fine16
+ q_fine17 q_fine18 q_fine19 q_fine20 q_fine21 q_fine22 q_fine23 q_fine24 q_fine25 q_fine26 q_fine27
+ q_fine28 q_fine29 q_fine30 q_fine31 q_fine32 q_fine33 q_fine34 q_fine35 q_fine36 q_fine37 q_fine38
+ q_fine39 q_fine40 q_fine41 q_fine42 q_fine43 q_fine44 q_fine45 q_fine46 q_fine47 q_fine48 q_fine49
+ q_fine50 q_fine51 q_fine52 q_fine53 q_fine54 q_fine55 q_fine56 q_fine57 q_fine58 q_fine59 q_fine60
+ q_fine61 q_fine62 q_fine63 q_prop0 q_prop1 q_prop2 q_prop3 q_prop4 q_div_m q_div_s0 q_div_s1
+ q_div_rst q_dco_en q_buf_en q_pfd_rst q_div_p0 q_div_p1 q_div_p2 q_div_p3 q_lock q_lol q_cal_fail
+ ] pll_ctrl_cosim

* outputs at 0 and VDD
Aout [ q_band0 q_band1 q_band2 q_band3 q_band4 q_band5 q_fine0 q_fine1 q_fine2 q_fine3 q_fine4
+ q_fine5 q_fine6 q_fine7 q_fine8 q_fine9 q_fine10 q_fine11 q_fine12 q_fine13 q_fine14 q_fine15
+ q_fine16 q_fine17 q_fine18 q_fine19 q_fine20 q_fine21 q_fine22 q_fine23 q_fine24 q_fine25 q_fine26
+ q_fine27 q_fine28 q_fine29 q_fine30 q_fine31 q_fine32 q_fine33 q_fine34 q_fine35 q_fine36 q_fine37
+ q_fine38 q_fine39 q_fine40 q_fine41 q_fine42 q_fine43 q_fine44 q_fine45 q_fine46 q_fine47 q_fine48
+ q_fine49 q_fine50 q_fine51 q_fine52 q_fine53 q_fine54 q_fine55 q_fine56 q_fine57 q_fine58 q_fine59
+ q_fine60 q_fine61 q_fine62 q_fine63 q_prop0 q_prop1 q_prop2 q_prop3 q_prop4 q_div_m q_div_s0
+ q_div_s1 q_div_rst q_dco_en q_buf_en q_pfd_rst q_div_p0 q_div_p1 q_div_p2 q_div_p3 q_lock q_lol
+ q_cal_fail ] [ BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7
+ FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21
+ FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31 FINE32 FINE33 FINE34 FINE35
+ FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49
+ FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63
+ PROP0 PROP1 PROP2 PROP3 PROP4 DIV_M DIV_S0 DIV_S1 DIV_RST DCO_EN BUF_EN PFD_RST DIV_P0 DIV_P1
+ DIV_P2 DIV_P3 LOCK LOL CAL_FAIL ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=10p t_fall=10p

.ends pll_ctrl
