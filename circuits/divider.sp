* Self-correcting Johnson divider, 5, 6 or 8 stages, rising edge of CK
.subckt divider CK MODE0 MODE1 RSTB JS0 JS1 JS2 JS3 JS4 JS5 JS6 JS7 DIV_OUT VDD VSS

* ring clock to full swing
* The input NMOS is LVT and the PMOS RVT, which puts the trip point near 0.25 V for a VDDR-swing clock.
Np1 ckn CK VDD VDD pmos_rvt l=20n nfin=1  $ small load on the ring node, trip point pulled low
Nn2 ckn CK VSS VSS nmos_lvt l=20n nfin=2
Np3 cp ckn VDD VDD pmos_rvt l=20n nfin=4  $ drives the slave gates and the CN inverter
Nn4 cp ckn VSS VSS nmos_rvt l=20n nfin=3
Np5 cn cp VDD VDD pmos_rvt l=20n nfin=4  $ CN load equals CP load
Nn6 cn cp VSS VSS nmos_rvt l=20n nfin=3

* reset and mode decode
Np7 rst RSTB VDD VDD pmos_rvt l=20n nfin=1  $ static, minimum size
Nn8 rst RSTB VSS VSS nmos_rvt l=20n nfin=1
Np9 div10_pu MODE0 VDD VDD pmos_rvt l=20n nfin=2  $ static mode decode, minimum size
Np10 div10 MODE1 div10_pu VDD pmos_rvt l=20n nfin=2
Nn11 div10 MODE0 VSS VSS nmos_rvt l=20n nfin=1
Nn12 div10 MODE1 VSS VSS nmos_rvt l=20n nfin=1
Np13 mode1b MODE1 VDD VDD pmos_rvt l=20n nfin=1  $ static
Nn14 mode1b MODE1 VSS VSS nmos_rvt l=20n nfin=1

