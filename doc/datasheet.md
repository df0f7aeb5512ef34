<!-- generated from a signoff run by python3 -m lemclk.datasheet /tmp/ci/main/build/signoff/lemclk "CI run of commit 6193052 (.ci/run on a clean clone with an empty HOME)"; edit lemclk/datasheet.py, not this file -->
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

Every figure comes from CI run of commit 6193052 (.ci/run on a clean clone with an empty HOME) (run folder `/tmp/ci/main/build/signoff/lemclk`), whose verdict was SIGNOFF OPEN.
A row held at fewer corners leaves the others blank, and where a bench gives several values at a corner (both loop modes and every N, for example) the cell spans them. Status is the verdict of `signoff` for the whole row, and a stretch row gates nothing.

| Row | Name | Limit | tt_25c | ss_125c | ff_m40c | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Lowest output frequency, lowest band (ring bench) | `range_low` | at most 2.4 | 1.231 | 0.8471 | 1.922 | GHz | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Highest output frequency, highest band (ring bench) | `range_high` | at least 4.2 | 6.603 | 4.719 | 8.888 | GHz | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Least overlap of adjacent bands, as a share of the band step (ring bench) | `band_overlap` | at least 20 | 148.2 | 54.43 | 245.1 | % | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Random jitter at 4.0 GHz, 10 kHz to 125 MHz (model estimate) | `jitter` | at most 3.5 | 0.3342 | 0.4421 | 0.2647 | ps | model estimate from simulated sensitivities and device noise, blocks bench, ISF of the kicked ring and .noise at the cycle's bias points | met |
| Random jitter at 4.0 GHz, stretch goal (model estimate) (stretch) | `jitter_stretch` | at most 2.5 | 0.3342 | 0.4421 | 0.2647 | ps | model estimate from simulated sensitivities and device noise, blocks bench, ISF of the kicked ring and .noise at the cycle's bias points | met |
| Reference spur at 4.0 GHz at the calibrated trim (transistor loop, last 20 reference cycles) | `spur` | at most -35 | -32.16 | -31.47 | -31.1 | dBc | schematic, loop bench, transistor run B, last 20 reference cycles at the calibrated TRIM | not met at ff_m40c |
| Worst 90 degree strobe spacing error at 4.0 GHz over the mismatch run, untrimmed | `strobe_spacing` | at most 5 | 8.812 |  |  | ps | schematic, mismatch bench, 30 fixed seeds, delvtrand at vt_sigma on every device, untrimmed | not met at tt_25c |
| 90 degree strobe spacing error at 4.0 GHz without mismatch (ring and buffer bench) | `strobe_spacing_corners` | at most 5 | 0.1149 | 0.03138 | 0.007294 | ps | schematic, blocks bench, ring and out_buf at 4.0 GHz into 20 fF, no mismatch | met |
| Clock duty cycle at 4.0 GHz (buffer bench) | `duty_cycle` | 47 to 53 | 50.48 | 50.14 | 50.44 | % | schematic, blocks bench, ring and out_buf at 4.0 GHz into 20 fF | met |
| Lock from reset, calibration included (model) | `lock_time` | at most 3 | 2.52 | 2.536 | 2.712 | us | model, blocks bench, lemclk_ctrl in Icarus around the loop model, worst mode from reset | met |
| Relock after a mode change, calibration included (model) | `relock_time` | at most 3 | 2.62 | 2.484 | 2.54 | us | model, blocks bench, lemclk_ctrl in Icarus around the loop model, worst mode change | met |
| Tracking bandwidth, with injection off and on (model) | `bandwidth` | 1 to 6 | 2.94 to 3.497 | 2.335 to 3.858 | 3.063 to 4.563 | MHz | model, blocks bench, loop model from the ring gain, pump current and filter measured at the corner, both modes and every N | met |
| Tracking phase margin, with injection off and on (model) | `phase_margin` | at least 55 | 60.97 to 88.91 | 56.36 to 89.79 | 59.6 to 87.77 | deg | model, blocks bench, loop model from the ring gain, pump current and filter measured at the corner, both modes and every N | met |
| Power at 4.0 GHz (transistor loop) | `power` | at most 12 | 1.612 |  |  | mW | schematic, loop bench, transistor run B, last 20 reference cycles | met |
| Power at 4.0 GHz, stretch goal (transistor loop) (stretch) | `power_stretch` | at most 8 | 1.612 |  |  | mW | schematic, loop bench, transistor run B, last 20 reference cycles | met |
| Loop reaches and holds lock, and transistors show the right count and correction sign, typical corner | `lock_typical` | at least 1 | 1 |  |  |  | schematic, loop bench, settling run with behavioural ring and divider, then transistor runs B and A | met |
| Loop reaches and holds lock, and transistors show the right count and correction sign | `lock` | at least 1 | 1 | 1 | 1 |  | schematic, loop bench, settling run with behavioural ring and divider, then transistor runs B and A | met |
| Model against the loop's response to a phase error, each run that gives one | `model_agreement` | at most 20 | 5.957 | 5.96 | 9.216 | % | model and schematic, loop bench, model against transistor run A, TRIM step | met |
| Failed checks of the self-checking logic bench | `logic_bench` | at most 0 | 0 |  |  |  | model, logic bench, lemclk_ctrl in Icarus around the loop model | met |
| Cases run by the logic bench, a failing calibration among them | `logic_cases` | at least 6 | 57 |  |  |  | model, logic bench, lemclk_ctrl in Icarus around the loop model | met |
| Unknown outputs after reset in Icarus | `logic_reset` | at most 0 | 0 |  |  |  | RTL, logic bench, reset test in Icarus | met |
| Setup slack of the logic at the slow and fast corners | `logic_setup_slack` | at least 0 | 1.232 |  |  | ns | layout, flow bench, OpenROAD flow of lemclk_ctrl, routed, slow and fast with a 5 % derate | met |
| Hold slack of the logic at the slow and fast corners | `logic_hold_slack` | at least 0 | 0.0208 |  |  | ns | layout, flow bench, OpenROAD flow of lemclk_ctrl, routed, slow and fast with a 5 % derate | met |
| Routing violations of the logic's layout | `logic_routing` | at most 0 | 0 |  |  |  | layout, flow bench, detailed router of the OpenROAD flow | met |
| Worst seed's S1P to S1R offset at the sampler with injection off, after OFS, plus one trim step (project row) | `s1p_s1r_offset` | at most 1.5 | 1.632 |  |  | ps | schematic, mismatch bench, sampler null over the OFS codes with injection off, 30 fixed seeds | not met at tt_25c |
| SEL window between the ring's opposite edges at 2.4 and 4.2 GHz, and a REF_R edge T/8 early captured (project row) | `select_window` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, divider and select_logic on ring_stage clocks with the ring_inject load, 2.4 and 4.2 GHz | met |
| Sampler decides the window's edge pair each way and holds Q between windows (project row) | `sampler_decision` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, bb_sampler with 4 GHz edges, VDDR 0.5 V | met |
| Sampler null rises with every OFS code over codes 0, 4, 8, 12 and 15 (project row) | `ofs_monotonic` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, bb_sampler null at OFS codes 0, 4, 8, 12 and 15 | met |

