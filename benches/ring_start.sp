ring start-up
.param band=8
.param vctrl=0.35
.param latched=0
.param tramp=2n
.param tstart=10n

* supplies; the latched case starts at full VDD from the pattern below
Vring vdd_ring 0 PWL(0 {latched*vdd} {tramp} {vdd})
Vlogic vdd 0 PWL(0 {latched*vdd} {tramp} {vdd})

* band bits
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}

* VCTRL through the loop filter's series resistance
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 2k

* 250 MHz reference and START through kit inverters sized like refbuf and select_logic outputs
* (REF and SEL each carry about 20 fF of mux gates), START released at tstart
Vref_in ref_in 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Nref1p refb ref_in vdd vdd pmos_rvt l=20n nfin=24
Nref1n refb ref_in 0 0 nmos_rvt l=20n nfin=16
Nref2p ref refb vdd vdd pmos_rvt l=20n nfin=24
Nref2n ref refb 0 0 nmos_rvt l=20n nfin=16
Vsel_in selb_in 0 PULSE(0 {vdd} {tstart} 20p 20p 1 2)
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

* latched common-mode pattern, both rails of each stage equal (latched case only)
*latched .ic v(s1p)=0 v(s1n)=0 v(s2p)=0.5 v(s2n)=0.5 v(s3p)=0 v(s3n)=0 v(s4p)=0.5 v(s4n)=0.5 v(s1r)=0 v(xring.s1rn)=0

.options method=trap
.tran 1p 50n 0 2p

.control
run
wrdata waves.txt v(s2p) v(s2n) v(sel)
rusage tranpoints
quit
.endc
.end
