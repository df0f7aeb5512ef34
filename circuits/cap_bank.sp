* binary switched capacitors on one ring node
.subckt cap_bank NODE B0 B1 B2 B3 VSS
* fixed part, so the fastest band's step stays within the header's range at ss_125c
Cfix NODE VSS {10e-15*cscale}

* unit about a fifth of the node's own capacitance
C0 NODE s0 {7.5e-15*cscale}
C1 NODE s1 {15e-15*cscale}
C2 NODE s2 {30e-15*cscale}
C3 NODE s3 {60e-15*cscale}

* switches scaled with their capacitors, on-resistance times C about 6 ps
Ns0 s0 B0 VSS VSS nmos_lvt l=20n nfin=10
Ns1 s1 B1 VSS VSS nmos_lvt l=20n nfin=20
Ns2 s2 B2 VSS VSS nmos_lvt l=20n nfin=40
Ns3 s3 B3 VSS VSS nmos_lvt l=20n nfin=80

Cw_s0 s0 VSS {cwire}
Cw_s1 s1 VSS {cwire}
Cw_s2 s2 VSS {cwire}
Cw_s3 s3 VSS {cwire}
.ends cap_bank
