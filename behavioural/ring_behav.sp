* Behavioural ring for the settling run, fitted to the transistor ring at one corner and band
.subckt ring_behav REF REFB SEL SELB B0 B1 B2 B3 VCTRL S1P S1N S1R S1R_BUF S2P S2N S3P S3N S4P S4N REF_R VDD VSS
+ f0=4e9 f1=-5e9 f2=0 v0=0.3 vddr=0.5 kappa=4.88 slope=40 cnode=50f

* tuning fit
* f(VCTRL) = f0 + f1*(VCTRL - v0) + f2*(VCTRL - v0)^2, held above 0.2 f0 so the ring never stops
.param gnode={cnode*kappa}
Bfreq freq VSS V = max(0.2*f0, f0 + f1*(v(VCTRL) - v0) + f2*(v(VCTRL) - v0)^2)
Rfreq freq VSS 1e6

* reference reshaped like a ring node
Brefp VSS REF_R I = gnode*v(freq)*(vddr*0.5*(1 + tanh(slope*(v(REF) - v(REFB))/v(VDD, VSS))) - v(REF_R))
Brefn VSS refb_r I = gnode*v(freq)*(vddr*0.5*(1 - tanh(slope*(v(REF) - v(REFB))/v(VDD, VSS))) - v(refb_r))
Cref REF_R VSS {cnode}
Crefb refb_r VSS {cnode}

* stage 1 with the injection mux
Bsel selfrac VSS V = min(1, max(0, v(SEL, VSS)/v(VDD, VSS)))
Rsel selfrac VSS 1e6
Bin1 in1 VSS V = v(selfrac)*(v(REF_R) - v(refb_r)) + (1 - v(selfrac))*(v(S4N) - v(S4P))
Rin1 in1 VSS 1e6
B1p VSS S1P I = gnode*v(freq)*(vddr*0.5*(1 + tanh(slope*v(in1)/vddr)) - v(S1P))
B1n VSS S1N I = gnode*v(freq)*(vddr*0.5*(1 - tanh(slope*v(in1)/vddr)) - v(S1N))

* free-running replica of stage 1
B1r VSS S1R I = gnode*v(freq)*(vddr*0.5*(1 + tanh(slope*(v(S4N) - v(S4P))/vddr)) - v(S1R))
* The replica's buffer is left out with the sampler, and its output is tied off.
Rs1r_buf S1R_BUF VSS 1e9

* stages 2 to 4
B2p VSS S2P I = gnode*v(freq)*(vddr*0.5*(1 + tanh(slope*(v(S1P) - v(S1N))/vddr)) - v(S2P))
B2n VSS S2N I = gnode*v(freq)*(vddr*0.5*(1 - tanh(slope*(v(S1P) - v(S1N))/vddr)) - v(S2N))
B3p VSS S3P I = gnode*v(freq)*(vddr*0.5*(1 + tanh(slope*(v(S2P) - v(S2N))/vddr)) - v(S3P))
B3n VSS S3N I = gnode*v(freq)*(vddr*0.5*(1 - tanh(slope*(v(S2P) - v(S2N))/vddr)) - v(S3N))
B4p VSS S4P I = gnode*v(freq)*(vddr*0.5*(1 + tanh(slope*(v(S3P) - v(S3N))/vddr)) - v(S4P))
B4n VSS S4N I = gnode*v(freq)*(vddr*0.5*(1 - tanh(slope*(v(S3P) - v(S3N))/vddr)) - v(S4N))

* node capacitance
C1p S1P VSS {cnode}
C1n S1N VSS {cnode}
C1r S1R VSS {cnode}
C2p S2P VSS {cnode}
C2n S2N VSS {cnode}
C3p S3P VSS {cnode}
C3n S3N VSS {cnode}
C4p S4P VSS {cnode}
C4n S4N VSS {cnode}
.ends ring_behav
