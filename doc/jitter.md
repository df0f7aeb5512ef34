# Random jitter model

lemclk's random jitter is an estimate from a phase-domain model, not from a transient. A noiseless transient shows only deterministic timing, so its edge spread is never quoted as random jitter. The model takes the ring's impulse sensitivity function (ISF) from the kicked runs of `lemclk/isf.py` and each device's noise from `.noise` at bias points taken from a free-running transient (`lemclk/noise.py`). It then builds the output's edge-time sequence at 4.0 GHz (N = 16) and integrates its phase noise from 10 kHz to 125 MHz (`lemclk/jitter.py`). Every figure below is a model estimate from schematic sensitivities and device noise.

## Device noise

The ASAP7 model cards carry no noise section, so BSIM-CMG's default noise parameters apply to every figure here. As ngspice reports them for the kit's cards (`showmod`), they are TNOIMOD = 0, NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7, EF = 1, EM = 4.1e7, NTNOI = 1 and LINTNOI = 0, the same for NMOS and PMOS. Silicon noise can differ from these by a large factor, most of all in flicker.

ngspice gives per-device noise for the OSDI devices (vectors such as `onoise_n.xs2.nmp1` and `onoise_n.xs2.nmp1_1overf`), so a single `.noise` run gives every device's share. The decks set `.options sparse` because KLU gives wrong `.noise` results with this kit.

We hold a set of nodes at their voltages at one instant with DC sources, leave the inner nodes of the stacks free, and read each device's short-circuit noise current into a held node through a 1 Ω CCVS on that source's current. Each device gives a white density (its total less its flicker term at 1 MHz, in A²/Hz, one-sided) and a flicker coefficient K (its flicker density at 1 MHz times 1 MHz, so that S = K/f). The same deck gives the DC current into each held node, which is the current that charges the node at that instant. All bias points, and one noise output per held node, run inside one ngspice control block.

| Deck | Held nodes | Bias points | `.noise` runs |
|---|---|---|---|
| ring_noise | S1P to S4N and VDDR | 32, one period from the ISF's kick-free run | 256 |
| edge_noise | refbuf (X, XT, XB, REF, REFB), shaper outputs (REF_R, REFB_R) and their supply, the clock out_buf (xa, xb, ya, yb, CLK) and its inputs | 40, across REF's rise at 2.5 ns in `benches/noise_waves.sp` | 480 |
| tracking_noise | VCTRL and VDDR | 3 (VCTRL and ±2 mV) | 6 |
| tracking_noise_off | VCTRL | 1 | 1 |

## Ring

With dφ/dt = Σ Γn(ω0t) in(t) / qmax,n (Hajimiri, "Trade-Offs in Oscillator Phase Noise", section 19.3), each device's noise current enters through the ISF of the node it drives. The devices are independent, so their contributions add as powers:

- white: S(dφ/dt) = Σ over devices of mean over the cycle of (Γ/qmax)² Sw(t), which for a constant density reduces to eq. 19.11;
- flicker: Σ over devices of (mean over the cycle of Γ/qmax √K(t))², the dc term of the effective ISF Γ·α of section 19.3.2, so that the 1/f³ corner follows eq. 19.12.

Then S_φ(f) = (white + flicker/f)/(2πf)², and the ring's timing spreads as κ√τ with κ² = white/(2ω0²) (section 19.2.2). Note that taking a summed density per node before weighting would overstate the flicker, because the devices of one node conduct at different parts of the cycle.

## Edge-time sequence

An injected edge restarts the ring's timing error, so every output edge k = 0 to 15 after an injection carries the injected edge's error plus the sum of the ring's period errors since it. The sources enter in four ways:

| Channel | Sources | How it reaches the output |
|---|---|---|
| period error of each ring cycle | ring thermal and flicker, header noise, R1 bypass | summed from the injected edge, restarted at the next |
| drift held by the loop | charge pump, header_bias | a step of VCTRL each reference cycle, as a ramp over the N edges |
| injected edge | reference, refbuf, REF shaper | added to all N edges of its reference period |
| every output edge | output buffer | added to each edge |

