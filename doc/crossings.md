# Crossing corners

The three locked corners pair slow transistors with a hot die, low supply and slow passives, and fast transistors with a cold die, high supply and fast passives. The specification's ranges also allow the other pairings, so before the corners count as closed we run each leaf block's shortest existing bench once at four crossings. `make crossings` (`python3 -m lemclk.crossings`) does this outside CI. Each crossing is a `Corner` built in `lemclk/crossings.py` on a locked corner's process model, with that corner's `cwire` (0.15 fF) and `vt_sigma` (15 mV). The signoff files are not touched.

| Crossing | Built on | Process | VDD | Temperature | rscale, cscale |
|---|---|---|---|---|---|
| ss_m40c | ss_125c | ss | 0.665 V | -40 °C | 1.2 |
| ff_125c_lv | ff_m40c | ff | 0.665 V | 125 °C | 0.8 |
| ss_rc_low | ss_125c | ss | 0.665 V | 125 °C | 0.8 |
| ff_rc_high | ff_m40c | ff | 0.735 V | -40 °C | 1.2 |

Slow and cold keeps the slow corner's +20 % passives, and fast and hot at low supply keeps the fast corner's -20 %. Each of those two then differs from its locked corner in temperature (and, for ff_125c_lv, supply) alone, and the passives still push the ring range and the filter the same way as the transistors. The last two crossings put the passives against the transistors.

## Runs

Every figure below is schematic. They come from one run of `make crossings` on commit bbdd318 with the working tree (the new `lemclk/crossings.py` and the `crossings` make target, and other uncommitted work that these benches do not call), with two crossings side by side and one ngspice each.

| Block | Bench | Judged against |
|---|---|---|
| ring | `ring.point` at band 0 and VCTRL 0.1 V, `ring.short_run` at band 15 and VCTRL 0.5 V, then `operating.ring_at` for the 4.0 GHz band, VCTRL and gain | rows range_high and range_low, VCTRL inside 0.1 to 0.5 V |
| out_buf with the ring | `sampbuf.ring_duty_strobe` at the 4.0 GHz band and VCTRL | rows duty_cycle and strobe_spacing_corners |
| pfd, charge_pump | `pump.pfd_transfer` at the lock VCTRL, injection on and off, at the ICP code that the committed table gives for N = 16 and the band found | the model rows below, and the trim range |
| loop_filter switch | `pump.switch_resistance` at the lock VCTRL | the model rows below |
| model | `icp.loop_pair` and `icp.loop_figures` from the measured gain, pump and bypass at N = 16 | rows bandwidth and phase_margin, both modes |
| trim_delay | `divsel.trim_curve` (benches/trim.sp, 32 codes) | monotonic, and the range about code 16 covers the injection-on null |
| bb_sampler | `sampbuf.sampler_nulls` at OFS 0, 8 and 15 | OFS 0 null below zero lag and OFS 15 above, monotonic, no hold fault |
| select_logic and divider | `divsel.select_bench` at 4.2 and 2.4 GHz | the bench's 25 ps edge spare, 2 ps capture tolerance and verdict |
| refbuf | `pump.refbuf_skew` | no bound, reported |
| header, ref_supply | VDDR of the ring runs | no bound, reported |
| header_bias and pump bias | `pump_start.bias_start` at the code in use | VBN and VBP within 0.2 mV by 8 ns, the pump bias start margin |

The select bench drives its stages from a fixed VDDR with a band chosen per corner in `divsel.SELECT_BANDS`. For a crossing we set the band from f (1 + 0.155 band) = 0.927 fmax, where fmax is the crossing's own band 0 end. That law was fitted to the bench's bands at the three locked corners and their band 0 ends in the CI run of commit 1322a63, and it lands within 1.2 bands of each. The bench measures its own period and stage delay, so the band need only be close.

A figure that is missing or not finite is judged a miss, and the target exits with an error while any figure misses or any block fails. Results are kept in build/crossings/results.json.

## Results

Ring and supplies:

