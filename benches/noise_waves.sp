ring, refbuf and output buffer waveforms for the noise bias points
.param band=2
.param vctrl=0.3
.param tstop=3n
.param tmax=1p
vdd vdd 0 {vdd}

* band bits
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}

* VCTRL through the loop filter's series resistance
vctrl_src vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl {2e3*rscale}

* REF starts the ring while SEL is high, and its second rise at 2.5 ns comes while the ring runs free
vsrc src 0 pulse(0 {vdd} 100p 20p 20p 1.2n 2.4n)
Nsrcp ref_in src vdd vdd pmos_rvt l=20n nfin=2
Nsrcn ref_in src 0 0 nmos_rvt l=20n nfin=2
xrb ref_in ref refb vdd 0 refbuf
cref ref 0 {0.5e-15*cscale}
vsel_in selb_in 0 pulse(0 {vdd} 200p 20p 20p 10n 20n)
Nsel1p sel selb_in vdd vdd pmos_rvt l=20n nfin=3
Nsel1n sel selb_in 0 0 nmos_rvt l=20n nfin=2
Nsel2p selb sel vdd vdd pmos_rvt l=20n nfin=3
Nsel2n selb sel 0 0 nmos_rvt l=20n nfin=2

xring ref refb sel selb b0 b1 b2 b3 vctrl s1p s1n s1r s1r_buf s2p s2n s3p s3n s4p s4n ref_r vdd 0 ring

* clock buffer on stage 2 and the other core buffers, each into 20 fF
xclk s2p s2n clk vdd 0 out_buf
xdqs s4p s4n dqs vdd 0 out_buf
xbuf_s1 s1p s1n s1_buf vdd 0 out_buf
xdummy3 s3p s3n d3 vdd 0 out_buf_load
cclk clk 0 {20e-15*cscale}
cdqs dqs 0 {20e-15*cscale}
cd3 d3 0 {20e-15*cscale}
cs1_buf s1_buf 0 {0.3e-15*cscale}
cs1r_buf s1r_buf 0 {0.3e-15*cscale}
cs1p s1p 0 {0.3e-15*cscale}
cs4n s4n 0 {0.3e-15*cscale}

.options method=trap
.tran 0.5p {tstop} 0 {tmax}

.control
run
wrdata waves.txt v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(xring.vddr) v(xring.vddref) v(ref_in) v(xrb.x) v(xrb.xt) v(xrb.xb) v(ref) v(refb) v(ref_r) v(xring.refb_r) v(xclk.xp) v(xclk.xn) v(xclk.a) v(xclk.b) v(xclk.ya) v(xclk.yb) v(clk) v(xring.xshaper.xp) v(xring.xshaper.xn)
rusage tranpoints
quit
.endc
.end
