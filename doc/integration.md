# Integrating lemclk

lemclk makes the LPDDR write clock (CLK_OUT) and its 90° strobe (DQS_OUT) at 2.5, 3.0 or 4.0 GHz from a 250 MHz reference, on one 0.7 V supply. It comes as two parts. The analog macro, `lemclk_core` (`circuits/lemclk_core.sp`), holds a four-stage pseudo-differential ring that runs N ring cycles, after which the mux in its first stage replaces the ring's Nth edge with the reference edge. A charge-pump loop starves the ring through a PMOS header so that N ring periods fill one reference period, and a bang-bang sampler tells whether the injected edge is early or late against a free-running replica. The control logic, `lemclk_ctrl` (`rtl/`), runs on the reference clock. It starts the ring, searches the capacitor band, closes the loop, trims the sampler (OFS), turns injection on, calibrates the 5-bit select-path trim (TRIM) from the sampler's decisions and then watches lock. Software only picks the mode and polls a status register, and everything else runs on its own. The sequencer itself is described in `doc/control_logic.md`, and the figures of a sign-off run are in `doc/datasheet.md`.

## Modes

| MODE | N | CLK_OUT and DQS_OUT | Ring cycles per 32-cycle count window | Stored codes of the mode | ICP table |
|---|---|---|---|---|---|
| 00 | 10 | 2.5 GHz | 320 | STORED_BAND 0x10, STORED_TRIM 0x14, STORED_OFS 0x18 | 0x20 to 0x23 |
| 01 | 12 | 3.0 GHz | 384 | STORED_BAND 0x11, STORED_TRIM 0x15, STORED_OFS 0x19 | 0x24 to 0x27 |
| 10 | 16 | 4.0 GHz | 512 | STORED_BAND 0x12, STORED_TRIM 0x16, STORED_OFS 0x1A | 0x28 to 0x2B |

MODE 11 is taken as 10. The mode after reset is 10 (4.0 GHz). At the end of every successful TRIM calibration the logic stores the BAND, TRIM and OFS in use for the current mode, together with the side of the null on which TRIM froze and a valid bit. A later relock into that mode starts from these codes and only checks them, which is why a mode that has locked once relocks in less than half the time of the first lock. The stored codes survive a restart through CTRL bit 7, and only `rst_n` clears them.

## Registers

The register port runs on clk_ref. Addresses are 6 bits and data 8 bits. A write acts at the clk_ref edge that samples `reg_we` high, and `reg_rdata` is a combinational decode of `reg_addr`, so the bus must register it on its own side. Unused addresses and unused bits read 0, and writes to them are ignored.