| Figure | Bound | ss_m40c | ff_125c_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| fmax, band 0 at VCTRL 0.1 V (GHz) | at least 4.2 | 5.48 pass | 6.94 pass | 5.21 pass | 8.18 pass |
| fmin, band 15 at VCTRL 0.5 V (GHz) | at most 2.4 | 0.678 pass | 1.81 pass | 1.18 pass | 1.39 pass |
| 4.0 GHz band | | 0 | 4 | 1 | 4 |
| 4.0 GHz VCTRL (V) | 0.1 to 0.5 | 0.259 pass | 0.311 pass | 0.286 pass | 0.281 pass |
| ring gain at 4.0 GHz (GHz/V) | | -10.6 | -3.58 | -3.56 | -7.40 |
| VDDR at band 0, 0.1 V / band 15, 0.5 V / 4.0 GHz (V) | | 0.510 / 0.383 / 0.425 | 0.492 / 0.400 / 0.433 | 0.491 / 0.402 / 0.441 | 0.560 / 0.428 / 0.487 |

Ring with output buffers at the 4.0 GHz band and VCTRL:

| Figure | Bound | ss_m40c | ff_125c_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| duty cycle (%) | 47 to 53 | 50.56 pass | 50.65 pass | 50.59 pass | not run, miss |
| strobe spacing error, no mismatch (ps) | at most 5 | 0.89 pass | 0.59 pass | 0.29 pass | not run, miss |
| frequency of the buffer deck (GHz) | | 4.25 | 4.11 | 4.18 | |

The ring and buffer deck drives REF and SEL through smaller inverters than the tuning deck, and at the same band and VCTRL it runs 3 to 6 % above 4.0 GHz, most at ss_m40c where the ring gain is highest. Duty cycle and strobe spacing are taken at that frequency, as the blocks bench takes them. That deck then stopped at 3 ns while VDDR was still settling. It now starts from `uic` near VDDR's level and runs until VDDR has settled (`doc/failures.md`, Ring and buffer deck start), and in scratch runs of the crossings' points on the working tree of commit 9813ca0 it ran 2 to 3 % below 4.0 GHz at these VCTRLs, with duty cycles within 0.03 % of the figures above. The table is the recorded run of commit bbdd318 and was not made again.

Pump, filter switch and the model at N = 16:

| Figure | Bound | ss_m40c | ff_125c_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| ICP code from the committed table | | 3 | 1 | 2 | 1 |
| pump gain, injection on / off (µA) | | 756 / 16.4 | 603 / 12.7 | 659 / 14.2 | 477 / 10.0 |
| pump null, injection on / off (ps, REF leading) | | -3.38 / -6.27 | 0.24 / 23.7 | 0.21 / 14.8 | -0.41 / 0.47 |
| R1 bypass resistance (Ω) | | 38.8 | 26.4 | 40.5 | 19.8 |
| bandwidth, injection off (MHz) | 1 to 6 | 8.10 miss | 2.26 pass | 2.46 pass | 4.37 pass |
| phase margin, injection off (deg) | at least 55 | 40.6 miss | 55.7 pass | 57.0 pass | 54.3 miss |
| bandwidth, injection on (MHz) | 1 to 6 | 6.93 miss | 2.79 pass | 3.04 pass | 3.04 pass |
| phase margin, injection on (deg) | at least 55 | 88.9 pass | 88.7 pass | 89.0 pass | 88.7 pass |

Trim delay:

| Figure | Bound | ss_m40c | ff_125c_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| monotonic over 32 codes | yes | yes pass | yes pass | yes pass | yes pass |
| largest step (ps) | | 0.83 | 0.89 | 0.70 | 1.27 |
| range below / above code 16 (ps) | | 12.3 / 11.4 | 14.0 / 12.8 | 11.0 / 10.1 | 19.5 / 17.8 |
| headroom over the injection-on null (ps) | at least 0 | 8.9 pass | 12.6 pass | 9.9 pass | 18.2 pass |

Sampler:

| Figure | Bound | ss_m40c | ff_125c_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| null at OFS 0 (ps) | below 0 | -6.33 pass | -6.70 pass | -8.02 pass | -5.30 pass |
| null at OFS 8 (ps) | | -0.05 | -0.05 | -0.05 | -0.04 |
| null at OFS 15 (ps) | above 0 | 5.50 pass | 6.14 pass | 7.27 pass | 4.93 pass |
| monotonic, hold faults | yes, 0 | yes, 0 pass | yes, 0 pass | yes, 0 pass | yes, 0 pass |

