* SISTEL core: DCO, output buffers, divider and detector
.subckt pll_core
+ VDD VSS REF PH0 PH90 PH180 PH270 LATE CKD4 DIV_TC DCO_EN BUF_EN PFD_RST
+ BAND0 BAND1 BAND2 BAND3 BAND4 BAND5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14
+ FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28
+ FINE29 FINE30 FINE31 FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42
+ FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56
+ FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63 PROP0 PROP1 PROP2 PROP3 PROP4 DIV_M DIV_S0
+ DIV_S1 DIV_RST DIV_P0 DIV_P1 DIV_P2 DIV_P3
+ mis=0 det_wire=1

* oscillator
Xdco
+ VDD VSS DCO_EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7
+ FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21
+ FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31 FINE32 FINE33 FINE34 FINE35
+ FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49
+ FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63
+ PROP0 PROP1 PROP2 PROP3 PROP4 TAP0 TAP90 TAP180 TAP270 CKDCO
+ dco mis={mis}

* output phases
Xbuf0 VDD VSS TAP0 BUF_EN PH0 output_buffer mis={mis}
Xbuf90 VDD VSS TAP90 BUF_EN PH90 output_buffer mis={mis}
Xbuf180 VDD VSS TAP180 BUF_EN PH180 output_buffer mis={mis}
Xbuf270 VDD VSS TAP270 BUF_EN PH270 output_buffer mis={mis}

* feedback divider and retimer
Xdiv VDD VSS CKDCO DIV_M DIV_S0 DIV_S1 DIV_RST DIV_P0 DIV_P1 DIV_P2 DIV_P3 CKD4 DIV_TC FB divider mis={mis}

* detector and arbiter
Xdet VDD VSS REF FB PFD_RST LATE detector mis={mis} det_wire={det_wire}

