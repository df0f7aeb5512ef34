* windowed bang-bang sampler: EN-armed input gates, OFS time trim, StrongARM arbiter, SR hold
.subckt bb_sampler CK D EN OFS0 OFS1 OFS2 OFS3 OFS4 Q VDD VSS

* window arm
* arm = EN or (arm and not decided). It falls only once EN is low and the arbiter has decided,
* so the first edge pair after WIN rises is decided even if WIN closes before it, and no later
* edge reaches the arbiter.
Nmep enb EN VDD VDD pmos_rvt l=20n nfin=1           $ minimum, the close is not timed
Nmen enb EN VSS VSS nmos_rvt l=20n nfin=2           $ opens the window quickly
Nmap1 arm enb VDD VDD pmos_rvt l=20n nfin=4         $ as Nmen, into the gates, tail and precharge
Nmap2 arm armb ap1 VDD pmos_rvt l=20n nfin=2        $ keeper stack, holds arm after WIN falls
Nmap3 ap1 opb ap2 VDD pmos_rvt l=20n nfin=2         $ as Nmap2
Nmap4 ap2 onb VDD VDD pmos_rvt l=20n nfin=2         $ as Nmap2
Nman1 arm enb an VSS nmos_rvt l=20n nfin=1          $ minimum, arm falls only after the decision
Nman2 an armb VSS VSS nmos_rvt l=20n nfin=1         $ minimum clear legs
Nman3 an opb VSS VSS nmos_rvt l=20n nfin=1          $ as Nman2
Nman4 an onb VSS VSS nmos_rvt l=20n nfin=1          $ as Nman2
Nmaip armb arm VDD VDD pmos_rvt l=20n nfin=1        $ minimum, feedback only
Nmain armb arm VSS VSS nmos_rvt l=20n nfin=1        $ as Nmaip

* gated inputs, identical on CK and D
* arm sits at the bottom of the stack, so the ring edge pulls ck1 through a node that is already
* low. The low-Vt NMOS and weak PMOS put the trip point inside the VDDR swing.
Nmcp1 ck1 CK VDD VDD pmos_rvt l=20n nfin=1          $ weak, keeps the trip point low
Nmcp2 ck1 arm VDD VDD pmos_rvt l=20n nfin=1         $ minimum, restores ck1 between windows
Nmcn1 ck1 CK cks VSS nmos_slvt l=20n nfin=4         $ slvt, strong at VDDR gate drive
Nmcn2 cks arm VSS VSS nmos_slvt l=20n nfin=4        $ as Nmcn1, so the stack stays one device deep
Nmdp1 d1 D VDD VDD pmos_rvt l=20n nfin=1            $ as on CK
Nmdp2 d1 arm VDD VDD pmos_rvt l=20n nfin=1          $ as on CK
Nmdn1 d1 D dds VSS nmos_slvt l=20n nfin=4           $ as on CK
Nmdn2 dds arm VSS VSS nmos_slvt l=20n nfin=4        $ as on CK
Nmcp3 ckin ck1 VDD VDD pmos_rvt l=20n nfin=2        $ pull-up strength sets the trim step
Nmcn3 ckin ck1 VSS VSS nmos_rvt l=20n nfin=1        $ minimum, only the falling edge between windows
Nmdp3 din d1 VDD VDD pmos_rvt l=20n nfin=2          $ as on CK
Nmdn3 din d1 VSS VSS nmos_rvt l=20n nfin=1          $ as on CK

