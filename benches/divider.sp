Johnson divider testbench
.param freq=4.2e9
.param vddr=0.5
.param mode0=0
.param mode1=1
.param trst=0.3e-9
.param rst0=0
.param tstop=8e-9
.param tstep=2e-12
.param period={1/freq}

* supplies
Vdd vdd 0 {vdd}
Vddr vddr 0 {vddr}

* ring-node clock from a kit inverter on the VDDR supply, with a ring node's load
Vclk clk_in 0 PULSE(0 {vdd} 0 20p 20p {period/2-20p} {period})
Rclk clk_in clk_g 200
Nsp ck clk_g vddr vddr pmos_rvt l=20n nfin=2
Nsn ck clk_g 0 0 nmos_rvt l=20n nfin=2
Cring ck 0 1f

* controls through 200 ohm
* rst0=1 keeps RSTB high from the start, for runs that begin from an .ic state
Vrst rst_in 0 PWL(0 {rst0*vdd} {trst} {rst0*vdd} {trst+20p} {vdd})
Rrst rst_in rstb 200
Vm0 m0_in 0 {mode0*vdd}
Rm0 m0_in mode0 200
Vm1 m1_in 0 {mode1*vdd}
Rm1 m1_in mode1 200

xdiv ck mode0 mode1 rstb js0 js1 js2 js3 js4 js5 js6 js7 div_out vdd 0 divider

* loads: select_logic and the synchronisers, about 0.5 fF a bit
Cjs0 js0 0 0.5f
Cjs1 js1 0 0.5f
Cjs2 js2 0 0.5f
Cjs3 js3 0 0.5f
Cjs4 js4 0 0.5f
Cjs5 js5 0 0.5f
Cjs6 js6 0 0.5f
Cjs7 js7 0 0.5f
* Gray counter clock input, estimated
Cdiv div_out 0 1f

* The operating point of the latches fails to converge at ff_m40c, so the run starts from uic.
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic
.meas tran idd avg i(Vdd) from={trst+1n} to={tstop}

.control
run
wrdata waves.txt v(ck) v(js0) v(js1) v(js2) v(js3) v(js4) v(js5) v(js6) v(js7) v(div_out) v(xdiv.cp)
rusage tranpoints
quit
.endc
.end
