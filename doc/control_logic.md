# Control logic

lemclk_ctrl is the synthesisable SystemVerilog in `rtl/` that starts the ring, finds its band, closes the tracking loop, trims the sampler, turns injection on, calibrates TRIM and then watches lock. Everything runs on REF (250 MHz) except two 4-bit Gray counters on DIV_OUT. Every flop has an asynchronous active-low reset, so every output is known as soon as `rst_n` falls.

| Module | File | Function |
|---|---|---|
| lemclk_ctrl | lemclk_ctrl.sv | top, output flops for BAND, TRIM, OFS, ICP and MODE |
| lemclk_regs | lemclk_regs.sv | register block, ICP table, codes stored per mode |
| lemclk_seq | lemclk_seq.sv | start-up and relock sequencer, band search |
| lemclk_ring_count | lemclk_ring_count.sv | ring cycles per count window |
| lemclk_gray_count | lemclk_gray_count.sv | 4-bit Gray counter on one DIV_OUT edge |
| lemclk_sync2 | lemclk_sync2.sv | two-flop synchroniser |
| lemclk_ofs_cal | lemclk_ofs_cal.sv | OFS search with injection off |
| lemclk_trim_cal | lemclk_trim_cal.sv | TRIM search, verify, neighbour walk and background vote |
| lemclk_lock_det | lemclk_lock_det.sv | LOCK and loss of lock |

The reset value of the ICP table comes from `rtl/lemclk_icp_table.svh`, which `lemclk/icp.py` generates. Icarus accepts no array parameter, so the file holds one 96-bit vector in which the code of mode m and band b sits in bits [94 - 32m - 2b +: 2] (mode 0 band 0 first).

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | REF |
| rst_n | in | 1 | reset, asynchronous assert, release synchronous to REF |
| div_out | in | 1 | DIV_OUT, clocks the Gray counters only |
| js | in | 8 | Johnson state, synchronised |
| samp_q | in | 1 | sampler decision, synchronised |
| reg_addr, reg_wdata, reg_we | in | 6, 8, 1 | register port, REF domain |
| reg_rdata | out | 8 | read data of reg_addr, combinational |
| band, trim, ofs, icp, mode | out | 4, 5, 5, 2, 2 | codes in use, each from its own flop |
| start, track_en, inj_en, rstb, lock | out | 1 each | sequencer and lock detector flops |

MODE reaches the divider one REF cycle after the register write, while INJ_EN falls at the write's own edge, so the Johnson length never changes with injection on.

## Counting ring cycles

DIV_OUT runs at the reference rate, so sampling it with REF would only show the difference frequency. We count its rising edges in one Gray counter and its falling edges in another, and bring both counters and JS[7:0] into REF through two-flop synchronisers. Each synchronised value is either the old or the new one, because a Gray count and the Johnson state change one bit at a time.

The Johnson position p follows from the active bits: with JS0 high, p is the number of ones, and with JS0 low it is N minus the number of ones (0 for all zeros). DIV_OUT is JS0, so it rises between positions 0 and 1 and falls between N/2 and N/2 + 1. A counter read just after its own edge can still show the old count while JS already shows the new position, which would put the total N off. We therefore use the rising counter unless the position is within one ring cycle of the rise, and the falling counter otherwise. The offset between the two counters is learnt whenever both are safe, so switching between them does not move the count.

Every REF cycle adds N times the change in DIV_OUT periods plus the change in position. A count window of 32 cycles sums these, so an error in one cycle is undone in the next and only the two end samples count. The result is good to ±1 ring cycle against a target of 32·N (320, 384 or 512). For example, at N = 16 a ring at 4.125 GHz counts 528 and one at 3.875 GHz counts 496, so the band search steps the opposite ways.

The sequencer starts each window with win_start, and the counter takes it at the next REF edge. A window that was already running can therefore still end in the cycle in which a new start is on its way. This happens to the lock's window after a MODE write or a restart, and to any window that a new start replaces. The sequencer and the lock detector take a window's end only from the window that the sequencer started last, so a band window or band check never reads a count that began before its own settle. In lock the windows run back to back every 34 REF cycles, 32 counted and two to hand the end over and start the next.

## Start-up sequence

