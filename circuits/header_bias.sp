* VCTRL preset for band search
.subckt header_bias TRACK_EN VCTRL VDD VSS
* VMID about 0.33 V (0.327 V at ss_125c, 0.347 V at ff_m40c), inside each band's VCTRL range.
* About 1 kohm with the gate, a 40 ns time constant on the 38.5 pF loop filter,
* so a footer turns the divider off while tracking.
R1 VDD vmid {1.6e3*rscale}
R2 vmid foot {1.1e3*rscale}
Nmf foot track_b VSS VSS nmos_lvt l=20n nfin=16      $ about 100 ohm, counted in R2

* transmission gate, on while TRACK_EN is low
Nmp1 track_b TRACK_EN VDD VDD pmos_rvt l=20n nfin=2  $ drives the footer and the gate below
Nmn1 track_b TRACK_EN VSS VSS nmos_rvt l=20n nfin=2
Nmp2 VCTRL TRACK_EN vmid VDD pmos_lvt l=20n nfin=16  $ a few hundred ohm, small against the divider
Nmn2 VCTRL track_b vmid VSS nmos_lvt l=20n nfin=16

Cw_vmid vmid VSS {cwire}
Cw_foot foot VSS {cwire}
Cw_track_b track_b VSS {cwire}
.ends header_bias
