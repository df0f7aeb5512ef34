* Charge pump: replica-biased up sink and down source, a 49-unit leg added by INJ_EN
.subckt charge_pump UP UPB DN DNB INJ_EN ICP0 ICP1 VCTRL VDD VSS
* icp_off and icp_on are the currents of ICP code 1 at tt_25c; the codes step by about sqrt(2)
.param icp_off=10u icp_on=500u
.param rcode0=59k rcode1=105k rcode2=61k rcode3=22k

* bias diode, a copy of the unit leg with its switch held on, so every leg mirrors it at any current
Nmbias VBN VBN NBS VSS nmos_slvt l=20n nfin=2
Nmbsw NBS VDD VSS VSS nmos_lvt l=20n nfin=2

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
Nmsw1 RB1 T1B VDD VDD pmos_lvt l=20n nfin=2  $ a few kohm, small against its resistor
Rbias1 RB1 VBN {rcode1*rscale}
Nmsw2 RB2 ICP1B VDD VDD pmos_lvt l=20n nfin=2
Rbias2 RB2 VBN {rcode2*rscale}
Nmsw3 RB3 T3B VDD VDD pmos_lvt l=20n nfin=2
Rbias3 RB3 VBN {rcode3*rscale}

* Each bias cap is split between the rails near the bias point's share of VDD, so that VBN and
* VBP start close to it on a fast supply ramp. With Cbp on VDD alone, VBP started at the rail
* and the amplifier's 2 uA took about 80 ns to pull it down.
Cbn VBN VSS {0.3p*cscale}  $ holds VBN against sink drain kicks
Cbnd VBN VDD {0.3p*cscale}

* replica leg, one 25th of the on-mode leg, switches held on
* Every switch is twice the first cut's width, so that code 3 still has headroom at ss_125c.
Nmrsink VR VBN NRS VSS nmos_slvt l=20n nfin=4
Nmrsw NRS VDD VSS VSS nmos_lvt l=20n nfin=4
Nmrswp PRS VSS VDD VDD pmos_lvt l=20n nfin=4
Nmrsrc VR VBP PRS VDD pmos_lvt l=20n nfin=8  $ sources are twice the sink fins for headroom at VCTRL 0.5 V, ss_125c

* amplifier forcing VR to VCTRL, no tail so it works near either rail
* 200 nm inputs keep the drain-voltage offset to about 2 mV at mid-range; lvt loads leak
* little enough that the output still pulls VBP up with VCTRL at 0.1 V. The widths set its
* current, which must move VBP to the operating point of every code within a few ns of the
* supply ramp (1-fin inputs left the code-3 null at -13 ps at ss_125c).
Nmampr NAMP VR VSS VSS nmos_slvt l=200n nfin=10
Nmampc VBP VCTRL VSS VSS nmos_slvt l=200n nfin=10
Nmldd NAMP NAMP VDD VDD pmos_lvt l=200n nfin=80
Nmldo VBP NAMP VDD VDD pmos_lvt l=200n nfin=80
Cbp VBP VDD {0.27p*cscale}  $ dominant pole of the replica loop, with Cbps
Cbps VBP VSS {0.33p*cscale}

* unit legs, switched at the rail so that an idle big leg keeps its switch charge off VCTRL
Nmupsw NSK UP VSS VSS nmos_lvt l=20n nfin=2
Nmsink VCTRL VBN NSK VSS nmos_slvt l=20n nfin=2
Nmdnsw PSR DNB VDD VDD pmos_lvt l=20n nfin=2
Nmsrc VCTRL VBP PSR VDD pmos_lvt l=20n nfin=4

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
* The current-source gates sit on VBN and VBP in both modes. Parking them at the rails
* while INJ_EN was low dumped 0.1 pF of rail charge onto each bias node when INJ_EN rose,
* and the source current then stayed low for about 20 ns.
Nminvp INJ_ENB INJ_EN VDD VDD pmos_rvt l=20n nfin=1
Nminvn INJ_ENB INJ_EN VSS VSS nmos_rvt l=20n nfin=1
Nmupswx NSKX UPX VSS VSS nmos_rvt l=20n nfin=98  $ rvt keeps the idle leak low at ss_125c
Nmsinkx VCTRL VBN NSKX VSS nmos_slvt l=20n nfin=98
Nmdnswx PSRX DNBX VDD VDD pmos_rvt l=20n nfin=98  $ rvt keeps the idle leak low at ss_125c
Nmsrcx VCTRL VBP PSRX VDD pmos_lvt l=20n nfin=196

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
Cw_NRS NRS VSS {cwire}
Cw_VR VR VSS {cwire}
Cw_PRS PRS VSS {cwire}
Cw_NAMP NAMP VSS {cwire}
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
