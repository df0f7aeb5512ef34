<!-- generated from a signoff run by python3 -m lemclk.datasheet build/ci_690cdd4/lemclk "CI run of commit 690cdd4"; edit lemclk/datasheet.py, not this file -->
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

Every figure comes from CI run of commit 690cdd4 (run folder `build/ci_690cdd4/lemclk`), whose verdict was SIGNOFF PASS.
A row held at fewer corners leaves the others blank, and where a bench gives several values at a corner (both loop modes and every N, for example) the cell spans them. Status is the verdict of `signoff` for the whole row, and a stretch row gates nothing.

| Row | Name | Limit | tt_25c | ss_125c | ff_m40c | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Lowest output frequency, lowest band (ring bench) | `range_low` | at most 2.4 | 1.194 | 0.8187 | 1.87 | GHz | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Highest output frequency, highest band (ring bench) | `range_high` | at least 4.2 | 6.398 | 4.564 | 8.631 | GHz | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Least overlap of adjacent bands, as a share of the band step (ring bench) | `band_overlap` | at least 20 | 135.4 | 46.4 | 226.6 | % | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Random jitter at 4.0 GHz, 10 kHz to 125 MHz (model estimate) | `jitter` | at most 3.5 | 0.3465 | 0.4526 | 0.2941 | ps | model estimate from simulated sensitivities and device noise, blocks bench, ISF of the kicked ring and .noise at the cycle's bias points | met |
| Random jitter at 4.0 GHz, stretch goal (model estimate) (stretch) | `jitter_stretch` | at most 2.5 | 0.3465 | 0.4526 | 0.2941 | ps | model estimate from simulated sensitivities and device noise, blocks bench, ISF of the kicked ring and .noise at the cycle's bias points | met |
| Reference spur at 4.0 GHz at the calibrated trim (transistor loop, last 20 reference cycles) | `spur` | at most -35 | -50.87 | -68.45 | -60.3 | dBc | schematic, loop bench, transistor run B, last 20 reference cycles at the calibrated TRIM | met |
| Worst 90 degree strobe spacing error at 4.0 GHz over the mismatch run, untrimmed | `strobe_spacing` | at most 5 | 4.134 |  |  | ps | schematic, mismatch bench, 30 fixed seeds, delvtrand at vt_sigma on every device, untrimmed | met |
| 90 degree strobe spacing error at 4.0 GHz without mismatch (ring and buffer bench) | `strobe_spacing_corners` | at most 5 | 1.397 | 0.8268 | 2.071 | ps | schematic, blocks bench, ring and out_buf at 4.0 GHz into 20 fF, no mismatch | met |
| Clock duty cycle at 4.0 GHz (buffer bench) | `duty_cycle` | 47 to 53 | 50.05 | 49.73 | 50.19 | % | schematic, blocks bench, ring and out_buf at 4.0 GHz into 20 fF | met |
| Lock from reset, calibration included (model) | `lock_time` | at most 3 | 2.52 | 2.536 | 2.52 | us | model, blocks bench, lemclk_ctrl in Icarus around the loop model, worst mode from reset | met |
| Relock after a mode change, calibration included (model) | `relock_time` | at most 3 | 2.484 | 2.484 | 2.348 | us | model, blocks bench, lemclk_ctrl in Icarus around the loop model, worst mode change | met |
| Tracking bandwidth, with injection off and on (model) | `bandwidth` | 1 to 6 | 2.987 to 3.199 | 2.382 to 3.726 | 3.108 to 4.73 | MHz | model, blocks bench, loop model from the ring gain, pump current and filter measured at the corner, both modes and every N | met |
| Tracking phase margin, with injection off and on (model) | `phase_margin` | at least 55 | 61.28 to 88.87 | 56.87 to 89.7 | 59.73 to 87.65 | deg | model, blocks bench, loop model from the ring gain, pump current and filter measured at the corner, both modes and every N | met |
| Power at 4.0 GHz (transistor loop) | `power` | at most 12 | 1.67 |  |  | mW | schematic, loop bench, transistor run B, last 20 reference cycles | met |
| Power at 4.0 GHz, stretch goal (transistor loop) (stretch) | `power_stretch` | at most 8 | 1.67 |  |  | mW | schematic, loop bench, transistor run B, last 20 reference cycles | met |
| Loop reaches and holds lock, and transistors show the right count and correction sign, typical corner | `lock_typical` | at least 1 | 1 |  |  |  | schematic, loop bench, settling run with behavioural ring and divider, then transistor runs B and A | met |
| Loop reaches and holds lock, and transistors show the right count and correction sign | `lock` | at least 1 | 1 | 1 | 1 |  | schematic, loop bench, settling run with behavioural ring and divider, then transistor runs B and A | met |
| Model against the loop's response to a phase error, each run that gives one | `model_agreement` | at most 20 | 16.69 | 4.68 | 14.46 | % | model and schematic, loop bench, model against transistor run A, TRIM step | met |
| Failed checks of the self-checking logic bench | `logic_bench` | at most 0 | 0 |  |  |  | model, logic bench, lemclk_ctrl in Icarus around the loop model | met |
| Cases run by the logic bench, a failing calibration among them | `logic_cases` | at least 6 | 65 |  |  |  | model, logic bench, lemclk_ctrl in Icarus around the loop model | met |
| Unknown outputs after reset in Icarus | `logic_reset` | at most 0 | 0 |  |  |  | RTL, logic bench, reset test in Icarus | met |
| Setup slack of the logic at the slow and fast corners | `logic_setup_slack` | at least 0 | 1.244 |  |  | ns | layout, flow bench, OpenROAD flow of lemclk_ctrl, routed, slow and fast with a 5 % derate | met |
| Hold slack of the logic at the slow and fast corners | `logic_hold_slack` | at least 0 | 0.0233 |  |  | ns | layout, flow bench, OpenROAD flow of lemclk_ctrl, routed, slow and fast with a 5 % derate | met |
| Routing violations of the logic's layout | `logic_routing` | at most 0 | 0 |  |  |  | layout, flow bench, detailed router of the OpenROAD flow | met |
| Worst seed's S1P to S1R offset at the sampler with injection off, after OFS, plus one trim step (project row) | `s1p_s1r_offset` | at most 1.5 | 1.306 |  |  | ps | schematic, mismatch bench, sampler null over the OFS codes with injection off, 30 fixed seeds | met |
| SEL window between the ring's opposite edges at 2.4 and 4.2 GHz, and a REF_R edge T/8 early captured (project row) | `select_window` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, divider and select_logic on ring_stage clocks with the ring_inject load, 2.4 and 4.2 GHz | met |
| SELB rise less SEL fall at the window's close, worst of 2.4 and 4.2 GHz (project row) | `select_close_skew` | -3 to 3 | -1.066 | -0.8422 | -1.302 | ps | schematic, edges bench, SEL and SELB crossing VDD/2 at the window's close, same runs as the window check | met |
| Sampler decides the window's edge pair each way and holds Q between windows (project row) | `sampler_decision` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, bb_sampler behind out_buf on each VDDR pair, EN through win_pair and out_buf_load, capture at 4.2 and 2.4 GHz | met |
| Sampler null rises with every OFS code over codes 0, 4, 8, 12 and 15 (project row) | `ofs_monotonic` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, bb_sampler null at OFS codes 0, 4, 8, 12 and 15 | met |

