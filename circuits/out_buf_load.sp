* out_buf drawn without fingers, for the dummy buffers that load ring nodes alike
.subckt out_buf_load IN_P IN_N OUT VDD VSS
* Every group of out_buf's fingers is one device here, so the input load and its
* motion are out_buf's own. A dummy's draws move no output that is measured.

Ccp IN_P xp {0.6e-15*cscale}
Ccn IN_N xn {0.6e-15*cscale}
Rfp xp a {250e3*rscale}
Rfn xn b {250e3*rscale}

Nn1a a xp VSS VSS nmos_slvt l=20n nfin=3
Np1a a xp VDD VDD pmos_slvt l=20n nfin=3
Nn1b b xn VSS VSS nmos_slvt l=20n nfin=3
Np1b b xn VDD VDD pmos_slvt l=20n nfin=3
Nn2a ya a VSS VSS nmos_slvt l=20n nfin=3
Np2a ya a VDD VDD pmos_slvt l=20n nfin=3
Nn2b yb b VSS VSS nmos_slvt l=20n nfin=3
Np2b yb b VDD VDD pmos_slvt l=20n nfin=3
Nxn1 ya yb VSS VSS nmos_slvt l=20n nfin=1
Nxp1 ya yb VDD VDD pmos_slvt l=20n nfin=1
Nxn2 yb ya VSS VSS nmos_slvt l=20n nfin=1
Nxp2 yb ya VDD VDD pmos_slvt l=20n nfin=1
Nno OUT yb VSS VSS nmos_slvt l=20n nfin=16
Npo OUT yb VDD VDD pmos_slvt l=20n nfin=18

Cw_xp xp VSS {cwire}
Cw_xn xn VSS {cwire}
Cw_a a VSS {cwire}
Cw_b b VSS {cwire}
Cw_ya ya VSS {cwire}
Cw_yb yb VSS {cwire}
.ends out_buf_load
