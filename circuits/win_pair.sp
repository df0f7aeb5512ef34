* WIN to a complementary pair for the sampler's enable buffer
.subckt win_pair WIN WINP WINN VDD VSS
* The pair swings the full VDD, not VDDR, because the sampler block has no VDDR. A VDD step
* into out_buf's coupling caps switches the copy a little sooner than a ring edge would, and the
* delay chain below more than makes up for it.

* delay and split
Nn1 w1 WIN VSS VSS nmos_rvt l=20n nfin=1         $ one fin, less gate on WIN than the sampler's EN input had
Np1 w1 WIN VDD VDD pmos_rvt l=20n nfin=1
Nn5 w2 w1 VSS VSS nmos_rvt l=40n nfin=1          $ long devices set the delay, EN opens after both inputs fall
Np5 w2 w1 VDD VDD pmos_rvt l=40n nfin=1
Nn6 wb w2 VSS VSS nmos_rvt l=40n nfin=1          $ as Nn5
Np6 wb w2 VDD VDD pmos_rvt l=40n nfin=1
Nn2 wt wb VSS VSS nmos_rvt l=20n nfin=1          $ minimum, drives only the WINN inverter
Np2 wt wb VDD VDD pmos_rvt l=20n nfin=1

* output pair
Nn3 WINP wb VSS VSS nmos_rvt l=20n nfin=2        $ two fins into out_buf's 0.6 fF coupling cap
Np3 WINP wb VDD VDD pmos_rvt l=20n nfin=2
Nn4 WINN wt VSS VSS nmos_rvt l=20n nfin=2        $ as Nn3
Np4 WINN wt VDD VDD pmos_rvt l=20n nfin=2

* weak cross-coupled pair
* It pulls WINN in against WINP, which leads it by one inverter.
Nxn1 WINP WINN VSS VSS nmos_rvt l=20n nfin=1     $ one fin, half the output pair
Nxp1 WINP WINN VDD VDD pmos_rvt l=20n nfin=1
Nxn2 WINN WINP VSS VSS nmos_rvt l=20n nfin=1
Nxp2 WINN WINP VDD VDD pmos_rvt l=20n nfin=1

Cw_w1 w1 VSS {cwire}
Cw_w2 w2 VSS {cwire}
Cw_wb wb VSS {cwire}
Cw_wt wt VSS {cwire}
.ends win_pair
