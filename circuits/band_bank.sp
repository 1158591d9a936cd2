* Band bank, six binary bits on all eight ring nodes
.subckt band_bank VDD VSS R0 R1 R2 R3 R4 R5 R6 R7 BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 mis=0

* An open switch leaves its capacitor in series with the plate (0.15 fF wire and 0.0113 fF a fin
* of drain), which keeps more of a small bit than of a large one. Each capacitor is sized so that
* its on-off step is binary: C^2/(C + Cplate) = 2^bit x 0.571 fF. Switch fins scale with the bit,
* so every bit has the same RC.

* bit 0
Cb0_0 R0 B0_0 {0.7463f*cap_scale}
Nb0_0 B0_0 BAND0 VSS VSS nmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: 7 a unit step, switch RC under 1 ps
Cwb0_0 B0_0 VSS {0.15f*cap_scale}
Cb0_1 R1 B0_1 {0.7463f*cap_scale}
Nb0_1 B0_1 BAND0 VSS VSS nmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_1 B0_1 VSS {0.15f*cap_scale}
Cb0_2 R2 B0_2 {0.7463f*cap_scale}
Nb0_2 B0_2 BAND0 VSS VSS nmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_2 B0_2 VSS {0.15f*cap_scale}
Cb0_3 R3 B0_3 {0.7463f*cap_scale}
Nb0_3 B0_3 BAND0 VSS VSS nmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_3 B0_3 VSS {0.15f*cap_scale}
Cb0_4 R4 B0_4 {0.7463f*cap_scale}
Nb0_4 B0_4 BAND0 VSS VSS nmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_4 B0_4 VSS {0.15f*cap_scale}
Cb0_5 R5 B0_5 {0.7463f*cap_scale}
Nb0_5 B0_5 BAND0 VSS VSS nmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_5 B0_5 VSS {0.15f*cap_scale}
Cb0_6 R6 B0_6 {0.7463f*cap_scale}
Nb0_6 B0_6 BAND0 VSS VSS nmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_6 B0_6 VSS {0.15f*cap_scale}
Cb0_7 R7 B0_7 {0.7463f*cap_scale}
Nb0_7 B0_7 BAND0 VSS VSS nmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_7 B0_7 VSS {0.15f*cap_scale}

* bit 1
Cb1_0 R0 B1_0 {1.394f*cap_scale}
Nb1_0 B1_0 BAND1 VSS VSS nmos_lvt l=20n nfin=14 delvtrand={agauss(0,mis,1)} $ 14 fins: 7 a unit step, switch RC under 1 ps
Cwb1_0 B1_0 VSS {0.15f*cap_scale}
Cb1_1 R1 B1_1 {1.394f*cap_scale}
Nb1_1 B1_1 BAND1 VSS VSS nmos_lvt l=20n nfin=14 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_1 B1_1 VSS {0.15f*cap_scale}
Cb1_2 R2 B1_2 {1.394f*cap_scale}
Nb1_2 B1_2 BAND1 VSS VSS nmos_lvt l=20n nfin=14 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_2 B1_2 VSS {0.15f*cap_scale}
Cb1_3 R3 B1_3 {1.394f*cap_scale}
Nb1_3 B1_3 BAND1 VSS VSS nmos_lvt l=20n nfin=14 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_3 B1_3 VSS {0.15f*cap_scale}
Cb1_4 R4 B1_4 {1.394f*cap_scale}
Nb1_4 B1_4 BAND1 VSS VSS nmos_lvt l=20n nfin=14 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_4 B1_4 VSS {0.15f*cap_scale}
Cb1_5 R5 B1_5 {1.394f*cap_scale}
Nb1_5 B1_5 BAND1 VSS VSS nmos_lvt l=20n nfin=14 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_5 B1_5 VSS {0.15f*cap_scale}
Cb1_6 R6 B1_6 {1.394f*cap_scale}
Nb1_6 B1_6 BAND1 VSS VSS nmos_lvt l=20n nfin=14 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_6 B1_6 VSS {0.15f*cap_scale}
Cb1_7 R7 B1_7 {1.394f*cap_scale}
Nb1_7 B1_7 BAND1 VSS VSS nmos_lvt l=20n nfin=14 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_7 B1_7 VSS {0.15f*cap_scale}

