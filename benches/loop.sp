SISTEL closed loop: core on transistors, loop logic Verilated in d_cosim
.include header.spice
.include cells.spice
.include levels.spice
.include logic.spice
.include loop_params.spice

* supply of the core; the logic's power comes from the flow
Vdd VDD 0 {vdd}

* 250 MHz reference from an on-chip clock driver of about 200 ohm
Vref REF_SRC 0 pulse(0 {vdd*ref_on} {t_ref0} 20p 20p {tref/2-20p} {tref})
Rref REF_SRC REF 200

* logic reset, released after the ring has started; no standby request
Vrst RST_N 0 pwl(0 0 {t_release} 0 {t_release+20p} {vdd})
Vstandby STANDBY 0 0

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

Xcore VDD 0 REF PH0 PH90 PH180 PH270 LATE CKD4 DIV_TC DCO_EN BUF_EN PFD_RST BAND0 BAND1 BAND2 BAND3
+ BAND4 BAND5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12
+ FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26
+ FINE27 FINE28 FINE29 FINE30 FINE31 FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40
+ FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54
+ FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63 PROP0 PROP1 PROP2 PROP3 PROP4 DIV_M
+ DIV_S0 DIV_S1 DIV_RST DIV_P0 DIV_P1 DIV_P2 DIV_P3 pll_core

* trap with at least 50 steps a DCO cycle (max_step). The run starts from zero node voltages (uic),
* because the operating point does not converge with the logic's outputs still undefined at time zero.
.option method=trap
* TSPC nodes float while a clock is static and barely leak when cold, so every node gets a 1 Gohm shunt
.option rshunt=1e9
* Newton fails on the ring's fastest edges at the default 1 pA, as in the dco bench
.option abstol=1e-9 vntol=1e-5
.csparam vhalf={vdd/2}
.csparam t_release={t_release}
.tran 5p {t_stop} 0 {max_step} uic
.control
save v(ref) v(xcore.fb) v(ph0) v(xcore.ckdco) v(ckd4) i(vdd)
run
meas tran fb_first when v(xcore.fb)=$&vhalf rise=1 from=$&t_release
let ref = v(ref)
let fb = v(xcore.fb)
let ph0 = v(ph0)
let isupply = i(vdd)
let ckdco = v(xcore.ckdco)
let ckd4 = v(ckd4)
set wr_singlescale
set wr_vecnames
wrdata loop.txt ref fb ph0 isupply ckdco ckd4
let t_end = time[length(time) - 1]
print t_end
rusage time
echo "end of run"
quit
.endc
.end
