Phases bench measurement test: ideal phases with known spacing and duty
* Period 250 ps, 10 ps edges. Case a: PH90 2 ps late, PH270 3 ps early with 47 % duty.
* Case b: exact quadrature, PH0 at 53 % duty.
.param vdd=0.7
Va0 A0 0 pulse(0 {vdd} 0 10p 10p 115p 250p)
Va90 A90 0 pulse(0 {vdd} 64.5p 10p 10p 115p 250p)
Va180 A180 0 pulse(0 {vdd} 125p 10p 10p 115p 250p)
Va270 A270 0 pulse(0 {vdd} 184.5p 10p 10p 107.5p 250p)
Vb0 B0 0 pulse(0 {vdd} 0 10p 10p 122.5p 250p)
Vb90 B90 0 pulse(0 {vdd} 62.5p 10p 10p 115p 250p)
Vb180 B180 0 pulse(0 {vdd} 125p 10p 10p 115p 250p)
Vb270 B270 0 pulse(0 {vdd} 187.5p 10p 10p 115p 250p)
.tran 0.5p 1.5n 0 0.5p
.control
run
wrdata case_a.txt v(a0) v(a90) v(a180) v(a270)
wrdata case_b.txt v(b0) v(b90) v(b180) v(b270)
echo "end of run"
quit
.endc
.end