Select logic and divider, worst of 4.2 and 2.4 GHz:

| Figure | Bound | ss_m40c | ff_125c_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| bench bands at 4.2 / 2.4 GHz | | 1 / 7 | 3 / 11 | 1 / 7 | 5 / 14 |
| window opens after the opposite CK edge (ps) | at least 25 | 43.1 pass | 37.0 pass | 47.0 pass | 30.3 pass |
| window closes before the opposite CK edge (ps) | at least 25 | 47.0 pass | 56.0 pass | 38.4 pass | 59.5 pass |
| window opens ahead of the replaced edge (ps) | | 96.6 | 99.2 | 90.0 | 117.6 |
| capture error (ps) | at most 2 | 0.11 pass | 0.13 pass | 0.10 pass | 89.1 miss |
| window verdict | 1 | 1 pass | 1 pass | 1 pass | 0 miss |
| window stays whole as INJ_EN falls | yes | yes pass | yes pass | yes pass | yes pass |

Reference buffer and biases:

| Figure | Bound | ss_m40c | ff_125c_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| REFB fall after REF rise / REFB rise after REF fall (ps) | | -0.23 / -0.18 | 0.11 / 0.30 | -0.35 / 0.24 | 0.20 / 0.20 |
| slowest 10 to 90 % edge of REF and REFB (ps) | | 21.2 | 17.2 | 27.1 | 12.2 |
| VBN settling to 0.2 mV after the supply ramp (ns) | at most 8 | 8.12 miss | 3.39 pass | 6.52 pass | 4.75 pass |
| VBP settling to 0.2 mV (ns) | at most 8 | 8.67 miss | 3.69 pass | 7.64 pass | 5.10 pass |

## Misses

**Loop gain at ss_m40c and ff_rc_high.** The committed ICP table picks the pump code from the band found, on the assumption that a low band means a slow ring with a low gain. Cold breaks that. At ss_m40c 4.0 GHz lands in band 0, as at ss_125c, so the table gives code 3, but the ring gain there is -10.6 GHz/V, two to three times that of the other crossings. We did not trace why the cold ring is so steep at VCTRL 0.26 V, and the header near its threshold at -40 °C is the likely cause. The injection-off loop then crosses at 8.1 MHz with 40.6° and the injection-on loop at 6.9 MHz. At ff_rc_high the +20 % bank capacitance moves 4.0 GHz into band 4, where the table gives code 1 rather than the code 0 that ff_m40c gets (CI run of commit 1322a63), and with a gain of -7.4 GHz/V the injection-off margin falls to 54.3°. We checked the mend with the same pump bench at lower codes in scratch runs (`pump.pfd_transfer` and `icp.loop_figures` at the lock VCTRL, gain and bypass of this run, build/crossings/scratch_icp, 270 CPU s). Code 3 at ss_m40c gave the same figures as `make crossings`.

| Crossing, code | Bandwidth off (MHz) | Margin off (deg) | Bandwidth on (MHz) | Margin on (deg) | Null on (ps) |
|---|---|---|---|---|---|
| ss_m40c, 3 (table) | 8.10 | 40.6 | 6.93 | 88.9 | -3.38 |
| ss_m40c, 1 | 4.68 | 53.1 | 3.28 | 89.5 | 1.36 |
| ss_m40c, 0 | 3.50 | 57.8 | 2.31 | 89.6 | 1.96 |
| ff_rc_high, 1 (table) | 4.37 | 54.3 | 3.04 | 88.7 | -0.41 |
| ff_rc_high, 0 | 3.22 | 58.7 | 2.11 | 89.1 | 0.05 |

Code 0 meets both rows at both crossings, but its injection-on loop sits at 2.1 to 2.3 MHz, under the 2.5 MHz that the calibration's waits assume. The mend we propose is to choose the code from a measured gain rather than from the band alone. The sequencer already counts ring cycles against REF during the band search, so two count windows at VCTRL a few tens of mV apart, with injection off, give the gain, and the table would then be indexed by band and a gain class. A table indexed by band alone can't tell ss_m40c band 0 from ss_125c band 0. This is a change to the logic and to `lemclk/icp.py`, and it was not made here.

