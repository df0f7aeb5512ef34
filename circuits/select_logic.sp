* SEL window decode, tapered mux drivers, WIN and FB gate
.subckt select_logic CK JS0 JS1 JS2 JS3 JS4 JS5 JS6 JS7 START INJ_EN SEL SELB WIN FB VDD VSS

* ring clock to full swing
* The input NMOS is LVT and the PMOS RVT, which puts the trip point near 0.25 V for a VDDR-swing clock.
Nmp1 ckb CK VDD VDD pmos_rvt l=20n nfin=2  $ about 1 % of the ring node
Nmn1 ckb CK VSS VSS nmos_lvt l=20n nfin=4  $ trip point pulled low
Nmp2 ckf ckb VDD VDD pmos_rvt l=20n nfin=2
Nmn2 ckf ckb VSS VSS nmos_rvt l=20n nfin=2

* state 0..0, the cycle before the window, in every mode
* The divider's state bits settle about 70 ps after its clock, too late for a decode of the
* window state itself at 4.2 GHz, so we decode the state before and register it on CK.
Nmp3 nz1_p1 JS0 VDD VDD pmos_rvt l=20n nfin=2  $ three-high stack, a whole cycle to settle
Nmp4 nz1_p2 JS4 nz1_p1 VDD pmos_rvt l=20n nfin=2
Nmp5 nz1 JS5 nz1_p2 VDD pmos_rvt l=20n nfin=2
Nmn3 nz1 JS0 VSS VSS nmos_rvt l=20n nfin=1
Nmn4 nz1 JS4 VSS VSS nmos_rvt l=20n nfin=1
Nmn5 nz1 JS5 VSS VSS nmos_rvt l=20n nfin=1
Nmp6 nz2_p1 JS6 VDD VDD pmos_rvt l=20n nfin=2
Nmp7 nz2 JS7 nz2_p1 VDD pmos_rvt l=20n nfin=2
Nmn6 nz2 JS6 VSS VSS nmos_rvt l=20n nfin=1
Nmn7 nz2 JS7 VSS VSS nmos_rvt l=20n nfin=1

* zwb = NOT(START + state 0), zsb = NOT(state 0 and INJ_EN)
* INJ_EN enters here, ahead of the flip-flop, so a change only takes effect at a whole window.
Nmp8 zw_pu START VDD VDD pmos_rvt l=20n nfin=2  $ two-high stack
Nmp9 zwb nz1 zw_pu VDD pmos_rvt l=20n nfin=2
Nmp10 zwb nz2 zw_pu VDD pmos_rvt l=20n nfin=2
Nmn8 zwb START VSS VSS nmos_rvt l=20n nfin=1
Nmn9 zwb nz1 zw_nd VSS nmos_rvt l=20n nfin=1
Nmn10 zw_nd nz2 VSS VSS nmos_rvt l=20n nfin=1
Nmp11 zsb nz1 VDD VDD pmos_rvt l=20n nfin=1
Nmp12 zsb nz2 VDD VDD pmos_rvt l=20n nfin=1
Nmp13 zsb INJ_EN VDD VDD pmos_rvt l=20n nfin=1
Nmn11 zsb nz1 zs_n1 VSS nmos_rvt l=20n nfin=2  $ three-high stack
Nmn12 zs_n1 nz2 zs_n2 VSS nmos_rvt l=20n nfin=2
Nmn13 zs_n2 INJ_EN VSS VSS nmos_rvt l=20n nfin=2

