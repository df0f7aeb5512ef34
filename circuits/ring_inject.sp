* ring stage 1 with injection mux
.subckt ring_inject IN_P IN_N REF REFB SEL SELB OUT_P OUT_N VDDR VSS
* ring path, SEL low
Nmp1 p1 IN_P VDDR VDDR pmos_slvt l=20n nfin=75  $ minimum length and slvt, the fastest band needs 4.2 GHz at ss_125c
Nmp2 OUT_N SEL p1 VDDR pmos_slvt l=20n nfin=75   $ P:N 15:8 against the weaker PMOS, rise still about 10 % slower
Nmn2 OUT_N SELB n1 VSS nmos_slvt l=20n nfin=80   $ twice the input device, so its full-swing gate matters less
Nmn1 n1 IN_P VSS VSS nmos_slvt l=20n nfin=40
Nmp3 p2 IN_N VDDR VDDR pmos_slvt l=20n nfin=75
Nmp4 OUT_P SEL p2 VDDR pmos_slvt l=20n nfin=75
Nmn4 OUT_P SELB n2 VSS nmos_slvt l=20n nfin=80
Nmn3 n2 IN_N VSS VSS nmos_slvt l=20n nfin=40

* reference path, SEL high
Nmp5 p3 REF VDDR VDDR pmos_slvt l=20n nfin=75  $ same as the ring path, so injected and ring edges match
Nmp6 OUT_N SELB p3 VDDR pmos_slvt l=20n nfin=75
Nmn6 OUT_N SEL n3 VSS nmos_slvt l=20n nfin=80
Nmn5 n3 REF VSS VSS nmos_slvt l=20n nfin=40
Nmp7 p4 REFB VDDR VDDR pmos_slvt l=20n nfin=75
Nmp8 OUT_P SELB p4 VDDR pmos_slvt l=20n nfin=75
Nmn8 OUT_P SEL n4 VSS nmos_slvt l=20n nfin=80
Nmn7 n4 REFB VSS VSS nmos_slvt l=20n nfin=40

* weak cross-coupled pair
Nmp9 OUT_P OUT_N VDDR VDDR pmos_slvt l=40n nfin=20  $ long and about a quarter of the mux PMOS, holds the rails complementary
Nmn9 OUT_P OUT_N VSS VSS nmos_slvt l=40n nfin=20
Nmp10 OUT_N OUT_P VDDR VDDR pmos_slvt l=40n nfin=20
Nmn10 OUT_N OUT_P VSS VSS nmos_slvt l=40n nfin=20

Cw_p1 p1 VSS {cwire}
Cw_n1 n1 VSS {cwire}
Cw_p2 p2 VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_p3 p3 VSS {cwire}
Cw_n3 n3 VSS {cwire}
Cw_p4 p4 VSS {cwire}
Cw_n4 n4 VSS {cwire}
.ends ring_inject
