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
- **Ring gain taken away from the operating point.** The blocks bench read each mode's VCTRL off straight lines between tuning points at 0.1, 0.3 and 0.5 V and took the gain there. The curves bend, so for 4.0 GHz that VCTRL was 6 mV (tt_25c) and 13 mV (ss_125c) above the one that gives 4.0 GHz, and the gain came out 1.9 % and 3.7 % low. The gain is now the slope of a parabola through three runs 15 mV apart, at the VCTRL where the parabola meets the mode's frequency.
- **Coarse step in the short tuning runs.** With the step limit at 8 ps for slow bands, ngspice stopped with "timestep too small" at the VCTRL node, and at 5.3 ps it did so in band 15 at tt_25c. The short runs now keep to 100 steps a cycle and at most 4 ps, which moves the frequency by 0.04 % at 2.5 GHz. At ff_m40c even 3.6 ps failed at times, so a run that fails is repeated at 2 ps and later runs of that corner stay below three quarters of the failed step.
- **VDDR alone could not take the ring's share of the strobe (R24).** The plan raised VDDR at the 4.0 GHz point until the ring's share fell to 1.2 ps sigma. In the mismatch bench with every buffer draw at zero (30 seeds, tt_25c, schematic), the committed ring gave 1.99 ps sigma in band 2 (VDDR 0.451 V) and 1.81 ps in band 3 (VDDR 0.488 V, scratch run at the same 4.0 GHz). That slope puts 1.2 ps near a VDDR of 0.69 V, beyond the header's headroom at ss_125c (VDD 0.665 V), and every step of VDDR costs power and band range at ss_125c. A run that kicked one device at a time by 15 mV showed where the share sits: the input NMOS and the input and series PMOS of stages 3 and 4, which drive the rails whose crossing CLK and DQS follow, 0.18 to 0.74 ps each, and the cross-coupled pair 0.11 to 0.28 ps each, while the dummy mux devices, the balance and replica load stages, the banks and the header add under 0.05 ps. Those devices are now drawn as fingers, each its own device (three on the input and series devices, two on the cross-coupled pair), in ring_stage and on ring_inject's ring path. The load and balance stages and the REF shaper use ring_load, the same stage with one device a group, whose test (`tests/test_cells.py`) holds it equal to ring_stage with the fingers merged. The ring level, with its replica's dummy buffer, grew from 305 to 336 transistors. Figures are in `doc/mismatch.md`.

## Divider, select logic and trim

- **Self-correction did not correct.** The usual fix on bit 1 left 6- and 8-stage counters with cycles that never return, as an exhaustive search of all 256 states showed. Bit 0 now takes NOT MAJ(Q0b, Q3, Qlast), which returns every state within 5, 9 and 13 clocks for divide by 10, 12 and 16.
- **Majority gate fight.** An extra parallel device made pull-up and pull-down conduct together, and the ss_125c run skipped a state. The device was removed.
- **SEL window closed late.** SEL closed 118 ps after t0 at tt_25c, after IN_P had already fallen, because the close went through the divider's clock-to-output and the decode. A second latch, transparent while CK is high, now closes it three gates after CK rises (41 ps at tt_25c, 52 ps at ss_125c).
- **SEL too slow on 310 fins (R12).** A 4-fin stacked gate drove the mux directly, so SEL opened about 90 ps after CK fell at ss_125c and a REF_R edge leading by more than about 50 ps was overtaken by SEL's own rise. The window is now CK's low half delayed by a tapered chain, 43 to 54 ps at ss_125c.
- **Window state decoded too late.** The divider's state bits settle about 60 to 70 ps after S1P at every corner, so the state 10..0 reached the window gate only as CK fell at 4.2 GHz, ss_125c, and stayed up into the next CK-low half, which opened a second window. The state 0..0 is now decoded a cycle earlier and registered on CK.
- **A held reset state opened a window every cycle.** With the registered decode, the state 0..0 held by RSTB gave a window and an FB pulse on every ring cycle, which upsets the PFD at start-up and held the ring on REF_R for 2 ns in one run. A second flip-flop blocks the window when the state was already 0..0 a cycle earlier, and START overrides it for the replica.
- **Window close before the free-running edge at 2.4 GHz (open).** The close is a fixed delay after CK rises, so in slow bands at ff_m40c it comes only 7 ps after the free-running S1P edge (select bench, 2.4 GHz), which leaves little room for a late REF_R.
- **SEL and SELB apart at the close.** SELB rose 11.6 to 19.4 ps before SEL fell at the window's close, because SEL's fall waits for sc's rise through a 4-fin pull-up while SELB rises one stage after sb. For those picoseconds both mux pull-ups of S1P are off. sc's pull-up went to 14 fins, SEL's pull-down to 24 and SELB's pull-up down to 14, and SELB's pull-down to 11 so that the opening stays matched. The close skew is now -0.7 to -1.4 ps at 2.4 and 4.2 GHz at every corner (select bench, schematic), held by the project row `select_close_skew`.
- **Window closing on the injected edge at 2.5 GHz (R19, open).** With the two-stage shaper the injected S1P edge has a ring edge's slope, which in the slow bands of divide by 10 takes about 80 ps. At ff_m40c the window then closed while S1P was still at its mid level, the handoff dipped it by about 20 mV, and its half period after the injected edge came out 4.97 ps short (c1r19 case). A 40 nm, 1-fin pull-up on sa (2 fins at 20 nm before) moved the close 9 to 18 ps later (select bench: 15.5, 40.5 and 21.6 ps after the replaced edge at 2.4 GHz at ff_m40c, ss_125c and tt_25c), and the case rose to +2.83 ps. What is left is the injected edge itself. REF_R swings to VDDREF, about 20 mV under VDDR, so the mux's reference-path NMOS pulls S1N down more weakly than the ring path, which leaves S1N late by about 2 ps. With 38 fins in place of 36 the case gives +2.29 ps, with 39 +2.05 ps and with 40 +1.79 ps, but at 39 and 40 fins the rail skew at tt_25c, N = 16 rises to 1.95 and 2.31 ps against R23's 2 ps. A 60 nm pull-up gave +1.97 ps with 38 fins but cut the close's margin before the next opposite edge at 4.2 GHz, ss_125c from 34.2 to 29.3 ps (25 asked). Halving the VDDREF filter's resistor to 250 ohm, which halves VDDREF's drop under VDDR at the same shaper current, gave +2.05 ps and a 2.03 ps skew at tt_25c, N = 16. We kept 38 fins and the 40 nm pull-up, which meets R19 in eight of the nine cases and misses ff_m40c, N = 10 by 0.29 ps. The close is a fixed delay after CK, and it will keep trading 2.5 GHz against 4.2 GHz until it follows the ring's period (design runs of `make review` and the select bench on the working tree of commit a664c90, schematic; the committed choice rerun whole on commit a7017ac).
- **Select ring bench missed its windows.** The first injection run of the ring level raised INJ_EN while the divider was held in reset, and its RSTB timing still followed the old decode, so the reference edges fell outside the windows and the run gave no result. The bench now releases RSTB between an S1P rise and the next CK rise, raises INJ_EN after the release, reads the first window after the release from the injection-off run and starts a separate reference train there, N ring periods apart.
- **REF_R edges slowed the ring (R19).** The shaper that makes REF_R sat on VDDR with a cap bank on each output, so every REF_R edge drew a stage's charge from VDDR at once. With injection off the ring slipped 3.5 to 8.1 ps at each REF_R edge, more in slow bands, and the falling edge half a reference period later did the same, which makes a pattern at the reference rate. A larger decoupling capacitor did not help, because the header must still replace the same charge (2 pF in place of 500 fF took the slip at tt_25c, N = 16 only from 4.3 to 3.9 ps). A shaper on its own header copy no longer moved the ring, but with almost no load that header rose towards VDD. The shaper now runs on VDDREF (`circuits/ref_supply.sp`), fed from VDDR through 1 kΩ and held by 40 pF, so each edge's charge comes from the local capacitor and VDDR supplies 17 to 29 µA as a steady current, which the loop takes as a fixed frequency offset. The capacitance is split between VDD and VSS at VDDREF's share of VDD, so VDDREF comes up with the supply ramp rather than 40 ns later. The slip is now within 0.16 ps at every corner and mode, and VDDREF sits 17 to 23 mV under VDDR with under 2.5 mV of ripple (select ring bench). The REF path through the replica select gate is then slower, and the trim null moves from code 16 to codes 24 to 26 (R2, with the select trim bench's REF path shaper 20 mV under VDDR). The replica trim delay in the PFD's REF path is therefore fixed at code 8 instead of 16, which puts FB minus the REF path at code 16 back to -1.3, -1.9 and +0.3 ps at tt_25c, ss_125c and ff_m40c.
- **Injected edge skewed between its rails (R19, open).** With the slip gone, the S1P half period after the injected edge is still 4.8 to 9.4 ps long, while the half period of the S1P and S1N crossing is within 1.9 ps of the free-running one at S1 and at S2, which drives CLK. At the ring's mid level S1N falls within 3 ps of S1P's rise in free run, but after an injected edge S1P rises 8 to 19 ps before S1N falls, so the injected S1P rise comes early against its own crossing (c1r19 case). out_buf switches at the crossing and does not see it, but the sampler compares S1P alone with S1R, so calibration would set the injected crossing late by about that difference, a step once a reference period. The difference grows as REF_R's high level falls under VDDR, about 0.1 ps a mV (at tt_25c, N = 16: 3.2 ps with REF_R at VDDR, 5.9 ps 17 mV under it, 7.5 ps 34 mV under it). The fix belongs to stage 1 and the shaper, whose injected edge must carry a free-running edge's skew between its rails. The loop shows it: in the CI run of commit b7343c7 the spur is -32.2, -31.5 and -31.1 dBc at tt_25c, ss_125c and ff_m40c, and in a design run at tt_25c CLK_OUT's injected period was 6.3 ps longer than the ring's own while the sampler saw S1P within 0.3 ps of S1R. A two-stage shaper was tried next (below).
- **Injected edge with the wrong rail skew (R19, open).** The cause is the shaper. In free run stage 1 sees S4P fall a little before S4N rises, while the shaper, fed from the full-swing REF and REFB, drops REFB_R about 20 ps ahead of REF_R, so after an injected edge S1N falls 10 to 18 ps later against S1P's rise than in free run (the new skew figure of the c1r19 case, every corner and mode). The sampler lines up S1P with S1R, so the crossing that stage 2 and CLK_OUT follow lands late by 5.4, 7.3 and 9.4 ps at tt_25c (N = 16, 12, 10), which is the 6.3 ps long injected period seen in the loop and most of the spur. A second banked ring_stage on VDDREF after the first brings the rail skew within 1.2 ps of free run at every corner and mode, and the S2 crossing within 1 ps, with two small capacitors on the middle nodes (10 fF to VDD, 5 fF to VSS) against a false REF_R edge during the supply ramp and the filter at 500 Ω and 80 pF to hold the slip at a REF_R edge to 0.24 ps. S1P's half period after the injected edge was then within 2 ps in six of the nine cases but long by 3.15 ps (tt_25c, N = 10), 2.67 and 4.79 ps (ff_m40c, N = 12 and 10). There SELB rises about 12 ps before SEL falls at the window's close, and S1P stalls at 0.32 V with no pull-up; the fix belongs in select_logic. The same change moved the REF path against the FB path by 9 to 17 ps (R2's null from code 16 to about 27 at tt_25c and past 31 at ss_125c) and cut the select bench's REF_R lead at 2.4 GHz under T/8, so it was not taken into the core (scratch runs of `divsel.ring_select` and the select and select trim benches, schematic; the loop was not run with it). On the way, two plain banked stages pulled REF_R to its mid level during the supply ramp and the bench counted a false edge (hence the two capacitors), light middle nodes without banks let the skew drift 2 to 3 ps across bands, 500 Ω with 40 pF tripled the slip, and a third stage overshot the skew in a scratch deck of stage 1 alone. The skew figure stays in the c1r19 case.
- **Uneven trim steps.** Steps ran from 0.41 to 1.28 ps because the MOS loads hung on floating switched nodes. The loads are now PMOS gates whose source and drain sit on their own trim bit, in exact 2/4/8/16/32 fin ratios, and the step is 0.84 to 0.93 ps at every corner.
- **Trim step spread over corners.** The resistor alone spread the step 1.5 to 1 between ss and ff. Resizing the output inverter moved its trip point so that the load stays inverted for a shorter part of the edge at ss, which brings the ratio to 1.07.
- **REF path 12 ps faster than FB (R2).** The replica select gate saw REF at full VDD swing and the FB gate a VDDR ring node, and the CK input stage is 12.3 ps faster for the VDD edge. No trim code changed the sign. The reference is now reshaped by a ring_stage on VDDR inside the ring level (REF_R), which drives both stage-1 mux inputs and the replica select gate, so both gates and both mux paths see the same kind of edge. The gate paths then match within 0.05 ps.

