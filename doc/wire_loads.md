# Wire-load study

Every local net of the schematics carries `{cwire}` to ground, 0.15 fF at every corner of the specification. No analog block of lemclk is drawn on ASAP7, so these loads stand in for layout, and `make wire-loads` shows how much the design leans on them. It reruns the blocks, edges and loop benches at tt_25c with cwire doubled to 0.3 fF and lists every figure the benches print against the nominal run, with the change as doubled minus nominal. The injection mux and first ring stage come first, since they are the block most sensitive to parasitics, followed by the rest of the loop.

## Running the study

```
make wire-loads                                      # nominal and doubled, about an hour of CPU each
make wire-loads BASELINE=build/wire_loads/baseline   # doubled only, nominal logs reused
```

Each bench runs as `python3 -m lemclk.bench BENCH --corner tt_25c --param cwire=VALUE`, so its ngspice folders are `build/bench/BENCH/tt_25c_cwire3e-16` and never those of `make blocks` or `make loop`. The printed output goes to `build/wire_loads/RUN/BENCH/command.log` and the table to `build/wire_loads/wire_loads.md`. A baseline folder holds `blocks/command.log` and `loop/command.log` of a nominal run of the same circuits, and the first line of its `source.txt`, when present, is named in the table. `LEMCLK_JOBS` and `LEMCLK_LOOP_JOBS` set how many ngspice runs each bench keeps going at once.

Figures are keyed by bench and name (`loop.spur_dbc`). Bandwidth and phase margin are printed once a mode under one name, so they also carry the N and injection state from the comment line above them. The target fails on a log line that is neither a comment nor `name = number`, on a key printed twice, on a baseline log that stops before the bench's own CPU line, and on a bench that exits with an error or is cut short. In the last case the table is still written, with that run's missing figures marked as such. A figure that one run prints and the other does not is shown as missing, and a listed figure that neither prints (jitter, for one) is shown as not printed by this bench version.

## Runs

| Run | cwire | Source | Blocks | Edges | Loop |
|---|---|---|---|---|---|
| Nominal | 0.15 fF | CI run of commit 690cdd4 at tt_25c, its blocks, edges and loop command logs, copied to a baseline folder and reused | 1137 CPU s | 275 CPU s | 5770 CPU s |
| Doubled | 0.3 fF | this machine, `make wire-loads BASELINE=...` on the circuits of commit 690cdd4 (working tree of commit 89e6f63) | 822 CPU s | 209 CPU s | 4297 CPU s |

Both runs are schematic with the kit's TT models, 0.7 V and 25 °C, and their circuits are the same. The table below was made by `lemclk.wire_loads.report` from the two runs' logs. In the doubled loop run the settling run and runs B and A ran at the same 2 ps step limit as in CI.

## Results

