<!-- generated from a signoff run by python3 -m lemclk.datasheet build/ci_d637204/lemclk "CI run of commit d637204"; edit lemclk/datasheet.py, not this file -->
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

Every figure comes from CI run of commit d637204 (run folder `build/ci_d637204/lemclk`), whose verdict was SIGNOFF PASS.
A row held at fewer corners leaves the others blank, and where a bench gives several values at a corner (both loop modes and every N, for example) the cell spans them. Status is the verdict of `signoff` for the whole row, and a stretch row gates nothing.

| Row | Name | Limit | tt_25c | ss_125c | ff_m40c | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Lowest output frequency, lowest band (ring bench) | `range_low` | at most 2.4 | 1.194 | 0.8187 | 1.87 | GHz | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Highest output frequency, highest band (ring bench) | `range_high` | at least 4.2 | 6.398 | 4.564 | 8.631 | GHz | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Least overlap of adjacent bands, as a share of the band step (ring bench) | `band_overlap` | at least 20 | 135.4 | 46.4 | 226.6 | % | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Random jitter at 4.0 GHz, 10 kHz to 125 MHz (model estimate) | `jitter` | at most 3.5 | 0.3465 | 0.4525 | 0.2928 | ps | model estimate from simulated sensitivities and device noise, blocks bench, ISF of the kicked ring and .noise at the cycle's bias points | met |
| Random jitter at 4.0 GHz, stretch goal (model estimate) (stretch) | `jitter_stretch` | at most 2.5 | 0.3465 | 0.4525 | 0.2928 | ps | model estimate from simulated sensitivities and device noise, blocks bench, ISF of the kicked ring and .noise at the cycle's bias points | met |
| Reference spur at 4.0 GHz at the calibrated trim (transistor loop, last 20 reference cycles) | `spur` | at most -35 | -50.87 | -68.5 | -54.45 | dBc | schematic, loop bench, transistor run B, last 20 reference cycles at the calibrated TRIM | met |
| Worst 90 degree strobe spacing error at 4.0 GHz over the mismatch run, untrimmed | `strobe_spacing` | at most 5 | 4.134 |  |  | ps | schematic, mismatch bench, 30 fixed seeds, delvtrand at vt_sigma on every device, untrimmed | met |
| 90 degree strobe spacing error at 4.0 GHz without mismatch (ring and buffer bench) | `strobe_spacing_corners` | at most 5 | 1.397 | 0.8268 | 2.071 | ps | schematic, blocks bench, ring and out_buf at 4.0 GHz into 20 fF, no mismatch | met |
| Clock duty cycle at 4.0 GHz (buffer bench) | `duty_cycle` | 47 to 53 | 50.05 | 49.73 | 50.19 | % | schematic, blocks bench, ring and out_buf at 4.0 GHz into 20 fF | met |
| Lock from reset, calibration included (model) | `lock_time` | at most 3 | 2.52 | 2.536 | 2.712 | us | model, blocks bench, lemclk_ctrl in Icarus around the loop model, worst mode from reset | met |
| Relock after a mode change, calibration included (model) | `relock_time` | at most 3 | 2.484 | 2.484 | 2.676 | us | model, blocks bench, lemclk_ctrl in Icarus around the loop model, worst mode change | met |
| Tracking bandwidth, with injection off and on (model) | `bandwidth` | 1 to 6 | 2.987 to 3.199 | 2.381 to 3.725 | 2.584 to 3.786 | MHz | model, blocks bench, loop model from the ring gain, pump current and filter measured at the corner, both modes and every N | met |
| Tracking phase margin, with injection off and on (model) | `phase_margin` | at least 55 | 61.28 to 88.87 | 56.88 to 89.7 | 57.69 to 88.12 | deg | model, blocks bench, loop model from the ring gain, pump current and filter measured at the corner, both modes and every N | met |
| Power at 4.0 GHz (transistor loop) | `power` | at most 12 | 1.671 |  |  | mW | schematic, loop bench, transistor run B, last 20 reference cycles | met |
| Power at 4.0 GHz, stretch goal (transistor loop) (stretch) | `power_stretch` | at most 8 | 1.671 |  |  | mW | schematic, loop bench, transistor run B, last 20 reference cycles | met |
| Loop reaches and holds lock, and transistors show the right count and correction sign, typical corner | `lock_typical` | at least 1 | 1 |  |  |  | schematic, loop bench, settling run with behavioural ring and divider, and transistor runs B and A side by side | met |
| Loop reaches and holds lock, and transistors show the right count and correction sign | `lock` | at least 1 | 1 | 1 | 1 |  | schematic, loop bench, settling run with behavioural ring and divider, and transistor runs B and A side by side | met |
| Model against the loop's response to a phase error, each run that gives one | `model_agreement` | at most 20 | 3.122 | 1.889 | 3.924 | % | model and schematic, loop bench, model against transistor run A less run B, TRIM step | met |
| Failed checks of the self-checking logic bench | `logic_bench` | at most 0 | 0 |  |  |  | model, logic bench, lemclk_ctrl in Icarus around the loop model | met |
| Cases run by the logic bench, a failing calibration among them | `logic_cases` | at least 6 | 99 |  |  |  | model, logic bench, lemclk_ctrl in Icarus around the loop model | met |
| Unknown outputs after reset in Icarus | `logic_reset` | at most 0 | 0 |  |  |  | RTL, logic bench, reset test in Icarus | met |
| Setup slack of the logic at the slow and fast corners | `logic_setup_slack` | at least 0 | 1.366 |  |  | ns | layout, flow bench, OpenROAD flow of lemclk_ctrl, routed, slow and fast with a 5 % derate | met |
| Hold slack of the logic at the slow and fast corners | `logic_hold_slack` | at least 0 | 0.0257 |  |  | ns | layout, flow bench, OpenROAD flow of lemclk_ctrl, routed, slow and fast with a 5 % derate | met |
| Routing violations of the logic's layout | `logic_routing` | at most 0 | 0 |  |  |  | layout, flow bench, detailed router of the OpenROAD flow | met |
| Worst seed's S1P to S1R offset at the sampler with injection off, after OFS, plus one trim step (project row) | `s1p_s1r_offset` | at most 1.5 | 1.287 |  |  | ps | schematic, mismatch bench, sampler null over the OFS codes with injection off, 30 fixed seeds | met |
| Least distance of any seed's sampler offset inside the nulls of OFS codes 0 and 31 (project row) | `ofs_reach_spare` | at least 1 | 4.069 |  |  | ps | schematic, mismatch bench, each seed's null offset against the nulls of OFS codes 0 and 31, 30 fixed seeds | met |
| SEL window between the ring's opposite edges at 2.4 and 4.2 GHz, and a REF_R edge T/8 early captured (project row) | `select_window` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, divider and select_logic on ring_stage clocks with the ring_inject load, 2.4 and 4.2 GHz | met |
| SELB rise less SEL fall at the window's close, worst of 2.4 and 4.2 GHz (project row) | `select_close_skew` | -3 to 3 | -1.066 | -0.8422 | -1.302 | ps | schematic, edges bench, SEL and SELB crossing VDD/2 at the window's close, same runs as the window check | met |
| Sampler decides the window's edge pair each way and holds Q between windows (project row) | `sampler_decision` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, bb_sampler behind out_buf on each VDDR pair, EN through win_pair and out_buf_load, capture at 4.2 and 2.4 GHz | met |
| Sampler null rises with every OFS code over codes 0, 8, 16, 24 and 31 (project row) | `ofs_monotonic` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, bb_sampler null at OFS codes 0, 8, 16, 24 and 31 | met |
| Injection-on crossover of a loop whose g is transistor run A's decay after the TRIM step (project row) | `transistor_bandwidth` | 1 to 6 | 4.14 | 3.102 | 4.859 | MHz | schematic, loop bench, decay a cycle fitted to transistor run A's TRIM step less run B, as the crossover of the model's injection-on loop | met |
| Model's injection-on g, on the held pair's gain, against transistor run A's decay a cycle (project row) | `model_gain_agreement` | -10 to 10 | -5.608 | -2.909 | -6.552 | % | model and schematic, loop bench, model's g on the held pair's injection-on gain against transistor run A's decay | met |
| Model's response to run A's TRIM step against the transistor run's, rms over rms (model_agreement asks 20) (project row) | `model_step_agreement` | at most 10 | 3.122 | 1.889 | 3.924 | % | model and schematic, loop bench, model against transistor run A less run B, TRIM step | met |

