SEL window testbench, divider, select_logic and the stage-1 mux on ring-stage edges
.param freq=4.2e9
.param band=0
.param vddr=0.5
.param trst=0.48e-9
.param rst0=0
.param tref=1e-9
.param tinj=1
.param tstop=2e-9
.param tstep=1e-12
.param period={1/freq}

* supplies, select_logic on its own branch for its current
Vdd vdd 0 {vdd}
Vddr vddr 0 {vddr}
Vdds vdds vdd 0

* band bits
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}

* S4 pair from a ring stage, S4N rising at k*T plus the stage delay
Va a_src 0 PULSE(0 {vddr} {period/2} 20p 20p {period/2-20p} {period})
Ra a_src a 200
Vab ab_src 0 PULSE({vddr} 0 {period/2} 20p 20p {period/2-20p} {period})
Rab ab_src ab 200
Xs4 a ab s4p s4n vddr 0 ring_stage
Xbank_s4p s4p b0 b1 b2 b3 0 cap_bank
Xbank_s4n s4n b0 b1 b2 b3 0 cap_bank

* REF_R pair, one rising edge through an identical stage
Vr r_src 0 PULSE(0 {vddr} {tref} 20p 20p 10n 20n)
Rr r_src r 200
Vrb rb_src 0 PULSE({vddr} 0 {tref} 20p 20p 10n 20n)
Rrb rb_src rb 200
Xshaper r rb ref_r refb_r vddr 0 ring_stage
Xbank_refp ref_r b0 b1 b2 b3 0 cap_bank
Xbank_refn refb_r b0 b1 b2 b3 0 cap_bank

* stage 1 with its ring load, so SEL and SELB carry the real 310 fins each
Xstage1 s4n s4p ref_r refb_r sel selb s1p s1n vddr 0 ring_inject
Xstage2 s1p s1n s2p s2n vddr 0 ring_stage
Xbank_s1p s1p b0 b1 b2 b3 0 cap_bank
Xbank_s1n s1n b0 b1 b2 b3 0 cap_bank

* controls through 200 ohm, divide by 10, INJ_EN falling at tinj
Vrst rst_src 0 PWL(0 {rst0*vdd} {trst} {rst0*vdd} {trst+20p} {vdd})
Rrst rst_src rstb 200
Rm0 0 mode0 200
Rm1 0 mode1 200
Rstart 0 start 200
Vinj inj_src 0 PWL(0 {vdd} {tinj} {vdd} {tinj+20p} 0)
Rinj inj_src inj_en 200

Xdiv s1p mode0 mode1 rstb js0 js1 js2 js3 js4 js5 js6 js7 div_out vdd 0 divider
Xsel s4n js0 js1 js2 js3 js4 js5 js6 js7 start inj_en sel selb win fb vdds 0 select_logic

* loads: sampler enable, trim_delay input, synchronisers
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
Cs1p s1p 0 0.6f

* The operating point of the latches fails to converge at ff_m40c, so the run starts from uic.
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic
.meas tran idd_sel avg i(Vdds) from={trst} to={tstop}

.control
run
wrdata waves.txt v(s4n) v(sel) v(selb) v(s1p) v(ref_r) v(win) v(fb) v(inj_en) i(vdds)
rusage tranpoints
quit
.endc
.end