* window flip-flops on the CK rise one period before the replaced edge
* qw and qs are high for one ring cycle, from that rise to the replaced edge.
Nmn14 mwb ckb zwb VSS nmos_rvt l=20n nfin=1  $ master, open while CK is low
Nmp14 mwb ckf zwb VDD pmos_rvt l=20n nfin=1
Nmp15 mw mwb VDD VDD pmos_rvt l=20n nfin=1
Nmn15 mw mwb VSS VSS nmos_rvt l=20n nfin=1
Nmp16 mw_cp mw VDD VDD pmos_rvt l=20n nfin=1  $ keeper, minimum size
Nmp17 mwb ckb mw_cp VDD pmos_rvt l=20n nfin=1
Nmn16 mw_cn mw VSS VSS nmos_rvt l=20n nfin=1
Nmn17 mwb ckf mw_cn VSS nmos_rvt l=20n nfin=1
Nmn18 qw ckf mw VSS nmos_rvt l=20n nfin=1  $ slave, open while CK is high
Nmp18 qw ckb mw VDD pmos_rvt l=20n nfin=1
Nmp19 qwb qw VDD VDD pmos_rvt l=20n nfin=1
Nmn19 qwb qw VSS VSS nmos_rvt l=20n nfin=1
Nmp20 qw_cp qwb VDD VDD pmos_rvt l=20n nfin=1  $ keeper, minimum size
Nmp21 qw ckf qw_cp VDD pmos_rvt l=20n nfin=1
Nmn20 qw_cn qwb VSS VSS nmos_rvt l=20n nfin=1
Nmn21 qw ckb qw_cn VSS nmos_rvt l=20n nfin=1
Nmn22 msb ckb zsb VSS nmos_rvt l=20n nfin=1  $ as above for SEL
Nmp22 msb ckf zsb VDD pmos_rvt l=20n nfin=1
Nmp23 ms msb VDD VDD pmos_rvt l=20n nfin=1
Nmn23 ms msb VSS VSS nmos_rvt l=20n nfin=1
Nmp24 ms_cp ms VDD VDD pmos_rvt l=20n nfin=1
Nmp25 msb ckb ms_cp VDD pmos_rvt l=20n nfin=1
Nmn24 ms_cn ms VSS VSS nmos_rvt l=20n nfin=1
Nmn25 msb ckf ms_cn VSS nmos_rvt l=20n nfin=1
Nmn26 qs ckf ms VSS nmos_rvt l=20n nfin=1
Nmp26 qs ckb ms VDD pmos_rvt l=20n nfin=1
Nmp27 qsb qs VDD VDD pmos_rvt l=20n nfin=1
Nmn27 qsb qs VSS VSS nmos_rvt l=20n nfin=1
Nmp28 qs_cp qsb VDD VDD pmos_rvt l=20n nfin=1
Nmp29 qs ckf qs_cp VDD pmos_rvt l=20n nfin=1
Nmn28 qs_cn qsb VSS VSS nmos_rvt l=20n nfin=1
Nmn29 qs ckb qs_cn VSS nmos_rvt l=20n nfin=1
Nmp30 startb START VDD VDD pmos_rvt l=20n nfin=1
Nmn30 startb START VSS VSS nmos_rvt l=20n nfin=1

* SEL and SELB drivers, tapered onto 310 fins each
* The window is CK's low half, delayed by the chain. Both its edges come from CK, and the
* close is slowed on purpose (weak pull-ups on sa and SELB) so that it lies well after the
* replaced edge while the opening stays early.
* The opening waits for stage 1's own fall. SEL and SELB hand S1P's pull-down from the ring
* path to the reference path, and with SELB first the handoff stalls S1P for a few ps. At its
* mid level that stall crosses the divider's trip point twice, so sa's fall is slowed and SELB
* falls with SEL.
* The close hands S1P's pull-up back the same way, and SELB rising first leaves both mux
* pull-ups off, so S1P stalls mid-level. SEL's fall has sc's rise in front of it, so we give sc
* a strong pull-up and SELB a weak one. sb, sc, SEL and SELB are all LVT so the two paths track
* over corners.
Nmp31 sa ckb VDD VDD pmos_rvt l=40n nfin=1  $ 40 nm, 1 fin: the close waits until a slow band's injected edge has settled
Nmp32 sa qs VDD VDD pmos_rvt l=20n nfin=1
Nmp61 sa newp VDD VDD pmos_rvt l=20n nfin=1
Nmn31 sa ckb sa_n VSS nmos_lvt l=20n nfin=8  $ late input on top, three-high stack
Nmn32 sa_n qs sa_n2 VSS nmos_lvt l=20n nfin=2  $ 2 fins, not 8: opens SEL 11 to 18 ps later, after S1P's fall
Nmn61 sa_n2 newp VSS VSS nmos_lvt l=20n nfin=2  $ as Nmn32
Nmp33 sb sa VDD VDD pmos_lvt l=20n nfin=10
Nmp34 sb startb VDD VDD pmos_rvt l=20n nfin=2  $ START holds SEL high, static
Nmn33 sb sa sb_n VSS nmos_lvt l=20n nfin=12
Nmn34 sb_n startb VSS VSS nmos_lvt l=20n nfin=12
Nmp35 SELB sb VDD VDD pmos_lvt l=20n nfin=14  $ SELB driver, 310 fins of mux gates; weak, so SELB rises with SEL's fall
Nmn35 SELB sb VSS VSS nmos_lvt l=20n nfin=11  $ narrow, so SELB falls with SEL's rise and not ahead of it
Nmp36 sc sb VDD VDD pmos_lvt l=20n nfin=14  $ strong, sc's rise is the stage that SELB's rise does not have
Nmn36 sc sb VSS VSS nmos_lvt l=20n nfin=8
Nmp37 SEL sc VDD VDD pmos_lvt l=20n nfin=40  $ SEL driver, as SELB
Nmn37 SEL sc VSS VSS nmos_lvt l=20n nfin=24  $ as Nmp36