| Group | Figure | Nominal | Doubled | Change |
|---|---|---|---|---|
| Injection mux and first stage | R2 path match, REF against FB at the select gate (ps) | not printed by this bench version | not printed by this bench version |  |
| Injection mux and first stage | Replica against stage 1, S1P minus S1R free-running (ps) | not printed by this bench version | not printed by this bench version |  |
| Injection mux and first stage | Injected minus free-running edge at equilibrium, code 16 (ps) | -5.484 | -4.519 | +0.9653 |
| Injection mux and first stage | Injected minus free-running edge, run B (ps) | -1.308 | -1.025 | +0.2832 |
| Injection mux and first stage | Edge offset drift over run B's window (ps) | 0.05229 | 0.07786 | +0.02557 |
| Injection mux and first stage | Injection follows REF_R, run B | 1 | 1 | +0 |
| Injection mux and first stage | S1P delay spread after REF_R, run B (ps) | 0.005177 | 0.01367 | +0.008495 |
| Select window | SEL opens after the previous opposite edge (ps) | 53.11 | 56.43 | +3.321 |
| Select window | SEL closes before the next opposite edge (ps) | 50.64 | 44.48 | -6.157 |
| Select window | SEL lead on the replaced edge, select bench (ps) | 93.29 | 90.03 | -3.263 |
| Select window | SEL lead on REF_R, run B (ps) | 66.8 | 63.59 | -3.211 |
| Select window | SEL close after the replaced edge (ps) | 21.62 | 27.68 | +6.058 |
| Select window | Window capture error (ps) | -1.077 | -1.118 | -0.04082 |
| Select window | Window check | 1 | 1 | +0 |
| Sampler and OFS | Null at OFS 0 (ps) | -7.096 | -7.397 | -0.3005 |
| Sampler and OFS | Null at OFS 4 (ps) | -3.779 | -3.651 | +0.1288 |
| Sampler and OFS | Null at OFS 8 (ps) | -0.07732 | -0.07911 | -0.001795 |
| Sampler and OFS | Null at OFS 12 (ps) | 3.666 | 3.814 | +0.1481 |
| Sampler and OFS | Null at OFS 15 (ps) | 6.347 | 6.71 | +0.3629 |
| Sampler and OFS | Least null (ps) | -7.096 | -7.397 | -0.3005 |
| Sampler and OFS | Greatest null (ps) | 6.347 | 6.71 | +0.3629 |
| Sampler and OFS | Mean OFS step (ps) | 0.8962 | 0.9404 | +0.04423 |
| Sampler and OFS | Least OFS step (ps) | 0.8292 | 0.8929 | +0.06366 |
| Sampler and OFS | Greatest OFS step (ps) | 0.9358 | 0.9732 | +0.03748 |
| Sampler and OFS | OFS monotonic | 1 | 1 | +0 |
| Sampler and OFS | Hold between windows | 1 | 1 | +0 |
| Sampler and OFS | Wrong decisions in the transistor runs | 0 | 0 | +0 |
| Static offset | Pump null, injection on, blocks (ps) | 0.6146 | 0.6347 | +0.02008 |
| Static offset | Pump null, injection off, blocks (ps) | 0.5401 | 0.306 | -0.2342 |
| Static offset | Pump null, injection on, loop (ps) | 0.6142 | 0.6343 | +0.02009 |
| Static offset | Pump null, injection off, loop (ps) | 0.5485 | 0.324 | -0.2245 |
| Static offset | PFD error at equilibrium, code 16 (ps) | 0.2745 | 0.01981 | -0.2547 |
| Static offset | TRIM code from calibration | 22 | 21 | -1 |
| Static offset | Settling run final error (ps) | -0.6718 | -0.8823 | -0.2106 |
| Static offset | Settling run distance from the pump null (ps) | -1.286 | -1.517 | -0.2307 |
| Range and bands | Lowest frequency, band 15 (GHz) | 1.194 | 1.191 | -0.00334 |
| Range and bands | Highest frequency, band 0 (GHz) | 6.398 | 6.249 | -0.1487 |
| Range and bands | Band overlap (% of a step) | 135.4 | 145.9 | +10.51 |
| Range and bands | Band at 4.0 GHz, loop | 2 | 2 | +0 |
| Range and bands | Ring gain at 2.5 GHz (GHz/V) | -3.599 | -3.561 | +0.03809 |
| Range and bands | Ring gain at 3 GHz (GHz/V) | -4.195 | -4.116 | +0.07817 |
| Range and bands | Ring gain at 4 GHz (GHz/V) | -5.631 | -5.571 | +0.05974 |
| Range and bands | Ring gain at 4.0 GHz, ring bench in the loop bench (GHz/V) | -5.437 | -5.48 | -0.04295 |
| Range and bands | Ring gain in the transistor loop (GHz/V) | -5.596 | -5.432 | +0.1641 |
| Range and bands | VCTRL at 4.0 GHz in the loop (V) | 0.2858 | 0.2736 | -0.01224 |
| Duty and strobe | Duty cycle at 4.0 GHz (%) | 50.05 | 50.07 | +0.0202 |
| Duty and strobe | Strobe spacing error, no mismatch (ps) | 1.397 | 1.218 | -0.1791 |
| Spur and its sources | Reference spur at 4.0 GHz, run B (dBc) | -50.87 | -56.92 | -6.053 |
| Spur and its sources | CLK_OUT's injected period less its mean, run B (ps) | -0.5129 | -0.1636 | +0.3493 |
| Spur and its sources | S1P to S1R offset at the sampler, run B (ps) | -1.308 | -1.025 | +0.2832 |
| Spur and its sources | VCTRL ripple over the reference period, run B (mV) | 0.6688 | 0.7674 | +0.0986 |
| Spur and its sources | VCTRL ripple as an edge pattern, estimate (ps) | 0.04262 | 0.05424 | +0.01162 |
| Spur and its sources | VDDR ripple over the reference period, run B (mV) | 2.308 | 2.048 | -0.2597 |
| Spur and its sources | VDDR ripple as an edge pattern, estimate (ps) | 0.3993 | 0.3034 | -0.0959 |
| Lock | Lock on transistors | 1 | 1 | +0 |
| Lock | Settling run locked | 1 | 1 | +0 |
| Lock | Right count, runs B and A | 1 | 1 | +0 |
| Lock | Correction sign, run A | 1 | 1 | +0 |
| Lock | Model against run A (%) | 16.69 | 14.37 | -2.324 |
| Lock | Lock from reset, worst mode (us) | 2.52 | 2.656 | +0.136 |
| Lock | Relock after a mode change, worst (us) | 2.484 | 2.484 | +0 |
| Bandwidth and phase margin | Bandwidth, N = 10, injection off (MHz) | 3.199 | 3.181 | -0.01766 |
| Bandwidth and phase margin | Phase margin, N = 10, injection off (deg) | 61.28 | 61.3 | +0.0131 |
| Bandwidth and phase margin | Bandwidth, N = 10, injection on (MHz) | 3.076 | 3.033 | -0.0423 |
| Bandwidth and phase margin | Phase margin, N = 10, injection on (deg) | 88.84 | 88.84 | +0.0047 |
| Bandwidth and phase margin | Bandwidth, N = 12, injection off (MHz) | 3.117 | 3.077 | -0.0397 |
| Bandwidth and phase margin | Phase margin, N = 12, injection off (deg) | 61.34 | 61.36 | +0.0212 |
| Bandwidth and phase margin | Bandwidth, N = 12, injection on (MHz) | 2.987 | 2.922 | -0.0651 |
| Bandwidth and phase margin | Phase margin, N = 12, injection on (deg) | 88.87 | 88.88 | +0.0138 |
| Bandwidth and phase margin | Bandwidth, N = 16, injection off (MHz) | 3.136 | 3.118 | -0.01739 |
| Bandwidth and phase margin | Phase margin, N = 16, injection off (deg) | 61.33 | 61.34 | +0.0105 |
| Bandwidth and phase margin | Bandwidth, N = 16, injection on (MHz) | 3.007 | 2.966 | -0.04143 |
| Bandwidth and phase margin | Phase margin, N = 16, injection on (deg) | 88.86 | 88.87 | +0.0046 |
| Bandwidth and phase margin | Bandwidth, loop bench, N = 16, injection off (MHz) | 3.118 | 3.048 | -0.06988 |
| Bandwidth and phase margin | Phase margin, loop bench, N = 16, injection off (deg) | 61.34 | 61.37 | +0.035 |
| Bandwidth and phase margin | Bandwidth, loop bench, N = 16, injection on (MHz) | 2.988 | 2.891 | -0.09742 |
| Bandwidth and phase margin | Phase margin, loop bench, N = 16, injection on (deg) | 88.87 | 88.89 | +0.0259 |
| Power | Power at 4.0 GHz, run B (mW) | 1.67 | 1.733 | +0.06313 |
| Power | Select logic power (uW) | 14.34 | 18.07 | +3.729 |
| Power | Sampler power (uW) | 1.373 | 1.666 | +0.293 |
| Jitter | Jitter, 10 kHz to 125 MHz (ps) | 0.3465 | 0.3418 | -0.004646 |
| Other figures | blocks.icp_code_n10 | 1 | 1 | +0 |
| Other figures | blocks.icp_code_n12 | 1 | 1 | +0 |
| Other figures | blocks.icp_code_n16 | 1 | 1 | +0 |
| Other figures | blocks.icp_on_ua | 516.2 | 514.6 | -1.633 |
| Other figures | blocks.icp_off_ua | 10.08 | 10.12 | +0.0447 |
| Other figures | blocks.bypass_ohm | 28.23 | 27.92 | -0.3098 |
| Other figures | blocks.startup_start_us_n10 | 0.032 | 0.032 | +0 |
| Other figures | blocks.startup_divider_us_n10 | 0.04 | 0.04 | +0 |
| Other figures | blocks.startup_track_us_n10 | 0.648 | 0.648 | +0 |
| Other figures | blocks.startup_ofs_us_n10 | 0.788 | 0.788 | +0 |
| Other figures | blocks.startup_inject_us_n10 | 0.96 | 0.96 | +0 |
| Other figures | blocks.startup_trim_us_n10 | 2.024 | 2.024 | +0 |
| Other figures | blocks.startup_lock_us_n10 | 2.384 | 2.384 | +0 |
| Other figures | blocks.startup_start_us_n12 | 0.032 | 0.032 | +0 |
| Other figures | blocks.startup_divider_us_n12 | 0.04 | 0.04 | +0 |
| Other figures | blocks.startup_track_us_n12 | 0.648 | 0.648 | +0 |
| Other figures | blocks.startup_ofs_us_n12 | 0.788 | 0.788 | +0 |
| Other figures | blocks.startup_inject_us_n12 | 1.096 | 1.096 | +0 |
| Other figures | blocks.startup_trim_us_n12 | 2.16 | 2.16 | +0 |
| Other figures | blocks.startup_lock_us_n12 | 2.52 | 2.52 | +0 |
| Other figures | blocks.startup_start_us_n16 | 0.032 | 0.032 | +0 |
| Other figures | blocks.startup_divider_us_n16 | 0.04 | 0.04 | +0 |
| Other figures | blocks.startup_track_us_n16 | 0.648 | 0.648 | +0 |
| Other figures | blocks.startup_ofs_us_n16 | 0.788 | 0.788 | +0 |
| Other figures | blocks.startup_inject_us_n16 | 0.96 | 1.232 | +0.272 |
| Other figures | blocks.startup_trim_us_n16 | 2.024 | 2.296 | +0.272 |
| Other figures | blocks.startup_lock_us_n16 | 2.384 | 2.656 | +0.272 |
| Other figures | blocks.relock_track_us_16to10 | 0.612 | 0.612 | +0 |
| Other figures | blocks.relock_inject_us_16to10 | 0.924 | 0.924 | +0 |
| Other figures | blocks.relock_lock_us_16to10 | 2.348 | 2.348 | +0 |
| Other figures | blocks.relock_track_us_10to12 | 0.612 | 0.612 | +0 |
| Other figures | blocks.relock_inject_us_10to12 | 1.06 | 1.06 | +0 |
| Other figures | blocks.relock_lock_us_10to12 | 2.484 | 2.484 | +0 |
| Other figures | blocks.relock_track_us_12to16 | 0.26 | 0.26 | +0 |
| Other figures | blocks.relock_inject_us_12to16 | 0.572 | 0.844 | +0.272 |
| Other figures | blocks.relock_lock_us_12to16 | 1.1 | 1.372 | +0.272 |
| Other figures | blocks.relock_track_us_16to12 | 0.26 | 0.26 | +0 |
| Other figures | blocks.relock_inject_us_16to12 | 0.708 | 0.708 | +0 |
| Other figures | blocks.relock_lock_us_16to12 | 1.236 | 1.236 | +0 |
| Other figures | blocks.relock_track_us_12to10 | 0.26 | 0.26 | +0 |
| Other figures | blocks.relock_inject_us_12to10 | 0.572 | 0.572 | +0 |
| Other figures | blocks.relock_lock_us_12to10 | 1.1 | 1.1 | +0 |
| Other figures | blocks.relock_track_us_10to16 | 0.26 | 0.26 | +0 |
| Other figures | blocks.relock_inject_us_10to16 | 0.572 | 0.844 | +0.272 |
| Other figures | blocks.relock_lock_us_10to16 | 1.1 | 1.372 | +0.272 |
| Other figures | blocks.isf_c0 | 0.04191 | 0.0423 | +0.000386 |
| Other figures | blocks.isf_gamma_rms | 0.2305 | 0.2311 | +0.000535 |
| Other figures | blocks.isf_c0_over_gamma_rms | 0.1818 | 0.1831 | +0.001249 |
| Other figures | blocks.isf_c0_worst | 0.04728 | 0.0477 | +0.000418 |
| Other figures | blocks.isf_c0_over_gamma_rms_worst | 0.2046 | 0.2058 | +0.001146 |
| Other figures | blocks.isf_c0_stage1 | 0.03599 | 0.03635 | +0.000362 |
| Other figures | blocks.isf_gamma_rms_stage1 | 0.1962 | 0.1972 | +0.001009 |
| Other figures | blocks.isf_c0_stage2 | 0.04476 | 0.04509 | +0.0003283 |
| Other figures | blocks.isf_gamma_rms_stage2 | 0.2538 | 0.2541 | +0.000258 |
| Other figures | blocks.isf_c0_stage3 | 0.04055 | 0.04079 | +0.0002387 |
| Other figures | blocks.isf_gamma_rms_stage3 | 0.2437 | 0.2435 | -0.000198 |
| Other figures | blocks.isf_c0_stage4 | 0.04634 | 0.04695 | +0.000615 |
| Other figures | blocks.isf_gamma_rms_stage4 | 0.2284 | 0.2294 | +0.00107 |
| Other figures | blocks.ring_1f3_corner_khz | 200.1 | 207.9 | +7.848 |
| Other figures | edges.sel_close_skew_ps | -1.066 | -1.186 | -0.1202 |
| Other figures | edges.sampler_win_after_fall_early_ps | -14.66 | -12.73 | +1.93 |
| Other figures | edges.sampler_win_after_fall_late_ps | 30.34 | 32.27 | +1.932 |
| Other figures | edges.sampler_buffers_power_uw | 147.6 | 154.6 | +6.98 |
| Other figures | edges.sampler_win_after_fall_early_ps_2p4ghz | -14.86 | -12.9 | +1.964 |
| Other figures | edges.sampler_win_after_fall_late_ps_2p4ghz | 30.13 | 32.09 | +1.966 |
| Other figures | edges.ofs_null_min_ps_2p4ghz | -7.105 | -7.529 | -0.4249 |
| Other figures | edges.ofs_null_max_ps_2p4ghz | 6.346 | 6.669 | +0.3231 |
| Other figures | edges.ofs_null_code8_ps_2p4ghz | -0.04431 | -0.05099 | -0.006676 |
| Other figures | edges.ofs_step_mean_ps_2p4ghz | 0.8967 | 0.9465 | +0.04987 |
| Other figures | edges.ofs_step_min_ps_2p4ghz | 0.8771 | 0.9258 | +0.04872 |
| Other figures | edges.ofs_step_max_ps_2p4ghz | 0.9175 | 0.9674 | +0.04998 |
| Other figures | edges.ofs_null_code0_ps_2p4ghz | -7.105 | -7.529 | -0.4249 |
| Other figures | edges.ofs_null_code4_ps_2p4ghz | -3.596 | -3.826 | -0.23 |
| Other figures | edges.ofs_null_code12_ps_2p4ghz | 3.593 | 3.819 | +0.2255 |
| Other figures | edges.ofs_null_code15_ps_2p4ghz | 6.346 | 6.669 | +0.3231 |
| Other figures | edges.sampler_en_after_fall_ps | 20.14 | 35.18 | +15.04 |
| Other figures | edges.sampler_en_lead_ps | 47.71 | 32.63 | -15.08 |
| Other figures | loop.icp_code | 1 | 1 | +0 |
| Other figures | loop.icp_on_ua | 516.1 | 514.4 | -1.706 |
| Other figures | loop.icp_off_ua | 10.08 | 10.12 | +0.0435 |
| Other figures | loop.bypass_ohm | 28.21 | 27.9 | -0.3161 |
| Other figures | loop.loop_deck_transistors | 1177 | 1177 | +0 |
| Other figures | loop.loop_deck_steps_per_cycle | 2075 | 2075 | -0.02 |
| Other figures | loop.loop_deck_cpu_s_per_cycle | 58.37 | 41.85 | -16.52 |
| Other figures | loop.vctrl_equilibrium_v | 0.2858 | 0.2734 | -0.01235 |
| Other figures | loop.vctrl_start_b_v | 0.2851 | 0.2728 | -0.01226 |
| Other figures | loop.vddref_start_secant_v | -0.008592 | -0.003457 | +0.005135 |
| Other figures | loop.vddref_start_v | -0.009122 | -0.004068 | +0.005054 |
| Other figures | loop.vddr_drift_mv | 0.003296 | 0.005629 | +0.002333 |
| Other figures | loop.vddref_drift_mv | 0.03618 | 0.1209 | +0.08474 |
| Other figures | loop.vbp_drift_mv | 0.0001617 | 0.001032 | +0.0008698 |
| Other figures | loop.vbn_drift_mv | 6.198e-07 | 1.268e-06 | +6.481e-07 |
| Other figures | loop.vctrl_drift_uv | 0.7764 | 16.25 | +15.48 |
| Other figures | loop.run_b_s1p_offset_ps | -0.3661 | 0.0812 | +0.4473 |
| Other figures | loop.start_dn_under_start_ps | 1946 | 1964 | +18 |
| Other figures | loop.start_dn_after_start_ps | 1946 | 1964 | +18 |
| Other figures | loop.start_up_under_start_ps | 31.05 | 38.96 | +7.917 |
| Other figures | loop.start_up_after_start_ps | 54 | 72 | +18 |
| Other figures | loop.model_gain | 0.07502 | 0.07258 | -0.00244 |
| CPU (s) | blocks.blocks_cpu_s | 1137 | 801.3 | -335.5 |
| CPU (s) | edges.edges_cpu_s | 274.7 | 206.5 | -68.22 |
| CPU (s) | edges.select_cpu_s | 38.94 | 28.4 | -10.54 |
| CPU (s) | edges.sampler_cpu_s | 235.7 | 178.1 | -57.6 |
| CPU (s) | loop.loop_cpu_s | 5770 | 4294 | -1476 |