| Step | Cycles | START | RSTB | TRACK_EN | INJ_EN | What happens |
|---|---|---|---|---|---|---|
| reset and START | 8 | 1 | 0 | 0 | 0 | ring driven differentially from REF_R |
| divider reset | 2 | 0 | 0 | 0 | 0 | ring runs free |
| band search | 4 × 36, one more when band 0 was never tried | 0 | 1 | 0 | 0 | VCTRL at VMID |
| injection-off settling | 75 | 0 | 1 | 1 | 0 | OFS search alongside, the last 32 cycles are a count window |
| injection-on settling | 40 | 0 | 1 | 1 | 1 | |
| TRIM calibration | 5 × (48 + 8), plus 48 when the neighbour compare moves the code | 0 | 1 | 1 | 1 | |
| lock count | 32 | 0 | 1 | 1 | 1 | LOCK at the end of the first right window |

With the default parameters this is 581 cycles, or 665 when both the fifth band window and the final TRIM wait are needed, plus one or two cycles per state change (2.4 to 2.7 µs). Every length and tolerance is a parameter of lemclk_ctrl.

| Parameter | Default | Meaning |
|---|---|---|
| WINDOW | 32 | count window, REF cycles |
| START_CYCLES, RSTB_DELAY | 8, 2 | START high, then RSTB low after START falls |
| BAND_SETTLE | 4 | wait before each band window |
| RELOCK_SETTLE | 30 | wait before a relock's band window, for VCTRL to return to VMID |
| BAND_TOL_SHIFT | 4 | a relock's band check accepts 32·N / 2^4 |
| BAND_NEAR_STEPS | 3 | bands walked by a relock before a full search |
| SETTLE_OFF, SETTLE_ON | 75, 40 | injection-off and injection-on settling |
| SETTLE_RETRIES | 4 | extra injection-off windows before the band is searched again |
| INJ_TOL | 1 | window error allowed for turning injection on |
| INJ_RETRIES | 2 | injection-off reruns after a wrong injection-on window |
| LOCK_TOL | 2 | window error allowed for LOCK and with injection on |
| OFS_WAIT, OFS_VOTE | 3, 8 | OFS search per bit |
| CAL_WAIT, CAL_VOTE | 48, 8 | TRIM search per step |
| TRIM_NEAR_STEPS | 3 | codes walked by a verify before a full search |
| BG_VOTE, BG_THRESHOLD | 64, 48 | background vote and the count that moves TRIM |
| DRIFT_CODES | 2 | drift beyond the pair about the null that drops LOCK |

### Band search

Each band step waits 4 cycles for the synchronisers and then counts one 32-cycle window. A higher code is a slower ring, so the successive approximation keeps a trial bit when the count reaches 32·N and drops it otherwise. It ends on the slowest band b that is still fast enough. Both neighbours of the target are then already measured, because b + 1 is exactly the trial that was dropped at b's lowest zero bit. The neighbour check keeps whichever of b and b + 1 counted nearer the target, and only when no bit was kept does it spend a fifth window on band 0.

A window with fewer than N ring cycles means the ring has stopped or never started. The sequencer then goes back to START, sets ring_restarted and searches again.

### Tracking, offset and injection

TRACK_EN rises and the injection-off loop settles for 75 cycles. With injection off the sampler sees the same ring edge through stage 1 and its replica, so OFS is found meanwhile by a 5-bit successive approximation from code 16, 3 cycles of wait and 8 decisions per bit, a majority of ones meaning OFS must go up (55 cycles). The last 32 cycles of the settling form a count window. INJ_EN rises only when that window is within ±1 of 32·N, every REF cycle in it held N ±1 ring cycles, and the OFS search has ended. A window count is 32·N plus the change of the sampled Johnson position, so ±1 means the ring moved less than one ring cycle against REF over the window, which a phase-locked loop always meets. A loop that is still pulling in can sum to 514 with its phase error falling 20 ps a cycle, or swing between 15 and 18 cycles a period and still sum to 512, and neither may turn injection on, because the injected edge would miss the SEL window. Otherwise up to four more windows follow, and then the band is searched again.

With injection on, every REF period holds exactly N ring cycles as long as the injected edge is captured. Count windows therefore keep running through the injection-on settling and the calibration. A window outside ±2 there drops INJ_EN and runs the injection-off settling again on the same codes, and the third such failure in a row relocks, so the calibration never works on meaningless decisions.

### TRIM calibration

