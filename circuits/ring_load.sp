* ring_stage drawn without fingers, for the load and balance stages and the REF shaper
.subckt ring_load IN_P IN_N OUT_P OUT_N VDDR VSS
* Its devices are ring_stage's groups each as one device, so it loads a node and switches
* exactly as ring_stage does. Its own mismatch moves no strobe or sampler edge by more than
* 0.05 ps a draw, so it carries no fingers.
Nmp1 p1 IN_P VDDR VDDR pmos_slvt l=20n nfin=75  $ as ring_stage
Nmp2 OUT_N VSS p1 VDDR pmos_slvt l=20n nfin=75
Nmn2 OUT_N VDDR n1 VSS nmos_slvt l=20n nfin=120
Nmn1 n1 IN_P VSS VSS nmos_slvt l=20n nfin=36
Nmp3 p2 IN_N VDDR VDDR pmos_slvt l=20n nfin=75
Nmp4 OUT_P VSS p2 VDDR pmos_slvt l=20n nfin=75
Nmn4 OUT_P VDDR n2 VSS nmos_slvt l=20n nfin=120
Nmn3 n2 IN_N VSS VSS nmos_slvt l=20n nfin=36

* dummy mux load, off
Nmp6 OUT_N VDDR VDDR VDDR pmos_slvt l=20n nfin=75
Nmn6 OUT_N VSS VSS VSS nmos_slvt l=20n nfin=40
Nmp8 OUT_P VDDR VDDR VDDR pmos_slvt l=20n nfin=75
Nmn8 OUT_P VSS VSS VSS nmos_slvt l=20n nfin=40

* weak cross-coupled pair
Nmp9 OUT_P OUT_N VDDR VDDR pmos_slvt l=40n nfin=20
Nmn9 OUT_P OUT_N VSS VSS nmos_slvt l=40n nfin=20
Nmp10 OUT_N OUT_P VDDR VDDR pmos_slvt l=40n nfin=20
Nmn10 OUT_N OUT_P VSS VSS nmos_slvt l=40n nfin=20

Cw_p1 p1 VSS {cwire}
Cw_n1 n1 VSS {cwire}
Cw_p2 p2 VSS {cwire}
Cw_n2 n2 VSS {cwire}
.ends ring_load