## Power

The analog loop draws 1.612 mW at tt_25c at 4.0 GHz (schematic, loop bench, transistor run B, last 20 reference cycles).
The logic draws 1.13 mW by the flow's power report (flow.power_mw, layout, flow bench), at the higher of its slow and fast corners and with OpenSTA's default activity rather than a simulated workload. The 12 mW row is judged on the transistors alone.

The plan's power budget at 4.0 GHz and the typical corner, against which the figures above are read, is this. It is a budget, not a measurement.

| Block | Budget (mW) |
|---|---|
| ring, replica, header and capacitor banks | 2.5 |
| divider, select logic and trim delays | 1.0 |
| two output buffers into 20 fF | 1.2 |
| refbuf, PFD, charge pump, sampler and bias | 0.3 |
| total on transistors | 5.0 |
| logic, from the flow's power report | 0.3 |

## Rows not met and open items

| Row | Status | Worst | Reason |
|---|---|---|---|
| `spur` | not met | -31.095 dBc at ff_m40c | not met in the CI runs of commits 1322a63 and ed780dd: -32.2, -31.5 and -31.1 dBc at tt_25c, ss_125c and ff_m40c (at most -35), with run B's drift 0.29, 0.28 and 0.08 ps. In a design run at tt_25c (-32.1 dBc) CLK_OUT's injected period was 6.3 ps longer than the ring's own, because after an injected edge S1N falls 10 to 18 ps late against S1P's rise and the sampler lines up S1P alone (select_half_period). Attempts: first loop (run B never settled), CI run of f5152d1 (drift 0.46 to 0.98 ps, no figure), CI runs of b7343c7 and 1322a63 (figures above), and a two-stage REF shaper that matched the rail skew but moved the R2 null by 9 to 17 ps and was not taken in (doc/failures.md) |
| `strobe_spacing` | not met | 8.8121 ps at tt_25c | not met in the mismatch bench at tt_25c (30 fixed seeds, delvtrand at vt_sigma on every device of the ring, the five out_buf and bb_sampler): 8.81 ps on seed 28 (at most 5), sigma 2.73 ps. With every out_buf draw at zero the ring alone gives 5.29 ps on seed 2, so no buffer change alone can meet it. Attempts (doc/failures.md): slvt inverters and driver in out_buf 7.57 ps; a resistor-loaded input pair ahead of the comparators 8.08 ps; the same with a weaker tail and slvt second pair 6.31 ps, whose ring and buffer deck has no operating point at ff_m40c, so none was taken in |
| `s1p_s1r_offset` | not met | 1.6319 ps at tt_25c | R21, the project's own row: after OFS plus one trim step the worst of 30 seeds leaves 1.63 ps on seed 6 (at most 1.5), where a mismatched OFS step of 1.77 ps at the 7 to 8 carry lies. Attempts (doc/failures.md): each bit built of unit loads 1.52 ps; slvt trim loads 1.41 ps on 29 seeds, with the bench stopped on seed 17 by a non-monotonic decision; unit loads in lvt, no figure (hold deck stops at its first time point) |

