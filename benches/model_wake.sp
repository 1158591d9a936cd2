SISTEL core waking from standby with held codes: the first comparisons at one ratio
.param tref=4n
.include header.spice
.include cells.spice
.include levels.spice
.include temp.spice
.include codes.spice
.include divider.spice
.include run.spice

Vdd VDD 0 {vdd}

* 250 MHz reference from an on-chip clock driver of about 200 ohm; its first edge is the wake edge
Vref REF_SRC 0 pulse(0 {vdd} {t_ref0} 20p 20p {tref/2-20p} {tref})
Rref REF_SRC REF 200

* Standby and wake as the logic drives them: 20 ps after REF crosses half supply, with 10 ps edges.
* DCO_EN, BUF_EN and DIV_RST change on the wake edge, PFD_RST on the falling REF edge that follows.
* The run starts in standby from zero node voltages, where a long standby leaves the open plates.
.param t_wake={t_ref0 + 30p} t_detect={t_ref0 + tref/2 + 30p}
Vdco_en DCO_EN 0 pwl(0 0 {t_wake} 0 {t_wake + 10p} {vdd})
Vbuf_en BUF_EN 0 pwl(0 0 {t_wake} 0 {t_wake + 10p} {vdd})
Vdiv_rst DIV_RST 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake + 10p} 0)
Vpfd_rst PFD_RST 0 pwl(0 {vdd} {t_detect} {vdd} {t_detect + 10p} 0)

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
.option abstol=1e-9 vntol=1e-5
.tran 5p {t_stop} 0 2p uic
.control
save v(ref) v(xcore.fb) v(late) v(pfd_rst)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(xcore.fb) v(late) v(pfd_rst)
rusage time
echo "end of run"
quit
.endc
.end