* offset trim, binary PMOS gate loads on the rising input nodes
* A load is active while its own inverter holds its source and drain at VDD, that is while its
* OFS bit is low, so CK slows as the code falls and the null rises with the code. D carries the
* same loads with their inverters tied to code 16. The code lines see only inverter gates, and
* no load node floats: loads on the code lines themselves, or switched off and left floating,
* moved the centre code's null by 0.7 and 2 ps.
* Every inverter, pull-down included, scales with its load, so each bit acts as that many
* copies of the LSB and every carry steps as the LSB does. With one-fin pull-downs on every
* bit the wide bits stepped more per fin, and the carries came out up to 0.2 ps wider.
Nmtcp0 xc0 OFS0 VDD VDD pmos_rvt l=20n nfin=1       $ unit inverter
Nmtcn0 xc0 OFS0 VSS VSS nmos_rvt l=20n nfin=1
Nmtcp1 xc1 OFS1 VDD VDD pmos_rvt l=20n nfin=2       $ two units
Nmtcn1 xc1 OFS1 VSS VSS nmos_rvt l=20n nfin=2
Nmtcp2 xc2 OFS2 VDD VDD pmos_rvt l=20n nfin=4       $ four units
Nmtcn2 xc2 OFS2 VSS VSS nmos_rvt l=20n nfin=4
Nmtcp3 xc3 OFS3 VDD VDD pmos_rvt l=20n nfin=8       $ eight units
Nmtcn3 xc3 OFS3 VSS VSS nmos_rvt l=20n nfin=8
Nmtcp4 xc4 OFS4 VDD VDD pmos_rvt l=20n nfin=16      $ sixteen units
Nmtcn4 xc4 OFS4 VSS VSS nmos_rvt l=20n nfin=16
* slvt loads stay inverted until ckin is well past the arbiter's trip point, so a threshold
* draw moves their charge about half as much as on rvt loads of the same fins.
* Each load is built from 3-fin unit fingers, and in the mismatch bench each finger takes its own
* threshold draw, so a bit's weight errs as the sum of its units. Drawn as one 48-fin device, bit 4's
* load moved the 15 to 16 carry by 0.18 ps for a 15 mV draw, and that carry spread from 0.59 to
* 1.26 ps over the 30 seeds.
Nmtcl0 xc0 ckin xc0 VDD pmos_slvt l=20n nfin=3      $ unit load
Nmtcl1_0 xc1 ckin xc1 VDD pmos_slvt l=20n nfin=3    $ two unit fingers
Nmtcl1_1 xc1 ckin xc1 VDD pmos_slvt l=20n nfin=3
Nmtcl2_0 xc2 ckin xc2 VDD pmos_slvt l=20n nfin=3    $ four unit fingers
Nmtcl2_1 xc2 ckin xc2 VDD pmos_slvt l=20n nfin=3
Nmtcl2_2 xc2 ckin xc2 VDD pmos_slvt l=20n nfin=3
Nmtcl2_3 xc2 ckin xc2 VDD pmos_slvt l=20n nfin=3
Nmtcl3_0 xc3 ckin xc3 VDD pmos_slvt l=20n nfin=3    $ eight unit fingers
Nmtcl3_1 xc3 ckin xc3 VDD pmos_slvt l=20n nfin=3
Nmtcl3_2 xc3 ckin xc3 VDD pmos_slvt l=20n nfin=3
Nmtcl3_3 xc3 ckin xc3 VDD pmos_slvt l=20n nfin=3
Nmtcl3_4 xc3 ckin xc3 VDD pmos_slvt l=20n nfin=3
Nmtcl3_5 xc3 ckin xc3 VDD pmos_slvt l=20n nfin=3
Nmtcl3_6 xc3 ckin xc3 VDD pmos_slvt l=20n nfin=3
Nmtcl3_7 xc3 ckin xc3 VDD pmos_slvt l=20n nfin=3
Nmtcl4_0 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3    $ sixteen unit fingers
Nmtcl4_1 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_2 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_3 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_4 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_5 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_6 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_7 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_8 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_9 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_10 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_11 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_12 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_13 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_14 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtcl4_15 xc4 ckin xc4 VDD pmos_slvt l=20n nfin=3
Nmtdp0 xd0 VSS VDD VDD pmos_rvt l=20n nfin=1        $ D side tied to code 16, same devices as CK
Nmtdn0 xd0 VSS VSS VSS nmos_rvt l=20n nfin=1
Nmtdp1 xd1 VSS VDD VDD pmos_rvt l=20n nfin=2
Nmtdn1 xd1 VSS VSS VSS nmos_rvt l=20n nfin=2
Nmtdp2 xd2 VSS VDD VDD pmos_rvt l=20n nfin=4
Nmtdn2 xd2 VSS VSS VSS nmos_rvt l=20n nfin=4
Nmtdp3 xd3 VSS VDD VDD pmos_rvt l=20n nfin=8
Nmtdn3 xd3 VSS VSS VSS nmos_rvt l=20n nfin=8
Nmtdp4 xd4 VDD VDD VDD pmos_rvt l=20n nfin=16
Nmtdn4 xd4 VDD VSS VSS nmos_rvt l=20n nfin=16
Nmtdl0 xd0 din xd0 VDD pmos_slvt l=20n nfin=3       $ as on CK
Nmtdl1_0 xd1 din xd1 VDD pmos_slvt l=20n nfin=3
Nmtdl1_1 xd1 din xd1 VDD pmos_slvt l=20n nfin=3
Nmtdl2_0 xd2 din xd2 VDD pmos_slvt l=20n nfin=3
Nmtdl2_1 xd2 din xd2 VDD pmos_slvt l=20n nfin=3
Nmtdl2_2 xd2 din xd2 VDD pmos_slvt l=20n nfin=3
Nmtdl2_3 xd2 din xd2 VDD pmos_slvt l=20n nfin=3
Nmtdl3_0 xd3 din xd3 VDD pmos_slvt l=20n nfin=3
Nmtdl3_1 xd3 din xd3 VDD pmos_slvt l=20n nfin=3
Nmtdl3_2 xd3 din xd3 VDD pmos_slvt l=20n nfin=3
Nmtdl3_3 xd3 din xd3 VDD pmos_slvt l=20n nfin=3
Nmtdl3_4 xd3 din xd3 VDD pmos_slvt l=20n nfin=3
Nmtdl3_5 xd3 din xd3 VDD pmos_slvt l=20n nfin=3
Nmtdl3_6 xd3 din xd3 VDD pmos_slvt l=20n nfin=3
Nmtdl3_7 xd3 din xd3 VDD pmos_slvt l=20n nfin=3
Nmtdl4_0 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_1 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_2 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_3 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_4 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_5 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_6 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_7 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_8 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_9 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_10 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_11 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_12 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_13 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_14 xd4 din xd4 VDD pmos_slvt l=20n nfin=3
Nmtdl4_15 xd4 din xd4 VDD pmos_slvt l=20n nfin=3

