# lemclk

lemclk is a multiplying DLL on the ASAP7 predictive kit that makes the LPDDR write clock (CLK_OUT) and its 90° strobe (DQS_OUT) at 2.5, 3.0 and 4.0 GHz from a 250 MHz reference, at 0.7 V ±5 % from -40 to 125 °C. A four-stage pseudo-differential ring, starved by a PMOS header and banded by switched capacitors, runs N = 10, 12 or 16 cycles, and the mux in its first stage then replaces the ring's Nth edge with the reference edge. A charge-pump loop keeps N ring periods equal to one reference period. A windowed bang-bang sampler compares the injected edge with a replica's free-running edge, and the control logic steps a 5-bit trim in the FB path until that static offset is gone, which sets the reference spur.

Every analog block is hand-written transistors. The control logic, lemclk_ctrl, is synthesisable SystemVerilog that starts the ring, searches the band with injection off, trims the sampler (OFS), turns injection on, calibrates TRIM and watches lock (`doc/control_logic.md`). Its own bench closes its loops around the Python model of the loop in Icarus.

## Block diagram

```
REF_IN - refbuf - REF/REFB - ref_shaper on VDDREF (two stages) - REF_R/REFB_R -----------+
                                     VDDREF = VDDR through ref_supply (500 Ohm, 80 pF)    |
        SEL/SELB +--------------------------------------------+                          |
   +------------>| ring_inject (stage 1, mux REF_R or ring)    |- S1P (injected) ---+     |
   |             | ring_stage x3 (stages 2 to 4)               |                    |     |
   |             | ring_inject replica, SEL on the ring path   |- S1R (free) ---+   |     |
   |             | cap_bank on every node <- BAND[3:0]          |                v   v     |
   |             | header <- VCTRL                              |  WIN, OFS -> bb_sampler -> SAMP_Q
   |             +--------------+------------------+------------+
   |                 S2P/S2N    |                  | S4P/S4N
   |                 out_buf -> CLK_OUT            out_buf -> DQS_OUT
   |
select_logic <- divider (Johnson /10 /12 /16, clocked by S1P) <- MODE[1:0]; JS[7:0], DIV_OUT out
   | START holds SEL on REF_R; INJ_EN low holds SEL on the ring, FB and WIN still pass
   | FB - trim_delay(TRIM) -> pfd <- trim_delay(8) <- select_logic replica <- REF_R
   |                          | UP/DN
   |       charge_pump(INJ_EN, ICP) -> loop_filter(INJ_EN) -> VCTRL <- header_bias <- TRACK_EN

lemclk_ctrl (REF clock; two Gray counters on DIV_OUT): DIV_OUT, JS, SAMP_Q, registers in;
BAND, TRIM, OFS, ICP, MODE, START, TRACK_EN, INJ_EN, RSTB, LOCK out
```

The reference is reshaped before it reaches the mux and the replica FB gate, so both see the same kind of edge. The shaper runs on its own filtered supply, VDDREF, because its edges drew their charge from VDDR and slipped the ring by 3.5 to 8 ps twice a reference period. It has two stages. A level stage takes the full-swing REF and REFB, and a ring stage driven by it at the ring's levels makes REF_R and REFB_R, so that after an injected edge stage 1's two rails cross as they do in free run. With a single ring stage driven from full swing, REFB_R fell about 20 ps ahead of REF_R and S1N fell 10 to 18 ps late after every injected edge. The injected S1 crossing now follows REF_R's rise 13 to 19 ps later than the free-running crossing follows CK's, so in lock REF_R rises that much ahead of CK, and the replica trim in the PFD's REF path is fixed at code 24 to keep the TRIM null near mid-range (`make review` cases c1r19 and r2 on commit a7017ac, schematic; `doc/design_review.rst`, `doc/failures.md`).

The select logic registers the window state on the ring clock one period early and drives SEL through a tapered chain, so the window opens 78 to 102 ps ahead of the replaced edge at 4.2 GHz (edges bench, CI run of commit 690cdd4, schematic), after stage 1's own fall so that the mux handoff cannot stall S1P at its mid level, and a REF_R edge up to T/8 early still sets the injected edge. The pump takes a 2-bit ICP code in steps of about √2, chosen by the logic from a table by mode and band, because the band found at a corner tells how fast that corner is. The sampler decides only the edge pair inside WIN, holds Q to the next window, and has a 5-bit offset trim about code 16 whose null runs from -13.5 to +13.1 ps at tt_25c in steps of about 0.85 ps, every load built from 3-fin unit fingers (edges bench, CI run of commit 37b57d7, schematic).

## Results

