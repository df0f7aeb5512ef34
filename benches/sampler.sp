bb_sampler testbench
* D leads CK by dt (ps), so Q must be high for dt above the offset
.param vddr=0.5
.param dt=0
.param freq=4e9
.param period={1/freq}
.param tedge=20e-12
.param cnode=2e-15
.param tfirst=150e-12

* INVx1-sized driver on VDDR
.subckt bench_inv A Y VHI VSS
Nn Y A VSS VSS nmos_rvt l=20n nfin=3
Np Y A VHI VHI pmos_rvt l=20n nfin=3
.ends bench_inv

vdd vdd 0 {vdd}
vddr vddr 0 {vddr}

* 4 GHz VDDR-swing pulses through 200 ohm. The drivers invert, so a falling
* pulse edge makes a rising input edge.
vck gck 0 pulse({vddr} 0 {tfirst} {tedge} {tedge} {period/2-tedge} {period})
vd gd 0 pulse({vddr} 0 {tfirst-dt*1e-12} {tedge} {tedge} {period/2-tedge} {period})
rck gck ack {200*rscale}
rd gd ad {200*rscale}
xdck ack ck vddr 0 bench_inv
xdd ad d vddr 0 bench_inv

* rest of the ring-node load (estimate)
cck ck 0 {cnode*cscale}
cd d 0 {cnode*cscale}

Ren vdd en 200
xs ck d en 0 0 0 0 q vdd 0 bb_sampler
* next stage, a flip-flop input (estimate)
cq q 0 {1e-15*cscale}

.options method=trap
.tran 0.5p 0.9n 0 1p

.control
run
let vhalf = 0.5*v(vdd)[0]
let vrhalf = 0.5*v(vddr)[0]
meas tran ck_rise when v(ck)=$&vrhalf rise=3
meas tran d_rise when v(d)=$&vrhalf rise=3
meas tran q_late find v(q) at=0.63n
meas tran q_end find v(q) at=0.88n
meas tran idd avg i(vdd) from=0.4n to=0.9n
let skew_ps = 1e12*(ck_rise - d_rise)
let decision = q_end/v(vdd)[0]
let power_uw = -1e6*idd*v(vdd)[0]
print skew_ps decision power_uw
wrdata waves.txt v(ck) v(d) v(q)
rusage tranpoints
quit
.endc
.end
