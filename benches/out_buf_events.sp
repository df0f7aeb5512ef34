out_buf events testbench
* one buffer through a supply ramp, a frequency step or a stopped clock, driven as in out_buf.sp
.param vddr=0.45
.param vstart=1
.param tramp=100n
.param rest=0
.param f1=4e9
.param t1=100p
.param n1=20
.param f2=4e9
.param t2=1
.param n2=1
.param tstop=20n
.param tmax=2p
.param cnode={1.5e-15+14e-15*(vddr-0.4)}
.param tedge=20e-12
.param swing={(1-2*rest)*vddr}

* INVx1-sized driver on VDDR
.subckt bench_inv A Y VHI VSS
Nn Y A VSS VSS nmos_rvt l=20n nfin=3
Np Y A VHI VHI pmos_rvt l=20n nfin=3
.ends bench_inv

* vstart=0 ramps VDD and VDDR from zero over tramp, vstart=1 holds them from the start
vdd vdd 0 pwl(0 {vstart*vdd} {tramp} {vdd})
vddr vddr 0 pwl(0 {vstart*vddr} {tramp} {vddr})

* IN_P's phase gp and its complement gn, each the rest level and two pulse trains in series
* Each train ends at its own initial level after n pulses, so the clock rests with IN_P at
* rest (0 low, 1 high). A second train from t1 + n1/f1 continues the first without a phase jump,
* and one with t2 past tstop never starts.
vpr gp0 0 {rest*vddr}
vp1 gp1 gp0 pulse(0 {swing} {t1} {tedge} {tedge} {0.5/f1-tedge} {1/f1} {n1})
vp2 gp gp1 pulse(0 {swing} {t2} {tedge} {tedge} {0.5/f2-tedge} {1/f2} {n2})
vnr gn0 0 {(1-rest)*vddr}
vn1 gn1 gn0 pulse(0 {-swing} {t1} {tedge} {tedge} {0.5/f1-tedge} {1/f1} {n1})
vn2 gn gn1 pulse(0 {-swing} {t2} {tedge} {tedge} {0.5/f2-tedge} {1/f2} {n2})

* 200 ohm source, the drivers invert, so gn drives IN_P
rp gp ap {200*rscale}
rn gn an {200*rscale}
xdp an inp vddr 0 bench_inv
xdn ap inn vddr 0 bench_inv

* ring-node load as in out_buf.sp
cp inp 0 {cnode*cscale}
cn inn 0 {cnode*cscale}

xb inp inn out vdd 0 out_buf
cl out 0 {20e-15*cscale}

.options method=trap
.tran 1p {tstop} 0 {tmax}

.control
run
wrdata waves.txt v(inp) v(inn) v(out) v(vdd) v(xb.a) v(xb.b)
rusage tranpoints
quit
.endc
.end