The last CI run (`.ci/run` on a clean clone with an empty HOME, on this machine) was of commit d637204. It ended SIGNOFF PASS after 84.6 minutes on 8 cores and 565.0 CPU minutes of user and system time: every row was met at every corner it is held at, and both faults that CI plants were caught. Every bench printed the figures of the CI run of commit 9d609e8 to the last digit, and its transistor runs took the same time steps as those of 9d609e8 and 3cf4a8f (63.1 minutes, 423.9 CPU minutes); no circuit changed. The CI run of commit 9d609e8 on the machine that lands the project failed its spec check after 6700 s, where the run here had passed in 84.3 minutes (575.8 CPU minutes). The lines that CI kept do not name the failed item, and the likely cause is a bench's time-out that counted its wait for ngspice slots: the mismatch bench ran its seeds on two workers and had 90 minutes. Since commit d3effa0 the mismatch bench runs as many seeds at a time as there are slots, every slot-queued bench has 115 minutes with `patience = 2`, and the loop decks keep only the vectors they write (`doc/failures.md`). In the run of d637204 the mismatch bench ended between 43 and 53 minutes after the spec check began (its log, read twice while CI ran), and the spec check took 4640 s against 4586 s for 9d609e8. The pump's code 0 is now 0.57 of code 1, so that ff_m40c's transistor loop crosses at 4.86 MHz, with 19 % to spare under 6 MHz (that CI run, schematic, from run A's decay; `doc/failures.md`). The CI run of commit b876f40 took 87.1 minutes and 598.9 CPU minutes on a day that this machine took about 37 % more CPU seconds for the same time steps, and that of 1fd9757, on the machine that lands the project, took 110 minutes and failed, because the edges bench at tt_25c waited for ngspice slots past its 30-minute time-out. Runs now wait in one queue (`spice.ngspice_slot`). The loop bench's serial chain ends in a 29-cycle run B instead of a 43-cycle run of B and A, because run A now runs beside it (`doc/failures.md`). The CPU budget is still not met (`cpu_budget`). Only SIGNOFF PASS is signed off. Figures below are from the CI run of commit d637204 unless marked, on the schematics (kind models, no analog layout). The logic flow's figures are the exception: they come from its routed layout. Model figures use the gain, pump current and filter measured at each corner. Lock times come from lemclk_ctrl in Icarus around that model. `doc/datasheet.md` holds the same figures row by row with their sources, generated from that run, and `doc/timing.md` the time of each step of the start-up and of every mode change at each corner. The project's own open items, none of them a signoff row, are in `signoff/pending`, among them the CPU budget.

| Row | Limit | tt_25c | ss_125c | ff_m40c | Source | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, band 15 (GHz) | at most 2.4 | 1.19 | 0.82 | 1.87 | schematic, blocks | met |
| Highest frequency, band 0 (GHz) | at least 4.2 | 6.40 | 4.56 | 8.63 | schematic, blocks | met |
| Band overlap (% of a step) | at least 20 | 135 | 46 | 227 | schematic, blocks | met |
| Duty cycle at 4.0 GHz (%) | 47 to 53 | 50.05 | 49.73 | 50.19 | schematic, blocks | met |
| Strobe spacing error, no mismatch (ps) | at most 5 | 1.40 | 0.83 | 2.07 | schematic, blocks | met |
| ICP code, N = 10/12/16 | | 1/1/1 | 3/3/3 | 0/0/0 | committed table, band found | |
| Bandwidth, injection off, N = 10/12/16 (MHz) | 1 to 6 | 3.20/3.12/3.14 | 3.72/3.40/3.49 | 2.72/2.60/2.58 | model, blocks | met |
| Bandwidth, injection on, N = 10/12/16 (MHz) | 1 to 6 | 3.08/2.99/3.01 | 2.65/2.38/2.45 | 3.79/3.59/3.56 | model, blocks | met |
| Phase margin, off/on, worst of N (deg) | at least 55 | 61.3/88.8 | 56.9/89.7 | 57.7/88.0 | model, blocks | met |
| Lock from reset, worst mode (µs) | at most 3 | 2.52 | 2.54 | 2.71 | model, blocks (RTL around the model) | met |
| Relock after a mode change, worst (µs) | at most 3 | 2.48 | 2.48 | 2.68 | model, blocks (RTL around the model) | met |
| Lock on transistors | 1 | 1 | 1 | 1 | schematic, loop (settling run, runs B and A) | met |
| Model against transistors, TRIM step (%) | at most 20 (own row at most 10) | 3.1 | 1.9 | 3.9 | model on the held pair's gain, and schematic, loop run A less run B | met |
| Model's g against run A's decay (%, own row) | -10 to 10 | -5.6 | -2.9 | -6.6 | model and schematic, loop | met |
| Run A's decay as an injection-on crossover (MHz, own row) | 1 to 6 | 4.14 | 3.10 | 4.86 | schematic, loop run A less run B | met |
| Reference spur at 4.0 GHz, after trim (dBc) | at most -35 | -50.9 | -68.5 | -54.4 | schematic, loop run B | met |
| TRIM code from the calibration | 0 to 31 | 22 | 23 | 22 | model calibration, loop | |
| Power at 4.0 GHz (mW) | at most 12 (stretch 8) | 1.67 | 1.34 | 2.45 | schematic, loop run B | met at tt_25c, where the row is held |
| Logic bench: cases, failures, unknown outputs | at least 6, 0, 0 | 99, 0, 0 | | | model, logic (Icarus) | met |
| Jitter at 4.0 GHz, 10 kHz to 125 MHz (ps rms) | at most 3.5 (stretch 2.5) | 0.347 | 0.453 | 0.293 | model estimate from schematic ISF and device noise, blocks | met, stretch met |
| Ring ISF c0/Γrms, mean of the 8 nodes | as low as the design allows | 0.182 | 0.166 | 0.189 | schematic, blocks (kicked ring) | recorded |
| Ring 1/f³ corner (kHz) | | 200 | 128 | 281 | model, blocks | recorded |
| Strobe spacing over 30 seeds, untrimmed (ps) | at most 5 | 4.13 | | | schematic, mismatch (fingers as drawn) | met |
| S1P to S1R after OFS plus one trim step, worst seed (ps) | at most 1.5 (R21, own row) | 1.29 | | | schematic, mismatch | met |
| OFS reach to spare over 30 seeds (ps, own row) | at least 1 (R30) | 4.07 | | | schematic, mismatch | met |
| SEL window between the opposite edges, T/8 early REF_R captured (own row) | 1 | 1 | 1 | 1 | schematic, edges | met |
| SELB rise less SEL fall at the window's close (ps, own row) | -3 to 3 | -1.07 | -0.84 | -1.30 | schematic, edges | met |
| Sampler decides each way and holds (own row) | 1 | 1 | 1 | 1 | schematic, edges | met |
| Sampler null monotonic over OFS (own row) | 1 | 1 | 1 | 1 | schematic, edges | met |
| Logic setup slack, worst of slow and fast with 5 % derate (ns) | at least 0 | 1.366 | | | layout, flow (routed, OpenRCX) | met |
| Logic hold slack, worst of slow and fast with 5 % derate (ns) | at least 0 | 0.026 | | | layout, flow | met |
| Logic routing violations | 0 | 0 | | | layout, flow | met |
| Logic power, slow/fast library (mW) | | 0.75/1.19 | | | layout, flow's power report, default activity | recorded |

