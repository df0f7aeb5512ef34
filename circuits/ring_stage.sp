* ring stage 2 to 4
.subckt ring_stage IN_P IN_N OUT_P OUT_N VDDR VSS
* inverters, stacked like the ring_inject mux with the series devices held on
* The series NMOS sees VDDR on its gate where ring_inject's sees VDD, so it has 1.5 times
* the fins and its idle twin below half, which keeps the output's drain load equal.
* The devices that set the edges are drawn as fingers, each its own device, because the
* strobe's mismatch comes from one threshold draw a device: three fingers on the input and
* series PMOS and the input NMOS, two on the cross-coupled pair.
Nmp1a p1 IN_P VDDR VDDR pmos_slvt l=20n nfin=25  $ 75 fins as ring_inject
Nmp1b p1 IN_P VDDR VDDR pmos_slvt l=20n nfin=25
Nmp1c p1 IN_P VDDR VDDR pmos_slvt l=20n nfin=25
Nmp2a OUT_N VSS p1 VDDR pmos_slvt l=20n nfin=25
Nmp2b OUT_N VSS p1 VDDR pmos_slvt l=20n nfin=25
Nmp2c OUT_N VSS p1 VDDR pmos_slvt l=20n nfin=25
Nmn2 OUT_N VDDR n1 VSS nmos_slvt l=20n nfin=120  $ one device, its share is a fifth of the input NMOS's
Nmn1a n1 IN_P VSS VSS nmos_slvt l=20n nfin=12  $ 36 fins, the fall slowed to the rise
Nmn1b n1 IN_P VSS VSS nmos_slvt l=20n nfin=12
Nmn1c n1 IN_P VSS VSS nmos_slvt l=20n nfin=12
Nmp3a p2 IN_N VDDR VDDR pmos_slvt l=20n nfin=25
Nmp3b p2 IN_N VDDR VDDR pmos_slvt l=20n nfin=25
Nmp3c p2 IN_N VDDR VDDR pmos_slvt l=20n nfin=25
Nmp4a OUT_P VSS p2 VDDR pmos_slvt l=20n nfin=25
Nmp4b OUT_P VSS p2 VDDR pmos_slvt l=20n nfin=25
Nmp4c OUT_P VSS p2 VDDR pmos_slvt l=20n nfin=25
Nmn4 OUT_P VDDR n2 VSS nmos_slvt l=20n nfin=120
Nmn3a n2 IN_N VSS VSS nmos_slvt l=20n nfin=12
Nmn3b n2 IN_N VSS VSS nmos_slvt l=20n nfin=12
Nmn3c n2 IN_N VSS VSS nmos_slvt l=20n nfin=12

* dummy mux load, off
Nmp6 OUT_N VDDR VDDR VDDR pmos_slvt l=20n nfin=75  $ drain load of the idle reference path in ring_inject
Nmn6 OUT_N VSS VSS VSS nmos_slvt l=20n nfin=40
Nmp8 OUT_P VDDR VDDR VDDR pmos_slvt l=20n nfin=75
Nmn8 OUT_P VSS VSS VSS nmos_slvt l=20n nfin=40

* weak cross-coupled pair
Nmp9a OUT_P OUT_N VDDR VDDR pmos_slvt l=40n nfin=10  $ as ring_inject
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
.ends ring_stage