| Addr | Register | Field | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | MODE | mode | [1:0] | 0b10 | RW | divide mode (table above); every write starts a relock, even of the same mode |
| 0x01 | CTRL | cal_en | [0] | 1 | RW | run the TRIM calibration and the background vote |
| 0x01 | CTRL | band_ovr | [1] | 0 | RW | BAND from BAND_OVR, no band search |
| 0x01 | CTRL | trim_ovr | [2] | 0 | RW | TRIM from TRIM_OVR, no TRIM calibration |
| 0x01 | CTRL | ofs_ovr | [3] | 0 | RW | OFS from OFS_OVR, no OFS search |
| 0x01 | CTRL | icp_ovr | [4] | 0 | RW | ICP from ICP_OVR instead of the ICP table |
| 0x01 | CTRL | restart | [7] | 0 | W, reads 0 | writing 1 restarts the sequence from START and keeps every register and stored code |
| 0x02 | BAND_OVR | band | [3:0] | 8 | RW | band code used while band_ovr is set |
| 0x03 | TRIM_OVR | trim | [4:0] | 16 | RW | trim code used while trim_ovr is set |
| 0x04 | OFS_OVR | ofs | [4:0] | 16 | RW | sampler offset code used while ofs_ovr is set |
| 0x05 | ICP_OVR | icp | [1:0] | 1 | RW | pump current code used while icp_ovr is set |
| 0x06 | STATUS | lock | [0] | 0 | RO | LOCK, the same as the `lock` pin |
| 0x06 | STATUS | loss_of_lock | [1] | 0 | RO, write 1 to clear | LOCK fell after it had been asserted |
| 0x06 | STATUS | cal_done | [2] | 0 | RO | TRIM calibration has finished since the last relock or restart |
| 0x06 | STATUS | cal_failed | [3] | 0 | RO | the static offset lies outside the TRIM range |
| 0x06 | STATUS | ring_restarted | [4] | 0 | RO, write 1 to clear | a count window found the ring stopped, and the sequence went back to START |
| 0x07 | STATE | sequencer | [3:0] | 0 | RO | sequencer state (table below) |
| 0x07 | STATE | calibration | [7:4] | 0 | RO | TRIM calibration state (table below) |
| 0x08 | BAND | band | [3:0] | 8 | RO | band code on the B pins (0 fastest, 15 slowest) |
| 0x09 | TRIM | trim | [4:0] | 16 | RO | trim code on the T pins |
| 0x0A | OFS | ofs | [4:0] | 16 | RO | sampler offset code on the OFS pins |
| 0x0B | ICP | icp | [1:0] | 0 | RO | pump current code on the ICP pins |
| 0x10 + m | STORED_BAND[m] | band | [3:0] | 8 | RO | band stored for mode m (m = 0, 1, 2) |
| 0x14 + m | STORED_TRIM[m] | trim | [4:0] | 16 | RO | trim stored for mode m |
| 0x14 + m | STORED_TRIM[m] | side | [6] | 0 | RO | 1 when the stored trim lies above the null |
| 0x14 + m | STORED_TRIM[m] | valid | [7] | 0 | RO | mode m has stored codes |
| 0x18 + m | STORED_OFS[m] | ofs | [4:0] | 16 | RO | sampler offset stored for mode m |
| 0x20 + 4m + k | ICP_TABLE[m][k] | codes | [7:0] | below | RW | ICP codes of bands 4k to 4k + 3 of mode m, band 4k in [1:0] and band 4k + 3 in [7:6] |

STATUS bits 0, 2 and 3 follow the logic and cannot be written. When a sticky bit is set and cleared in the same cycle, the set wins. A write to CTRL sets every field at once, so software must write the whole byte (for example 0x81 restarts with calibration on and no overrides).

The reset values of the ICP table come from `rtl/lemclk_icp_table.svh`, which `lemclk/icp.py` generates from the loop model. With that file they are these.

| Addr | 0x20 | 0x21 | 0x22 | 0x23 | 0x24 | 0x25 | 0x26 | 0x27 | 0x28 | 0x29 | 0x2A | 0x2B |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Reset | 0xFF | 0x5A | 0x15 | 0x00 | 0xBF | 0x55 | 0x00 | 0x00 | 0x5B | 0x01 | 0x00 | 0x00 |

For example, 0x21 = 0x5A holds codes 2, 2, 1 and 1 for bands 4 to 7 of MODE 00. The ICP code in use is looked up every cycle from the table by mode and band, so a write to the entry in use changes the pump current at the next REF edge, also in lock. The ICP register reads 0 in reset because the reset band 8 of MODE 10 has code 0.

| STATE [3:0] | Sequencer | STATE [7:4] | Calibration |
|---|---|---|---|
| 0 | START held | 0 | idle |
| 1 | divider reset | 1, 2 | search, wait and vote |
| 2, 3 | band search, settle and count window | 3, 4 | code 0, wait and vote |
| 4 | injection-off settling, OFS search | 5, 6 | verify of a stored code, wait and vote |
| 5 | injection-on settling | 7, 8 | walk about a stored code, wait and vote |
| 6 | TRIM calibration | 9 | wait on the final code |
| 7 | lock | 10 | frozen |
| 8 | calibration failed (stays here) | 11, 12 | background vote, wait and count |
| 9 | relock | | |

## Pins of lemclk_core

