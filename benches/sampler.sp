bb_sampler testbench
* CK lags D by lag inside each window, so Q must end high when lag is above the null.
* lemclk.sampbuf rewrites the stimulus lines (vck, vd, ven, vofs0 .. vofs3) with the edges of a
* run; the defaults here give two windows a reference period apart at code 8.
.param vddr=0.5
.param lag=2p
.param tstop=8.4n
.param tstep=1p
.param pfrom=0.2n
.param pto=4.2n

* ring-node driver on VDDR, slvt as the ring stages are
.subckt bench_inv A Y VHI VSS
Nn Y A VSS VSS nmos_slvt l=20n nfin=3
Np Y A VHI VHI pmos_slvt l=20n nfin=3
.ends bench_inv

* logic output, one fin as the WIN and OFS drivers have
.subckt bench_logic A Y VHI VSS
Nn Y A VSS VSS nmos_rvt l=20n nfin=1
Np Y A VHI VHI pmos_rvt l=20n nfin=1
.ends bench_logic

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vddr vddr 0 {vddr}

* stimulus, all inverted by the drivers below
vck gck 0 pulse({vddr} 0 300p 20p 20p 105p 250p)
vd gd 0 pulse({vddr} 0 {300p-lag} 20p 20p 105p 250p)
ven gen 0 pulse({vdd} 0 250p 20p 20p 90p 4n)
vofs0 gofs0 0 {vdd}
vofs1 gofs1 0 {vdd}
vofs2 gofs2 0 {vdd}
vofs3 gofs3 0 0

* VDDR-swing ring nodes through 200 ohm, with the rest of the node's load (estimate)
rck gck ack {200*rscale}
rd gd ad {200*rscale}
xdck ack ck vddr 0 bench_inv
xdd ad d vddr 0 bench_inv
cck ck 0 {2e-15*cscale}
cd d 0 {2e-15*cscale}

* WIN and OFS from one-fin logic outputs, with their wires
ren gen aen {200*rscale}
xden aen en vdrv 0 bench_logic
xdo0 gofs0 ofs0 vdrv 0 bench_logic
xdo1 gofs1 ofs1 vdrv 0 bench_logic
xdo2 gofs2 ofs2 vdrv 0 bench_logic
xdo3 gofs3 ofs3 vdrv 0 bench_logic
cen en 0 {cwire}
co0 ofs0 0 {cwire}
co1 ofs1 0 {cwire}
co2 ofs2 0 {cwire}
co3 ofs3 0 {cwire}

xs ck d en ofs0 ofs1 ofs2 ofs3 q vdd 0 bb_sampler
* flip-flop input on REF (estimate)
cq q 0 {1e-15*cscale}

* rshunt gives the inner nodes of the gate-only trim loads a DC path; without it the
* operating point fails on a singular matrix.
.options method=trap rshunt=1e10
* The drivers hold CK, D and EN low at the start. Without the hint the operating point at
* ff_m40c failed on the CK node for the sampler with CK and D swapped.
.nodeset v(ck)=0 v(d)=0 v(en)=0
.tran {tstep} {tstop} 0 {tstep}
.meas tran idd avg i(vdd) from={pfrom} to={pto}

.control
run
wrdata waves.txt v(ck) v(d) v(en) v(q) v(xs.op) v(xs.on) v(ofs0) v(ofs3)
rusage tranpoints
quit
.endc
.end
