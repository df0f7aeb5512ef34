# Design failures

Each entry is a failure met while closing the first loop, with its cause and the fix that was kept. Figures are from schematic runs at the corner named.

## Ring

- **First cut far too slow.** The ring ran at 1.65 GHz at tt_25c. The rvt and lvt devices at 40 nm length could not drive the fixed out_buf and wire loads. All ring devices are now slvt at 20 nm, sized up five times for the power budget. Only the cross-coupled pair keeps 40 nm.
- **Header with a knee.** The first header was flat up to VCTRL = 0.3 V and then fell at 24 GHz/V, because the slvt tuning leg was too strong. The tuning leg is now lvt, and a large slvt diode leg sets the slow end of every band and keeps VDDR at 0.4 V or more.
- **Stage 1 faster than the others.** In band 15 at VDDR = 0.42 V ring_stage was 17.5 ps slower than ring_inject, because the series NMOS of the inject mux has VDD on its gate and the stage's copy has VDDR. That device was doubled and the stage widened, which leaves about 5 ps in the slowest band.
- **Replica lagging.** S1R lagged S1P by up to 1.5 ps with a weak SEL driver, because ring edges coupled through the enable devices into SEL. A stiff driver brings it under 0.5 ps.
- **Too little overlap at ss_125c.** The fastest band pair overlapped by 16 %. 10 fF of fixed capacitance per bank brought it to 60 %.
- **header_bias too slow.** A 16k/12k divider took 330 ns to pull the loop filter to VMID. It is now 1.6k/1.1k with a footer that turns it off while TRACK_EN is high.
- **Tuning bench would not start.** The operating point of the ring with its kit-inverter drivers did not converge. The bench supplies now ramp from zero, so the start is all zeros.

## Divider, select logic and trim

- **Self-correction did not correct.** The usual fix on bit 1 left 6- and 8-stage counters with cycles that never return, as an exhaustive search of all 256 states showed. Bit 0 now takes NOT MAJ(Q0b, Q3, Qlast), which returns every state within 5, 9 and 13 clocks for divide by 10, 12 and 16.
- **Majority gate fight.** An extra parallel device made pull-up and pull-down conduct together, and the ss_125c run skipped a state. The device was removed.
- **SEL window closed late.** SEL closed 118 ps after t0 at tt_25c, after IN_P had already fallen, because the close went through the divider's clock-to-output and the decode. A second latch, transparent while CK is high, now closes it three gates after CK rises (41 ps at tt_25c, 52 ps at ss_125c).
- **Uneven trim steps.** Steps ran from 0.41 to 1.28 ps because the MOS loads hung on floating switched nodes. The loads are now PMOS gates whose source and drain sit on their own trim bit, in exact 2/4/8/16/32 fin ratios, and the step is 0.84 to 0.93 ps at every corner.
- **Trim step spread over corners.** The resistor alone spread the step 1.5 to 1 between ss and ff. Resizing the output inverter moved its trip point so that the load stays inverted for a shorter part of the edge at ss, which brings the ratio to 1.07.
- **REF path 12 ps faster than FB (R2).** The replica select gate saw REF at full VDD swing and the FB gate a VDDR ring node, and the CK input stage is 12.3 ps faster for the VDD edge. No trim code changed the sign. The reference is now reshaped by a ring_stage on VDDR inside the ring level (REF_R), which drives both stage-1 mux inputs and the replica select gate, so both gates and both mux paths see the same kind of edge. The gate paths then match within 0.05 ps.

## Reference buffer, PFD, pump and filter

