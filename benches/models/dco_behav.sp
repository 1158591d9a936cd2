* Behavioural DCO: period from band, fine and prop weights that the loop bench fits at its corner
.subckt dco_behav VDD VSS DCO_EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31
+ FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63
+ PROP0 PROP1 PROP2 PROP3 PROP4 TAP0 TAP90 TAP180 TAP270 CKDCO
+ t0=159.999 wb0=7.0085 wb1=14.0889 wb2=28.2662 wb3=56.4646 wb4=113.0191 wb5=226.04
+ wf=0.18618 wp=0.001880 curve=3.837e-05
+ edge=15p start=225 mis=0

* Period in ps is t0 plus the weighted bank load plus curve times its square (load in ps).
* Weights are ps per bit at band, per unit at fine and per LSB at prop.
Bload LOAD VSS V = (wb0*v(BAND0,VSS) + wb1*v(BAND1,VSS) + wb2*v(BAND2,VSS) + wb3*v(BAND3,VSS)
+ + wb4*v(BAND4,VSS) + wb5*v(BAND5,VSS) + wp*(v(PROP0,VSS) + 2*v(PROP1,VSS) + 4*v(PROP2,VSS) + 8*v(PROP3,VSS) + 16*v(PROP4,VSS))
+ + wf*(v(FINE0,VSS) + v(FINE1,VSS) + v(FINE2,VSS) + v(FINE3,VSS) + v(FINE4,VSS) + v(FINE5,VSS) + v(FINE6,VSS) + v(FINE7,VSS))
+ + wf*(v(FINE8,VSS) + v(FINE9,VSS) + v(FINE10,VSS) + v(FINE11,VSS) + v(FINE12,VSS) + v(FINE13,VSS) + v(FINE14,VSS) + v(FINE15,VSS))
+ + wf*(v(FINE16,VSS) + v(FINE17,VSS) + v(FINE18,VSS) + v(FINE19,VSS) + v(FINE20,VSS) + v(FINE21,VSS) + v(FINE22,VSS) + v(FINE23,VSS))
+ + wf*(v(FINE24,VSS) + v(FINE25,VSS) + v(FINE26,VSS) + v(FINE27,VSS) + v(FINE28,VSS) + v(FINE29,VSS) + v(FINE30,VSS) + v(FINE31,VSS))
+ + wf*(v(FINE32,VSS) + v(FINE33,VSS) + v(FINE34,VSS) + v(FINE35,VSS) + v(FINE36,VSS) + v(FINE37,VSS) + v(FINE38,VSS) + v(FINE39,VSS))
+ + wf*(v(FINE40,VSS) + v(FINE41,VSS) + v(FINE42,VSS) + v(FINE43,VSS) + v(FINE44,VSS) + v(FINE45,VSS) + v(FINE46,VSS) + v(FINE47,VSS))
+ + wf*(v(FINE48,VSS) + v(FINE49,VSS) + v(FINE50,VSS) + v(FINE51,VSS) + v(FINE52,VSS) + v(FINE53,VSS) + v(FINE54,VSS) + v(FINE55,VSS))
+ + wf*(v(FINE56,VSS) + v(FINE57,VSS) + v(FINE58,VSS) + v(FINE59,VSS) + v(FINE60,VSS) + v(FINE61,VSS) + v(FINE62,VSS) + v(FINE63,VSS))
+ ) / max(v(VDD,VSS), 0.1)
Bper PERIOD VSS V = t0 + v(LOAD,VSS) + curve*v(LOAD,VSS)*v(LOAD,VSS)
Benable RUN VSS V = min(max(v(DCO_EN,VSS)/max(v(VDD,VSS), 0.1), 0), 1)
Rload LOAD VSS 1G
Rper PERIOD VSS 1G
Rrun RUN VSS 1G

* phase state
* X and Y hold cos and sin of the phase on 1 pF integrators. The radius is held at 1 and, with
* DCO_EN low, the state relaxes to the start angle, which gives the stopped levels of the ring.
.param omega_scale={6.283185307e12}
Bx VSS X I = 1p*(v(RUN,VSS)*(-omega_scale/v(PERIOD,VSS))*v(Y,VSS)
+ + 5e9*v(X,VSS)*(1 - v(X,VSS)*v(X,VSS) - v(Y,VSS)*v(Y,VSS))
+ + (1 - v(RUN,VSS))*2e10*(cos(start*0.01745329252) - v(X,VSS)) + 1e6)
By VSS Y I = 1p*(v(RUN,VSS)*(omega_scale/v(PERIOD,VSS))*v(X,VSS)
+ + 5e9*v(Y,VSS)*(1 - v(X,VSS)*v(X,VSS) - v(Y,VSS)*v(Y,VSS))
+ + (1 - v(RUN,VSS))*2e10*(sin(start*0.01745329252) - v(Y,VSS)))
Cx X VSS 1p
Cy Y VSS 1p

* outputs
* The tanh width gives a 10 to 90 % edge of about edge at the running frequency.
.param width={edge*6.283185307/(2.197*250p)}
Btap0 TAP0_S VSS V = v(VDD,VSS)*0.5*(1 + tanh((v(X,VSS))/(width*sqrt(v(X,VSS)*v(X,VSS) + v(Y,VSS)*v(Y,VSS) + 1e-6))))
Rtap0 TAP0_S TAP0 500
Btap90 TAP90_S VSS V = v(VDD,VSS)*0.5*(1 + tanh((v(Y,VSS))/(width*sqrt(v(X,VSS)*v(X,VSS) + v(Y,VSS)*v(Y,VSS) + 1e-6))))
Rtap90 TAP90_S TAP90 500
Btap180 TAP180_S VSS V = v(VDD,VSS)*0.5*(1 + tanh((-v(X,VSS))/(width*sqrt(v(X,VSS)*v(X,VSS) + v(Y,VSS)*v(Y,VSS) + 1e-6))))
Rtap180 TAP180_S TAP180 500
Btap270 TAP270_S VSS V = v(VDD,VSS)*0.5*(1 + tanh((-v(Y,VSS))/(width*sqrt(v(X,VSS)*v(X,VSS) + v(Y,VSS)*v(Y,VSS) + 1e-6))))
Rtap270 TAP270_S TAP270 500
Bckdco CKDCO_S VSS V = v(VDD,VSS)*0.5*(1 + tanh((-(v(X,VSS) + v(Y,VSS))*0.7071)/(width*sqrt(v(X,VSS)*v(X,VSS) + v(Y,VSS)*v(Y,VSS) + 1e-6))))
Rckdco CKDCO_S CKDCO 500

.ends dco_behav