* flip-flops
* bit 0
Nn15 a0 cn d0 VSS nmos_rvt l=20n nfin=1  $ master input, open while CK is low
Np16 a0 cp d0 VDD pmos_rvt l=20n nfin=1
Np17 b0 a0 VDD VDD pmos_rvt l=20n nfin=1  $ master storage
Nn18 b0 a0 VSS VSS nmos_rvt l=20n nfin=1
Np19 a0_cp b0 VDD VDD pmos_rvt l=20n nfin=1  $ master keeper, minimum size
Np20 a0 cn a0_cp VDD pmos_rvt l=20n nfin=1
Nn21 a0_cn b0 VSS VSS nmos_rvt l=20n nfin=1
Nn22 a0 cp a0_cn VSS nmos_rvt l=20n nfin=1
Nn23 c0 cp b0 VSS nmos_rvt l=20n nfin=1  $ slave input, open while CK is high
Np24 c0 cn b0 VDD pmos_rvt l=20n nfin=1
Np25 JS0_pu c0 VDD VDD pmos_rvt l=20n nfin=2  $ output with asynchronous clear, drives the state bus
Np26 JS0 rst JS0_pu VDD pmos_rvt l=20n nfin=2
Nn27 JS0 c0 VSS VSS nmos_rvt l=20n nfin=1
Nn28 JS0 rst VSS VSS nmos_rvt l=20n nfin=1
Np29 c0_cp JS0 VDD VDD pmos_rvt l=20n nfin=1  $ slave keeper, minimum size
Np30 c0 cp c0_cp VDD pmos_rvt l=20n nfin=1
Nn31 c0_cn JS0 VSS VSS nmos_rvt l=20n nfin=1
Nn32 c0 cn c0_cn VSS nmos_rvt l=20n nfin=1
* bit 1
Nn33 a1 cn JS0 VSS nmos_rvt l=20n nfin=1  $ master input, open while CK is low
Np34 a1 cp JS0 VDD pmos_rvt l=20n nfin=1
Np35 b1 a1 VDD VDD pmos_rvt l=20n nfin=1  $ master storage
Nn36 b1 a1 VSS VSS nmos_rvt l=20n nfin=1
Np37 a1_cp b1 VDD VDD pmos_rvt l=20n nfin=1  $ master keeper, minimum size
Np38 a1 cn a1_cp VDD pmos_rvt l=20n nfin=1
Nn39 a1_cn b1 VSS VSS nmos_rvt l=20n nfin=1
Nn40 a1 cp a1_cn VSS nmos_rvt l=20n nfin=1
Nn41 c1 cp b1 VSS nmos_rvt l=20n nfin=1  $ slave input, open while CK is high
Np42 c1 cn b1 VDD pmos_rvt l=20n nfin=1
Np43 JS1_pu c1 VDD VDD pmos_rvt l=20n nfin=2  $ output with asynchronous clear, drives the state bus
Np44 JS1 rst JS1_pu VDD pmos_rvt l=20n nfin=2
Nn45 JS1 c1 VSS VSS nmos_rvt l=20n nfin=1
Nn46 JS1 rst VSS VSS nmos_rvt l=20n nfin=1
Np47 c1_cp JS1 VDD VDD pmos_rvt l=20n nfin=1  $ slave keeper, minimum size
Np48 c1 cp c1_cp VDD pmos_rvt l=20n nfin=1
Nn49 c1_cn JS1 VSS VSS nmos_rvt l=20n nfin=1
Nn50 c1 cn c1_cn VSS nmos_rvt l=20n nfin=1
* bit 2
Nn51 a2 cn JS1 VSS nmos_rvt l=20n nfin=1  $ master input, open while CK is low
Np52 a2 cp JS1 VDD pmos_rvt l=20n nfin=1
Np53 b2 a2 VDD VDD pmos_rvt l=20n nfin=1  $ master storage
Nn54 b2 a2 VSS VSS nmos_rvt l=20n nfin=1
Np55 a2_cp b2 VDD VDD pmos_rvt l=20n nfin=1  $ master keeper, minimum size
Np56 a2 cn a2_cp VDD pmos_rvt l=20n nfin=1
Nn57 a2_cn b2 VSS VSS nmos_rvt l=20n nfin=1
Nn58 a2 cp a2_cn VSS nmos_rvt l=20n nfin=1
Nn59 c2 cp b2 VSS nmos_rvt l=20n nfin=1  $ slave input, open while CK is high
Np60 c2 cn b2 VDD pmos_rvt l=20n nfin=1
Np61 JS2_pu c2 VDD VDD pmos_rvt l=20n nfin=2  $ output with asynchronous clear, drives the state bus
Np62 JS2 rst JS2_pu VDD pmos_rvt l=20n nfin=2
Nn63 JS2 c2 VSS VSS nmos_rvt l=20n nfin=1
Nn64 JS2 rst VSS VSS nmos_rvt l=20n nfin=1
Np65 c2_cp JS2 VDD VDD pmos_rvt l=20n nfin=1  $ slave keeper, minimum size
Np66 c2 cp c2_cp VDD pmos_rvt l=20n nfin=1
Nn67 c2_cn JS2 VSS VSS nmos_rvt l=20n nfin=1
Nn68 c2 cn c2_cn VSS nmos_rvt l=20n nfin=1
* bit 3
Nn69 a3 cn JS2 VSS nmos_rvt l=20n nfin=1  $ master input, open while CK is low
Np70 a3 cp JS2 VDD pmos_rvt l=20n nfin=1
Np71 b3 a3 VDD VDD pmos_rvt l=20n nfin=1  $ master storage
Nn72 b3 a3 VSS VSS nmos_rvt l=20n nfin=1
Np73 a3_cp b3 VDD VDD pmos_rvt l=20n nfin=1  $ master keeper, minimum size
Np74 a3 cn a3_cp VDD pmos_rvt l=20n nfin=1
Nn75 a3_cn b3 VSS VSS nmos_rvt l=20n nfin=1
Nn76 a3 cp a3_cn VSS nmos_rvt l=20n nfin=1
Nn77 c3 cp b3 VSS nmos_rvt l=20n nfin=1  $ slave input, open while CK is high
Np78 c3 cn b3 VDD pmos_rvt l=20n nfin=1
Np79 JS3_pu c3 VDD VDD pmos_rvt l=20n nfin=2  $ output with asynchronous clear, drives the state bus
Np80 JS3 rst JS3_pu VDD pmos_rvt l=20n nfin=2
Nn81 JS3 c3 VSS VSS nmos_rvt l=20n nfin=1
Nn82 JS3 rst VSS VSS nmos_rvt l=20n nfin=1
Np83 c3_cp JS3 VDD VDD pmos_rvt l=20n nfin=1  $ slave keeper, minimum size
Np84 c3 cp c3_cp VDD pmos_rvt l=20n nfin=1
Nn85 c3_cn JS3 VSS VSS nmos_rvt l=20n nfin=1
Nn86 c3 cn c3_cn VSS nmos_rvt l=20n nfin=1
* bit 4
Nn87 a4 cn JS3 VSS nmos_rvt l=20n nfin=1  $ master input, open while CK is low
Np88 a4 cp JS3 VDD pmos_rvt l=20n nfin=1
Np89 b4 a4 VDD VDD pmos_rvt l=20n nfin=1  $ master storage
Nn90 b4 a4 VSS VSS nmos_rvt l=20n nfin=1
Np91 a4_cp b4 VDD VDD pmos_rvt l=20n nfin=1  $ master keeper, minimum size
Np92 a4 cn a4_cp VDD pmos_rvt l=20n nfin=1
Nn93 a4_cn b4 VSS VSS nmos_rvt l=20n nfin=1
Nn94 a4 cp a4_cn VSS nmos_rvt l=20n nfin=1
Nn95 c4 cp b4 VSS nmos_rvt l=20n nfin=1  $ slave input, open while CK is high
Np96 c4 cn b4 VDD pmos_rvt l=20n nfin=1
Np97 JS4_pu c4 VDD VDD pmos_rvt l=20n nfin=2  $ output with asynchronous clear, drives the state bus
Np98 JS4 rst JS4_pu VDD pmos_rvt l=20n nfin=2
Nn99 JS4 c4 VSS VSS nmos_rvt l=20n nfin=1
Nn100 JS4 rst VSS VSS nmos_rvt l=20n nfin=1
Np101 c4_cp JS4 VDD VDD pmos_rvt l=20n nfin=1  $ slave keeper, minimum size
Np102 c4 cp c4_cp VDD pmos_rvt l=20n nfin=1
Nn103 c4_cn JS4 VSS VSS nmos_rvt l=20n nfin=1
Nn104 c4 cn c4_cn VSS nmos_rvt l=20n nfin=1
* bit 5
Nn105 a5 cn d5 VSS nmos_rvt l=20n nfin=1  $ master input, open while CK is low
Np106 a5 cp d5 VDD pmos_rvt l=20n nfin=1
Np107 b5 a5 VDD VDD pmos_rvt l=20n nfin=1  $ master storage
Nn108 b5 a5 VSS VSS nmos_rvt l=20n nfin=1
Np109 a5_cp b5 VDD VDD pmos_rvt l=20n nfin=1  $ master keeper, minimum size
Np110 a5 cn a5_cp VDD pmos_rvt l=20n nfin=1
Nn111 a5_cn b5 VSS VSS nmos_rvt l=20n nfin=1
Nn112 a5 cp a5_cn VSS nmos_rvt l=20n nfin=1
Nn113 c5 cp b5 VSS nmos_rvt l=20n nfin=1  $ slave input, open while CK is high
Np114 c5 cn b5 VDD pmos_rvt l=20n nfin=1
Np115 JS5_pu c5 VDD VDD pmos_rvt l=20n nfin=2  $ output with asynchronous clear, drives the state bus
Np116 JS5 rst JS5_pu VDD pmos_rvt l=20n nfin=2
Nn117 JS5 c5 VSS VSS nmos_rvt l=20n nfin=1
Nn118 JS5 rst VSS VSS nmos_rvt l=20n nfin=1
Np119 c5_cp JS5 VDD VDD pmos_rvt l=20n nfin=1  $ slave keeper, minimum size
Np120 c5 cp c5_cp VDD pmos_rvt l=20n nfin=1
Nn121 c5_cn JS5 VSS VSS nmos_rvt l=20n nfin=1
Nn122 c5 cn c5_cn VSS nmos_rvt l=20n nfin=1
* bit 6
Nn123 a6 cn d6 VSS nmos_rvt l=20n nfin=1  $ master input, open while CK is low
Np124 a6 cp d6 VDD pmos_rvt l=20n nfin=1
Np125 b6 a6 VDD VDD pmos_rvt l=20n nfin=1  $ master storage
Nn126 b6 a6 VSS VSS nmos_rvt l=20n nfin=1
Np127 a6_cp b6 VDD VDD pmos_rvt l=20n nfin=1  $ master keeper, minimum size
Np128 a6 cn a6_cp VDD pmos_rvt l=20n nfin=1
Nn129 a6_cn b6 VSS VSS nmos_rvt l=20n nfin=1
Nn130 a6 cp a6_cn VSS nmos_rvt l=20n nfin=1
Nn131 c6 cp b6 VSS nmos_rvt l=20n nfin=1  $ slave input, open while CK is high
Np132 c6 cn b6 VDD pmos_rvt l=20n nfin=1
Np133 JS6_pu c6 VDD VDD pmos_rvt l=20n nfin=2  $ output with asynchronous clear, drives the state bus
Np134 JS6 rst JS6_pu VDD pmos_rvt l=20n nfin=2
Nn135 JS6 c6 VSS VSS nmos_rvt l=20n nfin=1
Nn136 JS6 rst VSS VSS nmos_rvt l=20n nfin=1
Np137 c6_cp JS6 VDD VDD pmos_rvt l=20n nfin=1  $ slave keeper, minimum size
Np138 c6 cp c6_cp VDD pmos_rvt l=20n nfin=1
Nn139 c6_cn JS6 VSS VSS nmos_rvt l=20n nfin=1
Nn140 c6 cn c6_cn VSS nmos_rvt l=20n nfin=1
* bit 7
Nn141 a7 cn d7 VSS nmos_rvt l=20n nfin=1  $ master input, open while CK is low
Np142 a7 cp d7 VDD pmos_rvt l=20n nfin=1
Np143 b7 a7 VDD VDD pmos_rvt l=20n nfin=1  $ master storage
Nn144 b7 a7 VSS VSS nmos_rvt l=20n nfin=1
Np145 a7_cp b7 VDD VDD pmos_rvt l=20n nfin=1  $ master keeper, minimum size
Np146 a7 cn a7_cp VDD pmos_rvt l=20n nfin=1
Nn147 a7_cn b7 VSS VSS nmos_rvt l=20n nfin=1
Nn148 a7 cp a7_cn VSS nmos_rvt l=20n nfin=1
Nn149 c7 cp b7 VSS nmos_rvt l=20n nfin=1  $ slave input, open while CK is high
Np150 c7 cn b7 VDD pmos_rvt l=20n nfin=1
Np151 JS7_pu c7 VDD VDD pmos_rvt l=20n nfin=2  $ output with asynchronous clear, drives the state bus
Np152 JS7 rst JS7_pu VDD pmos_rvt l=20n nfin=2
Nn153 JS7 c7 VSS VSS nmos_rvt l=20n nfin=1
Nn154 JS7 rst VSS VSS nmos_rvt l=20n nfin=1
Np155 c7_cp JS7 VDD VDD pmos_rvt l=20n nfin=1  $ slave keeper, minimum size
Np156 c7 cp c7_cp VDD pmos_rvt l=20n nfin=1
Nn157 c7_cn JS7 VSS VSS nmos_rvt l=20n nfin=1
Nn158 c7 cn c7_cn VSS nmos_rvt l=20n nfin=1

