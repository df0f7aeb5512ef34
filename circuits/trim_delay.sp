* Five-bit trim delay, binary PMOS gate loads behind a fixed resistor
.subckt trim_delay IN OUT T0 T1 T2 T3 T4 VDD VSS

* input buffer
Nmp1 in_b IN VDD VDD pmos_rvt l=20n nfin=2
Nmn1 in_b IN VSS VSS nmos_rvt l=20n nfin=2
Nmp2 drv in_b VDD VDD pmos_rvt l=20n nfin=4  $ on-resistance well under the resistor
Nmn2 drv in_b VSS VSS nmos_rvt l=20n nfin=2

* RC node
Rt drv node {12800*rscale}

* binary loads
* Each load's source and drain sit on its own trim bit, so a set bit inverts the channel
* while the node is below VDD minus the PMOS threshold and a clear bit leaves only overlap charge.
* No node floats, so the fin counts are exact powers of two. The inverted part of the rising
* edge is shortest at ss_125c, which offsets most of the resistor's spread.
Nmc0 T0 node T0 VDD pmos_rvt l=20n nfin=2  $ unit load
Nmc1 T1 node T1 VDD pmos_rvt l=20n nfin=4
Nmc2 T2 node T2 VDD pmos_rvt l=20n nfin=8
Nmc3 T3 node T3 VDD pmos_rvt l=20n nfin=16
Nmc4 T4 node T4 VDD pmos_rvt l=20n nfin=32

* output buffer
Nmp3 out_b node VDD VDD pmos_rvt l=20n nfin=2  $ with Nmn3 sets the trip point, which sets how the step tracks the corner
Nmn3 out_b node VSS VSS nmos_rvt l=20n nfin=3
Nmp4 OUT out_b VDD VDD pmos_rvt l=20n nfin=3
Nmn4 OUT out_b VSS VSS nmos_rvt l=20n nfin=2

* wire loads
Cw_in_b in_b VSS {cwire}
Cw_drv drv VSS {cwire}
Cw_node node VSS {cwire}
Cw_out_b out_b VSS {cwire}
.ends trim_delay
