* Phase output buffer with enable, driving one ADC sampling switch
.subckt output_buffer VDD VSS IN EN OUT mis=0

* enable gate
Nna S1 IN NX VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: light load on the ring tap
Nnb NX EN VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ static enable, bottom of the stack
Npa S1 IN VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ pairs the stacked nmos
Npb S1 EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ static, holds S1 high when disabled
Cws1 S1 VSS {0.15f*cap_scale}
Cwnx NX VSS {0.15f*cap_scale}

* taper
Nn1 S2 S1 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ taper of 3
Np1 S2 S1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ taper of 3, pmos a third wider
Cws2 S2 VSS {0.15f*cap_scale}
Nn2 S3 S2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ taper of 3
Np2 S3 S2 VDD VDD pmos_lvt l=20n nfin=10 delvtrand={agauss(0,mis,1)} $ taper of 3, pmos a quarter wider
Cws3 S3 VSS {0.15f*cap_scale}
Nn3 OUT S3 VSS VSS nmos_lvt l=20n nfin=20 delvtrand={agauss(0,mis,1)} $ 20 fF edge near 10 ps
Np3 OUT S3 VDD VDD pmos_lvt l=20n nfin=26 delvtrand={agauss(0,mis,1)} $ 20 fF edge near 10 ps, pmos balanced for duty

* sampling switch load
* The switch gate is 16 fins (about 0.74 fF) and the rest of the 20 fF gate load is an ideal capacitor.
Nsw VSS OUT VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ sampling switch of the ADC
Cgate OUT VSS {19.26f*cap_scale}

.ends output_buffer
