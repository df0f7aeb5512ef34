* lemclk closed loop, started in lock at 4.0 GHz
.param vctrl0=0.3
.param b0=0
.param b1=0
.param b2=0
.param b3=1
.param t0=0
.param t1=0
.param t2=0
.param t3=0
.param t4=1
.param u0=0
.param u1=0
.param u2=0
.param u3=0
.param u4=1
.param o0=0
.param o1=0
.param o2=0
.param o3=0
.param o4=1
.param c0=0
.param c1=0
.param m0=0
.param m1=1
.param tref=4n
.param tfirst=4.7n
.param tlead=0.7n
.param tstart=0.84n
.param trstb=0.2n
.param tinj=1.51n
.param tstop=44n
.param tstep=100n
.param tmax=3p

* supply ramped from zero, so that every latch powers up as it would on silicon
Vdd vdd 0 PWL(0 0 100p {vdd})

* reference through a source impedance, 20 ps edges, running from tlead, a period under START
Vref ref_src 0 PULSE(0 {vdd} {tlead} 20p 20p {tref/2-20p} {tref})
Rref ref_src ref_in 200

* static controls through 1 kOhm, TRIM stepping from t to u at tstep
Vm0 m0_src 0 {m0*vdd}
Rm0 m0_src m0 1k
Vm1 m1_src 0 {m1*vdd}
Rm1 m1_src m1 1k
Vb0 b0_src 0 {b0*vdd}
Rb0 b0_src b0 1k
Vb1 b1_src 0 {b1*vdd}
Rb1 b1_src b1 1k
Vb2 b2_src 0 {b2*vdd}
Rb2 b2_src b2 1k
Vb3 b3_src 0 {b3*vdd}
Rb3 b3_src b3 1k
Vt0 t0_src 0 PWL(0 {t0*vdd} {tstep} {t0*vdd} {tstep+20p} {u0*vdd})
Rt0 t0_src t0 1k
Vt1 t1_src 0 PWL(0 {t1*vdd} {tstep} {t1*vdd} {tstep+20p} {u1*vdd})
Rt1 t1_src t1 1k
Vt2 t2_src 0 PWL(0 {t2*vdd} {tstep} {t2*vdd} {tstep+20p} {u2*vdd})
Rt2 t2_src t2 1k
Vt3 t3_src 0 PWL(0 {t3*vdd} {tstep} {t3*vdd} {tstep+20p} {u3*vdd})
Rt3 t3_src t3 1k
Vt4 t4_src 0 PWL(0 {t4*vdd} {tstep} {t4*vdd} {tstep+20p} {u4*vdd})
Rt4 t4_src t4 1k
Vo0 o0_src 0 {o0*vdd}
Ro0 o0_src o0 1k
Vo1 o1_src 0 {o1*vdd}
Ro1 o1_src o1 1k
Vo2 o2_src 0 {o2*vdd}
Ro2 o2_src o2 1k
Vo3 o3_src 0 {o3*vdd}
Ro3 o3_src o3 1k
Vo4 o4_src 0 {o4*vdd}
Ro4 o4_src o4 1k
Vc0 c0_src 0 {c0*vdd}
Rc0 c0_src c0 1k
Vc1 c1_src 0 {c1*vdd}
Rc1 c1_src c1 1k
Vtrack track_src 0 {vdd}
Rtrack track_src track_en 1k

* start-up sequence: the divider released under START before the leading reference edge,
* START through the next one, injection enabled while the PFD is idle after it.
* The filter starts charged to the wanted VCTRL.
Vstart start_src 0 PWL(0 {vdd} {tstart} {vdd} {tstart+20p} 0)
Rstart start_src start 1k
Vrstb rstb_src 0 PWL(0 0 {trstb} 0 {trstb+20p} {vdd})
Rrstb rstb_src rstb 1k
Vinj inj_src 0 PWL(0 0 {tinj} 0 {tinj+20p} {vdd})
Rinj inj_src inj_en 1k

Xcore ref_in m0 m1 b0 b1 b2 b3 t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 c0 c1 start track_en inj_en rstb
+ clk_out dqs_out div_out js0 js1 js2 js3 js4 js5 js6 js7 samp_q vdd 0 lemclk_core

* output loads
Cclk clk_out 0 20f
Cdqs dqs_out 0 20f

.ic v(xcore.vctrl)={vctrl0} v(xcore.xfilter.vz)={vctrl0}
* a 1 Tohm shunt on every node, against nodes left with no DC path between stacked off devices
.options method=trap rshunt=1e12
.tran {tmax} {tstop} 0 {tmax} uic

.control
run
wrdata waves.txt v(ref_in) v(xcore.reft) v(xcore.fbt) v(xcore.s1p) v(xcore.s1r) v(xcore.s4n) v(clk_out) v(dqs_out) v(xcore.vctrl) i(vdd) v(samp_q) v(xcore.sel) v(xcore.up) v(xcore.dn)
rusage tranpoints
quit
.endc
.end