The tracking loop is the injection-on form of `lemclk/model.py` with R1 shorted: each reference cycle it removes the fraction g (`model.injection_gain`) of the FB edge's error, which includes the drift, the ring's walk and the difference of two reference edges. VCTRL noise becomes a period error through Kv/f0². The header's channel noise into VDDR is referred to VCTRL by the tuning leg's gm, because a VCTRL step drives the same node through that gm. The pole of the VDDR node is left out. The pump's noise counts only while both legs conduct at each reference edge (the shorter of the UP and DN pulses in the pump transfer runs), and header_bias is off in lock (TRACK_EN high), leaving only its off transmission gate.

The reference is taken at -140 dBc/Hz at 10 kHz, falling 20 dB a decade onto the -155 dBc/Hz floor (reached at 56 kHz). That integrates to 0.179 ps over the band, and the output sees it in time units as it is (20·log10 16 = 24 dB higher in dBc) apart from the hold over each reference period.

The refbuf, the REF shaper and the output buffer are edge paths. For each node of a path, the noise charge that reaches it between the start of its edge (10 % of its swing) and its crossing (50 %) moves the crossing by q/I, with I the node current at the crossing. This is the node's voltage noise built up before the crossing divided by its slope. The nodes of a differential pair count as the mean of their two crossings. The refbuf and shaper errors enter once a reference period, the buffer's at every output edge. Each path's flicker becomes a 1/f timing noise of its edges.

Each source runs through the same edge model on its own with a fixed seed, over 2²³ output edges (2.1 ms), and its output PSD comes from Welch with 2²¹-point Hann segments (1.9 kHz bins). The jitter is the root of the PSD integrated from 10 kHz to 125 MHz, and a source's share is its part of the total variance.

With injection off the ring runs in a charge-pump PLL, and `jitter.injection_off` gives that mode's jitter in closed form from the sampled injection-off loop gain of `lemclk/model.py`. The ring and the VCTRL sources leave through 1/(1 + L), the reference, the edge paths into the PFD and the pump through L/(1 + L). This mode is not the row's operating point and is quoted for comparison only.

## Running it

`PYTHONPATH=. python3 -m lemclk.jitter --corner tt_25c --plot doc/phase_noise.png` finds the 4.0 GHz band and VCTRL (`operating.ring_at`), measures the pump with injection on and off and the R1 bypass, runs `isf.measure`, the noise decks and the model, and prints the figures. The blocks bench calls `jitter.corner` with its own ISF record, band, VCTRL, the injection-on LoopParams and the ICP code, and `jitter.pump_on_time` with its pump transfer, then prints `jitter.lines`. `jitter.corner` without an ISF record uses a projection stand-in (`noise.isf_standin`) and says so; no bench does that.

## Results

The blocks bench prints the estimate at every corner. The table is from the CI run of commit 690cdd4 (`.ci/run`, blocks bench), in ps rms from 10 kHz to 125 MHz at 4.0 GHz with injection on, and each figure is a model estimate from schematic sensitivities and device noise. The ring ran at band 2, 0 and 6 at tt_25c, ss_125c and ff_m40c. The REF shaper has two stages in these circuits, so the refbuf and shaper nodes are read over a window that reaches 0.1 ns later than the output buffer's, because REF_R crosses as late as 2.64 ns at ss_125c.

| Source | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| ring thermal (reset at each injection) | 0.242 | 0.329 | 0.179 |
| ring flicker | 0.017 | 0.019 | 0.014 |
| header | 0.050 | 0.052 | 0.042 |
| R1 bypass | 0.021 | 0.018 | 0.019 |
| charge pump | 0.060 | 0.048 | 0.067 |
| header_bias | 0.000 | 0.001 | 0.000 |
| reference | 0.163 | 0.162 | 0.166 |
| refbuf | 0.140 | 0.223 | 0.119 |
| REF shaper (two stages) | 0.045 | 0.067 | 0.031 |
| output buffer | 0.081 | 0.102 | 0.070 |
| total, `blocks.jitter_ps` (limit 3.5, stretch 2.5) | 0.346 | 0.453 | 0.294 |
| ring κ√T per period (fs) | 116.8 | 160.8 | 85.4 |
| ring 1/f³ corner (kHz) | 200 | 128 | 281 |