* bit 2
Cb2_0 R0 B2_0 {2.681f*cap_scale}
Nb2_0 B2_0 BAND2 VSS VSS nmos_lvt l=20n nfin=28 delvtrand={agauss(0,mis,1)} $ 28 fins: 7 a unit step, switch RC under 1 ps
Cwb2_0 B2_0 VSS {0.15f*cap_scale}
Cb2_1 R1 B2_1 {2.681f*cap_scale}
Nb2_1 B2_1 BAND2 VSS VSS nmos_lvt l=20n nfin=28 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_1 B2_1 VSS {0.15f*cap_scale}
Cb2_2 R2 B2_2 {2.681f*cap_scale}
Nb2_2 B2_2 BAND2 VSS VSS nmos_lvt l=20n nfin=28 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_2 B2_2 VSS {0.15f*cap_scale}
Cb2_3 R3 B2_3 {2.681f*cap_scale}
Nb2_3 B2_3 BAND2 VSS VSS nmos_lvt l=20n nfin=28 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_3 B2_3 VSS {0.15f*cap_scale}
Cb2_4 R4 B2_4 {2.681f*cap_scale}
Nb2_4 B2_4 BAND2 VSS VSS nmos_lvt l=20n nfin=28 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_4 B2_4 VSS {0.15f*cap_scale}
Cb2_5 R5 B2_5 {2.681f*cap_scale}
Nb2_5 B2_5 BAND2 VSS VSS nmos_lvt l=20n nfin=28 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_5 B2_5 VSS {0.15f*cap_scale}
Cb2_6 R6 B2_6 {2.681f*cap_scale}
Nb2_6 B2_6 BAND2 VSS VSS nmos_lvt l=20n nfin=28 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_6 B2_6 VSS {0.15f*cap_scale}
Cb2_7 R7 B2_7 {2.681f*cap_scale}
Nb2_7 B2_7 BAND2 VSS VSS nmos_lvt l=20n nfin=28 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_7 B2_7 VSS {0.15f*cap_scale}

* bit 3
Cb3_0 R0 B3_0 {5.249f*cap_scale}
Nb3_0 B3_0 BAND3 VSS VSS nmos_lvt l=20n nfin=56 delvtrand={agauss(0,mis,1)} $ 56 fins: 7 a unit step, switch RC under 1 ps
Cwb3_0 B3_0 VSS {0.15f*cap_scale}
Cb3_1 R1 B3_1 {5.249f*cap_scale}
Nb3_1 B3_1 BAND3 VSS VSS nmos_lvt l=20n nfin=56 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_1 B3_1 VSS {0.15f*cap_scale}
Cb3_2 R2 B3_2 {5.249f*cap_scale}
Nb3_2 B3_2 BAND3 VSS VSS nmos_lvt l=20n nfin=56 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_2 B3_2 VSS {0.15f*cap_scale}
Cb3_3 R3 B3_3 {5.249f*cap_scale}
Nb3_3 B3_3 BAND3 VSS VSS nmos_lvt l=20n nfin=56 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_3 B3_3 VSS {0.15f*cap_scale}
Cb3_4 R4 B3_4 {5.249f*cap_scale}
Nb3_4 B3_4 BAND3 VSS VSS nmos_lvt l=20n nfin=56 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_4 B3_4 VSS {0.15f*cap_scale}
Cb3_5 R5 B3_5 {5.249f*cap_scale}
Nb3_5 B3_5 BAND3 VSS VSS nmos_lvt l=20n nfin=56 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_5 B3_5 VSS {0.15f*cap_scale}
Cb3_6 R6 B3_6 {5.249f*cap_scale}
Nb3_6 B3_6 BAND3 VSS VSS nmos_lvt l=20n nfin=56 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_6 B3_6 VSS {0.15f*cap_scale}
Cb3_7 R7 B3_7 {5.249f*cap_scale}
Nb3_7 B3_7 BAND3 VSS VSS nmos_lvt l=20n nfin=56 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_7 B3_7 VSS {0.15f*cap_scale}