* the state one cycle earlier, so that a state 0..0 held by the divider's reset opens one
* window only; START clears it (qpb high) so that the replica passes every edge
Nmn49 mpb ckb qwb VSS nmos_rvt l=20n nfin=1  $ master, open while CK is low
Nmp49 mpb ckf qwb VDD pmos_rvt l=20n nfin=1
Nmp50 mp mpb VDD VDD pmos_rvt l=20n nfin=1
Nmn50 mp mpb VSS VSS nmos_rvt l=20n nfin=1
Nmp51 mp_cp mp VDD VDD pmos_rvt l=20n nfin=1  $ keeper, minimum size
Nmp52 mpb ckb mp_cp VDD pmos_rvt l=20n nfin=1
Nmn51 mp_cn mp VSS VSS nmos_rvt l=20n nfin=1
Nmn52 mpb ckf mp_cn VSS nmos_rvt l=20n nfin=1
Nmn53 qpb ckf mpb VSS nmos_rvt l=20n nfin=1  $ slave, open while CK is high
Nmp53 qpb ckb mpb VDD pmos_rvt l=20n nfin=1
Nmp54 qp qpb VDD VDD pmos_rvt l=20n nfin=1
Nmn54 qp qpb VSS VSS nmos_rvt l=20n nfin=1
Nmp55 qp_cp qp VDD VDD pmos_rvt l=20n nfin=1  $ keeper, minimum size
Nmp56 qpb ckf qp_cp VDD pmos_rvt l=20n nfin=1
Nmn55 qp_cn qp VSS VSS nmos_rvt l=20n nfin=1
Nmn56 qpb ckb qp_cn VSS nmos_rvt l=20n nfin=1
Nmp57 newp qp VDD VDD pmos_rvt l=20n nfin=1  $ new = NAND(qp, startb), high unless the state was 0..0 a cycle ago
Nmp58 newp startb VDD VDD pmos_rvt l=20n nfin=1
Nmn57 newp qp new_n VSS nmos_rvt l=20n nfin=2
Nmn58 new_n startb VSS VSS nmos_rvt l=20n nfin=2
Nmp59 fbe_b qw VDD VDD pmos_rvt l=20n nfin=1  $ FB enable, low in the window cycle
Nmp60 fbe_b newp VDD VDD pmos_rvt l=20n nfin=1
Nmn59 fbe_b qw fbe_n VSS nmos_rvt l=20n nfin=2
Nmn60 fbe_n newp VSS VSS nmos_rvt l=20n nfin=2

* FB latch, transparent while CK is low, holds the enable through the replaced edge's high half
Nmn38 l1b ckb fbe_b VSS nmos_rvt l=20n nfin=1
Nmp38 l1b ckf fbe_b VDD pmos_rvt l=20n nfin=1
Nmp39 l1 l1b VDD VDD pmos_rvt l=20n nfin=1
Nmn39 l1 l1b VSS VSS nmos_rvt l=20n nfin=1
Nmp40 l1_cp l1 VDD VDD pmos_rvt l=20n nfin=1  $ keeper, minimum size
Nmp41 l1b ckb l1_cp VDD pmos_rvt l=20n nfin=1
Nmn40 l1_cn l1 VSS VSS nmos_rvt l=20n nfin=1
Nmn41 l1b ckf l1_cn VSS nmos_rvt l=20n nfin=1

* FB = CK and l1, two stages from the CK pin
Nmp42 fb_pu ckb VDD VDD pmos_rvt l=20n nfin=3  $ two-high stack into the trim input
Nmp43 FB l1b fb_pu VDD pmos_rvt l=20n nfin=3
Nmn42 FB ckb VSS VSS nmos_rvt l=20n nfin=1
Nmn43 FB l1b VSS VSS nmos_rvt l=20n nfin=1

