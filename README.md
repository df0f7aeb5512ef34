# lemclk

lemclk is a multiplying DLL on the ASAP7 predictive kit that makes the LPDDR write clock (CLK_OUT) and its 90° strobe (DQS_OUT) at 2.5, 3.0 and 4.0 GHz from a 250 MHz reference, at 0.7 V ±5 % from -40 to 125 °C. A four-stage pseudo-differential ring, starved by a PMOS header and banded by switched capacitors, runs N = 10, 12 or 16 cycles, and the mux in its first stage then replaces the ring's Nth edge with the reference edge. A charge-pump loop keeps N ring periods equal to one reference period, and a 5-bit trim in the FB path nulls the static offset between the injected and the free-running edge, which sets the reference spur.

This is the first closed loop: every analog block is hand-written transistors, and the loop locks at the typical corner. The control logic, the noise model and the mismatch bench come later and are listed in `signoff/pending`.

## Block diagram

```
REF_IN - refbuf - REF/REFB - ring_stage on VDDR (reshaper) - REF_R/REFB_R --------------+
                                                                                         |
        SEL/SELB +--------------------------------------------+                         |
   +------------>| ring_inject (stage 1, mux REF_R or ring)    |- S1P (injected) --+     |
   |             | ring_stage x3 (stages 2 to 4)               |                   |     |
   |             | ring_inject replica, SEL on the ring path   |- S1R (free) ---+  |     |
   |             | cap_bank on every node <- BAND[3:0]          |                v  v     |
   |             | header <- VCTRL                              |            bb_sampler -> SAMP_Q
   |             +--------------+------------------+------------+
   |                 S2P/S2N    |                  | S4P/S4N
   |                 out_buf -> CLK_OUT            out_buf -> DQS_OUT
   |
select_logic <- divider (Johnson /10 /12 /16, clocked by S1P) <- MODE[1:0]; JS[7:0], DIV_OUT out
   | START holds SEL on REF_R
   | FB - trim_delay(TRIM) -> pfd <- trim_delay(16) <- select_logic replica <- REF_R
   |                          | UP/DN
   |       charge_pump(INJ_EN) -> loop_filter(INJ_EN) -> VCTRL <- header_bias <- TRACK_EN
```

The reference is reshaped by a ring stage on the ring supply before it reaches the mux and the replica FB gate. The mux then chooses between two edges of the same kind, and the PFD's two paths see the same kind of edge at their gates (see `doc/failures.md`).

## Results

Every figure comes from `signoff run signoff/lemclk.toml` on this commit's schematics (kind models, no layout). Model figures are computed from the measured gain, pump current and filter at each corner. Rows that are not met, or not built yet, are listed in `signoff/pending` with their reason.

| Row | Limit | tt_25c | ss_125c | ff_m40c | Source | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, band 15 (GHz) | at most 2.4 | 1.23 | 0.84 | 1.91 | schematic, blocks | met |
| Highest frequency, band 0 (GHz) | at least 4.2 | 6.65 | 4.75 | 8.94 | schematic, blocks | met |
| Band overlap (% of a step) | at least 20 | 157 | 60 | 255 | schematic, blocks | met |
| Duty cycle at 4.0 GHz (%) | 47 to 53 | 50.49 | 50.18 | 50.44 | schematic, blocks | met |
| Strobe spacing error, no mismatch (ps) | at most 5 | 0.17 | 0.05 | 0.10 | schematic, blocks | met |
| Bandwidth, injection off, N = 10/12/16 (MHz) | 1 to 6 | 3.57/3.50/3.29 | 2.07/2.06/1.89 | 4.46/4.48/4.23 | model, blocks | met |
| Bandwidth, injection on, N = 10/12/16 (MHz) | 1 to 6 | 3.14/3.07/2.86 | 1.24/1.24/1.12 | 6.33/6.36/5.96 | model, blocks | not met at ff_m40c |
| Phase margin, off/on, worst of N (deg) | at least 55 | 60.9/88.8 | 61.4/89.9 | 61.4/86.6 | model, blocks | met |
LOOP_ROWS
| Jitter, 10 kHz to 125 MHz | at most 3.5 ps | | | | model | not built |
| Strobe spacing over mismatch | at most 5 ps | | | | schematic | not built |
| Lock and relock time | at most 3 µs | | | | model | not built |
| Logic bench, reset test, flow slack and routing | | | | | logic | not built |

## Getting started

On a machine with ngspice, the ASAP7 kit under `PDK_ROOT` and `signoff`:

```
python3 -m pip install numpy scipy pytest matplotlib
make all check
```

`make` (the main job) runs the loop bench at tt_25c and prints its figures. `make check` runs the tests, then `signoff run signoff/lemclk.toml` over every corner. `.ci/run` does both steps with an empty HOME.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every simulation, with the kit's BSIM-CMG model |
| ASAP7 under `PDK_ROOT` | device models (`models/ngspice/7nm_*.pm`, `models/osdi/bsimcmg.osdi`) |
| signoff | the project's sign-off. Its last line decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| Python 3.11, numpy, scipy, pytest, matplotlib | benches, measurements, the loop model and their tests |

## Benches

`signoff/lemclk.toml` (kind models) includes the locked `signoff/lemclk.limits.toml` and runs two command benches at tt_25c, ss_125c and ff_m40c, both from `lemclk/bench.py`.

| Bench | Runs | Figures |
|---|---|---|
| blocks | ring tuning over 16 bands and three VCTRL points, ring and buffers at 4.0 GHz, pump transfer in both modes, the model | fmin_ghz, fmax_ghz, band_overlap_pct, duty_pct, strobe_error_ps, bandwidth_mhz and phase_margin_deg for both modes |
| loop | band search and VCTRL at 4.0 GHz on the transistor ring, pump transfer, the settling run (behavioural ring and divider, every other block transistors), transistor run A (10 reference cycles from a VCTRL offset), transistor run B (25 cycles at the calibrated trim) | locked, model_error_pct, spur_dbc, power_mw |

A transistor settling run of 60 cycles would cost about an hour of CPU a corner, so the loop bench uses the two-run form at every corner. Every run prints its transistors, time steps and CPU seconds. CPU_BUDGET

`make review` runs the design-review cases R2, R5 and R11 at every corner outside CI; `doc/design_review.rst` holds their results.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the levels `ring.sp` and `lemclk_core.sp` |
| `behavioural/` | behavioural ring and divider of the settling run |
| `benches/` | ngspice decks |
| `lemclk/` | bench script, measurements, loop model |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project wrote |
| `doc/` | design review table, design failures |
| `signoff/` | configuration, locked limits, pending list |
