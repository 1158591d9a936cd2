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
Nrefip REFI REFB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: clocks five gates
Nrefin REFI REFB VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: clocks five gates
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
Nfbip FBI FBB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: clocks five gates
Nfbin FBI FBB VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: clocks five gates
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
* high and fires a false UP.
* The precharge is also off while UP is high, so the FB window stack never fights it when REF has
* already fallen at the FB edge that ends UP.
Nmpo PO UP VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: no precharge while UP is high
Nmp2 PU DN PO VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: opens the precharge only with DN low
Nmp1 P REFI PU VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: P high before a REF edge 50 ps after a reset
Nmp3 P REFD PU VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: keeps precharging two stages into REF high

* UP half: keeper of P
* While UP is high only this keeper holds P. It is off when FB rises with REF low, so the window stack
* ends a long UP without a fight. With REF high it stays on and loses to the stack, and it pulls up a P
* that a reset just before a REF edge left part-way. It is off while DN is high, so that MN3 can end UP
* after a near-zero comparison. The input-gated devices sit at VDD, so that their middle node never
* lifts a low P. The output-gated pair leaks little into a low P with REF high, where a rise to about
* 0.3 V at ss lets REF pull UPB down.
Nkp1 PK FBI VDD VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ weak rvt: holds P while FB is low
Nkp5 PX DN VDD VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ weak rvt: and while REF is high with DN low
Nkp3 PK REFB PX VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ weak rvt: and while REF is high with DN low
Nkp4 PL UPB PK VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ rvt two-stack: only while UP is high, little leakage
Nkp2 P UPB PL VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ rvt two-stack: only while UP is high, little leakage

* UP half: FB window ends UP, DN blocks it
* FB stays high for a whole prescaler period, so a plain FB-and-UP stack would also end the UP
* pulse that a REF edge 50 ps later starts. FBW lets the stack conduct only in the first 18 ps.
* FBI sits next to P, so that when FB falls the stack's middle nodes, charged in the last window,
* cannot share onto a P that DN has emptied.
Nmnfw PA FBW PB VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: empties P within the window
Nmn1 P FBI PA VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: empties P within the window
Nmn2 PB UP VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: empties P within the window
Nmn3 P DN VSS VSS nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ weak rvt: stretches the reset pulse to about 28 ps for the arbiter

* UP half: evaluation and output
Nmp4 UPB P VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: ends UP once P falls
Nmn5 UPB REFI UA VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: REF edge to UP in one stage
Nmn6 UA P VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: REF edge to UP in one stage
Nupr UPB REFEN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: clears UP in reset, after which P precharges
Nupp UP UPB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives 1 fF wire and the arbiter
Nupn UP UPB VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives 1 fF wire and the arbiter

* DN half: precharge of R
Nmro RO DN VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: no precharge while DN is high
Nmp8 RU UP RO VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: opens the precharge only with UP low
Nmp7 R FBI RU VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: R high before an FB edge 50 ps after a reset
Nmp9 R FBD RU VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: keeps precharging two stages into FB high

* DN half: keeper of R, a mirror of the keeper of P
Nkr1 RK REFI VDD VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ weak rvt: holds R while REF is low
Nkr5 RX UP VDD VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ weak rvt: and while FB is high with UP low
Nkr3 RK FBB RX VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ weak rvt: and while FB is high with UP low
Nkr4 RL DNB RK VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ rvt two-stack: only while DN is high, little leakage
Nkr2 R DNB RL VDD pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ rvt two-stack: only while DN is high, little leakage

* DN half: REF window ends DN, UP blocks it, a mirror of the UP half
Nmnrw RA REFW RB VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: empties R within the window
Nmn7 R REFI RA VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: empties R within the window
Nmn8 RB DN VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: empties R within the window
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
Cw33 PO VSS {cw*cap_scale}
Cw34 RO VSS {cw*cap_scale}
Cw35 PK VSS {cw*cap_scale}
Cw36 RK VSS {cw*cap_scale}
Cw37 PL VSS {cw*cap_scale}
Cw38 RL VSS {cw*cap_scale}
Cw39 PX VSS {cw*cap_scale}
Cw40 RX VSS {cw*cap_scale}

.ends pfd
