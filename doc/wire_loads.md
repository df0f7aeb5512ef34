# Wire-load study

Every local net of the schematics carries `{cwire}` to ground, 0.15 fF at every corner of the specification. No analog block of lemclk is drawn on ASAP7, so these loads stand in for layout, and `make wire-loads` shows how much the design leans on them. It reruns the blocks and loop benches at tt_25c with cwire doubled to 0.3 fF and lists every figure the benches print against the nominal run, with the change as doubled minus nominal. The injection mux and first ring stage come first, since they are the block most sensitive to parasitics, followed by the rest of the loop.

## Running the study

```
make wire-loads                                      # nominal and doubled, about an hour of CPU each
make wire-loads BASELINE=build/wire_loads/baseline   # doubled only, nominal logs reused
```

Each bench runs as `python3 -m lemclk.bench BENCH --corner tt_25c --param cwire=VALUE`, so its ngspice folders are `build/bench/BENCH/tt_25c_cwire3e-16` and never those of `make blocks` or `make loop`. The printed output goes to `build/wire_loads/RUN/BENCH/command.log` and the table to `build/wire_loads/wire_loads.md`. A baseline folder holds `blocks/command.log` and `loop/command.log` of a nominal run of the same circuits, and the first line of its `source.txt`, when present, is named in the table. `LEMCLK_JOBS` and `LEMCLK_LOOP_JOBS` set how many ngspice runs each bench keeps going at once.

Figures are keyed by bench and name (`loop.spur_dbc`). Bandwidth and phase margin are printed once a mode under one name, so they also carry the N and injection state from the comment line above them. The target fails on a log line that is neither a comment nor `name = number`, on a key printed twice, on a baseline log that stops before the bench's own CPU line, and on a bench that exits with an error or is cut short. In the last case the table is still written, with that run's missing figures marked as such. A figure that one run prints and the other does not is shown as missing, and a listed figure that neither prints (jitter, for one) is shown as not printed by this bench version.

## Runs

| Run | cwire | Source | Blocks | Loop |
|---|---|---|---|---|
| Nominal | 0.15 fF | CI run of commit 1322a63 at tt_25c, its blocks and loop command logs, copied to `build/wire_loads/baseline` and reused | 428 CPU s | 3240 CPU s |
| Doubled | 0.3 fF | `make wire-loads BASELINE=build/wire_loads/baseline` on this machine, working tree of commit bbdd318 with two ngspice runs a bench at once | 407 CPU s, 327 s wall | 2914 CPU s, 1678 s wall |

Both runs are schematic with the kit's TT models, 0.7 V and 25 °C. The circuits, benches and level files of commit bbdd318 equal those of 1322a63, and the cell netlist of the doubled loop run matches the CI one line for line once comments are dropped. The CI header also sets `.option seed=1`, which these benches do not draw on. Both runs shared their machine with other ngspice work, so their CPU figures compare only roughly. In the doubled loop run the settling run took 973 CPU s and runs B and A 1225 CPU s.

## Results

