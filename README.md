# lemclk

lemclk is a multiplying DLL on the ASAP7 predictive kit that makes the LPDDR write clock (CLK_OUT) and its 90° strobe (DQS_OUT) at 2.5, 3.0 and 4.0 GHz from a 250 MHz reference, at 0.7 V ±5 % from -40 to 125 °C. A four-stage pseudo-differential ring, starved by a PMOS header and banded by switched capacitors, runs N = 10, 12 or 16 cycles, and the mux in its first stage then replaces the ring's Nth edge with the reference edge. A charge-pump loop keeps N ring periods equal to one reference period. A windowed bang-bang sampler compares the injected edge with a replica's free-running edge, and the control logic steps a 5-bit trim in the FB path until that static offset is gone, which sets the reference spur.

Every analog block is hand-written transistors. The control logic, lemclk_ctrl, is synthesisable SystemVerilog that starts the ring, searches the band with injection off, trims the sampler (OFS), turns injection on, calibrates TRIM and watches lock (`doc/control_logic.md`). Its own bench closes its loops around the Python model of the loop in Icarus.

## Block diagram

```
REF_IN - refbuf - REF/REFB - ring_stage on VDDREF (reshaper) - REF_R/REFB_R -------------+
                                     VDDREF = VDDR through ref_supply (1 kOhm, 40 pF)     |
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

The reference is reshaped by a ring stage before it reaches the mux and the replica FB gate, so both see the same kind of edge. That stage now runs on its own filtered supply, VDDREF, because its edges drew their charge from VDDR and slipped the ring by 3.5 to 8 ps twice a reference period. VDDREF sits about 20 mV under VDDR, which makes the replica gate about 7 ps slower, so the replica trim in the PFD's REF path is fixed at code 8 rather than 16 (select ring and select trim benches, `make review` cases c1r19 and r2, schematic; `doc/design_review.rst`, `doc/failures.md`).

The select logic registers the window state on the ring clock one period early and drives SEL through a tapered chain, so the window opens 93 to 112 ps ahead of the replaced edge at 4.2 GHz (blocks bench, CI run of commit 1322a63, schematic) and a REF_R edge up to T/8 early still sets the injected edge. The pump takes a 2-bit ICP code in steps of about √2, chosen by the logic from a table by mode and band, because the band found at a corner tells how fast that corner is. The sampler decides only the edge pair inside WIN, holds Q to the next window, and has a 4-bit offset trim of about ±6 ps.

## Results

The CI run (`.ci/run` on a clean clone with an empty HOME) of commit 1627a27 ended SIGNOFF OPEN after 44 minutes on 8 cores: 728 tests passed, every row met except those in `signoff/pending`, and both faults that CI plants were caught. Figures are from that run, on the schematics (kind models, no analog layout), except the logic flow's, which come from its routed layout; its circuits are those of commit 52cb350, whose CI run gave the same figures. Model figures use the gain, pump current and filter measured at each corner; lock times come from lemclk_ctrl in Icarus around that model. The same figures, row by row with their sources, are in `doc/datasheet.md`, generated from that run, and the time of each step of the start-up and of every mode change at each corner is in `doc/timing.md`.

| Row | Limit | tt_25c | ss_125c | ff_m40c | Source | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, band 15 (GHz) | at most 2.4 | 1.19 | 0.82 | 1.86 | schematic, blocks | met |
| Highest frequency, band 0 (GHz) | at least 4.2 | 6.44 | 4.59 | 8.68 | schematic, blocks | met |
| Band overlap (% of a step) | at least 20 | 143 | 52 | 236 | schematic, blocks | met |
| Duty cycle at 4.0 GHz (%) | 47 to 53 | 50.05 | 49.74 | 50.19 | schematic, blocks | met |
| Strobe spacing error, no mismatch (ps) | at most 5 | 1.39 | 0.76 | 2.11 | schematic, blocks | met |
| ICP code, N = 10/12/16 | | 1/1/1 | 3/3/3 | 0/0/0 | committed table, band found | |
| Bandwidth, injection off, N = 10/12/16 (MHz) | 1 to 6 | 3.41/3.31/3.31 | 3.82/3.51/3.58 | 3.34/3.21/3.18 | model, blocks | met |
| Bandwidth, injection on, N = 10/12/16 (MHz) | 1 to 6 | 3.05/2.94/2.95 | 2.53/2.29/2.34 | 4.66/4.45/4.39 | model, blocks | met |
| Phase margin, off/on, worst of N (deg) | at least 55 | 61.1/88.8 | 56.5/89.7 | 59.9/87.5 | model, blocks | met |
| Lock from reset, worst mode (µs) | at most 3 | 2.52 | 2.54 | 2.71 | model, blocks (RTL around the model) | met |
| Relock after a mode change, worst (µs) | at most 3 | 2.48 | 2.48 | 2.54 | model, blocks (RTL around the model) | met |
| Lock on transistors | 1 | 1 | 1 | 1 | schematic, loop (settling run, runs B and A) | met |
| Model against transistors, TRIM step (%) | at most 20 | 11.1 | 8.26 | 12.4 | model and schematic, loop run A | met |
| Reference spur at 4.0 GHz, after trim (dBc) | at most -35 | not given | not given | not given | schematic, loop run B | not met: run B moved 0.88, 1.68 and 0.98 ps over its window (0.3 allowed), so no figure; -32.2, -31.5 and -31.1 before the ring change (R19, see `signoff/pending`) |
| Power at 4.0 GHz (mW) | at most 12 (stretch 8) | 1.58 | 1.23 | 2.32 | schematic, loop run B | met |
| Logic bench: cases, failures, unknown outputs | at least 6, 0, 0 | 57, 0, 0 | | | model, logic (Icarus) | met |
| Jitter at 4.0 GHz, 10 kHz to 125 MHz (ps rms) | at most 3.5 (stretch 2.5) | 0.330 | 0.441 | 0.309 | model estimate from schematic ISF and device noise, blocks | met, stretch met |
| Ring ISF c0/Γrms, mean of the 8 nodes | as low as the design allows | 0.190 | 0.172 | 0.197 | schematic, blocks (kicked ring) | recorded |
| Ring 1/f³ corner (kHz) | | 198 | 128 | 278 | model, blocks | recorded |
| Strobe spacing over 30 seeds, untrimmed (ps) | at most 5 | 3.47 | | | schematic, mismatch (fingers as drawn; 5.81 with each group of fingers as one device, `make mismatch-shares`) | met |
| S1P to S1R after OFS plus one trim step, worst seed (ps) | at most 1.5 (R21, own row) | 1.54 | | | schematic, mismatch | not met (see `signoff/pending`) |
| SEL window between the opposite edges, T/8 early REF_R captured (own row) | 1 | 1 | 1 | 1 | schematic, edges | met |
| Sampler decides each way and holds (own row) | 1 | 1 | 1 | 1 | schematic, edges | met |
| Sampler null monotonic over OFS (own row) | 1 | 1 | 1 | 1 | schematic, edges | met |
| Logic setup slack, worst of slow and fast with 5 % derate (ns) | at least 0 | 1.232 | | | layout, flow (routed, OpenRCX) | met |
| Logic hold slack, worst of slow and fast with 5 % derate (ns) | at least 0 | 0.021 | | | layout, flow | met |
| Logic routing violations | 0 | 0 | | | layout, flow | met |
| Logic power, slow/fast library (mW) | | 0.71/1.13 | | | layout, flow's power report, default activity | recorded |

The logic bench counts three failed checks of one case as listed misses: with the injection-on loop at 1 MHz, outside the range that the ICP table holds, LOCK drops after it asserts (`lemclk/logic.py`, `LISTED_MISSES`).

Further figures of the same run, at tt_25c, ss_125c and ff_m40c (schematic, blocks bench): the SEL window opens 37.7, 48.3 and 29.6 ps after the previous opposite ring edge and 105, 93 and 112 ps ahead of the replaced edge, and closes 52.4, 37.1 and 64.1 ps before the next opposite edge (worst of 2.4 and 4.2 GHz); the sampler's null moves monotonically from -7.2 to +6.4, -8.4 to +7.6 and -6.2 to +5.7 ps over the OFS codes, with -0.05 ps at code 8; the pump gives 488, 757 and 463 µA with injection on at the codes in use. Outside CI, `make capture` on commit 2392e92 switched injection on at a 30 ps error in the transistor loop at ss_125c: the error peaked at 33.4 ps and settled at 0.12 ps within 56 cycles with the right count and correction sign (schematic, 1793 CPU s).

In a design run of the loop bench at tt_25c on the design of commit b7343c7 (schematic, same run B, -32.1 dBc), CLK_OUT's injected period was 6.3 ps longer than the ring's own, a sawtooth of about ±3 ps over the reference period, which sets the spur. The REF shaper drops REFB_R about 20 ps ahead of REF_R, so after an injected edge S1N falls 10 to 18 ps late against S1P's rise compared with free run (c1r19 case of `make review` on commit 2e5c4c7, schematic, every corner and mode). The sampler lines up S1P with the replica, so the crossing that stage 2 follows lands 5.4, 7.3 and 9.4 ps late for N = 16, 12 and 10 (scratch runs of the same case at tt_25c, schematic). A second banked shaper stage matched the rail skew within 1.2 ps at every corner in scratch runs of that case (schematic), but moved the REF path against the FB path by 9 to 17 ps and left the slow bands at ff_m40c outside R19, so it was not taken in (R19 in `doc/design_review.rst`, `doc/failures.md`). The plots below are generated by `python3 -m lemclk.plots BUILD RUN` from the run folders of the CI run of commit 1322a63.

The ring's ISF comes from charge kicks of 1 % of a node's charge swing at 32 points a cycle on each of the eight nodes, against a kick-free run (`doc/isf.md`). The jitter estimate takes each device's thermal and flicker noise from `.noise` at 32 bias points of the cycle, with BSIM-CMG's default noise parameters because the kit's cards have none, and builds the 4.0 GHz edge sequence in which the ring's walk restarts at every injected edge (`doc/jitter.md`). In the CI run of commit ed780dd (model estimate) the ring's thermal noise and the reference lead, and the estimate is far under the 1.7 ps of the plan's budget. The 1/f³ corner in the table weighs each device's flicker noise by the ISF over the part of the cycle in which that device conducts. With one device corner for a whole stage, eq. 19.12 of "Trade-Offs in Oscillator Phase Noise" gives 10.6, 11.5 and 8.6 kHz at tt_25c, ss_125c and ff_m40c (model, from the ISF and a ring_stage `.noise` run of `python3 -m lemclk.isf ... --noise` on commit 52cb350's circuits, `doc/isf.md`), against 11.3, 12.6 and 8.5 kHz before. The ring now takes a 36-fin input NMOS, which slows the fall to the rise. c0/Γrms went from 0.209, 0.191 and 0.214 to 0.190, 0.172 and 0.197, and the noise model's 1/f³ corner in the table from 176, 113 and 291 kHz to 198, 128 and 278 kHz, because the narrower NMOS raises the devices' own flicker corner. We took it over wider pull-up stacks, which lowered c0/Γrms further in scratch runs but lower VDDR at the 4.0 GHz point and raise the ring's power by up to a fifth (`doc/isf.md`).

The mismatch bench (`doc/mismatch.md`) draws a threshold offset at 15 mV sigma for every device of the ring, the four output buffers and the sampler, over seeds 1 to 30 at tt_25c. In the CI run of commit 52cb350 (schematic) the strobe spacing reaches 3.47 ps on the worst seed (sigma 1.16 ps, mean +1.24 ps, of which about 1.4 ps is the buffers' own error without mismatch) and the duty cycle spans 49.07 to 50.84 % (sigma 0.45 %). The ring's edge devices and the buffers' devices are drawn as fingers, each its own device with its own draw. Runs of `make mismatch-shares` on the same circuits (schematic, outside CI) put the ring's share at 0.80 ps sigma and the four buffers' at 0.79 ps, against the plan's 1.2 and 1.0 ps, and with every group of fingers drawn as one device the same seeds give 5.81 ps (sigma 2.06 ps), which the datasheet gives beside the row. With injection off, OFS covers all 30 seeds, and what is left with one trim step is 1.54 ps on the worst seed against the 1.5 ps of R21 (`s1p_s1r_offset` in `signoff/pending`).

`make wire-loads` reruns blocks and loop at tt_25c with cwire doubled (`doc/wire_loads.md`, schematic; doubled runs on commits bbdd318 and 37d4f46 against the CI run of 1322a63 and a blocks run of fd9faf6, whose circuits are the same). Stage 1 and its replica move together (the injected edge at code 16 by 0.02 ps, the R2 path match by 0.21 ps, the sampler's null by under 0.001 ps), the select window slides 2 to 4 ps later, the pump's null moves by -0.5 ps, and the loop still locks. Run B did not settle within 0.3 ps there, so the study has no spur figure. `make crossings` ran each block's shortest bench at four crossings of the ranges outside CI (`doc/crossings.md`, schematic, one run on commit bbdd318's circuits): range, duty, strobe, sampler and select window hold, but at ss and -40 °C the band found picks an ICP code that leaves the loop at 8.1 MHz and 40.6° injection off, and at ff with passives at +20 % the injection-off margin is 54.3°. These misses are listed in `signoff/pending`.

![Ring tuning](doc/tuning_curves.png)

![Lock transient](doc/lock_transient.png)

![ISF by node](doc/isf.png)

![Phase noise by source](doc/phase_noise.png)

A second CI run, of commit 2eac098 (the blocks bench's mend for a lock-time run that leaves the plant's tuning, and the release section below), gave the same figures, 655 tests passed and SIGNOFF OPEN in 45 minutes and 213.7 CPU minutes (loop 2810 to 3328 CPU s a corner, blocks 522 to 638 s), with a scratch blocks run beside it for part of the time.

## Release

`signoff run signoff/lemclk.toml --release` was run once, on a clean clone of commit f92c1d4 with an empty HOME (58 minutes on 8 cores, 279 CPU minutes). Its last line was:

```
SIGNOFF FAIL lemclk (not signed off): 1 passed; failed: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The spec fails because a release allows no open item, and spur, strobe_spacing and s1p_s1r_offset were open in that run (-32.2 to -31.1 dBc, 8.81 ps and 1.63 ps). strobe_spacing has been met since commit 52cb350, and the release run was not repeated. Of the four faults three were caught, `flow_ref_period_mhz` among them. `filter_r1_halved` was not: with R1 halved the lock-time run at ff_m40c drove the plant's VCTRL out of its tuning, the blocks bench stopped there, and signoff found no row that went from pass to fail. The bench now prints no lock or relock time in that case and keeps its other figures, so that the phase margin (49.2 to 50.3° at tt_25c on the patched copy) fails as it should; on an R1-halved copy the blocks bench at ff_m40c then finished with a 39.4° injection-off margin and no lock time (`signoff sim ... blocks --corner ff_m40c`). The release run was not repeated after that change (`fault_filter_r1_release` in `signoff/pending`).