The domains are REF (changes just after a REF edge, timed against it), DIV_OUT (the divider output at the reference rate), ring/analog (edges of the ring or its outputs), supply, and static (a code level that the analog blocks read without a clock and that changes only while the sequencer allows it). Every logic pin swings between VSS and VDD. The testbenches drive the input pins through 1 kΩ and load CLK_OUT and DQS_OUT with 20 fF. DIV_OUT, JS0 to JS7 and SAMP_Q carry only the 0.15 fF wire load in the loop bench, so they should see one flop input on a short wire each.

| Pin | Direction | Domain | Meaning |
|---|---|---|---|
| REF_IN | in | REF | 250 MHz reference, into the reference buffer's input inverter |
| MODE0, MODE1 | in | static | divide mode, MODE1 the MSB (00: N = 10, 01: N = 12, 10: N = 16) |
| B0 to B3 | in | static | capacitor band, B0 the LSB (0 fastest, 15 slowest) |
| T0 to T4 | in | static | select-path trim delay, T0 the LSB |
| OFS0 to OFS4 | in | static | sampler offset trim, OFS0 the LSB, about 0.9 ps a code |
| ICP0, ICP1 | in | static | pump current code, ICP1 the MSB, in steps of about √2 |
| START | in | REF | high holds SEL on the reference, which starts the ring differentially |
| TRACK_EN | in | REF | high closes the tracking loop; low presets VCTRL to VMID (about 0.33 V) through about 1 kΩ |
| INJ_EN | in | REF | high lets the mux inject the reference edge, shorts the filter's R1 and raises the pump current |
| RSTB | in | REF | low holds the divider in reset |
| CLK_OUT | out | ring/analog | write clock, from ring stage 2 |
| DQS_OUT | out | ring/analog | strobe, from ring stage 4, 90° after CLK_OUT |
| DIV_OUT | out | DIV_OUT | divider output at the reference rate, the same as JS0 |
| JS0 to JS7 | out | ring/analog | Johnson state of the divider, clocked by the ring |
| SAMP_Q | out | ring/analog | sampler decision, 1 when the injected edge is late, updated once a reference period at the injected edge |
| VDD | supply | supply | 0.7 V ±5 %; the ring's starved rail VDDR and the reference shaper's VDDREF are made inside |
| VSS | supply | supply | ground |

## Pins of lemclk_ctrl

| Pin | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| clk_ref | in | 1 | REF | reference clock, 250 MHz |
| rst_n | in | 1 | REF | reset, asserted asynchronously, released synchronously to clk_ref |
| div_out | in | 1 | DIV_OUT | clocks the two Gray counters only |
| js | in | 8 | ring/analog | Johnson state, synchronised inside by two flops |
| samp_q | in | 1 | ring/analog | sampler decision, synchronised inside by two flops |
| reg_addr, reg_wdata, reg_we | in | 6, 8, 1 | REF | register port |
| reg_rdata | out | 8 | REF | read data of reg_addr, combinational |
| band, trim, ofs, icp, mode | out | 4, 5, 5, 2, 2 | static | codes in use, each from its own flop |
| start, track_en, inj_en, rstb | out | 1 each | REF | sequencer controls, each from its own flop |
| lock | out | 1 | REF | LOCK, also STATUS[0] |

## Connecting the two

clk_ref and REF_IN must come from the same reference net, so that the codes and enables change just after a REF edge while the PFD is idle. Bit i of a bus drives the pin of the same index, for example `band[0]` drives B0 and `mode[1]` drives MODE1.

| lemclk_ctrl | lemclk_core | Note |
|---|---|---|
| clk_ref | REF_IN | same reference |
| div_out | DIV_OUT | |
| js[7:0] | JS7 to JS0 | |
| samp_q | SAMP_Q | |
| band[3:0] | B3 to B0 | |
| trim[4:0] | T4 to T0 | |
| ofs[4:0] | OFS4 to OFS0 | |
| icp[1:0] | ICP1, ICP0 | |
| mode[1:0] | MODE1, MODE0 | follows the MODE register one REF cycle later, after INJ_EN has fallen |
| start, track_en, inj_en, rstb | START, TRACK_EN, INJ_EN, RSTB | |
| lock | to the SoC | gates the use of CLK_OUT and DQS_OUT |
| rst_n, reg_* | from the SoC | REF domain; a bus on another clock needs its own crossing |