## Reading

Stage 1 and its replica carry the same loads, so doubling cwire moves both edges alike. The sampler's null moved by under 0.01 ps at OFS code 8, and the OFS steps grew by about 5 %. The PFD error at equilibrium at code 16 fell by 0.25 ps, and the calibration picked TRIM code 21 instead of 22. Run B then settled as at nominal: its edge offset moved 0.08 ps over the last 20 cycles (0.3 allowed).

The spur with doubled wire loads is -56.9 dBc against -50.9 dBc at nominal. CLK_OUT's injected period is 0.16 ps short of its mean (0.51 at nominal), the buffered S1P to S1R offset is -1.03 ps (-1.31), and VDDR's ripple over the reference period is 2.0 mV (2.3). The spur row holds with about 22 dB to spare, so the design does not lean on the nominal wire loads for it.

The select window slid about 3 to 6 ps later, because the divider and select logic are small gates whose nodes take the wire load as a large share. It opens 56.4 ps after the previous opposite edge (from 53.1), closes 44.5 ps before the next one (from 50.6), and leads the replaced edge by 90.0 ps (from 93.3). SELB and SEL still cross within 1.2 ps at the close. The pump's injection-off null moved by -0.22 ps and the settling run's final error by -0.21 ps. The highest frequency fell 2.3 % (6.40 to 6.25 GHz), because band 0 has the least bank capacitance, and the loop held 4.0 GHz at 12 mV less VCTRL. Bandwidth moved by at most 3 % and phase margin by under 0.1°. Loop power rose 4 % (1.67 to 1.73 mW).

## Not measured

The R2 path match and the free-running S1P minus S1R offset are figures of `make review` cases r2 and c3, which were not rerun at doubled cwire with these circuits. An earlier study on commit bbdd318's circuits moved the R2 match by 0.21 ps. The study covers tt_25c only, doubles every wire load at once rather than net by net, and includes no mismatch run.