- **Two-stage REF shaper with matched SEL and SELB (first design runs, netlist not kept).** A shaper input stage on VDDREF (a ring stage's pull-up and pull-down without the cross-coupled pair, rvt input NMOS, banks on its outputs, 15 fF to VDD and VSS on its two middle nodes against a false REF_R edge in the supply ramp) ahead of the ring_load that drives REF_R brought stage 1's rail skew after an injected edge within 2 ps of free run in seven of the nine corner and mode cases (-2.20 ps at ss_125c and -3.31 ps at ff_m40c, both N = 10, where it was -10.6 to -18.5 ps), S1P's half period after the injected edge within 2 ps in six (2.16 ps at tt_25c, N = 10, 2.25 and 3.90 ps at ff_m40c, N = 12 and 10, where it was 5 to 9.6 ps), and the S2 crossing within 0.9 ps. SEL and SELB were resized to cross within 1.6 ps at the window's close, the window's opening moved about 5 ps later, which took the ff_rc_high select bench's capture error from 89.1 to -0.46 ps, and the replica trim moved to code 24 because REF_R through the mux is 15 to 21 ps slower than S4N through the ring path (R2 nulls near codes 15.6, 17.1 and 14.4). These are design runs (`make review` cases c1r19 and r2, the select bench, schematic); no loop run was made with them, so they were not taken into the core with this work (`select_half_period`, `crossing_select_edge`).
- **Two-stage REF shaper taken into the core (R19, R23).** The shaper is now its own cell, `circuits/ref_shaper.sp`: a level stage on VDDREF with rvt input NMOS and banked middle nodes, then a ring_load with banks that drives REF_R and REFB_R. We tried four level stages at tt_25c, N = 16, with the rest of the ring as committed (`make review` case c1r19, schematic). The balance between the level stage's pull-down and pull-up trades stage 1's rail skew after an injected edge against the delay from REF_R's rise to the injected S1 crossing. With rvt input NMOS of 36 fins the skew error was +0.1 to +1.0 ps and the crossing came 13.7 ps later after REF_R than the free-running crossing after CK. With 36 sram fins it was -1.0 to -1.5 ps and 11.3 ps, with 16 rvt fins -5.3 to -5.7 ps and 7.1 ps, and with 12 rvt fins under 100-fin pull-ups -11.3 ps and 2.4 ps, which is the old shaper's skew again. We kept 36 rvt fins, because the skew is what R23 asks for and the trim can take a fixed delay. That delay is the REF_R path's excess in the c1r19 output, 13.3 to 18.6 ps over the modes and corners, so the replica trim in the PFD's REF path moved from code 8 to 24. The loop bench at tt_25c then put the static offset at -5.01 ps at code 16 and TRIM at 21, and gave a spur of -52.5 dBc with CLK_OUT's injected period 0.79 ps short of its mean, S1P alone 0.95 ps early against S1R and a model error of 13.98 % (design run of `signoff sim` on the working tree of commit a664c90, with the 36-fin reference-path NMOS and the close as it was then, 4929 CPU s). The second stage draws a second stage's edge charge from VDDREF, so the filter went from 1 kohm and 40 pF to 500 ohm and 80 pF, which keeps VDDREF 17 to 24 mV under VDDR and the time constant at 40 ns. The ring's slip at a REF_R edge with injection off stays within 0.35 ps (c1r19 case, every mode and corner).
- **The c1r19 case aimed from the old shaper.** The case aimed the first injected edge from a fixed fraction of stage 1's delay fitted to the single-stage shaper, and with the new shaper the first edge landed 18 to 43 ps late, which made a phase step that the half period then carried. The case now makes two injection runs. The first is aimed as before (with the fraction refitted), and the second moves the first edge and the train's spacing so that every injected S1 crossing lands on the free-running one, where the calibration on the buffered crossings holds it in the loop. It also took tt_25c's divide-by-10 run to band 6, because in band 7 the resized ring ran 11.9 cycles a reference period, too close to 10 to tell injection from none.

## Reference buffer, PFD, pump and filter

- **Pump amplifier out of range.** With one leg whose bias fell 50 times when INJ_EN was low, up and down currents split above VCTRL = 0.3 V, since the replica bias had to sit near VDD. Every leg now runs at the same current density, and INJ_EN switches in a 49-unit leg.
- **Shared switches spoiled matching.** Shared output switches dropped less voltage than the replica's, which gave -6 % mismatch with injection off. Each leg now has its own switch.
- **Idle big switches leaked at ss_125c.** The idle 98-fin leg leaked about 1 µA through its switch whenever UP was high. The big-leg switches are gated by INJ_EN and are rvt, which leaves +8.6 ps of pump null with injection off at ss_125c.
- **Switch edges kicked the bias.** Edges coupled through the large sources' gate capacitance into the bias nodes and moved the injection-on null to -22 ps. 0.1 pF on each bias node holds them.
- **Bench ran into ff_m40c convergence trouble.** Nodes between stacked off devices have almost no DC path at -40 °C. The pump bench uses rshunt = 1e10 and starts the PFD idle.
- **Pump bias slow to start.** In the closed loop the pump added about -29 fC (net UP) every reference cycle on top of the charge for the phase error, about -60 ps of PFD error, while the pump bench showed a null of -1.6 ps. VBP powered up at VDD through its capacitor, the 2 µA replica amplifier took about 80 ns to pull it down, and the pass device could not pass a bias that close to VDD, so the 49-unit DN source stayed off. Parking the big-leg gates also dumped charge on VBP when INJ_EN rose. The big-leg gates now sit on VBN and VBP, and each bias capacitor is split between the rails at the bias point's share of VDD, so the bias starts within 3 mV. The pump bench now follows the loop deck's power-up and measures the charge into the real filter, which catches the old fault (-117 ps).
- **R1 bypass too weak.** With 16-fin switches the bypass left about 480 Ω in the C1 branch. Each pump pulse then landed on C2 alone and relaxed over 1.2 ns, which raised the injection-on loop gain about five times and bent the ring period along each reference cycle (247 to 251.5 ps at tt_25c). The switches are now 256-fin lvt, 26 to 38 Ω over VCTRL 0.2 to 0.45 V, and the model carries that resistance in the injection-on loop.
- **One pump setting for every corner (R13).** With one pump current the injection-on bandwidth ran from 1.2 MHz at ss_125c to 6.4 MHz at ff_m40c. The pump now takes a 2-bit ICP code that switches three more resistors in parallel with the bias resistor, thermometer decoded, so each step could be set on its own. The bias diode is a copy of the unit leg with its switch held on, so every leg and the replica follow the bias at any code. The injection-on transfer gain at ss_125c is 336, 412, 526 and 739 µA for codes 0 to 3. Code 3 has a step of about 1.5 rather than 1.41, because ss_125c needs it for the 2.5 MHz floor.
- **Up and down split near the rails.** The first pump's currents differed by 17 % (injection off) and 19 % (on) at VCTRL 0.1 V at ss_125c, because the replica amplifier's 100 nm inputs sat at unequal drain voltages and left VR 8 to 22 mV under VCTRL. The inputs are now 200 nm with 200 nm lvt loads, and VR follows within 3 mV from 0.15 to 0.45 V. Slvt loads of the same length leaked enough to lose VBP at 0.1 V. The worst split over 0.1 to 0.5 V at ff_m40c is now 1.0 to 4.3 % at every code, but at ss_125c it is still 6 to 9.5 % at codes 0 to 2 with injection on (open).
- **Code 3 out of headroom at ss_125c (open).** Code 3 carries about 2.2 times the first pump's current. The switches were doubled for it, but at ss_125c the source still leaves the amplifier's range near VCTRL 0.5 V, and up and down split by 22 % (injection off) and 26 % (on) there. At tt_25c code 3 splits by 6.8 and 9.7 %. At VCTRL 0.3 V they agree within 4 % everywhere.
- **Pump bias slow again.** With 1-fin 200 nm inputs the replica amplifier carried too little current to move VBP to the operating point of the end codes within the 12 ns that the bench and the loop deck allow after the supply ramp. At ss_125c the code-3 null was -13.2 ps and its transfer gain 13 % under the static current. Inputs of 10 fins with 80-fin loads keep the same ratio and bring the code-3 null to -0.7 ps and its gain within 5 % of the static current (739 against 777 µA). Code 0 at ss_125c still reads 19 % over its static current in the bench.
- **Idle big-leg leakage (open).** The doubled rvt switches of the idle 49-unit leg leak twice as much, and at ss_125c the injection-off null is 35, 27, 19 and 10 ps at codes 0 to 3 (8.6 ps with the first pump). The table uses code 3 at ss_125c, but injection is enabled from that offset, which takes part of the window's lead (R12).
- **Pump bias settling for 10 to 55 ns after the supply ramp.** VBN came from one 2-fin diode carrying the code's current (6 to 34 µA) against its 0.6 pF, a time constant of 4.5 ns at code 1, tt_25c, and about 9 ns at code 0, ss_125c, and VBP follows VBN through the replica. From its start at half of VDD, VBN took 25 ns to come within 0.2 mV at code 1, tt_25c, and 54 ns at code 0, ss_125c (pump start bench), so the pump's null drifted through the first 10 to 25 reference cycles of every transistor run. It also biased the pump bench, which measures 8 to 16 ns after the ramp: at code 0, ss_125c the transfer gain read 20 % over the static current. The bias network now has three unit copies at every code, 3.5 more at codes 0 and 1, and 2 more at code 0, so VBN stays where it was (within 0.2 mV) with the same capacitance, and the drain kicks on it are unchanged. Each extra copy holds its own node at VBN and joins it through a pass switch that carries no DC current. VBP's capacitors now start it at a third of VDD, under every code's bias point, because the amplifier pulls VBP down slowly. Both nodes now settle within 0.2 mV in 2.5 to 7.8 ns at every code and corner except code 3 at ss_125c (below), and the bias draws 15 to 56 µW more. The transfer gains now come within 1.1 % of the static currents at tt_25c and ss_125c and within 3.3 % at ff_m40c, where they were up to 20 % over (at code 0, ss_125c, 5.81 µA against 5.82 µA static, and the old pump measured 40 ns later gives 5.84 µA).
- **Code 3 bias slow at ss_125c (open).** At code 3, ss_125c, VBN still needs 9.5 ns and VBP 12.3 ns to settle within 0.2 mV. VBN starts 73 mV below its bias point there, its time constant is still 1.6 ns, and VBP moves about five times as much as VBN. About five units at code 3 would fix it, at about 50 µW more at ff_m40c.

- **PFD pulses with tracking off (R27).** The PFD had no enable, so with TRACK_EN low it still pumped on every FB edge into the VCTRL that header_bias holds. It now has an EN port (`pfd REF FB EN UP UPB DN DNB VDD VSS`), which the core ties to TRACK_EN. The inverter that drives the reset R is now a NAND of RB0 and EN, so EN low holds both flops in reset. The NMOS stack keeps one fin on R, so the reset pulse stays as it was (57.4 against 57.0 ps on UP at tt_25c, code 1, with injection off). The pump bench has a TRACK_EN low case. With REF and FB 20 and 100 ps apart on either side, UP and DN stay under 12 µV at every corner, and the pump moves -8.3 aC (tt_25c), -85 aC (ss_125c) and +15 aC (ff_m40c) a cycle, which is its idle leakage (`pump.pfd_held`, code 1).
- **Switch flavour split the on-mode currents.** The big leg had rvt switches and the replica lvt ones, so with injection on up and down differed by 2 to 4 % even at VCTRL 0.3 V. Every switch now has the flavour and fin ratio of the replica's. The NMOS switches are lvt like the bias diode's, so the currents stay where they were. The PMOS switches are rvt and as wide as their sources' sinks, because at ss_125c a half-width switch dropped about 100 mV and left code 3 no headroom at VCTRL 0.5 V.
- **Idle leakage of the big leg (mended).** An lvt big-leg sink switch on its own would leak about 0.3 µA out of VCTRL at ss_125c. The rvt source switch, now twice as wide, leaks about as much into it, so the leaks cancel. The injection-off null at ss_125c is now -9.0, -6.6, -5.1 and -4.6 ps at codes 0 to 3 (it was +39.5, +28.1, +19.3 and +11.2 ps). At ff_m40c it moved from about 0 to +4.5, +3.2, +1.7 and +0.5 ps. The cause there is switch timing, not leakage: DNB now drives a 4-fin rvt switch where it drove a 2-fin lvt one. All these come from `python3 -m lemclk.icp measure`.
- **Up and down split at the ends of the VCTRL range (mended).** The replica amplifier leaves VR under VCTRL by about 10 mV at VCTRL 0.1 V at ss_125c. There the load diode carries so little current that its drain sits under 60 mV from VDD, and the mirror gives the output side more current. At VCTRL 0.5 V with code 3 the amplifier ran out of swing, and VR fell 36 to 76 mV short. The sources now have three times the sink fins, so VBP stays higher, and the top of the range is within 5 % except code 3 with injection off (5.4 %). The bottom still misses at ss_125c, by 5.2 to 8.7 % at codes 1 to 3 at VCTRL 0.10 V, and from 0.12 V up every code is within 5 %. Other tries did not help. Weaker or rvt loads fixed the bottom but lost code 0 at the top (-6 to -27 %). Longer amplifier devices made no difference. A second gain stage (a copy of the output branch after it) put every code within 2.8 % at DC, but with 0.6 pF on VBP the loop went into a 15 mV relaxation oscillation, and Miller capacitors or a gain resistor made it worse. A complementary input pair was also worse. An amplifier with more current and its own compensation is the likely fix (scratch runs in build/scratch of wt-pump). The amplifier now has a PMOS pair with a 10 µA tail beside the NMOS pair, folded into the same mirror through NMOS diodes, so the mirror runs at the tail's current at the bottom of the range. The NMOS pair is rvt and holds the top alone. Over VCTRL 0.1 to 0.5 V the worst split is now 3.1 % at ss_125c (code 3, injection off, 0.5 V), 0.97 % at tt_25c and 0.60 % at ff_m40c, where it was 8.7, 3.2 and 2.5 % (design runs of `python3 -m lemclk.pump` at each corner on the working tree of commit 1c1fc70, schematic).
- **PMOS pair driving VBP directly.** (Design runs of the pump bench at ss_125c on the working tree of commit 1c1fc70, schematic, as the two entries below.) The first PMOS pair pushed its output straight into VBP. VBP cannot rise above the pair's tail node, about 0.39 V at VCTRL 0.1 V, and codes 0 to 2 need 0.41 to 0.45 V there, so VR sat 100 to 130 mV over VCTRL. The pair now drives two NMOS diodes, and the mirrors fold both halves into the NMOS pair's load.
- **Folded PMOS pair in triode.** With 4-fin rvt diodes under the PMOS pair, the diodes sat at 0.37 V and the inputs had about 25 mV across them at VCTRL 0.1 V. The pair then barely followed its gates, and VR fell 26 to 40 mV short at ss_125c. The diodes are now 16-fin slvt, at about 0.19 V.
- **Replica loop ringing with 200 nm amplifier devices.** The two-pair amplifier met the DC split at 200 nm, but its input gates on VR and the mirror gates slowed the loop's second pole. VBP rang at about 400 MHz after the supply ramp, code 0 at ss_125c took 8.4 ns to settle, and the loop margin fell to 21° at VCTRL 0.4 V. Loop-gain runs broken at the replica source's gate gave only 3.5°, 17° and 38° for the old amplifier at ff_m40c, tt_25c and ss_125c (code 0, 0.4 V). Every amplifier device is now 60 nm long with a third of the fins, which keeps the DC figures and gives 46°, 56° and 72° there (scratch AC and transient runs on the working tree of commit 1c1fc70, schematic, not part of any bench).
- **Code-3 bias slow after the supply ramp (mended).** VBN starts at half of VDD, and code 3's bias point is furthest from it, so with three diode units VBN took 9.5 ns to settle at ss_125c. A 3-unit copy switched in at code 3 (4.2 kΩ, at the main diode's current density at tt_25c, so VBN moves under 0.6 mV) brings it to 6.3 ns. It costs about 48 µW at code 3 at tt_25c (pump 144 against 96 µW).
- **Lowest pump code too strong for ff_m40c's transistor loop (R31, mended).** Code 0 sat about sqrt(2) under code 1, 487 µA with injection on at ff_m40c, and the ICP table uses code 0 at the 4 GHz point there. In the CI run of commit b876f40 (schematic) run A's decay, A less B with its end free, was 0.1380 a cycle at ff_m40c, an injection-on crossover of 5.50 MHz: inside the row's 6 MHz, but not under the 5.2 MHz that leaves 15 % to spare, and the fit to zero (below, Run A at both signs) reads 0.1517 there, faster still. Code 0 is now 0.57 of code 1: its three bias resistors (rcode0, rlow0, rzero0) are 1.3 times larger, and rcode1 and rlow1 are smaller so that the parallel sums of codes 1 to 3 stay as they were. `python3 -m lemclk.icp measure` at every corner (design runs, schematic) gives code 0 with injection on at 295, 239 and 390 µA at tt_25c, ss_125c and ff_m40c, against 366, 294 and 487 µA before, and codes 1 to 3 within 0.3 % of before. The ICP table, regenerated from the new figures, changes only N = 10, band 10, from code 0 to 1. Code 0's bias settles more slowly after the supply ramp, VBN within 0.2 mV in 8.2 ns at ss_125c (7.2 before) and 2.8 ns at ff_m40c (2.5) (pump start bench, `python3 -m lemclk.pump_start`, design runs on the working tree before commit 3cf4a8f, schematic), inside the 12 ns that the benches and the loop deck allow. In the CI run of commit 3cf4a8f (SIGNOFF PASS, schematic) the loop at ff_m40c runs at 388.5 µA, run A decays 0.1219 a cycle (fit to zero), a crossover of 4.86 MHz, 19 % under 6 MHz, and the model's g, 0.1139, lies 6.6 % under it; the model's step differs from run A's by 3.9 %. The blocks bench at ff_m40c gives 2.58 to 3.79 MHz and 57.7 to 88.1° over both modes and every N (3.11 to 4.73 MHz and 59.7 to 87.7° before), and lock from reset takes 2.712 µs (2.52 before), because injection starts 136 ns later at the slower injection-off loop and the TRIM search ends 360 ns later; relock takes 2.676 µs. Run B's spur at ff_m40c moved from -60.3 to -54.4 dBc: CLK_OUT's injected period is now 0.65 ps short (0.06 before), S1P against S1R is -1.42 ps (-0.54) and VDDR's ripple 3.09 mV (2.53). Why a smaller pump current moves these was not traced; the spur keeps 19.4 dB to the -35 dBc row. tt_25c and ss_125c use codes 1 and 3, and their loop figures moved by hundredths (spur -50.87 and -68.50 dBc against -50.87 and -68.44, run A's decays the same to four digits).

## Sampler and output buffer

- **Fifth OFS bit with one device a load (R30, design run).** With each OFS bit's load drawn as one device, the mismatch bench left 1.53 ps after OFS and one trim step on seed 11, over R21's 1.5 ps. A single 15 mV draw on the 48-fin load of the new bit moves the 15 to 16 carry by 0.18 ps, and over the 30 seeds that carry stepped 0.59 to 1.26 ps. Building every load of both inputs from 3-fin unit fingers, each with its own draw, gave 1.29 ps and left the nominal nulls as they were (mismatch and edges benches at tt_25c through `signoff sim`, schematic, on a branch of commit 3a57f2f; not in the core, `ofs_reach_spare`).
- **Buffer duty skew.** One mirror comparator into an inverter chain gave 44.6 to 48.6 % at tt_25c and 47.0 % at ss_125c with VDDR = 0.4 V, because the mirror makes one output edge slow. Two comparators with swapped inputs drive an inverter pair tied by a weak cross-coupled pair, so the output follows the crossing, and a wider driver PMOS centres the duty into 20 fF (50.0 to 51.7 %).
- **Comparator buffer replaced by AC-coupled inverters (R24).** The two PMOS-input comparators with 3-fin pairs and mirrors gave three quarters of the strobe's worst seed. out_buf now couples each rail through 0.6 fF into an slvt inverter self-biased through 250 kohm, so each input rests at its own inverter's trip point, then a latch-coupled inverter pair and the driver. A threshold draw still moves the edge by about ΔVm over the input's slope plus 2·VDD/T, because the self-bias holds the inverter's mean output, not its trip, at the input's bias (one 15 mV draw moved the edges by 0.5 to 0.6 ps in a probe). Drawn as single devices, the two buffers gave 1.16 ps sigma over the 30 seeds with the ring's draws at zero, against the plan's 1.0 ps, so the first and second stages and the driver are drawn as fingers (0.59 ps sigma). Rf at 500 and 350 kohm kept the bias moving past the ring and buffer deck's settling rule at ss_125c (the period moved by 0.42 and 0.27 % after 0.8 ns), and 2 Mohm took about 3 ns. A lower Rf makes the edge follow the rail's slope more, and S4's edges are faster than S2's, so the strobe error without mismatch is 1.4 ps at tt_25c against 0.2 ps with the comparators. A larger cross-coupled pair, or one on the first stage's outputs, a larger second stage and driver, a four-stage chain, and a 1-fin first stage with 0.9 fF all did no better. With the clock stopped for 200 ns the latch holds OUT at a rail with no crossing at every corner, and from a 100 ns supply ramp OUT is clean before the ramp ends (scratch decks, schematic). The dummies on S1, S3 and S1R use out_buf_load, the same buffer with one device a group.
- **Sampler load asymmetry.** With CK's node driving both the input device and the latch tail, the offset moved from -0.08 to +0.77 ps over VDDR. The latch clock is now a NAND of both conditioned inputs, in two stacks of swapped order, so both nodes carry the same load (offset within 0.55 ps). The windowed sampler below clocks the latch from its arm instead.
- **Sampler decided every ring cycle (C2).** The first sampler ran on every edge, so the decision of the injected cycle was overwritten long before REF sampled it. Matched NAND gates on CK and D now pass only the window's edge pair.
- **Window too short for the gated sampler.** With the gates simply opened by WIN, WIN had to stay high about 15 ps past the later input's mid-swing at tt_25c, and when it closed 10 ps after, no decision was made at all. A window that closes a fixed delay after the ring edge, as SEL first did, can end right at the replaced edge in the slow modes. An arm latch now opens the gates with WIN and closes them only once WIN is low and the arbiter has decided, so the decision holds even when WIN closes 50 ps before the edges.
- **Trim loads on the code lines.** PMOS gate loads with source and drain on the OFS lines, as in the trim delay, drew their channel charge from the code lines. With one-fin drivers the lines bounced by 0.16 V and the code 8 null moved to +0.68 ps (-0.02 ps with ideal lines). The loads then hung behind switches, and a switched-off load floated with the charge of the last window, so the code 8 null moved between +0.33 and +1.99 ps with the codes of the windows before it. Each load now has its own inverter, which holds it at VDD or VSS, and the D side has the same loads with tied inverters. The code 8 null is -0.02 ps whatever the drivers and the order.
- **Sampler mismatch larger than planned (open).** With 15 mV on one device at a time, three devices of each side move the null by 0.6 to 0.8 ps (the ring-edge input NMOS, the pull-up that drives the trim loads, the input pair), which gives about 1.8 ps sigma for the sampler alone (1.6 ps over five seeds at tt_25c) against the 0.9 ps planned. The model draws the same sigma for every device whatever its size, so wider devices do not help in simulation. OFS covers it, but together with the stage 1 against replica mismatch the worst of 30 seeds may pass the OFS range at ff_m40c (-5.4 to +4.9 ps). The mismatch bench must show it.

- **Buffered lag shifted by the edge before (sampler bench).** With the buffers in the sampler bench, the lag at the sampler's pins came out up to 2 ps away from the lag at the sources, and the mismatch bench's grid found Q not monotonic in lag. out_buf's coupled input remembers the edge before, and the bench's edges between windows led 15 ps the other way, which moved the buffered lag by about 7 % of the change. In the ring the edges ahead of the sampled one carry the same offset, so the two periods ahead of a window now carry its lag, and the pins then follow the sources within about 0.1 ps. An injected edge follows free-running edges, so the capture case's T/8-early window takes no lag ahead of it. With that window's lag ahead of it, D's fall came 49 ps after CK's, EN opened on D still high, and Q came out wrong at ff_m40c, 2.4 GHz, WIN early (edges bench on fce38d5).
- **Sampler runs stopped at ff_m40c.** With the buffers on CK and D the sampler bench stopped with "timestep too small" at a 2 ps step limit at ff_m40c, under both the trapezoid rule and gear, and a mismatch sampler run stopped at 4 ps at tt_25c. The sampler bench now takes 4/3 ps at ff and 2 ps elsewhere, the mismatch bench's sampler runs included (`sampbuf.sampler_step`).

## Closing the loop

- **Loop deck would not start at its operating point.** With every block in, the transient's first point failed to converge ("timestep too small", node ref_in). The loop deck now ramps VDD from zero with uic, with only the filter capacitors preset to the wanted VCTRL, so every latch powers up as it would on silicon and START and RSTB bring the ring and divider to a known state.
- **First injection window one ring cycle early.** The transistor divider loses the first CK edge after RSTB rises, so the window state came one cycle before the reference edge and the PFD saw a 3.4 ns lead, which drove VCTRL to the rail. RSTB now rises half a period before the edge that enters the window state, and the behavioural divider holds its reset for one more edge to match.
- **PFD held DN for the first reference period.** With the registered window decode of the select logic, an FB edge passed just after START fell, while the replica select gate passes REF only from its second edge, so DN stayed on until the next reference edge. With INJ_EN raised in that period the big leg drove VCTRL up 75 mV, and with it low the R1 drop slowed the ring by about 10 %. The loop deck now gives one arming REF pulse under START, so the replica passes the first edge and the PFD is reset there, and RSTB rises under START before that pulse, so that the divider counts from it and no window opens while it is held in reset. START falls 130 ps after the reference edge instead of 50 ps, once the injected edge is through stage 1.
- **Behavioural ring 10 % slow in the loop.** The behavioural ring's tuning was fitted on its own, but in the loop it carries the transistor loads of the select gate, sampler, buffers and wires. It is now scaled in the settling deck itself, with those loads, to the transistor ring's own tuning line in the loop, which the secant runs give from the middle of each reference period.
- **Step limit.** A 5 ps maximum step stops the loop deck at the first reference edge ("timestep too small"). 3 ps runs through and agrees with 2 ps within 0.5 ps on the PFD error, at two thirds of the CPU.
- **Cheaper steps tried (R17).** The transistor deck takes about 1360 steps a reference cycle at the 3 ps limit, 1.1 million device-steps, with 4.1 Newton iterations a step. A 4 or 5 ps limit still stops with "timestep too small" (node ref_in) within 2 ns, with Sparse or KLU, trapezoidal or Gear, and with 2 fF on the reference input. reltol = 2e-3 and device bypass gave no saving, and KLU about 5 % but a singular matrix at a trim load's internal node in the behavioural deck, so the deck keeps Sparse 1.3, trapezoidal and 3 ps. The saving comes from the runs instead: one reference cycle of preamble, a six-run ring search, five-cycle secant runs, and runs B and A as one run. Tried again later on the loop deck of the reworked bench, 5-cycle runs: 10 fF on REF_IN, a 1 ns supply ramp, no arming pulse, no rshunt, a 0.1 ps print step, delmin = 1e-16, and Gear at 5 and 6 ps at tt_25c, and 2.5 and 3 ps at ff_m40c. Every one stopped with "timestep too small" at ref_in between 0.1 and 1.8 ns, so tt_25c and ss_125c stay at 3 ps and ff_m40c at 2 ps.
- **Settling run calibration biased by an idle PFD (R16).** The behavioural ring's free run had no reference edge, and the PFD could power up with DN set, so the pump drove VCTRL up by about 7 mV during the measured window and the scaled speed was about 1 % off. With the new select logic the divider's reset also passes an FB edge, so a free run cannot keep the PFD idle at all. The calibration is now a short run of the settling deck with injection off: the PFD acts only at the reference edges, and the ring's frequency is taken in the middle of each reference period, where UP and DN are checked low, against the mean VCTRL there.
- **Settling run stuck at its first window.** Started 20 ps slow, the behavioural ring met its first window with REF_R about 90 ps ahead, because its first period after START is about 15 ps long. Stage 1's low half was then cut to 57 ps, too short to reach S4N through the three behavioural stages, so CK never rose and the window never closed. The settling run now starts 20 ps fast.
- **Run A outside the injection window at ss_125c (R14).** Run A started from the VCTRL that puts the ring bench on 4.0 GHz. In the loop the ring carries more load and the paths add their own skew, so the first PFD error was 55 ps (REF_R early) at ss_125c, beyond the window's opening margin then, and the error ran away to a cycle slip (55 to 271 ps in nine cycles). At tt_25c the ring bench's VCTRL is still about 4 mV (24 ps a reference period) from the loop's equilibrium. Runs A and B are now one run that starts at the equilibrium for its code, found by a secant on the VCTRL drift of two short runs at code 16 and Newton steps at the code, and the select logic opens the window well ahead (R12).
- **Equilibrium missed by the trim curve.** At tt_25c the trim bench's delay for code 28 against code 16 put run B's start about 480 uV (2.9 ps a reference period) off the equilibrium at that code, because the trim step in the loop is larger than on the trim bench. The bench now takes Newton steps on the secant's drift slope with short runs at the chosen code until the start moves less than 40 uV (two runs at tt_25c).
- **Pump biases still moving after injection comes on.** VBP and VBN start 10 to 26 mV from their settled values and take about eight reference cycles to settle (tt_25c and ss_125c), so the secant runs, which measure the VCTRL drift from the third cycle, see part of the bias transient (open).
- **Settling deck stopped at a trim load.** The behavioural settling run at tt_25c stopped at 44.7 ns with "timestep too small" at a trim bit node, and two shorter runs with a singular matrix at a trim load's internal drain node (the loads have source and drain on one node). A run that stops this way is now repeated once with two thirds of the step limit.
- **Retried runs voided the bench (CI run of commit f5152d1).** At tt_25c the 60-cycle behavioural settling run stopped at 36.7 ns (3 ps limit, singular trim-load drain node) and its 2 ps retry at 16.7 ns (the behavioural divider's output bridge). The bench printed each ngspice error before its retry, and signoff voids a run whose output shows one, so every loop figure at tt_25c was lost, lock_typical and power among them. ff_m40c's calibration and settling runs went through only on a 1.33 ps retry. The behavioural decks now start at 1.33 ps, at which a rerun of the same tt_25c settling deck ran through all 60 cycles, and keep up to two retries.
- **Calibration on the model at the wrong pump code.** At ss_125c the plant's own band search, on the tt_25c ring table, ended on a band whose table code is 1, while the pump had been measured at code 3, so the plant's injection-on loop ran at about half the bandwidth and lemclk_ctrl froze TRIM at 15 where the trim curve puts the null at 25. The calibration now writes the measured code into the ICP table for every band of N = 16 before it starts, and gives 24 on the same figures.
- **Two FB edges ended a whole bench.** A lost window in one transistor run raised an error that stopped every figure of the loop bench. Such a cycle is now reported and counted as a failed lock of that run only.
- **Run A on its own missed the model (R14, R20).** To shorten the loop bench's serial chain, run A was split from run B and stepped TRIM five cycles after its start, in parallel with run B. At tt_25c it gave 31.6 % of model error with the old pump and 32.7 % with the fast-settling pump, against 3.7 % when the step follows run B's 22 cycles. The response itself is the same, but the error it starts from still drifts by about 0.1 ps a cycle for some 15 cycles, while VDDR settles after the supply ramp (0.05 mV, worth about 0.45 ps a reference cycle), so the reference taken before the step is about 0.9 ps off. Runs B and A are one run again: 8 cycles of start-up, B's 20-cycle window, then the step and 15 cycles. Since commit b876f40 run A runs beside run B again, from the same start and deck, and its response is taken as A less B cycle by cycle, so that the drift both runs share drops out (below, Run A beside run B).
- **S1P stalled at its mid level in the first injected cycle (ff_m40c).** In the CI run of commit f5152d1 the combined run B and A counted 18 S1P rises in its second cycle. The run starts from START with a -15 ps error, REF_R arrived 24 ps after the ring's own edge, and SEL closed while the injected edge was half way up, so S1P sat at 0.24 V for 18 ps and crossed the mid level three times. The divider and CLK_OUT saw one edge (FB and the error stayed right). This is the bench's start-up, before the biases settle, so the transistor runs now judge the count from their third cycle on, as every other figure of those runs. A late REF_R at the window's close is still a capture case (capture_ss).
- **Lock check misread a converging run (R18).** At ff_m40c the settling run converged from -57 to -2.5 ps with the right count, but the check took the final value from a first-order fit, which lay 0.5 ps beyond the last cycles, and the last corrections then looked like the wrong sign. The check now judges each correction against the error's own settled value, the mean of its last five cycles (or the equilibrium before a TRIM step), calls a run settled only when those cycles also stopped moving, and fails a run whose last cycles move more than its first.
- **Run B unsettled after the ring and buffer change (open).** In the CI run of commit 52cb350 run B's edge offset moved 0.88, 1.68 and 0.98 ps over its last 20 cycles at tt_25c, ss_125c and ff_m40c, against 0.29, 0.28 and 0.08 ps before, so the loop bench gave no spur. The run has the shape it had before, an error that falls for about 14 cycles after the start and then creeps back, but about 2.6 times deeper at tt_25c (-2.6 against -1.0 ps), while the short refine runs at the calibrated code still read drifts of 16 and 0.4 µV a cycle at tt_25c and ss_125c. Something in the first tens of nanoseconds that the five-cycle refine runs do not see moves the ring more than it did; the AC-coupled buffers' bias settles within a nanosecond in their own bench, so they are not shown to be the cause. Not mended here, and the spur row stays open.
- **Runs B and A lost at ff_m40c in CI (commit 5e66492).** The loop bench at ff_m40c printed every figure but those of runs B and A, so lock, model agreement and spur had no value there, while the same design had locked at ff_m40c in the CI run of b7343c7 on this machine. That run took 3117 CPU s, and each ngspice run had a 3600 s wall-clock limit, so on a busier machine it could be cut off. The CI log was not kept, so the cause is inferred. The wall-clock limit is gone; a run now ends at its stop time or on an ngspice error.
- **CPU inflated by oversubscription (R17).** In the CI run of b7343c7 the benches' corners ran side by side (76 minutes of wall time for about 350 CPU minutes), each bench with its own pool, so up to about 16 ngspice processes shared 8 cores. Runs B and A at tt_25c cost 1312 CPU s (22.5 ms a time step) in a loop bench run with 4 to 7 processes on the machine, against 2339 s in the CI run of b7343c7, and the whole loop bench 2850 against 5698 CPU s. Every ngspice run now takes one of a fixed number of slots (the core count, or LEMCLK_NGSPICE_SLOTS), lock files shared by all the benches of a checkout.
- **Cheaper behavioural settling run (R17), not found.** The settling deck (383 transistors, 62 cycles at tt_25c) runs at a 1.33 ps limit, 190759 steps and 917 CPU s. Trapezoidal at 3 and 2 ps stopped with "timestep too small" (timestep 3.75e-24) at 24.7 and 16.7 ns, and so did the deck at 3 ps with the transistor divider in place of the XSPICE one (28.7 ns), with 1 ps digital delays and 25 ps bridge edges, with itl4 = 100, with 10 fF on every control input, and with the control inputs driven without their 1 kOhm; the node named moved (m0, SEL, the bridge's branch) but the stop did not. Gear ran through at 3 and 2 ps (571 and 656 CPU s), but its PFD error wanders by 1 to 2 ps from cycle to cycle where the trapezoidal run settles smoothly, so the lock check and the settled error cannot be read from it. The deck stays trapezoidal at 1.33 ps.

- **The model's injection-on gain under the transistor loop's (R31, cause found).** Run A's TRIM step decays 0.097, 0.079 and 0.138 of the error a cycle at tt_25c, ss_125c and ff_m40c (CI run of commit 37b57d7 at tt_25c and ss_125c, of 690cdd4 at ff_m40c, fitted as c + A r^k), while the model's g, built on the loop's free-running gain, was 0.075, 0.060 and 0.119. The plan's candidate was incomplete injection, an edge that leaves part of the ring's error in place. `make injection` (design runs on the working tree after commit 37b57d7, schematic; the loop bench's output of that CI run at tt_25c and ss_125c, of 690cdd4 at ff_m40c) runs the whole loop deck with the PFD's enable tied low, so that the pump gives no charge and VCTRL stays 1 mV either side of the lock, with injection on and off. With injection off the PFD error grows by 5.71, 3.43 and 7.35 ps a cycle per mV, within 3 % of N Kv / f_out^2 from the loop's tuning line (5.60, 3.36 and 7.58). With injection on it settles at 7.29, 4.32 and 8.60 ps per mV, 1.28, 1.26 and 1.17 times that, but it settles within one cycle: the fit of c + A r^k to each injection-on run puts r on its lower bound of 0.2, so an injected edge leaves no error that carries to the next cycle, and the (1 - beta)^k memory of the plan is not what happens. The ring's own edges show where the extra gain lies: with injection on the first period after the injected edge moves 1.29, 0.73 and 1.11 ps per mV, against 0.37, 0.22 and 0.47 ps per mV for each of the other fifteen periods and for every period with injection off. The injected stage leaves the ring's next edge with a delay that depends on VDDR more than a free stage's does; REF to S1P moves only 0.13, 0.02 and 0.12 ps per mV. The pump is not the cause: at 3 and 6 ps of lead or lag (pfd_pump bench, injection on) it gives 528 and 527, 832 and 830, and 493 and 482 uA, against 516, 829 and 485 uA from the loop bench's two-point transfer. With the held runs' injection-on gain in the model, g becomes 0.098, 0.077 and 0.135, within 2 % of run A's decays, and the model's response to run A's step differs by 3.1, 6.6 and 6.7 % (rms over rms) against 16.7, 4.7 and 14.5 % before (recomputed outside the bench from the same runs A). The loop bench now runs the injection-on pair itself (8 cycles, the error over cycles 4 to 7, within 1 % of cycles 6 to 9 of the ten-cycle design runs) and builds its injection-on model on it.
- **Injection-off step on transistors (cause found: the comparison's start).** `make off-step` at tt_25c (design run on commit 7ca2a70, schematic, from the loop bench output of the CI run of commit a126d30; 40 cycles, 1235 transistors, 83 178 steps, 2239 CPU s with that CI run's last loop runs and then a mismatch bench beside it) starts the loop with injection off from 0.3 mV above the 4 GHz point. The PFD's DN pulse under START (1.95 ns) charges C2 through R1 at the injection-off current, so VCTRL stands 6.8 mV high at the first analysed cycle and falls back over about four cycles as C2 shares into C1; the phase error peaks at 134.5 ps at cycle 8. The model therefore starts at cycle 12 from the run's own VCTRL and phase error there (123.9 ps), with its filter at rest. It pulls the error back much faster than the transistor loop and overshoots: -9.6 ps at cycle 27 and -51.8 ps at cycle 39, where the transistor loop falls without overshoot to 47.5 and 17.0 ps, so the two differ by 40.7 % of the peak. Cause: the filter's state at cycle 12. Each cycle's UP pulse puts its charge on C2, which shares into C1 through R1 with tau = R1 C1 C2 / (C1 + C2) = 14 ns, 3.5 reference cycles, so with a pulse every cycle VCTRL before a REF edge stands well under C1's voltage, and the model, taking the filter at rest, started with the charge-weighted mean about 1.2 mV too low, a ring about 7 MHz too fast. `off_step.filter_difference` now reads VCTRL less C1's voltage from VCTRL's relaxation over the 2.3 ns before that REF edge (fit of vm + C1/(C1 + C2) d e^(-t/tau), with tests), and the model starts from it (`model.step_response(..., filter_d0=...)`). Re-analysed from the waves of that same run (no new ngspice run; circuits unchanged since 7ca2a70 but for the pump's code 0 resistors, which code 1 at tt_25c does not use beyond 0.1 % of its current): d = -1.33 mV at cycle 12, and the model then lies within 1.1 ps of the transistor loop up to cycle 24 and 3.9 ps at cycle 39 (20.8 against 17.0 ps), 1.6 % of the peak against 40.7 % with the filter at rest (`build/design/off_step_tt_reanalysed.log`). The injection-off model holds; the remaining 1.6 % was not traced further. `make off-step CORNER=tt_25c` rerun on commit 3cf4a8f (design run, schematic, from the loop bench output of the CI run of that commit, the machine otherwise idle; 1235 transistors, 83 178 steps, 1612 CPU s; `build/design/off_step_tt_3cf4a8f.log`) gave the same run: peak 134.5 ps at cycle 8, d = -1.33 mV at cycle 12, the model from the run's filter state 1.64 % of the peak from the transistor loop over cycles 12 to 39 (20.8 against 17.0 ps at cycle 39), and 40.7 % with the filter at rest.
- **Fault check lost at ff_m40c in the CI run of commit 37b57d7.** On the copy with `sampler_inputs_swapped` the edges bench at ff_m40c stopped on its first sampler run ("timestep too small" at the initial time point), because the plain Newton start of the operating point left NaN on every node, so sampler_decision had no value there and signoff counted the fault as not caught. The sampler deck at ff_m40c reaches its operating point only through gmin stepping in the design as well, so `benches/sampler.sp` now starts with it (`noopiter`). On the patched copy at ff_m40c the capture runs then go through and Q answers every window the wrong way (sampler_decision 0, `signoff sim ... edges --corner ff_m40c` in a scratch clone); the unpatched capture deck (early WIN, 4.2 GHz) at ff_m40c gives the same waves with and without it from 0.32 ns, before the first window. The whole edges bench at ff_m40c on the unpatched design with it (`signoff sim ... edges --corner ff_m40c`, schematic) printed the same sampler figures as that CI run to the last digit (OFS nulls -11.95, -0.056 and +11.47 ps at codes 0, 16 and 31, EN lead 53.71 ps) and met its four rows.

- **Mismatch bench lost in the CI run of commit a126d30.** That commit started every sampler deck's operating point with gmin stepping, as the fault above needs at ff_m40c. At tt_25c the mismatch bench's nominal split run (no mismatch, the sampler on the buffered crossings) then stopped at its first time point ("timestep too small" at the CK buffer's inner node), so strobe_spacing, s1p_s1r_offset and ofs_reach_spare had no figure and CI failed, while the edges bench at tt_25c went through. The gmin start is now taken at ff_m40c only (`sampbuf.sampler_gmin_start`), so that each corner's sampler decks are, line for line outside comments, those of a CI run that passed them (tt_25c and ss_125c of commit 37b57d7, ff_m40c of a126d30; compared by generating the capture deck at each corner). A start that serves every corner and every seed has not been found.

- **Run A beside run B (R32).** Runs B and A as one 43-cycle run were 65 % of the loop bench's serial chain at ff_m40c (3192 of about 4900 CPU s in the CI run of commit a126d30), and the CI run of commit 1fd9757 took 110 minutes, about as long as that chain. Run A now starts beside run B from the same start, equilibrium and deck, with TRIM stepped before cycle 8 instead of cycle 28, and run B stops after its window (29 cycles; its TRIM "steps" to its own code before cycle 28, so that its window ends where it did). The two decks differ only in TRIM's step time, so A less B, cycle by cycle, is run A's response with the start-up's slow tail taken out, where the earlier split (above) took a mean before the step as its reference. The loop bench prints the largest |A - B| before the step (`run_a_prestep_ps`) and gives no model comparison if it exceeds 0.05 ps. In `signoff sim signoff/lemclk.toml loop --corner tt_25c` on the working tree of commit b876f40 (schematic), run B gave the figures of the CI run of a126d30 to the last digit (spur -50.8711 dBc, power 1.67054 mW, offset drift 0.052 ps), A and B agreed to 0 ps before the step, and the model's step error was 3.1 % (2.6 % against the single run), g against run A's decay +1.8 % (+2.4 %), decay 0.0963 a cycle (0.0966). The chain's last run is 29 cycles instead of 43 (61 052 time steps against 89 220 at tt_25c); the bench's CPU rises by nine transistor cycles a corner less four held cycles (held pair of 6 cycles, the error over cycles 3 to 5, within 1.5 % of cycles 4 to 7 of the pairs of the CI run of a126d30). In the CI run of commit b876f40 (SIGNOFF PASS) A and B agreed to 0 ps before the step at every corner; the model's g lies +1.8, -9.4 and +0.8 % from run A's decays, and its step 3.1, 1.9 and 5.5 % from run A's. At ss_125c the decay rose from 0.0788 to 0.0834 a cycle, because run B's start-up drift there (about 0.15 ps a cycle over cycles 2 to 14, then back) no longer adds to the response, so the model's g sits 0.6 points inside its own row's 10 %.
- **Run A at both signs and two sizes; the decay's fit (R31).** `make step-signs CORNER=tt_25c` (design run on the working tree after commit 7386973, schematic, from the loop bench output of the CI run of commit b876f40; run B and four runs A side by side, 7200 CPU s; `build/design/step_signs_tt_25c.log`) stepped TRIM from the calibrated code 22 by -6, -3, +3 and +6 codes. The first cycle of A less B moved 0.830, 0.827, 0.842 and 0.845 ps per code, and every response, scaled by its first cycle, lies within 0.020 of their mean over all 15 cycles; the model's step differs by 2.95, 2.92, 5.04 and 3.12 %. The +6 run repeats the CI run's run A to the last printed digit. The fit c + A r^k, with its end c free, read decays of 0.0946, 0.0937, 0.0716 and 0.0963 a cycle: at +3 the response falls away from the others' shape over its last five cycles, to 0.07 ps under it at cycle 14 (its cause not traced), and the free end traded against r. A and B settle at the same pump null, so A less B runs to zero; fitted as A r^k to zero the same responses read 0.1035, 0.1034, 0.1059 and 0.1038, and the model's own response to a 5 ps step, on the held-pair gain, pump and bypass of the loop bench at tt_25c, reads 0.0972 against its g of 0.0984 (the free end: 0.1037). Run A's decay is now that fit to zero (`measure.decay_fit(..., final=0.0)`). Refitted on the A less B of the CI run of commit b876f40 it gives 0.1038, 0.0778 and 0.1517 at tt_25c, ss_125c and ff_m40c, and the model's g lies -5.6, -2.9 and -8.3 % from them, against +1.9, -9.5 and +0.9 % with the free end. In the CI run of commit 3cf4a8f (SIGNOFF PASS, schematic), with the fit to zero in the bench and code 0 moved down (above), run A decays 0.1038, 0.0778 and 0.1219 a cycle, the model's g lies -5.6, -2.9 and -6.6 % from them, its step 3.1, 1.9 and 3.9 % from run A's, and run A's crossover is 4.14, 3.10 and 4.86 MHz.
- **Edges bench cut off in the CI run of commit 1fd9757.** That CI run took 6602 s and failed: the edges bench at tt_25c had not finished after its 30 minutes, so select_close_skew, sampler_decision and ofs_monotonic had no value there and the planted `sampler_inputs_swapped` could not be judged. The bench's own runs are about 300 CPU s a corner; it lost time waiting for ngspice slots, because every run polled the slot lock files on its own and a free slot went to whichever poll came first, so the edges bench's short runs, each queued anew, could wait behind the loop's and the mismatch bench's. Runs now take a ticket in one queue (`spice.ngspice_slot`) and only the first ticket takes a free slot: the loop bench's serial chain first, every other bench next, the loop's held pair and settling run last, each in the order queued. The edges bench's time-out is 60 minutes.

## Control logic (logic bench)

- **Count windows off by N (plant).** Around the boundary of two bands, some 32-cycle count windows right after a band change read 16 ring cycles too many or too few (543 against 527 at band 8, 505 against 489 at band 9). The band search then keeps the band whose range only just reaches the target, with VCTRL at 0.08 to 0.10 V, and at one point LOCK never comes. The plant took DIV_OUT from the top active Johnson bit, while the divider drives DIV_OUT from bit 0's slave node like JS0. The RTL picks the Gray counter from where JS0 changes, so with the plant's bit a counter could be read just after its own edge. In Icarus the same counter gives ±1 with DIV_OUT = JS0 and 16 to 32 off with the top bit (`tests/test_ring_count.py`). The plant now takes bit 0 and injects the edge that leaves position 0, and the R8 sweep no longer ends on a band that cannot reach the target.
- **False loss of lock with the null on a code.** With the injection-on loop at 5 MHz and no noise, the null exactly at TRIM 29 gives a decision at 29 that depends on the side it was reached from, because the loop's tail is still 1.5 fs when the vote starts. The search froze at 28, and the background vote then walked to 30 and dropped LOCK with no drift. The drift is now measured from the pair of codes about the null (`rtl/lemclk_trim_cal.sv`), so TRIM may move one code beyond the pair without a loss of lock. On the logic bench the case now holds LOCK 300 cycles, 0.001 step from the null.
- **Relock calibrates while the loop still pulls in.** In a relock at the slow corner with the stored TRIM three codes off, the band check walked one band and TRIM was verified while the ring still ran 15 to 18 cycles a reference period, so every decision saw the replica offset. LOCK came after 3.30 µs, 8.7 steps from the null. The band check had counted only 4 cycles after TRACK_EN fell, with VCTRL still on its way to VMID, and a right 32-cycle sum does not show that the loop has settled. The relock now waits 30 cycles before the band check, INJ_EN needs a window in which every REF cycle held N ±1 ring cycles, and a wrong window with injection on sends the sequencer back to a relock. On the logic bench the relock now takes 2.35 µs and ends 0.24 step from the null.
- **Start-up restarts near a band boundary.** In two points of the R8 sweep (bands narrowed to 20 % overlap, target 1.3 and 1.2 % below the midpoint of bands 8 and 9) the first start-up ends on band 9 and the sequencer then starts a full search again, so LOCK comes after 3.77 µs. INJ_EN had risen with the PFD error still 0.52 ns, because the last injection-off window summed 514, inside the ±2 then allowed, while the phase was still falling 20 ps a cycle. Injection did not capture, the injection-on window was wrong, and with no stored codes the relock was a full search. INJ_EN now needs a window within ±1 (the ring moved less than one cycle against REF), and a wrong injection-on window reruns the injection-off settling on the same codes twice before it relocks. On the logic bench every point of the sweep now locks, in 2.85 µs at points 02 and 03.
- **A MODE write read the lock's last count window.** In lock the count windows run back to back, and a MODE write takes the sequencer through the relock state into a band settle. On the settle's last cycle it raised win_start and entered the band window state, but the counter takes win_start one REF edge later. When the lock's window ended on that edge, its win_done was still high and the sequencer took its count as the new band's. In the logic bench (model, RTL of commit 2d33d1a) a write 26 cycles after LOCK rose read 487 against band 8's 283.3 and relocked in 3.68 µs, and a write back into the stored mode 34 cycles after LOCK read 505 against 508.3 in its band check, which passed by chance. The mode_changes case had taken such a window in its 10 to 12 relock as well and still found the right band. The bench had missed it because every mode change was written a fixed number of cycles after LOCK. The sequencer now takes a window's end only from the window it started last and the counter has taken, and the lock detector reads the same ends. The write_phase cases write at every phase of the lock window, and each relock takes 2.35 µs (logic bench on commit 2fc06b3). mode_changes now relocks from 10 to 12 in 2.68 µs where it took 2.54 µs with the stale count.
- **Calibration at 1 MHz (open, outside the design range).** With the injection-on loop at 1 MHz, the 40-cycle settling and the 48-cycle waits are about 1.2 time constants, and LOCK drops 257 cycles after it asserted as the background vote walks on. The ICP table must hold the injection-on loop at 2.5 MHz or more.

- **Injection turned on with a large phase error (closed).** At N = 10 with the target 0.6 of the way from band 8 to band 9 (logic bench case r27_n10_pos_0.6_held, model, typical-gain plant), INJ_EN rose on an injection-off window that counted 321 while the PFD error was still 1.13 ns, the injected edge was never captured, and LOCK came at 3.24 µs (commit 2923cef). The PFD had started on the free-running divider's phase, -3.0 ns in that case, and the loop's slow tail left a residue that one ±1 window cannot see at N = 10, where a ring cycle is 400 ps. The sequencer now holds the divider for the first cycle of tracking, so in the model the PFD starts within a ring cycle of REF (commit b8d6b95). The case locks in 2.52 µs, and the worst phase error at INJ_EN over the bench and the sweep fell from 1223 ps to 613 ps. The case is no longer a listed miss. The capture limit in this plant lies between 711 ps (captured, N = 12) and 736 ps (missed, N = 16), so the margin is about 100 ps and depends on the injection-off loop's tail, which a slower corner would lengthen. On transistors the hold does not behave so (`doc/control_logic.md`, Divider hold at tracking start).

## Ring sizing from its ISF

- **Wider pull-up stacks, 90 fins (not taken).** Every 75-fin PMOS of ring_stage and ring_inject went to 90 fins, dummies included. At ss_125c c0/Γrms fell from 0.191 to 0.164 and the 1/f³ corner from 12.6 to 8.4 kHz, with range, overlap, duty, strobe and ring power within their rows. At ff_m40c the faster ring takes band 7, and the ring and buffer bench (`sampbuf.ring_duty_strobe`) stops at its initial time point with "timestep too small" on VCTRL, at the VCTRL found and 0.5 mV above it, so the duty and strobe rows cannot be shown there. The committed ring runs the same deck at band 7 and that VCTRL. The bench's operating point would need mending before this sizing can be judged.
- **Wider pull-up stacks, 100 fins (not taken).** The same change at 100 fins made the 20 to 80 % rise and fall equal within 1 ps at tt_25c and ss_125c, and c0/Γrms fell to 0.167 and 0.147 there (1/f³ corner 8.2 and 6.5 kHz), but c0 stays at 0.036 to 0.038, so equal slopes do not remove it. Ring power at 4.0 GHz rose by 19 % at tt_25c, where the ring moved to band 3. At ff_m40c the ring takes band 8, and the ring and buffer bench stops at its initial time point as with 90 fins, so that corner has no duty, strobe or ISF figure.
- **Narrower pull-down, 34-fin input NMOS (not taken).** Screened at tt_25c only, at the committed band and VCTRL: c0/Γrms 0.169 against 0.209, with the ring 3.3 % slower (3.870 GHz). The 90-fin pull-up gave 0.139 at the same point without losing speed, so this one was not carried on.
- **Narrower pull-down, 36-fin input NMOS (taken).** The input NMOS of ring_stage and ring_inject went from 40 to 36 fins, the series devices unchanged. At the 4.0 GHz point of each corner c0/Γrms fell from 0.209, 0.191 and 0.214 to 0.190, 0.172 and 0.197 at tt_25c, ss_125c and ff_m40c, and the 1/f³ corner from 11.3 and 12.6 kHz to 10.6 and 11.5 kHz at the first two (8.5 and 8.6 kHz at ff_m40c), because the narrower NMOS raises the stage's own flicker corner (`doc/isf.md`). We took it over the wider pull-ups because slowing the fall raises VDDR at the 4.0 GHz point by about 3 % where a faster rise lowers it, so it helps the strobe's mismatch, and it costs no fifth of the ring's power. The fastest band at ss_125c still reaches 4.59 GHz, and the ring and buffer deck now starts at every corner (Crossings and wire loads, below).

## Mismatch

- **Strobe spacing over 30 seeds.** The mismatch bench at tt_25c gives 8.81 ps on seed 28 against 5 ps. A probe of seed 28 put 6.56 ps of it in the two out_buf (DQS's buffer 33.5 ps against CLK's 40.1 ps) and -2.25 ps in ring stages 3 and 4. Three out_buf changes were tried in scratch runs of the whole 30-seed bench, with the input pair kept at two 3-fin lvt gates so that the ring's load stays as it is: slvt inverters and driver (7.57 ps), a 5 kohm resistor-loaded input pair ahead of the comparators (8.08 ps, new draws on new devices moved the worst seed), and the same with a 4-fin tail, 10 kohm loads, an slvt second pair and 2-fin mirrors (6.31 ps, buffer delay sigma per 15 mV device 1.46 against 2.28 ps, 30 µW more a buffer). The last one's ring and buffer deck finds no operating point at ff_m40c, so none was taken in. With every out_buf draw at zero the ring alone gives 5.29 ps on seed 2, so the ring's stages 2 to 4 must share the fix. The buffer was then rebuilt as AC-coupled inverters and the ring's edge devices drawn as fingers (above), and the bench gives 3.47 ps on its worst seed on the circuits of commit 52cb350, with the ring's share at 0.80 ps sigma and the buffers' at 0.79 ps (`doc/mismatch.md`). With every group of fingers drawn as one device the same seeds give 5.81 ps.
- **OFS step at the MSB carry (open, R21).** After OFS plus one trim step seed 6 leaves 1.63 ps against 1.5 ps, because its mismatched step from OFS code 7 to 8 is 1.77 ps, twice the mean. A 15 mV offset on the 23-fin MSB load moves that step by about 0.35 ps. Each bit built from 3-fin unit loads gave 1.52 ps (seed 2), and its hold deck then stopped at the first time point at tt_25c. slvt trim loads with lvt pull-ups, which are about six times less sensitive per mV, gave 1.41 ps on 29 seeds, but the bench stopped on seed 17, whose decisions went high, low, high over 0.5 ps of lag at the 4 ps step limit. Unit loads in lvt gave no figure (the same first-time-point stop). None was taken in. Splitting a weight into more devices only helps under the bench's rule of one 15 mV draw a device whatever its size, which is another reason not to lean on it. A fourth attempt scaled each bit's pull-down with its load (1, 2, 4 and 8 fins, where all were one fin), which made every carry step as the LSB does without mismatch (0.94, 0.85 and 0.94 ps against a mean of 0.90 ps, where the one-fin pull-downs left the wide bits' carries 0.1 to 0.2 ps wide), and took slvt loads of exactly 8 units on the MSB, whose 7 to 8 step moves 0.10 ps for 15 mV on that load against 0.19 ps on rvt. It gave 1.35 and 1.54 ps on two states of the ring and buffer (their device counts change every seed's sampler draws), 1.54 ps on the circuits of commit 52cb350, with the reach from code 8 raised to +5.7 to +7.6 and -6.2 to -8.4 ps over the corners. It was taken in, because the committed sampler's bench stopped twice on the new ring with decisions that were not monotonic in lag, which a replay at a 1 ps step limit showed to be the 4 ps limit's null error of up to 0.4 ps. Splitting bits 2 and 3 into separate 6-fin loads stopped the bench at its first time point, as the unit loads had.

## Noise runs

- **An operating point that did not converge.** With cwire doubled, one of the 40 bias points across REF's edge ended its op with 1.4e17 A into the held REFB node, and its .noise gave a density 27 decades too large, so the blocks bench printed a jitter of 2.8e12 ps. Each bias point's held currents are now checked; a point over 0.1 A is rebuilt from its two neighbours and named in the bench output, and two such points side by side, or more than two, fail the run.
- **Pump noise deck at ff_m40c.** The pump copy with INJ_EN low, which gives the injection-off comparison, found no operating point at ff_m40c inside the shared tracking deck. It now has a deck of its own with a 1 Tohm shunt on every node; the figures at tt_25c were the same both ways.

## ISF

- **Reference run drifted against the kicked runs.** The first kick-free reference had no kick source, and ngspice's step cuts at the kick breakpoints made the kicked runs drift 0.0065 ps a kick against it even at zero charge, so c0 read about a fifth high. The reference now carries the same kick source at zero charge, which needs a short probe run to place the kicks first: ten runs a corner instead of nine.

## Crossings and wire loads

- **ICP code from the band at ss and -40 °C (open).** At the ss_m40c crossing the ring runs in band 0 like ss_125c and the table gives ICP code 3, but the cold ring's gain is two to three times higher, so the loop sits at 8.1 MHz with 40.6° injection off. At ff_rc_high the larger capacitors move 4.0 GHz into band 4 and code 1 leaves 54.3°. Code 0 meets both in scratch runs but puts the injection-on loop under 2.5 MHz. The mend is to choose the code from a gain measured during the band search, in lemclk_ctrl and lemclk/icp.py; not done (`crossing_loop_gain`).
- **False S1P edge at ff_rc_high (mended).** SEL rose while S1P was still falling through its mid level, S1P rose back about 13 mV and crossed 0.25 V twice, so the select bench took the rebound for the injected edge (89.1 ps capture error in `make crossings` on commit bbdd318). The rebound comes from the handoff of S1P's pull-down between the mux paths, with SELB 2.5 to 5.4 ps ahead of SEL, and because the opening is a fixed delay after CK it meets S1P's mid level at some frequency of the range at every corner (13.4 mV from 20 mV above the level at tt_25c and 3.0 GHz, 9.0 mV from 13.6 mV under it at ss_125c and 2.5 GHz, design runs on commit 1c1fc70, schematic, `build/sel/base` and `build/sel/modes_base`). A later SEL alone only moved that frequency. select_logic now opens the window 11 to 18 ps later (Nmn32 and Nmn61 at 2 fins) and drops SELB with SEL (Nmn35 at 14 fins), so S1P no longer rebounds near its mid level at any corner or at ff_rc_high (what is left is 2.9 to 16.4 mV, starting at least 118 mV from the level). SEL opens 10.3 to 37.5 ps after S1P's fall at 4.2 GHz, capture errors are -0.05 to -0.77 ps, and FB against the REF path moved by under 0.02 ps (design runs on the working tree of commit 1c1fc70, schematic, `build/sel/after`, `build/sel/modes_final` and `build/sel/final`; figures in `doc/crossings.md`). `make crossings` was not rerun as a whole. Its select block at ff_rc_high was, as `doc/crossings.md` gives it, with the figures above.
- **Ring and buffer deck start.** The blocks bench's ring and buffer deck started from a DC operating point with VDDR at VDD and stopped at 3 ns. The slow part was VDDREF, which sits behind 1 kohm and 40 pF in ref_supply and started at VDD, so at 3 ns VDDR was still about 10 mV above its settled level and the ring ran 2.2 to 5.9 % fast. With 90-fin pull-ups the operating point also failed at ff_m40c ("timestep too small" at the first time point, on VCTRL). `sampbuf.ring_duty_strobe` now starts from `uic`, with VDDR and VDDREF at an estimated level and every source at its own, and runs again from the last VDDR level until one run has settled, for at most four runs. A run has settled when it has at least four CLK cycles after 0.8 ns, VDDR's mean over each cycle moves by under 0.5 mV a cycle, the periods lie within 0.1 % and VDDR's level is within 1 mV of its start. The BSIM-CMG devices take no charge from the initial conditions, so VCTRL jumps at the first step and VDDR dips for two or three cycles, which the 0.8 ns lead leaves out. In scratch runs on the working tree of commit 9813ca0 (schematic) it settled in one to three runs at tt_25c, ss_125c and ff_m40c, at the four crossings and on the 90-fin ring at ff_m40c. At 4.0 GHz the duty cycle stayed within 0.03 % of the old deck's, and the strobe error went from 0.09, 0.08 and 0.31 ps to 0.17, 0.28 and 0.35 ps, because the old deck's strobe error drifted through zero while VDDR settled.
- **Run B unsettled with doubled wire loads (closed).** With cwire doubled at tt_25c the single Newton step before run B moved VCTRL by 177 µV, under the threshold for a second step, and run B's edge offset still moved 0.64 ps over its last 20 cycles, so no spur was given. The cause was not found (`wire_load_spur`). With VDDREF started at its level and the sampler on the buffered crossings, the doubled run of `make wire-loads` on commit c2979fe (loop on 8008b6b's reader) settled run B within 0.09 ps and gave -46.6 dBc (`doc/wire_loads.md`, schematic).

## Benches

- **Mismatch bench at the other corners.** Printing nothing at ss_125c and ff_m40c was refused by `signoff sim` (the command never read its netlist). The bench now makes its run without mismatch there and prints those figures under their own names.
- **Sampler bench on a reversed sampler.** With the sampler's CK and D swapped (the planted fault `sampler_inputs_swapped`), the OFS null search found Q high at -12 ps and low at +12 ps and stopped the bench as a failed simulation, so the slip showed as a crash rather than as a failed row. The search now names that case (`sampbuf.ReversedDecision`), the hold run goes first, and the edges bench prints `sampler_hold_ok = 0` and no null figures.
- **Sampler bench's first point at ff_m40c.** With the slvt OFS loads, the planted fault `sampler_inputs_swapped` stopped the edges bench at ff_m40c in the CI run of commit 52cb350: the operating point of its first null search failed on the CK node ("timestep too small" at the initial time point), so the fault counted as not caught. A fixed ladder of gmin steps only moved the failure to the unpatched sampler's deck. The drivers hold CK, D and EN low at the start, and a `.nodeset` to those levels in benches/sampler.sp solves every deck of both at every corner (edges bench on the design and on a patched copy, schematic); the mismatch bench gave the same figures with it.
- **Mismatch bench's gain from two close secant points.** With the fingered ring the secant's last two points at tt_25c lay 1.8 mV apart, where the start's VDDR moves the frequency about as much as the step does, so the gain read -3.59 GHz/V against about -5.7 GHz/V, and seed 3 could not be put within 1 % of 4.0 GHz in three steps (scratch run, schematic). The gain now comes from its own pair of runs 20 mV apart about the point found.

- **Run B's drift after the ring and buffer change (found).** In the CI run of commit 1627a27 run B's edge offset moved 0.88, 1.68 and 0.98 ps over its window, so no spur was given. VDDREF was the cause. Its filter (1 kohm and 40 pF) settles over ten reference periods, and the loop deck started it from the supply ramp's share of VDD, about 10 mV off its level, so every short run of the secant saw VDDREF still moving, and the REF_R level, which moves the injected edge by about 0.1 ps a mV, drifted through run B. The drift had stayed near 0.3 ps before only because the old ring's VDDR sat close to that share. The loop bench now starts VDDREF from an initial condition: a probe run at the ring bench's VCTRL gives VDDREF's settled level (its cycle means plus the filter's time constant times their slope), and the secant, refine and B runs start there. At tt_25c (design run on the working tree of commit 5ca7033, schematic) the static offset at code 16 went from -7.01 to -5.53 ps, run B's drift to 0.19 ps and VDDREF's to 0.30 mV over the window, and the spur, now given, is -33.2 dBc at TRIM 22. A first version that corrected VDDREF only after the secant pair read the loop's gain as -1.46 GHz/V from runs at two VDDREF starts; the probe run keeps every run on one start.
- **Arming pulse in the loop deck.** The loop deck put one REF pulse 400 ps ahead of the first edge, so that the replica select gate had seen a REF_R edge when START fell and the PFD did not hold DN for a whole period. The reference now runs a whole period under START instead, as it does through a chip's reset, and its first edge arms the gate. Under START the ring stands still and follows REF_R, so REF's falling edge sends one FB edge through the open window, and the PFD holds DN for 1.95 ns until the edge that starts the ring (tt_25c, the same design run). That pulse ends when the REF path's edge reaches the PFD, about 0.1 ns after START falls, so DN is held for under half a period and never a whole one, and the pulses after it are 54 to 75 ps. In the chip TRACK_EN is low under START, and the PFD is held reset there (R27).

- **Loop bench stopped in the CI run of commit aee707d.** The offsets at the sampler's buffered inputs were written into the run's figures before the figures existed, so every transistor run of the loop bench stopped in its analysis with an UnboundLocalError at all three corners, and the loop rows had no figures. The unit tests covered the reader of the buffered crossings but not its call in `loop.analyse`, and the design run before CI had read the core's nodes from the cell netlist, which holds no lemclk_core, so it never took that path. Mended in the next commit; `loop.analyse` on the CI run's own probe run at tt_25c then gave offsets at the sampler of +16.8 to +5.9 ps against +14.9 to +0.8 ps for S1P alone over its five cycles. The loop bench has not been run through CI with the mend.
- **Loop bench voided at tt_25c in the CI run of commit 1c1fc70.** Since the sampler reads the buffered crossings, the tt_25c loop decks stop at a 3 ps step limit in the first window after an injected edge, while the sampler's input buffers switch. The probe run stopped at 8.7875 ns, once on a singular matrix at a trim load's inner node and once with "timestep too small" at ref_in. The 2 ps retry ran through, but signoff voids a run whose output shows an ngspice error, so spur and power had no figure at tt_25c. In scratch runs of the same probe deck up to 9.2 ns, rshunt at 10 Gohm instead of 1 Tohm and gmin at 1e-11 stopped at the same time point, and Gear at 3 ps went past it but stopped the probe and both secant runs at the next window (12.8 and 16.8 ns, singular matrices at the trim loads' drain and thermal nodes). tt_25c now starts at 2 ps as ff_m40c does, and ss_125c keeps 3 ps (`loop.step_limit`). A design run of the loop bench at tt_25c on that change (commit 1c1fc70's circuits, schematic, `signoff sim ... loop --corner tt_25c`) ran every transistor run through at 2 ps with no retry and gave a spur of -46.4 dBc, in 4268 CPU s against about 2600 s before.
- **Loop bench voided at ff_m40c in the CI run of commit 41cefcc.** With the two-stage REF shaper the ff_m40c probe run, one secant run, the refine run and the B and A run all stopped at the 2 ps step limit (the B and A run at 124.8 ns, just after run A's TRIM step, on a singular matrix at the sampler's trim-load inner node and then "timestep too small" at the band line b0), and each went through on its 1.33 ps retry. Signoff voids a bench whose output shows an ngspice error, so that CI run was stopped before its end and ff_m40c's transistor decks now start at 1.33 ps (`loop.step_limit`), at about 1.5 times the CPU there. tt_25c at 2 ps and ss_125c at 3 ps ran through with no retry in the same run. The deeper mend, a trim load whose inner nodes have a DC path, is still not made.
- **Two more stops in the same CI run.** The blocks bench at ss_125c gave no duty or strobe figure: the ring and buffer deck at band 0 never settled, because its first measured cycle, from 0.8 ns, still ran 0.35 ps (0.15 %) long after the start, and the periods must agree within 0.1 %. The deck now measures from 1.0 ns and stops at 2.4 ns (`sampbuf.RING_LEAD`), and at ss_125c it then settled on its second run (design run on the working tree of commit 41ab04d, 49.73 % and 0.83 ps). The mismatch bench stopped on seed 25, whose sampler run at tt_25c stopped with "timestep too small" at an OFS source at 10.18 ns at the 2 ps limit. The same deck ran through at 1.33 ps, and after a second seed stopped at 1.33 ps the seeds' sampler runs took 1 ps of their own (below), while the edges bench keeps 2 ps at tt_25c, where it ran through in the CI run of 41cefcc.
- **Third CI run (commit fa98f54) stopped too.** The mismatch bench stopped on seed 8, whose sampler run stopped at 1.33 ps (at an OFS source, 2.69 ns). The shaper's devices are drawn before every stage in the ring's copy, so every later draw of a seed moved, and the sampler decks are new decks. Seeds 8 and 25 both ran through at 1 ps, and the seeds' sampler runs now take 1 ps (`mismatch.SAMPLER_STEP`). The blocks bench at ss_125c stopped in the jitter estimate: the edge noise read every node over 2.49 to 2.61 ns, and with two shaper stages REF_R crosses at 2.64 ns at ss_125c, so its swing in the window was 9 mV. At tt_25c REF_R crossed at 2.62 ns, and its crossing was read on the part of the edge inside the window. The refbuf and shaper nodes are now read over 2.49 to 2.71 ns in .noise runs of their own, and the out_buf nodes over the old window (`noise.REFERENCE_WINDOW`); at ss_125c every node then crosses inside its window (design run, schematic).
- **`make loop` stopped at VDDREF's filter.** The loop bench reads VDDREF's time constant from ref_supply's resistor and capacitors. The netlist that signoff writes has no inline comments, but `python3 -m lemclk.bench loop`, which `make loop`, `make all` and `make wire-loads` run, reads circuits/ref_supply.sp as written, and its `$` comments made the reader refuse the values, so the loop stopped after 63 s (the doubled run of `make wire-loads` on commit c2979fe). CI runs the loop only through signoff, so it never saw this. The reader now drops inline comments, and a test reads the committed cell.
- **Plots from an empty run folder.** `python3 -m lemclk.plots` given a folder with no runs (its `--help`, taken as a path) wrote tuning and lock plots with nothing on them over the committed ones. It now stops with an error when a corner has no tuning run or no loop run plots, and a test covers it.
- **CI run of commit 9d609e8 failed on the machine that lands the project.** Its spec check failed after 6700 s, where a fresh-clone run of the same commit here had passed in 5058 s. The lines that CI kept give the verdict but not the failed item, so the cause is inferred: a bench's time-out. A bench's minutes hold its wait for ngspice slots, and blocks and mismatch had 90 minutes, edges 60. The mismatch bench ran its 31 seed runs on two workers, a line of at least 48 minutes here (5769 CPU s) even with slots free, and longer while the loop's chains held most slots. The mismatch bench now runs as many seeds at a time as the machine has slots, and the slot queue still keeps the machine from being oversubscribed. Every bench that waits for slots has 115 minutes, and `patience = 2` doubles each, so that CI's own 120 minutes is the bound: a first CI run of commit d3effa0 here, stopped after about 33 minutes, took 176 to 191 CPU s for the loop bench's ring search against 81 to 94 s in that of 9d609e8, a pace at which the loop bench at ff_m40c would have passed 115 minutes. The CI run of commit d637204 then passed here in 84.6 minutes, its spec check in 4640 s (4586 s for 9d609e8), with every bench's figures the same to the last digit. The loop decks keep only the vectors they write (`.save`): in a trial of run B's deck at tt_25c over its first 12 ns (6072 steps), ngspice held 27 MB instead of 173 MB, a share that grows with the steps, and took 278 instead of 289 CPU s. The waves were the same to the byte on 3 ns of the transistor deck and 4 ns of the behavioural settling deck. The CPU budget is still not met (`cpu_budget`).

## Logic flow

- **Logic power over its budget (open).** The flow's power report gives 0.71 mW at the slow library and 1.13 mW at the fast one, with OpenSTA's default activity, against the 0.3 mW that the plan's power budget gives the logic. lemclk_ctrl has 466 flops, 96 of them in the writable ICP table, and 4726 cells with ties and taps. The total with the 1.61 mW of the transistor blocks is still far under the 12 mW limit. Gating the clock of the register block and of the calibration outside their sequences would be the first mend; not done.
- **Slow detailed routing.** The first pass of the detailed router leaves about 940 violations, mostly M2 end-of-line spacing next to cell pins, and the second pass reroutes nearly every region, so routing takes about 500 of the flow's 761 CPU s. Lower utilisation and density (30 % and 0.40, 45 % and 0.60) routed no faster, and the global router used under 30 % of M2 and M3. No stock setting that shortens it was found.
