* Four-stage pseudo-differential ring with starved supply and stop state
.subckt dco_ring VDD VSS DCO_EN R0 R1 R2 R3 R4 R5 R6 R7 mis=0

* Ring node Rk sits at k x 45 degrees. Stage s drives A(s) and B(s):
* A0=R0 A1=R5 A2=R2 A3=R7, B0=R4 B1=R1 B2=R6 B3=R3, with the crossover from stage 3 to stage 0.

* supply header and replica bias
Nhead VR BIAS VDD VDD pmos_lvt l=20n nfin=48 delvtrand={agauss(0,mis,1)} $ 48 fins: about 0.1 V drop at the 4 GHz load
Nrepp BIAS BIAS VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ diode replica, header mirrors 24x
Nrepn BIAS VDD VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ sets replica current
Cdecap VR VSS {200f*cap_scale}
Cwvr VR VSS {0.15f*cap_scale}
Cwbias BIAS VSS {0.15f*cap_scale}

* stage 0, inputs from stage 3 crossed
Nn0a1 R0 R3 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Nn0a2 R0 R3 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Np0a1 R0 R3 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Np0a2 R0 R3 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Nn0b1 R4 R7 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Nn0b2 R4 R7 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Np0b1 R4 R7 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Np0b2 R4 R7 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Nn0x1 R0 R4 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Np0x1 R0 R4 VR VR pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Nn0x2 R4 R0 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Np0x2 R4 R0 VR VR pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive

* stage 1
Nn1a1 R5 R0 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Nn1a2 R5 R0 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Np1a1 R5 R0 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Np1a2 R5 R0 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Nn1b1 R1 R4 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Nn1b2 R1 R4 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Np1b1 R1 R4 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Np1b2 R1 R4 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Nn1x1 R5 R1 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Np1x1 R5 R1 VR VR pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Nn1x2 R1 R5 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Np1x2 R1 R5 VR VR pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive

* stage 2
Nn2a1 R2 R5 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Nn2a2 R2 R5 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Np2a1 R2 R5 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Np2a2 R2 R5 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Nn2b1 R6 R1 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Nn2b2 R6 R1 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Np2b1 R6 R1 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Np2b2 R6 R1 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Nn2x1 R2 R6 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Np2x1 R2 R6 VR VR pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Nn2x2 R6 R2 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Np2x2 R6 R2 VR VR pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive

* stage 3
Nn3a1 R7 R2 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Nn3a2 R7 R2 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Np3a1 R7 R2 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Np3a2 R7 R2 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Nn3b1 R3 R6 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Nn3b2 R3 R6 VSS VSS nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mis,1)} $ two halves: averages Vt offset
Np3b1 R3 R6 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Np3b2 R3 R6 VR VR pmos_lvt l=20n nfin=7 delvtrand={agauss(0,mis,1)} $ 7 fins: matches nmos edge rate
Nn3x1 R7 R3 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Np3x1 R7 R3 VR VR pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Nn3x2 R3 R7 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive
Np3x2 R3 R7 VR VR pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ latch at a quarter of the drive

* fixed node load
* The ideal load sets the band 0 frequency against the header current and lowers the noise floor.
Cfix0 R0 VSS {7.51f*cap_scale}
Cfix1 R1 VSS {7.51f*cap_scale}
Cfix2 R2 VSS {7.51f*cap_scale}
Cfix3 R3 VSS {7.51f*cap_scale}
Cfix4 R4 VSS {7.51f*cap_scale}
Cfix5 R5 VSS {7.51f*cap_scale}
Cfix6 R6 VSS {7.51f*cap_scale}
Cfix7 R7 VSS {7.51f*cap_scale}

* stop state
* With DCO_EN low every node is clamped to its level in the stopped pattern, so each stage carries one
* nmos and one pmos clamp. Only the stage 0 clamps fight a driver, and they start the ring on release.
* The pmos clamps pull from VDD, because from VR they lose to the stage 0 nmos driver. The stage 0
* fight draws about 0.95 mA while stopped.
Nenn ENB DCO_EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ static control, minimum size
Nenp ENB DCO_EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ static control, minimum size
Cwenb ENB VSS {0.15f*cap_scale}
Nstop0 R0 ENB VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ 16 fins: holds R0 low against the 14-fin pmos driver
Nstop4 R4 DCO_EN VDD VDD pmos_lvt l=20n nfin=24 delvtrand={agauss(0,mis,1)} $ 24 fins from VDD: holds R4 high against the 12-fin nmos driver
Nstop5 R5 DCO_EN VDD VDD pmos_lvt l=20n nfin=24 delvtrand={agauss(0,mis,1)} $ as the stage 0 clamp for equal load
Nstop1 R1 ENB VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ as the stage 0 clamp for equal load
Nstop2 R2 ENB VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ as the stage 0 clamp for equal load
Nstop6 R6 DCO_EN VDD VDD pmos_lvt l=20n nfin=24 delvtrand={agauss(0,mis,1)} $ as the stage 0 clamp for equal load
Nstop7 R7 DCO_EN VDD VDD pmos_lvt l=20n nfin=24 delvtrand={agauss(0,mis,1)} $ as the stage 0 clamp for equal load
Nstop3 R3 ENB VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ as the stage 0 clamp for equal load

.ends dco_ring
