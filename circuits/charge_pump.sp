* Charge pump: replica-biased up sink and down source, a 49-unit leg added by INJ_EN
.subckt charge_pump UP UPB DN DNB INJ_EN ICP0 ICP1 VCTRL VDD VSS
* icp_off and icp_on are the currents of ICP code 1 at tt_25c; codes 1 to 3 step by about sqrt(2).
* Code 0 is 0.57 of code 1: at sqrt(2) below it the transistor loop at ff_m40c crossed at 5.50 MHz
* from run A's decay, over the 5.2 MHz that leaves 15 % to 6 MHz, so rcode0, rlow0 and rzero0 rose
* 1.3 times and rcode1 and rlow1 fell to hold code 1's sums (doc/failures.md).
.param icp_off=10u icp_on=500u
.param rcode0=25.57k rcode1=24.2k rcode2=20.333k rcode3=7.3333k
.param rlow0=21.91k rlow1=20.75k rzero0=38.35k rhigh0=4.2k

* bias diode, three copies of the unit leg with their switches held on, so every leg mirrors it
* at any current. Three units of current cut VBN's time constant on its 0.6 pF threefold, to
* 1.0 to 2.1 ns at codes 2 and 3.
Nmbias VBN VBN NBS VSS nmos_slvt l=20n nfin=6
Nmbsw NBS VDD VSS VSS nmos_lvt l=20n nfin=6

* ICP code, thermometer decoded onto the bias resistors
* Each code adds one branch, so that every step can be set on its own. A higher code raises the
* bias current, and every leg and the replica follow it at the same density.
Nmi1p ICP1B ICP1 VDD VDD pmos_rvt l=20n nfin=1
Nmi1n ICP1B ICP1 VSS VSS nmos_rvt l=20n nfin=1
Nmorp1 ORM ICP0 VDD VDD pmos_rvt l=20n nfin=1
Nmorp2 T1B ICP1 ORM VDD pmos_rvt l=20n nfin=1
Nmorn1 T1B ICP0 VSS VSS nmos_rvt l=20n nfin=1
Nmorn2 T1B ICP1 VSS VSS nmos_rvt l=20n nfin=1
Nmandp1 T3B ICP0 VDD VDD pmos_rvt l=20n nfin=1
Nmandp2 T3B ICP1 VDD VDD pmos_rvt l=20n nfin=1
Nmandn1 T3B ICP0 ANDM VSS nmos_rvt l=20n nfin=1
Nmandn2 ANDM ICP1 VSS VSS nmos_rvt l=20n nfin=1

Rbias0 VDD VBN {rcode0*rscale}
Nmsw1 RB1 T1B VDD VDD pmos_lvt l=20n nfin=6  $ three unit switches, each a few kohm against its resistor
Rbias1 RB1 VBN {rcode1*rscale}
Nmsw2 RB2 ICP1B VDD VDD pmos_lvt l=20n nfin=6
Rbias2 RB2 VBN {rcode2*rscale}
Nmsw3 RB3 T3B VDD VDD pmos_lvt l=20n nfin=6
Rbias3 RB3 VBN {rcode3*rscale}

* more copies of the bias network for the low codes
* Codes 0 and 1 run the least current, so VBN would still take about 3 ns a time constant at
* ss_125c. Each copy holds its own node at VBN and joins it through a pass switch, which then
* carries no DC current. At the other codes its diode switch is open and it draws nothing.
* codes 0 and 1, 3.5 units
Nmbiasl VBL VBL NBL VSS nmos_slvt l=20n nfin=7
Nmbswl NBL ICP1B VSS VSS nmos_lvt l=20n nfin=7
Rbiasl0 VDD VBL {rlow0*rscale}
Nmswl1 RL1 T1B VDD VDD pmos_lvt l=20n nfin=7
Rbiasl1 RL1 VBL {rlow1*rscale}
Nmpassl VBL ICP1B VBN VSS nmos_lvt l=20n nfin=16  $ well under the copy's 1/gm; 4 slvt fins left codes 0 and 1 15 % slower
* code 0, 2 units
Nmbiasz VBZ VBZ NBZ VSS nmos_slvt l=20n nfin=4
Nmbswz NBZ T1B VSS VSS nmos_lvt l=20n nfin=4
Rbiasz0 VDD VBZ {rzero0*rscale}
Nmpassz VBZ T1B VBN VSS nmos_lvt l=20n nfin=16
* code 3, 3 units
* Code 3 sits furthest from VBN's start, and with three units VBN took 9.5 ns to come within
* 0.2 mV at ss_125c. rhigh0 holds the copy at the main diode's current density at tt_25c.
Nmi3p T3 T3B VDD VDD pmos_rvt l=20n nfin=1
Nmi3n T3 T3B VSS VSS nmos_rvt l=20n nfin=1
Nmbiash VBH VBH NBH VSS nmos_slvt l=20n nfin=6
Nmbswh NBH T3 VSS VSS nmos_lvt l=20n nfin=6
Rbiash0 VDD VBH {rhigh0*rscale}
Nmpassh VBH T3 VBN VSS nmos_lvt l=20n nfin=16