* bit 4
Cb4_0 R0 B4_0 {10.38f*cap_scale}
Nb4_0 B4_0 BAND4 VSS VSS nmos_lvt l=20n nfin=112 delvtrand={agauss(0,mis,1)} $ 112 fins: 7 a unit step, switch RC under 1 ps
Cwb4_0 B4_0 VSS {0.15f*cap_scale}
Cb4_1 R1 B4_1 {10.38f*cap_scale}
Nb4_1 B4_1 BAND4 VSS VSS nmos_lvt l=20n nfin=112 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_1 B4_1 VSS {0.15f*cap_scale}
Cb4_2 R2 B4_2 {10.38f*cap_scale}
Nb4_2 B4_2 BAND4 VSS VSS nmos_lvt l=20n nfin=112 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_2 B4_2 VSS {0.15f*cap_scale}
Cb4_3 R3 B4_3 {10.38f*cap_scale}
Nb4_3 B4_3 BAND4 VSS VSS nmos_lvt l=20n nfin=112 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_3 B4_3 VSS {0.15f*cap_scale}
Cb4_4 R4 B4_4 {10.38f*cap_scale}
Nb4_4 B4_4 BAND4 VSS VSS nmos_lvt l=20n nfin=112 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_4 B4_4 VSS {0.15f*cap_scale}
Cb4_5 R5 B4_5 {10.38f*cap_scale}
Nb4_5 B4_5 BAND4 VSS VSS nmos_lvt l=20n nfin=112 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_5 B4_5 VSS {0.15f*cap_scale}
Cb4_6 R6 B4_6 {10.38f*cap_scale}
Nb4_6 B4_6 BAND4 VSS VSS nmos_lvt l=20n nfin=112 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_6 B4_6 VSS {0.15f*cap_scale}
Cb4_7 R7 B4_7 {10.38f*cap_scale}
Nb4_7 B4_7 BAND4 VSS VSS nmos_lvt l=20n nfin=112 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_7 B4_7 VSS {0.15f*cap_scale}

* bit 5
Cb5_0 R0 B5_0 {20.65f*cap_scale}
Nb5_0 B5_0 BAND5 VSS VSS nmos_lvt l=20n nfin=224 delvtrand={agauss(0,mis,1)} $ 224 fins: 7 a unit step, switch RC under 1 ps
Cwb5_0 B5_0 VSS {0.15f*cap_scale}
Cb5_1 R1 B5_1 {20.65f*cap_scale}
Nb5_1 B5_1 BAND5 VSS VSS nmos_lvt l=20n nfin=224 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb5_1 B5_1 VSS {0.15f*cap_scale}
Cb5_2 R2 B5_2 {20.65f*cap_scale}
Nb5_2 B5_2 BAND5 VSS VSS nmos_lvt l=20n nfin=224 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb5_2 B5_2 VSS {0.15f*cap_scale}
Cb5_3 R3 B5_3 {20.65f*cap_scale}
Nb5_3 B5_3 BAND5 VSS VSS nmos_lvt l=20n nfin=224 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb5_3 B5_3 VSS {0.15f*cap_scale}
Cb5_4 R4 B5_4 {20.65f*cap_scale}
Nb5_4 B5_4 BAND5 VSS VSS nmos_lvt l=20n nfin=224 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb5_4 B5_4 VSS {0.15f*cap_scale}
Cb5_5 R5 B5_5 {20.65f*cap_scale}
Nb5_5 B5_5 BAND5 VSS VSS nmos_lvt l=20n nfin=224 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb5_5 B5_5 VSS {0.15f*cap_scale}
Cb5_6 R6 B5_6 {20.65f*cap_scale}
Nb5_6 B5_6 BAND5 VSS VSS nmos_lvt l=20n nfin=224 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb5_6 B5_6 VSS {0.15f*cap_scale}
Cb5_7 R7 B5_7 {20.65f*cap_scale}
Nb5_7 B5_7 BAND5 VSS VSS nmos_lvt l=20n nfin=224 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb5_7 B5_7 VSS {0.15f*cap_scale}

.ends band_bank