**Ring and buffer deck at ff_rc_high.** The run stopped before its first step: gmin stepping, source stepping and the transient operating point all failed ("timestep too small, trouble with node vctrl"), so no duty cycle or strobe figure was produced. The deck (`sampbuf.RING_DECK`) starts from a DC operating point with the supply up, while the tuning deck ramps its supplies and the other benches use `uic` for the same reason at -40 °C. In a scratch run of the same deck with `uic` added to `.tran` (build/crossings/scratch_buffer/uic, 13.4 CPU s, 381 transistors, 1531 steps) the ring ran at 4.008 GHz with a duty cycle of 50.48 % and a strobe error of 0.18 ps, both inside their rows. A scratch run with `rshunt=1e12` alone failed the same way. So the block works at this crossing, and the mend was in the bench. The deck now starts from `uic` and runs until VDDR has settled, and a scratch run at this crossing settled in one run at 3.901 GHz with a duty cycle of 50.45 % and a strobe error of 0.07 ps (working tree of commit 9813ca0, schematic). The run that `make crossings` recorded still lists the case as a miss, and `make crossings` was not run again.

**SEL edge on S1P at ff_rc_high (mended after the run).** At 4.2 GHz the window opened 30.3 ps after the opposite CK edge, which meets the 25 ps spare, but stage 1's own delay there is 28.7 ps, so SEL rose while S1P was still falling through its mid level. S1P rose back about 13 mV at 0.25 V (0.244 to 0.257 V) and crossed the bench's level twice, at 660.9 and 662.9 ps. The bench took the first of those as the injected edge, hence the 89.1 ps capture error. The real injected edge rose at 749.9 ps, 0.1 ps from REF_R plus the stage delay, so injection itself worked, and the 2.4 GHz window passed. The divider's clock input trips near 0.25 V and WIN rises in the same picosecond, so in the loop the double crossing could clock the divider or arm the sampler on a false edge.

The rebound is not coupling alone. SEL and SELB hand S1P's pull-down from the ring path to the reference path, and SELB fell 2.5 to 5.4 ps ahead of SEL, so for a few ps neither path held S1P and it stalled and rose back 4 to 15 mV wherever the handoff met its fall. The opening is a fixed delay after CK while stage 1's delay is near T/8, so at every corner some frequency of the range puts that stall on the mid level, and a later SEL alone only moves that frequency. We reran the select bench on the circuits of commit 1c1fc70 (design runs, schematic, `build/sel/base` and `build/sel/modes_base`). There the ff_rc_high case passed with a capture error of -0.12 ps, but only because its stall started 2.3 mV above the level, and at ss_125c and 2.5 GHz the stall peaked 4.6 mV under it. Slowing the opening by about 10 ps alone (Nmn32 and Nmn61 at 2 fins, `build/sel/v1`) cleared every 4.2 GHz case and left the stall 28 mV above the level at tt_25c and 2.4 GHz, against 100 mV before.

select_logic now does both. The sa fall is slower (Nmn32 and Nmn61 at 2 fins, not 8), so the window opens 11 to 18 ps later, and SELB's pull-down has 14 fins, not 22, so SELB falls 0.3 to 1.7 ps ahead of SEL and S1P's pull-down never lets go. The close, FB and the replica path are as they were. The select bench now also gives the opening against S1P's mid-level fall (`open_after_s1p_fall_ps`) and S1P's largest rebound while SEL and SELB switch, with the level it starts from (`s1p_rebound_mv`, `s1p_rebound_from_mid_mv`). Design runs on the working tree of commit 1c1fc70 with the change (schematic, `build/sel/after` and `build/sel/modes_final`) gave the figures below. The 3.0 and 2.5 GHz rows come from `divsel.select_window` with bench bands of 7 and 10, 4 and 5, and 10 and 14 at the three corners. A rebound that starts below the level and stays under it, or starts far above it, is harmless.

