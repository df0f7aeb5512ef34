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
| Nominal | 0.15 fF | CI run of commit f203117 at tt_25c, its blocks, edges and loop command logs, copied to a baseline folder and reused | 691 CPU s | 226 CPU s | 4572 CPU s |
| Doubled | 0.3 fF | this machine, commit c2979fe. Blocks and edges by `make wire-loads BASELINE=...`, the loop by `python3 -m lemclk.bench loop --corner tt_25c --param cwire=3e-16` with four ngspice runs at once, after the VDDREF reader's mend of commit 8008b6b (the study's own loop run had stopped on it, `doc/failures.md`) | 755 CPU s | 197 CPU s | 4187 CPU s |

Both runs are schematic with the kit's TT models, 0.7 V and 25 °C, and their circuits are the same. The table below was made by `lemclk.wire_loads.report` from the two runs' logs. In the doubled loop run the settling run and runs B and A ran at the same 1.33 ps and 2 ps step limits as in CI.

## Results

| Group | Figure | Nominal | Doubled | Change |
|---|---|---|---|---|
| Injection mux and first stage | R2 path match, REF against FB at the select gate (ps) | not printed by this bench version | not printed by this bench version |  |
| Injection mux and first stage | Replica against stage 1, S1P minus S1R free-running (ps) | not printed by this bench version | not printed by this bench version |  |
| Injection mux and first stage | Injected minus free-running edge at equilibrium, code 16 (ps) | 2.101 | 2.751 | +0.6492 |
| Injection mux and first stage | Injected minus free-running edge, run B (ps) | -0.08599 | 0.04953 | +0.1355 |
| Injection mux and first stage | Edge offset drift over run B's window (ps) | 0.03543 | 0.09372 | +0.05828 |
| Injection mux and first stage | Injection follows REF_R, run B | 1 | 1 | +0 |
| Injection mux and first stage | S1P delay spread after REF_R, run B (ps) | 0.01753 | 0.03807 | +0.02055 |
| Select window | SEL opens after the previous opposite edge (ps) | 51.52 | 54.79 | +3.268 |
| Select window | SEL closes before the next opposite edge (ps) | 53.05 | 49.3 | -3.751 |
| Select window | SEL lead on the replaced edge, select bench (ps) | 94.06 | 90.84 | -3.228 |
| Select window | SEL lead on REF_R, run B (ps) | 77.2 | 73.78 | -3.42 |
| Select window | SEL close after the replaced edge (ps) | 6.01 | 9.196 | +3.185 |
| Select window | Window capture error (ps) | -0.5023 | -0.5272 | -0.02487 |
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
| Static offset | Pump null, injection on, blocks (ps) | 0.6164 | 0.636 | +0.01965 |
| Static offset | Pump null, injection off, blocks (ps) | 0.5015 | 0.243 | -0.2585 |
| Static offset | Pump null, injection on, loop (ps) | 0.616 | 0.6357 | +0.0196 |
| Static offset | Pump null, injection off, loop (ps) | 0.5085 | 0.2595 | -0.249 |
| Static offset | PFD error at equilibrium, code 16 (ps) | -0.08756 | -0.0194 | +0.06816 |
| Static offset | TRIM code from calibration | 13 | 12 | -1 |
| Static offset | Settling run final error (ps) | -0.2316 | -0.4554 | -0.2239 |
| Static offset | Settling run distance from the pump null (ps) | -0.8476 | -1.091 | -0.2435 |
| Range and bands | Lowest frequency, band 15 (GHz) | 1.191 | 1.188 | -0.00334 |
| Range and bands | Highest frequency, band 0 (GHz) | 6.444 | 6.295 | -0.1496 |
| Range and bands | Band overlap (% of a step) | 143.1 | 153.9 | +10.81 |
| Range and bands | Band at 4.0 GHz, loop | 2 | 2 | +0 |
| Range and bands | Ring gain at 2.5 GHz (GHz/V) | -3.781 | -3.718 | +0.06279 |
| Range and bands | Ring gain at 3 GHz (GHz/V) | -4.38 | -4.305 | +0.07579 |
| Range and bands | Ring gain at 4 GHz (GHz/V) | -5.85 | -5.795 | +0.05496 |
| Range and bands | Ring gain at 4.0 GHz, ring bench in the loop bench (GHz/V) | -5.628 | -5.669 | -0.04065 |
| Range and bands | Ring gain in the transistor loop (GHz/V) | -6.06 | -5.986 | +0.0739 |
| Range and bands | VCTRL at 4.0 GHz in the loop (V) | 0.2873 | 0.2751 | -0.0122 |
| Duty and strobe | Duty cycle at 4.0 GHz (%) | 50.05 | 50.07 | +0.0223 |
| Duty and strobe | Strobe spacing error, no mismatch (ps) | 1.43 | 1.271 | -0.1591 |
| Spur and its sources | Reference spur at 4.0 GHz, run B (dBc) | -43.63 | -46.57 | -2.937 |
| Spur and its sources | CLK_OUT's injected period less its mean, run B (ps) | -2.605 | -2.184 | +0.421 |
| Spur and its sources | S1P to S1R offset at the sampler, run B (ps) | -0.08599 | 0.04953 | +0.1355 |
| Spur and its sources | VCTRL ripple over the reference period, run B (mV) | 0.6674 | 0.7677 | +0.1003 |
| Spur and its sources | VCTRL ripple as an edge pattern, estimate (ps) | 0.046 | 0.05947 | +0.01347 |
| Spur and its sources | VDDR ripple over the reference period, run B (mV) | 6.226 | 6.007 | -0.2187 |
| Spur and its sources | VDDR ripple as an edge pattern, estimate (ps) | 1.148 | 1.056 | -0.09264 |
| Lock | Lock on transistors | 1 | 1 | +0 |
| Lock | Settling run locked | 1 | 1 | +0 |
| Lock | Right count, runs B and A | 1 | 1 | +0 |
| Lock | Correction sign, run A | 1 | 1 | +0 |
| Lock | Model against run A (%) | 16.59 | 13.98 | -2.615 |
| Lock | Lock from reset, worst mode (us) | 2.52 | 2.52 | +0 |
| Lock | Relock after a mode change, worst (us) | 2.484 | 2.484 | +0 |
| Bandwidth and phase margin | Bandwidth, N = 10, injection off (MHz) | 3.345 | 3.309 | -0.03585 |
| Bandwidth and phase margin | Phase margin, N = 10, injection off (deg) | 61.15 | 61.19 | +0.0364 |
| Bandwidth and phase margin | Bandwidth, N = 10, injection on (MHz) | 3.234 | 3.171 | -0.06297 |
| Bandwidth and phase margin | Phase margin, N = 10, injection on (deg) | 88.78 | 88.79 | +0.0122 |
| Bandwidth and phase margin | Bandwidth, N = 12, injection off (MHz) | 3.242 | 3.205 | -0.0368 |
| Bandwidth and phase margin | Phase margin, N = 12, injection off (deg) | 61.25 | 61.28 | +0.0298 |
| Bandwidth and phase margin | Bandwidth, N = 12, injection on (MHz) | 3.122 | 3.059 | -0.06294 |
| Bandwidth and phase margin | Phase margin, N = 12, injection on (deg) | 88.82 | 88.83 | +0.0126 |
| Bandwidth and phase margin | Bandwidth, N = 16, injection off (MHz) | 3.247 | 3.233 | -0.01389 |
| Bandwidth and phase margin | Phase margin, N = 16, injection off (deg) | 61.25 | 61.26 | +0.0118 |
| Bandwidth and phase margin | Bandwidth, N = 16, injection on (MHz) | 3.127 | 3.089 | -0.03833 |
| Bandwidth and phase margin | Phase margin, N = 16, injection on (deg) | 88.82 | 88.82 | +0.0032 |
| Bandwidth and phase margin | Bandwidth, loop bench, N = 16, injection off (MHz) | 3.349 | 3.326 | -0.02306 |
| Bandwidth and phase margin | Phase margin, loop bench, N = 16, injection off (deg) | 61.15 | 61.17 | +0.0238 |
| Bandwidth and phase margin | Bandwidth, loop bench, N = 16, injection on (MHz) | 3.239 | 3.19 | -0.04926 |
| Bandwidth and phase margin | Phase margin, loop bench, N = 16, injection on (deg) | 88.78 | 88.78 | +0.0067 |
| Power | Power at 4.0 GHz, run B (mW) | 1.66 | 1.723 | +0.06295 |
| Power | Select logic power (uW) | 14.32 | 18.03 | +3.717 |
| Power | Sampler power (uW) | 1.373 | 1.666 | +0.293 |
| Jitter | Jitter, 10 kHz to 125 MHz (ps) | 0.3319 | 0.3314 | -0.000476 |
| Other figures | blocks.icp_code_n10 | 1 | 1 | +0 |
| Other figures | blocks.icp_code_n12 | 1 | 1 | +0 |
| Other figures | blocks.icp_code_n16 | 1 | 1 | +0 |
| Other figures | blocks.icp_on_ua | 516.6 | 515.2 | -1.474 |
| Other figures | blocks.icp_off_ua | 10.09 | 10.13 | +0.0467 |
| Other figures | blocks.bypass_ohm | 28.3 | 28 | -0.3036 |
| Other figures | blocks.startup_start_us_n10 | 0.032 | 0.032 | +0 |
| Other figures | blocks.startup_divider_us_n10 | 0.04 | 0.04 | +0 |
| Other figures | blocks.startup_track_us_n10 | 0.648 | 0.648 | +0 |
| Other figures | blocks.startup_ofs_us_n10 | 0.788 | 0.788 | +0 |
| Other figures | blocks.startup_inject_us_n10 | 1.096 | 0.96 | -0.136 |
| Other figures | blocks.startup_trim_us_n10 | 2.16 | 2.024 | -0.136 |
| Other figures | blocks.startup_lock_us_n10 | 2.52 | 2.384 | -0.136 |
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
| Other figures | blocks.startup_inject_us_n16 | 0.96 | 1.096 | +0.136 |
| Other figures | blocks.startup_trim_us_n16 | 2.024 | 2.16 | +0.136 |
| Other figures | blocks.startup_lock_us_n16 | 2.384 | 2.52 | +0.136 |
| Other figures | blocks.relock_track_us_16to10 | 0.612 | 0.612 | +0 |
| Other figures | blocks.relock_inject_us_16to10 | 1.06 | 0.924 | -0.136 |
| Other figures | blocks.relock_lock_us_16to10 | 2.484 | 2.348 | -0.136 |
| Other figures | blocks.relock_track_us_10to12 | 0.612 | 0.612 | +0 |
| Other figures | blocks.relock_inject_us_10to12 | 1.06 | 1.06 | +0 |
| Other figures | blocks.relock_lock_us_10to12 | 2.484 | 2.484 | +0 |
| Other figures | blocks.relock_track_us_12to16 | 0.26 | 0.26 | +0 |
| Other figures | blocks.relock_inject_us_12to16 | 0.572 | 0.708 | +0.136 |
| Other figures | blocks.relock_lock_us_12to16 | 1.1 | 1.236 | +0.136 |
| Other figures | blocks.relock_track_us_16to12 | 0.26 | 0.26 | +0 |
| Other figures | blocks.relock_inject_us_16to12 | 0.708 | 0.708 | +0 |
| Other figures | blocks.relock_lock_us_16to12 | 1.236 | 1.236 | +0 |
| Other figures | blocks.relock_track_us_12to10 | 0.26 | 0.26 | +0 |
| Other figures | blocks.relock_inject_us_12to10 | 0.708 | 0.572 | -0.136 |
| Other figures | blocks.relock_lock_us_12to10 | 1.236 | 1.1 | -0.136 |
| Other figures | blocks.relock_track_us_10to16 | 0.26 | 0.26 | +0 |
| Other figures | blocks.relock_inject_us_10to16 | 0.572 | 0.708 | +0.136 |
| Other figures | blocks.relock_lock_us_10to16 | 1.1 | 1.236 | +0.136 |
| Other figures | blocks.isf_c0 | 0.04353 | 0.04418 | +0.0006422 |
| Other figures | blocks.isf_gamma_rms | 0.2301 | 0.2305 | +0.000375 |
| Other figures | blocks.isf_c0_over_gamma_rms | 0.1892 | 0.1917 | +0.002479 |
| Other figures | blocks.isf_c0_worst | 0.04902 | 0.04962 | +0.0005957 |
| Other figures | blocks.isf_c0_over_gamma_rms_worst | 0.2098 | 0.2124 | +0.002622 |
| Other figures | blocks.isf_c0_stage1 | 0.03759 | 0.03819 | +0.0005994 |
| Other figures | blocks.isf_gamma_rms_stage1 | 0.1955 | 0.1964 | +0.000917 |
| Other figures | blocks.isf_c0_stage2 | 0.04579 | 0.04648 | +0.0006905 |
| Other figures | blocks.isf_gamma_rms_stage2 | 0.2503 | 0.2506 | +0.000336 |
| Other figures | blocks.isf_c0_stage3 | 0.04202 | 0.0427 | +0.0006792 |
| Other figures | blocks.isf_gamma_rms_stage3 | 0.2418 | 0.2423 | +0.000432 |
| Other figures | blocks.isf_c0_stage4 | 0.04873 | 0.04933 | +0.0005997 |
| Other figures | blocks.isf_gamma_rms_stage4 | 0.2329 | 0.2327 | -0.000185 |
| Other figures | blocks.ring_1f3_corner_khz | 199 | 206.1 | +7.134 |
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
| Other figures | loop.icp_on_ua | 516.6 | 515 | -1.551 |
| Other figures | loop.icp_off_ua | 10.09 | 10.13 | +0.0454 |
| Other figures | loop.bypass_ohm | 28.29 | 27.98 | -0.3112 |
| Other figures | loop.loop_deck_transistors | 1161 | 1161 | +0 |
| Other figures | loop.loop_deck_steps_per_cycle | 2075 | 2075 | -0.02 |
| Other figures | loop.loop_deck_cpu_s_per_cycle | 49.29 | 44.36 | -4.934 |
| Other figures | loop.vctrl_equilibrium_v | 0.2864 | 0.2741 | -0.01232 |
| Other figures | loop.vctrl_start_b_v | 0.2868 | 0.2746 | -0.01226 |
| Other figures | loop.vddref_start_secant_v | -0.01146 | -0.006449 | +0.005013 |
| Other figures | loop.vddref_start_v | -0.01104 | -0.00606 | +0.004982 |
| Other figures | loop.vddr_drift_mv | 0.00263 | 0.005859 | +0.003229 |
| Other figures | loop.vddref_drift_mv | 0.08379 | 0.2199 | +0.1361 |
| Other figures | loop.vbp_drift_mv | 0.0003032 | 0.0009212 | +0.0006179 |
| Other figures | loop.vbn_drift_mv | 3.096e-07 | 2.75e-05 | +2.719e-05 |
| Other figures | loop.vctrl_drift_uv | 4.822 | 14.12 | +9.301 |
| Other figures | loop.run_b_s1p_offset_ps | -8.219 | -7.643 | +0.576 |
| Other figures | loop.start_dn_under_start_ps | 1954 | 1970 | +16 |
| Other figures | loop.start_dn_after_start_ps | 1954 | 1970 | +16 |
| Other figures | loop.start_up_under_start_ps | 31.12 | 38.98 | +7.867 |
| Other figures | loop.start_up_after_start_ps | 56 | 72 | +16 |
| Other figures | loop.model_gain | 0.0813 | 0.08007 | -0.001233 |
| CPU (s) | blocks.blocks_cpu_s | 690.7 | 754.8 | +64.09 |
| CPU (s) | edges.edges_cpu_s | 225.6 | 196.8 | -28.86 |
| CPU (s) | edges.select_cpu_s | 19.59 | 20.88 | +1.29 |
| CPU (s) | edges.sampler_cpu_s | 206 | 175.9 | -30.09 |
| CPU (s) | loop.loop_cpu_s | 4572 | 4187 | -384.6 |