A decision of 1 means the injected edge is late, so TRIM must go down. A TRIM change reaches the sampler only through the tracking loop, so after every change the calibration ignores 48 cycles (three injection-on time constants at 2.5 MHz) and then takes a majority of 8. The 5-bit successive approximation from code 16 ends on the highest code t that does not vote down, and, as in the band search, both t and t + 1 have been voted on by then. The code whose vote lies nearer an even split is kept, and a tie keeps t. A noiseless run therefore freezes on the lower neighbour of the null.

Calibration fails, with cal_failed set and LOCK never asserted, when all 8 decisions say "up" at code 31 or all 8 say "down" at code 0. Code 0 is never a trial of the search, so it gets its own wait and vote when the search kept no bit.

Once frozen, a background vote of 64 decisions moves TRIM one code when 48 or more point the same way, with the same 48-cycle wait after every move. In a noiseless loop this dithers between the two codes about the null, one step apart. A noiseless vote cannot tell which of the pair is nearer, so drift is measured from the pair: with the pair at 21 and 22, TRIM may wander from 20 to 23 without a drift, and 19 or 24 is one.

### Lock

LOCK is asserted at the end of a 32-cycle window whose count is within ±2 of 32·N, once calibration is done (or switched off by cal_en = 0 or trim_ovr). It falls on the first window outside ±2, or when the background vote has moved TRIM two codes beyond the pair of codes about the null where it froze. Sampler decisions alone never set or drop it. A count error sends the sequencer into a relock from the stored codes, and a drift into a TRIM verify at the present code, after which LOCK returns with the next right window. loss_of_lock stays set until it is cleared.

## Relock

A MODE write drops INJ_EN and TRACK_EN at once and relocks into the new mode. When the mode has stored codes (written at the end of each successful calibration), BAND, OFS and TRIM are loaded from them. One window, 30 cycles after the load so that header_bias has brought VCTRL back to VMID (40 ns time constant), checks the band and accepts it when the count lies within 1/16 of 32·N. A failed check walks at most three bands towards the target and keeps the nearer of the two bands about the crossing, and only then falls back to the full search. OFS is not searched again. After the same 75 and 40 cycles of settling, the calibration votes once on the stored TRIM. The vote passes when it splits evenly or points the way the stored side expects (the side bit says whether the stored code lay below or above the null). Otherwise it walks at most three codes towards the null, keeps the nearer of the two codes about the turn, and only then runs the full search.

| Case | Cycles |
|---|---|
| stored codes confirmed | 30 + 32 + 75 + 40 + 56 + 32 = 265 (1.1 µs) |
| stored TRIM three codes off | 265 + 3 × 56 + 48 = 481 (1.9 µs) |
| no stored codes | as from reset, without START, about 570 |

A lost lock in the same mode takes the same path. CTRL bit 7 restarts from the reset state but keeps the registers and the stored codes.

## Registers

Addresses are 6 bits and data 8 bits. Writes act at the REF edge that samples reg_we, reads are combinational.

| Addr | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x00 | MODE | RW | 0x02 | [1:0] mode (11 is stored as 10); every write starts a relock |
| 0x01 | CTRL | RW | 0x01 | [0] cal_en, [1] band_ovr, [2] trim_ovr, [3] ofs_ovr, [4] icp_ovr, [7] restart (write 1, reads 0) |
| 0x02 | BAND_OVR | RW | 0x08 | [3:0] |
| 0x03 | TRIM_OVR | RW | 0x10 | [4:0] |
| 0x04 | OFS_OVR | RW | 0x10 | [4:0] |
| 0x05 | ICP_OVR | RW | 0x01 | [1:0] |
| 0x06 | STATUS | RO, [1] and [4] write 1 to clear | 0x00 | [0] lock, [1] loss_of_lock, [2] cal_done, [3] cal_failed, [4] ring_restarted |
| 0x07 | STATE | RO | 0x00 | [3:0] sequencer state, [7:4] calibration state |
| 0x08 | BAND | RO | 0x08 | [3:0] band in use |
| 0x09 | TRIM | RO | 0x10 | [4:0] trim in use |
| 0x0A | OFS | RO | 0x10 | [4:0] ofs in use |
| 0x0B | ICP | RO | table | [1:0] icp in use |
| 0x10+m | STORED_BAND[m] | RO | 0x08 | [3:0], m = mode 0 to 2 |
| 0x14+m | STORED_TRIM[m] | RO | 0x10 | [4:0] code, [6] side (1: above the null), [7] valid |
| 0x18+m | STORED_OFS[m] | RO | 0x10 | [4:0] |
| 0x20+4m+k | ICP_TABLE[m][k] | RW | from the table file | codes of bands 4k to 4k+3 of mode m, band 4k in [1:0] |