| Group | Figure | Nominal | Doubled | Change |
|---|---|---|---|---|
| Injection mux and first stage | R2 path match, FB less REF at the select gate, TRIM code 16 (ps), `make review` case r2 run separately | -1.324 | -1.535 | -0.211 |
| Injection mux and first stage | R2 path match, TRIM codes 0 and 31 (ps), same run | -15.01 / 11.35 | -15.34 / 11.27 | -0.33 / -0.08 |
| Injection mux and first stage | Replica against stage 1, S1P minus S1R free-running (ps) | not printed by this bench version | not printed by this bench version |  |
| Injection mux and first stage | Injected minus free-running edge at equilibrium, code 16 (ps) | -6.459 | -6.483 | -0.02474 |
| Injection mux and first stage | Injected minus free-running edge, run B (ps) | -0.3353 | 1.981 | +2.316 |
| Injection mux and first stage | Edge offset drift over run B's window (ps) | 0.2914 | 0.6406 | +0.3492 |
| Injection mux and first stage | Injection follows REF_R, run B | 1 | 1 | +0 |
| Injection mux and first stage | S1P delay spread after REF_R, run B (ps) | 0.1608 | 0.4801 | +0.3193 |
| Select window | SEL opens after the previous opposite edge (ps) | 37.59 | 39.81 | +2.224 |
| Select window | SEL closes before the next opposite edge (ps) | 51.33 | 47.66 | -3.665 |
| Select window | SEL lead on the replaced edge, select bench (ps) | 105.4 | 103.1 | -2.262 |
| Select window | SEL lead on REF_R, run B (ps) | 97.96 | 96.07 | -1.892 |
| Select window | SEL close after the replaced edge (ps) | 9.656 | 12.72 | +3.062 |
| Select window | Window capture error (ps) | -0.2027 | -0.2202 | -0.01754 |
| Select window | Window check | 1 | 1 | +0 |
| Sampler and OFS | Null at OFS 0 (ps) | -6.421 | -6.421 | +9e-05 |
| Sampler and OFS | Null at OFS 4 (ps) | -3.248 | -3.248 | +0.00082 |
| Sampler and OFS | Null at OFS 8 (ps) | -0.04787 | -0.04785 | +1.54e-05 |
| Sampler and OFS | Null at OFS 12 (ps) | 3.341 | 3.34 | -0.00073 |
| Sampler and OFS | Null at OFS 15 (ps) | 5.765 | 5.765 | -0.00011 |
| Sampler and OFS | Least null (ps) | -6.421 | -6.421 | +9e-05 |
| Sampler and OFS | Greatest null (ps) | 5.765 | 5.765 | -0.00011 |
| Sampler and OFS | Mean OFS step (ps) | 0.8124 | 0.8124 | -1.3e-05 |
| Sampler and OFS | Least OFS step (ps) | 0.7932 | 0.7934 | +0.000182 |
| Sampler and OFS | Greatest OFS step (ps) | 0.8473 | 0.8471 | -0.000185 |
| Sampler and OFS | OFS monotonic | 1 | 1 | +0 |
| Sampler and OFS | Hold between windows | 1 | 1 | +0 |
| Sampler and OFS | Wrong decisions in the transistor runs | 0 | 0 | +0 |
| Static offset | Pump null, injection on, blocks (ps) | 0.4056 | -0.1066 | -0.5121 |
| Static offset | Pump null, injection off, blocks (ps) | -0.3005 | -0.8178 | -0.5173 |
| Static offset | Pump null, injection on, loop (ps) | 0.4062 | -0.1071 | -0.5133 |
| Static offset | Pump null, injection off, loop (ps) | -0.3075 | -0.8141 | -0.5066 |
| Static offset | PFD error at equilibrium, code 16 (ps) | -0.4923 | -0.5998 | -0.1075 |
| Static offset | TRIM code from calibration | 23 | 23 | +0 |
| Static offset | Settling run final error (ps) | -0.6132 | -1.317 | -0.7034 |
| Static offset | Settling run distance from the pump null (ps) | -1.019 | -1.21 | -0.1901 |
| Range and bands | Lowest frequency, band 15 (GHz) | 1.231 | 1.228 | -0.00349 |
| Range and bands | Highest frequency, band 0 (GHz) | 6.603 | 6.456 | -0.1468 |
| Range and bands | Band overlap (% of a step) | 148.2 | 159 | +10.86 |
| Range and bands | Band at 4.0 GHz, loop | 2 | 2 | +0 |
| Range and bands | Ring gain at 2.5 GHz (GHz/V) | -3.859 | -3.852 | +0.0072 |
| Range and bands | Ring gain at 3 GHz (GHz/V) | -4.533 | -4.502 | +0.03118 |
| Range and bands | Ring gain at 4 GHz (GHz/V) | -5.788 | -5.837 | -0.04883 |
| Range and bands | Ring gain at 4.0 GHz, ring bench in the loop bench (GHz/V) | -5.553 | -5.604 | -0.05161 |
| Range and bands | Ring gain in the transistor loop (GHz/V) | -5.89 | -5.946 | -0.05537 |
| Range and bands | VCTRL at 4.0 GHz in the loop (V) | 0.3041 | 0.2919 | -0.01215 |
| Duty and strobe | Duty cycle at 4.0 GHz (%) | 50.48 | 50.6 | +0.1214 |
| Duty and strobe | Strobe spacing error, no mismatch (ps) | 0.1149 | 0.1129 | -0.002044 |
| Spur | Reference spur at 4.0 GHz, run B (dBc) | -32.16 | missing | missing |
| Lock | Lock on transistors | 1 | 1 | +0 |
| Lock | Settling run locked | 1 | 1 | +0 |
| Lock | Right count, runs B and A | 1 | 1 | +0 |
| Lock | Correction sign, run A | 1 | 1 | +0 |
| Lock | Model against run A (%) | 5.957 | 3.949 | -2.008 |
| Lock | Lock from reset, worst mode (us) | 2.52 | 2.52 | +0 |
| Lock | Relock after a mode change, worst (us) | 2.62 | 2.484 | -0.136 |
| Bandwidth and phase margin | Bandwidth, N = 10, injection off (MHz) | 3.497 | 3.453 | -0.04407 |
| Bandwidth and phase margin | Phase margin, N = 10, injection off (deg) | 60.97 | 61.03 | +0.056 |
| Bandwidth and phase margin | Bandwidth, N = 10, injection on (MHz) | 3.136 | 3.141 | +0.00411 |
| Bandwidth and phase margin | Phase margin, N = 10, injection on (deg) | 88.84 | 88.82 | -0.0146 |
| Bandwidth and phase margin | Bandwidth, N = 12, injection off (MHz) | 3.431 | 3.372 | -0.05839 |
| Bandwidth and phase margin | Phase margin, N = 12, injection off (deg) | 61.06 | 61.12 | +0.067 |
| Bandwidth and phase margin | Bandwidth, N = 12, injection on (MHz) | 3.07 | 3.058 | -0.01144 |
| Bandwidth and phase margin | Phase margin, N = 12, injection on (deg) | 88.86 | 88.85 | -0.0085 |
| Bandwidth and phase margin | Bandwidth, N = 16, injection off (MHz) | 3.302 | 3.29 | -0.01186 |
| Bandwidth and phase margin | Phase margin, N = 16, injection off (deg) | 61.2 | 61.21 | +0.0113 |
| Bandwidth and phase margin | Bandwidth, N = 16, injection on (MHz) | 2.94 | 2.974 | +0.0343 |
| Bandwidth and phase margin | Phase margin, N = 16, injection on (deg) | 88.91 | 88.88 | -0.0251 |
| Bandwidth and phase margin | Bandwidth, loop bench, N = 16, injection off (MHz) | 3.354 | 3.344 | -0.00959 |
| Bandwidth and phase margin | Phase margin, loop bench, N = 16, injection off (deg) | 61.14 | 61.15 | +0.0101 |
| Bandwidth and phase margin | Bandwidth, loop bench, N = 16, injection on (MHz) | 2.992 | 3.029 | +0.03738 |
| Bandwidth and phase margin | Phase margin, loop bench, N = 16, injection on (deg) | 88.89 | 88.86 | -0.027 |
| Power | Power at 4.0 GHz, run B (mW) | 1.612 | 1.661 | +0.04841 |
| Power | Select logic power (uW) | 15.01 | 18.7 | +3.694 |
| Power | Sampler power (uW) | 1.227 | 1.487 | +0.2593 |
| Jitter | Jitter at 4.0 GHz, 10 kHz to 125 MHz (ps), model estimate, blocks bench of commit 37d4f46 and later | 0.334 | 0.334 | -0.001 |
| Jitter | Ring c0/Γrms, mean of the eight nodes, same runs | 0.209 | 0.210 | +0.001 |
| Jitter | Ring 1/f³ corner from the ISF and device noise (kHz), same runs | 176 | 181 | +5 |
| Other figures | blocks.icp_code_n10 | 1 | 1 | +0 |
| Other figures | blocks.icp_code_n12 | 1 | 1 | +0 |
| Other figures | blocks.icp_code_n16 | 1 | 1 | +0 |
| Other figures | blocks.icp_on_ua | 490.9 | 492.5 | +1.567 |
| Other figures | blocks.icp_off_ua | 10.39 | 10.26 | -0.1285 |
| Other figures | blocks.bypass_ohm | 28.86 | 28.52 | -0.3441 |
| Other figures | loop.icp_code | 1 | 1 | +0 |
| Other figures | loop.icp_on_ua | 490.9 | 492.4 | +1.496 |
| Other figures | loop.icp_off_ua | 10.39 | 10.26 | -0.1299 |
| Other figures | loop.bypass_ohm | 28.87 | 28.52 | -0.3585 |
| Other figures | loop.vctrl_equilibrium_v | 0.3035 | 0.2913 | -0.01224 |
| Other figures | loop.vctrl_start_b_v | 0.3028 | 0.2905 | -0.01234 |
| Other figures | loop.vddr_drift_mv | 0.01314 | 0.03271 | +0.01957 |
| Other figures | loop.vbp_drift_mv | 0.007188 | 0.01978 | +0.0126 |
| Other figures | loop.vbn_drift_mv | 3.933e-06 | 4.375e-05 | +3.982e-05 |
| Other figures | loop.vctrl_drift_uv | 100.5 | 275 | +174.5 |
| Other figures | loop.model_gain | 0.07511 | 0.07605 | +0.0009372 |
| CPU (s) | blocks.blocks_cpu_s | 427.9 | 404 | -23.92 |
| CPU (s) | blocks.select_cpu_s | 24.22 | 23.24 | -0.98 |
| CPU (s) | blocks.sampler_cpu_s | 28.02 | 40.1 | +12.08 |
| CPU (s) | loop.loop_cpu_s | 3240 | 2912 | -327.8 |

