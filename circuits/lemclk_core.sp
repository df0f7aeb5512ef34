* lemclk core: the whole analog loop, instances and wire loads only
.subckt lemclk_core REF_IN MODE0 MODE1 B0 B1 B2 B3 T0 T1 T2 T3 T4 OFS0 OFS1 OFS2 OFS3 OFS4 ICP0 ICP1
+ START TRACK_EN INJ_EN RSTB
+ CLK_OUT DQS_OUT DIV_OUT JS0 JS1 JS2 JS3 JS4 JS5 JS6 JS7 SAMP_Q VDD VSS

* reference
Xrefbuf REF_IN REF REFB VDD VSS refbuf

* ring with its replica stage, banks and header
Xring REF REFB SEL SELB B0 B1 B2 B3 VCTRL S1P S1N S1R S1R_BUF S2P S2N S3P S3N S4P S4N REF_R VDD VSS ring

* divider and select window
Xdivider S1P MODE0 MODE1 RSTB JS0 JS1 JS2 JS3 JS4 JS5 JS6 JS7 DIV_OUT VDD VSS divider
Xselect S4N JS0 JS1 JS2 JS3 JS4 JS5 JS6 JS7 START INJ_EN SEL SELB WIN FB VDD VSS select_logic

* FB path and its replica on the reference side
Xtrim FB FBT T0 T1 T2 T3 T4 VDD VSS trim_delay
Xselect_replica REF_R VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD SEL_REPLICA SELB_REPLICA WIN_REPLICA REF_GATED VDD VSS select_logic
* The replica trim sits at code 24, not 16. The shaper's REF_R rises about 14 ps ahead of the
* REFB_R fall that sets the injected S1P rise, where S4N rises after S4P falls, so the injected
* crossing lands 14 to 20 ps later after REF_R than the free-running one after S4N. The extra
* delay on the REF side puts the TRIM null back near mid-range.
Xtrim_replica REF_GATED REFT VSS VSS VSS VDD VDD VDD VSS trim_delay

* tracking loop
Xpfd REFT FBT TRACK_EN UP UPB DN DNB VDD VSS pfd
Xpump UP UPB DN DNB INJ_EN ICP0 ICP1 VCTRL VDD VSS charge_pump
Xfilter VCTRL INJ_EN VDD VSS loop_filter
Xbias TRACK_EN VCTRL VDD VSS header_bias

* offset sampler on the buffered crossings of stage 1 and of its replica (S1R_BUF, in the ring)
* The buffered inputs fall about 5 ps after the ring's, and WIN may rise up to 15 ps ahead of
* S1P's fall, so EN comes through win_pair and a copy of the same buffer, about 30 ps after WIN
* at tt_25c. Opened on the raw WIN, the gates would see both inputs still high and the arbiter
* would decide its own race.
Xbuf_s1 S1P S1N S1_BUF VDD VSS out_buf
Xwin_pair WIN WINP WINN VDD VSS win_pair
Xbuf_en WINP WINN EN_BUF VDD VSS out_buf_load
Xsampler S1_BUF S1R_BUF EN_BUF OFS0 OFS1 OFS2 OFS3 OFS4 SAMP_Q VDD VSS bb_sampler

* clock and strobe, with a dummy buffer on stage 3 so every ring stage sees the same load
Xclk S2P S2N CLK_OUT VDD VSS out_buf
Xdqs S4P S4N DQS_OUT VDD VSS out_buf
Xdummy3 S3P S3N DUMMY3 VDD VSS out_buf_load

* wire loads
Cw_ref REF VSS {cwire}
Cw_refb REFB VSS {cwire}
Cw_ref_r REF_R VSS {cwire}
Cw_sel SEL VSS {cwire}
Cw_selb SELB VSS {cwire}
Cw_win WIN VSS {cwire}
Cw_win_replica WIN_REPLICA VSS {cwire}
Cw_vctrl VCTRL VSS {cwire}
Cw_s1p S1P VSS {cwire}
Cw_s1n S1N VSS {cwire}
Cw_s1r S1R VSS {cwire}
Cw_s1_buf S1_BUF VSS {cwire}
Cw_s1r_buf S1R_BUF VSS {cwire}
Cw_winp WINP VSS {cwire}
Cw_winn WINN VSS {cwire}
Cw_en_buf EN_BUF VSS {cwire}
Cw_s2p S2P VSS {cwire}
Cw_s2n S2N VSS {cwire}
Cw_s3p S3P VSS {cwire}
Cw_s3n S3N VSS {cwire}
Cw_s4p S4P VSS {cwire}
Cw_s4n S4N VSS {cwire}
Cw_fb FB VSS {cwire}
Cw_fbt FBT VSS {cwire}
Cw_sel_replica SEL_REPLICA VSS {cwire}
Cw_selb_replica SELB_REPLICA VSS {cwire}
Cw_ref_gated REF_GATED VSS {cwire}
Cw_reft REFT VSS {cwire}
Cw_up UP VSS {cwire}
Cw_upb UPB VSS {cwire}
Cw_dn DN VSS {cwire}
Cw_dnb DNB VSS {cwire}
Cw_dummy3 DUMMY3 VSS {cwire}
Cw_clk CLK_OUT VSS {cwire}
Cw_dqs DQS_OUT VSS {cwire}
Cw_div DIV_OUT VSS {cwire}
Cw_js0 JS0 VSS {cwire}
Cw_js1 JS1 VSS {cwire}
Cw_js2 JS2 VSS {cwire}
Cw_js3 JS3 VSS {cwire}
Cw_js4 JS4 VSS {cwire}
Cw_js5 JS5 VSS {cwire}
Cw_js6 JS6 VSS {cwire}
Cw_js7 JS7 VSS {cwire}
Cw_samp SAMP_Q VSS {cwire}
.ends lemclk_core
