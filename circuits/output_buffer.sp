* Phase output buffer with enable, driving one ADC sampling switch
.subckt output_buffer VDD VSS IN EN OUT mis=0

* Every device on the phase path is split into parallel instances, since mismatch is one draw per
* instance whatever its fins. The enable sits in both stacks of the first stage, so rising and
* falling edges see the same two-high stack.

* enable inverse
Nenable_n ENB EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ static, off the phase path
Nenable_p ENB EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ static, off the phase path
Cw_enb ENB VSS {0.15f*cap_scale}

* stage 1, clocked inverter
Nn1a S1 IN X1 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 4 x 1 fin: light load on the ring tap
Nn1b S1 IN X1 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 4 x 1 fin: light load on the ring tap
Nn1c S1 IN X1 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 4 x 1 fin: light load on the ring tap
Nn1d S1 IN X1 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 4 x 1 fin: light load on the ring tap
Nn1ea X1 EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ enable, same split as the input
Nn1eb X1 EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ enable, same split as the input
Nn1ec X1 EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ enable, same split as the input
Nn1ed X1 EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ enable, same split as the input
Np1a S1 IN Y1 VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 5 x 1 fin: pmos a quarter stronger for duty
Np1b S1 IN Y1 VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 5 x 1 fin: pmos a quarter stronger for duty
Np1c S1 IN Y1 VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 5 x 1 fin: pmos a quarter stronger for duty
Np1d S1 IN Y1 VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 5 x 1 fin: pmos a quarter stronger for duty
Np1e S1 IN Y1 VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 5 x 1 fin: pmos a quarter stronger for duty
Np1ea Y1 ENB VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ enable, same split as the input
Np1eb Y1 ENB VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ enable, same split as the input
Np1ec Y1 ENB VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ enable, same split as the input
Np1ed Y1 ENB VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ enable, same split as the input
Np1ee Y1 ENB VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ enable, same split as the input
Np1hold S1 EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ off when enabled; disabled, holds S1 high and OUT low
Cw_x1 X1 VSS {0.15f*cap_scale}
Cw_y1 Y1 VSS {0.15f*cap_scale}
Cw_s1 S1 VSS {0.15f*cap_scale}

* stage 2
Nn2a S2 S1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 4 x 1 fin, taper of about 2
Nn2b S2 S1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 4 x 1 fin, taper of about 2
Nn2c S2 S1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 4 x 1 fin, taper of about 2
Nn2d S2 S1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 4 x 1 fin, taper of about 2
Np2a S2 S1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 5 x 1 fin, pmos a quarter stronger
Np2b S2 S1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 5 x 1 fin, pmos a quarter stronger
Np2c S2 S1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 5 x 1 fin, pmos a quarter stronger
Np2d S2 S1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 5 x 1 fin, pmos a quarter stronger
Np2e S2 S1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 5 x 1 fin, pmos a quarter stronger
Cw_s2 S2 VSS {0.15f*cap_scale}

* stage 3
Nn3a S3 S2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 4 x 2 fins, taper of 2
Nn3b S3 S2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 4 x 2 fins, taper of 2
Nn3c S3 S2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 4 x 2 fins, taper of 2
Nn3d S3 S2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 4 x 2 fins, taper of 2
Np3a S3 S2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 5 x 2 fins, pmos a quarter stronger
Np3b S3 S2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 5 x 2 fins, pmos a quarter stronger
Np3c S3 S2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 5 x 2 fins, pmos a quarter stronger
Np3d S3 S2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 5 x 2 fins, pmos a quarter stronger
Np3e S3 S2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 5 x 2 fins, pmos a quarter stronger
Cw_s3 S3 VSS {0.15f*cap_scale}

* stage 4, into the switch
Nn4a OUT S3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 6 x 4 fins: 20 fF edge near 11 ps at tt
Nn4b OUT S3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 6 x 4 fins: 20 fF edge near 11 ps at tt
Nn4c OUT S3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 6 x 4 fins: 20 fF edge near 11 ps at tt
Nn4d OUT S3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 6 x 4 fins: 20 fF edge near 11 ps at tt
Nn4e OUT S3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 6 x 4 fins: 20 fF edge near 11 ps at tt
Nn4f OUT S3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 6 x 4 fins: 20 fF edge near 11 ps at tt
Np4a OUT S3 VDD VDD pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mis,1)} $ 6 x 5 fins, pmos a quarter stronger
Np4b OUT S3 VDD VDD pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mis,1)} $ 6 x 5 fins, pmos a quarter stronger
Np4c OUT S3 VDD VDD pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mis,1)} $ 6 x 5 fins, pmos a quarter stronger
Np4d OUT S3 VDD VDD pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mis,1)} $ 6 x 5 fins, pmos a quarter stronger
Np4e OUT S3 VDD VDD pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mis,1)} $ 6 x 5 fins, pmos a quarter stronger
Np4f OUT S3 VDD VDD pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mis,1)} $ 6 x 5 fins, pmos a quarter stronger

* sampling switch load
* The switch gate is 16 fins (about 0.74 fF) and the rest of the 20 fF gate load is an ideal capacitor.
Nsw VSS OUT VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ sampling switch of the ADC
Cgate OUT VSS {19.26f*cap_scale}

.ends output_buffer
