SISTEL DCO with every ring node held at one instant of the cycle: current noise of each node
.include header.spice
.include cells.spice
.include levels.spice
.include noise_params.spice
.include noise_hold.spice

* The DCO stands alone here: with every ring node held, what lies beyond the taps' first inverters
* cannot reach a held node's current, and at tt the whole core gave node 0's spectrum to nine digits.
* Its operating point also converges ten times faster without the divider's dynamic nodes.
Vdd VDD 0 {vdd}
Vdco_en DCO_EN 0 {vdd}
Xdco VDD 0 DCO_EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30
+ FINE31 FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45
+ FINE46 FINE47 FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60
+ FINE61 FINE62 FINE63 PROP0 PROP1 PROP2 PROP3 PROP4 TAP0 TAP90 TAP180 TAP270 CKDCO dco
Cw_TAP0 TAP0 0 {1f*cap_scale}
Cw_TAP90 TAP90 0 {1f*cap_scale}
Cw_TAP180 TAP180 0 {1f*cap_scale}
Cw_TAP270 TAP270 0 {1f*cap_scale}
Cw_CKDCO CKDCO 0 {1f*cap_scale}

* held nodes, each read through a 0 V source by a noiseless 1 ohm transresistance
Vsense0 xdco.r0 HOLD0 0
Hread0 READ0 0 Vsense0 1
Vsense1 xdco.r1 HOLD1 0
Hread1 READ1 0 Vsense1 1
Vsense2 xdco.r2 HOLD2 0
Hread2 READ2 0 Vsense2 1
Vsense3 xdco.r3 HOLD3 0
Hread3 READ3 0 Vsense3 1
Vsense4 xdco.r4 HOLD4 0
Hread4 READ4 0 Vsense4 1
Vsense5 xdco.r5 HOLD5 0
Hread5 READ5 0 Vsense5 1
Vsense6 xdco.r6 HOLD6 0
Hread6 READ6 0 Vsense6 1
Vsense7 xdco.r7 HOLD7 0
Hread7 READ7 0 Vsense7 1

.option rshunt=1e9
.option abstol=1e-9 vntol=1e-5
.control
* KLU gives wrong .noise results, so the sparse solver runs it
option sparse
* Plain Newton from zero fails on the held ring and spends up to 6 s an operating point at ff
* and -40 C before gmin stepping, which alone converges within 0.5 s to the same point.
option noopiter
set wr_singlescale
set wr_vecnames
noise v(read0) Vhold0 dec 1 1k 10g 1
setplot previous
wrdata noise_node0.txt all
destroy all
noise v(read1) Vhold0 dec 1 1k 10g 1
setplot previous
wrdata noise_node1.txt all
destroy all
noise v(read2) Vhold0 dec 1 1k 10g 1
setplot previous
wrdata noise_node2.txt all
destroy all
noise v(read3) Vhold0 dec 1 1k 10g 1
setplot previous
wrdata noise_node3.txt all
destroy all
noise v(read4) Vhold0 dec 1 1k 10g 1
setplot previous
wrdata noise_node4.txt all
destroy all
noise v(read5) Vhold0 dec 1 1k 10g 1
setplot previous
wrdata noise_node5.txt all
destroy all
noise v(read6) Vhold0 dec 1 1k 10g 1
setplot previous
wrdata noise_node6.txt all
destroy all
noise v(read7) Vhold0 dec 1 1k 10g 1
setplot previous
wrdata noise_node7.txt all
destroy all
rusage time
echo "end of run"
quit
.endc
.end
