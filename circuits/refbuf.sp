* Reference buffer: REF in phase and REFB inverted, a pass gate in the short branch to match delay
.subckt refbuf REF_IN REF REFB VDD VSS

* input inverter, the only load on REF_IN
Nmip X REF_IN VDD VDD pmos_rvt l=20n nfin=3
Nmin X REF_IN VSS VSS nmos_rvt l=20n nfin=3

* REF branch: pass gate standing in for an inverter, then the driver
Nmtn XT VDD X VSS nmos_rvt l=20n nfin=2
Nmtp XT VSS X VDD pmos_rvt l=20n nfin=2
Nmrp REF XT VDD VDD pmos_rvt l=20n nfin=4  $ about 16 ps edges into 2 fF at tt
Nmrn REF XT VSS VSS nmos_rvt l=20n nfin=3

* REFB branch
Nmbp XB X VDD VDD pmos_rvt l=20n nfin=3  $ sized against the pass gate for rising skew
Nmbn XB X VSS VSS nmos_rvt l=20n nfin=2
Nmbop REFB XB VDD VDD pmos_rvt l=20n nfin=3  $ one fin less than Nmrp, trims the falling skew
Nmbon REFB XB VSS VSS nmos_rvt l=20n nfin=3

* dummy gate on REFB for the select_logic clock load on REF
Nmdp DUM REFB VDD VDD pmos_rvt l=20n nfin=3
Nmdn DUM REFB VSS VSS nmos_rvt l=20n nfin=3

Cw_X X VSS {cwire}
Cw_XT XT VSS {cwire}
Cw_XB XB VSS {cwire}
Cw_DUM DUM VSS {cwire}
.ends refbuf
