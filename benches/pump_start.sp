charge pump bias start-up: VBN and VBP after the supply ramp of the loop deck
.param c0=1
.param c1=0
.param vctrl=0.3
.param tinj=1.51n
.param kick=0
.param tref=4n
.param tfirst=0.7n
.param kwidth=50p
.param tstop=40n
.param tmax=10p

* supply ramped from zero, injection enabled and the ICP code held as in the loop deck
Vdd vdd 0 PWL(0 0 100p {vdd})
Vinj inj_src 0 PWL(0 0 {tinj} 0 {tinj+20p} {vdd})
Rinj inj_src inj_en 1k
Vc0 c0_src 0 {c0*vdd}
Rc0 c0_src icp0 1k
Vc1 c1_src 0 {c1*vdd}
Rc1 c1_src icp1 1k
Vtrack track_src 0 {vdd}
Rtrack track_src track_en 1k

* UP and DN through inverters, idle low, or with kick=1 both high for kwidth at each
* reference edge, as the PFD's reset pulse in lock
Vupr upr 0 PWL(0 0 100p {vdd})
Vupk upn upr PULSE(0 {-kick*vdd} {tfirst} 20p 20p {kwidth-20p} {tref})
Vdnr dnr 0 PWL(0 0 100p {vdd})
Vdnk dnn dnr PULSE(0 {-kick*vdd} {tfirst} 20p 20p {kwidth-20p} {tref})
Nmupp up upn vdd vdd pmos_rvt l=20n nfin=2
Nmupn up upn 0 0 nmos_rvt l=20n nfin=2
Nmupbp upb up vdd vdd pmos_rvt l=20n nfin=2
Nmupbn upb up 0 0 nmos_rvt l=20n nfin=2
Nmdnp dn dnn vdd vdd pmos_rvt l=20n nfin=2
Nmdnn dn dnn 0 0 nmos_rvt l=20n nfin=2
Nmdnbp dnb dn vdd vdd pmos_rvt l=20n nfin=2
Nmdnbn dnb dn 0 0 nmos_rvt l=20n nfin=2

* pump into the real filter, and the header on its own supply with the ring as 200 ohm and 1 pF
Vdh vddh 0 PWL(0 0 100p {vdd})
Xcp up upb dn dnb inj_en icp0 icp1 vctrl vdd 0 charge_pump
Xfilter vctrl inj_en vdd 0 loop_filter
Xbias track_en vctrl vdd 0 header_bias
Xheader vctrl vddr vddh header
Rring vddr 0 {200*rscale}
Cring vddr 0 {1p*cscale}

.ic v(vctrl)={vctrl} v(xfilter.vz)={vctrl}
.options method=trap rshunt=1e12
.tran {tmax} {tstop} 0 {tmax} uic

.meas tran vbn_4n find v(xcp.vbn) at=4n
.meas tran vbn_8n find v(xcp.vbn) at=8n
.meas tran vbn_16n find v(xcp.vbn) at=16n
.meas tran vbn_end find v(xcp.vbn) at={tstop}
.meas tran vbp_4n find v(xcp.vbp) at=4n
.meas tran vbp_8n find v(xcp.vbp) at=8n
.meas tran vbp_16n find v(xcp.vbp) at=16n
.meas tran vbp_end find v(xcp.vbp) at={tstop}
.meas tran i_vdd avg i(vdd) from={tstop-tref} to={tstop}

.control
run
wrdata waves.txt v(xcp.vbn) v(xcp.vbp) v(vctrl) v(up) v(dn)
rusage tranpoints
quit
.endc
.end
