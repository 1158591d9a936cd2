* DCO: ring, banks and phase taps
.subckt dco VDD VSS DCO_EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31
+ FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63
+ PROP0 PROP1 PROP2 PROP3 PROP4 TAP0 TAP90 TAP180 TAP270 CKDCO mis=0

* core and banks
Xring VDD VSS DCO_EN R0 R1 R2 R3 R4 R5 R6 R7 dco_ring mis={mis}
Xband VDD VSS R0 R1 R2 R3 R4 R5 R6 R7 BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 band_bank mis={mis}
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
Cw_dummy3 DUMMY3 VSS {1f*cap_scale}
Cw_dummy5 DUMMY5 VSS {1f*cap_scale}
Cw_dummy7 DUMMY7 VSS {1f*cap_scale}

.ends dco
