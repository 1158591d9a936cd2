SISTEL detector from idle: one comparison at a small phase error, loaded as in the core
.include header.spice
.include cells.spice
.include levels.spice
.include case.spice

Vdd VDD 0 {vdd}
Vdrive DRIVE 0 {vdd}

* FB's source edge is placed so that the pins see the error: the calibration run's pin error less its
* source error is taken off
.param t_fb={t_ref + error - (calibration_pin - calibration_error)}

* REF from an on-chip clock driver of about 200 ohm
Vref REF_SOURCE 0 pwl(0 0 {t_ref} 0 {t_ref + 20p} {vdd})
Rref REF_SOURCE REF 200

* FB from the retimer's output inverter, fed with the inverted FB
Vfb FB_BAR_SOURCE 0 pwl(0 {vdd} {t_fb} {vdd} {t_fb + 20p} 0)
Rfb FB_BAR_SOURCE FB_BAR 200
Nfbp FB FB_BAR DRIVE DRIVE pmos_lvt l=20n nfin=3
Nfbn FB FB_BAR 0 0 nmos_lvt l=20n nfin=3

* idle detector: PFD_RST low from the logic
Vrst PFD_RST_SOURCE 0 0
Rrst PFD_RST_SOURCE PFD_RST 200

.param det_wire=1
Xdet VDD 0 REF FB PFD_RST LATE detector mis=0 det_wire={det_wire}

* first flop of the LATE sampler
Nlatep LATE_BAR LATE DRIVE DRIVE pmos_lvt l=20n nfin=2
Nlaten LATE_BAR LATE 0 0 nmos_lvt l=20n nfin=2

* wires between the blocks
Cref REF 0 {1f*det_wire*cap_scale}
Cfb FB 0 {1f*det_wire*cap_scale}
Crst PFD_RST 0 {1f*cap_scale}
Clate LATE 0 {1f*cap_scale}

* The dynamic nodes are almost unconnected when cold, and the operating point fails without a
* shunt on every node.
.option method=trap rshunt=1e10

* idle detector, LATE holding the opposite of the expected decision
.ic v(xdet.xpfd.upb)={vdd} v(xdet.xpfd.dnb)={vdd} v(xdet.xpfd.p)={vdd} v(xdet.xpfd.r)={vdd}
+ v(xdet.xarbiter.q)={vdd*late_start} v(xdet.xarbiter.qb)={vdd*(1-late_start)}

* 1 ps: the errors are a fraction of a picosecond
.tran 1p {t_stop} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata case.txt v(ref) v(fb) v(late)
rusage time
echo "end of run"
quit
.endc
.end
