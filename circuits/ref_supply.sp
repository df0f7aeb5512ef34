* filtered supply of the REF shaper
.subckt ref_supply VDDR VDDREF VDD VSS
Rfilt VDDR VDDREF {500*rscale}  $ 40 ns with the capacitors; about 20 mV drop at the two-stage shaper's 40 uA
* The capacitance is split between the rails at VDDREF's share of VDD, so VDDREF comes up
* with the supply ramp instead of charging through Rfilt for 40 ns.
Cup VDDREF VDD {50e-12*cscale}  $ 0.625 of the total, VDDREF over VDD at tt_25c
Cdn VDDREF VSS {30e-12*cscale}  $ VDDREF ripple near 1 mV at each shaper edge
.ends ref_supply