* length select
Np159 d5_pu c4 VDD VDD pmos_rvt l=20n nfin=2  $ bit 5 held low in the divide-by-10 mode
Np160 d5 div10 d5_pu VDD pmos_rvt l=20n nfin=2
Nn161 d5 c4 VSS VSS nmos_rvt l=20n nfin=1
Nn162 d5 div10 VSS VSS nmos_rvt l=20n nfin=1
Np163 d6_pu c5 VDD VDD pmos_rvt l=20n nfin=2  $ bits 6 and 7 held low unless divide by 16
Np164 d6 mode1b d6_pu VDD pmos_rvt l=20n nfin=2
Nn165 d6 c5 VSS VSS nmos_rvt l=20n nfin=1
Nn166 d6 mode1b VSS VSS nmos_rvt l=20n nfin=1
Np167 d7_pu c6 VDD VDD pmos_rvt l=20n nfin=2
Np168 d7 mode1b d7_pu VDD pmos_rvt l=20n nfin=2
Nn169 d7 c6 VSS VSS nmos_rvt l=20n nfin=1
Nn170 d7 mode1b VSS VSS nmos_rvt l=20n nfin=1

* last active bit
* qlb is low when the last active bit is high
Np171 qlb_p1 JS7 VDD VDD pmos_rvt l=20n nfin=2  $ three-high stack, feedback path has a whole cycle
Np172 qlb_p2 JS5 qlb_p1 VDD pmos_rvt l=20n nfin=2
Np173 qlb_p2 mode1b qlb_p1 VDD pmos_rvt l=20n nfin=2
Np174 qlb JS4 qlb_p2 VDD pmos_rvt l=20n nfin=2
Np175 qlb div10 qlb_p2 VDD pmos_rvt l=20n nfin=2
Nn176 qlb JS7 VSS VSS nmos_rvt l=20n nfin=1
Nn177 qlb JS5 qlb_n1 VSS nmos_rvt l=20n nfin=1
Nn178 qlb_n1 mode1b VSS VSS nmos_rvt l=20n nfin=1
Nn179 qlb JS4 qlb_n2 VSS nmos_rvt l=20n nfin=1
Nn180 qlb_n2 div10 VSS VSS nmos_rvt l=20n nfin=1
Np181 ql qlb VDD VDD pmos_rvt l=20n nfin=1
Nn182 ql qlb VSS VSS nmos_rvt l=20n nfin=1

