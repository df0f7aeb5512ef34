Ring, divider and select_logic on transistors, injection on or off
.param m0=0
.param m1=1
.param band=3
.param vctrl=0.3
.param inj=1
.param tfirst=0.3n
.param tkick=1n
.param ttrain=4.3n
.param tref=4n
.param tstart=0.36n
.param trstb=0.7n
.param tinj=1.2n
.param tstop=5n
.param tmax=1p

* supply ramped from zero, so every latch powers up as it would on silicon
Vdd vdd 0 PWL(0 0 100p {vdd})

* reference through a source impedance, 20 ps edges
* The START edge comes from its own pulse, so the train can start at the first window that the
* divider gives after its reset, N ring cycles later, and not one reference period after START.
Vkick ref_src ref_train PULSE(0 {vdd} {tfirst} 20p 20p {tkick} 1)
Vtrain ref_train 0 PULSE(0 {vdd} {ttrain} 20p 20p {tref/2-20p} {tref})
Rref ref_src ref_in 200
Xrefbuf ref_in ref refb vdd 0 refbuf

* static controls through 1 kOhm
Vm0 m0_src 0 {m0*vdd}
Rm0 m0_src mode0 1k
Vm1 m1_src 0 {m1*vdd}
Rm1 m1_src mode1 1k
Vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
Rb0 b0_src b0 1k
Vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
Rb1 b1_src b1 1k
Vb2 b2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
Rb2 b2_src b2 1k
Vb3 b3_src 0 {vdd*(floor(band/8)-2*floor(band/16))}
Rb3 b3_src b3 1k
* INJ_EN stays low while the divider is held in reset, as in the start-up sequence
Vinj inj_src 0 PWL(0 0 {tinj} 0 {tinj+20p} {inj*vdd})
Rinj inj_src inj_en 1k
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 2k

* START through the first reference edge, divider reset released between an S1P rise and the
* next CK rise, clear of both, so the first window comes N cycles after the release
Vstart start_src 0 PWL(0 {vdd} {tstart} {vdd} {tstart+20p} 0)
Rstart start_src start 1k
Vrstb rstb_src 0 PWL(0 0 {trstb} 0 {trstb+20p} {vdd})
Rrstb rstb_src rstb 1k

Xring ref refb sel selb b0 b1 b2 b3 vctrl s1p s1n s1r s1r_buf s2p s2n s3p s3n s4p s4n ref_r vdd 0 ring
Xdivider s1p mode0 mode1 rstb js0 js1 js2 js3 js4 js5 js6 js7 div_out vdd 0 divider
Xselect s4n js0 js1 js2 js3 js4 js5 js6 js7 start inj_en sel selb win fb vdd 0 select_logic

* loads the core hangs on these nodes: out_buf inputs, trim_delay, synchronisers, the
* replica select gate on REF_R, and the sampler's D input on the replica's buffer
Cs1p s1p 0 0.3f
Cs1n s1n 0 0.3f
Cs1r_buf s1r_buf 0 0.3f
Cs2p s2p 0 0.3f
Cs2n s2n 0 0.3f
Cs3p s3p 0 0.3f
Cs3n s3n 0 0.3f
Cs4p s4p 0 0.3f
Cs4n s4n 0 0.3f
Cref_r ref_r 0 0.3f
Cwin win 0 0.3f
Cfb fb 0 0.5f
Cdiv div_out 0 1f
Cjs0 js0 0 0.3f
Cjs1 js1 0 0.3f
Cjs2 js2 0 0.3f
Cjs3 js3 0 0.3f
Cjs4 js4 0 0.3f
Cjs5 js5 0 0.3f
Cjs6 js6 0 0.3f
Cjs7 js7 0 0.3f

.options method=trap
.tran {tmax} {tstop} 0 {tmax} uic

.control
run
wrdata waves.txt v(s1p) v(s1n) v(s4n) v(ref_r) v(sel) v(selb) v(win) v(fb) v(rstb) v(inj_en) v(s2p) v(s2n) v(xring.vddr) v(xring.vddref) v(s4p) v(xring.refb_r)
rusage tranpoints
quit
.endc
.end
