SISTEL detector: supply current at rest, a fingerprint of the mismatch draw
.include header.spice
.include cells.spice
.include levels.spice

Vdd VDD 0 {vdd}
Vref REF 0 0
Vfb FB 0 0
Vrst PFD_RST 0 0
Xdet VDD 0 REF FB PFD_RST LATE detector mis=15m

* An operating point on its own failed for some draws at ff and settled elsewhere at 43 uA where the
* idle detector draws 10 nA, so the current is read 20 ps into a transient from the idle state below.
.option rshunt=1e10
.ic v(xdet.xpfd.upb)={vdd} v(xdet.xpfd.dnb)={vdd} v(xdet.xpfd.p)={vdd} v(xdet.xpfd.r)={vdd}
+ v(xdet.xarbiter.q)=0 v(xdet.xarbiter.qb)={vdd}
.control
set numdgt=12
tran 1p 20p
let draw_current = -i(vdd)[length(time)-1]
print draw_current
echo "end of run"
quit
.endc
.end
