SISTEL core with fixed codes: output frequency and divider delays for the loop's preset
.include header.spice
.include cells.spice
.include levels.spice
.include tune_params.spice

* supply and fixed inputs; REF held low and the detector idle, divider running so the DCO sees its loads
Vdd VDD 0 {vdd}
Vref REF 0 0
Vpfd_rst PFD_RST 0 {vdd}
Vdco_en DCO_EN 0 pwl(0 0 100p 0 120p {vdd})
Vbuf_en BUF_EN 0 {vdd}
Vdiv_m DIV_M 0 {vdd}
Vdiv_s0 DIV_S0 0 0
Vdiv_s1 DIV_S1 0 0
Vdiv_rst DIV_RST 0 pwl(0 {vdd} 300p {vdd} 320p 0)
Vdiv_p0 DIV_P0 0 0
Vdiv_p1 DIV_P1 0 0
Vdiv_p2 DIV_P2 0 0
Vdiv_p3 DIV_P3 0 0
.include code_sources.spice

Xcore VDD 0 REF PH0 PH90 PH180 PH270 LATE CKD4 DIV_TC DCO_EN BUF_EN PFD_RST BAND0 BAND1 BAND2 BAND3
+ BAND4 BAND5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12
+ FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26
+ FINE27 FINE28 FINE29 FINE30 FINE31 FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40
+ FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54
+ FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63 PROP0 PROP1 PROP2 PROP3 PROP4 DIV_M
+ DIV_S0 DIV_S1 DIV_RST DIV_P0 DIV_P1 DIV_P2 DIV_P3 pll_core

.option method=trap
* TSPC nodes float while a clock is static and barely leak when cold, so every node gets a 1 Gohm shunt
.option rshunt=1e9
* Newton fails on the ring's fastest edges at the default 1 pA, as in the dco bench
.option abstol=1e-9 vntol=1e-5
.csparam vhalf={vdd/2}
.csparam t_switch={t_switch}
.csparam t_settle={t_settle}
* Same maximum step and start as the loop run: trap's step moves the oscillator's f (by 0.2 % at 5 ps
* and 0.03 % at 2 ps against 1 ps, at tt), and the start from zero node voltages avoids an operating
* point that fails when cold.
.tran 5p {t_stop} 0 {max_step} uic
.control
save v(ph0) v(xcore.ckdco) v(ckd4) v(div_tc) v(xcore.fb)
run
meas tran tune_t0 when v(ph0)=$&vhalf rise=8 td=$&t_settle
meas tran tune_t1 when v(ph0)=$&vhalf rise=24 td=$&t_settle
let tune_f_ghz = 16 / (tune_t1 - tune_t0) / 1e9
print tune_f_ghz
print tune_t1

* second code after the switch, where the run has one
if t_switch > 0
  meas tran step_t0 when v(ph0)=$&vhalf rise=8 td=$&t_switch
  meas tran step_t1 when v(ph0)=$&vhalf rise=24 td=$&t_switch
  let step_f_ghz = 16 / (step_t1 - step_t0) / 1e9
  print step_f_ghz
end

* divider delays from the DCO clock edge that launches each output, for the behavioural divider
meas tran fb_rise when v(xcore.fb)=$&vhalf rise=2
meas tran fb_fall when v(xcore.fb)=$&vhalf fall=2
meas tran ckd4_rise when v(ckd4)=$&vhalf rise=4
meas tran tc_rise when v(div_tc)=$&vhalf rise=2
meas tran clock_fb_rise when v(xcore.ckdco)=$&vhalf rise=last to=$&fb_rise
meas tran clock_fb_fall when v(xcore.ckdco)=$&vhalf rise=last to=$&fb_fall
meas tran clock_ckd4 when v(xcore.ckdco)=$&vhalf rise=last to=$&ckd4_rise
meas tran clock_tc when v(xcore.ckdco)=$&vhalf rise=last to=$&tc_rise
let fb_rise_delay_ps = (fb_rise - clock_fb_rise)*1e12
let fb_fall_delay_ps = (fb_fall - clock_fb_fall)*1e12
let ckd4_delay_ps = (ckd4_rise - clock_ckd4)*1e12
let tc_delay_ps = (tc_rise - clock_tc)*1e12
print fb_rise_delay_ps
print fb_fall_delay_ps
print ckd4_delay_ps
print tc_delay_ps
quit
.endc
.end