## Integration

An SoC team needs `doc/integration.md` (the mode table, the register map, the pins of lemclk_core and lemclk_ctrl with their directions and clock domains, and the start-up and mode-change procedure), `doc/timing.md` with `doc/timing.png` (the time of each step at every corner, model), `doc/datasheet.md` (every row at every corner with its source, and the rows not met) and `doc/flow.md` (the logic's layout, constraints, slack and power). The datasheet and the timing tables are generated from a signoff run folder by `python3 -m lemclk.datasheet RUN NAME` and `python3 -m lemclk.timing RUN NAME`, and the committed ones come from the CI run of commit 1627a27.

## Getting started

On a machine with ngspice, the ASAP7 kit under `PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and `signoff`:

```
python3 -m pip install numpy scipy pytest matplotlib cocotb
make all check
```

`make` (the main job) runs the loop bench at tt_25c and prints its figures. `make check` runs the tests, then `signoff run signoff/lemclk.toml` over every corner. `.ci/run` installs what is missing and does both steps with an empty HOME. `make blocks`, `make logic`, `make review` and `make capture` run the other benches and the design-review cases outside CI, `make wire-loads` the wire-load study and `make crossings` the crossing runs.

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

`signoff/lemclk.toml` (kind models) includes the locked `signoff/lemclk.limits.toml` and runs six command benches: blocks, edges and loop at tt_25c, ss_125c and ff_m40c, all from `lemclk/bench.py`, mismatch (its seeds at tt_25c, a run without mismatch at the other corners), and logic and flow once. The edges bench holds the project's own rows `select_window`, `sampler_decision` and `ofs_monotonic`, so that a slip in the select logic or the sampler is caught by a bench of about 45 CPU s a corner rather than by the blocks bench.

| Bench | Runs | Figures |
|---|---|---|
| blocks | ring tuning over 16 bands at VCTRL 0.1 and 0.5 V, the ring gain at each mode, ring and buffers at 4.0 GHz, pump transfer at the ICP code in use, the model, lemclk_ctrl around the model for lock and relock with the time of each step of the sequence, the ring's ISF (ten runs), `.noise` at the cycle's bias points and the jitter model | fmin_ghz, fmax_ghz, band_overlap_pct, duty_pct, strobe_error_ps, bandwidth_mhz and phase_margin_deg for both modes and every N, lock_us, relock_us, startup_*_us, relock_*_us, jitter_ps, isf_c0_over_gamma_rms |
| edges | the SEL window bench (divider, select_logic and stage 1 with its ring load, REF_R T/8 early, 2.4 and 4.2 GHz) and the sampler's OFS sweep and hold run | sel_window_ok, sel_open_margin_ps, sel_close_margin_ps, sel_lead_ps, ofs_null_code*_ps, ofs_monotonic, sampler_hold_ok |
| mismatch | ring, four out_buf and bb_sampler at 4.0 GHz over seeds 1 to 30 with delvtrand at vt_sigma on every device, each seed retuned to 4.0 GHz, the sampler's null at the OFS codes around each seed's offset | strobe_error_ps, duty_min_pct, duty_max_pct, duty_sigma_pct, s1p_s1r_offset_before_ps, s1p_s1r_offset_after_ps |
| loop | band search and fit on the transistor ring, a secant on VCTRL over two short transistor runs at code 16, the pump and trim curve, TRIM from lemclk_ctrl's calibration on the model, Newton steps at that code, the settling run (behavioural ring and divider, every other block transistors), transistor runs B and A in one run (28 cycles at the calibrated code, its last 20 the spur window, then a six-code TRIM step and 15 cycles) | locked, model_error_pct, spur_dbc, power_mw |
| logic | lemclk_ctrl in Icarus through cocotb around the plant model (`lemclk/plant.py`, built on `lemclk/model.py`), 57 cases, and the reset test | cases, failures, unknown_outputs |
| flow | lemclk_ctrl through the kit's stock OpenROAD flow on asap7 to a routed layout, then OpenSTA at the slow and fast libraries with a 5 % derate (`lemclk/flow.py`, `flow/`, `doc/flow.md`) | setup_slack_ns, hold_slack_ns, route_violations, power_mw |

CPU in the CI run of commit 1627a27 (8 cores, 44 minutes, 235.3 CPU minutes of user and system time for the whole of `.ci/run`): blocks 675, 650 and 743 CPU s at tt_25c, ss_125c and ff_m40c (the ISF ten runs of 344 transistors, about 46 000 steps in all); edges 60, 53 and 53 CPU s; loop 3090, 3323 and 3592 CPU s, of which runs B and A (1078 transistors against 1021 before, 43 cycles, 58366 steps, 87219 at ff_m40c's 2 ps limit, so 1357 and 2028 steps and 28.5 to 42.7 CPU s a reference cycle) took 1400, 1227 and 1835 s and the behavioural settling run (383 transistors, 151 000 to 237 000 steps) 1054, 1287 and 889 s; mismatch 725 CPU s at tt_25c (about 145 ngspice runs of 438 and 85 transistors); logic 69 CPU s; flow 790 CPU s (4726 cells); and the two faults that CI plants 77 s of wall time. Every ngspice run takes one of as many slots as the machine has cores, shared by all benches, because the benches' corners run side by side. The whole is 35 CPU minutes over the 200 that CI may take, against 202 to 214 in the runs of commits 6193052 and 2eac098: the ring level's fingers and the new buffers added 57 transistors to the loop deck, and the ring and buffer deck now runs until VDDR has settled. The two faults that run only with `--release` would add about 21 CPU minutes (the patched flow) and 35 (blocks at three corners). The loop's serial chain (band search, pump, the slower secant run, the refine runs, then runs B and A) was not summed for this run; it was 26, 27 and 36 CPU minutes against 30 in the CI run of ed780dd, and runs B and A alone now take 1835 CPU s at ff_m40c (`cpu_budget` in `signoff/pending`).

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
