pfd and charge pump testbench: charge per cycle into the loop filter against REF-to-FB offset, static up and down currents
.param tper=4n
.param tfirst=0.5n
.param offset=0
.param fbwidth=90p
.param vctrl=0.3
.param inj=0
.param tinj=4.91n
.param tstop=16.3n
.param tmax=2p
.param tedge=20p
.param static=1
.param icp0=1
.param icp1=0
.param track=1

* supply ramped from zero and injection enabled after the second REF edge, as in the loop deck,
* so that the pump bias settles here exactly as it does there; track=0 holds TRACK_EN low, which
* holds the PFD reset and lets header_bias hold VCTRL
Vdd vdd 0 PWL(0 0 100p {vdd})
Vinj inj_src 0 PWL(0 0 {tinj} 0 {tinj+20p} {inj*vdd})
Rinj inj_src inj_en 1k
Vtrack track_src 0 PWL(0 0 100p {track*vdd})
Rtrack track_src track_en 1k
Vicp0 icp0_src 0 PWL(0 0 100p {icp0*vdd})
Ricp0 icp0_src icp0 1k
Vicp1 icp1_src 0 PWL(0 0 100p {icp1*vdd})
Ricp1 icp1_src icp1 1k

* REF as the 2 ns pulse and FB as the narrow pulse of the select gate, each through a trim delay at code 16
Vdt vddt 0 PWL(0 0 100p {vdd})
Vref refs 0 PULSE(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
Vfb fbs 0 PULSE(0 {vdd} {tfirst+offset} {tedge} {tedge} {fbwidth-tedge} {tper})
Xtref refs ref 0 0 0 0 vddt vddt 0 trim_delay
Xtfb fbs fb 0 0 0 0 vddt vddt 0 trim_delay

* PFD and pump into the real filter, through a probe that gives the pump's charge
Xpfd ref fb track_en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb inj_en icp0 icp1 vcp vdd 0 charge_pump
Vprobe vcp vctrl 0
Xfilter vctrl inj_en vdd 0 loop_filter
Xbias track_en vctrl vdd 0 header_bias

* header gate on VCTRL, with the ring as 200 ohm and 1 pF on VDDR (about its 2 mA), on its own supply
Vdh vddh 0 PWL(0 0 100p {vdd})
Xheader vctrl vddr vddh header
Rring vddr 0 {200*rscale}
Cring vddr 0 {1p*cscale}

.ic v(vctrl)={vctrl} v(xfilter.vz)={vctrl}

* forced up-only and down-only pumps on their own supply, for the static sweep (static=0 turns them off)
Vdds vdds 0 {static*vdd}
Vinjs injs 0 {inj*static*vdd}
Vicps0 icps0 0 {icp0*static*vdd}
Vicps1 icps1 0 {icp1*static*vdd}
Nmuhp uhi 0 vdds vdds pmos_rvt l=20n nfin=2
Nmuhn uhi 0 0 0 nmos_rvt l=20n nfin=2
Nmulp ulo vdds vdds vdds pmos_rvt l=20n nfin=2
Nmuln ulo vdds 0 0 nmos_rvt l=20n nfin=2
Vsweep vs 0 {vctrl}
Vmup vs vcup 0
Vmdn vs vcdn 0
Xup uhi ulo ulo uhi injs icps0 icps1 vcup vdds 0 charge_pump
Xdn ulo uhi uhi ulo injs icps0 icps1 vcdn vdds 0 charge_pump

* the pump's stacked off devices leave nodes with almost no DC path at ff_m40c, so a 10 Gohm shunt
* on every node lets the operating points converge (3 pA at 0.3 V, far below the pump currents)
.options method=trap rshunt=1e10
.tran {tmax} {tstop} 0 {tmax} uic

* the first cycle with injection on and the one after it, each from 200 ps before its REF edge
.meas tran q_first integ i(vprobe) from={tstop-2*tper} to={tstop-tper}
.meas tran q_cycle integ i(vprobe) from={tstop-tper} to={tstop}
.meas tran v_start find v(vctrl) at={tstop-tper}
.meas tran v_end find v(vctrl) at={tstop}
.meas tran i_vdd avg i(vdd) from={tstop-tper} to={tstop}
.meas tran up_peak max v(up) from={tfirst} to={tstop}
.meas tran dn_peak max v(dn) from={tfirst} to={tstop}
.meas tran up_width trig v(up) val={0.5*vdd} rise=1 td={tstop-tper} targ v(up) val={0.5*vdd} fall=1 td={tstop-tper}
.meas tran dn_width trig v(dn) val={0.5*vdd} rise=1 td={tstop-tper} targ v(dn) val={0.5*vdd} fall=1 td={tstop-tper}

.control
run
wrdata waves.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vprobe) v(vctrl) v(inj_en) v(xcp.vbp) v(xcp.vbn)
dc vsweep 0.05 0.65 0.01
wrdata static.txt i(vmup) i(vmdn)
rusage tranpoints
quit
.endc
.end