## Power

The analog loop draws 1.67 mW at tt_25c at 4.0 GHz (schematic, loop bench, transistor run B, last 20 reference cycles).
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

Run B of the loop bench (CI run of commit 690cdd4, schematic, transistors) gives the spur from CLK_OUT's edges over its last 20 reference cycles, and beside it the sources of the plan's spur budget, read from the same waveforms. The ripple's edge pattern is an estimate, the running integral of the ripple's mean profile through the ring's gain to VCTRL or VDDR. VDDR's ripple holds what VCTRL passes through the header as well. The spur is given only when the edge offset moved by at most 0.3 ps over the window.

| Source | Unit | Budget | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|---|---|
| Reference spur at 4.0 GHz | dBc | -39 | -50.87 | -68.45 | -60.3 |
| CLK_OUT's injected period less its mean period | ps | 1.0 | -0.5129 | 0.4172 | -0.05645 |
| S1P to S1R offset at the sampler | ps | 1.3 | -1.308 | -0.2472 | -1.102 |
| VCTRL ripple over the reference period | mV |  | 0.6688 | 1.255 | 0.4433 |
| VCTRL ripple as an edge pattern (estimate) | ps | 0.3 | 0.04262 | 0.06136 | 0.02622 |
| VDDR ripple over the reference period | mV |  | 2.308 | 1.514 | 2.525 |
| VDDR ripple as an edge pattern (estimate) | ps | 0.2 | 0.3993 | 0.1877 | 0.3602 |
| Edge offset drift over run B's window (at most 0.3) | ps |  | 0.05229 | 0.1993 | 0.02236 |

