SISTEL core with fixed codes: phases at the sampling switches
* The first seed option wins, so the run's own seed comes before the header's.
.include seed.spice
.include header.spice
.include cells.spice
.include levels.spice
.include run_params.spice

* supply and fixed inputs, each through 100 ohm
* REF stays low and PFD_RST high, so the detector idles while the divider loads the DCO at N = 16.
Vdd VDD 0 {vdd}
Vref REF_SOURCE 0 0
Rref REF_SOURCE REF 100
Vpfd_rst PFD_RST_SOURCE 0 {vdd}
Rpfd_rst PFD_RST_SOURCE PFD_RST 100
Vbuf_en BUF_EN_SOURCE 0 {vdd}
Rbuf_en BUF_EN_SOURCE BUF_EN 100
Vdco_en DCO_EN_SOURCE 0 pwl(0 0 100p 0 120p {vdd})
Rdco_en DCO_EN_SOURCE DCO_EN 100
Vdiv_rst DIV_RST_SOURCE 0 pwl(0 {vdd} 300p {vdd} 320p 0)
Rdiv_rst DIV_RST_SOURCE DIV_RST 100
.include code_sources.spice

Xcore VDD 0 REF PH0 PH90 PH180 PH270 LATE CKD4 DIV_TC DCO_EN BUF_EN PFD_RST
+ BAND0 BAND1 BAND2 BAND3 BAND4 BAND5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30
+ FINE31 FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45
+ FINE46 FINE47 FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60
+ FINE61 FINE62 FINE63
+ PROP0 PROP1 PROP2 PROP3 PROP4 DIV_M DIV_S0 DIV_S1 DIV_RST DIV_P0 DIV_P1 DIV_P2 DIV_P3
+ pll_core mis={mis_run}

.option method=trap
* TSPC nodes float while a clock is static and barely leak when cold
.option rshunt=1e9
* The start from zero node voltages avoids an operating point that fails when cold.
.tran 1p {t_stop} {t_from} {max_step} uic
.control
save v(ph0) v(ph90) v(ph180) v(ph270)
run
* one time column and a header line of vector names, as the measurement reads it
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(ph0) v(ph90) v(ph180) v(ph270)
echo "end of run"
quit
.endc
.end
