* Detector sign sweep, FB against REF at both polarities
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param cap_scale=1.0
.include ../circuits/pfd.sp
.include ../circuits/arbiter.sp
.include ../circuits/detector.sp

* At -40 C the off devices leave the dynamic nodes of the PFD almost unconnected and the
* operating point fails to converge. A 10 Gohm shunt on every node fixes that and moves a
* held node by well under 1 mV in a 4 ns hold.
.option method=trap rshunt=1e10

* phase error, first input edge and the LATE state before the first comparison
.param phase=10p
.param late_start=0
.param first_edge=0.3n
.param ref_start={first_edge+max(0,-phase)}

* supplies, the detector on its own so its current can be read
Vdd VDD 0 {vdd}
Vdrive DRIVE 0 {vdd}

* REF at 250 MHz, 50 % duty, and FB as the retimer gives it, 1.1 ns wide once per 4 ns
Vref REF_SRC 0 pulse(0 {vdd} {ref_start} 20p 20p {2n-20p} 4n)
Vfb FB_SRC 0 pulse(0 {vdd} {ref_start+phase} 20p 20p {1.1n-20p} 4n)

* Both inputs are driven by the same inverter pair, so the delay set above is the phase
* error at the detector pins at every corner.
Rref REF_SRC REF_IN 300
Nrefd1p REF_MID REF_IN DRIVE DRIVE pmos_lvt l=20n nfin=2
Nrefd1n REF_MID REF_IN 0 0 nmos_lvt l=20n nfin=2
Nrefd2p REF REF_MID DRIVE DRIVE pmos_lvt l=20n nfin=3
Nrefd2n REF REF_MID 0 0 nmos_lvt l=20n nfin=3
Rfb FB_SRC FB_IN 300
Nfbd1p FB_MID FB_IN DRIVE DRIVE pmos_lvt l=20n nfin=2
Nfbd1n FB_MID FB_IN 0 0 nmos_lvt l=20n nfin=2
Nfbd2p FB FB_MID DRIVE DRIVE pmos_lvt l=20n nfin=3
Nfbd2n FB FB_MID 0 0 nmos_lvt l=20n nfin=3

* device under test
Xdet VDD 0 REF FB LATE detector

* LATE goes to the first flop of the loop logic
Nloadp LATE_B LATE DRIVE DRIVE pmos_lvt l=20n nfin=2
Nloadn LATE_B LATE 0 0 nmos_lvt l=20n nfin=2

* wire loads between the blocks
Cref REF 0 {1f*cap_scale}
Cfb FB 0 {1f*cap_scale}
Clate LATE 0 {1f*cap_scale}

* Start in the idle state with both dynamic nodes precharged, and with LATE opposite to the
* expected sign, so that every run must see the arbiter decide.
.ic v(xdet.xpfd.upb)={vdd} v(xdet.xpfd.dnb)={vdd} v(xdet.xpfd.p)={vdd} v(xdet.xpfd.r)={vdd}
+ v(xdet.xarbiter.q)={vdd*late_start} v(xdet.xarbiter.qb)={vdd*(1-late_start)}

.control
set noaskquit

* magnitudes in ps, ascending; the required range is 10 to 3950 ps
compose magnitude values 2 10 50 200 1000 2000 3950 3975
let count = length(magnitude)
let wrong_at = vector(count)*0
let wrong_signs = 0
let decision_worst = 0
let pin_error_worst = 0
let incomplete = 0

let index = 0
while index lt count
  let sign = -1
  while sign lt 2
    let phase_ps = sign*magnitude[index]
    let phase_s = phase_ps*1e-12
    let late_expected = (sign + 1)/2
    let late_begin = 1 - late_expected
    let stop_s = 6.4e-9 + (phase_ps gt 0)*phase_s
    alterparam phase = $&phase_s
    alterparam late_start = $&late_begin
    reset

    * LATE is checked 2 ns after each of the first two FB edges, where the loop logic samples it.
    tran 1p $&stop_s

    * A failed measure keeps the value set here: no LATE edge reads as no decision, and any
    * other missing value marks the sweep incomplete.
    let late_edge = 0
    let ref_edge = 0
    let fb_edge = 0
    let fb_edge2 = 0
    let late_check1 = -1
    let late_check2 = -1
    meas tran supply avg v(vdd) from=0 to=0.2n
    let half = supply/2
    meas tran ref_edge when v(ref)=$&half rise=1
    meas tran fb_edge when v(fb)=$&half rise=1
    meas tran fb_edge2 when v(fb)=$&half rise=2
    meas tran late_edge when v(late)=$&half cross=1
    let check1 = fb_edge + 2e-9
    let check2 = fb_edge2 + 2e-9
    meas tran late_check1 find v(late) at=$&check1
    meas tran late_check2 find v(late) at=$&check2

    let decided1 = late_check1 gt half
    let decided2 = late_check2 gt half
    let wrong_here = (decided1 ne late_expected) + (decided2 ne late_expected)
    let phase_pins = (fb_edge - ref_edge)*1e12
    let first_edge_s = (ref_edge lt fb_edge)*ref_edge + (ref_edge ge fb_edge)*fb_edge
    let decision_ps = (late_edge gt 0)*(late_edge - first_edge_s)*1e12
    let pin_error = abs(phase_pins - phase_ps)
    echo phase $&phase_ps ps at pins $&phase_pins ps, LATE $&decided1 $&decided2, wrong $&wrong_here, decided in $&decision_ps ps
    set wrong_here = $&wrong_here
    set decision_ps = $&decision_ps
    set pin_error = $&pin_error
    let in_range = (magnitude[index] ge 10)*(magnitude[index] le 3950)
    set in_range = $&in_range
    let missing = (ref_edge eq 0) + (fb_edge eq 0) + (fb_edge2 eq 0) + (late_check1 lt -0.5) + (late_check2 lt -0.5)
    set missing = $&missing
    destroy all

    let incomplete = incomplete + $missing
    let wrong_at[index] = wrong_at[index] + $wrong_here
    if $in_range
      let wrong_signs = wrong_signs + $wrong_here
      if $decision_ps gt decision_worst
        let decision_worst = $decision_ps
      end
    end
    if $pin_error gt pin_error_worst
      let pin_error_worst = $pin_error
    end
    let sign = sign + 2
  end
  let index = index + 1
end

* dead zone, the smallest magnitude from which every larger one up to 3950 ps is right
let dead_zone_ps = 4000
let clean = 1
let index = count - 1
while index ge 0
  if magnitude[index] le 3950
    if wrong_at[index] gt 0
      let clean = 0
    end
    if clean
      let dead_zone_ps = magnitude[index]
    end
  end
  let index = index - 1
end

* blind zone, the period less the largest magnitude up to which every smaller one from 10 ps is right
let reach = 0
let clean = 1
let index = 0
while index lt count
  if magnitude[index] ge 10
    if wrong_at[index] gt 0
      let clean = 0
    end
    if clean
      let reach = magnitude[index]
    end
  end
  let index = index + 1
end
let blind_zone_ps = 4000 - reach

* A run that did not reach its checks prints no figures, so the rows fail.
if incomplete gt 0
  echo detector sweep incomplete, $&incomplete values missing
  quit 1
end
echo pin phase differs from the set value by at most $&pin_error_worst ps
echo wrong_signs = $&wrong_signs
echo dead_zone_ps = $&dead_zone_ps
echo blind_zone_ps = $&blind_zone_ps
echo decision_time_ps = $&decision_worst
.endc

.end
