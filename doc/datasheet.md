<!-- generated from a signoff run by python3 -m lemclk.datasheet build/ci_f203117/lemclk "CI run of commit f203117"; edit lemclk/datasheet.py, not this file -->
# lemclk datasheet

lemclk is a multiplying DLL on the ASAP7 predictive kit that makes the LPDDR write clock (CLK_OUT) and its 90° strobe (DQS_OUT) at 2.5, 3.0 and 4.0 GHz from a 250 MHz reference. A four-stage pseudo-differential ring, starved by a PMOS header and banded by a 4-bit capacitor bank, runs N = 10, 12 or 16 cycles, and the mux in its first stage then replaces the ring's Nth edge with the reference edge. A charge-pump loop keeps N ring periods equal to one reference period, and a bang-bang sampler with the control logic sets a 5-bit trim until the static offset between the injected and the free-running edge is gone. The analog blocks are hand-written transistors with ideal resistors and capacitors, and no analog layout is drawn, so every analog figure below comes from the schematic or from the loop model. The register map, pins and start-up procedure are in `doc/integration.md`.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 0.7 V ±5 % |
| Temperature | -40 to 125 °C |
| Reference REF_IN | 250 MHz |
| Outputs CLK_OUT and DQS_OUT | 2.5, 3.0 and 4.0 GHz (MODE 00, 01, 10), 20 fF load each |
| Resistors and capacitors | ideal, ±20 % over corners |
| Wire load | 0.15 fF on every local net |
| Mismatch | threshold offset of 15 mV sigma on every device |

The corners of every run are these.

| Corner | Process | VDD (V) | Temperature (°C) | R scale | C scale |
|---|---|---|---|---|---|
| tt_25c | tt | 0.7 | 25 | 1 | 1 |
| ss_125c | ss | 0.665 | 125 | 1.2 | 1.2 |
| ff_m40c | ff | 0.735 | -40 | 0.8 | 0.8 |

## Results

Every figure comes from CI run of commit f203117 (run folder `build/ci_f203117/lemclk`), whose verdict was SIGNOFF PASS.
A row held at fewer corners leaves the others blank, and where a bench gives several values at a corner (both loop modes and every N, for example) the cell spans them. Status is the verdict of `signoff` for the whole row, and a stretch row gates nothing.