* WIN, the window without INJ_EN, five stages from CK like SEL
Nmp44 wa ckb VDD VDD pmos_rvt l=20n nfin=1
Nmp45 wa qw VDD VDD pmos_rvt l=20n nfin=1
Nmp62 wa newp VDD VDD pmos_rvt l=20n nfin=1
Nmn44 wa ckb wa_n VSS nmos_rvt l=20n nfin=3
Nmn45 wa_n qw wa_n2 VSS nmos_rvt l=20n nfin=3
Nmn62 wa_n2 newp VSS VSS nmos_rvt l=20n nfin=3
Nmp46 wb wa VDD VDD pmos_rvt l=20n nfin=1
Nmn46 wb wa VSS VSS nmos_rvt l=20n nfin=1
Nmp47 wc wb VDD VDD pmos_rvt l=20n nfin=1
Nmn47 wc wb VSS VSS nmos_rvt l=20n nfin=1
Nmp48 WIN wc VDD VDD pmos_rvt l=20n nfin=2
Nmn48 WIN wc VSS VSS nmos_rvt l=20n nfin=1

* wire loads
Cw_ckb ckb VSS {cwire}
Cw_ckf ckf VSS {cwire}
Cw_nz1_p1 nz1_p1 VSS {cwire}
Cw_nz1_p2 nz1_p2 VSS {cwire}
Cw_nz1 nz1 VSS {cwire}
Cw_nz2_p1 nz2_p1 VSS {cwire}
Cw_nz2 nz2 VSS {cwire}
Cw_zw_pu zw_pu VSS {cwire}
Cw_zwb zwb VSS {cwire}
Cw_zw_nd zw_nd VSS {cwire}
Cw_zsb zsb VSS {cwire}
Cw_zs_n1 zs_n1 VSS {cwire}
Cw_zs_n2 zs_n2 VSS {cwire}
Cw_mwb mwb VSS {cwire}
Cw_mw mw VSS {cwire}
Cw_mw_cp mw_cp VSS {cwire}
Cw_mw_cn mw_cn VSS {cwire}
Cw_qw qw VSS {cwire}
Cw_qwb qwb VSS {cwire}
Cw_qw_cp qw_cp VSS {cwire}
Cw_qw_cn qw_cn VSS {cwire}
Cw_msb msb VSS {cwire}
Cw_ms ms VSS {cwire}
Cw_ms_cp ms_cp VSS {cwire}
Cw_ms_cn ms_cn VSS {cwire}
Cw_qs qs VSS {cwire}
Cw_qsb qsb VSS {cwire}
Cw_qs_cp qs_cp VSS {cwire}
Cw_qs_cn qs_cn VSS {cwire}
Cw_startb startb VSS {cwire}
Cw_sa sa VSS {cwire}
Cw_sa_n sa_n VSS {cwire}
Cw_sb sb VSS {cwire}
Cw_sb_n sb_n VSS {cwire}
Cw_sc sc VSS {cwire}
Cw_l1b l1b VSS {cwire}
Cw_l1 l1 VSS {cwire}
Cw_l1_cp l1_cp VSS {cwire}
Cw_l1_cn l1_cn VSS {cwire}
Cw_fb_pu fb_pu VSS {cwire}
Cw_mpb mpb VSS {cwire}
Cw_mp mp VSS {cwire}
Cw_mp_cp mp_cp VSS {cwire}
Cw_mp_cn mp_cn VSS {cwire}
Cw_qpb qpb VSS {cwire}
Cw_qp qp VSS {cwire}
Cw_qp_cp qp_cp VSS {cwire}
Cw_qp_cn qp_cn VSS {cwire}
Cw_newp newp VSS {cwire}
Cw_new_n new_n VSS {cwire}
Cw_fbe_b fbe_b VSS {cwire}
Cw_fbe_n fbe_n VSS {cwire}
Cw_sa_n2 sa_n2 VSS {cwire}
Cw_wa_n2 wa_n2 VSS {cwire}
Cw_wa wa VSS {cwire}
Cw_wa_n wa_n VSS {cwire}
Cw_wb wb VSS {cwire}
Cw_wc wc VSS {cwire}
.ends select_logic