## Rows not met and open items

Every row that this run holds is met.

The pending list (`signoff/pending`) also holds these items.

| Item | Reason |
|---|---|
| `select_half_period` | R19 is met in eight of the nine mode and corner cases and missed at ff_m40c, N = 10, where S1P's half period after the injected edge is 2.29 ps long (2 asked). Design runs of make review cases r2 and c1r19 on the circuits of commit a7017ac (schematic): worst half-period errors -0.66/+0.22/+0.60 ps (N = 16/12/10) at tt_25c, -0.66/-0.15/+0.33 at ss_125c, -0.12/+0.98/+2.29 at ff_m40c; rail skew within 1.57 ps of free run and SEL/SELB within 2.5 ps at the close everywhere. Recorded attempts on that case (doc/failures.md): the close as committed before (-4.97 ps, S1P caught mid-edge at the close), a 40 nm 1-fin sa pull-up (+2.83 ps with 36 fins, +2.29 with 38), 39 fins (+2.05 ps, and the tt_25c N = 16 skew rises to 1.95 ps), 40 fins (+1.79 ps, skew 2.31 ps at tt_25c N = 16, over R23's 2 ps), a 60 nm pull-up (+1.97 ps, but the 4.2 GHz close margin at ss_125c falls from 34.2 to 29.3 ps against 25), a 250 ohm filter with 38 fins (+2.05 ps, skew 2.03 ps at tt_25c N = 16). The close is a fixed delay after CK, so a later close at 2.5 GHz costs margin at 4.2 GHz; a close that follows the ring period would mend it |
| `cpu_budget` | the CI run of commit 690cdd4 took 99.7 minutes on 8 cores (45 asked, and 83 % of CI's 120-minute limit; design runs shared the machine for its last 45 minutes) and 457.8 CPU minutes of user and system time (200 asked), so CI could not land on a 2-core machine (R32): loop 5770, 4993 and 6991 CPU s at tt_25c, ss_125c and ff_m40c, blocks 1137, 1044 and 1179 s, edges 275, 247 and 363 s, mismatch 3619 s, flow 1125 s, logic 118 s, and the two faults that CI plants 242 s of wall time. Runs B and A (1177 transistors, 43 cycles) took 2510, 1902 and 3302 CPU s, the behavioural settling run 1291, 1571 and 1027 s, and each 5-cycle transistor run of the probe, secant and refine 273 to 582 s. Against the CI run of commit f203117 (321.7 CPU minutes) ff_m40c's loop decks run at 1.33 ps, because at 2 ps four transistor runs stopped with the two-stage shaper (doc/failures.md), and the same runs took about 18 % more CPU a step on this machine. The faults flow_ref_period_mhz and filter_r1_halved would add about 21 and 35 CPU minutes, so they run only with --release. Larger transistor steps and a cheaper behavioural settling deck stop with timestep too small or lose the settled error (doc/failures.md) |
| `crossing_loop_gain` | at the ss_m40c crossing (ss, 0.665 V, -40 C, passives +20 %) the ring's gain is two to three times that of ss_125c while the band found still picks ICP code 3: bandwidth 8.10 and 6.93 MHz (6 at most) and injection-off phase margin 40.6 deg (55 at least); at ff_rc_high (ff_m40c, passives +20 %) the band moves to 4 and the injection-off margin is 54.3 deg. Choosing the ICP code from a measured gain would mend both (doc/crossings.md) |
| `fault_filter_r1_release` | the release run of commit f92c1d4 did not count filter_r1_halved as caught: with R1 halved the lock-time run at ff_m40c drove the plant's VCTRL out of its tuning and the blocks bench stopped there, so no phase_margin item went from pass to fail. Since commit 2eac098 the bench prints no lock or relock time in that case and keeps its other figures; the release run has not been repeated |
| `logic_divider_hold_transistors` | the sequencer holds RSTB low for the first cycle of tracking (rtl/lemclk_seq.sv), shown on the model only; the transistor divider and select_logic have not been run with RSTB falling while tracking, where a divider held in reset may open a window at once |
| `ofs_reach_spare` | R30 asks every seed inside OFS's reach with 1 ps to spare. In the CI run of commit 690cdd4 (mismatch bench, tt_25c, schematic, 30 seeds) OFS covers all 30 seeds with 0.72 ps spare (seed 23, -5.49 ps before OFS against a reach of -6.21 to +5.55 ps from code 8). The fifth OFS bit of R30 was built on branch ofs5 and run in design runs (schematic, tt_25c): five bits about code 16 at a 0.85 ps step, every load of both inputs built from 3-fin unit fingers, nulls -13.5 to +13.1 ps with the 15 to 16 carry at 0.83 ps (edges bench), all 30 seeds covered with 4.07 ps spare and 1.29 ps left after OFS and one trim step (mismatch bench), the logic bench unchanged (65 cases, 0 failures) and the flow at 1.288 ns setup and 0.0265 ns hold slack. It is not in the core, because no whole CI run could be made on it in this work; the blocks and loop benches and the other corners were not run with it |
| `transistor_loop_bandwidth` | R31 is not built: the bandwidth row is judged on the model, and the loop bench does not print the bandwidth that run A's own decay gives or hold it in an own row. A three-parameter fit of run A's 15 cycles in the CI run of commit 690cdd4 (done outside the benches, schematic, an estimate) gives decays of 0.097, 0.079 and 0.138 a reference cycle against the model's g of 0.075, 0.060 and 0.119 at tt_25c, ss_125c and ff_m40c, which puts the injection-on bandwidth on transistors near 4.0, 3.3 and 5.9 MHz: inside 1 to 6 MHz, but at ff_m40c with under 2 % to spare where R31's fix asks 15 %. The measurement of incomplete injection and the model that carries it are not built |
| `gain_measurement` | R28 is not built: the ICP code still comes from the committed table by mode and band, not from a gain that lemclk_ctrl measures with a 100 mV tap over a 32-cycle window; crossing_loop_gain shows what that costs at the ss and -40 C crossing |
| `relock_gain` | R29 is not built: ICP is chosen once and not measured again at a relock, and the datasheet gives no temperature drift allowed in lock and no relock request bit |
| `logic_power_activity` | R33 is not built: the logic's power, 0.72 and 1.15 mW at the slow and fast libraries in the CI run of commit 690cdd4 (layout, flow bench), comes from the flow's default activity, not from the logic bench's own VCD, and no part of the logic is clock-gated in lock |
| `duty_correction` | R34 to R37: the duty and quadrature correction of the plan (out_buf_trim, duty_det and its sequence in lemclk_ctrl) is not built; duty and strobe are met without it (50.05, 49.73 and 50.19 %, 4.13 ps over 30 seeds, CI run of commit 690cdd4) |
