<!-- generated from a signoff run by python3 -m lemclk.datasheet /tmp/ci/main/build/signoff/lemclk "CI run of commit 1627a27 (.ci/run on a clean clone with an empty HOME)" --merged build/mismatch/tt_25c_merged.log "a design run of python3 -m lemclk.mismatch --corner tt_25c --merged on commit 52cb350's circuits"; edit lemclk/datasheet.py, not this file -->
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

Every figure comes from CI run of commit 1627a27 (.ci/run on a clean clone with an empty HOME) (run folder `/tmp/ci/main/build/signoff/lemclk`), whose verdict was SIGNOFF OPEN.
A row held at fewer corners leaves the others blank, and where a bench gives several values at a corner (both loop modes and every N, for example) the cell spans them. Status is the verdict of `signoff` for the whole row, and a stretch row gates nothing.

| Row | Name | Limit | tt_25c | ss_125c | ff_m40c | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Lowest output frequency, lowest band (ring bench) | `range_low` | at most 2.4 | 1.191 | 0.8175 | 1.862 | GHz | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Highest output frequency, highest band (ring bench) | `range_high` | at least 4.2 | 6.439 | 4.592 | 8.677 | GHz | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Least overlap of adjacent bands, as a share of the band step (ring bench) | `band_overlap` | at least 20 | 143.3 | 51.84 | 236.3 | % | schematic, blocks bench, ring tuning sweep of every band at VCTRL 0.1 and 0.5 V | met |
| Random jitter at 4.0 GHz, 10 kHz to 125 MHz (model estimate) | `jitter` | at most 3.5 | 0.3299 | 0.4414 | 0.3092 | ps | model estimate from simulated sensitivities and device noise, blocks bench, ISF of the kicked ring and .noise at the cycle's bias points | met |
| Random jitter at 4.0 GHz, stretch goal (model estimate) (stretch) | `jitter_stretch` | at most 2.5 | 0.3299 | 0.4414 | 0.3092 | ps | model estimate from simulated sensitivities and device noise, blocks bench, ISF of the kicked ring and .noise at the cycle's bias points | met |
| Reference spur at 4.0 GHz at the calibrated trim (transistor loop, last 20 reference cycles) | `spur` | at most -35 |  |  |  | dBc | schematic, loop bench, transistor run B, last 20 reference cycles at the calibrated TRIM | not measured |
| Worst 90 degree strobe spacing error at 4.0 GHz over the mismatch run, untrimmed | `strobe_spacing` | at most 5 | 3.472 |  |  | ps | schematic, mismatch bench, 30 fixed seeds, delvtrand at vt_sigma on every device, untrimmed | met |
| 90 degree strobe spacing error at 4.0 GHz without mismatch (ring and buffer bench) | `strobe_spacing_corners` | at most 5 | 1.387 | 0.7615 | 2.115 | ps | schematic, blocks bench, ring and out_buf at 4.0 GHz into 20 fF, no mismatch | met |
| Clock duty cycle at 4.0 GHz (buffer bench) | `duty_cycle` | 47 to 53 | 50.05 | 49.74 | 50.19 | % | schematic, blocks bench, ring and out_buf at 4.0 GHz into 20 fF | met |
| Lock from reset, calibration included (model) | `lock_time` | at most 3 | 2.52 | 2.536 | 2.712 | us | model, blocks bench, lemclk_ctrl in Icarus around the loop model, worst mode from reset | met |
| Relock after a mode change, calibration included (model) | `relock_time` | at most 3 | 2.484 | 2.484 | 2.54 | us | model, blocks bench, lemclk_ctrl in Icarus around the loop model, worst mode change | met |
| Tracking bandwidth, with injection off and on (model) | `bandwidth` | 1 to 6 | 2.944 to 3.413 | 2.289 to 3.817 | 3.178 to 4.657 | MHz | model, blocks bench, loop model from the ring gain, pump current and filter measured at the corner, both modes and every N | met |
| Tracking phase margin, with injection off and on (model) | `phase_margin` | at least 55 | 61.08 to 88.89 | 56.52 to 89.72 | 59.92 to 87.68 | deg | model, blocks bench, loop model from the ring gain, pump current and filter measured at the corner, both modes and every N | met |
| Power at 4.0 GHz (transistor loop) | `power` | at most 12 | 1.576 |  |  | mW | schematic, loop bench, transistor run B, last 20 reference cycles | met |
| Power at 4.0 GHz, stretch goal (transistor loop) (stretch) | `power_stretch` | at most 8 | 1.576 |  |  | mW | schematic, loop bench, transistor run B, last 20 reference cycles | met |
| Loop reaches and holds lock, and transistors show the right count and correction sign, typical corner | `lock_typical` | at least 1 | 1 |  |  |  | schematic, loop bench, settling run with behavioural ring and divider, then transistor runs B and A | met |
| Loop reaches and holds lock, and transistors show the right count and correction sign | `lock` | at least 1 | 1 | 1 | 1 |  | schematic, loop bench, settling run with behavioural ring and divider, then transistor runs B and A | met |
| Model against the loop's response to a phase error, each run that gives one | `model_agreement` | at most 20 | 11.12 | 8.259 | 12.45 | % | model and schematic, loop bench, model against transistor run A, TRIM step | met |
| Failed checks of the self-checking logic bench | `logic_bench` | at most 0 | 0 |  |  |  | model, logic bench, lemclk_ctrl in Icarus around the loop model | met |
| Cases run by the logic bench, a failing calibration among them | `logic_cases` | at least 6 | 57 |  |  |  | model, logic bench, lemclk_ctrl in Icarus around the loop model | met |
| Unknown outputs after reset in Icarus | `logic_reset` | at most 0 | 0 |  |  |  | RTL, logic bench, reset test in Icarus | met |
| Setup slack of the logic at the slow and fast corners | `logic_setup_slack` | at least 0 | 1.232 |  |  | ns | layout, flow bench, OpenROAD flow of lemclk_ctrl, routed, slow and fast with a 5 % derate | met |
| Hold slack of the logic at the slow and fast corners | `logic_hold_slack` | at least 0 | 0.0208 |  |  | ns | layout, flow bench, OpenROAD flow of lemclk_ctrl, routed, slow and fast with a 5 % derate | met |
| Routing violations of the logic's layout | `logic_routing` | at most 0 | 0 |  |  |  | layout, flow bench, detailed router of the OpenROAD flow | met |
| Worst seed's S1P to S1R offset at the sampler with injection off, after OFS, plus one trim step (project row) | `s1p_s1r_offset` | at most 1.5 | 1.537 |  |  | ps | schematic, mismatch bench, sampler null over the OFS codes with injection off, 30 fixed seeds | not met at tt_25c |
| SEL window between the ring's opposite edges at 2.4 and 4.2 GHz, and a REF_R edge T/8 early captured (project row) | `select_window` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, divider and select_logic on ring_stage clocks with the ring_inject load, 2.4 and 4.2 GHz | met |
| Sampler decides the window's edge pair each way and holds Q between windows (project row) | `sampler_decision` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, bb_sampler with 4 GHz edges, VDDR 0.5 V | met |
| Sampler null rises with every OFS code over codes 0, 4, 8, 12 and 15 (project row) | `ofs_monotonic` | at least 1 | 1 | 1 | 1 |  | schematic, edges bench, bb_sampler null at OFS codes 0, 4, 8, 12 and 15 | met |

