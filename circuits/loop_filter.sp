* Loop filter: R1 and C1 in series, C2 in parallel, R1 shorted while INJ_EN is high
.subckt loop_filter VCTRL INJ_EN VDD VSS
.param r1=6k c1=36p c2=2.5p

R1 VCTRL VZ {r1*rscale}
C1 VZ VSS {c1*cscale}
C2 VCTRL VSS {c2*cscale}

* R1 bypass
Nmip INJ_ENB INJ_EN VDD VDD pmos_rvt l=20n nfin=4  $ drives the 256-fin gate within a few ns
Nmin INJ_ENB INJ_EN VSS VSS nmos_rvt l=20n nfin=4
Nmbn VCTRL INJ_EN VZ VSS nmos_lvt l=20n nfin=256  $ 25 to 40 ohm with its pair, well under T/(C1+C2)
Nmbp VCTRL INJ_ENB VZ VDD pmos_lvt l=20n nfin=256  $ takes over as VCTRL rises

Cw_VZ VZ VSS {cwire}
Cw_INJ_ENB INJ_ENB VSS {cwire}
.ends loop_filter
