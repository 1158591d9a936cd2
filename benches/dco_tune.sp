* DCO tuning bench: frequency at chosen bank codes, outputs loaded as in the loop
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param cap_scale=1.0
.include ../circuits/dco_ring.sp
.include ../circuits/band_bank.sp
.include ../circuits/fine_bank.sp
.include ../circuits/prop_bank.sp
.include ../circuits/dco.sp
.include ../circuits/output_buffer.sp

* codes and run length
* The stop time covers 24 cycles of a rough period estimate, so the count of cycles sets the run.
.param band=12 fine=32 prop=16
.param tstop={24*(160p+7.6p*band+0.12p*fine)}

* supplies and enables
Vdco VDDD 0 {vdd}
Vbuf VDDB 0 {vdd}
Ven DCO_EN 0 pwl(0 0 10p 0 20p {vdd})
Vbufen BUF_EN 0 {vdd}

* bank codes
Vb0 BAND0 0 {vdd*(floor(band/1)-2*floor(band/2))}
Vb1 BAND1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 BAND2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 BAND3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb4 BAND4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vp0 PROP0 0 {vdd*(floor(prop/1)-2*floor(prop/2))}
Vp1 PROP1 0 {vdd*(floor(prop/2)-2*floor(prop/4))}
Vp2 PROP2 0 {vdd*(floor(prop/4)-2*floor(prop/8))}
Vp3 PROP3 0 {vdd*(floor(prop/8)-2*floor(prop/16))}
Vp4 PROP4 0 {vdd*(floor(prop/16)-2*floor(prop/32))}
Vf0 FINE0 0 {fine > 0 ? vdd : 0}
Vf1 FINE1 0 {fine > 1 ? vdd : 0}
Vf2 FINE2 0 {fine > 2 ? vdd : 0}
Vf3 FINE3 0 {fine > 3 ? vdd : 0}
Vf4 FINE4 0 {fine > 4 ? vdd : 0}
Vf5 FINE5 0 {fine > 5 ? vdd : 0}
Vf6 FINE6 0 {fine > 6 ? vdd : 0}
Vf7 FINE7 0 {fine > 7 ? vdd : 0}
Vf8 FINE8 0 {fine > 8 ? vdd : 0}
Vf9 FINE9 0 {fine > 9 ? vdd : 0}
Vf10 FINE10 0 {fine > 10 ? vdd : 0}
Vf11 FINE11 0 {fine > 11 ? vdd : 0}
Vf12 FINE12 0 {fine > 12 ? vdd : 0}
Vf13 FINE13 0 {fine > 13 ? vdd : 0}
Vf14 FINE14 0 {fine > 14 ? vdd : 0}
Vf15 FINE15 0 {fine > 15 ? vdd : 0}
Vf16 FINE16 0 {fine > 16 ? vdd : 0}
Vf17 FINE17 0 {fine > 17 ? vdd : 0}
Vf18 FINE18 0 {fine > 18 ? vdd : 0}
Vf19 FINE19 0 {fine > 19 ? vdd : 0}
Vf20 FINE20 0 {fine > 20 ? vdd : 0}
Vf21 FINE21 0 {fine > 21 ? vdd : 0}
Vf22 FINE22 0 {fine > 22 ? vdd : 0}
Vf23 FINE23 0 {fine > 23 ? vdd : 0}
Vf24 FINE24 0 {fine > 24 ? vdd : 0}
Vf25 FINE25 0 {fine > 25 ? vdd : 0}
Vf26 FINE26 0 {fine > 26 ? vdd : 0}
Vf27 FINE27 0 {fine > 27 ? vdd : 0}
Vf28 FINE28 0 {fine > 28 ? vdd : 0}
Vf29 FINE29 0 {fine > 29 ? vdd : 0}
Vf30 FINE30 0 {fine > 30 ? vdd : 0}
Vf31 FINE31 0 {fine > 31 ? vdd : 0}
Vf32 FINE32 0 {fine > 32 ? vdd : 0}
Vf33 FINE33 0 {fine > 33 ? vdd : 0}
Vf34 FINE34 0 {fine > 34 ? vdd : 0}
Vf35 FINE35 0 {fine > 35 ? vdd : 0}
Vf36 FINE36 0 {fine > 36 ? vdd : 0}
Vf37 FINE37 0 {fine > 37 ? vdd : 0}
Vf38 FINE38 0 {fine > 38 ? vdd : 0}
Vf39 FINE39 0 {fine > 39 ? vdd : 0}
Vf40 FINE40 0 {fine > 40 ? vdd : 0}
Vf41 FINE41 0 {fine > 41 ? vdd : 0}
Vf42 FINE42 0 {fine > 42 ? vdd : 0}
Vf43 FINE43 0 {fine > 43 ? vdd : 0}
Vf44 FINE44 0 {fine > 44 ? vdd : 0}
Vf45 FINE45 0 {fine > 45 ? vdd : 0}
Vf46 FINE46 0 {fine > 46 ? vdd : 0}
Vf47 FINE47 0 {fine > 47 ? vdd : 0}
Vf48 FINE48 0 {fine > 48 ? vdd : 0}
Vf49 FINE49 0 {fine > 49 ? vdd : 0}
Vf50 FINE50 0 {fine > 50 ? vdd : 0}
Vf51 FINE51 0 {fine > 51 ? vdd : 0}
Vf52 FINE52 0 {fine > 52 ? vdd : 0}
Vf53 FINE53 0 {fine > 53 ? vdd : 0}
Vf54 FINE54 0 {fine > 54 ? vdd : 0}
Vf55 FINE55 0 {fine > 55 ? vdd : 0}
Vf56 FINE56 0 {fine > 56 ? vdd : 0}
Vf57 FINE57 0 {fine > 57 ? vdd : 0}
Vf58 FINE58 0 {fine > 58 ? vdd : 0}
Vf59 FINE59 0 {fine > 59 ? vdd : 0}
Vf60 FINE60 0 {fine > 60 ? vdd : 0}
Vf61 FINE61 0 {fine > 61 ? vdd : 0}
Vf62 FINE62 0 {fine > 62 ? vdd : 0}
Vf63 FINE63 0 {fine > 63 ? vdd : 0}