## Reading

Stage 1 and its replica carry the same loads, so doubling cwire moves both edges alike. The sampler's null moved by under 0.002 ps at OFS code 8, and the OFS steps grew by about 5 %. The static offset at code 16 grew by 0.65 ps, so the calibration picked TRIM code 12 instead of 13. Run B then settled as at nominal: its edge offset moved 0.09 ps over the last 20 cycles (0.3 allowed), and the sampler made no wrong decision.

The spur with doubled wire loads is -46.6 dBc against -43.6 dBc at nominal. Its sources moved little. CLK_OUT's injected period is 2.18 ps short of its mean (2.61 at nominal), the buffered S1P to S1R offset is +0.05 ps, and VDDR's ripple of 6.0 mV over the reference period is still the largest ripple. The spur row holds with about 11 dB to spare, so the design does not lean on the nominal wire loads for it.

The select window slid about 3 ps later, because the divider and select logic are small gates whose nodes take the wire load as a large share. It opens 54.8 ps after the previous opposite edge (from 51.5), closes 49.3 ps before the next one (from 53.1), and leads the replaced edge by 90.8 ps (from 94.1). The pump's injection-off null moved by -0.25 ps and the settling run's final error by -0.22 ps. The highest frequency fell 2.3 % (6.44 to 6.30 GHz), because band 0 has the least bank capacitance, and the loop held 4.0 GHz at 12 mV less VCTRL. Bandwidth moved by at most 2 % and phase margin by under 0.1°. Loop power rose 4 % (1.66 to 1.72 mW).

## Not measured

The R2 path match and the free-running S1P minus S1R offset are figures of `make review` cases r2 and c3, which were not rerun at doubled cwire with these circuits. An earlier study on commit bbdd318's circuits moved the R2 match by 0.21 ps. The study covers tt_25c only, doubles every wire load at once rather than net by net, and includes no mismatch run.
