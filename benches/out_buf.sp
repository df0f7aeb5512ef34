out_buf testbench
* two buffers on ring-like pairs at 4 GHz, the second a quarter period later
.param vddr=0.55
.param freq=4e9
.param shift=62.5e-12
.param cnode={1.5e-15+14e-15*(vddr-0.4)}
.param period={1/freq}
.param tedge=20e-12

* INVx1-sized driver on VDDR
.subckt bench_inv A Y VHI VSS
Nn Y A VSS VSS nmos_rvt l=20n nfin=3
Np Y A VHI VHI pmos_rvt l=20n nfin=3
.ends bench_inv

vdd vdd 0 {vdd}
vddr vddr 0 {vddr}

* pair 1 (clock) and pair 2 (strobe), VDDR-swing pulses through 200 ohm
vp1 gp1 0 pulse(0 {vddr} {100e-12} {tedge} {tedge} {period/2-tedge} {period})
vn1 gn1 0 pulse({vddr} 0 {100e-12} {tedge} {tedge} {period/2-tedge} {period})
vp2 gp2 0 pulse(0 {vddr} {100e-12+shift} {tedge} {tedge} {period/2-tedge} {period})
vn2 gn2 0 pulse({vddr} 0 {100e-12+shift} {tedge} {tedge} {period/2-tedge} {period})
rp1 gp1 ap1 {200*rscale}
rn1 gn1 an1 {200*rscale}
rp2 gp2 ap2 {200*rscale}
rn2 gn2 an2 {200*rscale}

* the drivers invert, so gn drives IN_P
xdp1 an1 inp1 vddr 0 bench_inv
xdn1 ap1 inn1 vddr 0 bench_inv
xdp2 an2 inp2 vddr 0 bench_inv
xdn2 ap2 inn2 vddr 0 bench_inv

* ring-node load besides the buffer (estimate), raised with VDDR as the band bank
* would be, so that the edges stay within 25 to 50 ps
cp1 inp1 0 {cnode*cscale}
cn1 inn1 0 {cnode*cscale}
cp2 inp2 0 {cnode*cscale}
cn2 inn2 0 {cnode*cscale}

xb1 inp1 inn1 out1 vdd 0 out_buf
xb2 inp2 inn2 out2 vdd 0 out_buf
* next stage, 20 fF
cl1 out1 0 {20e-15*cscale}
cl2 out2 0 {20e-15*cscale}

.options method=trap
.tran 0.5p 2.1n 0 1p

.control
run
let vhalf = 0.5*v(vdd)[0]
let vrhalf = 0.5*v(vddr)[0]
let vlo = 0.2*v(vddr)[0]
let vhi = 0.8*v(vddr)[0]
* Edges are counted from 1.1 ns, after the coupled inputs have settled from the static
* start, so an edge lost while the bias settles does not shift the count.
meas tran rise1 when v(out1)=$&vhalf rise=1 td=1.1n
meas tran fall1 when v(out1)=$&vhalf fall=1 td=1.1n
meas tran rise1b when v(out1)=$&vhalf rise=2 td=1.1n
meas tran rise2 when v(out2)=$&vhalf rise=1 td=1.1n
meas tran inrise when v(inp1)=v(inn1) rise=1 td=1.1n
meas tran infall when v(inp1)=v(inn1) fall=1 td=1.1n
meas tran inrise_b when v(inp1)=v(inn1) rise=2 td=1.1n
meas tran in_edge trig v(inp1) val=$&vlo rise=1 td=1.1n targ v(inp1) val=$&vhi rise=1 td=1.1n
meas tran idd avg i(vdd) from=1.1n to=2.1n
meas tran iddr avg i(vddr) from=1.1n to=2.1n
let duty = 100*(fall1 - rise1)/(rise1b - rise1)
let spacing_error = 1e12*(rise2 - rise1 - 62.5e-12)
let delay = 1e12*(rise1 - inrise)
let in_duty = 100*(infall - inrise)/(inrise_b - inrise)
let power_mw = -1e3*idd*v(vdd)[0]/2
let in_edge_ps = 1e12*in_edge
print duty spacing_error delay in_duty power_mw in_edge_ps
wrdata waves.txt v(inp1) v(inn1) v(out1) v(out2)
rusage tranpoints
quit
.endc
.end