## Power

The analog loop draws 1.576 mW at tt_25c at 4.0 GHz (schematic, loop bench, transistor run B, last 20 reference cycles).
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

## Mismatch with the fingers drawn as one device

The ring's edge devices and the output buffers' devices are drawn as fingers, each its own device, so each finger takes its own 15 mV draw in the mismatch bench. With every group of fingers drawn as one device instead (a design run of python3 -m lemclk.mismatch --corner tt_25c --merged on commit 52cb350's circuits, schematic, the same 30 seeds), the strobe spacing error reaches 5.808 ps on the worst seed (sigma 2.056 ps), the duty cycle spans 48.24 to 52.7 %, and the S1P to S1R offset after OFS plus one trim step is 1.351 ps. The row `strobe_spacing` is judged on the netlist as drawn, with its fingers.

## Rows not met and open items

| Row | Status | Worst | Reason |
|---|---|---|---|
| `spur` | not measured |  | not met, and not measured in the CI run of commit 52cb350: run B's edge offset moved 0.88, 1.68 and 0.98 ps over its last 20 cycles at tt_25c, ss_125c and ff_m40c (0.3 allowed), so no spur figure was given. Before the ring and buffer change the CI runs of commits 1322a63 and ed780dd gave -32.2, -31.5 and -31.1 dBc (at most -35) with drifts of 0.29, 0.28 and 0.08 ps. In a design run at tt_25c (-32.1 dBc) CLK_OUT's injected period was 6.3 ps longer than the ring's own, because after an injected edge S1N falls 10 to 18 ps late against S1P's rise and the sampler lines up S1P alone (select_half_period). Attempts: first loop (run B never settled), CI run of f5152d1 (drift 0.46 to 0.98 ps, no figure), CI runs of b7343c7 and 1322a63 (figures above), and a two-stage REF shaper that matched the rail skew but moved the R2 null by 9 to 17 ps and was not taken in (doc/failures.md) |
| `s1p_s1r_offset` | not met | 1.5366 ps at tt_25c | R21, the project's own row: after OFS plus one trim step the worst of 30 seeds leaves 1.54 ps on seed 3 (at most 1.5) in the CI run of commit 52cb350, with the ring's own S1P to S1R offset at 1.25 ps sigma and the sampler's about 1.8 ps. Attempts (doc/failures.md): each bit built of unit loads 1.52 ps; slvt trim loads 1.41 ps on 29 seeds, the bench stopped on seed 17; unit loads in lvt, no figure; pull-downs scaled with their loads and slvt loads, carries even without mismatch, 1.35 and 1.54 ps on two states of the ring and buffers (taken in). What is left is half of a step of up to 1.34 ps under mismatch plus the 0.9 ps trim step. The reach from code 8 is +6.4 ps at tt_25c against 5.85 ps on the worst seed, short of R30's 1 ps spare, and the fifth OFS bit of R30 is not built |

The pending list (`signoff/pending`) also holds these items.

| Item | Reason |
|---|---|
| `select_half_period` | R19 as written is not met: after an injected edge the S1P half period is 4.8 to 9.4 ps longer than the ring's own in every mode and corner, because the shaper drops REFB_R about 20 ps ahead of REF_R and after an injected edge S1N then falls 10 to 18 ps late against S1P's rise (every corner and mode). A two-stage banked shaper matched the skew within 1.2 ps everywhere but left 2.7 to 4.8 ps at ff_m40c for N = 12 and 10 (SEL and SELB cross 12 ps apart at the window's close) and moved the R2 null by 9 to 17 ps, so it was not taken in (doc/failures.md) |
| `icp_floor_ss` | at ss_125c the injection-on loop with ICP code 3 sits at 2.53, 2.29 and 2.34 MHz for N = 10, 12 and 16 in the CI run of commit 52cb350 (2.56, 2.50 and 2.33 MHz before the ring change), under the 2.5 MHz that the calibration's waits assume at N = 16; a stronger top code was not tried because it widens the code-3 mismatch (pump_matching_ss) |
| `pump_matching_ss` | the pump's up and down currents differ by 6.1 to 9.5 % at ss_125c for codes 0 to 2 and by 25.7 % at code 3 near VCTRL 0.5 V (5 % asked), and the injection-off null at ss_125c is 11 to 40 ps over the codes (ICP figures remeasured on the settled bias, python3 -m lemclk.icp measure) |
| `pump_bias_start` | the pump's VBN and VBP now settle within 0.2 mV in 2.5 to 7.8 ns after the supply ramp at every corner and code except code 3 at ss_125c (9.5 and 12.3 ns, 8 asked) and at the ss_m40c crossing (8.12 and 8.67 ns); the pump start bench, python3 -m lemclk.pump_start |
| `select_start_fb` | after START falls an FB edge can pass before the replica select gate has passed a REF_R edge, so the PFD holds DN for a whole period; the loop deck works around it with an arming REF pulse under START |
| `cpu_budget` | the CI run of commit 1627a27 took 43.6 minutes on 8 cores and 235.3 CPU minutes (200 asked), against 202.2 and 213.7 in the runs of commits 6193052 and 2eac098: loop 3090, 3323 and 3592 CPU s at tt_25c, ss_125c and ff_m40c, blocks 675, 650 and 743 s, edges 60, 53 and 53 s, mismatch 725 s, flow 790 s, logic 69 s, and the two faults that CI plants 77 s of wall time. The fingered ring and the new buffers put the loop deck at 1078 transistors (1021 before), and the ring and buffer deck runs until VDDR has settled. The faults flow_ref_period_mhz and filter_r1_halved would add about 21 and 35 CPU minutes, so they run only with --release. In the CI run of ed780dd the loop's serial chain was 26, 27 and 36 CPU minutes (30 asked), most of it the 43-cycle transistor run, now 1400, 1227 and 1835 CPU s. Larger transistor steps and a cheaper behavioural settling deck stop with timestep too small or lose the settled error (doc/failures.md) |
| `logic_r7_slow_loop` | the logic-bench case with the injection-on loop at 1 MHz drops LOCK 257 cycles after lock (listed miss), because 48 cycles of wait are 1.2 time constants there |
| `crossing_loop_gain` | at the ss_m40c crossing (ss, 0.665 V, -40 C, passives +20 %) the ring's gain is two to three times that of ss_125c while the band found still picks ICP code 3: bandwidth 8.10 and 6.93 MHz (6 at most) and injection-off phase margin 40.6 deg (55 at least); at ff_rc_high (ff_m40c, passives +20 %) the band moves to 4 and the injection-off margin is 54.3 deg. Choosing the ICP code from a measured gain would mend both (doc/crossings.md) |
| `crossing_select_edge` | at the ff_rc_high crossing SEL rises while S1P is still falling through mid-level, so S1P crosses 0.25 V twice and the select bench took a false edge (89 ps capture error); the divider and WIN could see the same glitch in the loop, which no run has shown or excluded (doc/crossings.md) |
| `wire_load_spur` | with cwire doubled at tt_25c (make wire-loads) run B's edge offset moved 0.64 ps over its last 20 cycles (0.3 allowed), so the study has no spur figure for doubled wire loads (doc/wire_loads.md) |
| `fault_filter_r1_release` | the release run of commit f92c1d4 did not count filter_r1_halved as caught: with R1 halved the lock-time run at ff_m40c drove the plant's VCTRL out of its tuning and the blocks bench stopped there, so no phase_margin item went from pass to fail. Since commit 2eac098 the bench prints no lock or relock time in that case and keeps its other figures; the release run has not been repeated |