* StrongARM arbiter
* The tail is on for the whole armed time, so the first input to rise pulls its side down and
* the cross-coupled pair holds off the other.
Nmtail tl arm VSS VSS nmos_rvt l=20n nfin=4         $ tail
Nmip fp din tl VSS nmos_rvt l=20n nfin=4            $ input pair, D against CK
Nmin fn ckin tl VSS nmos_rvt l=20n nfin=4
Nmxp op on fp VSS nmos_rvt l=20n nfin=2             $ regenerating pair
Nmxn on op fn VSS nmos_rvt l=20n nfin=2
Nmyp op on VDD VDD pmos_rvt l=20n nfin=2
Nmyn on op VDD VDD pmos_rvt l=20n nfin=2
Nmrp op arm VDD VDD pmos_rvt l=20n nfin=1           $ precharge of every node on both sides,
Nmrn on arm VDD VDD pmos_rvt l=20n nfin=1           $ so no decision leaves a memory
Nmrfp fp arm VDD VDD pmos_rvt l=20n nfin=1
Nmrfn fn arm VDD VDD pmos_rvt l=20n nfin=1

* buffers, so that the held Q loads op and on alike
Nmbp1 opb op VDD VDD pmos_rvt l=20n nfin=1          $ minimum, the latch is light
Nmbn1 opb op VSS VSS nmos_rvt l=20n nfin=1
Nmbp2 onb on VDD VDD pmos_rvt l=20n nfin=1
Nmbn2 onb on VSS VSS nmos_rvt l=20n nfin=1

* SR latch holds the decision between windows
Nmsp1 qn1 opb VDD VDD pmos_rvt l=20n nfin=2         $ opb high sets Q
Nmsp2 qb Q qn1 VDD pmos_rvt l=20n nfin=2            $ two-high pull-up, doubled
Nmsn1 qb opb VSS VSS nmos_rvt l=20n nfin=1          $ minimum
Nmsn2 qb Q VSS VSS nmos_rvt l=20n nfin=1
Nmrp1 qn2 onb VDD VDD pmos_rvt l=20n nfin=2         $ onb high resets Q
Nmrp2 Q qb qn2 VDD pmos_rvt l=20n nfin=2
Nmrn1 Q onb VSS VSS nmos_rvt l=20n nfin=1
Nmrn2 Q qb VSS VSS nmos_rvt l=20n nfin=1

* wire loads
Cw_enb enb VSS {cwire}
Cw_arm arm VSS {cwire}
Cw_armb armb VSS {cwire}
Cw_ap1 ap1 VSS {cwire}
Cw_ap2 ap2 VSS {cwire}
Cw_an an VSS {cwire}
Cw_ck1 ck1 VSS {cwire}
Cw_d1 d1 VSS {cwire}
Cw_cks cks VSS {cwire}
Cw_dds dds VSS {cwire}
Cw_ckin ckin VSS {cwire}
Cw_din din VSS {cwire}
Cw_xc0 xc0 VSS {cwire}
Cw_xc1 xc1 VSS {cwire}
Cw_xc2 xc2 VSS {cwire}
Cw_xc3 xc3 VSS {cwire}
Cw_xc4 xc4 VSS {cwire}
Cw_xd0 xd0 VSS {cwire}
Cw_xd1 xd1 VSS {cwire}
Cw_xd2 xd2 VSS {cwire}
Cw_xd3 xd3 VSS {cwire}
Cw_xd4 xd4 VSS {cwire}
Cw_tl tl VSS {cwire}
Cw_fp fp VSS {cwire}
Cw_fn fn VSS {cwire}
Cw_op op VSS {cwire}
Cw_on on VSS {cwire}
Cw_opb opb VSS {cwire}
Cw_onb onb VSS {cwire}
Cw_qb qb VSS {cwire}
Cw_qn1 qn1 VSS {cwire}
Cw_qn2 qn2 VSS {cwire}
.ends bb_sampler