| Corner, frequency | Opening after S1P's fall (ps), before / after | S1P rebound, before (mV, from mV off mid) | S1P rebound, after | Capture error (ps), before / after |
|---|---|---|---|---|
| ff_rc_high, 4.2 GHz | -3.9 / 10.3 | 12.8 from +2 | 0 | -0.12 / -0.29 |
| ff_rc_high, 2.4 GHz | -27.5 / -17.4 | 15.1 from +163 | 2.9 from +118 | -0.41 / -0.70 |
| tt_25c, 4.2 GHz | 9.3 / 23.2 | 3.8 from -150 | 7.7 from -226 | -0.01 / -0.18 |
| tt_25c, 3.0 GHz | -6.3 / 10.9 | 13.4 from +20 | 0 | -0.11 / -0.25 |
| tt_25c, 2.5 GHz | -15.2 / 0.0 | 15.0 from +85 | 0 | -0.23 / -0.39 |
| tt_25c, 2.4 GHz | -18.0 / -3.7 | 15.2 from +100 | 0 | -0.32 / -0.50 |
| ss_125c, 4.2 GHz | 19.6 / 37.5 | 13.7 from -221 | 16.4 from -251 | -0.11 / -0.31 |
| ss_125c, 3.0 GHz | 6.7 / 23.4 | 5.8 from -56 | 0 | -0.57 / -0.66 |
| ss_125c, 2.5 GHz | 3.1 / 18.7 | 9.0 from -14 | 0 | -0.31 / -0.39 |
| ss_125c, 2.4 GHz | -8.4 / 13.8 | 11.4 from +22 | 0 | -0.69 / -0.77 |
| ff_m40c, 4.2 GHz | 5.0 / 16.2 | 3.8 from -104 | 5.3 from -211 | 0.08 / -0.05 |
| ff_m40c, 3.0 GHz | -7.5 / 6.8 | 12.1 from +48 | 0 | 0.11 / -0.05 |
| ff_m40c, 2.5 GHz | -15.0 / -2.0 | 13.9 from +109 | 0 | 0.13 / -0.04 |
| ff_m40c, 2.4 GHz | -16.7 / -4.5 | 13.0 from +119 | 0 | 0.13 / -0.04 |

At 2.4 GHz SEL still opens ahead of S1P's fall at three of the four points, since the opening cannot wait for a 60 ps stage delay and still meet REF_R at 4.2 GHz, but S1P now falls through its level without a rebound. The window's own figures, worst of 4.2 and 2.4 GHz, before and after:

| Figure | ff_rc_high | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|---|
| opens after the opposite CK edge (ps) | 30.4 / 42.0 | 37.7 / 51.5 | 48.3 / 66.1 | 29.6 / 41.0 |
| closes before the opposite CK edge (ps) | 60.7 / 61.2 | 52.4 / 53.0 | 37.1 / 38.1 | 64.1 / 64.6 |
| opens ahead of the replaced edge (ps) | 117.9 / 108.5 | 105.5 / 94.1 | 92.9 / 78.8 | 111.9 / 102.3 |
| capture error (ps) | -0.41 / -0.70 | -0.32 / -0.50 | -0.69 / -0.77 | 0.13 / -0.05 |
| SELB rise less SEL fall at the close, 4.2 / 2.4 GHz (ps) | -11.7 / -12.0, then -11.7 / -12.1 | -14.3 / -14.5, then -14.4 / -14.6 | -19.2 / -19.3, then -19.3 / -19.4 | -11.6 / -11.7, then -11.6 / -11.8 |
| window verdict, INJ_EN fall keeps the window whole | 1, yes / 1, yes | 1, yes / 1, yes | 1, yes / 1, yes | 1, yes / 1, yes |

The SEL and SELB crossing at the close moved by at most 0.1 ps, because the narrower SELB pull-down fights SELB's rise a little less, and it still sits at 0.60 to 0.67 V. FB against the replica REF path (`divsel.r2_offsets`, `build/sel/base` and `build/sel/final`) stayed within 0.02 ps at codes 0, 16 and 31 at every corner (-15.04, -1.35 and +11.32 ps at tt_25c), and the trim curve, whose bench holds no select_logic, is unchanged. The select bench is 474 transistors, 1246 steps at 4.2 GHz and 2056 at 2.4 GHz, and 8 to 14 CPU s a run. To run the select block of this crossing alone, without the ring runs that set its bench bands, we take the band 0 end of the recorded run (8.18 GHz):

