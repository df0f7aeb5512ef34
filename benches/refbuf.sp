refbuf testbench: REF/REFB skew and edges
.param tper=4n
.param tedge=20p

* source through a kit inverter
Vdd vdd 0 {vdd}
Vin src 0 PULSE(0 {vdd} 200p {tedge} {tedge} {tper/2-tedge} {tper})
Nmsp ref_in src vdd vdd pmos_rvt l=20n nfin=2
Nmsn ref_in src 0 0 nmos_rvt l=20n nfin=2
Xbuf ref_in ref refb vdd 0 refbuf

* ring_inject inputs, main and replica together (estimate), plus select_logic CK on REF
Cref ref 0 {1.5f+0.5f}
Crefb refb 0 1.5f

.options method=trap
.tran 0.5p {200p+tper} 0 0.5p
.meas tran d_ref_rise trig v(ref_in) val={0.5*vdd} rise=1 targ v(ref) val={0.5*vdd} rise=1
.meas tran d_refb_fall trig v(ref_in) val={0.5*vdd} rise=1 targ v(refb) val={0.5*vdd} fall=1
.meas tran d_ref_fall trig v(ref_in) val={0.5*vdd} fall=1 targ v(ref) val={0.5*vdd} fall=1
.meas tran d_refb_rise trig v(ref_in) val={0.5*vdd} fall=1 targ v(refb) val={0.5*vdd} rise=1
.meas tran ref_rise trig v(ref) val={0.1*vdd} rise=1 targ v(ref) val={0.9*vdd} rise=1
.meas tran ref_fall trig v(ref) val={0.9*vdd} fall=1 targ v(ref) val={0.1*vdd} fall=1
.meas tran refb_rise trig v(refb) val={0.1*vdd} rise=1 targ v(refb) val={0.9*vdd} rise=1
.meas tran refb_fall trig v(refb) val={0.9*vdd} fall=1 targ v(refb) val={0.1*vdd} fall=1
.meas tran i_avg avg i(vdd) from=200p to={200p+tper}

.control
run
wrdata waves.txt v(ref) v(refb)
rusage tranpoints
quit
.endc
.end
