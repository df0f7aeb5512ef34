FB path against the replica REF path, ring_stage, select_logic and trim_delay
.param t0=0
.param t1=0
.param t2=0
.param t3=0
.param t4=1
.param vddr=0.45
.param dref=0.02
.param tedge=500p
.param tlead=350p
.param width=119p
.param tstop=0.9e-9
.param tstep=0.5e-12

* supplies
Vdd vdd 0 {vdd}
Vddr vddr 0 {vddr}
* the REF shaper's filtered supply sits about 20 mV under VDDR in the ring
Vddref vddref 0 {vddr-dref}

* common differential edge, VDDR swing, 20 ps edges through 200 ohm
* The measured edge waits for the trim nodes to settle from the start-up kick. One edge
* goes ahead of it, so that the window flip-flops hold the state that lets FB pass. The
* pulse is half a ring period wide at 4.2 GHz, as FB is.
Vinp inp_s 0 PULSE(0 {vddr} {tedge-tlead} 20p 20p {width} {tlead})
Rinp inp_s inp 200
Vinn inn_s 0 PULSE({vddr} 0 {tedge-tlead} 20p 20p {width} {tlead})
Rinn inn_s inn 200

* ring-level reshaping, one ring_stage each, ring-node loads at band 8
Rband_hi vdd bhi 200
Rband_lo 0 blo 200
xrfb inp inn ckfb ckfbn vddr 0 ring_stage
xcfb ckfb blo blo blo bhi 0 cap_bank
xcfbn ckfbn blo blo blo bhi 0 cap_bank
xrref inp inn ckref ckrefn vddref 0 ring_stage
xcref ckref blo blo blo bhi 0 cap_bank
xcrefn ckrefn blo blo blo bhi 0 cap_bank

* FB path: START low, state 0..0 held on the JS pins so that every CK edge is a window
Rlow 0 low 200
Vb0 b0x 0 {t0*vdd}
Rc0 b0x c0 200
Vb1 b1x 0 {t1*vdd}
Rc1 b1x c1 200
Vb2 b2x 0 {t2*vdd}
Rc2 b2x c2 200
Vb3 b3x 0 {t3*vdd}
Rc3 b3x c3 200
Vb4 b4x 0 {t4*vdd}
Rc4 b4x c4 200
xsel ckfb low low low low low low low low low high sel selb win fb vdd 0 select_logic
xtrim fb fbd c0 c1 c2 c3 c4 vdd 0 trim_delay

* replica path: START high, trim fixed at code 24 as in the core
Rhigh vdd high 200
xselr ckref low low low low low low low low high high selr selbr winr fbr vdd 0 select_logic
xtrimr fbr refd low low low high high vdd 0 trim_delay

* mux gates on the FB path's SEL and SELB, about 15 fF each; the replica's carry only wire
Csel sel 0 15f
Cselb selb 0 15f
Cfbd fbd 0 1f
Crefd refd 0 1f

* The operating point fails to converge at ff_m40c in some decks, so every bench starts from uic.
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic
.meas tran tfb trig v(inp) val={vddr/2} rise=1 td=400p targ v(fbd) val={vdd/2} rise=1 td=400p
.meas tran tref trig v(inp) val={vddr/2} rise=1 td=400p targ v(refd) val={vdd/2} rise=1 td=400p
.meas tran tgate trig v(ckfb) val={vddr/2} rise=1 td=400p targ v(fb) val={vdd/2} rise=1 td=400p
.meas tran tgater trig v(ckref) val={vddr/2} rise=1 td=400p targ v(fbr) val={vdd/2} rise=1 td=400p
.meas tran tck trig v(inp) val={vddr/2} rise=1 td=400p targ v(ckfb) val={vddr/2} rise=1 td=400p
.meas tran tckr trig v(inp) val={vddr/2} rise=1 td=400p targ v(ckref) val={vddr/2} rise=1 td=400p

.control
run
wrdata waves.txt v(inp) v(ckfb) v(ckref) v(fb) v(fbr) v(fbd) v(refd)
rusage tranpoints
quit
.endc
.end