```
python3 -c "from lemclk import crossings, divsel, spice
corner = crossings.crossing('ff_rc_high')
divsel.SELECT_BANDS[corner.name] = {f: crossings.select_band(8.18e9, f) for f in (4.2e9, 2.4e9)}
print(divsel.select_bench(spice.Setup.for_corner(corner, 'build/sel/x/setup'), 'build/sel/x/select')[0])"
```

Since then select_logic closes SEL and SELB together and later (`circuits/select_logic.sp`). At ff_rc_high the same command gave a close skew of -1.3 / -1.7 ps at 4.2 / 2.4 GHz with both windows passing, on the cell with matched SEL and SELB but before the later close (commit 7b426d0, schematic). The later close itself was run at the three locked corners only. `make crossings` was not run again, so the table above under Results still holds the recorded run.

**Pump bias start at ss_m40c.** VBN and VBP took 8.12 and 8.67 ns to settle at code 3, against 8 ns. Code 3's bias is already known to be slow at ss_125c (9.5 and 12.3 ns, listed in `signoff/pending` as pump_bias_start). In scratch runs of the same bench at ss_m40c (build/crossings/scratch_pump_start, 5.7 CPU s) codes 0 and 1 settled in 5.5 to 5.9 ns, so the gain-based code above would also clear this case. The mend already proposed for code 3 (about five more bias units) would clear it at code 3.

## CPU

The four crossings took 1221 CPU s (20.4 CPU minutes) in 260 ngspice runs and about 11 minutes of wall time. The make target prints every run's transistors, time steps and CPU.

| Block | Transistors | Runs a crossing | Time steps a crossing | CPU s, ss_m40c / ff_125c_lv / ss_rc_low / ff_rc_high |
|---|---|---|---|---|
| ring ends | 381 | 2 | 2758 to 3659 | 16.4 / 15.0 / 19.6 / 35.3 |
| ring at 4.0 GHz | 381 | 12 to 15 | 18288 to 22860 | 144.4 / 120.6 / 131.3 / 128.6 |
| ring and out_buf | 381 | 1 | 1521 | 12.7 / 9.6 / 9.7 / 6.6 (failed) |
| pfd, charge_pump and loop_filter | 225 | 5 | about 33500 | 86.8 / 78.5 / 69.2 / 77.0 |
| trim_delay | 15 | 32 | 58368 | 15.2 / 15.0 / 11.6 / 14.4 |
| bb_sampler | 85 | 8 | about 12640 | 22.0 / 16.3 / 19.0 / 18.7 |
| select_logic and divider | 422 | 2 | 3302 | 21.7 / 22.2 / 25.4 / 33.0 |
| refbuf | 14 | 1 | 8420 | 1.8 / 1.8 / 2.1 / 2.1 |
| pump bias start | 67 | 1 | about 4140 | 3.7 / 4.4 / 4.3 / 5.2 |
| total | | 63 to 67 | | 324.7 / 283.4 / 292.2 / 320.9 |

## Not run

- Band overlap was not measured, because only the range ends and the 4.0 GHz band were run, not the 16-band sweep.
- Loop bandwidth and margin were computed for N = 16 only, since the ring gain was measured at 4.0 GHz alone. Lock and relock times (lemclk_ctrl around the model), jitter and the mismatch runs were not run.
- The divider's own bench (`divsel.divider_check`: sequences, illegal states, fastest clock), the sampler's hold run and the pump's static up and down currents were not run. The divider was exercised only inside the select bench.
- No closed loop, settling run or transistor runs A and B were made at any crossing.
- The ring and buffer figures at ff_rc_high exist only from the scratch run with `uic`, and the lower ICP codes and the bias start at codes 0 and 1 only from scratch runs. None of these is part of `make crossings`.
- The mends above are proposals, except the select logic's, which was made after the run. No other circuit, bench or table was changed.