* self-correcting feedback
* d0 = NOT MAJ(c0, JS3, ql) toggles bit 0 only when bit 0, bit 3 and the last bit agree.
* A legal state feeds back NOT ql as usual, and any other state is legal within one divide cycle.
Np183 d0_p1 c0 VDD VDD pmos_rvt l=20n nfin=2  $ mirror majority gate
Np184 d0 JS3 d0_p1 VDD pmos_rvt l=20n nfin=2
Np185 d0_p2 c0 VDD VDD pmos_rvt l=20n nfin=2
Np186 d0_p2 JS3 VDD VDD pmos_rvt l=20n nfin=2
Np187 d0 ql d0_p2 VDD pmos_rvt l=20n nfin=2
Nn188 d0_n1 c0 VSS VSS nmos_rvt l=20n nfin=1
Nn189 d0 JS3 d0_n1 VSS nmos_rvt l=20n nfin=1
Nn190 d0_n2 c0 VSS VSS nmos_rvt l=20n nfin=1
Nn191 d0_n2 JS3 VSS VSS nmos_rvt l=20n nfin=1
Nn192 d0 ql d0_n2 VSS nmos_rvt l=20n nfin=1

* reference-rate output
Np193 DIV_OUT c0 VDD VDD pmos_rvt l=20n nfin=2  $ drives the Gray counter clock
Nn194 DIV_OUT c0 VSS VSS nmos_rvt l=20n nfin=2

