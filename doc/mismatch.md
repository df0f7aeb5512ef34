# Mismatch bench

The mismatch bench (`python3 -m lemclk.mismatch`, signoff bench `mismatch`) runs the ring, the output buffers and the bang-bang sampler at 4.0 GHz with a threshold offset on every transistor, over the fixed seeds 1 to 30 at tt_25c. It gives the strobe spacing row its figure over mismatch, and it checks R21 of the design review: what is left of the S1P to S1R offset at the sampler once OFS has been set with injection off.

## Method

Each seed draws `delvtrand` at the corner's `vt_sigma` (15 mV) for every device of the ring level (the replica's dummy buffer with it), of the CLK and DQS out_buf and of the two dummy buffers on S1 and S3, and then for every device of bb_sampler. One generator per seed serves all of them, so the ring and the sampler of a seed belong to one sample. The ring level is rewritten so that each instance has its own renamed copy (for example `ring_mc_xstage2` for stage 2), down to the header, both ring_inject, the three ring_stage, the six ring_load (the shaper, the replica's loads and the balance stages) and all fourteen cap_bank. The REF and SEL driver inverters of the testbench carry no mismatch.

The devices that set the edges in ring_stage, on ring_inject's ring path and in out_buf are drawn as fingers, and each finger is its own device with its own draw. A group of k fingers therefore moves its edge by about 1/√k of what one device of the same fins would. The dummies and load stages (ring_load, out_buf_load) draw each group as one device. `--merged` draws every group of fingers as one device of their summed fins, which is the figure that the circuit has if the fingers were not separate devices, and the datasheet gives it beside the row. `--draws ring` keeps only the ring level's draws and `--draws buffers` only the four output buffers' (the others are drawn and written as zero, so a seed keeps its other draws), and these two runs skip the sampler. `make mismatch-shares` runs the three of them and the merged whole run, and writes their logs in build/mismatch.

The ring runs in band 2, which is the band that the loop bench's search picks for 4.0 GHz at tt_25c. A secant on VCTRL without mismatch finds the 4.0 GHz point, and two runs 20 mV apart about it give the gain (0.2862 V, -5.7 GHz/V). The secant's own last two points can lie a few millivolts apart, where VDDR's start moves the frequency about as much as the step, so they do not serve for the gain. A mismatched ring runs off frequency, by 9 % on seed 5 in our first trials, mostly through the header's two devices. The loop would pull it back, so each seed gets a 1 ns probe at the nominal VCTRL, and a 2 ns run at the VCTRL that the nominal gain gives for 4.0 GHz. That run must land within 1 % of 4.0 GHz, or it is repeated.

VDDR is started near its running level with `.ic`. From VDD it settles over tens of nanoseconds, and a 6 ns run from VDD still ran 3 % fast at its end against a run started near that level. The figures are taken over the last three CLK cycles of the 2 ns run:

| Figure | Definition |
|---|---|
| strobe error | mean of DQS rise after CLK rise, less T/4 (signed, untrimmed) |
| duty cycle | CLK high time over the period |
| ring offset | S1P rise less S1R rise, both at half of VDDR, with injection off |

With injection off, S1P and S1R are the same ring edge through stage 1 and its replica. The offset that the sampler sees is the ring offset less the sampler's own null (the CK lag at which Q flips), both for the same seed. A sampler run first places all sixteen OFS codes at the ring offset. Q is high for the codes whose null lies below it, so one run splits the codes. Grids of windows, 0.25 ps apart, then find the nulls of the two codes around the offset and of code 8. A null is the midpoint of the last Q low and first Q high, so it is known to 0.13 ps. The offset before OFS is taken at code 8. After OFS, it is taken at the code whose null is nearest the offset (the code that calibration settles on), and one TRIM step (0.9 ps) is added to it. Note that the sampler runs use a 4 ps step limit, where the blocks bench uses 2 ps. Both limits gave the same decisions on a 13-window check at 0.1 ps spacing, on the sampler without mismatch. With mismatch they do not always agree: a replay of one seed's windows at 1 ps moved its nulls by up to 0.4 ps, and mended a run of decisions that was not monotonic in lag at 4 ps.

A run that fails, a seed without edges, a missing waveform column, or a null that the grids can't bracket in five runs stops the bench with a non-zero exit. At ss_125c and ff_m40c the bench runs nothing and prints one comment line.

## Results

These are schematic figures from `python3 -m lemclk.mismatch --corner tt_25c` on the circuits of commit 52cb350 (a design run with two workers), and the CI run of that commit gave the same figures. The "no mismatch" column is the same bench with every draw set to zero.

| Figure | Worst of 30 | Mean | Sigma | No mismatch | Limit | Status |
|---|---|---|---|---|---|---|
| Strobe error (ps) | 3.47 (seed 21) | +1.24 | 1.16 | +1.43 | at most 5 | met |
| Duty cycle (%) | 49.07 to 50.84 | | 0.45 | 50.06 | | |
| Ring offset S1P - S1R (ps) | | +0.33 | 1.25 | +0.12 | | |
| Offset at the sampler, OFS at code 8 (ps) | 5.85 (seed 29) | +0.58 | 2.22 | +0.13 | | |
| Offset after OFS, plus one trim step (ps) | 1.54 (seed 3) | | | | at most 1.5 (R21) | not met |
| Seeds inside the OFS range | 30 of 30 | | | | | |

The strobe spacing row is met with 1.5 ps to spare. About 1.4 ps of the mean is the buffers' own error without mismatch: the self-biased inverters follow each rail's slope a little, and S4's edges are faster than S2's. The shares come from the runs that keep one part's draws.

| Run (`make mismatch-shares`) | Strobe, worst seed (ps) | Sigma (ps) | Budget sigma (ps) | Duty (%) |
|---|---|---|---|---|
| ring draws only | 2.68 | 0.80 | 1.2 | 49.52 to 50.55 |
| buffer draws only (CLK, DQS, two dummies) | 3.34 | 0.79 | 1.0 | 49.25 to 50.69 |
| ring draws only, fingers merged | 5.16 | 1.48 | | 49.15 to 51.30 |
| every draw, fingers merged | 5.81 (seed 3) | 2.06 | | 48.24 to 52.70 |

Both shares are within their budget lines, and their root sum of squares (1.13 ps) is what the whole run gives (1.16 ps). Drawn without fingers, the circuit would miss the row by 0.8 ps on its worst seed, and with its buffers' draws alone it would give 1.16 ps sigma against 1.0 (a run of the buffer design outside this table, `doc/failures.md`). The ring without fingers and with the committed buffer of commit 9813ca0 gave 1.99 ps sigma and 5.28 ps, so the AC-coupled buffer itself takes part of the ring's share (1.48 ps with the fingers merged), because it follows each rail's mean rather than the crossing alone.

R21 is not met on one seed. The ring's own offset between S1P and S1R fell from 1.94 to 1.25 ps sigma with ring_inject's fingers, but the sampler's offset adds about 1.8 ps sigma, so the offset at code 8 is still 2.22 ps sigma with 5.85 ps on the worst seed. OFS, whose carries now step evenly without mismatch (0.94, 0.85 and 0.94 ps against a mean of 0.90 ps), covers every seed and leaves at most 0.64 ps, and one trim step makes 1.54 ps on seed 3. The largest step over the seeds is 1.34 ps, so a residual of half a step plus the trim step can still reach 1.5 ps. Nulls found with the 4 ps step limit can be up to about 0.4 ps off the 1 ps limit's (a replay of one seed's windows), and the same run at 1 ps gave 1.52 ps, so the step limit is not the cause. The reach from code 8 at tt_25c is +6.4 and -7.2 ps at the edges bench's VDDR of 0.5 V, 0.6 ps beyond the worst seed on the positive side, less than the 1 ps spare that R30 asks.

The ring offset still drifts after 2 ns. In a 6 ns run without mismatch it went from +0.02 ps at 1.5 ns to -0.08 ps at 6 ns (committed ring of commit bbdd318), so the figures above can be about 0.15 ps off their settled value.

## CPU

The design run above took 651 CPU s with two workers (`LEMCLK_JOBS`; its default is now the number of ngspice slots, the core count unless `LEMCLK_NGSPICE_SLOTS` sets it). It used 70 ring runs (438 transistors, 521 or 1021 time steps, 392 CPU s) and 66 sampler runs (85 transistors, 217 CPU s), and the operating point's eight runs. Each run's transistors, steps and CPU are printed in the bench log. The share runs skip the sampler and take about 400 CPU s each.

## Limitations

- Only tt_25c is run, as the specification asks. The bench prints nothing at the other corners, and `signoff sim ... --corner ss_125c` then reports that the command never read `$SIGNOFF_NETLIST` and leaves both rows not measured there.
- The sampler is driven by the testbench's edges at the seed's VDDR, not by the mismatched ring itself. The sampler's input load on S1P and S1R in the ring run is the estimate that the ring deck already carries.
- The sampler compares S1P and S1R themselves. Once it compares the buffered crossings, the buffers' mismatch adds to its offset, which this bench does not hold yet.
- The trim step is the logic's nominal 0.9 ps. The trim delay line is not mismatched.

## The sampler on the buffered crossings

The sampler now compares the crossings of S1P/S1N and S1R/S1RN through an out_buf on each pair, so the ring level carries the replica's sampler buffer (a fingered out_buf) and the core's four buffers are CLK, DQS, the S1 sampler buffer and the stage 3 dummy. The offset at the sampler is the buffered offset (S1_BUF rise less S1R_BUF rise at half VDD, injection off) less the sampler's own null for the same seed. The sampler bench drives an out_buf on each VDDR pair and EN through win_pair and out_buf_load, and the two periods ahead of each window carry its lag, as the ring's edges do with injection off, because out_buf remembers the edge before. A first run puts all sixteen OFS codes at the offset, and grids of windows 0.25 ps apart find the nulls of the two codes around it, of code 8 and of codes 0 and 15. The spare is how far the offset lies inside the nulls of codes 0 and 15.

In `python3 -m lemclk.mismatch --corner tt_25c` on commit fce38d5 (schematic, 30 seeds, two workers, 1545 CPU s) the figures were these.

| Figure | Worst of 30 | Mean | Sigma | No mismatch | Limit |
|---|---|---|---|---|---|
| Strobe error (ps) | 3.25 (seed 14) | +1.34 | 1.03 | +1.47 | at most 5 |
| Duty cycle (%) | 48.93 to 50.99 | | 0.48 | 50.06 | |
| Ring offset S1P - S1R (ps) | | +0.33 | 1.26 | +0.13 | |
| Buffered offset S1_BUF - S1R_BUF (ps) | | -0.22 | 0.89 | -0.20 | |
| Offset at the sampler, OFS at code 8 (ps) | 3.95 (seed 5) | -0.59 | 1.60 | -0.13 | |
| After OFS plus one trim step (ps) | 1.33 (seed 12) | | | | at most 1.5 |
| Least spare inside codes 0 and 15 (ps) | 2.39 (seed 5) | | | | at least 1 |

The buffered crossings differ by less than S1P alone does, because out_buf follows both rails. The bench's CPU more than doubled (651 s before), since the sampler runs now carry two out_buf, win_pair and out_buf_load (185 transistors, 85 before), take a 2 ps step in place of 4 ps (a 4 ps limit stopped with "timestep too small"), and search codes 0 and 15. The bench's ring-node drivers make the buffers switch 6 to 9 ps after CK, where in the ring S1_BUF follows S1P by 4 to 5 ps, so the bench's window margins are about 4 ps short on the open side and 2 ps generous on the lead side. The figures of the CI run are in the datasheet and the README.

## Five OFS bits

OFS now has five bits about code 16, so the first sampler run puts all 32 codes at the offset, and the grids find the nulls of the two codes around it, of code 16 and of codes 0 and 31. The spare is how far the offset lies inside the nulls of codes 0 and 31. The ring and buffer copies are drawn ahead of the sampler, so their draws are those of the runs above, but the sampler's new devices move every draw of the sampler after them, and each seed's sampler offset is new.

In `signoff sim signoff/lemclk.toml mismatch --corner tt_25c` on commit 904a37d (schematic, 30 seeds, two workers, 4431 CPU s) the figures were these.

| Figure | Worst of 30 | Mean | Sigma | No mismatch | Limit |
|---|---|---|---|---|---|
| Strobe error (ps) | 4.13 (seed 27) | +1.56 | 1.11 | +1.44 | at most 5 |
| Duty cycle (%) | 49.10 to 51.16 | | 0.48 | | |
| Ring offset S1P - S1R (ps) | | +0.01 | 1.31 | | |
| Buffered offset S1_BUF - S1R_BUF (ps) | | -0.18 | 0.97 | | |
| Offset at the sampler, OFS at code 16 (ps) | 8.57 (seed 23) | -0.95 | 2.69 | -0.11 | |
| After OFS plus one trim step (ps) | 1.29 (seed 5) | | | | at most 1.5 |
| Least spare inside codes 0 and 31 (ps) | 4.07 (seed 23) | | | | at least 1 |
| Least reach from code 16, down and up (ps) | -12.37 and +12.19 | | | | |

The sampler runs (245 transistors, 89 runs, 1.22 million steps at the 1 ps step) took 3819 CPU s of the total. Their first run now holds 32 windows, and the sampler bench has 60 more devices than with four bits (185).

The first run of the five bits, on commit 4243c7d, drew each bit's load as one device. It covered every seed with 4.85 ps to spare, but left 1.53 ps after OFS and one trim step on seed 11, over R21's 1.5 ps. There the 15 to 16 carry stepped 1.26 ps, and over the seeds that carry spread from 0.59 to 1.26 ps. A 15 mV draw on the 48-fin load of bit 4 alone moves that carry by 0.18 ps, and one on bit 3's 24-fin load moves the 7 to 8 carry by 0.09 ps (nominal sampler, 0.5 ps step). Every load is now built from 3-fin unit fingers, each with its own draw, and the steps over the seeds lie between 0.54 and 1.10 ps (pairs of codes about each seed's offset, nulls to a quarter ps). The same fingers also brought the offset's sigma at code 16 down from 3.71 to 2.69 ps, since at code 16 fifteen units are active on each side.
