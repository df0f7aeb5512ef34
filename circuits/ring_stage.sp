* ring stage 2 to 4
.subckt ring_stage IN_P IN_N OUT_P OUT_N VDDR VSS
* inverters, stacked like the ring_inject mux with the series devices held on
* The series NMOS sees VDDR on its gate where ring_inject's sees VDD, so it has 1.5 times
* the fins and its idle twin below half, which keeps the output's drain load equal.
Nmp1 p1 IN_P VDDR VDDR pmos_slvt l=20n nfin=75  $ as ring_inject
Nmp2 OUT_N VSS p1 VDDR pmos_slvt l=20n nfin=75
Nmn2 OUT_N VDDR n1 VSS nmos_slvt l=20n nfin=120
Nmn1 n1 IN_P VSS VSS nmos_slvt l=20n nfin=40
Nmp3 p2 IN_N VDDR VDDR pmos_slvt l=20n nfin=75
Nmp4 OUT_P VSS p2 VDDR pmos_slvt l=20n nfin=75
Nmn4 OUT_P VDDR n2 VSS nmos_slvt l=20n nfin=120
Nmn3 n2 IN_N VSS VSS nmos_slvt l=20n nfin=40

* dummy mux load, off
Nmp6 OUT_N VDDR p3 VDDR pmos_slvt l=20n nfin=75  $ drain load of the idle reference path in ring_inject
Nmn6 OUT_N VSS n3 VSS nmos_slvt l=20n nfin=40
Nmp5 p3 VSS VDDR VDDR pmos_slvt l=20n nfin=75  $ holds the idle branch's inner nodes at the rails
Nmn5 n3 VDDR VSS VSS nmos_slvt l=20n nfin=40
Nmp8 OUT_P VDDR p4 VDDR pmos_slvt l=20n nfin=75
Nmn8 OUT_P VSS n4 VSS nmos_slvt l=20n nfin=40
Nmp7 p4 VSS VDDR VDDR pmos_slvt l=20n nfin=75
Nmn7 n4 VDDR VSS VSS nmos_slvt l=20n nfin=40

* weak cross-coupled pair
Nmp9 OUT_P OUT_N VDDR VDDR pmos_slvt l=40n nfin=20  $ as ring_inject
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
.ends ring_stage