* wire loads
Cw_JS0_pu JS0_pu VSS {cwire}
Cw_JS1_pu JS1_pu VSS {cwire}
Cw_JS2_pu JS2_pu VSS {cwire}
Cw_JS3_pu JS3_pu VSS {cwire}
Cw_JS4_pu JS4_pu VSS {cwire}
Cw_JS5_pu JS5_pu VSS {cwire}
Cw_JS6_pu JS6_pu VSS {cwire}
Cw_JS7_pu JS7_pu VSS {cwire}
Cw_a0 a0 VSS {cwire}
Cw_a0_cn a0_cn VSS {cwire}
Cw_a0_cp a0_cp VSS {cwire}
Cw_a1 a1 VSS {cwire}
Cw_a1_cn a1_cn VSS {cwire}
Cw_a1_cp a1_cp VSS {cwire}
Cw_a2 a2 VSS {cwire}
Cw_a2_cn a2_cn VSS {cwire}
Cw_a2_cp a2_cp VSS {cwire}
Cw_a3 a3 VSS {cwire}
Cw_a3_cn a3_cn VSS {cwire}
Cw_a3_cp a3_cp VSS {cwire}
Cw_a4 a4 VSS {cwire}
Cw_a4_cn a4_cn VSS {cwire}
Cw_a4_cp a4_cp VSS {cwire}
Cw_a5 a5 VSS {cwire}
Cw_a5_cn a5_cn VSS {cwire}
Cw_a5_cp a5_cp VSS {cwire}
Cw_a6 a6 VSS {cwire}
Cw_a6_cn a6_cn VSS {cwire}
Cw_a6_cp a6_cp VSS {cwire}
Cw_a7 a7 VSS {cwire}
Cw_a7_cn a7_cn VSS {cwire}
Cw_a7_cp a7_cp VSS {cwire}
Cw_b0 b0 VSS {cwire}
Cw_b1 b1 VSS {cwire}
Cw_b2 b2 VSS {cwire}
Cw_b3 b3 VSS {cwire}
Cw_b4 b4 VSS {cwire}
Cw_b5 b5 VSS {cwire}
Cw_b6 b6 VSS {cwire}
Cw_b7 b7 VSS {cwire}
Cw_c0 c0 VSS {cwire}
Cw_c0_cn c0_cn VSS {cwire}
Cw_c0_cp c0_cp VSS {cwire}
Cw_c1 c1 VSS {cwire}
Cw_c1_cn c1_cn VSS {cwire}
Cw_c1_cp c1_cp VSS {cwire}
Cw_c2 c2 VSS {cwire}
Cw_c2_cn c2_cn VSS {cwire}
Cw_c2_cp c2_cp VSS {cwire}
Cw_c3 c3 VSS {cwire}
Cw_c3_cn c3_cn VSS {cwire}
Cw_c3_cp c3_cp VSS {cwire}
Cw_c4 c4 VSS {cwire}
Cw_c4_cn c4_cn VSS {cwire}
Cw_c4_cp c4_cp VSS {cwire}
Cw_c5 c5 VSS {cwire}
Cw_c5_cn c5_cn VSS {cwire}
Cw_c5_cp c5_cp VSS {cwire}
Cw_c6 c6 VSS {cwire}
Cw_c6_cn c6_cn VSS {cwire}
Cw_c6_cp c6_cp VSS {cwire}
Cw_c7 c7 VSS {cwire}
Cw_c7_cn c7_cn VSS {cwire}
Cw_c7_cp c7_cp VSS {cwire}
Cw_ckn ckn VSS {cwire}
Cw_cn cn VSS {cwire}
Cw_cp cp VSS {cwire}
Cw_d0 d0 VSS {cwire}
Cw_d0_n1 d0_n1 VSS {cwire}
Cw_d0_n2 d0_n2 VSS {cwire}
Cw_d0_p1 d0_p1 VSS {cwire}
Cw_d0_p2 d0_p2 VSS {cwire}
Cw_d5 d5 VSS {cwire}
Cw_d5_pu d5_pu VSS {cwire}
Cw_d6 d6 VSS {cwire}
Cw_d6_pu d6_pu VSS {cwire}
Cw_d7 d7 VSS {cwire}
Cw_d7_pu d7_pu VSS {cwire}
Cw_div10 div10 VSS {cwire}
Cw_div10_pu div10_pu VSS {cwire}
Cw_mode1b mode1b VSS {cwire}
Cw_ql ql VSS {cwire}
Cw_qlb qlb VSS {cwire}
Cw_qlb_n1 qlb_n1 VSS {cwire}
Cw_qlb_n2 qlb_n2 VSS {cwire}
Cw_qlb_p1 qlb_p1 VSS {cwire}
Cw_qlb_p2 qlb_p2 VSS {cwire}
Cw_rst rst VSS {cwire}
.ends divider