| Row | Name | Limit | tt_25c | ss_125c | ff_m40c | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Lowest output frequency, lowest band (ring bench) | `range_low` | at most 2.4 | 1.191 | 0.8177 | 1.863 | GHz | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Highest output frequency, highest band (ring bench) | `range_high` | at least 4.2 | 6.444 | 4.596 | 8.685 | GHz | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Least overlap of adjacent bands, as a share of the band step (ring bench) | `band_overlap` | at least 20 | 143.1 | 51.72 | 236.1 | % | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Random jitter at 4.0 GHz, 10 kHz to 125 MHz (model estimate) | `jitter` | at most 3.5 | 0.3319 | 0.4428 | 0.3107 | ps | model estimate from simulated sensitivities and device noise, blocks bench, ISF of the kicked ring and .noise at the cycle's bias points | met |
| Random jitter at 4.0 GHz, stretch goal (model estimate) (stretch) | `jitter_stretch` | at most 2.5 | 0.3319 | 0.4428 | 0.3107 | ps | model estimate from simulated sensitivities and device noise, blocks bench, ISF of the kicked ring and .noise at the cycle's bias points | met |
| Reference spur at 4.0 GHz at the calibrated trim (transistor loop, last 20 reference cycles) | `spur` | at most -35 | -43.63 | -42.06 | -53.64 | dBc | schematic, loop bench, transistor run B, last 20 reference cycles at the calibrated TRIM | met |
| Worst 90 degree strobe spacing error at 4.0 GHz over the mismatch run, untrimmed | `strobe_spacing` | at most 5 | 3.254 |  |  | ps | schematic, mismatch bench, 30 fixed seeds, delvtrand at vt_sigma on every device, untrimmed | met |
| 90 degree strobe spacing error at 4.0 GHz without mismatch (ring and buffer bench) | `strobe_spacing_corners` | at most 5 | 1.43 | 0.8355 | 2.134 | ps | schematic, blocks bench, ring and out_buf at 4.0 GHz into 20 fF, no mismatch | met |
| Clock duty cycle at 4.0 GHz (buffer bench) | `duty_cycle` | 47 to 53 | 50.05 | 49.75 | 50.19 | % | schematic, blocks bench, ring and out_buf at 4.0 GHz into 20 fF | met |
| Lock from reset, calibration included (model) | `lock_time` | at most 3 | 2.52 | 2.656 | 2.384 | us | model, blocks bench, lemclk_ctrl in Icarus around the loop model, worst mode from reset | met |
| Relock after a mode change, calibration included (model) | `relock_time` | at most 3 | 2.484 | 2.62 | 2.348 | us | model, blocks bench, lemclk_ctrl in Icarus around the loop model, worst mode change | met |
| Tracking bandwidth, with injection off and on (model) | `bandwidth` | 1 to 6 | 3.122 to 3.345 | 2.51 to 3.861 | 3.21 to 4.887 | MHz | model, blocks bench, loop model from the ring gain, pump current and filter measured at the corner, both modes and every N | met |
| Tracking phase margin, with injection off and on (model) | `phase_margin` | at least 55 | 61.15 to 88.82 | 56.35 to 89.69 | 60.01 to 87.56 | deg | model, blocks bench, loop model from the ring gain, pump current and filter measured at the corner, both modes and every N | met |
| Power at 4.0 GHz (transistor loop) | `power` | at most 12 | 1.66 |  |  | mW | schematic, loop bench, transistor run B, last 20 reference cycles | met |
| Power at 4.0 GHz, stretch goal (transistor loop) (stretch) | `power_stretch` | at most 8 | 1.66 |  |  | mW | schematic, loop bench, transistor run B, last 20 reference cycles | met |
| Loop reaches and holds lock, and transistors show the right count and correction sign, typical corner | `lock_typical` | at least 1 | 1 |  |  |  | schematic, loop bench, settling run with behavioural ring and divider, then transistor runs B and A | met |
| Loop reaches and holds lock, and transistors show the right count and correction sign | `lock` | at least 1 | 1 | 1 | 1 |  | schematic, loop bench, settling run with behavioural ring and divider, then transistor runs B and A | met |
| Model against the loop's response to a phase error, each run that gives one | `model_agreement` | at most 20 | 16.59 | 17.35 | 19.34 | % | model and schematic, loop bench, model against transistor run A, TRIM step | met |
| Failed checks of the self-checking logic bench | `logic_bench` | at most 0 | 0 |  |  |  | model, logic bench, lemclk_ctrl in Icarus around the loop model | met |
| Cases run by the logic bench, a failing calibration among them | `logic_cases` | at least 6 | 65 |  |  |  | model, logic bench, lemclk_ctrl in Icarus around the loop model | met |
| Unknown outputs after reset in Icarus | `logic_reset` | at most 0 | 0 |  |  |  | RTL, logic bench, reset test in Icarus | met |
| Setup slack of the logic at the slow and fast corners | `logic_setup_slack` | at least 0 | 1.244 |  |  | ns | layout, flow bench, OpenROAD flow of lemclk_ctrl, routed, slow and fast with a 5 % derate | met |
| Hold slack of the logic at the slow and fast corners | `logic_hold_slack` | at least 0 | 0.0233 |  |  | ns | layout, flow bench, OpenROAD flow of lemclk_ctrl, routed, slow and fast with a 5 % derate | met |
| Routing violations of the logic's layout | `logic_routing` | at most 0 | 0 |  |  |  | layout, flow bench, detailed router of the OpenROAD flow | met |
| Worst seed's S1P to S1R offset at the sampler with injection off, after OFS, plus one trim step (project row) | `s1p_s1r_offset` | at most 1.5 | 1.326 |  |  | ps | schematic, mismatch bench, sampler null over the OFS codes with injection off, 30 fixed seeds | met |
| SEL window between the ring's opposite edges at 2.4 and 4.2 GHz, and a REF_R edge T/8 early captured (project row) | `select_window` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, divider and select_logic on ring_stage clocks with the ring_inject load, 2.4 and 4.2 GHz | met |
| Sampler decides the window's edge pair each way and holds Q between windows (project row) | `sampler_decision` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, bb_sampler behind out_buf on each VDDR pair, EN through win_pair and out_buf_load, capture at 4.2 and 2.4 GHz | met |
| Sampler null rises with every OFS code over codes 0, 4, 8, 12 and 15 (project row) | `ofs_monotonic` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, bb_sampler null at OFS codes 0, 4, 8, 12 and 15 | met |

## Power

The analog loop draws 1.66 mW at tt_25c at 4.0 GHz (schematic, loop bench, transistor run B, last 20 reference cycles).
The logic draws 1.15 mW by the flow's power report (flow.power_mw, layout, flow bench), at the higher of its slow and fast corners and with OpenSTA's default activity rather than a simulated workload. The 12 mW row is judged on the transistors alone.

The plan's power budget at 4.0 GHz and the typical corner, against which the figures above are read, is this. It is a budget, not a measurement.

| Block | Budget (mW) |
|---|---|
| ring, replica, header and capacitor banks | 2.5 |
| divider, select logic and trim delays | 1.0 |
| two output buffers into 20 fF | 1.2 |
| refbuf, PFD, charge pump, sampler and bias | 0.3 |
| total on transistors | 5.0 |
| logic, from the flow's power report | 0.3 |

## Reference spur by source

Run B of the loop bench (CI run of commit f203117, schematic, transistors) gives the spur from CLK_OUT's edges over its last 20 reference cycles, and beside it the sources of the plan's spur budget, read from the same waveforms. The ripple's edge pattern is an estimate, the running integral of the ripple's mean profile through the ring's gain to VCTRL or VDDR. VDDR's ripple holds what VCTRL passes through the header as well. The spur is given only when the edge offset moved by at most 0.3 ps over the window.