The bandwidth rows are judged on the model, and the loop bench holds the model to the transistor loop (R31). A held pair of its own (the PFD's enable tied low, VCTRL 1 mV either side of the lock, injection on) gives the ring's gain as the injected loop sees it: 7.31, 4.22 and 9.03 ps of PFD error per mV of VCTRL at tt_25c, ss_125c and ff_m40c (error over cycles 3 to 5 of six), 1.31, 1.26 and 1.22 times N Kv / f_out^2 from the free-running tuning line. The cause (`make injection`, design runs, `doc/failures.md`): the first ring period after an injected edge moves 1.29, 0.73 and 1.11 ps per mV against 0.37, 0.22 and 0.47 ps for every other period, and the held error settles within one cycle, so no part of the error is carried from one cycle to the next. Run A's response is run A less run B, cycle by cycle: the two runs share their start and deck and part by 0 ps before the step at every corner (`run_a_prestep_ps`). Both settle at the same pump null, so run A's decay is the fit of A r^k to zero. On the held pair's gain the model's g is 0.0980, 0.0755 and 0.1139 against run A's decays of 0.1038, 0.0778 and 0.1219 a cycle (own row `model_gain_agreement`, within 10 %: -5.6, -2.9 and -6.6 %). Its response to run A's TRIM step differs by 3.1, 1.9 and 3.9 % (own row `model_step_agreement`, at most 10 %, beside the specification's 20). Run A's decay as an injection-on crossover is 4.14, 3.10 and 4.86 MHz (own row `transistor_bandwidth`, 1 to 6 MHz) (CI run of commit 3cf4a8f, schematic). At ff_m40c that leaves 19 % under 6 MHz since the pump's code 0 moved down from 487 to 390 µA there (design runs of `python3 -m lemclk.icp measure`, schematic); before, the crossover was 5.50 MHz (CI run of commit b876f40, decay fitted with its end free). `make step-signs` at tt_25c stepped TRIM by -6, -3, +3 and +6 codes beside one run B: the first cycle moved 0.830, 0.827, 0.842 and 0.845 ps per code, the responses scaled by their first cycle lie within 0.020 of each other, and the model's step differs by 2.95, 2.92, 5.04 and 3.12 % (design run on the working tree after commit 7386973, schematic, from the loop bench output of the CI run of commit b876f40). With injection off, `make off-step` at tt_25c (design run on commit 3cf4a8f, schematic, 1235 transistors, 83 178 steps, 1612 CPU s) starts the loop 0.3 mV above the 4 GHz point: the phase error peaks at 134.5 ps, and the model, started at cycle 12 from the run's VCTRL, phase error and filter state (VCTRL 1.33 mV under C1's voltage), follows the transistor loop over cycles 12 to 39 within 1.64 % of the peak (40.7 % with the filter taken at rest, `doc/failures.md`). The blocks bench's bandwidth rows and lock times, and the ICP choice, are still on the free-running gain (`gain_measurement` in `signoff/pending`).

The logic bench counts five failed checks of four cases as listed misses. They are the R27 cases that model a PFD without its enable, which the design no longer has, kept beside their held twins to show what the enable removes (`lemclk/logic.py`, `LISTED_MISSES`). The case with the injection-on loop at 1 MHz, outside the range that the ICP table holds, is still listed but passed in this run. It had dropped LOCK after lock in earlier runs, and we have not traced what changed. The write_phase cases write MODE at each of the 34 phases of the lock window, into a new mode and back into a stored one. Every relock takes 2.35 µs, and no band window or band check reads a count that began before its own settle (model, logic bench in the CI run of commit 9d609e8, `doc/control_logic.md`).

Further figures of the CI run of commit 3cf4a8f (the same as in those of b876f40 and a126d30 but for the pump at ff_m40c), at tt_25c, ss_125c and ff_m40c (schematic, edges and loop benches): the SEL window opens 53.1, 68.0 and 42.5 ps after the previous opposite ring edge and 93, 78 and 102 ps ahead of the replaced edge, and closes 50.6, 34.2 and 63.7 ps before the next opposite edge (worst of 2.4 and 4.2 GHz). The sampler's null moves monotonically from -13.5 to +13.1, -17.8 to +14.9 and -12.0 to +11.5 ps over the 32 OFS codes, with -0.10, 0.00 and -0.06 ps at code 16. The pump gives 516, 826 and 389 µA with injection on at the codes in use, and its up and down currents match within 3.1 % over VCTRL 0.1 to 0.5 V at every code, mode and corner (design runs of `python3 -m lemclk.pump` at each corner on the pump of commit c577c85, schematic). In the transistor loop the sampler made no wrong decision at any corner. Outside CI, `make capture` on commit 2392e92 switched injection on at a 30 ps error in the transistor loop at ss_125c: the error peaked at 33.4 ps and settled at 0.12 ps within 56 cycles with the right count and correction sign (schematic, 1793 CPU s, on the single-stage shaper, not rerun since). `make trim-sweep` on the loop bench outputs of this run stepped TRIM 1 and 3 codes either side of the calibrated code in transistor loop runs at every corner. SAMP_Q's vote has the right sign on both sides of the transistor null, which lies at codes 22.96, 22.99 and 22.81 against calibrated codes 22, 23 and 22 (design runs, schematic, `doc/design_review.rst`, R26).

The reference spur is set by the timing error that repeats once a reference period. The sampler compares the buffered crossings of stage 1 and its replica (S1_BUF and S1R_BUF), so the TRIM calibration nulls the crossing that stage 2 and CLK follow rather than S1P alone. Run B of the loop bench prints, beside the spur, the sources of the plan's spur budget, read from its own waveforms over its last 20 reference cycles (CI run of commit 3cf4a8f, schematic, transistors; the runs of commits 690cdd4, 37b57d7, a126d30 and b876f40 gave the same figures at tt_25c and ss_125c, and at ff_m40c, before the pump's code 0 moved down, -60.3 dBc, -0.06 ps of injected period, -1.10 and -0.54 ps of offset and 2.5 mV of VDDR ripple; the ripples' edge patterns are estimates through the ring's gain):

