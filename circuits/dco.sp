* DCO: ring, banks and phase taps
.subckt dco VDD VSS DCO_EN BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31
+ FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63
+ PROP0 PROP1 PROP2 PROP3 PROP4 TAP0 TAP90 TAP180 TAP270 CKDCO mis=0

* core and banks
Xring VDD VSS DCO_EN R0 R1 R2 R3 R4 R5 R6 R7 dco_ring mis={mis}
Xband VDD VSS R0 R1 R2 R3 R4 R5 R6 R7 BAND0 BAND1 BAND2 BAND3 BAND4 band_bank mis={mis}
Xfine VDD VSS R0 R1 R2 R3 R4 R5 R6 R7
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31
+ FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63
+ fine_bank mis={mis}
Xprop VDD VSS R0 R1 R2 R3 R4 R5 R6 R7 PROP0 PROP1 PROP2 PROP3 PROP4 prop_bank mis={mis}

* phase taps
* Every node has the same inverting tap. Node Rk is at k x 45 degrees, so the inverted
* R4, R6, R0 and R2 give 0, 90, 180 and 270 degrees.
Ntn0a TAP180 R0 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 4 fins: pulls the threshold down to the ring midswing
Ntn0b TAP180 R0 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 4 fins: pulls the threshold down to the ring midswing
Ntp0a TAP180 R0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: tap threshold at mid ring swing
Ntp0b TAP180 R0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: tap threshold at mid ring swing
Ntn1a CKDCO R1 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn1b CKDCO R1 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp1a CKDCO R1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp1b CKDCO R1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn2a TAP270 R2 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn2b TAP270 R2 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp2a TAP270 R2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp2b TAP270 R2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn3a DUMMY3 R3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn3b DUMMY3 R3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp3a DUMMY3 R3 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp3b DUMMY3 R3 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn4a TAP0 R4 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn4b TAP0 R4 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp4a TAP0 R4 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp4b TAP0 R4 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn5a DUMMY5 R5 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn5b DUMMY5 R5 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp5a DUMMY5 R5 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp5b DUMMY5 R5 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn6a TAP90 R6 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn6b TAP90 R6 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp6a TAP90 R6 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp6b TAP90 R6 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn7a DUMMY7 R7 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntn7b DUMMY7 R7 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp7a DUMMY7 R7 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Ntp7b DUMMY7 R7 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0

* dummy tap loads, each the input of one output buffer
Cdum3 DUMMY3 VSS {0.25f*cap_scale}
Cdum5 DUMMY5 VSS {0.25f*cap_scale}
Cdum7 DUMMY7 VSS {0.25f*cap_scale}

