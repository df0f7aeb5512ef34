* Phase-frequency detector: two set-on-edge flops with a delayed common reset
.subckt pfd REF FB EN UP UPB DN DNB VDD VSS

* up flop, set on the rising edge of REF
NmUckp UX1 REF VDD VDD pmos_rvt l=20n nfin=1
NmUrp UX R UX1 VDD pmos_rvt l=20n nfin=1  $ stops a fight with NmUrn when REF is already low at reset
NmUrn UX R VSS VSS nmos_rvt l=20n nfin=1
NmUrbp UY RB VDD VDD pmos_rvt l=20n nfin=2
NmUxn UY UX UY1 VSS nmos_rvt l=20n nfin=2
NmUckn UY1 REF VSS VSS nmos_rvt l=20n nfin=2
NmUap UA UY VDD VDD pmos_rvt l=20n nfin=2
NmUan UA UY VSS VSS nmos_rvt l=20n nfin=2
NmUkp UY UA VDD VDD pmos_rvt l=40n nfin=1  $ keeper, loses to the stacks
NmUkn UY UA VSS VSS nmos_rvt l=40n nfin=1

* up outputs, a pass gate matching the inverter on the other rail
NmUtn UT VDD UY VSS nmos_rvt l=20n nfin=1
NmUtp UT VSS UY VDD pmos_rvt l=20n nfin=1
NmUop UP UT VDD VDD pmos_rvt l=20n nfin=4
NmUon UP UT VSS VSS nmos_rvt l=20n nfin=4
NmUobp UPB UA VDD VDD pmos_rvt l=20n nfin=4
NmUobn UPB UA VSS VSS nmos_rvt l=20n nfin=4

* down flop, set on the rising edge of FB
NmDckp DX1 FB VDD VDD pmos_rvt l=20n nfin=1
NmDrp DX R DX1 VDD pmos_rvt l=20n nfin=1  $ stops a fight with NmDrn when FB is already low at reset
NmDrn DX R VSS VSS nmos_rvt l=20n nfin=1
NmDrbp DY RB VDD VDD pmos_rvt l=20n nfin=2
NmDxn DY DX DY1 VSS nmos_rvt l=20n nfin=2
NmDckn DY1 FB VSS VSS nmos_rvt l=20n nfin=2
NmDap DA DY VDD VDD pmos_rvt l=20n nfin=2
NmDan DA DY VSS VSS nmos_rvt l=20n nfin=2
NmDkp DY DA VDD VDD pmos_rvt l=40n nfin=1  $ keeper, loses to the stacks
NmDkn DY DA VSS VSS nmos_rvt l=40n nfin=1

* down outputs, a pass gate matching the inverter on the other rail
NmDtn DT VDD DY VSS nmos_rvt l=20n nfin=1
NmDtp DT VSS DY VDD pmos_rvt l=20n nfin=1
NmDop DN DT VDD VDD pmos_rvt l=20n nfin=4
NmDon DN DT VSS VSS nmos_rvt l=20n nfin=4
NmDobp DNB DA VDD VDD pmos_rvt l=20n nfin=4
NmDobn DNB DA VSS VSS nmos_rvt l=20n nfin=4

* reset, also held while EN is low
Nmrsp1 RB0 UA VDD VDD pmos_rvt l=20n nfin=1
Nmrsp2 RB0 DA VDD VDD pmos_rvt l=20n nfin=1
Nmrsn1 RB0 UA RS1 VSS nmos_rvt l=20n nfin=1
Nmrsn2 RS1 DA VSS VSS nmos_rvt l=20n nfin=1
Nmrip R RB0 VDD VDD pmos_rvt l=20n nfin=1
Nmrep R EN VDD VDD pmos_rvt l=20n nfin=1  $ holds both flops reset while EN is low
Nmrin R RB0 RS2 VSS nmos_rvt l=20n nfin=1  $ one fin on R, so the reset pulse stays as it was; only the release is slower
Nmren RS2 EN VSS VSS nmos_rvt l=20n nfin=1
Nmrbp RB R VDD VDD pmos_rvt l=20n nfin=1
Nmrbn RB R VSS VSS nmos_rvt l=20n nfin=1

Cw_UX1 UX1 VSS {cwire}
Cw_UX UX VSS {cwire}
Cw_UY UY VSS {cwire}
Cw_UY1 UY1 VSS {cwire}
Cw_UA UA VSS {cwire}
Cw_UT UT VSS {cwire}
Cw_DX1 DX1 VSS {cwire}
Cw_DX DX VSS {cwire}
Cw_DY DY VSS {cwire}
Cw_DY1 DY1 VSS {cwire}
Cw_DA DA VSS {cwire}
Cw_DT DT VSS {cwire}
Cw_RB0 RB0 VSS {cwire}
Cw_RS1 RS1 VSS {cwire}
Cw_RS2 RS2 VSS {cwire}
Cw_R R VSS {cwire}
Cw_RB RB VSS {cwire}
.ends pfd