* Each bias cap is split between the rails, so that VBN and VBP start near their bias points on
* a fast supply ramp. VBN starts at half of VDD, within 0.11 of VDD of every code's bias point.
* VBP starts at a third of VDD, under every code's bias point, because the amplifier pulls VBP up
* fast but down only with the input current that VCTRL sets (with Cbp on VDD alone, VBP started
* at the rail and took about 80 ns to come down).
Cbn VBN VSS {0.3p*cscale}  $ holds VBN against sink drain kicks
Cbnd VBN VDD {0.3p*cscale}

* replica leg, one 25th of the on-mode leg, switches held on
* Each switch has the flavour and the fin ratio of its leg's switch, and the NMOS ones those of
* the bias diode's, so that every leg copies the replica at any VCTRL. With rvt big-leg switches
* against lvt here, the on-mode currents split by 2 to 4 % even at mid-range.
Nmrsink VR VBN NRS VSS nmos_slvt l=20n nfin=4
Nmrsw NRS VDD VSS VSS nmos_lvt l=20n nfin=4
Nmrswp PRS VSS VDD VDD pmos_rvt l=20n nfin=8  $ as wide as the sink's, so its drop leaves the source room at VCTRL 0.5 V
Nmrsrc VR VBP PRS VDD pmos_lvt l=20n nfin=12  $ three times the sink fins, so VBP stays within the amplifier's swing at code 3, ss_125c

* amplifier forcing VR to VCTRL, two input pairs into one mirror, no tail on the NMOS pair
* The NMOS pair alone carried about 0.2 uA at VCTRL 0.1 V at ss_125c, where its load diode sat
* 60 mV under VDD, out of saturation, and VR fell 10 mV short. A PMOS pair with its own tail now
* takes over at the bottom of the range and folds into the same mirror through NMOS diodes, so
* the mirror runs at the tail's current there. At 0.5 V the PMOS tail runs out of headroom and
* the NMOS pair alone holds VR. Every amplifier device is 60 nm long: at 200 nm their gate
* charge on VR and on the mirror nodes left the replica loop 20 to 40 degrees of margin.
Nmampr NAMP VR VSS VSS nmos_rvt l=60n nfin=3  $ rvt, so its gain holds at 0.5 V with VBP near 0.27 V (code 3, ss_125c)
Nmampc VBP VCTRL VSS VSS nmos_rvt l=60n nfin=3
Nmldd NAMP NAMP VDD VDD pmos_lvt l=60n nfin=12  $ puts NAMP near VBP at the tail's current, which cancels the mirror's drain error
Nmldo VBP NAMP VDD VDD pmos_lvt l=60n nfin=12

* PMOS pair for the bottom of the range, its tail set by a resistor so it is up with the supply
Nmptb PBS PBS VDD VDD pmos_lvt l=60n nfin=4
Rptb PBS VSS {60k*rscale}  $ 5 uA in the diode and 10 uA in the tail at ss_125c; less slows VBP's start there
Nmpt PTL PBS VDD VDD pmos_lvt l=60n nfin=8
Nmppr NPA VR PTL VDD pmos_slvt l=60n nfin=10
Nmppc NPB VCTRL PTL VDD pmos_slvt l=60n nfin=10
Nmpld NPA NPA VSS VSS nmos_slvt l=60n nfin=16  $ slvt and wide, so the diodes sit low enough to leave the inputs saturated at VCTRL 0.1 V
Nmplo VBP NPA VSS VSS nmos_slvt l=60n nfin=16
Nmpfd NPB NPB VSS VSS nmos_slvt l=60n nfin=16
Nmpfo NAMP NPB VSS VSS nmos_slvt l=60n nfin=16

Cbp VBP VDD {0.21p*cscale}  $ dominant pole of the replica loop, with Cbps
Cbps VBP VSS {0.39p*cscale}

