* ring pair to full-swing clock: an AC-coupled inverter on each rail, a latch-coupled pair, the 20 fF driver
.subckt out_buf IN_P IN_N OUT VDD VSS
* coupling and self-bias
* Rf holds each inverter's input at its own trip point, so a threshold draw moves the edge
* much less than in a DC-coupled gate, and the trip follows the rail's mean at every corner.
* Rf is kept low so that the bias settles within about 0.5 ns of a start from rest. At
* 350 kohm the CLK period still moved by 0.27 % after 0.8 ns at ss_125c, while a lower Rf
* makes the edge lean more on the rail's slope (S2 and S4 differ, 1.4 ps of strobe at tt_25c).
Ccp IN_P xp {0.6e-15*cscale}                     $ passes 0.67 of the rail's swing, ring frequency within 0.1 % of the comparator buffer's
Ccn IN_N xn {0.6e-15*cscale}
Rfp xp a {250e3*rscale}
Rfn xn b {250e3*rscale}

* self-biased inverters
* The first stage, the second stage and the driver are drawn as fingers, each its own
* device, because they set the buffer's share of the strobe's mismatch.
Nn1a1 a xp VSS VSS nmos_slvt l=20n nfin=1        $ 3 fins in three fingers, slvt for overdrive at mid-rail
Nn1a2 a xp VSS VSS nmos_slvt l=20n nfin=1
Nn1a3 a xp VSS VSS nmos_slvt l=20n nfin=1
Np1a1 a xp VDD VDD pmos_slvt l=20n nfin=1        $ as the NMOS, trip near VDD/2
Np1a2 a xp VDD VDD pmos_slvt l=20n nfin=1
Np1a3 a xp VDD VDD pmos_slvt l=20n nfin=1
Nn1b1 b xn VSS VSS nmos_slvt l=20n nfin=1
Nn1b2 b xn VSS VSS nmos_slvt l=20n nfin=1
Nn1b3 b xn VSS VSS nmos_slvt l=20n nfin=1
Np1b1 b xn VDD VDD pmos_slvt l=20n nfin=1
Np1b2 b xn VDD VDD pmos_slvt l=20n nfin=1
Np1b3 b xn VDD VDD pmos_slvt l=20n nfin=1

* latch-coupled pair
Nn2a1 ya a VSS VSS nmos_slvt l=20n nfin=1        $ 3 fins in three fingers, small load on the first stage
Nn2a2 ya a VSS VSS nmos_slvt l=20n nfin=1
Nn2a3 ya a VSS VSS nmos_slvt l=20n nfin=1
Np2a1 ya a VDD VDD pmos_slvt l=20n nfin=1
Np2a2 ya a VDD VDD pmos_slvt l=20n nfin=1
Np2a3 ya a VDD VDD pmos_slvt l=20n nfin=1
Nn2b1 yb b VSS VSS nmos_slvt l=20n nfin=1
Nn2b2 yb b VSS VSS nmos_slvt l=20n nfin=1
Nn2b3 yb b VSS VSS nmos_slvt l=20n nfin=1
Np2b1 yb b VDD VDD pmos_slvt l=20n nfin=1
Np2b2 yb b VDD VDD pmos_slvt l=20n nfin=1
Np2b3 yb b VDD VDD pmos_slvt l=20n nfin=1

* weak cross-coupled pair
* It makes ya and yb switch together, and it holds them when the clock stops and both
* first-stage outputs settle at their trip points.
Nxn1 ya yb VSS VSS nmos_slvt l=20n nfin=1        $ 1 fin, a stronger pair adds its own draws to the edge
Nxp1 ya yb VDD VDD pmos_slvt l=20n nfin=1
Nxn2 yb ya VSS VSS nmos_slvt l=20n nfin=1
Nxp2 yb ya VDD VDD pmos_slvt l=20n nfin=1

* driver
Nno1 OUT yb VSS VSS nmos_slvt l=20n nfin=8       $ 16 fins in two fingers, 20 fF at fanout about 6
Nno2 OUT yb VSS VSS nmos_slvt l=20n nfin=8
Npo1 OUT yb VDD VDD pmos_slvt l=20n nfin=6       $ 18 fins in three fingers, the rising edge carries the strobe
Npo2 OUT yb VDD VDD pmos_slvt l=20n nfin=6
Npo3 OUT yb VDD VDD pmos_slvt l=20n nfin=6

Cw_xp xp VSS {cwire}
Cw_xn xn VSS {cwire}
Cw_a a VSS {cwire}
Cw_b b VSS {cwire}
Cw_ya ya VSS {cwire}
Cw_yb yb VSS {cwire}
.ends out_buf
