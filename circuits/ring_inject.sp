* ring stage 1 with injection mux
.subckt ring_inject IN_P IN_N REF REFB SEL SELB OUT_P OUT_N VDDR VSS
* ring path, SEL low
* Drawn in fingers as ring_stage. The reference path is one device a group, because its
* draws move only the injected edge, which the TRIM calibration nulls.
Nmp1a p1 IN_P VDDR VDDR pmos_slvt l=20n nfin=25  $ minimum length and slvt, the fastest band needs 4.2 GHz at ss_125c
Nmp1b p1 IN_P VDDR VDDR pmos_slvt l=20n nfin=25
Nmp1c p1 IN_P VDDR VDDR pmos_slvt l=20n nfin=25
Nmp2a OUT_N SEL p1 VDDR pmos_slvt l=20n nfin=25  $ P:N about 2:1, rise and fall slopes matched
Nmp2b OUT_N SEL p1 VDDR pmos_slvt l=20n nfin=25
Nmp2c OUT_N SEL p1 VDDR pmos_slvt l=20n nfin=25
Nmn2 OUT_N SELB n1 VSS nmos_slvt l=20n nfin=80   $ over twice the input device, so its full-swing gate matters less
Nmn1a n1 IN_P VSS VSS nmos_slvt l=20n nfin=12
Nmn1b n1 IN_P VSS VSS nmos_slvt l=20n nfin=12
Nmn1c n1 IN_P VSS VSS nmos_slvt l=20n nfin=12
Nmp3a p2 IN_N VDDR VDDR pmos_slvt l=20n nfin=25
Nmp3b p2 IN_N VDDR VDDR pmos_slvt l=20n nfin=25
Nmp3c p2 IN_N VDDR VDDR pmos_slvt l=20n nfin=25
Nmp4a OUT_P SEL p2 VDDR pmos_slvt l=20n nfin=25
Nmp4b OUT_P SEL p2 VDDR pmos_slvt l=20n nfin=25
Nmp4c OUT_P SEL p2 VDDR pmos_slvt l=20n nfin=25
Nmn4 OUT_P SELB n2 VSS nmos_slvt l=20n nfin=80
Nmn3a n2 IN_N VSS VSS nmos_slvt l=20n nfin=12
Nmn3b n2 IN_N VSS VSS nmos_slvt l=20n nfin=12
Nmn3c n2 IN_N VSS VSS nmos_slvt l=20n nfin=12

* reference path, SEL high
Nmp5 p3 REF VDDR VDDR pmos_slvt l=20n nfin=75  $ same totals as the ring path, so injected and ring edges match
Nmp6 OUT_N SELB p3 VDDR pmos_slvt l=20n nfin=75
Nmn6 OUT_N SEL n3 VSS nmos_slvt l=20n nfin=80
Nmn5 n3 REF VSS VSS nmos_slvt l=20n nfin=38  $ 38, not 36: REF_R and REFB_R swing to VDDREF, about 20 mV under VDDR
Nmp7 p4 REFB VDDR VDDR pmos_slvt l=20n nfin=75
Nmp8 OUT_P SELB p4 VDDR pmos_slvt l=20n nfin=75
Nmn8 OUT_P SEL n4 VSS nmos_slvt l=20n nfin=80
Nmn7 n4 REFB VSS VSS nmos_slvt l=20n nfin=38

* weak cross-coupled pair
Nmp9a OUT_P OUT_N VDDR VDDR pmos_slvt l=40n nfin=10  $ long and about a quarter of the mux PMOS, holds the rails complementary
Nmp9b OUT_P OUT_N VDDR VDDR pmos_slvt l=40n nfin=10
Nmn9a OUT_P OUT_N VSS VSS nmos_slvt l=40n nfin=10
Nmn9b OUT_P OUT_N VSS VSS nmos_slvt l=40n nfin=10
Nmp10a OUT_N OUT_P VDDR VDDR pmos_slvt l=40n nfin=10
Nmp10b OUT_N OUT_P VDDR VDDR pmos_slvt l=40n nfin=10
Nmn10a OUT_N OUT_P VSS VSS nmos_slvt l=40n nfin=10
Nmn10b OUT_N OUT_P VSS VSS nmos_slvt l=40n nfin=10

Cw_p1 p1 VSS {cwire}
Cw_n1 n1 VSS {cwire}
Cw_p2 p2 VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_p3 p3 VSS {cwire}
Cw_n3 n3 VSS {cwire}
Cw_p4 p4 VSS {cwire}
Cw_n4 n4 VSS {cwire}
.ends ring_inject