| Source | Budget | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|---|
| Reference spur at 4.0 GHz (dBc) | -39 | -50.9 | -68.5 | -54.4 |
| CLK_OUT's injected period less its mean period (ps) | 1.0 | -0.51 | +0.42 | -0.65 |
| S1P to S1R offset at the sampler, buffered (ps) | 1.3 | -1.31 | -0.25 | -1.83 |
| S1P alone against S1R (ps) | | -0.37 | +0.97 | -1.42 |
| VCTRL ripple over the reference period (mV, edge pattern ps) | 0.3 ps | 0.67, 0.04 | 1.26, 0.06 | 0.44, 0.03 |
| VDDR ripple over the reference period (mV, edge pattern ps) | 0.2 ps | 2.3, 0.40 | 1.5, 0.19 | 3.1, 0.46 |
| Edge offset drift over run B's window (ps, at most 0.3) | | 0.05 | 0.20 | 0.02 |

With the single-stage REF shaper of the CI run of commit f203117 the injected period was 1.4 to 2.9 ps short, S1P alone landed 7 to 9 ps early against S1R and the spur was -43.6, -42.1 and -53.6 dBc, because that shaper dropped REFB_R about 20 ps ahead of REF_R so that S1N fell late after every injected edge. The two-stage shaper takes the injected period within 0.65 ps of the mean and S1P alone within 1.42 ps of S1R, and VDDR's ripple falls from 4.7 to 10.7 mV to 1.5 to 3.1 mV because the shaper's second stage draws its edges from VDDREF. At ff_m40c, since the pump's code 0 moved down, the buffered offset (-1.83 ps) is over its 1.3 ps budget line and the spur rose from -60.3 to -54.4 dBc, its cause not traced (`doc/failures.md`). VDDR's ripple is still the largest source after the injected period at tt_25c and ff_m40c, and over its 0.2 ps budget line there, while the spur keeps 15.9 dB of margin to -35 dBc. The c1r19 case meets R19 in eight of its nine cases, missing ff_m40c, N = 10 by 0.29 ps (`select_half_period` in `signoff/pending`, `doc/design_review.rst`). The plots below are generated by `python3 -m lemclk.plots BUILD RUN` from the run folders of the CI run of commit 3cf4a8f, except the ISF and phase-noise plots, which come from `python3 -m lemclk.isf` and `python3 -m lemclk.jitter` on earlier circuits (`doc/isf.md`, `doc/jitter.md`).

