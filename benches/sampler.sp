bb_sampler testbench
* CK lags D by lag inside each window, so Q must end high when lag is above the null.
* lemclk.sampbuf rewrites the stimulus lines (vck, vckn, vd, vdn, ven, vofs0 .. vofs4) with the
* edges of a run; the defaults here give two windows a reference period apart at code 16.
.param vddr=0.5
.param lag=2p
.param tstop=8.4n
.param tstep=1p
.param pfrom=0.2n
.param pto=4.2n
.param cnode={1.5e-15+14e-15*(vddr-0.4)}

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
vbuf vbuf 0 {vdd}
vddr vddr 0 {vddr}

* stimulus, all inverted by the drivers below
vck gck 0 pulse({vddr} 0 300p 20p 20p 105p 250p)
vckn gckn 0 pulse(0 {vddr} 300p 20p 20p 105p 250p)
vd gd 0 pulse({vddr} 0 {300p-lag} 20p 20p 105p 250p)
vdn gdn 0 pulse(0 {vddr} {300p-lag} 20p 20p 105p 250p)
ven gen 0 pulse({vdd} 0 250p 20p 20p 90p 4n)
vofs0 gofs0 0 {vdd}
vofs1 gofs1 0 {vdd}
vofs2 gofs2 0 {vdd}
vofs3 gofs3 0 {vdd}
vofs4 gofs4 0 0

* stage 1 and replica pairs on VDDR through 200 ohm, with the rest of the node's load as in
* the out_buf bench (estimate)
rck gck ack {200*rscale}
rckn gckn ackn {200*rscale}
rd gd ad {200*rscale}
rdn gdn adn {200*rscale}
xdck ack ck vddr 0 bench_inv
xdckn ackn ckn vddr 0 bench_inv
xdd ad d vddr 0 bench_inv
xddn adn dn vddr 0 bench_inv
cck ck 0 {cnode*cscale}
cckn ckn 0 {cnode*cscale}
cd d 0 {cnode*cscale}
cdn dn 0 {cnode*cscale}

* buffered crossings, as the core gives them to the sampler, on their own supply so that
* idd is the sampler's alone
xbck ck ckn ck_buf vbuf 0 out_buf
xbd d dn d_buf vbuf 0 out_buf
cw_ck_buf ck_buf 0 {cwire}
cw_d_buf d_buf 0 {cwire}

* WIN from a one-fin logic output, through the window pair and the enable buffer
ren gen aen {200*rscale}
xden aen win vdrv 0 bench_logic
cw_win win 0 {cwire}
xwin win winp winn vbuf 0 win_pair
xben winp winn en_buf vbuf 0 out_buf_load
cw_winp winp 0 {cwire}
cw_winn winn 0 {cwire}
cw_en_buf en_buf 0 {cwire}

* OFS from one-fin logic outputs, with their wires
xdo0 gofs0 ofs0 vdrv 0 bench_logic
xdo1 gofs1 ofs1 vdrv 0 bench_logic
xdo2 gofs2 ofs2 vdrv 0 bench_logic
xdo3 gofs3 ofs3 vdrv 0 bench_logic
xdo4 gofs4 ofs4 vdrv 0 bench_logic
co0 ofs0 0 {cwire}
co1 ofs1 0 {cwire}
co2 ofs2 0 {cwire}
co3 ofs3 0 {cwire}
co4 ofs4 0 {cwire}

xs ck_buf d_buf en_buf ofs0 ofs1 ofs2 ofs3 ofs4 q vdd 0 bb_sampler
* flip-flop input on REF (estimate)
cq q 0 {1e-15*cscale}

* rshunt gives the inner nodes of the gate-only trim loads a DC path; without it the
* operating point fails on a singular matrix. lemclk.sampbuf adds noopiter at ff_m40c
* (sampbuf.sampler_gmin_start).
.options method=trap rshunt=1e10
* The drivers hold CK, D and WIN low at the start. The enable buffer's latch holds either
* state while WIN rests, so it is started low, as a first WIN edge would leave it.
.nodeset v(ck)=0 v(d)=0 v(win)=0
.ic v(xben.ya)=0 v(xben.yb)={vdd}
.tran {tstep} {tstop} 0 {tstep}
.meas tran idd avg i(vdd) from={pfrom} to={pto}
.meas tran idd_buf avg i(vbuf) from={pfrom} to={pto}

.control
run
wrdata waves.txt v(ck_buf) v(d_buf) v(en_buf) v(q) v(xs.op) v(xs.on) v(ck) v(ckn) v(win) v(ofs0) v(ofs4)
rusage tranpoints
quit
.endc
.end
