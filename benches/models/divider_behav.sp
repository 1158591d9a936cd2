* Behavioural feedback divider for loop runs without the transistor divider
.subckt divider_behav VDD VSS CKDCO DIV_M DIV_S0 DIV_S1 DIV_RST DIV_P0 DIV_P1 DIV_P2 DIV_P3 CKD4 DIV_TC FB mis=0
+ fb_rise_delay=19.3p fb_fall_delay=16.7p ckd4_delay=37.3p tc_delay=62.9p rise_time=15.6p fall_time=10p
+ input_cap=0.5f

* The state machine is the one in the transistor cells: prescaler flops a, b, c on the DCO
* clock, counter flops q0, q1 and the terminal count on the CKD4 falling edge, and the retimer.
* Each delay is measured from the CKDCO rising edge at half supply to the output at half supply.
* The defaults were fitted at tt, and the loop bench passes the delays it measures at its corner.
* VDD feeds no device here, so the model draws no current. The wake preset DIV_P is not modelled:
* the loop runs keep it at 0 and place REF from a probe run of the same level set.

* Clock input load
Cinput CKDCO VSS {input_cap*cap_scale}

* Input bridges
Ainput [CKDCO DIV_RST DIV_M DIV_S0 DIV_S1] [clock reset mode s0 s1] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* Prescaler, next a = nor(b, c), next b = a, next c = b and mc
Anor_bc [b c] a_next nor_fast
Aand_bmc [b mc] c_next and_fast
Aflop_a a_next clock zero reset a a_bar flop_fast
Aflop_b a clock reset zero b b_bar flop_fast
Aflop_c c_next clock zero reset c c_bar flop_fast

* Counter on the CKD4 falling edge
Aclock_count b_bar count_clock buffer_fast
Aor_m [q1_bar mode] q1_allow or_fast
Aand_q1 [q0 q1_allow] q1_next and_fast
Aflop_q0 q1_bar count_clock zero reset q0 q0_bar flop_fast
Aflop_q1 q1_next count_clock zero reset q1 q1_bar flop_fast
Aand_tc [q0 q1_bar] tc_next and_fast
Aflop_tc tc_next count_clock zero reset tc_state tc_bar flop_tc

* Swallow decode, mc = s1 q0 + s0 q0_bar q1_bar
Aand_s1 [s1 q0] mc_high and_fast
Aand_s0 [s0 q0_bar q1_bar] mc_low and_fast
Aor_mc [mc_high mc_low] mc or_fast

* Retimer
Aflop_fb tc_state clock zero reset fb_state fb_bar flop_fb

* Output bridges
Aoutput_ckd4 b ckd4_state buffer_ckd4
Aoutput [ckd4_state tc_state fb_state] [CKD4 DIV_TC FB] level
.model level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={rise_time} t_fall={fall_time})

Azero zero constant_zero
.model constant_zero d_pulldown(load=1e-15)

* Every delay is set, since the XSPICE defaults are 1 ns
.model nor_fast d_nor(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model and_fast d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model or_fast d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model buffer_fast d_buffer(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model buffer_ckd4 d_buffer(rise_delay={ckd4_delay-rise_time/2-3e-12}
+ fall_delay={ckd4_delay-fall_time/2-3e-12} input_load=1e-15)
.model flop_fast d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12 ic=0 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
.model flop_tc d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay={tc_delay-rise_time/2-5e-12} fall_delay={tc_delay-fall_time/2-5e-12} ic=0
+ data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
.model flop_fb d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay={fb_rise_delay-rise_time/2-2e-12} fall_delay={fb_fall_delay-fall_time/2-2e-12} ic=0
+ data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)

.ends divider_behav
