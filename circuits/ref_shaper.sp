* REF shaper: full-swing REF and REFB to ring-level REF_R and REFB_R on VDDREF
.subckt ref_shaper REF REFB REF_R REFB_R B0 B1 B2 B3 VDDREF VSS

* level stage
* Its inputs swing to VDD, so its pull-downs would switch far harder than a ring stage's. The
* input NMOS are rvt to slow them back towards the pull-ups, and the output stage then sees
* edges of a ring node's kind on both rails.
Nmp1 p1 REF VDDREF VDDREF pmos_slvt l=20n nfin=75  $ as ring_stage
Nmp2 XN VSS p1 VDDREF pmos_slvt l=20n nfin=75
Nmn2 XN VDDREF n1 VSS nmos_slvt l=20n nfin=120
Nmn1 n1 REF VSS VSS nmos_rvt l=20n nfin=36  $ rvt, a VDD gate drive
Nmp3 p2 REFB VDDREF VDDREF pmos_slvt l=20n nfin=75
Nmp4 XP VSS p2 VDDREF pmos_slvt l=20n nfin=75
Nmn4 XP VDDREF n2 VSS nmos_slvt l=20n nfin=120
Nmn3 n2 REFB VSS VSS nmos_rvt l=20n nfin=36

* ring-node load on the middle pair
Xbank_xp XP B0 B1 B2 B3 VSS cap_bank
Xbank_xn XN B0 B1 B2 B3 VSS cap_bank
Cup_xn XN VDDREF {15e-15*cscale}  $ holds XN high and XP low while VDDREF ramps up with REF low
Cdn_xp XP VSS {15e-15*cscale}

* output stage, a ring stage driven at ring levels
Xout XP XN REF_R REFB_R VDDREF VSS ring_load
Xbank_refp REF_R B0 B1 B2 B3 VSS cap_bank
Xbank_refn REFB_R B0 B1 B2 B3 VSS cap_bank

Cw_p1 p1 VSS {cwire}
Cw_n1 n1 VSS {cwire}
Cw_p2 p2 VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_xp XP VSS {cwire}
Cw_xn XN VSS {cwire}
.ends ref_shaper
