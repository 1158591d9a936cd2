SISTEL core with fixed codes: DCO tuning, standby, start-up and power
.include header.spice
.include cells.spice
.include levels.spice
.include core.spice
.include run.spice

* supply and fixed inputs; REF held low through its driver, detector idle, divider at N = 16
Vdd VDD 0 {vdd}
Vref REF_SRC 0 0
Rref REF_SRC REF 200
Vpfd_rst PFD_RST 0 {vdd}
Vdiv_m DIV_M 0 {vdd}
Vdiv_s0 DIV_S0 0 0
Vdiv_s1 DIV_S1 0 0
Vdiv_p0 DIV_P0 0 0
Vdiv_p1 DIV_P1 0 0
Vdiv_p2 DIV_P2 0 0
Vdiv_p3 DIV_P3 0 0

.option method=trap
* TSPC nodes float while a clock is static and barely leak when cold, so every node gets a 1 Gohm shunt
.option rshunt=1e9
.end
