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
* Every node drives the same first tap inverter, so the ring sees the same load on all eight nodes
* whatever each tap output drives. Quadrature comes from stage 0 and stage 2, true and complement.
* The ring nodes cross about 30 mV below mid-supply, which a tap with equal edges reads as a duty near
* 48.5 %. We weaken the pull-down of the second inverter instead of skewing the first, so the ring's
* load stays as it was. The divider tap keeps equal edges.
Nt0n1 T0 R0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: light load on the ring node
Nt0n2 T0 R0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ two halves average the offsets
Nt0p1 T0 R0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: threshold near mid swing
Nt0p2 T0 R0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ two halves average the offsets
Nu0n1 TAP0 T0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins against 3: late fall centres the duty
Nu0n2 TAP0 T0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ two halves average the offsets
Nu0p1 TAP0 T0 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: drives a buffer input
Nu0p2 TAP0 T0 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ two halves average the offsets
Nt1n1 T1 R1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt1n2 T1 R1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt1p1 T1 R1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt1p2 T1 R1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu1n1 CKDCO T1 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins as the pmos: divider clock
Nu1n2 CKDCO T1 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ two halves average the offsets
Nu1p1 CKDCO T1 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu1p2 CKDCO T1 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt2n1 T2 R2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt2n2 T2 R2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt2p1 T2 R2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt2p2 T2 R2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu2n1 TAP90 T2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu2n2 TAP90 T2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu2p1 TAP90 T2 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu2p2 TAP90 T2 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt3n1 T3 R3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt3n2 T3 R3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt3p1 T3 R3 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt3p2 T3 R3 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu3n1 SPARE3 T3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu3n2 SPARE3 T3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu3p1 SPARE3 T3 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu3p2 SPARE3 T3 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt4n1 T4 R4 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt4n2 T4 R4 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt4p1 T4 R4 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt4p2 T4 R4 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu4n1 TAP180 T4 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu4n2 TAP180 T4 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu4p1 TAP180 T4 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu4p2 TAP180 T4 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt5n1 T5 R5 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt5n2 T5 R5 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt5p1 T5 R5 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt5p2 T5 R5 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu5n1 SPARE5 T5 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu5n2 SPARE5 T5 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu5p1 SPARE5 T5 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu5p2 SPARE5 T5 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt6n1 T6 R6 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt6n2 T6 R6 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt6p1 T6 R6 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt6p2 T6 R6 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu6n1 TAP270 T6 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu6n2 TAP270 T6 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu6p1 TAP270 T6 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu6p2 TAP270 T6 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt7n1 T7 R7 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt7n2 T7 R7 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt7p1 T7 R7 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nt7p2 T7 R7 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu7n1 SPARE7 T7 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu7n2 SPARE7 T7 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu7p1 SPARE7 T7 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0
Nu7p2 SPARE7 T7 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as tap 0

* spare tap loads, about one buffer input each
Cspare3 SPARE3 VSS {0.5f*cap_scale}
Cspare5 SPARE5 VSS {0.5f*cap_scale}
Cspare7 SPARE7 VSS {0.5f*cap_scale}

* wire loads
Cwr0 R0 VSS {0.5f*cap_scale}
Cwr1 R1 VSS {0.5f*cap_scale}
Cwr2 R2 VSS {0.5f*cap_scale}
Cwr3 R3 VSS {0.5f*cap_scale}
Cwr4 R4 VSS {0.5f*cap_scale}
Cwr5 R5 VSS {0.5f*cap_scale}
Cwr6 R6 VSS {0.5f*cap_scale}
Cwr7 R7 VSS {0.5f*cap_scale}
Cwt0 T0 VSS {0.15f*cap_scale}
Cwt1 T1 VSS {0.15f*cap_scale}
Cwt2 T2 VSS {0.15f*cap_scale}
Cwt3 T3 VSS {0.15f*cap_scale}
Cwt4 T4 VSS {0.15f*cap_scale}
Cwt5 T5 VSS {0.15f*cap_scale}
Cwt6 T6 VSS {0.15f*cap_scale}
Cwt7 T7 VSS {0.15f*cap_scale}
Cwspare3 SPARE3 VSS {0.15f*cap_scale}
Cwspare5 SPARE5 VSS {0.15f*cap_scale}
Cwspare7 SPARE7 VSS {0.15f*cap_scale}

.ends dco