The ring's ISF comes from charge kicks of 1 % of a node's charge swing at 32 points a cycle on each of the eight nodes, against a kick-free run (`doc/isf.md`). The jitter estimate takes each device's thermal and flicker noise from `.noise` at 32 bias points of the cycle, with BSIM-CMG's default noise parameters because the kit's cards have none, and builds the 4.0 GHz edge sequence in which the ring's walk restarts at every injected edge (`doc/jitter.md`). In the CI run of commit ed780dd (model estimate) the ring's thermal noise and the reference lead, and the estimate is far under the 1.7 ps of the plan's budget. The 1/f³ corner in the table weighs each device's flicker noise by the ISF over the part of the cycle in which that device conducts. With one device corner for a whole stage, eq. 19.12 of "Trade-Offs in Oscillator Phase Noise" gives 10.6, 11.5 and 8.6 kHz at tt_25c, ss_125c and ff_m40c (model, from the ISF and a ring_stage `.noise` run of `python3 -m lemclk.isf ... --noise` on commit 52cb350's circuits, `doc/isf.md`), against 11.3, 12.6 and 8.5 kHz before. The ring now takes a 36-fin input NMOS, which slows the fall to the rise. c0/Γrms went from 0.209, 0.191 and 0.214 to 0.190, 0.172 and 0.197, and the noise model's 1/f³ corner in the table from 176, 113 and 291 kHz to 198, 128 and 278 kHz, because the narrower NMOS raises the devices' own flicker corner. We took it over wider pull-up stacks, which lowered c0/Γrms further in scratch runs but lower VDDR at the 4.0 GHz point and raise the ring's power by up to a fifth (`doc/isf.md`).

The mismatch bench (`doc/mismatch.md`) draws a threshold offset at 15 mV sigma for every device of the ring, the REF shaper, the four output buffers and the sampler, over seeds 1 to 30 at tt_25c. In the CI run of commit 37b57d7 (schematic, the same figures as that of 690cdd4) the strobe spacing reaches 4.13 ps on the worst seed (sigma 1.11 ps, mean +1.56 ps, against 1.44 ps without mismatch) and the duty cycle spans 49.10 to 51.16 % (sigma 0.48 %). The shaper's devices are drawn ahead of the ring's stages, so every seed's draws differ from those of the runs before it (3.25 ps on the worst seed in the CI run of commit f203117). The ring's edge devices and the buffers' devices are drawn as fingers, each its own device with its own draw. Runs of `make mismatch-shares` on the circuits of commit 52cb350 (schematic, outside CI, not repeated since) put the ring's share at 0.80 ps sigma and the four buffers' at 0.79 ps, against the plan's 1.2 and 1.0 ps, and with every group of fingers drawn as one device the same seeds gave 5.81 ps (sigma 2.06 ps). With injection off the sampler on the buffered crossings sees 2.69 ps sigma and 8.57 ps on the worst seed (seed 23) at OFS code 16, more than with four OFS bits (1.95 and 5.49 ps in the CI run of commit 690cdd4) because every load finger of the fifth bit carries its own draw. OFS covers all 30 seeds with 4.07 ps to spare, where R30 asks 1 ps (own row `ofs_reach_spare`), against 0.72 ps with four bits, and what is left after OFS and one trim step is 1.29 ps on the worst seed (seed 5) against the 1.5 ps of R21 (CI run of commit 37b57d7, schematic). The first version of the fifth bit drew each load as one device and left 1.53 ps (`doc/failures.md`).

`make wire-loads` reruns blocks, edges and loop at tt_25c with cwire doubled (`doc/wire_loads.md`, schematic, against the CI run of commit 690cdd4, on the same circuits). The loop still locks and run B settles within 0.08 ps, and the spur is -56.9 dBc against -50.9 dBc at nominal, with CLK_OUT's injected period 0.16 ps short and VDDR's ripple 2.0 mV. The calibration moves TRIM by one code, the select window slides 3 to 6 ps later, and the highest frequency falls 2.3 %. `make crossings` ran each block's shortest bench at four crossings of the ranges outside CI (`doc/crossings.md`, schematic, one run on commit bbdd318's circuits): range, duty, strobe, sampler and select window hold, but at ss and -40 °C the band found picks an ICP code that leaves the loop at 8.1 MHz and 40.6° injection off, and at ff with passives at +20 % the injection-off margin is 54.3°. These misses are listed in `signoff/pending`. The select window now opens after stage 1's own fall, so the false S1P edge that the select bench took at ff with passives at +20 % is gone. Its select block was rerun at that crossing on the new select_logic (capture error -0.29 ps, design run, schematic), and the whole of `make crossings` was not.

![Ring tuning](doc/tuning_curves.png)

![Lock transient](doc/lock_transient.png)

![ISF by node](doc/isf.png)