- **Pump amplifier out of range.** With one leg whose bias fell 50 times when INJ_EN was low, up and down currents split above VCTRL = 0.3 V, since the replica bias had to sit near VDD. Every leg now runs at the same current density, and INJ_EN switches in a 49-unit leg.
- **Shared switches spoiled matching.** Shared output switches dropped less voltage than the replica's, which gave -6 % mismatch with injection off. Each leg now has its own switch.
- **Idle big switches leaked at ss_125c.** The idle 98-fin leg leaked about 1 µA through its switch whenever UP was high. The big-leg switches are gated by INJ_EN and are rvt, which leaves +8.6 ps of pump null with injection off at ss_125c.
- **Switch edges kicked the bias.** Edges coupled through the large sources' gate capacitance into the bias nodes and moved the injection-on null to -22 ps. 0.1 pF on each bias node holds them.
- **Bench ran into ff_m40c convergence trouble.** Nodes between stacked off devices have almost no DC path at -40 °C. The pump bench uses rshunt = 1e10 and starts the PFD idle.
- **Pump bias slow to start.** In the closed loop the pump added about -29 fC (net UP) every reference cycle on top of the charge for the phase error, about -60 ps of PFD error, while the pump bench showed a null of -1.6 ps. VBP powered up at VDD through its capacitor, the 2 µA replica amplifier took about 80 ns to pull it down, and the pass device could not pass a bias that close to VDD, so the 49-unit DN source stayed off. Parking the big-leg gates also dumped charge on VBP when INJ_EN rose. The big-leg gates now sit on VBN and VBP, and each bias capacitor is split between the rails at the bias point's share of VDD, so the bias starts within 3 mV. The pump bench now follows the loop deck's power-up and measures the charge into the real filter, which catches the old fault (-117 ps).
- **R1 bypass too weak.** With 16-fin switches the bypass left about 480 Ω in the C1 branch. Each pump pulse then landed on C2 alone and relaxed over 1.2 ns, which raised the injection-on loop gain about five times and bent the ring period along each reference cycle (247 to 251.5 ps at tt_25c). The switches are now 256-fin lvt, 26 to 38 Ω over VCTRL 0.2 to 0.45 V, and the model carries that resistance in the injection-on loop.

## Sampler and output buffer

- **Buffer duty skew.** One mirror comparator into an inverter chain gave 44.6 to 48.6 % at tt_25c and 47.0 % at ss_125c with VDDR = 0.4 V, because the mirror makes one output edge slow. Two comparators with swapped inputs drive an inverter pair tied by a weak cross-coupled pair, so the output follows the crossing, and a wider driver PMOS centres the duty into 20 fF (50.0 to 51.7 %).
- **Sampler load asymmetry.** With CK's node driving both the input device and the latch tail, the offset moved from -0.08 to +0.77 ps over VDDR. The latch clock is now a NAND of both conditioned inputs, in two stacks of swapped order, so both nodes carry the same load (offset within 0.55 ps).

## Closing the loop

- **Loop deck would not start at its operating point.** With every block in, the transient's first point failed to converge ("timestep too small", node ref_in). The loop deck now ramps VDD from zero with uic, with only the filter capacitors preset to the wanted VCTRL, so every latch powers up as it would on silicon and START and RSTB bring the ring and divider to a known state.
- **First injection window one ring cycle early.** The transistor divider loses the first CK edge after RSTB rises, so the window state came one cycle before the reference edge and the PFD saw a 3.4 ns lead, which drove VCTRL to the rail. RSTB now rises half a period before the edge that enters the window state, and the behavioural divider holds its reset for one more edge to match.
- **Behavioural ring 10 % slow in the loop.** The behavioural ring's tuning was fitted on its own, but in the loop it carries the transistor loads of the select gate, sampler, buffers and wires. It is now run free in the settling deck itself, with those loads, and its speed scaled to the transistor ring's frequency at the start VCTRL.
- **Step limit.** A 5 ps maximum step stops the loop deck at the first reference edge ("timestep too small"). 3 ps runs through and agrees with 2 ps within 0.5 ps on the PFD error, at two thirds of the CPU.
- **Settling run calibration biased by an idle PFD.** The behavioural ring's free run has no reference edge, and the PFD can power up with DN set, so the pump drives VCTRL up by about 7 mV during the measured window and the scaled speed is about 1 % off. A correction to the window's mean VCTRL moved the tt_25c ring 1.2 % and the settling run then ran away, because the loop's capture range is narrow (next entry). The correction was taken out again, and the calibration is listed as open.
- **Run A outside the injection window at ss_125c (open).** Run A starts from the VCTRL that puts the ring bench on 4.0 GHz. In the loop the ring carries more load and the paths add their own skew, so the first PFD error is 55 ps (REF_R early) at ss_125c. The SEL window opens only about 60 ps before the replaced edge there, because the SEL driver is slow on 310 fins of mux gates, so REF_R arrives before SEL opens, the injection follows SEL instead of REF_R, and the error runs away to a cycle slip (55 to 271 ps in nine cycles). Starting run A from the settling run's final VCTRL was tried, but it ties run A to the calibration above. The window margin is listed in `signoff/pending`.
- **Two FB edges ended a whole bench.** A lost window in one transistor run raised an error that stopped every figure of the loop bench. Such a cycle is now reported and counted as a failed lock of that run only.
- **Lock check misreads a converging run (open).** At ff_m40c the settling run converges from -57 to -2.5 ps with the right count, but the check takes the final value from a first-order fit, which lies 0.5 ps beyond the last cycles, and the last corrections then look like the wrong sign. The check should judge the sign against the error's own last value once the run has settled.
