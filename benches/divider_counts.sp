* Divider counts for N = 12 to 18 at 5 % above each output frequency
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param cap_scale=1.0
.include ../circuits/prescaler.sp
.include ../circuits/swallow_counter.sp
.include ../circuits/retimer.sp
.include ../circuits/divider.sp

* The TSPC nodes float in the operating point with the clock stopped, which fails to
* converge at -40 C. A 1 Gohm shunt on every node fixes that and is far too weak to
* disturb a dynamic node within a DCO cycle.
.option method=trap rshunt=1e9 noinit

* Division ratio and mode pins
.param ratio=12
.param period={1/(ratio*250e6*1.05)}
.param mbit={ratio >= 16 ? 1 : 0}
.param swallow={ratio - 12 - 4*mbit}
.param s1bit={floor(swallow/2)}
.param s0bit={swallow - 2*s1bit}

* Supplies
Vdivider vdd_divider 0 {vdd}
Vbench vdd_bench 0 {vdd}

* DCO clock through a tap-sized inverter
Vclock clock_source 0 pulse(0 {vdd} 100p 15p 15p {period/2-15p} {period})
Ntap_n CKDCO clock_source 0 0 nmos_lvt l=20n nfin=2
Ntap_p CKDCO clock_source vdd_bench vdd_bench pmos_lvt l=20n nfin=2

* Mode pins and reset, released at 0.5 ns
Vmode_m DIV_M 0 {vdd*mbit}
Vmode_s0 DIV_S0 0 {vdd*s0bit}
Vmode_s1 DIV_S1 0 {vdd*s1bit}
Vreset reset_source 0 pwl(0 0 0.5n 0 0.52n {vdd})
Nreset_n DIV_RST reset_source 0 0 nmos_lvt l=20n nfin=1
Nreset_p DIV_RST reset_source vdd_bench vdd_bench pmos_lvt l=20n nfin=1

Xdivider vdd_divider 0 CKDCO DIV_M DIV_S0 DIV_S1 DIV_RST CKD4 DIV_TC FB divider

* Detector input on FB, logic inputs on CKD4 and DIV_TC
Nfb_n fb_load FB 0 0 nmos_lvt l=20n nfin=2
Nfb_p fb_load FB vdd_bench vdd_bench pmos_lvt l=20n nfin=2
Nckd4_n ckd4_load CKD4 0 0 nmos_lvt l=20n nfin=1
Nckd4_p ckd4_load CKD4 vdd_bench vdd_bench pmos_lvt l=20n nfin=1
Ntc_n tc_load DIV_TC 0 0 nmos_lvt l=20n nfin=1
Ntc_p tc_load DIV_TC vdd_bench vdd_bench pmos_lvt l=20n nfin=1

* Wires between blocks
Cw_CKDCO CKDCO 0 {1f*cap_scale}
Cw_DIV_M DIV_M 0 {1f*cap_scale}
Cw_DIV_S0 DIV_S0 0 {1f*cap_scale}
Cw_DIV_S1 DIV_S1 0 {1f*cap_scale}
Cw_DIV_RST DIV_RST 0 {1f*cap_scale}
Cw_CKD4 CKD4 0 {1f*cap_scale}
Cw_DIV_TC DIV_TC 0 {1f*cap_scale}
Cw_FB FB 0 {1f*cap_scale}

* Each ratio runs three FB periods after reset release. Counts are DCO periods between
* successive FB rising edges. The DIV_TC margins are taken around the second DIV_TC pulse
* against the CKD4 rising edges that the logic samples on.
.control
let errors = 0
let worst_setup = 1
let worst_hold = 1
let ratio = 12
while ratio <= 18
  alterparam ratio = $&ratio
  reset
  let period = 1/(ratio*250e6*1.05)
  let tstop = 0.6e-9 + (3*ratio + 9)*period
  tran 1p $&tstop 0 1p
  let half = @vdivider[dc]/2

  let fb_edge = vector(4) - 1
  let index = 0
  while index < 4
    let number = index + 1
    meas tran fb_time when v(FB)=$&half rise=$&number
    if length(fb_time) > 0
      let fb_edge[index] = fb_time
    end
    unlet fb_time
    let index = index + 1
  end
  let count = vector(3)
  let index = 0
  while index < 3
    let count[index] = (fb_edge[index+1] - fb_edge[index])/period
    if fb_edge[index] < 0 | fb_edge[index+1] < 0 | abs(count[index] - ratio) > 0.5
      let errors = errors + 1
    end
    let index = index + 1
  end

  let tc_rise = -1
  let tc_fall = -1
  meas tran tc_rise_time when v(DIV_TC)=$&half rise=2
  meas tran tc_fall_time when v(DIV_TC)=$&half fall=2
  if length(tc_rise_time) > 0
    let tc_rise = tc_rise_time
  end
  if length(tc_fall_time) > 0
    let tc_fall = tc_fall_time
  end
  unlet tc_rise_time tc_fall_time
  let setup = -1
  let hold = -1
  if tc_rise > 0 & tc_fall > tc_rise
    meas tran ckd4_before when v(CKD4)=$&half rise=last to=$&tc_rise
    meas tran ckd4_capture when v(CKD4)=$&half rise=1 td=$&tc_rise
    meas tran ckd4_last when v(CKD4)=$&half rise=last to=$&tc_fall
    meas tran ckd4_after when v(CKD4)=$&half rise=1 td=$&tc_fall
    if length(ckd4_before) > 0 & length(ckd4_capture) > 0 & length(ckd4_last) > 0 & length(ckd4_after) > 0
      let setup = min(ckd4_capture - tc_rise, ckd4_after - tc_fall)
      let hold = min(tc_rise - ckd4_before, tc_fall - ckd4_last)
    end
    unlet ckd4_before ckd4_capture ckd4_last ckd4_after
  end
  if setup < worst_setup
    let worst_setup = setup
  end
  if hold < worst_hold
    let worst_hold = hold
  end
  echo ratio $&ratio counts $&count DIV_TC setup $&setup hold $&hold
  let ratio = ratio + 1
end
let tc_setup_ps = worst_setup*1e12
let tc_hold_ps = worst_hold*1e12
print tc_setup_ps
print tc_hold_ps
echo "count_errors = $&errors"
.endc
.end
