* Mutual-exclusion arbiter on UP and DN with a LATE hold latch
.subckt arbiter VDD VSS UP DN LATE mis=0 cw=0.15f

* cross-coupled NAND pair
Nau1 WU UP VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: restores the losing side within the reset pulse
Nau2 WU WD VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: restores the losing side within the reset pulse
Nau3 WU UP SU VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: pulls WU down in one reset-pulse width
Nau4 SU WD VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: pulls WU down in one reset-pulse width
Nad1 WD DN VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: mirror of the UP side
Nad2 WD WU VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: mirror of the UP side
Nad3 WD DN SD VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: mirror of the UP side
Nad4 SD WU VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: mirror of the UP side

* metastability filter
Nfu1 GU WU WD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: conducts only once WD leads WU by a threshold
Nfu2 GU WU VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: holds GU low while WU is high
Nfd1 GD WD WU VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: conducts only once WU leads WD by a threshold
Nfd2 GD WD VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: holds GD low while WD is high

* NOR latch holding the last grant
Nls1 QH GD VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: the latch must flip within a 20 ps grant
Nls2 Q QB QH VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: the latch must flip within a 20 ps grant
Nls3 Q GD VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: the latch must flip within a 20 ps grant
Nls4 Q QB VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: only holds the state
Nlr1 QBH GU VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: the latch must flip within a 20 ps grant
Nlr2 QB Q QBH VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: the latch must flip within a 20 ps grant
Nlr3 QB GU VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: the latch must flip within a 20 ps grant
Nlr4 QB Q VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: only holds the state

* output driver
Nop LATE QB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives 1 fF wire and the first sampling flop
Non LATE QB VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives 1 fF wire and the first sampling flop

* wire loads
Cw1 WU VSS {cw*cap_scale}
Cw2 WD VSS {cw*cap_scale}
Cw3 SU VSS {cw*cap_scale}
Cw4 SD VSS {cw*cap_scale}
Cw5 GU VSS {cw*cap_scale}
Cw6 GD VSS {cw*cap_scale}
Cw7 QH VSS {cw*cap_scale}
Cw8 Q VSS {cw*cap_scale}
Cw9 QBH VSS {cw*cap_scale}
Cw10 QB VSS {cw*cap_scale}

.ends arbiter