A set of a sticky status bit wins over a clear in the same cycle. Unused addresses read 0. A write to CTRL sets every field, so a restart that keeps calibration on is written as 0x81.

| STATE [3:0] | Sequencer | STATE [7:4] | Calibration |
|---|---|---|---|
| 0 | START | 0 | idle |
| 1 | divider reset | 1, 2 | search wait, vote |
| 2, 3 | band settle, band window | 3, 4 | code 0 wait, vote |
| 4 | injection-off settling | 5, 6 | verify wait, vote |
| 5 | injection-on settling | 7, 8 | walk wait, vote |
| 6 | calibration | 9 | wait on the final code |
| 7 | lock | 10 | frozen |
| 8 | calibration failed | 11, 12 | background wait, vote |
| 9 | relock | | |

## Verification

`tests/logic/reset_tb.sv` runs in Icarus through `lemclk.logic_reset.unknown_outputs()`. It drives every input unknown at power-up, asserts reset between clock edges, and counts X or Z bits on every output pin and on every one of the 64 register addresses, at four moments: on the asynchronous reset alone, after reset held over clock edges, 6 cycles after release and 30 cycles after release. The count must be 0, and a copy of the RTL with LOCK's reset removed (`tests/faults/lock_without_reset.patch`) must give more. `tests/test_ring_count.py` runs lemclk_ring_count in Icarus against a ring at 0.6, 0.97, 1.0, 1.03 and 1.4 times N·REF in every mode, with DIV_OUT 200 ps behind JS and REF meeting every phase, and requires every window within ±1 of the ring's own count. Taking the rising counter alone (`tests/faults/count_rise_only.patch`) must give N off. `rtl/synth.ys` synthesises lemclk_ctrl in Yosys and stops on a latch, a conflicting driver or a missing module, and `tests/test_rtl_synth.py` runs it on the design and on planted faults. The closed-loop bench around the Python model is in `tests/logic/`. Its write_phase cases lock at N = 16, write MODE = 00 (no stored codes) 20 to 53 REF cycles after LOCK rises, and after the relock write MODE = 10 (stored codes) at the same offset, so both kinds of relock meet every phase of the lock window.

| Check | Run | Result |
|---|---|---|
| Unknown output bits after reset | `tests/test_logic_reset.py`, Icarus 13, RTL | 0 (fault copy: 4) |
| Unknown output bits after reset | `tests/test_rtl_synth.py`, Icarus 13, generic Yosys netlist | 0 |
| Worst window error against the ring | `tests/test_ring_count.py`, Icarus 13, 15 cases | 1 ring cycle (rising counter alone: 16) |
| Band windows after a MODE write at each of the 34 phases of the lock window | `python3 -m lemclk.logic`, write_phase cases, Icarus 13 around the Python plant (model), RTL of commit 2fc06b3 | every window begun after its own settle and within 1 count of the ring's own, relock 2.35 µs after each write |
| Generic synthesis | `rtl/synth.ys`, Yosys 0.69, commit 2fc06b3 | 3723 cells, 476 flops, no latch |

### Band search with the pump's push

Before the PFD had its enable, FB still reached the PFD while TRACK_EN was low, and every UP or DN
pulse charged the VCTRL that header_bias holds. The plant keeps that circuit as an option
(`Plant(pfd_enable=False)`). A pulse of width w then moves charge I_pump·w, with the pump current of
the ICP code in use, and steps the held node by that charge over C1 + C2. The step decays on
R_hold·(C1 + C2), the plant's 40 ns hold time constant, which is about 1.04 kΩ on 38.5 pF. The
default is the design with the PFD held reset while TRACK_EN is low, where no pulse reaches the
pump until tracking starts.

With a ring off frequency the PFD gives pulses of one sign most of every period, so the push
pulls the ring towards the target. A band that is too fast counts low and one that is too slow
counts high. With the ring 3 % fast and 10 µA (ICP code 1), the held VCTRL rose 3.9 mV over 60
periods (model, a one-off run of the plant at the settings of `tests/test_plant.py`).

