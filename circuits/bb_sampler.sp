* bang-bang phase sampler: matched input inverters, StrongARM arbiter clocked by the first edge, NAND SR latch
.subckt bb_sampler CK D EN OFS0 OFS1 OFS2 OFS3 Q VDD VSS
Nmci1 ck1 CK VSS VSS nmos_slvt l=20n nfin=3       $ input inverters, low-Vt NMOS puts the trip point inside the VDDR swing
Nmcp1 ck1 CK VDD VDD pmos_rvt l=20n nfin=1
Nmdi1 d1 D VSS VSS nmos_slvt l=20n nfin=3         $ same on D
Nmdp1 d1 D VDD VDD pmos_rvt l=20n nfin=1
Nmci2 ckin ck1 VSS VSS nmos_rvt l=20n nfin=3      $ second inverters, sharp full-swing edges into the input pair
Nmcp2 ckin ck1 VDD VDD pmos_rvt l=20n nfin=3
Nmdi2 din d1 VSS VSS nmos_rvt l=20n nfin=3
Nmdp2 din d1 VDD VDD pmos_rvt l=20n nfin=3
Nmkp1 clk ck1 VDD VDD pmos_rvt l=20n nfin=2       $ latch clock is CK or D, whichever rises first, and
Nmkp2 clk d1 VDD VDD pmos_rvt l=20n nfin=2        $ loads ck1 and d1 alike through the parallel PMOS
Nmkn1 clk ck1 kx VSS nmos_rvt l=20n nfin=1        $ two minimum stacks in swapped order, so that neither
Nmkn2 kx d1 VSS VSS nmos_rvt l=20n nfin=1         $ input sits only at the top, next to clk
Nmkn3 clk d1 ky VSS nmos_rvt l=20n nfin=1
Nmkn4 ky ck1 VSS VSS nmos_rvt l=20n nfin=1
Nmtail tl clk VSS VSS nmos_rvt l=20n nfin=4       $ tail
Nmip fp din tl VSS nmos_rvt l=20n nfin=4          $ input pair, D against CK
Nmin fn ckin tl VSS nmos_rvt l=20n nfin=4
Nmxp op on fp VSS nmos_rvt l=20n nfin=2           $ regenerating pair
Nmxn on op fn VSS nmos_rvt l=20n nfin=2
Nmyp op on VDD VDD pmos_rvt l=20n nfin=2
Nmyn on op VDD VDD pmos_rvt l=20n nfin=2
Nmrp op clk VDD VDD pmos_rvt l=20n nfin=1        $ precharge while CK and D are both low
Nmrn on clk VDD VDD pmos_rvt l=20n nfin=1
Nmsp1 Q op VDD VDD pmos_rvt l=20n nfin=1          $ SR latch, op low sets Q
Nmsp2 Q qb VDD VDD pmos_rvt l=20n nfin=1
Nmsn1 Q op sq VSS nmos_rvt l=20n nfin=2
Nmsn2 sq qb VSS VSS nmos_rvt l=20n nfin=2
Nmrp1 qb on VDD VDD pmos_rvt l=20n nfin=1         $ on low resets Q
Nmrp2 qb Q VDD VDD pmos_rvt l=20n nfin=1
Nmrn1 qb on sr VSS nmos_rvt l=20n nfin=2
Nmrn2 sr Q VSS VSS nmos_rvt l=20n nfin=2
Cw_ck1 ck1 VSS {cwire}
Cw_d1 d1 VSS {cwire}
Cw_ckin ckin VSS {cwire}
Cw_din din VSS {cwire}
Cw_clk clk VSS {cwire}
Cw_kx kx VSS {cwire}
Cw_ky ky VSS {cwire}
Cw_tl tl VSS {cwire}
Cw_fp fp VSS {cwire}
Cw_fn fn VSS {cwire}
Cw_op op VSS {cwire}
Cw_on on VSS {cwire}
Cw_qb qb VSS {cwire}
Cw_sq sq VSS {cwire}
Cw_sr sr VSS {cwire}
.ends bb_sampler