The pending list (`signoff/pending`) also holds these items.

| Item | Reason |
|---|---|
| `select_half_period` | R19 as written is not met: after an injected edge the S1P half period is 4.8 to 9.4 ps longer than the ring's own in every mode and corner, because the shaper drops REFB_R about 20 ps ahead of REF_R and after an injected edge S1N then falls 10 to 18 ps late against S1P's rise (every corner and mode). A two-stage banked shaper matched the skew within 1.2 ps everywhere but left 2.7 to 4.8 ps at ff_m40c for N = 12 and 10 (SEL and SELB cross 12 ps apart at the window's close) and moved the R2 null by 9 to 17 ps, so it was not taken in (doc/failures.md) |
| `icp_floor_ss` | at ss_125c the injection-on loop with ICP code 3 sits at 2.56, 2.50 and 2.33 MHz for N = 10, 12 and 16 in the CI runs of commits b7343c7 and 1322a63, under the 2.5 MHz that the calibration's waits assume at N = 16; a stronger top code was not tried because it widens the code-3 mismatch (pump_matching_ss) |
| `pump_matching_ss` | the pump's up and down currents differ by 6.1 to 9.5 % at ss_125c for codes 0 to 2 and by 25.7 % at code 3 near VCTRL 0.5 V (5 % asked), and the injection-off null at ss_125c is 11 to 40 ps over the codes (ICP figures remeasured on the settled bias, python3 -m lemclk.icp measure) |
| `pump_bias_start` | the pump's VBN and VBP now settle within 0.2 mV in 2.5 to 7.8 ns after the supply ramp at every corner and code except code 3 at ss_125c (9.5 and 12.3 ns, 8 asked) and at the ss_m40c crossing (8.12 and 8.67 ns); the pump start bench, python3 -m lemclk.pump_start |
| `select_start_fb` | after START falls an FB edge can pass before the replica select gate has passed a REF_R edge, so the PFD holds DN for a whole period; the loop deck works around it with an arming REF pulse under START |
| `cpu_budget` | the CI run of commit 6193052 took 41.8 minutes on 8 cores and 202.2 CPU minutes (200 asked): loop 2640, 2881 and 3089 CPU s at tt_25c, ss_125c and ff_m40c, blocks 550, 510 and 618 s, edges 45, 45 and 46 s, mismatch 605 s, flow 761 s, logic 69 s, and the two faults that CI plants 78 s of wall time. The faults flow_ref_period_mhz and filter_r1_halved would add about 21 and 33 CPU minutes, so they run only with --release. In the CI run of ed780dd the loop's serial chain (band search, pump, slower secant run, refine runs, runs B and A) was 26, 27 and 36 CPU minutes (30 asked), most of it the 43-cycle transistor run (1128, 1035 and 1565 s, 87219 steps at ff_m40c's 2 ps limit). Larger transistor steps and a cheaper behavioural settling deck stop with timestep too small or lose the settled error (doc/failures.md) |
| `logic_r7_slow_loop` | the logic-bench case with the injection-on loop at 1 MHz drops LOCK 257 cycles after lock (listed miss), because 48 cycles of wait are 1.2 time constants there |
| `ring_isf_sizing` | the committed ring has c0/Gamma_rms 0.209, 0.191 and 0.214 at tt_25c, ss_125c and ff_m40c (doc/isf.md). Pull-up stacks of 90 and 100 fins lower it to 0.183/0.164/0.187 and 0.167/0.147 (tt, ss), but at ff_m40c the ring and buffer deck then stops at its first time point, ring power rises up to 19 %, and any ring change reruns the loop's equilibrium, so neither was taken in |
| `ring_deck_start` | the ring and buffer deck of the blocks bench (sampbuf.RING_DECK) starts VDDR at VDD and stops at 3 ns, while VDDR is still settling (the ring runs about 3.5 % fast against a settled run), and its operating point fails at the ff_rc_high crossing and with the resized ring and out_buf at ff_m40c; a start from uic ran in a scratch run but was not taken in |
| `crossing_loop_gain` | at the ss_m40c crossing (ss, 0.665 V, -40 C, passives +20 %) the ring's gain is two to three times that of ss_125c while the band found still picks ICP code 3: bandwidth 8.10 and 6.93 MHz (6 at most) and injection-off phase margin 40.6 deg (55 at least); at ff_rc_high (ff_m40c, passives +20 %) the band moves to 4 and the injection-off margin is 54.3 deg. Choosing the ICP code from a measured gain would mend both (doc/crossings.md) |
| `crossing_select_edge` | at the ff_rc_high crossing SEL rises while S1P is still falling through mid-level, so S1P crosses 0.25 V twice and the select bench took a false edge (89 ps capture error); the divider and WIN could see the same glitch in the loop, which no run has shown or excluded (doc/crossings.md) |
| `wire_load_spur` | with cwire doubled at tt_25c (make wire-loads) run B's edge offset moved 0.64 ps over its last 20 cycles (0.3 allowed), so the study has no spur figure for doubled wire loads (doc/wire_loads.md) |
