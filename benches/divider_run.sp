* Divider run: CKDCO through a DCO tap inverter, reset segments set by the bench script
.include header.spice
.include cells.spice
.include divider_levels.spice

* TSPC nodes float while the clock is stopped, so the operating point fails at -40 C without a
* shunt, and at ff it still fails for some mode pins with 1 Gohm. 100 Mohm moves a dynamic node
* by under 4 % in its longest hold, half a CKD4 period.
.option method=trap rshunt=1e8

* Clock source, pin sources, run length and step
.include case.spice

Vdd VDD 0 {vdd}

* The ring runs from VDD through a switch with a light drop, so it swings nearly rail to rail.
.param ring_top={vdd}

* Wire scale of the detector, which the FB wire and the receiver's wires below take, as in the core
.param det_wire=1

* Ring node into the DCO's CKDCO tap, the same two inverters and wire as in the dco
* The tap is the clock's source impedance, as in the core. A resistor in front of its gate makes a
* sub-picosecond pole that aborts the run at a 6 ps step.
Ntap_n1 TAP_MID RING 0 0 nmos_lvt l=20n nfin=2
Ntap_n2 TAP_MID RING 0 0 nmos_lvt l=20n nfin=2
Ntap_p1 TAP_MID RING VDD VDD pmos_lvt l=20n nfin=2
Ntap_p2 TAP_MID RING VDD VDD pmos_lvt l=20n nfin=2
Ntap_n3 CKDCO TAP_MID 0 0 nmos_lvt l=20n nfin=3
Ntap_n4 CKDCO TAP_MID 0 0 nmos_lvt l=20n nfin=3
Ntap_p3 CKDCO TAP_MID VDD VDD pmos_lvt l=20n nfin=3
Ntap_p4 CKDCO TAP_MID VDD VDD pmos_lvt l=20n nfin=3
Ctap_mid TAP_MID 0 {0.15f*cap_scale}

* Logic outputs through their driver resistance
Rrst RST_SOURCE DIV_RST 200
Rm M_SOURCE DIV_M 200
Rs0 S0_SOURCE DIV_S0 200
Rs1 S1_SOURCE DIV_S1 200
Rp0 P0_SOURCE DIV_P0 200
Rp1 P1_SOURCE DIV_P1 200
Rp2 P2_SOURCE DIV_P2 200
Rp3 P3_SOURCE DIV_P3 200

Xdivider VDD 0 CKDCO DIV_M DIV_S0 DIV_S1 DIV_RST DIV_P0 DIV_P1 DIV_P2 DIV_P3 CKD4 DIV_TC FB divider

* FB receiver of the detector, the same devices and wires as in the pfd
Nfbrp FBB FB VDD VDD pmos_lvt l=20n nfin=2
Nfbrn FBB FB 0 0 nmos_lvt l=20n nfin=2
Nfbip FBI FBB VDD VDD pmos_lvt l=20n nfin=2
Nfbin FBI FBB 0 0 nmos_lvt l=20n nfin=2
Cfbb FBB 0 {0.15f*det_wire*cap_scale}
Cfbi FBI 0 {0.15f*det_wire*cap_scale}

* Logic clock and data inputs, about a flop input each
Nckd4_n CKD4_IN CKD4 0 0 nmos_lvt l=20n nfin=2
Nckd4_p CKD4_IN CKD4 VDD VDD pmos_lvt l=20n nfin=2
Ntc_n TC_IN DIV_TC 0 0 nmos_lvt l=20n nfin=2
Ntc_p TC_IN DIV_TC VDD VDD pmos_lvt l=20n nfin=2
Cckd4_in CKD4_IN 0 {0.15f*cap_scale}
Ctc_in TC_IN 0 {0.15f*cap_scale}

* Wires between blocks
Cw_CKDCO CKDCO 0 {1f*cap_scale}
Cw_DIV_M DIV_M 0 {1f*cap_scale}
Cw_DIV_S0 DIV_S0 0 {1f*cap_scale}
Cw_DIV_S1 DIV_S1 0 {1f*cap_scale}
Cw_DIV_RST DIV_RST 0 {1f*cap_scale}
Cw_DIV_P0 DIV_P0 0 {1f*cap_scale}
Cw_DIV_P1 DIV_P1 0 {1f*cap_scale}
Cw_DIV_P2 DIV_P2 0 {1f*cap_scale}
Cw_DIV_P3 DIV_P3 0 {1f*cap_scale}
Cw_CKD4 CKD4 0 {1f*cap_scale}
Cw_DIV_TC DIV_TC 0 {1f*cap_scale}
Cw_FB FB 0 {1f*det_wire*cap_scale}

.tran 1p {t_stop} 0 {max_step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(ckdco) v(fb) v(ckd4) v(div_tc) v(div_rst)
let t_end = time[length(time) - 1]
print t_end
rusage time
quit
.endc
.end