* wires between blocks
Cw_REF REF VSS {1f*det_wire*cap_scale}
Cw_PH0 PH0 VSS {1f*cap_scale}
Cw_PH90 PH90 VSS {1f*cap_scale}
Cw_PH180 PH180 VSS {1f*cap_scale}
Cw_PH270 PH270 VSS {1f*cap_scale}
Cw_LATE LATE VSS {1f*cap_scale}
Cw_CKD4 CKD4 VSS {1f*cap_scale}
Cw_DIV_TC DIV_TC VSS {1f*cap_scale}
Cw_DCO_EN DCO_EN VSS {1f*cap_scale}
Cw_BUF_EN BUF_EN VSS {1f*cap_scale}
Cw_PFD_RST PFD_RST VSS {1f*cap_scale}
Cw_BAND0 BAND0 VSS {1f*cap_scale}
Cw_BAND1 BAND1 VSS {1f*cap_scale}
Cw_BAND2 BAND2 VSS {1f*cap_scale}
Cw_BAND3 BAND3 VSS {1f*cap_scale}
Cw_BAND4 BAND4 VSS {1f*cap_scale}
Cw_BAND5 BAND5 VSS {1f*cap_scale}
Cw_FINE0 FINE0 VSS {1f*cap_scale}
Cw_FINE1 FINE1 VSS {1f*cap_scale}
Cw_FINE2 FINE2 VSS {1f*cap_scale}
Cw_FINE3 FINE3 VSS {1f*cap_scale}
Cw_FINE4 FINE4 VSS {1f*cap_scale}
Cw_FINE5 FINE5 VSS {1f*cap_scale}
Cw_FINE6 FINE6 VSS {1f*cap_scale}
Cw_FINE7 FINE7 VSS {1f*cap_scale}
Cw_FINE8 FINE8 VSS {1f*cap_scale}
Cw_FINE9 FINE9 VSS {1f*cap_scale}
Cw_FINE10 FINE10 VSS {1f*cap_scale}
Cw_FINE11 FINE11 VSS {1f*cap_scale}
Cw_FINE12 FINE12 VSS {1f*cap_scale}
Cw_FINE13 FINE13 VSS {1f*cap_scale}
Cw_FINE14 FINE14 VSS {1f*cap_scale}
Cw_FINE15 FINE15 VSS {1f*cap_scale}
Cw_FINE16 FINE16 VSS {1f*cap_scale}
Cw_FINE17 FINE17 VSS {1f*cap_scale}
Cw_FINE18 FINE18 VSS {1f*cap_scale}
Cw_FINE19 FINE19 VSS {1f*cap_scale}
Cw_FINE20 FINE20 VSS {1f*cap_scale}
Cw_FINE21 FINE21 VSS {1f*cap_scale}
Cw_FINE22 FINE22 VSS {1f*cap_scale}
Cw_FINE23 FINE23 VSS {1f*cap_scale}
Cw_FINE24 FINE24 VSS {1f*cap_scale}
Cw_FINE25 FINE25 VSS {1f*cap_scale}
Cw_FINE26 FINE26 VSS {1f*cap_scale}
Cw_FINE27 FINE27 VSS {1f*cap_scale}
Cw_FINE28 FINE28 VSS {1f*cap_scale}
Cw_FINE29 FINE29 VSS {1f*cap_scale}
Cw_FINE30 FINE30 VSS {1f*cap_scale}
Cw_FINE31 FINE31 VSS {1f*cap_scale}
Cw_FINE32 FINE32 VSS {1f*cap_scale}
Cw_FINE33 FINE33 VSS {1f*cap_scale}
Cw_FINE34 FINE34 VSS {1f*cap_scale}
Cw_FINE35 FINE35 VSS {1f*cap_scale}
Cw_FINE36 FINE36 VSS {1f*cap_scale}
Cw_FINE37 FINE37 VSS {1f*cap_scale}
Cw_FINE38 FINE38 VSS {1f*cap_scale}
Cw_FINE39 FINE39 VSS {1f*cap_scale}
Cw_FINE40 FINE40 VSS {1f*cap_scale}
Cw_FINE41 FINE41 VSS {1f*cap_scale}
Cw_FINE42 FINE42 VSS {1f*cap_scale}
Cw_FINE43 FINE43 VSS {1f*cap_scale}
Cw_FINE44 FINE44 VSS {1f*cap_scale}
Cw_FINE45 FINE45 VSS {1f*cap_scale}
Cw_FINE46 FINE46 VSS {1f*cap_scale}
Cw_FINE47 FINE47 VSS {1f*cap_scale}
Cw_FINE48 FINE48 VSS {1f*cap_scale}
Cw_FINE49 FINE49 VSS {1f*cap_scale}
Cw_FINE50 FINE50 VSS {1f*cap_scale}
Cw_FINE51 FINE51 VSS {1f*cap_scale}
Cw_FINE52 FINE52 VSS {1f*cap_scale}
Cw_FINE53 FINE53 VSS {1f*cap_scale}
Cw_FINE54 FINE54 VSS {1f*cap_scale}
Cw_FINE55 FINE55 VSS {1f*cap_scale}
Cw_FINE56 FINE56 VSS {1f*cap_scale}
Cw_FINE57 FINE57 VSS {1f*cap_scale}
Cw_FINE58 FINE58 VSS {1f*cap_scale}
Cw_FINE59 FINE59 VSS {1f*cap_scale}
Cw_FINE60 FINE60 VSS {1f*cap_scale}
Cw_FINE61 FINE61 VSS {1f*cap_scale}
Cw_FINE62 FINE62 VSS {1f*cap_scale}
Cw_FINE63 FINE63 VSS {1f*cap_scale}
Cw_PROP0 PROP0 VSS {1f*cap_scale}
Cw_PROP1 PROP1 VSS {1f*cap_scale}
Cw_PROP2 PROP2 VSS {1f*cap_scale}
Cw_PROP3 PROP3 VSS {1f*cap_scale}
Cw_PROP4 PROP4 VSS {1f*cap_scale}
Cw_DIV_M DIV_M VSS {1f*cap_scale}
Cw_DIV_S0 DIV_S0 VSS {1f*cap_scale}
Cw_DIV_S1 DIV_S1 VSS {1f*cap_scale}
Cw_DIV_RST DIV_RST VSS {1f*cap_scale}
Cw_DIV_P0 DIV_P0 VSS {1f*cap_scale}
Cw_DIV_P1 DIV_P1 VSS {1f*cap_scale}
Cw_DIV_P2 DIV_P2 VSS {1f*cap_scale}
Cw_DIV_P3 DIV_P3 VSS {1f*cap_scale}
Cw_TAP0 TAP0 VSS {1f*cap_scale}
Cw_TAP90 TAP90 VSS {1f*cap_scale}
Cw_TAP180 TAP180 VSS {1f*cap_scale}
Cw_TAP270 TAP270 VSS {1f*cap_scale}
Cw_CKDCO CKDCO VSS {1f*cap_scale}
Cw_FB FB VSS {1f*det_wire*cap_scale}
.ends pll_core