## Reading

Stage 1 and its replica carry the same loads, so doubling cwire moves both edges alike. The injected edge's offset from the free-running one at code 16 moved by 0.02 ps, the calibration picked TRIM code 23 again, and SEL still led REF_R by 96 ps in run B. The sampler's null moved by under 0.001 ps at every OFS code. Its bench drives both inputs through the same buffer and load, so an equal load on every net leaves the null in place. At the first stage the wire loads are therefore a common-mode delay, and we found no sign that they break the match on which calibration relies.

The select window moved the most of the first-stage figures. The divider and select logic got about 2 to 3 ps slower, so the whole window slid later: it now opens 39.8 ps after the previous opposite edge (from 37.6), closes 47.7 ps before the next one (from 51.3), and leads the replaced edge by 103 ps (from 105). The close after the replaced edge grew from 9.7 to 12.7 ps, which leaves more room for a late REF_R edge. The lead stays far above the T/8 early REF_R edge (30 ps at 4.2 GHz) that the window must accept. The close margin is the one that shrinks. The CI run gave it as 36.0 ps at ss_125c, where a like loss would matter most, but the study did not run that corner.

The pump's null moved by -0.51 ps with injection on and off alike, the same in the blocks and loop benches. We take it to come from the UP and DN paths through the PFD and pump, which are built from different devices, so an equal load on every net need not delay them equally. The study does not separate the two paths. The settling run's final error followed it (-0.70 ps) and stayed 1.2 ps from the new null, against 1.0 ps at nominal.

