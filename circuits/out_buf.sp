* ring pair to full-swing clock: two swapped PMOS-input comparators, a latch-coupled pair of inverters, then the 20 fF driver
.subckt out_buf IN_P IN_N OUT VDD VSS
Nmt tail VSS VDD VDD pmos_rvt l=20n nfin=12       $ shared tail, always on, about 65 uA at tt
Nma1 da IN_P tail VDD pmos_lvt l=20n nfin=3       $ comparator A, diode side
Nma2 xa IN_N tail VDD pmos_lvt l=20n nfin=3       $ comparator A, output side
Nmal1 da da VSS VSS nmos_rvt l=20n nfin=3         $ mirror A
Nmal2 xa da VSS VSS nmos_rvt l=20n nfin=3
Nmb1 db IN_N tail VDD pmos_lvt l=20n nfin=3       $ comparator B, inputs swapped so both inputs see one diode and one output gate
Nmb2 xb IN_P tail VDD pmos_lvt l=20n nfin=3
Nmbl1 db db VSS VSS nmos_rvt l=20n nfin=3
Nmbl2 xb db VSS VSS nmos_rvt l=20n nfin=3
Nmna ya xa VSS VSS nmos_rvt l=20n nfin=4          $ inverter pair on xa, xb
Nmpa ya xa VDD VDD pmos_rvt l=20n nfin=4
Nmnb yb xb VSS VSS nmos_rvt l=20n nfin=4
Nmpb yb xb VDD VDD pmos_rvt l=20n nfin=4
Nmnc ya yb VSS VSS nmos_rvt l=20n nfin=1          $ weak cross-coupled pair
Nmpc ya yb VDD VDD pmos_rvt l=20n nfin=1          $ makes ya, yb switch together at the crossing of xa and xb,
Nmnd yb ya VSS VSS nmos_rvt l=20n nfin=1          $ which is free of the mirror's slow edge
Nmpd yb ya VDD VDD pmos_rvt l=20n nfin=1
Nmno OUT ya VSS VSS nmos_rvt l=20n nfin=16        $ 20 fF driver, fanout about 4
Nmpo OUT ya VDD VDD pmos_rvt l=20n nfin=18        $ a little stronger than the NMOS to centre the duty cycle between ss and ff
Cw_tail tail VSS {cwire}
Cw_da da VSS {cwire}
Cw_xa xa VSS {cwire}
Cw_db db VSS {cwire}
Cw_xb xb VSS {cwire}
Cw_ya ya VSS {cwire}
Cw_yb yb VSS {cwire}
.ends out_buf