## Start-up

For the 4.0 GHz mode software writes nothing at all. With VDD up and the reference running at REF_IN and clk_ref, the SoC releases `rst_n` on a clk_ref edge. The sequencer holds START for 8 cycles and the divider reset for 2, searches the band, settles with injection off while it searches OFS, turns injection on, calibrates TRIM and asserts LOCK at the end of the first right count window, in MODE 10 (4.0 GHz). Software polls STATUS (0x06) until bit 0 (lock) is set, and CLK_OUT and DQS_OUT are then in use. The phase times of this sequence at each corner are in `doc/timing.md` and `doc/timing.png`, and the lock row of `doc/datasheet.md` gives the worst time from reset against the 3 µs limit.

To start in another mode, software writes MODE and then CTRL = 0x81 right after the reset is released. The restart runs the whole sequence again, START included, in the new mode. This is the start-up that the logic bench checks for N = 10 and 12.

A driver should allow a few times 3 µs before it gives up on LOCK, because the sequencer retries on its own: a count that never comes within reach sends it back to the band search, a lost injection reruns the injection-off settling, and a stopped ring sends it back to START.

## Mode change

Software writes the new mode to MODE. At that REF edge INJ_EN and TRACK_EN fall, and at the next edge LOCK falls and the divider takes the new length. The relock starts from the mode's stored codes when it has them: one count window checks the band, the loop settles with injection off and on, and one vote checks the stored TRIM. A failed check walks a few codes from the stored one before it falls back to a full search. A mode without stored codes is searched as from reset, without START. Software again polls STATUS bit 0, and the outputs must not be used until LOCK is back. A MODE write does not set loss_of_lock. The relock times are in `doc/timing.md`, and the relock row of `doc/datasheet.md` gives the worst of them.

## Status and failures

| Seen by software | Meaning | What to do |
|---|---|---|
| lock = 1 | the count is right over a window and TRIM is calibrated | use the outputs |
| loss_of_lock = 1 | LOCK fell after it was asserted, on a wrong count or because the background vote moved TRIM two codes beyond the pair about its null | nothing; the logic relocks from the stored codes, or verifies TRIM after a drift, and sets LOCK again. Clear the bit by writing 0x02 to STATUS |
| cal_failed = 1, STATE[3:0] = 8 | the TRIM calibration found every vote pointing up at code 31 or down at code 0, so the static offset lies outside the trim range | the logic stays there with injection on and LOCK low. Software can restart once with CTRL = 0x81 or write MODE, and both clear the bit. When it fails again, the part can run with TRIM held at a code of the software's choice (a TRIM_OVR write, then CTRL = 0x85), at the cost of a larger reference spur |
| ring_restarted = 1 | a count window held fewer than N ring cycles, so the ring had stopped, and the sequence restarted from START | nothing; the lock follows later. Clear the bit by writing 0x10 to STATUS |
| no LOCK, no cal_failed | still sequencing or retrying | read STATE to see where |

## Special cases

The overrides are for bring-up and test. Each code pin follows its override at the next REF edge while the CTRL bit is set. The sequencer reads band_ovr, trim_ovr, ofs_ovr and cal_en when it reaches the step that they skip, so they should be written together with a restart (for example CTRL = 0x83 restarts with the band held at BAND_OVR and calibration on). With band_ovr set, a count that stays out of reach retries the injection-off settling without end rather than searching. With cal_en cleared or trim_ovr set, LOCK is asserted on the count alone and no codes are stored, so a mode that has never been calibrated is searched in full at every relock.

The ICP table can be rewritten at any time, but the entry of the mode and band in use drives the pump from the next REF edge on, also in lock. To avoid a step in the loop, a new table should be written before a restart (CTRL = 0x81), as the logic bench's start-up cases do.

A MODE write of the mode in use relocks from its stored codes, and CTRL bit 7 runs the whole start-up again. Either can be used after a large change in temperature since lock, because the band, and with it the ICP code, was chosen at the temperature of the last lock.
