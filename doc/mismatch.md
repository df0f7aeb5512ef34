# Mismatch bench

The mismatch bench (`python3 -m lemclk.mismatch`, signoff bench `mismatch`) runs the ring, the output buffers and the bang-bang sampler at 4.0 GHz with a threshold offset on every transistor, over the fixed seeds 1 to 30 at tt_25c. It gives the strobe spacing row its figure over mismatch, and it checks R21 of the design review: what is left of the S1P to S1R offset at the sampler once OFS has been set with injection off.

## Method

Each seed draws `delvtrand` at the corner's `vt_sigma` (15 mV) for every device of the ring level and of the five out_buf instances (CLK, DQS, the two dummies and the replica's), and then for every device of bb_sampler. One generator per seed serves all of them, so the ring and the sampler of a seed belong to one sample. The ring level is rewritten so that each instance has its own renamed copy (for example `ring_mc_xstage2` for stage 2), down to the header, both ring_inject, all nine ring_stage (stages 2 to 4, the shaper, the replica's loads and the balance stages) and all fourteen cap_bank. The REF and SEL driver inverters of the testbench carry no mismatch.

The ring runs in band 2, which is the band that the loop bench's search picks for 4.0 GHz at tt_25c. A secant on VCTRL without mismatch finds the 4.0 GHz point and its gain (0.3089 V, -5.23 GHz/V). A mismatched ring runs off frequency, by 9 % on seed 5 in our first trials, mostly through the header's two devices. The loop would pull it back, so each seed gets a 1 ns probe at the nominal VCTRL, and a 2 ns run at the VCTRL that the nominal gain gives for 4.0 GHz. That run must land within 1 % of 4.0 GHz, or it is repeated.

VDDR is started near its running level with `.ic`. From VDD it settles over tens of nanoseconds, and a 6 ns run from VDD still ran 3 % fast at its end against a run started near that level. The figures are taken over the last three CLK cycles of the 2 ns run:

| Figure | Definition |
|---|---|
| strobe error | mean of DQS rise after CLK rise, less T/4 (signed, untrimmed) |
| duty cycle | CLK high time over the period |
| ring offset | S1P rise less S1R rise, both at half of VDDR, with injection off |

With injection off, S1P and S1R are the same ring edge through stage 1 and its replica. The offset that the sampler sees is the ring offset less the sampler's own null (the CK lag at which Q flips), both for the same seed. A sampler run first places all sixteen OFS codes at the ring offset. Q is high for the codes whose null lies below it, so one run splits the codes. Grids of windows, 0.25 ps apart, then find the nulls of the two codes around the offset and of code 8. A null is the midpoint of the last Q low and first Q high, so it is known to 0.13 ps. The offset before OFS is taken at code 8. After OFS, it is taken at the code whose null is nearest the offset (the code that calibration settles on), and one TRIM step (0.9 ps) is added to it. Note that the sampler runs use a 4 ps step limit, where the blocks bench uses 2 ps. Both limits gave the same decisions on a 13-window check at 0.1 ps spacing, on the sampler without mismatch.

A run that fails, a seed without edges, a missing waveform column, or a null that the grids can't bracket in five runs stops the bench with a non-zero exit. At ss_125c and ff_m40c the bench runs nothing and prints one comment line.

## Results

These are schematic figures from `signoff sim signoff/lemclk.toml mismatch --corner tt_25c`, run on commit bbdd318 with this bench not yet committed; the CI run of commit ed780dd gave the same figures. The "no mismatch" column is the same bench with every draw set to zero.

| Figure | Worst of 30 | Mean | Sigma | No mismatch | Limit | Status |
|---|---|---|---|---|---|---|
| Strobe error (ps) | 8.81 (seed 28) | -0.51 | 2.73 | +0.14 | at most 5 | not met |
| Duty cycle (%) | 45.70 to 54.41 | 50.17 | 1.87 | 50.49 | | |
| Ring offset S1P - S1R (ps) | +4.38 (seed 16) | -0.01 | 1.94 | +0.06 | | |
| Offset at the sampler, OFS at code 8 (ps) | 4.58 (seed 25) | -0.68 | 2.39 | +0.12 | | |
| Offset after OFS, plus one trim step (ps) | 1.63 (seed 6) | 1.17 | | 1.02 | at most 1.5 (R21) | not met |
| Seeds inside the OFS range | 30 of 30 | | | | | |

The strobe spacing row is not met. Two seeds are outside 5 ps: seed 28 at -8.81 ps and seed 5 at +5.40 ps. A one-off run outside the bench, which probed S2 and S4 on these two seeds, puts most of it in the buffers. On seed 28 the DQS buffer is 6.56 ps faster than the CLK buffer (33.5 against 40.1 ps), and the ring's stages 3 and 4 add -2.25 ps. On seed 5 the buffers give +3.02 ps and the ring +2.40 ps. So the out_buf comparators, with their three-fin input pairs and mirrors, are where the spread comes from. The duty cycle leaves 47 to 53 % on three seeds (53.57, 54.41 and 45.70 %). That range is a row of the buffer bench without mismatch, so it is not judged here, but it is the same weakness.

R21 is not met on one seed. Without OFS the offset is 2.39 ps sigma with a worst seed of 4.58 ps, which agrees with the review's 2.2 ps and 5 ps. OFS covers every seed and leaves at most 0.58 ps on the other 29 (seed 9), so those stay at or under 1.48 ps with the trim step. Seed 6 is the exception. Its offset of +0.92 ps falls between code 7 (-0.12 ps) and code 8 (+1.65 ps). That mismatched step of 1.77 ps is twice the mean step, at the MSB carry of the 4-bit OFS, so calibration leaves 0.73 ps and the sum is 1.63 ps. Seed 9, at 1.48 ps, also sits in a wide step (1.24 ps from code 5 to 6). The OFS step (about 0.8 ps on average) is the largest part of the budget, so a finer or segmented OFS at the carry would fix it. We have not tried that.

The ring offset still drifts after 2 ns. In a 6 ns run without mismatch it went from +0.02 ps at 1.5 ns to -0.08 ps at 6 ns, and the bench's run gave +0.06 ps. The figures above can therefore be about 0.15 ps off their settled value.

## CPU

The whole bench took 735 CPU s with two workers (`LEMCLK_JOBS`, default 2). That is more than the 10 minutes planned. It used 67 ring runs (381 transistors, 521 or 1021 time steps, 474 CPU s) and 64 sampler runs (85 transistors, 259 CPU s). Each run's transistors, steps and CPU are printed in the bench log. About a third of the ring CPU is the 1 ns probes that put each seed on 4.0 GHz.

## Limitations

- Only tt_25c is run, as the specification asks. The bench prints nothing at the other corners, and `signoff sim ... --corner ss_125c` then reports that the command never read `$SIGNOFF_NETLIST` and leaves both rows not measured there.
- The sampler is driven by the testbench's edges at the seed's VDDR, not by the mismatched ring itself. The sampler's input load on S1P and S1R in the ring run is the estimate that the ring deck already carries.
- The trim step is the logic's nominal 0.9 ps. The trim delay line is not mismatched.