The doubled loop still locked: the settling run locked, runs B and A kept the count and run A corrected in the right direction, with 3.9 % model error against 6.0 %. Run B did not settle inside its window, though. Its edge offset rose from -0.1 to 2.1 ps over its first 17 cycles and was still falling by 0.03 ps a cycle at the end, so it moved 0.64 ps over the last 20 cycles against the bench's 0.3 ps limit and the bench gave no spur. VCTRL moved 275 µV over the window against 100 µV at nominal. The single Newton step before run B moved VCTRL by 177 µV, which is under the bench's threshold for a second step, and run B started from there. The S1P delay spread after REF_R (0.48 ps against 0.16 ps) and run B's mean offset (+1.98 ps against -0.34 ps) are taken over the same unsettled cycles, so they describe that transient rather than a settled loop. We did not find which part of the loop leaves run B off its equilibrium at doubled cwire.

Across the rest of the loop the changes are small. The highest frequency fell 2.2 % (6.60 to 6.46 GHz), because band 0 carries the least bank capacitance and the wire load is the largest share of its node load. The lowest frequency moved 0.3 % and the band overlap rose from 148 % to 159 % of a step. To hold 4.0 GHz the loop ran at 12 mV less VCTRL (0.304 to 0.292 V) with 1 % more ring gain. Bandwidth moved by at most 1.7 % and phase margin by under 0.1°, lock from reset stayed at 2.52 µs and relock fell from 2.62 to 2.48 µs. Duty moved by 0.12 points and the strobe error by 0.002 ps. Power rose 3 % in the loop (1.61 to 1.66 mW), while the select logic drew 25 % more and the sampler 21 % more, as expected of blocks built from small gates, where wire is a large part of every node's load.

## Later runs

Three figures were added after the table above was made, from separate runs of the same circuits at tt_25c (schematic). The R2 path match comes from `divsel.r2_offsets`, the function behind `make review` case r2, run at cwire 0.15 and 0.3 fF (about 21 CPU s each): FB against REF at the select gate moved by 0.21 ps at the middle TRIM code, and the two gates' own offset from -3.75 to -3.98 ps, so the null stays where it was within a quarter of a trim step. The jitter estimate and the ISF figures come from the blocks bench once it printed them: the nominal run is `signoff sim signoff/lemclk.toml blocks --corner tt_25c` on commit fd9faf6, the doubled one `python3 -m lemclk.bench blocks --corner tt_25c --param cwire=3e-16` on commit 37d4f46 with the later noise-run mend (661 CPU s). The kicks see about 60 fF a node, so 0.15 fF more on each net leaves the ISF and the jitter where they were. One of the 40 bias points of the edge noise run had a non-physical density in the doubled run and was rebuilt from its neighbours (doc/failures.md).

## Not measured

The free-running S1P minus S1R offset is a figure of `make review` case c3, which was not rerun at doubled cwire. The spur at doubled cwire was not given, as above. The study covers tt_25c only, doubles every wire load at once rather than net by net, and includes no mismatch run.
