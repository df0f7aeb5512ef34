* filtered supply of the REF shaper
.subckt ref_supply VDDR VDDREF VDD VSS
Rfilt VDDR VDDREF {1e3*rscale}  $ 40 ns with the capacitors, ten reference periods; about 17 mV drop at 17 uA
* The capacitance is split between the rails at VDDREF's share of VDD, so VDDREF comes up
* with the supply ramp instead of charging through Rfilt for 40 ns.
Cup VDDREF VDD {25e-12*cscale}  $ 0.625 of the total, VDDREF over VDD at tt_25c
Cdn VDDREF VSS {15e-12*cscale}  $ with Cup, VDDREF ripple under 2.5 mV a reference period
.ends ref_supply