In that run one of the edge bias points at tt_25c (output buffer) and one at ss_125c (refbuf and shaper) had a non-physical density and were taken as the mean of their neighbours (`doc/failures.md`). The output buffer's share was 0.034 to 0.080 ps in the CI run of commit ed780dd and is 0.070 to 0.102 ps here. Between the two runs the output buffer became the AC-coupled inverter buffer (commit 52cb350) and the edge windows moved with the two-stage shaper. We have not split the rise between the two.

The run details below come from earlier standalone runs of `python3 -m lemclk.jitter` at each corner on the circuits of the CI run of commit ed780dd (single-stage REF shaper, the earlier output buffer), with the kicked ISF, and were not repeated on the present circuits. They found band 6 at ff_m40c, where the blocks bench of that run took band 7.

| Run detail | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| band, VCTRL (V), ring frequency (GHz) | 2, 0.3061, 4.004 | 0, 0.3233, 3.999 | 6, 0.3054, 4.014 |
| ring κ√T per period (fs) | 117.9 | 162.4 | 86.5 |
| ring 1/f³ corner (kHz) | 176 | 113 | 245 |
| per-edge white timing: refbuf, shaper, out_buf (fs) | 140, 28, 174 | 236, 43, 318 | 93, 20, 149 |
| loop fraction g, pump legs both on (ps) | 0.073, 56.2 | 0.058, 78.6 | 0.110, 41.4 |
| injection off, total (ps, closed form) | 2.10 | 2.21 | 1.94 |
| CPU of the noise decks: ring, edges, tracking (s) | 8.8, 17.4, 1.1 | 10.3, 12.7, 1.6 | 14.3, 26.7, 1.1 |
| CPU of the whole corner run (s) | 458 | 447 | 575 |

The whole corner run includes the band search, the pump and bypass runs and the ten ISF runs, which the blocks bench makes anyway. The free-running waveform deck for the edge paths adds 15 to 22 CPU s. At tt_25c and ss_125c the pump with INJ_EN low shared the tracking deck; at ff_m40c that operating point failed there, so it now has a deck of its own (identical figures at tt_25c).

The ring's thermal noise leads at every corner, followed by the reference and the refbuf (the refbuf comes ahead of the reference at ss_125c). Injection is what keeps the ring term small: with injection off the same ring gives 1.0 to 1.8 ps, while with injection on its walk restarts every 16 cycles. The reference alone gives 0.16 ps, so the estimate cannot fall below that whatever the ring does. At tt_25c a run with the projection stand-in ISF in place of the kicked one gave 121 fs a period and 0.338 ps in total, against 117.9 fs and 0.334 ps.

The plot below is from `PYTHONPATH=. python3 -m lemclk.jitter --corner tt_25c --plot doc/phase_noise.png` on the circuits of commit 690cdd4 (design run, model estimate from schematic sensitivities and device noise, 524 CPU s), which gives 0.346 ps in all, as the blocks bench of the CI run above.

![Phase noise by source](phase_noise.png)

The figure shows the standalone tt_25c run. Above 125 MHz the injected and held sources fold around multiples of 250 MHz, which is outside the integrated band.

## What the model leaves out

- Switch noise of the cap banks, the balance and replica stages and the out_buf gates on the ring nodes are not in the ring deck. The bank switches sit in series with their capacitors, and their noise current at 1 MHz is negligible.
- Noise of stage 1 while it passes the injected edge, and of the sampler, is not counted.
- The edge-path method takes the node current at the crossing as fixed and ignores any restoring action before the crossing, so it can be off by a factor of about 2 in variance.
- The header's VDDR pole and the R1 bypass's own pole are left out, which overstates those terms slightly.
- The ISF and the noise densities are schematic figures with the kit's default noise parameters. No noise measurement stands behind them.
