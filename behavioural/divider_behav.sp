* Behavioural Johnson divider for the settling run (XSPICE flip-flops, stages set by the deck)
.subckt divider_behav CK MODE0 MODE1 RSTB JS0 JS1 JS2 JS3 JS4 JS5 JS6 JS7 DIV_OUT VDD VSS
+ vth=0.25 tcq=20e-12 edge=15e-12

* clock and reset into the digital domain
Ack [CK RSTB] [ckd rstbd] adcck
.model adcck adc_bridge(in_low={vth} in_high={vth} rise_delay=1e-13 fall_delay=1e-13)
Arst rstbd rstd invd
.model invd d_inverter(rise_delay=1e-13 fall_delay=1e-13)

* eight-stage chain, the last stage fed back inverted
Aff0 fb ckd NULL rstd q0 q0b dff
Aff1 q0 ckd NULL rstd q1 q1b dff
Aff2 q1 ckd NULL rstd q2 q2b dff
Aff3 q2 ckd NULL rstd q3 q3b dff
Aff4 q3 ckd NULL rstd q4 q4b dff
Aff5 q4 ckd NULL rstd q5 q5b dff
Aff6 q5 ckd NULL rstd q6 q6b dff
Aff7 q6 ckd NULL rstd q7 q7b dff
.model dff d_dff(clk_delay={tcq} set_delay={tcq} reset_delay={tcq} ic=0 rise_delay=1e-13 fall_delay=1e-13)

* feedback tap by mode: MODE 00 -> stage 5, 01 -> stage 6, 10 -> stage 8
Amode [MODE0 MODE1] [m0 m1] adcmode
.model adcmode adc_bridge(in_low=0.3 in_high=0.3)
Am0b m0 m0b invd
Am1b m1 m1b invd
Asel5 [m0b m1b q4b] t5 and3
Asel6 [m0 m1b q5b] t6 and3
Asel8 [m0b m1 q7b] t8 and3
.model and3 d_and(rise_delay=1e-13 fall_delay=1e-13)
Afb [t5 t6 t8] fb or3
.model or3 d_or(rise_delay=1e-13 fall_delay=1e-13)

* state bits back to the analog domain
Adac [q0 q1 q2 q3 q4 q5 q6 q7 q0] [JS0 JS1 JS2 JS3 JS4 JS5 JS6 JS7 DIV_OUT] dacjs
.model dacjs dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
.ends divider_behav
