* four-stage pseudo-differential ring with replica first stage
.subckt ring REF REFB SEL SELB B0 B1 B2 B3 VCTRL S1P S1N S1R S1R_BUF S2P S2N S3P S3N S4P S4N REF_R VDD VSS
Xheader VCTRL VDDR VDD header

* reference reshaped to the ring's levels on VDDREF, filtered from VDDR
* The shaper's edge charge comes from VDDREF's capacitors, so VDDR supplies it as a steady
* current instead of a step at every REF_R edge.
Xref_supply VDDR VDDREF VDD VSS ref_supply
Xshaper REF REFB REF_R REFB_R B0 B1 B2 B3 VDDREF VSS ref_shaper

* ring
Xstage1 S4N S4P REF_R REFB_R SEL SELB S1P S1N VDDR VSS ring_inject
Xstage2 S1P S1N S2P S2N VDDR VSS ring_stage
Xstage3 S2P S2N S3P S3N VDDR VSS ring_stage
Xstage4 S3P S3N S4P S4N VDDR VSS ring_stage

* replica of stage 1 on the ring path, loaded like stage 1
* Its first load stage carries banks as stage 2 does, because a load stage's input
* capacitance depends on how fast its output moves. Its out_buf gives the sampler's D input
* and is the same fingered cell as the core's S1 buffer, so both pairs carry one load and
* both buffers' mismatch shows in the offset that OFS trims.
Xreplica S4N S4P REF_R REFB_R VSS VDD S1R S1RN VDDR VSS ring_inject
Xreplica_load S1R S1RN D1P D1N VDDR VSS ring_load
Xreplica_balance S1R S1RN D2P D2N VDDR VSS ring_load
Xreplica_buf S1R S1RN S1R_BUF VDD VSS out_buf
Xbank_d1p D1P B0 B1 B2 B3 VSS cap_bank
Xbank_d1n D1N B0 B1 B2 B3 VSS cap_bank

* dummy inputs so that every node drives two stage inputs, as S4 does with the replica
Xbalance1 S1P S1N D3P D3N VDDR VSS ring_load
Xbalance2 S2P S2N D4P D4N VDDR VSS ring_load
Xbalance3 S3P S3N D5P D5N VDDR VSS ring_load

* band capacitors
Xbank1p S1P B0 B1 B2 B3 VSS cap_bank
Xbank1n S1N B0 B1 B2 B3 VSS cap_bank
Xbank2p S2P B0 B1 B2 B3 VSS cap_bank
Xbank2n S2N B0 B1 B2 B3 VSS cap_bank
Xbank3p S3P B0 B1 B2 B3 VSS cap_bank
Xbank3n S3N B0 B1 B2 B3 VSS cap_bank
Xbank4p S4P B0 B1 B2 B3 VSS cap_bank
Xbank4n S4N B0 B1 B2 B3 VSS cap_bank
Xbank_rp S1R B0 B1 B2 B3 VSS cap_bank
Xbank_rn S1RN B0 B1 B2 B3 VSS cap_bank

Cw_VDDR VDDR VSS {cwire}
Cw_VDDREF VDDREF VSS {cwire}
Cw_REF_R REF_R VSS {cwire}
Cw_REFB_R REFB_R VSS {cwire}
Cw_S1RN S1RN VSS {cwire}
Cw_S1P S1P VSS {cwire}
Cw_S1N S1N VSS {cwire}
Cw_S1R S1R VSS {cwire}
Cw_S2P S2P VSS {cwire}
Cw_S2N S2N VSS {cwire}
Cw_S3P S3P VSS {cwire}
Cw_S3N S3N VSS {cwire}
Cw_S4P S4P VSS {cwire}
Cw_S4N S4N VSS {cwire}
Cw_D1P D1P VSS {cwire}
Cw_D1N D1N VSS {cwire}
Cw_S1R_BUF S1R_BUF VSS {cwire}
Cw_D2P D2P VSS {cwire}
Cw_D2N D2N VSS {cwire}
Cw_D3P D3P VSS {cwire}
Cw_D3N D3N VSS {cwire}
Cw_D4P D4P VSS {cwire}
Cw_D4N D4N VSS {cwire}
Cw_D5P D5P VSS {cwire}
Cw_D5N D5N VSS {cwire}
.ends ring
