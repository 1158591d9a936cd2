* Code sources of the fine tuning run at tt from the clean-clone sign-off run on c0ae649, as the loop bench wrote them before looptune sources
Vband0 BAND0 0 pwl(0 0)
Vband1 BAND1 0 pwl(0 0)
Vband2 BAND2 0 pwl(0 0)
Vband3 BAND3 0 pwl(0 0)
Vband4 BAND4 0 pwl(0 0.7)
Vband5 BAND5 0 pwl(0 0)
Vfine0 FINE0 0 pwl(0 0.7)
Vfine1 FINE1 0 pwl(0 0.7)
Vfine2 FINE2 0 pwl(0 0.7)
Vfine3 FINE3 0 pwl(0 0.7)
Vfine4 FINE4 0 pwl(0 0.7)
Vfine5 FINE5 0 pwl(0 0.7)
Vfine6 FINE6 0 pwl(0 0.7)
Vfine7 FINE7 0 pwl(0 0.7)
Vfine8 FINE8 0 pwl(0 0.7)
Vfine9 FINE9 0 pwl(0 0.7)
Vfine10 FINE10 0 pwl(0 0.7)
Vfine11 FINE11 0 pwl(0 0.7)
Vfine12 FINE12 0 pwl(0 0.7)
Vfine13 FINE13 0 pwl(0 0.7)
Vfine14 FINE14 0 pwl(0 0.7)
Vfine15 FINE15 0 pwl(0 0.7)
Vfine16 FINE16 0 pwl(0 0.7)
Vfine17 FINE17 0 pwl(0 0.7)
Vfine18 FINE18 0 pwl(0 0 1.199000e-08 0 1.205000e-08 0.7)
Vfine19 FINE19 0 pwl(0 0 1.199000e-08 0 1.205000e-08 0.7)
Vfine20 FINE20 0 pwl(0 0 1.199000e-08 0 1.205000e-08 0.7)
Vfine21 FINE21 0 pwl(0 0 1.199000e-08 0 1.205000e-08 0.7)
Vfine22 FINE22 0 pwl(0 0 1.199000e-08 0 1.205000e-08 0.7)
Vfine23 FINE23 0 pwl(0 0 1.199000e-08 0 1.205000e-08 0.7)
Vfine24 FINE24 0 pwl(0 0 1.666500e-08 0 1.672500e-08 0.7)
Vfine25 FINE25 0 pwl(0 0 1.666500e-08 0 1.672500e-08 0.7)
Vfine26 FINE26 0 pwl(0 0 1.666500e-08 0 1.672500e-08 0.7)
Vfine27 FINE27 0 pwl(0 0 1.666500e-08 0 1.672500e-08 0.7)
Vfine28 FINE28 0 pwl(0 0 1.666500e-08 0 1.672500e-08 0.7)
Vfine29 FINE29 0 pwl(0 0 1.666500e-08 0 1.672500e-08 0.7)
Vfine30 FINE30 0 pwl(0 0)
Vfine31 FINE31 0 pwl(0 0)
Vfine32 FINE32 0 pwl(0 0)
Vfine33 FINE33 0 pwl(0 0)
Vfine34 FINE34 0 pwl(0 0)
Vfine35 FINE35 0 pwl(0 0)
Vfine36 FINE36 0 pwl(0 0)
Vfine37 FINE37 0 pwl(0 0)
Vfine38 FINE38 0 pwl(0 0)
Vfine39 FINE39 0 pwl(0 0)
Vfine40 FINE40 0 pwl(0 0)
Vfine41 FINE41 0 pwl(0 0)
Vfine42 FINE42 0 pwl(0 0)
Vfine43 FINE43 0 pwl(0 0)
Vfine44 FINE44 0 pwl(0 0)
Vfine45 FINE45 0 pwl(0 0)
Vfine46 FINE46 0 pwl(0 0)
Vfine47 FINE47 0 pwl(0 0)
Vfine48 FINE48 0 pwl(0 0)
Vfine49 FINE49 0 pwl(0 0)
Vfine50 FINE50 0 pwl(0 0)
Vfine51 FINE51 0 pwl(0 0)
Vfine52 FINE52 0 pwl(0 0)
Vfine53 FINE53 0 pwl(0 0)
Vfine54 FINE54 0 pwl(0 0)
Vfine55 FINE55 0 pwl(0 0)
Vfine56 FINE56 0 pwl(0 0)
Vfine57 FINE57 0 pwl(0 0)
Vfine58 FINE58 0 pwl(0 0)
Vfine59 FINE59 0 pwl(0 0)
Vfine60 FINE60 0 pwl(0 0)
Vfine61 FINE61 0 pwl(0 0)
Vfine62 FINE62 0 pwl(0 0)
Vfine63 FINE63 0 pwl(0 0)
Vprop0 PROP0 0 pwl(0 0 2.134000e-08 0 2.140000e-08 0.7)
Vprop1 PROP1 0 pwl(0 0 2.134000e-08 0 2.140000e-08 0.7)
Vprop2 PROP2 0 pwl(0 0 2.134000e-08 0 2.140000e-08 0.7)
Vprop3 PROP3 0 pwl(0 0 2.134000e-08 0 2.140000e-08 0.7)
Vprop4 PROP4 0 pwl(0 0 7.315000e-09 0 7.375000e-09 0.7)
