* SEL window decode, latches and FB gate for the injection mux
.subckt select_logic CK JS0 JS1 JS2 JS3 JS4 JS5 JS6 JS7 START INJ_EN SEL SELB WIN FB VDD VSS

* ring clock to full swing
* The input NMOS is LVT and the PMOS RVT, which puts the trip point near 0.25 V for a VDDR-swing clock.
Nmp1 ckb CK VDD VDD pmos_rvt l=20n nfin=1  $ small load on the ring node
Nmn1 ckb CK VSS VSS nmos_lvt l=20n nfin=2  $ trip point pulled low
Nmp2 ckf ckb VDD VDD pmos_rvt l=20n nfin=2
Nmn2 ckf ckb VSS VSS nmos_rvt l=20n nfin=1

* decb = NOT(START + JS0 and not JS1), low in state 10..0 in every mode
Nmp3 js1b JS1 VDD VDD pmos_rvt l=20n nfin=1
Nmn3 js1b JS1 VSS VSS nmos_rvt l=20n nfin=1
Nmp4 dec_pu START VDD VDD pmos_rvt l=20n nfin=2  $ two-high stack
Nmp5 decb JS0 dec_pu VDD pmos_rvt l=20n nfin=2
Nmp6 decb js1b dec_pu VDD pmos_rvt l=20n nfin=2
Nmn4 decb START VSS VSS nmos_rvt l=20n nfin=1
Nmn5 decb JS0 dec_nd VSS nmos_rvt l=20n nfin=1
Nmn6 dec_nd js1b VSS VSS nmos_rvt l=20n nfin=1

* first latch, transparent while CK is low, opens the window
Nmn7 lat1b ckb decb VSS nmos_rvt l=20n nfin=1
Nmp7 lat1b ckf decb VDD pmos_rvt l=20n nfin=1
Nmp8 lat1 lat1b VDD VDD pmos_lvt l=20n nfin=3  $ drives the SELB gate, sized to keep SELB close behind SEL
Nmn8 lat1 lat1b VSS VSS nmos_lvt l=20n nfin=3
Nmp9 lat1_cp lat1 VDD VDD pmos_rvt l=20n nfin=1  $ keeper, minimum size
Nmp10 lat1b ckb lat1_cp VDD pmos_rvt l=20n nfin=1
Nmn9 lat1_cn lat1 VSS VSS nmos_rvt l=20n nfin=1
Nmn10 lat1b ckf lat1_cn VSS nmos_rvt l=20n nfin=1

* second latch, transparent while CK is high, closes the window a fixed delay after t0
* The close then depends on the CK path alone, and not on the divider's clock-to-output delay.
Nmn11 lat2 ckf lat1 VSS nmos_lvt l=20n nfin=1
Nmp11 lat2 ckb lat1 VDD pmos_lvt l=20n nfin=2  $ passes the closing high edge first
Nmp12 lat2b lat2 VDD VDD pmos_lvt l=20n nfin=3  $ as Nmp8
Nmn12 lat2b lat2 VSS VSS nmos_lvt l=20n nfin=3
Nmp13 lat2_cp lat2b VDD VDD pmos_rvt l=20n nfin=1  $ keeper, minimum size
Nmp14 lat2 ckf lat2_cp VDD pmos_rvt l=20n nfin=1
Nmn13 lat2_cn lat2b VSS VSS nmos_rvt l=20n nfin=1
Nmn14 lat2 ckb lat2_cn VSS nmos_rvt l=20n nfin=1

* SEL = START + lat1 and not lat2, in one gate so the close is three stages from CK
Nmp15 startb START VDD VDD pmos_rvt l=20n nfin=1
Nmn15 startb START VSS VSS nmos_rvt l=20n nfin=1
Nmp16 SEL startb VDD VDD pmos_lvt l=20n nfin=2  $ drives the mux switches, about 1.5 fF
Nmp17 sel_pu lat1b VDD VDD pmos_lvt l=20n nfin=4
Nmp18 SEL lat2 sel_pu VDD pmos_lvt l=20n nfin=4
Nmn16 sel_nd startb VSS VSS nmos_lvt l=20n nfin=3
Nmn17 SEL lat1b sel_nd VSS nmos_lvt l=20n nfin=3
Nmn18 SEL lat2 sel_nd VSS nmos_lvt l=20n nfin=3

* SELB = NOT(START + lat1 and lat2b), the mirror gate, one keeper inverter later on the close
Nmp19 selb_pu START VDD VDD pmos_lvt l=20n nfin=4
Nmp20 SELB lat1 selb_pu VDD pmos_lvt l=20n nfin=4
Nmp21 SELB lat2b selb_pu VDD pmos_lvt l=20n nfin=4
Nmn19 SELB START VSS VSS nmos_lvt l=20n nfin=2
Nmn20 SELB lat1 selb_nd VSS nmos_lvt l=20n nfin=3
Nmn21 selb_nd lat2b VSS VSS nmos_lvt l=20n nfin=3

* FB = CK and lat1, two stages from the CK pin
* FB uses lat1, which stays high until CK falls, so FB is a half-period pulse and not a sliver.
Nmp22 fb_pu ckb VDD VDD pmos_rvt l=20n nfin=3  $ two-high stack into the trim input
Nmp23 FB lat1b fb_pu VDD pmos_rvt l=20n nfin=3
Nmn22 FB ckb VSS VSS nmos_rvt l=20n nfin=1
Nmn23 FB lat1b VSS VSS nmos_rvt l=20n nfin=1

* WIN, the sampler's window
Nmwp1 winb SEL VDD VDD pmos_rvt l=20n nfin=1
Nmwn1 winb SEL VSS VSS nmos_rvt l=20n nfin=1
Nmwp2 WIN winb VDD VDD pmos_rvt l=20n nfin=1
Nmwn2 WIN winb VSS VSS nmos_rvt l=20n nfin=1

* wire loads
Cw_winb winb VSS {cwire}
Cw_ckb ckb VSS {cwire}
Cw_ckf ckf VSS {cwire}
Cw_js1b js1b VSS {cwire}
Cw_dec_pu dec_pu VSS {cwire}
Cw_dec_nd dec_nd VSS {cwire}
Cw_decb decb VSS {cwire}
Cw_lat1 lat1 VSS {cwire}
Cw_lat1b lat1b VSS {cwire}
Cw_lat1_cp lat1_cp VSS {cwire}
Cw_lat1_cn lat1_cn VSS {cwire}
Cw_lat2 lat2 VSS {cwire}
Cw_lat2b lat2b VSS {cwire}
Cw_lat2_cp lat2_cp VSS {cwire}
Cw_lat2_cn lat2_cn VSS {cwire}
Cw_fb_pu fb_pu VSS {cwire}
Cw_startb startb VSS {cwire}
Cw_sel_pu sel_pu VSS {cwire}
Cw_sel_nd sel_nd VSS {cwire}
Cw_selb_pu selb_pu VSS {cwire}
Cw_selb_nd selb_nd VSS {cwire}
.ends select_logic