* device under test
Xdco VDDD 0 DCO_EN BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31
+ FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63
+ PROP0 PROP1 PROP2 PROP3 PROP4 TAP0 TAP90 TAP180 TAP270 CKDCO dco

* loads as in the loop
Xbuf0 VDDB 0 TAP0 BUF_EN OUT0 output_buffer
Xbuf90 VDDB 0 TAP90 BUF_EN OUT90 output_buffer
Xbuf180 VDDB 0 TAP180 BUF_EN OUT180 output_buffer
Xbuf270 VDDB 0 TAP270 BUF_EN OUT270 output_buffer
Nckn CKB CKDCO 0 0 nmos_lvt l=20n nfin=2
Nckp CKB CKDCO VDDB VDDB pmos_lvt l=20n nfin=2
Cwckb CKB 0 {1f*cap_scale}
Cwout0 OUT0 0 {1f*cap_scale}
Cwout90 OUT90 0 {1f*cap_scale}
Cwout180 OUT180 0 {1f*cap_scale}
Cwout270 OUT270 0 {1f*cap_scale}
Cwen BUF_EN 0 {1f*cap_scale}

.option method=trap
.tran 1p {tstop} 0 1p

* Cycles 6 to 22 of TAP0 give the period. Vectors are destroyed after each code, so a failed
* measure stops the echo instead of repeating an old value. Codes are band, fine, prop triples.
.control
compose codes values 0 32 16  12 28 16  12 32 16  31 32 16
let n = length(codes)/3
let k = 0
while k < n
  let b = codes[3*k]
  let fc = codes[3*k+1]
  let pc = codes[3*k+2]
  alterparam band = $&b
  alterparam fine = $&fc
  alterparam prop = $&pc
  reset
  run
  meas tran ta when v(TAP0)=0.35 rise=6
  meas tran tb when v(TAP0)=0.35 rise=22
  meas tran tr when v(OUT0)=0.35 rise=6
  meas tran tf when v(OUT0)=0.35 fall=1 td=$&tr
  meas tran tapr when v(TAP0)=0.35 rise=7
  meas tran tapf when v(TAP0)=0.35 fall=1 td=$&tapr
  meas tran tq when v(OUT90)=0.35 rise=6
  meas tran tin when v(TAP0)=0.35 rise=6
  meas tran idco avg i(Vdco) from=ta to=tb
  meas tran ibuf avg i(Vbuf) from=ta to=tb
  let per = (tb-ta)/16
  let fghz = 1e-9/per
  let offset = 1e6*fghz - 4e6
  let idua = -1e6*idco
  let ibua = -1e6*ibuf
  let delay = 1e12*(tr-tin)
  let duty = 100*(tf-tr)/per
  let tapduty = 100*(tapf-tapr)/per
  let quad = 1e12*(tq-tr)
  echo "code $&b $&fc $&pc f_ghz $&fghz khz_from_4ghz $&offset idco_ua $&idua ibuf_ua $&ibua"
  echo "edges $&b delay_ps $&delay duty_pct $&duty tap_duty_pct $&tapduty quad_ps $&quad"
  destroy all
  let k = k + 1
end
echo "end of run"
.endc
.end
