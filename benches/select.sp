SEL window testbench, divider and select_logic on ring-like clocks
.param freq=4.2e9
.param vddr=0.5
.param trst=0.3e-9
.param tstop=5e-9
.param tstep=1e-12
.param period={1/freq}

* supplies
Vdd vdd 0 {vdd}
Vddr vddr 0 {vddr}

* S4N and S1P, T/8 apart, from kit inverters on the VDDR supply
Vs4 s4_in 0 PULSE({vdd} 0 {period/2} 20p 20p {period/2-20p} {period})
Rs4 s4_in s4_g 200
Ns4p s4n s4_g vddr vddr pmos_rvt l=20n nfin=2
Ns4n s4n s4_g 0 0 nmos_rvt l=20n nfin=2
Cs4 s4n 0 1f
Vs1 s1_in 0 PULSE({vdd} 0 {period/2+period/8} 20p 20p {period/2-20p} {period})
Rs1 s1_in s1_g 200
Ns1p s1p s1_g vddr vddr pmos_rvt l=20n nfin=2
Ns1n s1p s1_g 0 0 nmos_rvt l=20n nfin=2
Cs1 s1p 0 1f

* controls through 200 ohm, divide by 10
Vrst rst_in 0 PWL(0 0 {trst} 0 {trst+20p} {vdd})
Rrst rst_in rstb 200
Rm0 0 mode0 200
Rm1 0 mode1 200
Rstart 0 start 200

xdiv s1p mode0 mode1 rstb js0 js1 js2 js3 js4 js5 js6 js7 div_out vdd 0 divider
* select_logic on its own supply branch for its current
Vdds vdds vdd 0
Rinj vdd inj_en 200
xsel s4n js0 js1 js2 js3 js4 js5 js6 js7 start inj_en sel selb win fb vdds 0 select_logic

* loads: injection mux switches about 1.5 fF each, trim_delay input 0.5 fF, synchronisers 0.3 fF a bit
Csel sel 0 1.5f
Cselb selb 0 1.5f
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

* The operating point of the latches fails to converge at ff_m40c, so the run starts from uic.
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic
.meas tran idd_sel avg i(Vdds) from={trst+1n} to={tstop}

.control
run
wrdata waves.txt v(s4n) v(s1p) v(sel) v(selb) v(fb) v(js0) v(js1)
rusage tranpoints
quit
.endc
.end