The R27 cases start up from reset with the target placed between bands 8 and 9 of the tt_25c
table. Position 0.5 is the tie, where both bands lie equally far from 32·N, and position 0.6 is
nearer band 9. Each case runs once with the push (`_push`) and once with the PFD held reset
(`_held`). A band window must count within 1 of the ring's own count at VMID, which is what the
counter gives an unbiased ring, and a case with the push must find the band of its held twin.

| Case | N | Position | Band found, held / push | Worst band count error, held / push | Lock, held / push (µs) |
|---|---|---|---|---|---|
| r27_n16_pos_0.5 | 16 | 0.5 | 8 / 9 | -0.79 (-0.16 %) / +3.21 (+0.65 %) | 2.71 / 2.71 |
| r27_n16_pos_0.6 | 16 | 0.6 | 9 / 9 | +0.61 (+0.15 %) / +3.52 (+0.76 %) | 2.85 / 2.58 |
| r27_n10_pos_0.5 | 10 | 0.5 | 9 / 8 | +0.62 (+0.19 %) / +2.15 (+0.74 %) | 2.66 / 2.52 |
| r27_n10_pos_0.6 | 10 | 0.6 | 9 / 9 | -0.75 (-0.23 %) / +2.17 (+0.70 %) | 3.24 / 2.38 |

The push moves the band counts by up to 0.8 % in this plant (up to 4.1 counts of 512 in the
scratch sweep), less than the 1.5 % of the review. The band found changes only at the tie, where
it flips one way at N = 16 and the other way at N = 10. At N = 10 band 8 runs at ICP code 1 and
band 9 at code 0, so the two bands are pushed unequally. In the scratch sweep over positions 0.40
to 0.80 (steps of 0.02 near the tie) every other point found the same band either way. With the
PFD held reset every band window came within 0.88 of the ring's own count, and with the push every
case missed by 1.6 or more. The four `_push` cases are listed misses, since they model the circuit
before the enable.

Before the divider hold below, the held case at N = 10, position 0.6, missed the 3 µs lock limit (3.24 µs).
INJ_EN rises on an injection-off window that counts 321, within ±1, while the PFD error is still
1.13 ns at ICP code 0. The first injection-on window counts 321 and the second 324, so INJ_EN drops
and a second injection-off pass follows. The scratch sweep gave 3.10 µs at positions 0.62 and 0.70
as well. The case with the push locks in 2.38 µs. There the push has moved VCTRL from 0.300 to
0.2945 V, towards its lock point of 0.280 V, by the time tracking starts.

### Divider hold at tracking start

TRACK_EN rises with RSTB low for one cycle, and RSTB rises again at the next REF edge. Without
the hold the PFD started on whatever phase the free-running divider had, up to a whole REF
period, and the injection-off loop could still carry more than 1 ns of it after 75 cycles while
its window counted within ±1. The cycle counts towards the 75 of the injection-off settling, so
the sequence is no longer. Every entry into the settling does this, from reset, after a relock's
band check and after a new band search. A rerun after a wrong injection-on window keeps tracking
on and does not hold the divider.

The plant models the hold as one window at the first ring edge after the release, so there the
PFD starts on REF and meets the first FB edge within a ring cycle of it (`python3 -m
lemclk.logic`, commit b8d6b95: worst lock from reset 2.85 µs, 2.98 µs before, and the worst phase
error when INJ_EN rises 613 ps, 1223 ps before).

The transistors do otherwise. A schematic run of the whole lemclk_core at tt_25c, N = 16, band 2,
with RSTB driven as `settle_off` drives it, fails that claim (a design run outside CI, with the
control pins driven through 1 kΩ, REF_IN through a kit buffer and 20 fF on CLK_OUT and DQS_OUT).
select_logic opens one window while the divider is held, because its reset state is all zeros and
the flop of the previous state lets such a state open one window. The PFD therefore sees the REF
edge at which the hold starts, and then an FB edge about two ring cycles behind it. After the
release the divider counts a whole cycle, so the next window is N + 1 ring edges away. The REF
edge at the release then starts one UP pulse that is longer than a reference period, which is one
cycle slip, and tracking starts with FB still about two ring cycles behind REF. The first FB edge
after the release does not follow REF within a ring cycle. No lock row was seen to fail from it.
