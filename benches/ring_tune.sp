ring tuning point
.param band=0
.param vctrl=0.35
.param tstop=3n
.param tkick=0.2n
.param tmeas=0.8n
.param tmax=2p

* supplies ramp from 0, so the operating point is trivial, the ring on its own source for power
Vring vdd_ring 0 PULSE(0 {vdd} 0 50p 50p 1 2)
Vlogic vdd 0 PULSE(0 {vdd} 0 50p 50p 1 2)

* band bits
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}

* VCTRL through the loop filter's series resistance
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 2k

* reference edge and START kick through kit inverters sized like refbuf and select_logic outputs
* (REF and SEL each carry about 20 fF of mux gates)
Vref_in ref_in 0 PULSE(0 {vdd} 100p 20p 20p 10n 20n)
Nref1p refb ref_in vdd vdd pmos_rvt l=20n nfin=24
Nref1n refb ref_in 0 0 nmos_rvt l=20n nfin=16
Nref2p ref refb vdd vdd pmos_rvt l=20n nfin=24
Nref2n ref refb 0 0 nmos_rvt l=20n nfin=16
Vsel_in selb_in 0 PULSE(0 {vdd} {tkick} 20p 20p 10n 20n)
Nsel1p sel selb_in vdd vdd pmos_rvt l=20n nfin=24
Nsel1n sel selb_in 0 0 nmos_rvt l=20n nfin=16
Nsel2p selb sel vdd vdd pmos_rvt l=20n nfin=24
Nsel2n selb sel 0 0 nmos_rvt l=20n nfin=16

Xring ref refb sel selb b0 b1 b2 b3 vctrl s1p s1n s1r s1r_buf s2p s2n s3p s3n s4p s4n ref_r vdd_ring 0 ring

* loads the core hangs on the ring nodes
Xclk s2p s2n clk vdd 0 out_buf
Xdqs s4p s4n dqs vdd 0 out_buf
Xbuf_s1 s1p s1n s1_buf vdd 0 out_buf
Xdummy3 s3p s3n d3 vdd 0 out_buf_load
Cclk clk 0 20f
Cdqs dqs 0 20f
Cs1_buf s1_buf 0 0.3f
Cs1r_buf s1r_buf 0 0.3f
Cd3 d3 0 1f
* divider clock on S1P, select_logic on S4N, the sampler on the two S1 buffers
Cs1p s1p 0 0.3f
Cs4n s4n 0 0.3f
* replica select_logic CK on REF_R
Cref_r ref_r 0 0.3f

.options method=trap
.tran 1p {tstop} 0 {tmax}

.meas tran t1 when v(s2p)=v(s2n) rise=1 td=tmeas
.meas tran t2 when v(s2p)=v(s2n) rise=2 td=tmeas
.meas tran t3 when v(s2p)=v(s2n) rise=3 td=tmeas
.meas tran t4 when v(s2p)=v(s2n) rise=4 td=tmeas
.meas tran t5 when v(s2p)=v(s2n) rise=5 td=tmeas
.meas tran t6 when v(s2p)=v(s2n) rise=6 td=tmeas
.meas tran iring avg i(vring) from=tmeas to=tstop
.meas tran vddr avg v(xring.vddr) from=tmeas to=tstop
.meas tran swing pp v(s2p) from=tmeas to=tstop

.control
run
wrdata waves.txt v(s4p) v(s4n) v(s1p) v(s1n) v(s2p) v(s2n) v(s1r) v(xring.vddr)
rusage tranpoints
quit
.endc
.end