![Phase noise by source](doc/phase_noise.png)

## Release

`signoff run signoff/lemclk.toml --release` was run once, on a clean clone of commit f92c1d4 with an empty HOME (58 minutes on 8 cores, 279 CPU minutes). Its last line was:

```
SIGNOFF FAIL lemclk (not signed off): 1 passed; failed: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The spec fails because a release allows no open item, and spur, strobe_spacing and s1p_s1r_offset were open in that run (-32.2 to -31.1 dBc, 8.81 ps and 1.63 ps). strobe_spacing has been met since commit 52cb350, and spur and s1p_s1r_offset since the CI run of commit f203117. The release run was not repeated. Of the four faults three were caught, `flow_ref_period_mhz` among them. `filter_r1_halved` was not: with R1 halved the lock-time run at ff_m40c drove the plant's VCTRL out of its tuning, the blocks bench stopped there, and signoff found no row that went from pass to fail. The bench now prints no lock or relock time in that case and keeps its other figures, so that the phase margin (49.2 to 50.3° at tt_25c on the patched copy) fails as it should; on an R1-halved copy the blocks bench at ff_m40c then finished with a 39.4° injection-off margin and no lock time (`signoff sim ... blocks --corner ff_m40c`). The release run was not repeated after that change (`fault_filter_r1_release` in `signoff/pending`).

## Integration

An SoC team needs `doc/integration.md` (the mode table, the register map, the pins of lemclk_core and lemclk_ctrl with their directions and clock domains, and the start-up and mode-change procedure), `doc/timing.md` with `doc/timing.png` (the time of each step at every corner, model), `doc/datasheet.md` (every row at every corner with its source, and the rows not met) and `doc/flow.md` (the logic's layout, constraints, slack and power). The datasheet and the timing tables are generated from a signoff run folder by `python3 -m lemclk.datasheet RUN NAME` and `python3 -m lemclk.timing RUN NAME`, and the committed ones come from the CI run of commit b876f40 (see Results).

## Getting started

On a machine with ngspice, the ASAP7 kit under `PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and `signoff`:

```
python3 -m pip install numpy scipy pytest matplotlib cocotb
make all check
```

`make` (the main job) runs the loop bench at tt_25c and prints its figures. `make check` runs the tests, then `signoff run signoff/lemclk.toml` over every corner. `.ci/run` installs what is missing and does both steps with an empty HOME. `make blocks`, `make logic`, `make review`, `make capture` and `make trim-sweep` run the other benches and the design-review cases outside CI, `make wire-loads` the wire-load study and `make crossings` the crossing runs. `make injection` runs the loop deck with its PFD held idle, VCTRL 1 mV either side of the lock with injection on and off, and the pump at five leads (R31, `doc/failures.md`), `make off-step` one transistor run with injection off (83 178 steps of the 1235-transistor deck, 1612 CPU s at tt_25c), and `make step-signs` run B with four runs A beside it, TRIM stepped 6 and 3 codes either way (7200 CPU s at tt_25c); all three take the loop bench's printed output as BENCH_OUTPUT.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every simulation, with the kit's BSIM-CMG model |
| ASAP7 under `PDK_ROOT` | device models (`models/ngspice/7nm_*.pm`, `models/osdi/bsimcmg.osdi`) |
| signoff | the project's sign-off. Its last line decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| Icarus Verilog 13 and cocotb 2.1 | the logic bench around the Python model and the reset test |
| Yosys | a generic synthesis of lemclk_ctrl in the tests (no latch, one driver a net) |
| OpenROAD-flow-scripts (`FLOW_HOME`), OpenROAD 26Q2, OpenSTA | the logic's stock flow on the asap7 platform and its timing at the slow and fast libraries |
| KLayout (Python module under `PYTHON_EXE`) | the PNG of the routed logic (`doc/logic_layout.png`) |
| Python 3.11, numpy, scipy, pytest, matplotlib | benches, measurements, the loop model and their tests |

The output buffer is AC-coupled, so `make outbuf-events` (benches/out_buf_events.sp, lemclk/outbuf_events.py, outside CI, about 54 CPU s a corner) checks that it starts, follows a mode change and stops cleanly, driven through 200 Ω and INVx1-sized inverters on a VDDR of 0.45 V (schematic, working tree of commit 52cb350). With VDD and VDDR ramped from zero over 100 ns under a 4 GHz input, CLK_OUT is clean (every later period within 1 % and duty within 47 to 53 %) from 74.2, 52.3 and 79.6 ns at tt_25c, ss_125c and ff_m40c, 11 to 17 ns after the input pair itself, far inside the 3 µs lock time. After the input steps from 2.5 to 4.0 GHz the duty is within 0.5 points of its final value in 0.31, 0.58 and 0.29 ns. With the clock stopped for 200 ns the output stays at the rail of IN_P's last level at every corner, never crosses VDD/2 again and moves by at most 4.9 mV.

## Benches