| Source | Unit | Budget | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|---|---|
| Reference spur at 4.0 GHz | dBc | -39 | -43.63 | -42.06 | -53.64 |
| CLK_OUT's injected period less its mean period | ps | 1.0 | -2.605 | -2.873 | -1.383 |
| S1P to S1R offset at the sampler | ps | 1.3 | -0.08599 | -0.1065 | 0.199 |
| VCTRL ripple over the reference period | mV |  | 0.6674 | 1.268 | 0.4338 |
| VCTRL ripple as an edge pattern (estimate) | ps | 0.3 | 0.046 | 0.06794 | 0.0273 |
| VDDR ripple over the reference period | mV |  | 6.226 | 4.692 | 10.65 |
| VDDR ripple as an edge pattern (estimate) | ps | 0.2 | 1.148 | 0.9138 | 0.8414 |
| Edge offset drift over run B's window (at most 0.3) | ps |  | 0.03543 | 0.1753 | 0.01126 |

## Rows not met and open items

Every row that this run holds is met.

The pending list (`signoff/pending`) also holds these items.

| Item | Reason |
|---|---|
| `select_half_period` | R19 as written is not met in the core: after an injected edge the S1P half period is 4.8 to 9.4 ps longer than the ring's own in every mode and corner, because the single-stage shaper drops REFB_R about 20 ps ahead of REF_R. A two-stage shaper on VDDREF with SEL and SELB resized brought the rail skew within 2 ps of free run in seven of nine cases and S1P's half period within 2 ps in six (worst 3.90 ps at ff_m40c, N = 10), and the S2 crossing within 0.9 ps, in design runs (make review c1r19 and r2, select bench), but no loop run was made with it and its netlist was not kept, so it is not in the core. The spur no longer needs it: with the sampler on the buffered crossings the calibration nulls the crossing that CLK follows, and the CI run of commit f203117 gave -43.6, -42.1 and -53.6 dBc at tt_25c, ss_125c and ff_m40c with CLK_OUT's injected period 2.61, 2.87 and 1.38 ps short of its mean (doc/datasheet.md). The other parts of that plan are not built either: SEL and SELB cross 11.6 to 19.3 ps apart at the window's close (3 ps asked; select bench design runs on the select_logic of commit fd28777, schematic), and the replica trim was not re-centred for a new shaper |
| `cpu_budget` | the CI run of commit f203117 took 61.8 minutes on 8 cores and 321.7 CPU minutes of user and system time (200 asked): loop 4572, 3963 and 4489 CPU s at tt_25c, ss_125c and ff_m40c, blocks 691, 703 and 764 s, edges 226, 240 and 325 s, mismatch 1888 s, flow 806 s, logic 84 s, and the two faults that CI plants 247 s of wall time. Runs B and A (1161 transistors, 43 cycles) took 2120, 1563 and 2169 CPU s and the behavioural settling run 1135, 1391 and 883 s. The tt_25c decks now run at 2 ps, as ff_m40c's, because at 3 ps they stop in the first window after an injected edge (doc/failures.md), which added about 1500 CPU s there against the CI run of commit 1627a27 (235.3 CPU minutes). The sampler runs carry its buffers at a 2 ps step, which doubled edges and mismatch since then. The faults flow_ref_period_mhz and filter_r1_halved would add about 21 and 35 CPU minutes, so they run only with --release. Larger transistor steps and a cheaper behavioural settling deck stop with timestep too small or lose the settled error (doc/failures.md) |
| `crossing_loop_gain` | at the ss_m40c crossing (ss, 0.665 V, -40 C, passives +20 %) the ring's gain is two to three times that of ss_125c while the band found still picks ICP code 3: bandwidth 8.10 and 6.93 MHz (6 at most) and injection-off phase margin 40.6 deg (55 at least); at ff_rc_high (ff_m40c, passives +20 %) the band moves to 4 and the injection-off margin is 54.3 deg. Choosing the ICP code from a measured gain would mend both (doc/crossings.md) |
| `fault_filter_r1_release` | the release run of commit f92c1d4 did not count filter_r1_halved as caught: with R1 halved the lock-time run at ff_m40c drove the plant's VCTRL out of its tuning and the blocks bench stopped there, so no phase_margin item went from pass to fail. Since commit 2eac098 the bench prints no lock or relock time in that case and keeps its other figures; the release run has not been repeated |
| `logic_divider_hold_transistors` | the sequencer holds RSTB low for the first cycle of tracking (rtl/lemclk_seq.sv), shown on the model only; the transistor divider and select_logic have not been run with RSTB falling while tracking, where a divider held in reset may open a window at once |
| `samp_q_trim_sweep` | no transistor loop run steps TRIM a few codes either side of the calibrated null to show SAMP_Q's sign on each side; runs B and A show it only at the null (Q changing between cycles) and six codes below it (run A, the right correction sign) |
