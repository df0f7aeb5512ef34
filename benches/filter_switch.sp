* loop filter with R1 bypassed: series resistance left in the C1 branch
.param vctrl=0.33
.param idrive=10u

Vdd vdd 0 {vdd}
Vinj inj_src 0 {vdd}
Rinj inj_src inj_en 1k

* a constant current ramps both capacitors once C2 has charged
Idrive 0 vctrl PWL(0 0 100p 0 110p {idrive})
Xfilter vctrl inj_en vdd 0 loop_filter

.ic v(vctrl)={vctrl} v(xfilter.vz)={vctrl}
.options method=trap
.tran 1p 2n 0 5p uic
.meas tran drop find par('v(vctrl)-v(xfilter.vz)') at=1.9n
.meas tran early find v(vctrl) at=1.5n
.meas tran late find v(vctrl) at=1.9n

.control
run
rusage tranpoints
quit
.endc
.end