`signoff/lemclk.toml` (kind models) includes the locked `signoff/lemclk.limits.toml` and runs six command benches: blocks, edges and loop at tt_25c, ss_125c and ff_m40c, all from `lemclk/bench.py`, mismatch (its seeds at tt_25c, a run without mismatch at the other corners), and logic and flow once. The edges bench holds the project's own rows `select_window`, `select_close_skew`, `sampler_decision` and `ofs_monotonic`, so that a slip in the select logic or the sampler is caught by a bench of about 45 CPU s a corner rather than by the blocks bench.

| Bench | Runs | Figures |
|---|---|---|
| blocks | ring tuning over 16 bands at VCTRL 0.1 and 0.5 V, the ring gain at each mode, ring and buffers at 4.0 GHz, pump transfer at the ICP code in use, the model, lemclk_ctrl around the model for lock and relock with the time of each step of the sequence, the ring's ISF (ten runs), `.noise` at the cycle's bias points and the jitter model | fmin_ghz, fmax_ghz, band_overlap_pct, duty_pct, strobe_error_ps, bandwidth_mhz and phase_margin_deg for both modes and every N, lock_us, relock_us, startup_*_us, relock_*_us, jitter_ps, isf_c0_over_gamma_rms |
| edges | the SEL window bench (divider, select_logic and stage 1 with its ring load, REF_R T/8 early, 2.4 and 4.2 GHz) and the sampler's OFS sweep and hold run | sel_window_ok, sel_open_margin_ps, sel_close_margin_ps, sel_lead_ps, sel_close_skew_ps, ofs_null_code*_ps, ofs_monotonic, sampler_hold_ok |
| mismatch | ring, four out_buf and bb_sampler at 4.0 GHz over seeds 1 to 30 with delvtrand at vt_sigma on every device, each seed retuned to 4.0 GHz, the sampler's null at the OFS codes around each seed's offset | strobe_error_ps, duty_min_pct, duty_max_pct, duty_sigma_pct, s1p_s1r_offset_before_ps, s1p_s1r_offset_after_ps |
| loop | band search and fit on the transistor ring, a secant on VCTRL over two short transistor runs at code 16, the pump and trim curve, TRIM from lemclk_ctrl's calibration on the model, Newton steps at that code, the settling run (behavioural ring and divider, every other block transistors), transistor runs B and A side by side from the same start (B: 29 cycles at the calibrated code, the spur window its cycles 8 to 27; A: a six-code TRIM step before cycle 8 and 15 cycles after it, its response taken as A less B), and a held pair (the PFD's enable tied low, VCTRL 1 mV either side of the secant's equilibrium, injection on, 6 cycles) that gives the ring's gain with injection on, on which the model's injection-on loop is built | locked, model_error_pct, spur_dbc, power_mw, run_a_bandwidth_mhz (run A's decay as a crossover), model_gain_error_pct, injected_gain_ps_per_mv |
| logic | lemclk_ctrl in Icarus through cocotb around the plant model (`lemclk/plant.py`, built on `lemclk/model.py`), 99 cases, and the reset test | cases, failures, unknown_outputs |
| flow | lemclk_ctrl through the kit's stock OpenROAD flow on asap7 to a routed layout, then OpenSTA at the slow and fast libraries with a 5 % derate (`lemclk/flow.py`, `flow/`, `doc/flow.md`) | setup_slack_ns, hold_slack_ns, route_violations, power_mw |

CPU in the CI run of commit d637204 (8 cores, 84.6 minutes, 565.0 CPU minutes of user and system time for the whole of `.ci/run`, the machine otherwise idle): blocks 1035, 948 and 1091 CPU s at tt_25c, ss_125c and ff_m40c; edges 327, 345 and 435; loop 6953, 5661 and 8753; mismatch 6009; logic 226 (99 cases); flow 1178 (4842 cells); and 374 s of wall time for the two faults that CI plants. That of 9d609e8 (84.3 minutes, 575.8 CPU minutes) took blocks 874, 815 and 932; edges 327, 371 and 470; loop 7164, 5826 and 9911; mismatch 5769; logic 181; flow 912; the same time steps. Its transistor runs took exactly the time steps of the CI run of commit 3cf4a8f (63.1 minutes, 423.9 CPU minutes: blocks 681, 656 and 742; edges 235, 263 and 339; loop 5438, 4380 and 7200; mismatch 4039; logic 70 with 65 cases; flow 830), about 34 % more CPU seconds for the same steps. The same time steps took about 27 % fewer CPU seconds than in the CI run of commit b876f40 (87.1 minutes, 598.9 CPU minutes): run B at tt_25c 1405 against 1931 CPU s for the same 61 052 steps, the VDDREF probe at ff_m40c 445 against 510 CPU s for 19 088 steps (404 in the CI run of commit a126d30). The machine's speed moves from day to day, so the steps are the figure to compare. The loop's runs in the run of 3cf4a8f, each with its transistors and time steps (the same steps in the runs of 9d609e8 and d637204):