* wire loads
Cwr0 R0 VSS {0.5f*cap_scale}
Cwr1 R1 VSS {0.5f*cap_scale}
Cwr2 R2 VSS {0.5f*cap_scale}
Cwr3 R3 VSS {0.5f*cap_scale}
Cwr4 R4 VSS {0.5f*cap_scale}
Cwr5 R5 VSS {0.5f*cap_scale}
Cwr6 R6 VSS {0.5f*cap_scale}
Cwr7 R7 VSS {0.5f*cap_scale}
Cw_dco_en DCO_EN VSS {1f*cap_scale}
Cw_band0 BAND0 VSS {1f*cap_scale}
Cw_band1 BAND1 VSS {1f*cap_scale}
Cw_band2 BAND2 VSS {1f*cap_scale}
Cw_band3 BAND3 VSS {1f*cap_scale}
Cw_band4 BAND4 VSS {1f*cap_scale}
Cw_fine0 FINE0 VSS {1f*cap_scale}
Cw_fine1 FINE1 VSS {1f*cap_scale}
Cw_fine2 FINE2 VSS {1f*cap_scale}
Cw_fine3 FINE3 VSS {1f*cap_scale}
Cw_fine4 FINE4 VSS {1f*cap_scale}
Cw_fine5 FINE5 VSS {1f*cap_scale}
Cw_fine6 FINE6 VSS {1f*cap_scale}
Cw_fine7 FINE7 VSS {1f*cap_scale}
Cw_fine8 FINE8 VSS {1f*cap_scale}
Cw_fine9 FINE9 VSS {1f*cap_scale}
Cw_fine10 FINE10 VSS {1f*cap_scale}
Cw_fine11 FINE11 VSS {1f*cap_scale}
Cw_fine12 FINE12 VSS {1f*cap_scale}
Cw_fine13 FINE13 VSS {1f*cap_scale}
Cw_fine14 FINE14 VSS {1f*cap_scale}
Cw_fine15 FINE15 VSS {1f*cap_scale}
Cw_fine16 FINE16 VSS {1f*cap_scale}
Cw_fine17 FINE17 VSS {1f*cap_scale}
Cw_fine18 FINE18 VSS {1f*cap_scale}
Cw_fine19 FINE19 VSS {1f*cap_scale}
Cw_fine20 FINE20 VSS {1f*cap_scale}
Cw_fine21 FINE21 VSS {1f*cap_scale}
Cw_fine22 FINE22 VSS {1f*cap_scale}
Cw_fine23 FINE23 VSS {1f*cap_scale}
Cw_fine24 FINE24 VSS {1f*cap_scale}
Cw_fine25 FINE25 VSS {1f*cap_scale}
Cw_fine26 FINE26 VSS {1f*cap_scale}
Cw_fine27 FINE27 VSS {1f*cap_scale}
Cw_fine28 FINE28 VSS {1f*cap_scale}
Cw_fine29 FINE29 VSS {1f*cap_scale}
Cw_fine30 FINE30 VSS {1f*cap_scale}
Cw_fine31 FINE31 VSS {1f*cap_scale}
Cw_fine32 FINE32 VSS {1f*cap_scale}
Cw_fine33 FINE33 VSS {1f*cap_scale}
Cw_fine34 FINE34 VSS {1f*cap_scale}
Cw_fine35 FINE35 VSS {1f*cap_scale}
Cw_fine36 FINE36 VSS {1f*cap_scale}
Cw_fine37 FINE37 VSS {1f*cap_scale}
Cw_fine38 FINE38 VSS {1f*cap_scale}
Cw_fine39 FINE39 VSS {1f*cap_scale}
Cw_fine40 FINE40 VSS {1f*cap_scale}
Cw_fine41 FINE41 VSS {1f*cap_scale}
Cw_fine42 FINE42 VSS {1f*cap_scale}
Cw_fine43 FINE43 VSS {1f*cap_scale}
Cw_fine44 FINE44 VSS {1f*cap_scale}
Cw_fine45 FINE45 VSS {1f*cap_scale}
Cw_fine46 FINE46 VSS {1f*cap_scale}
Cw_fine47 FINE47 VSS {1f*cap_scale}
Cw_fine48 FINE48 VSS {1f*cap_scale}
Cw_fine49 FINE49 VSS {1f*cap_scale}
Cw_fine50 FINE50 VSS {1f*cap_scale}
Cw_fine51 FINE51 VSS {1f*cap_scale}
Cw_fine52 FINE52 VSS {1f*cap_scale}
Cw_fine53 FINE53 VSS {1f*cap_scale}
Cw_fine54 FINE54 VSS {1f*cap_scale}
Cw_fine55 FINE55 VSS {1f*cap_scale}
Cw_fine56 FINE56 VSS {1f*cap_scale}
Cw_fine57 FINE57 VSS {1f*cap_scale}
Cw_fine58 FINE58 VSS {1f*cap_scale}
Cw_fine59 FINE59 VSS {1f*cap_scale}
Cw_fine60 FINE60 VSS {1f*cap_scale}
Cw_fine61 FINE61 VSS {1f*cap_scale}
Cw_fine62 FINE62 VSS {1f*cap_scale}
Cw_fine63 FINE63 VSS {1f*cap_scale}
Cw_prop0 PROP0 VSS {1f*cap_scale}
Cw_prop1 PROP1 VSS {1f*cap_scale}
Cw_prop2 PROP2 VSS {1f*cap_scale}
Cw_prop3 PROP3 VSS {1f*cap_scale}
Cw_prop4 PROP4 VSS {1f*cap_scale}
Cw_tap0 TAP0 VSS {1f*cap_scale}
Cw_tap90 TAP90 VSS {1f*cap_scale}
Cw_tap180 TAP180 VSS {1f*cap_scale}
Cw_tap270 TAP270 VSS {1f*cap_scale}
Cw_ckdco CKDCO VSS {1f*cap_scale}
Cw_dummy3 DUMMY3 VSS {1f*cap_scale}
Cw_dummy5 DUMMY5 VSS {1f*cap_scale}
Cw_dummy7 DUMMY7 VSS {1f*cap_scale}

.ends dco