## Power

The analog loop draws 1.671 mW at tt_25c at 4.0 GHz (schematic, loop bench, transistor run B, last 20 reference cycles).
The logic draws 1.19 mW by the flow's power report (flow.power_mw, layout, flow bench), at the higher of its slow and fast corners and with OpenSTA's default activity rather than a simulated workload. The 12 mW row is judged on the transistors alone.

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

Run B of the loop bench (CI run of commit d637204, schematic, transistors) gives the spur from CLK_OUT's edges over its last 20 reference cycles, and beside it the sources of the plan's spur budget, read from the same waveforms. The ripple's edge pattern is an estimate, the running integral of the ripple's mean profile through the ring's gain to VCTRL or VDDR. VDDR's ripple holds what VCTRL passes through the header as well. The spur is given only when the edge offset moved by at most 0.3 ps over the window.

| Source | Unit | Budget | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|---|---|
| Reference spur at 4.0 GHz | dBc | -39 | -50.87 | -68.5 | -54.45 |
| CLK_OUT's injected period less its mean period | ps | 1.0 | -0.5128 | 0.4156 | -0.6494 |
| S1P to S1R offset at the sampler | ps | 1.3 | -1.308 | -0.2488 | -1.826 |
| VCTRL ripple over the reference period | mV |  | 0.6688 | 1.255 | 0.4444 |
| VCTRL ripple as an edge pattern (estimate) | ps | 0.3 | 0.04262 | 0.06136 | 0.02626 |
| VDDR ripple over the reference period | mV |  | 2.308 | 1.515 | 3.09 |
| VDDR ripple as an edge pattern (estimate) | ps | 0.2 | 0.3994 | 0.1878 | 0.4609 |
| Edge offset drift over run B's window (at most 0.3) | ps |  | 0.05253 | 0.1992 | 0.01561 |

