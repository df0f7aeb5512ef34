* Charge pump: replica-biased up sink and down source, a 49-unit leg added by INJ_EN
.subckt charge_pump UP UPB DN DNB INJ_EN ICP0 ICP1 VCTRL VDD VSS
.param icp_off=10u icp_on=500u vfit=0.51

* bias diode at the replica current, icp_on/25
* vfit is fitted at the typical corner to give icp_on, because the rail switches take part of the sink's gate drive
Rbias VDD VBN {(0.7-vfit)*25/icp_on*rscale}
Nmbias VBN VBN VSS VSS nmos_slvt l=20n nfin=4  $ same density as every sink
* Each bias cap is split between the rails near the bias point's share of VDD, so that VBN and
* VBP start close to it on a fast supply ramp. With Cbp on VDD alone, VBP started at the rail
* and the amplifier's 2 uA took about 80 ns to pull it down.
Cbn VBN VSS {0.3p*cscale}  $ holds VBN against sink drain kicks
Cbnd VBN VDD {0.3p*cscale}

* replica leg, one 25th of the on-mode leg, switches held on
Nmrsink VR VBN NRS VSS nmos_slvt l=20n nfin=4
Nmrsw NRS VDD VSS VSS nmos_lvt l=20n nfin=2
Nmrswp PRS VSS VDD VDD pmos_lvt l=20n nfin=2
Nmrsrc VR VBP PRS VDD pmos_lvt l=20n nfin=8  $ sources are twice the sink fins for headroom at VCTRL 0.5 V, ss_125c

* amplifier forcing VR to VCTRL, no tail so it works near either rail
Nmampr NAMP VR VSS VSS nmos_slvt l=100n nfin=1
Nmampc VBP VCTRL VSS VSS nmos_slvt l=100n nfin=1
Nmldd NAMP NAMP VDD VDD pmos_slvt l=60n nfin=2
Nmldo VBP NAMP VDD VDD pmos_slvt l=60n nfin=2
Cbp VBP VDD {0.27p*cscale}  $ dominant pole of the replica loop, with Cbps
Cbps VBP VSS {0.33p*cscale}

* unit legs, switched at the rail so that an idle big leg keeps its switch charge off VCTRL
Nmupsw NSK UP VSS VSS nmos_lvt l=20n nfin=1
Nmsink VCTRL VBN NSK VSS nmos_slvt l=20n nfin=2
Nmdnsw PSR DNB VDD VDD pmos_lvt l=20n nfin=1
Nmsrc VCTRL VBP PSR VDD pmos_lvt l=20n nfin=4

* big-leg switch drivers, gated by INJ_EN so that the idle leg's switches stay off
* UPX is NOR(UPB, INJ_ENB) and DNBX is NAND(DN, INJ_EN), each one gate after the PFD like UP and DNB
Nmux1 UXM UPB VDD VDD pmos_lvt l=20n nfin=8
Nmux2 UPX INJ_ENB UXM VDD pmos_lvt l=20n nfin=8
Nmux3 UPX UPB VSS VSS nmos_lvt l=20n nfin=3
Nmux4 UPX INJ_ENB VSS VSS nmos_lvt l=20n nfin=1
Nmdx1 DNBX DN DXM VSS nmos_lvt l=20n nfin=6
Nmdx2 DXM INJ_EN VSS VSS nmos_lvt l=20n nfin=6
Nmdx3 DNBX DN VDD VDD pmos_lvt l=20n nfin=4
Nmdx4 DNBX INJ_EN VDD VDD pmos_lvt l=20n nfin=1

* 49-unit legs
* The current-source gates sit on VBN and VBP in both modes. Parking them at the rails
* while INJ_EN was low dumped 0.1 pF of rail charge onto each bias node when INJ_EN rose,
* and the source current then stayed low for about 20 ns.
Nminvp INJ_ENB INJ_EN VDD VDD pmos_rvt l=20n nfin=1
Nminvn INJ_ENB INJ_EN VSS VSS nmos_rvt l=20n nfin=1
Nmupswx NSKX UPX VSS VSS nmos_rvt l=20n nfin=49  $ rvt keeps the idle leak low at ss_125c
Nmsinkx VCTRL VBN NSKX VSS nmos_slvt l=20n nfin=98
Nmdnswx PSRX DNBX VDD VDD pmos_rvt l=20n nfin=49  $ rvt keeps the idle leak low at ss_125c
Nmsrcx VCTRL VBP PSRX VDD pmos_lvt l=20n nfin=196

Cw_VBN VBN VSS {cwire}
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
