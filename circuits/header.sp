* ring supply header
.subckt header VCTRL VDDR VDD
Nmp1 VDDR VCTRL VDD VDD pmos_lvt l=20n nfin=160   $ tuning leg, about 1.5:1 in frequency over VCTRL 0.1 to 0.5 V
Nmp2 VDDR VDDR VDD VDD pmos_slvt l=20n nfin=280  $ diode leg, sets each band's slow end and keeps VDDR near 0.4 V with VCTRL high
Cdec VDDR VDD {500e-15*cscale}                  $ holds VDDR over a cycle, returned to VDD because the cell has no VSS
.ends header