| Loop run | Devices | tt_25c steps, CPU s | ss_125c steps, CPU s | ff_m40c steps, CPU s |
|---|---|---|---|---|
| Ring band search and fit (6 or 7 runs) | 492 transistors | 9144, 65 | 10 668, 71 | 9144, 70 |
| VDDREF probe, secant a0 and a1, refine (5 cycles each) | 1235 transistors | 12 764, 284 to 315 each | 8552, 197 to 217 each | 19 088, 412 to 445 each |
| Held pair (6 cycles each, PFD held) | 1235 transistors | 14 776, 309 and 338 | 9898, 222 and 217 | 22 100, 489 and 462 |
| Settling run (behavioural ring and divider) | 398 transistors | 190 699, 843 | 236 599, 1032 | 169 279, 770 |
| Transistor run B (29 cycles) | 1235 transistors | 61 052, 1405 | 40 856, 1011 | 91 376, 1943 |
| Transistor run A (23 cycles, beside B) | 1235 transistors | 48 980, 1133 | 32 780, 810 | 73 304, 1610 |

Runs B and A take 2105, 1409 and 3151 steps a reference cycle, at step limits of 2, 3 and 1.33 ps. The loop bench's serial chain at ff_m40c (probe, secant pair, refine, run B) is 148 640 time steps of the 1235-transistor deck, 54 CPU minutes on this run (74 on that of b876f40), against 190 808 steps when runs B and A were one 43-cycle run (CI run of a126d30). The settling run at ff_m40c took 169 279 steps where it took 147 859 before, because the pump's code 0 now gives less current there. Every ngspice run takes one of as many slots as the machine has cores, shared by all benches. The runs wait in one queue: the loop bench's chain first, the other benches next, the loop's held pair and settling run last. The whole is over the 200 CPU minutes and the 45 minutes on 8 cores that CI may take, and the chain is over 30 CPU minutes (`cpu_budget` in `signoff/pending`). The two faults that run only with `--release` would add about 21 CPU minutes (the patched flow) and 35 (blocks at three corners).

`make review` runs the design-review cases R2, R5, R11, C3 and C1 with R19 at every corner outside CI; `doc/design_review.rst` holds their results. `make mismatch-shares` runs the mismatch bench with the ring's draws alone, the buffers' alone, and with the fingers merged (about 400 to 650 CPU s each), and `make outbuf-events` runs the output buffer's start, step and stop cases at every corner (about 54 CPU s a corner); both are outside CI.

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project, reruns the row named, and counts as caught only if that row passes without the patch and fails with it. The figures below are from runs of the same bench on a patched copy outside signoff, on the design of commit e5824cd (the flow's on the flow files of 82f4c2c's working tree). The two faults whose benches are long run only in the release run, so CI checks two of the four.

| Fault | Slip | Row that catches it | Run in | Patched copy |
|---|---|---|---|---|
| `filter_r1_halved` | loop filter R1 at 3 kΩ, half its value | `phase_margin` (blocks, model) | `signoff run --release` only, because the blocks bench takes about 11 CPU minutes a corner | injection-off margin 49.2 to 50.3° at tt_25c and down to 39.4° at ff_m40c (55 asked), `signoff sim ... blocks` at each of those corners, 550 CPU s at tt_25c; the release run did not count it caught (see Release) |
| `sampler_inputs_swapped` | CK and D swapped at the sampler's gated inputs | `sampler_decision` (edges, schematic) | every CI run | sampler_hold_ok 0 at tt_25c, and no OFS null, since Q decides every window the wrong way (`signoff sim ... edges --corner tt_25c`) |
| `flow_ref_period_mhz` | REF's period written as its frequency in MHz (250), so the SDC, which is in ps, asks for 250 ps | `logic_setup_slack` (flow, layout) | `signoff run --release` only, because the patched flow takes about 21 CPU minutes | setup slack -2.165 ns at the slow corner and -1.949 ns at the fast one, 1276 CPU s (`python3 -m lemclk.flow` on a patched copy) |
| `trim_sar_sign` | the TRIM search keeps a trial bit when the vote says the code is too high | `logic_bench` (logic, RTL around the model) | every CI run | 90 failed checks of 57 cases (`python3 -m lemclk.logic`) |

The RTL patches `band_two_drivers`, `count_rise_only`, `lock_without_reset` and `ofs_search_latch` in the same folder are applied by the project's own tests (`tests/test_rtl_synth.py`, `tests/test_ring_count.py`, `tests/test_logic_reset.py`), not by signoff.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the levels `ring.sp` and `lemclk_core.sp` |
| `behavioural/` | behavioural ring and divider of the settling run |
| `benches/` | ngspice decks |
| `rtl/` | lemclk_ctrl and its modules, the generated ICP table, the synthesis script |
| `lemclk/` | bench scripts, measurements, loop model, plant model, logic bench runner |
| `flow/` | the OpenROAD flow's configuration, constraints and timing script for lemclk_ctrl |
| `tests/` | pytest tests, the Icarus and cocotb benches in `tests/logic/`, planted faults in `tests/faults/`; `tests/cases/` holds inputs the project wrote |
| `doc/` | integration (modes, registers, pins, start-up), datasheet, start-up timing, logic flow, control logic, design review table, design failures, ISF, jitter model, mismatch bench, wire-load study, crossing runs, plots |
| `signoff/` | configuration, locked limits, pending list |