* unit legs, switched at the rail so that an idle big leg keeps its switch charge off VCTRL
Nmupsw NSK UP VSS VSS nmos_lvt l=20n nfin=2
Nmsink VCTRL VBN NSK VSS nmos_slvt l=20n nfin=2
Nmdnsw PSR DNB VDD VDD pmos_rvt l=20n nfin=4
Nmsrc VCTRL VBP PSR VDD pmos_lvt l=20n nfin=6

* big-leg switch drivers, gated by INJ_EN so that the idle leg's switches stay off
* UPX is NOR(UPB, INJ_ENB) and DNBX is NAND(DN, INJ_EN), each one gate after the PFD like UP and DNB
Nmux1 UXM UPB VDD VDD pmos_lvt l=20n nfin=16
Nmux2 UPX INJ_ENB UXM VDD pmos_lvt l=20n nfin=16
Nmux3 UPX UPB VSS VSS nmos_lvt l=20n nfin=6
Nmux4 UPX INJ_ENB VSS VSS nmos_lvt l=20n nfin=1
Nmdx1 DNBX DN DXM VSS nmos_lvt l=20n nfin=12
Nmdx2 DXM INJ_EN VSS VSS nmos_lvt l=20n nfin=12
Nmdx3 DNBX DN VDD VDD pmos_lvt l=20n nfin=8
Nmdx4 DNBX INJ_EN VDD VDD pmos_lvt l=20n nfin=1

* 49-unit legs
* While idle, the lvt sink switch leaks out of VCTRL about as much as the twice as wide rvt source
* switch leaks into it at ss_125c (some 0.3 uA each), so the injection-off sweep at code 0 moves
* by under 1 % of its 6 uA. A 98-fin rvt sink switch left -2 to -6 % there.
* The current-source gates sit on VBN and VBP in both modes. Parking them at the rails
* while INJ_EN was low dumped 0.1 pF of rail charge onto each bias node when INJ_EN rose,
* and the source current then stayed low for about 20 ns.
Nminvp INJ_ENB INJ_EN VDD VDD pmos_rvt l=20n nfin=1
Nminvn INJ_ENB INJ_EN VSS VSS nmos_rvt l=20n nfin=1
Nmupswx NSKX UPX VSS VSS nmos_lvt l=20n nfin=98  $ lvt as in the replica
Nmsinkx VCTRL VBN NSKX VSS nmos_slvt l=20n nfin=98
Nmdnswx PSRX DNBX VDD VDD pmos_rvt l=20n nfin=196  $ rvt keeps the idle leak low at ss_125c
Nmsrcx VCTRL VBP PSRX VDD pmos_lvt l=20n nfin=294

Cw_VBN VBN VSS {cwire}
Cw_NBS NBS VSS {cwire}
Cw_ICP1B ICP1B VSS {cwire}
Cw_ORM ORM VSS {cwire}
Cw_T1B T1B VSS {cwire}
Cw_ANDM ANDM VSS {cwire}
Cw_T3B T3B VSS {cwire}
Cw_RB1 RB1 VSS {cwire}
Cw_RB2 RB2 VSS {cwire}
Cw_RB3 RB3 VSS {cwire}
Cw_VBL VBL VSS {cwire}
Cw_NBL NBL VSS {cwire}
Cw_RL1 RL1 VSS {cwire}
Cw_VBZ VBZ VSS {cwire}
Cw_NBZ NBZ VSS {cwire}
Cw_T3 T3 VSS {cwire}
Cw_VBH VBH VSS {cwire}
Cw_NBH NBH VSS {cwire}
Cw_NRS NRS VSS {cwire}
Cw_VR VR VSS {cwire}
Cw_PRS PRS VSS {cwire}
Cw_NAMP NAMP VSS {cwire}
Cw_PBS PBS VSS {cwire}
Cw_PTL PTL VSS {cwire}
Cw_NPA NPA VSS {cwire}
Cw_NPB NPB VSS {cwire}
Cw_VBP VBP VSS {cwire}
Cw_NSK NSK VSS {cwire}
Cw_PSR PSR VSS {cwire}
Cw_NSKX NSKX VSS {cwire}
Cw_PSRX PSRX VSS {cwire}
Cw_INJ_ENB INJ_ENB VSS {cwire}
Cw_UPX UPX VSS {cwire}
Cw_UXM UXM VSS {cwire}
Cw_DNBX DNBX VSS {cwire}
Cw_DXM DXM VSS {cwire}
.ends charge_pump
