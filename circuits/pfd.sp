* Zero-blind-zone dynamic tri-state phase-frequency detector
.subckt pfd VDD VSS REF FB PFD_RST UP DN mis=0 cw=0.15f

* REF receiver, gated by PFD_RST
* The enable rises only while REF is low, so a release during REF high leaves no false edge.
* Released in REF high, it floats low until REF falls, which leakage cannot undo in 2 ns.
Nrefrp REFB REF VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: 20 ps source edge squared up in one stage
Nrefep REFB REFEN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: holds REFB high in reset
Nrefrn REFB REF REFX VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: the two-stack keeps the edge of a 2-fin inverter
Nrefen REFX REFEN VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: the two-stack keeps the edge of a 2-fin inverter
Nrefgp1 REFGU PFD_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: enable rises within a REF low phase
Nrefgp2 REFEN REF REFGU VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: light load on REF
Nrefgn REFEN PFD_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: clears the enable at once
Nrefkp REFENB REFEN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: keeper sense
Nrefkn REFENB REFEN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: keeper sense
Nrefhp REFEN REFENB VDD VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ weak rvt: holds the enable high through REF high, loses to the reset

* REF delay taps
Nrefip REFI REFB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: clocks four gates
Nrefin REFI REFB VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: clocks four gates
Nrefdbp REFDB REFI VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: delay tap
Nrefdbn REFDB REFI VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: delay tap
Nrefdp REFD REFDB VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: delay tap
Nrefdn REFD REFDB VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: delay tap
Nrefwp REFW REFD VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: window reopens only at the input's fall
Nrefwn1 REFW REFD REFS VSS nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ slow rvt two-stack: window closes about 18 ps after REFI
Nrefwn2 REFS REFD VSS VSS nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ slow rvt two-stack: window closes about 18 ps after REFI

* FB receiver, a copy of the REF path
Nfbrp FBB FB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: matches the REF receiver
Nfbep FBB FBEN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the REF receiver
Nfbrn FBB FB FBX VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: matches the REF receiver
Nfben FBX FBEN VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: matches the REF receiver
Nfbgp1 FBGU PFD_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the REF receiver
Nfbgp2 FBEN FB FBGU VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the REF receiver
Nfbgn FBEN PFD_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the REF receiver
Nfbkp FBENB FBEN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: keeper sense
Nfbkn FBENB FBEN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: keeper sense
Nfbhp FBEN FBENB VDD VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ weak rvt: matches the REF receiver

* FB delay taps
Nfbip FBI FBB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: clocks four gates
Nfbin FBI FBB VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: clocks four gates
Nfbdbp FBDB FBI VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: delay tap
Nfbdbn FBDB FBI VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: delay tap
Nfbdp FBD FBDB VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: delay tap
Nfbdn FBD FBDB VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: delay tap
Nfbwp FBW FBD VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: window reopens only at the input's fall
Nfbwn1 FBW FBD FBS VSS nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ slow rvt two-stack: window closes about 18 ps after FBI
Nfbwn2 FBS FBD VSS VSS nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ slow rvt two-stack: window closes about 18 ps after FBI

* UP half: precharge of P
* MP3 keeps P charging into REF high, so a REF edge soon after a reset still finds P high.
* REFD must switch it off before DN falls at a REF edge that ends DN, or P recharges with REF
* high and fires a false UP. The margin is about 15 ps at tt.
Nmp2 PU DN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: opens the precharge only with DN low
Nmp1 P REFI PU VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: must lose to the FB window stack
Nmp3 P REFD PU VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: keeps precharging two stages into REF high

* UP half: FB window ends UP, DN blocks it
* FB stays high for a whole prescaler period, so a plain FB-and-UP stack would also end the UP
* pulse that a REF edge 50 ps later starts. FBW lets the stack conduct only in the first 18 ps.
Nmnfw P FBW PA VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: three-stack beats the precharge by 2 to 1
Nmn1 PA FBI PB VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: three-stack beats the precharge by 2 to 1
Nmn2 PB UP VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: three-stack beats the precharge by 2 to 1
Nmn3 P DN VSS VSS nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ weak rvt: stretches the reset pulse to about 28 ps for the arbiter

* UP half: evaluation and output
Nmp4 UPB P VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: ends UP once P falls
Nmn5 UPB REFI UA VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: REF edge to UP in one stage
Nmn6 UA P VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: REF edge to UP in one stage
Nupr UPB REFEN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: clears UP in reset, after which P precharges
Nupp UP UPB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives 1 fF wire and the arbiter
Nupn UP UPB VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives 1 fF wire and the arbiter

* DN half: precharge of R
Nmp8 RU UP VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: opens the precharge only with UP low
Nmp7 R FBI RU VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: must lose to the REF window stack
Nmp9 R FBD RU VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: keeps precharging two stages into FB high

* DN half: REF window ends DN, UP blocks it, a mirror of the UP half
Nmnrw R REFW RA VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: three-stack beats the precharge by 2 to 1
Nmn7 RA REFI RB VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: three-stack beats the precharge by 2 to 1
Nmn8 RB DN VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: three-stack beats the precharge by 2 to 1
Nmn9 R UP VSS VSS nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ weak rvt: stretches the reset pulse to about 28 ps for the arbiter

* DN half: evaluation and output
Nmp10 DNB R VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: ends DN once R falls
Nmn11 DNB FBI DA VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: FB edge to DN in one stage
Nmn12 DA R VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: FB edge to DN in one stage
Ndnr DNB FBEN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: clears DN in reset, after which R precharges
Ndnp DN DNB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives 1 fF wire and the arbiter
Ndnn DN DNB VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives 1 fF wire and the arbiter

* wire loads
Cw1 REFB VSS {cw*cap_scale}
Cw2 REFI VSS {cw*cap_scale}
Cw3 REFDB VSS {cw*cap_scale}
Cw4 REFD VSS {cw*cap_scale}
Cw5 REFW VSS {cw*cap_scale}
Cw6 FBB VSS {cw*cap_scale}
Cw7 FBI VSS {cw*cap_scale}
Cw8 FBDB VSS {cw*cap_scale}
Cw9 FBD VSS {cw*cap_scale}
Cw10 FBW VSS {cw*cap_scale}
Cw11 PU VSS {cw*cap_scale}
Cw12 P VSS {cw*cap_scale}
Cw13 PA VSS {cw*cap_scale}
Cw14 PB VSS {cw*cap_scale}
Cw15 UPB VSS {cw*cap_scale}
Cw16 UA VSS {cw*cap_scale}
Cw17 RU VSS {cw*cap_scale}
Cw18 R VSS {cw*cap_scale}
Cw19 RA VSS {cw*cap_scale}
Cw20 RB VSS {cw*cap_scale}
Cw21 DNB VSS {cw*cap_scale}
Cw22 DA VSS {cw*cap_scale}
Cw23 REFS VSS {cw*cap_scale}
Cw24 FBS VSS {cw*cap_scale}
Cw25 REFX VSS {cw*cap_scale}
Cw26 REFGU VSS {cw*cap_scale}
Cw27 REFEN VSS {cw*cap_scale}
Cw28 REFENB VSS {cw*cap_scale}
Cw29 FBX VSS {cw*cap_scale}
Cw30 FBGU VSS {cw*cap_scale}
Cw31 FBEN VSS {cw*cap_scale}
Cw32 FBENB VSS {cw*cap_scale}

.ends pfd
