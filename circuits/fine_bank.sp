* Fine bank, 64 thermometer units in rotation over the ring nodes
.subckt fine_bank VDD VSS R0 R1 R2 R3 R4 R5 R6 R7
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31
+ FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63
+ mis=0

* Unit u sits on node u mod 8, so a partly filled code loads the stages within one unit of each other.
* A unit's on-off step is 0.39^2/(0.39 + 0.16) = 0.28 fF, a band step over about 18, so the bank
* spans 3.5 band steps.

Cf0 R0 F0 {0.392f*cap_scale}
Nf0 F0 FINE0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: smallest plate parasitic
Cwf0 F0 VSS {0.15f*cap_scale}
Cf1 R1 F1 {0.392f*cap_scale}
Nf1 F1 FINE1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf1 F1 VSS {0.15f*cap_scale}
Cf2 R2 F2 {0.392f*cap_scale}
Nf2 F2 FINE2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf2 F2 VSS {0.15f*cap_scale}
Cf3 R3 F3 {0.392f*cap_scale}
Nf3 F3 FINE3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf3 F3 VSS {0.15f*cap_scale}
Cf4 R4 F4 {0.392f*cap_scale}
Nf4 F4 FINE4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf4 F4 VSS {0.15f*cap_scale}
Cf5 R5 F5 {0.392f*cap_scale}
Nf5 F5 FINE5 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf5 F5 VSS {0.15f*cap_scale}
Cf6 R6 F6 {0.392f*cap_scale}
Nf6 F6 FINE6 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf6 F6 VSS {0.15f*cap_scale}
Cf7 R7 F7 {0.392f*cap_scale}
Nf7 F7 FINE7 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf7 F7 VSS {0.15f*cap_scale}
Cf8 R0 F8 {0.392f*cap_scale}
Nf8 F8 FINE8 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf8 F8 VSS {0.15f*cap_scale}
Cf9 R1 F9 {0.392f*cap_scale}
Nf9 F9 FINE9 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf9 F9 VSS {0.15f*cap_scale}
Cf10 R2 F10 {0.392f*cap_scale}
Nf10 F10 FINE10 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf10 F10 VSS {0.15f*cap_scale}
Cf11 R3 F11 {0.392f*cap_scale}
Nf11 F11 FINE11 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf11 F11 VSS {0.15f*cap_scale}
Cf12 R4 F12 {0.392f*cap_scale}
Nf12 F12 FINE12 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf12 F12 VSS {0.15f*cap_scale}
Cf13 R5 F13 {0.392f*cap_scale}
Nf13 F13 FINE13 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf13 F13 VSS {0.15f*cap_scale}
Cf14 R6 F14 {0.392f*cap_scale}
Nf14 F14 FINE14 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf14 F14 VSS {0.15f*cap_scale}
Cf15 R7 F15 {0.392f*cap_scale}
Nf15 F15 FINE15 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf15 F15 VSS {0.15f*cap_scale}
Cf16 R0 F16 {0.392f*cap_scale}
Nf16 F16 FINE16 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf16 F16 VSS {0.15f*cap_scale}
Cf17 R1 F17 {0.392f*cap_scale}
Nf17 F17 FINE17 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf17 F17 VSS {0.15f*cap_scale}
Cf18 R2 F18 {0.392f*cap_scale}
Nf18 F18 FINE18 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf18 F18 VSS {0.15f*cap_scale}
Cf19 R3 F19 {0.392f*cap_scale}
Nf19 F19 FINE19 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf19 F19 VSS {0.15f*cap_scale}
Cf20 R4 F20 {0.392f*cap_scale}
Nf20 F20 FINE20 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf20 F20 VSS {0.15f*cap_scale}
Cf21 R5 F21 {0.392f*cap_scale}
Nf21 F21 FINE21 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf21 F21 VSS {0.15f*cap_scale}
Cf22 R6 F22 {0.392f*cap_scale}
Nf22 F22 FINE22 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf22 F22 VSS {0.15f*cap_scale}
Cf23 R7 F23 {0.392f*cap_scale}
Nf23 F23 FINE23 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf23 F23 VSS {0.15f*cap_scale}
Cf24 R0 F24 {0.392f*cap_scale}
Nf24 F24 FINE24 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf24 F24 VSS {0.15f*cap_scale}
Cf25 R1 F25 {0.392f*cap_scale}
Nf25 F25 FINE25 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf25 F25 VSS {0.15f*cap_scale}
Cf26 R2 F26 {0.392f*cap_scale}
Nf26 F26 FINE26 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf26 F26 VSS {0.15f*cap_scale}
Cf27 R3 F27 {0.392f*cap_scale}
Nf27 F27 FINE27 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf27 F27 VSS {0.15f*cap_scale}
Cf28 R4 F28 {0.392f*cap_scale}
Nf28 F28 FINE28 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf28 F28 VSS {0.15f*cap_scale}
Cf29 R5 F29 {0.392f*cap_scale}
Nf29 F29 FINE29 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf29 F29 VSS {0.15f*cap_scale}
Cf30 R6 F30 {0.392f*cap_scale}
Nf30 F30 FINE30 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf30 F30 VSS {0.15f*cap_scale}
Cf31 R7 F31 {0.392f*cap_scale}
Nf31 F31 FINE31 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf31 F31 VSS {0.15f*cap_scale}
Cf32 R0 F32 {0.392f*cap_scale}
Nf32 F32 FINE32 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf32 F32 VSS {0.15f*cap_scale}
Cf33 R1 F33 {0.392f*cap_scale}
Nf33 F33 FINE33 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf33 F33 VSS {0.15f*cap_scale}
Cf34 R2 F34 {0.392f*cap_scale}
Nf34 F34 FINE34 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf34 F34 VSS {0.15f*cap_scale}
Cf35 R3 F35 {0.392f*cap_scale}
Nf35 F35 FINE35 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf35 F35 VSS {0.15f*cap_scale}
Cf36 R4 F36 {0.392f*cap_scale}
Nf36 F36 FINE36 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf36 F36 VSS {0.15f*cap_scale}
Cf37 R5 F37 {0.392f*cap_scale}
Nf37 F37 FINE37 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf37 F37 VSS {0.15f*cap_scale}
Cf38 R6 F38 {0.392f*cap_scale}
Nf38 F38 FINE38 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf38 F38 VSS {0.15f*cap_scale}
Cf39 R7 F39 {0.392f*cap_scale}
Nf39 F39 FINE39 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf39 F39 VSS {0.15f*cap_scale}
Cf40 R0 F40 {0.392f*cap_scale}
Nf40 F40 FINE40 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf40 F40 VSS {0.15f*cap_scale}
Cf41 R1 F41 {0.392f*cap_scale}
Nf41 F41 FINE41 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf41 F41 VSS {0.15f*cap_scale}
Cf42 R2 F42 {0.392f*cap_scale}
Nf42 F42 FINE42 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf42 F42 VSS {0.15f*cap_scale}
Cf43 R3 F43 {0.392f*cap_scale}
Nf43 F43 FINE43 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf43 F43 VSS {0.15f*cap_scale}
Cf44 R4 F44 {0.392f*cap_scale}
Nf44 F44 FINE44 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf44 F44 VSS {0.15f*cap_scale}
Cf45 R5 F45 {0.392f*cap_scale}
Nf45 F45 FINE45 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf45 F45 VSS {0.15f*cap_scale}
Cf46 R6 F46 {0.392f*cap_scale}
Nf46 F46 FINE46 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf46 F46 VSS {0.15f*cap_scale}
Cf47 R7 F47 {0.392f*cap_scale}
Nf47 F47 FINE47 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf47 F47 VSS {0.15f*cap_scale}
Cf48 R0 F48 {0.392f*cap_scale}
Nf48 F48 FINE48 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf48 F48 VSS {0.15f*cap_scale}
Cf49 R1 F49 {0.392f*cap_scale}
Nf49 F49 FINE49 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf49 F49 VSS {0.15f*cap_scale}
Cf50 R2 F50 {0.392f*cap_scale}
Nf50 F50 FINE50 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf50 F50 VSS {0.15f*cap_scale}
Cf51 R3 F51 {0.392f*cap_scale}
Nf51 F51 FINE51 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf51 F51 VSS {0.15f*cap_scale}
Cf52 R4 F52 {0.392f*cap_scale}
Nf52 F52 FINE52 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf52 F52 VSS {0.15f*cap_scale}
Cf53 R5 F53 {0.392f*cap_scale}
Nf53 F53 FINE53 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf53 F53 VSS {0.15f*cap_scale}
Cf54 R6 F54 {0.392f*cap_scale}
Nf54 F54 FINE54 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf54 F54 VSS {0.15f*cap_scale}
Cf55 R7 F55 {0.392f*cap_scale}
Nf55 F55 FINE55 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf55 F55 VSS {0.15f*cap_scale}
Cf56 R0 F56 {0.392f*cap_scale}
Nf56 F56 FINE56 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf56 F56 VSS {0.15f*cap_scale}
Cf57 R1 F57 {0.392f*cap_scale}
Nf57 F57 FINE57 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf57 F57 VSS {0.15f*cap_scale}
Cf58 R2 F58 {0.392f*cap_scale}
Nf58 F58 FINE58 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf58 F58 VSS {0.15f*cap_scale}
Cf59 R3 F59 {0.392f*cap_scale}
Nf59 F59 FINE59 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf59 F59 VSS {0.15f*cap_scale}
Cf60 R4 F60 {0.392f*cap_scale}
Nf60 F60 FINE60 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf60 F60 VSS {0.15f*cap_scale}
Cf61 R5 F61 {0.392f*cap_scale}
Nf61 F61 FINE61 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf61 F61 VSS {0.15f*cap_scale}
Cf62 R6 F62 {0.392f*cap_scale}
Nf62 F62 FINE62 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf62 F62 VSS {0.15f*cap_scale}
Cf63 R7 F63 {0.392f*cap_scale}
Nf63 F63 FINE63 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as unit 0
Cwf63 F63 VSS {0.15f*cap_scale}

.ends fine_bank
