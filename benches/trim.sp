Trim delay testbench
.param t0=0
.param t1=0
.param t2=0
.param t3=0
.param t4=1
.param tstop=0.9e-9
.param tstep=0.5e-12

Vdd vdd 0 {vdd}

* FB-like pulse from a kit inverter, 20 ps source edges
* FB is high for half a ring period (119 ps at 4.2 GHz), so the pulse is 100 ps wide. The
* first edge waits 500 ps for the trim node to settle from the code bits' start-up kick.
Vin src 0 PULSE({vdd} 0 500p 20p 20p 100p 2n)
Rin src src_g 200
Ndp in src_g vdd vdd pmos_rvt l=20n nfin=3
Ndn in src_g 0 0 nmos_rvt l=20n nfin=2

* code through 200 ohm
Vb0 b0 0 {t0*vdd}
Rb0 b0 c0 200
Vb1 b1 0 {t1*vdd}
Rb1 b1 c1 200
Vb2 b2 0 {t2*vdd}
Rb2 b2 c2 200
Vb3 b3 0 {t3*vdd}
Rb3 b3 c3 200
Vb4 b4 0 {t4*vdd}
Rb4 b4 c4 200

xtrim in out c0 c1 c2 c3 c4 vdd 0 trim_delay
* PFD input, estimated
Cout out 0 1f

* The operating point fails to converge at ff_m40c in some decks, so every bench starts from uic.
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic
.meas tran trise trig v(in) val={vdd/2} rise=1 td=400p targ v(out) val={vdd/2} rise=1 td=400p
.meas tran tfall trig v(in) val={vdd/2} fall=1 td=400p targ v(out) val={vdd/2} fall=1 td=400p
.meas tran idd avg i(Vdd) from=400p to=900p

.control
run
rusage tranpoints
quit
.endc
.end