## Rows not met and open items

Every row that this run holds is met.

The pending list (`signoff/pending`) also holds these items.

| Item | Reason |
|---|---|
| `select_half_period` | R19 is met in eight of the nine mode and corner cases and missed at ff_m40c, N = 10, where S1P's half period after the injected edge is 2.29 ps long (2 asked). Design runs of make review cases r2 and c1r19 on the circuits of commit a7017ac (schematic): worst half-period errors -0.66/+0.22/+0.60 ps (N = 16/12/10) at tt_25c, -0.66/-0.15/+0.33 at ss_125c, -0.12/+0.98/+2.29 at ff_m40c; rail skew within 1.57 ps of free run and SEL/SELB within 2.5 ps at the close everywhere. Recorded attempts on that case (doc/failures.md): the close as committed before (-4.97 ps, S1P caught mid-edge at the close), a 40 nm 1-fin sa pull-up (+2.83 ps with 36 fins, +2.29 with 38), 39 fins (+2.05 ps, and the tt_25c N = 16 skew rises to 1.95 ps), 40 fins (+1.79 ps, skew 2.31 ps at tt_25c N = 16, over R23's 2 ps), a 60 nm pull-up (+1.97 ps, but the 4.2 GHz close margin at ss_125c falls from 34.2 to 29.3 ps against 25), a 250 ohm filter with 38 fins (+2.05 ps, skew 2.03 ps at tt_25c N = 16). The close is a fixed delay after CK, so a later close at 2.5 GHz costs margin at 4.2 GHz; a close that follows the ring period would mend it |
| `cpu_budget` | R32 is not met. The CI run of commit 3cf4a8f (fresh clone, empty HOME, this machine otherwise idle) passed signoff in 63.1 minutes on 8 cores (45 asked) and 423.9 CPU minutes of user and system time (200 asked): loop 5438, 4380 and 7200 CPU s at tt_25c, ss_125c and ff_m40c, blocks 681, 656 and 742, edges 235, 263 and 339, mismatch 4039, flow 830, logic 70, and 251 s of wall time for the two faults that CI plants. The loop bench's serial chain at ff_m40c (VDDREF probe, secant pair, refine, run B) is 148 640 steps of the 1235-transistor deck, 54 CPU minutes on that run, over the 30 asked. Recorded attempts, each a CI run on a fresh clone: 690cdd4 (457.8 CPU minutes, 99.7 minutes, with design runs on the machine for its last 45 minutes), 37b57d7 (361.7 and 71.4 on an idle machine), a126d30 (387.0 and 86.5, with R31's held pair; its mismatch bench stopped early), b876f40 (598.9 and 87.1 on a day the machine took about 37 % more CPU seconds for the same steps; run A beside run B with its response taken as A less B, so the chain ends in a 29-cycle run instead of a 43-cycle one, 22 % fewer chain steps but about 10 % more transistor steps in the bench; a six-cycle held pair; one slot queue with the chain first) and 3cf4a8f (423.9 and 63.1, the same steps as b876f40 but for the settling run at ff_m40c, 169 279 against 147 859); the CI run of commit 1fd9757, on the machine that lands the project, took 110 minutes and failed on the edges bench, which waited for slots past its time-out. The CI run of commit 9d609e8, with no circuit changed, took exactly the same time steps in 84.3 minutes and 575.8 CPU minutes, on a day this machine took about 34 % more CPU seconds for them (run B at tt_25c 1880 against 1405 CPU s for 61 052 steps); it was not an attempt at the budget. On the machine that lands the project the same commit failed its spec check after 6700 s; the lines CI kept do not name the failed item, and a bench time-out that counted the wait for slots is the likely cause. The CI run of commit d637204 (mismatch seeds on every free slot, 115 minutes a slot-queued bench with patience 2, loop decks that keep only the vectors they write) passed in 84.6 minutes and 565.0 CPU minutes on the same steps; it shortens the mismatch bench's wall time, not the CPU, and is not an attempt at the budget either. The step and solver trials of doc/failures.md (Cheaper steps tried, R17: larger step limits stop with timestep too small, KLU saves about 5 %) are attempts as well. Runs B and A take 2105 steps a reference cycle at tt_25c and 3151 at ff_m40c, so the budget needs cheaper cycles (fewer devices or longer steps), not only fewer or shorter runs |
| `crossing_loop_gain` | at the ss_m40c crossing (ss, 0.665 V, -40 C, passives +20 %) the ring's gain is two to three times that of ss_125c while the band found still picks ICP code 3: bandwidth 8.10 and 6.93 MHz (6 at most) and injection-off phase margin 40.6 deg (55 at least); at ff_rc_high (ff_m40c, passives +20 %) the band moves to 4 and the injection-off margin is 54.3 deg. Choosing the ICP code from a measured gain would mend both (doc/crossings.md) |
| `fault_filter_r1_release` | the release run of commit f92c1d4 did not count filter_r1_halved as caught: with R1 halved the lock-time run at ff_m40c drove the plant's VCTRL out of its tuning and the blocks bench stopped there, so no phase_margin item went from pass to fail. Since commit 2eac098 the bench prints no lock or relock time in that case and keeps its other figures; the release run has not been repeated |
| `logic_divider_hold_transistors` | run and failing: on transistors the hold opens one window during the hold and none at the release, so the release brings one UP pulse longer than a reference period |
| `gain_measurement` | R28 is not built: the ICP code still comes from the committed table by mode and band, not from a gain that lemclk_ctrl measures with a 100 mV tap over a 32-cycle window, so the blocks bench's bandwidth rows and lock times are computed on the ring's free-running gain, while the injected loop sees 1.31, 1.26 and 1.22 times that gain at tt_25c, ss_125c and ff_m40c (the loop bench's held pair, CI run of commit 3cf4a8f); crossing_loop_gain shows what the table costs at the ss and -40 C crossing |
| `relock_gain` | R29 is not built: ICP is chosen once and not measured again at a relock, and the datasheet gives no temperature drift allowed in lock and no relock request bit |
| `logic_power_activity` | R33 is not built: the logic's power, 0.72 and 1.15 mW at the slow and fast libraries in the CI run of commit 690cdd4 (layout, flow bench), comes from the flow's default activity, not from the logic bench's own VCD, and no part of the logic is clock-gated in lock |
| `duty_correction` | R34 to R37: the duty and quadrature correction of the plan (out_buf_trim, duty_det and its sequence in lemclk_ctrl) is not built; duty and strobe are met without it (50.05, 49.73 and 50.19 %, 4.13 ps over 30 seeds, CI run of commit 690cdd4) |
