Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan,
and a second set of cases came from a later reading of the plan. Each row below is a fault shown
with a failing case, the fix that the design carries, and the run or test that covers it. Results
name the run that made them and whether they come from the schematic or the model. A row whose
part is not built yet says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - R1
     - DIV_OUT counted by a two-flop synchroniser on REF sees only the difference frequency, so
       the band search always picks the fastest band and LOCK never asserts.
     - high
     - Two 4-bit Gray counters on DIV_OUT and the Johnson state JS[7:0], all synchronised into REF
       (``rtl/lemclk_ring_count.sv``). Ring cycles over a 32-cycle window are N times the change
       in DIV_OUT periods plus the change in Johnson position, to ±1, against 32·N. The divider
       brings its eight state bits out (``circuits/divider.sp``).
     - ``python3 -m lemclk.logic`` (RTL in Icarus around the Python plant, model), ring at band 8 and VMID set to 0.6, 0.97, 1.0, 1.03 and 1.4 times 4.0 GHz. The
       search steps to faster bands below 1 and slower bands above it, and LOCK asserts in every
       case after 2.58 to 2.71 µs with the rising DIV_OUT edge 3.5 ps after or 2 ps before REF.
       Met.
   * - R2
     - FB reached the PFD through the select gate and trim, REF came straight, so the free-running
       edge settled 20 to 40 ps early and calibration ran to code 0.
     - high
     - The PFD's REF input passes a second select_logic (START high, CK = REF) and a trim_delay
       at code 16.
     - ``benches/select_trim.sp`` through ``make review`` (schematic). The first cut failed:
       with CK = REF the replica path was 12.3 ps faster and no code changed the sign. With
       both gates fed from a ring stage on VDDR, FB minus the REF path at codes 0, 16 and 31 is
       -13.7, 0.0 and +12.6 ps at tt_25c, -14.5, 0.0 and +13.3 ps at ss_125c, and -13.7, 0.0
       and +12.7 ps at ff_m40c. The design now reshapes REF with a ring stage inside the ring
       level (see ``doc/failures.md``). Rerun with the flip-flop select_logic of R12 and R19
       (``divsel.r2_offsets``, schematic): -13.7, 0.0 and +12.7 ps at tt_25c, -14.5, 0.0 and
       +13.3 ps at ss_125c, -13.7, 0.0 and +12.7 ps at ff_m40c, gate paths within 0.01 ps.
       Once the REF shaper moved to its filtered supply (R19), REF_R swings about 20 mV under
       VDDR and the replica gate became 3.2 to 3.8 ps slower, which put code 16 at -8.2 ps
       (tt_25c) and the null near code 25. The replica trim now sits at code 8, and the bench
       holds the shaper 20 mV under VDDR: -15.0, -1.3 and +11.4 ps at tt_25c, -16.4, -1.9 and
       +11.4 ps at ss_125c, -13.5, +0.3 and +13.0 ps at ff_m40c (``divsel.r2_offsets``,
       schematic). With the two-stage shaper the injected S1 crossing follows REF_R's rise 12.7
       to 19.1 ps later than the free-running crossing follows CK's (c1r19 case), so REF_R
       leads CK by that much in lock and the replica trim moved to code 24. The case now adds
       that excess to the bench's FB minus REF path (-28.7, -15.0 and -2.3 ps at codes 0, 16
       and 31 at tt_25c) and gives the TRIM null in each mode: 18.3, 14.2 and 12.9 (N = 16,
       12, 10) at tt_25c, 19.5, 14.9 and 12.9 at ss_125c, 16.9, 13.4 and 11.2 at ff_m40c
       (``make review`` cases r2 and c1r19, schematic). The loop bench at tt_25c found the
       static offset at -5.01 ps at code 16 and TRIM 21 on the shaper's first cut, whose
       36-fin reference-path NMOS made the excess about 0.7 ps larger.
   * - R3
     - One pump current and filter cannot hold both loop modes in 1 to 6 MHz with 55 degrees.
     - high
     - INJ_EN shorts R1 through a kit transistor pair and switches a 49-unit pump leg in.
     - ``tests/test_model.py`` reproduces the 60 kHz case (62.9 kHz, model). The blocks bench
       prints both modes' bandwidth and margin for N = 10, 12 and 16 at every corner (model, from
       the measured gain, pump and filter); the values are in the README's table. The R1 bypass
       leaves 20 to 40 ohm in the C1 branch, which the injection-on model carries.
   * - R4
     - The sampler compared REF with the ring edge at the mux inputs, leaving about 7 ps after a
       "successful" calibration.
     - high
     - A replica ring_inject with SEL tied to the ring path gives S1R. The sampler compares the
       real stage-1 output S1P with it.
     - Transistor run A prints the injected-minus-free-running edge per cycle (schematic). At
       tt_25c and code 16 it moved from -8.8 to -0.7 ps over run A's ten cycles, since the loop
       had not settled. The check after trimming to the sampler's null is not met yet: the
       sampler's decision is overwritten outside the window (C2), and run B does not settle
       (C4).
   * - R5
     - The pseudo-differential ring has a stable common-mode state, so it may never start.
     - high
     - START holds SEL on REF and REFB, so stage 1 drives the ring differentially from reset.
     - ``benches/ring_start.sp`` through ``make review`` case r5 (schematic, ring level with the
       REF reshaper on VDDR, band 8, VCTRL 0.3 V, 250 MHz REF, START released at 10 ns). S2P/S2N
       crossings in 50 ns, and in the last 35 ns where the ring runs on its own:

       ======== ================== ==================
       corner   VDD ramp           latched pattern
       ======== ================== ==================
       tt_25c   185, 157 free      188, 157 free
       ss_125c  127, 107 free      130, 107 free
       ff_m40c  287, 246 free      289, 246 free
       ======== ================== ==================

       The ring starts from both states at every corner. Each 50 ns run costs 240 to 340 CPU s
       (25168 time steps). The tt_25c pair is the earlier record of this row, made on the ring
       with the reshaper, and was not rerun. Met at ss_125c and ff_m40c.
   * - R6
     - LOCK waited for alternating sampler decisions, which never come in a noiseless run.
     - high
     - LOCK at the end of a 32-cycle window within ±2 of 32·N once calibration is done. It falls
       on a window outside ±2 or when the background vote has moved TRIM two codes beyond the
       pair of codes about the null where it froze (``rtl/lemclk_lock_det.sv``). Sampler
       decisions never set or drop it.
     - ``python3 -m lemclk.logic`` (RTL in Icarus around the Python plant, model). A noiseless residual of +0.6 step, frozen with OFS held at 8, holds LOCK for
       1000 cycles with TRIM within one code. A three-code drift of the static offset over 400
       cycles drops LOCK 1.6 µs after it starts and sets loss_of_lock. A seeded case with 1.8 ps
       rms on every decision and a null half way between two codes of a 4 ps trim step (a 2 ps
       residual either side) holds LOCK for 25000 cycles (100 µs) while the background vote moves
       TRIM between codes 12 and 13 (case ``r6_noise_seeded``, seed 6, 44 CPU s with the other
       two R6 cases). Met.
   * - R7
     - Calibration stepped faster than the tracking loop moves the edge the sampler sees.
     - high
     - Successive approximation on TRIM with 48 cycles of wait and a vote of 8 per step. Both
       neighbours of the null are voted on by the search, and the one nearer an even split is
       kept. A background vote of 64 moves TRIM one code when 48 agree
       (``rtl/lemclk_trim_cal.sv``). Failure is reported when all 8 decisions are one-sided at
       code 0 or 31.
     - ``python3 -m lemclk.logic`` (RTL in Icarus around the Python plant, model), injection-on loop at 1, 2.5 and 5 MHz with the null at TRIM 17.5, 24.4 and 29,
       noiseless, OFS held at 8. At 2.5 MHz LOCK comes at 2.58 µs, 0.57 step from the null, and
       at 5 MHz at 2.58 µs, 0.001 step from it, both holding 300 cycles. At 1 MHz LOCK comes at
       2.38 µs but drops 257 cycles later, because the 40-cycle settling and 48-cycle waits are
       about 1.2 time constants there (open, below the 2.5 MHz that the ICP table must hold). No
       false cal_failed in any case.
       In the logic bench of the CI run of commit 690cdd4 (model) the 1 MHz case passed its 10
       checks with LOCK at 2.38 µs, and it is kept as a listed miss, because we have not traced
       what changed since it dropped LOCK.
   * - R8
     - A 32-cycle count resolves 3 %, so the search can pick a band that cannot reach the target.
     - medium
     - Ring cycles counted from the Johnson state, a neighbour-band check, 50 % band overlap by
       design.
     - Band overlap is printed by the blocks bench at every corner: 157 % at tt_25c, 60 % at
       ss_125c and 255 % at ff_m40c (schematic). ``python3 -m lemclk.logic`` (RTL in Icarus around the Python plant, model), bands narrowed to the 20 % least
       overlap, the target swept over ±1.5 % about the midpoint of bands 8 and 9 in 0.1 % steps
       (31 points): every point locks with VCTRL inside 0.13 to 0.46 V. At two points the first
       start-up is abandoned and searched again, so LOCK takes 3.77 µs (open). The model lock at
       the worst target at each corner was not run.
       In the logic bench of the CI run of commit 690cdd4 (model) all 31 points lock within
       2.85 µs with no second search. Met.
   * - R9
     - A 120-cycle transistor settling run costs 35 to 140 CPU minutes a corner.
     - high
     - The loop bench uses the two-run form at every corner. Every run prints its transistors,
       time steps and CPU seconds.
     - ``make loop`` and the loop bench in CI. In the CI run at tt_25c the settling run (206
       transistors, 57588 steps) took 342 CPU s, run A (804 transistors, 15114 steps) 531 CPU s
       and run B (35305 steps) 1038 CPU s. At about 48 CPU s a reference cycle, a 40-cycle
       settling run on transistors would take about 33 CPU minutes at tt_25c, over the 30
       minutes that would let it stand in. ``make settle-full`` runs it and was not run.
   * - R10
     - The ISF and mismatch runs were budgeted at a fraction of their cost.
     - medium
     - ISF on the ring alone, ten runs a corner (a probe that places the kicks, the kick-free
       reference and one kicked run a node), in the blocks bench. Mismatch on the ring, the
       output buffers and the sampler at tt_25c only, with a run without mismatch at the other
       corners.
     - CI run of commit ed780dd (schematic): the ISF took 259, 195 and 207 CPU s at tt_25c,
       ss_125c and ff_m40c (305 transistors, about 46 000 steps over ten runs), the .noise runs
       47, 39 and 44 CPU s, and the whole blocks bench 722, 624 and 723 CPU s against 428, 379
       and 473 before. The 30-seed mismatch bench took 687 CPU s at tt_25c. Both run over the
       plan's 10 minutes (``cpu_budget`` in pending).
   * - R11
     - A VDD-threshold inverter on a VDDR node skews the duty cycle to about 44.7 %.
     - medium
     - out_buf converts the complementary pair at its crossing before the inverter chain. Since
       R24 each rail is AC-coupled into an inverter self-biased at its own trip point, ahead of
       a latch-coupled pair, so the trip follows each rail's mean at every corner.
     - ``make review`` case r11 (schematic, ring level with the REF reshaper on VDDR): ring and
       four out_buf at VCTRL 0.1 and 0.5 V in the band that holds 4.0 GHz nearest its centre.
       The CLK duty cycle is
       50.54 % at 5.07 GHz and 50.54 % at 3.39 GHz at tt_25c (band 2), 50.01 % at 4.75 GHz and
       50.31 % at 3.60 GHz at ss_125c (band 0), and 50.49 % at 4.85 GHz and 50.53 % at 3.03 GHz
       at ff_m40c (band 7). At 4.0 GHz the same run gives 50.49, 50.18 and 50.44 %. Met. With
       the AC-coupled buffer the blocks bench gives 50.05, 49.74 and 50.19 % at 4.0 GHz (CI run
       of commit 52cb350); case r11 was not run again.
   * - C1
     - Injection cannot be switched off, so a band search with INJ_EN low sees REF edges forced
       into the ring whenever the SEL window opens.
     - high
     - INJ_EN enters the decode of select_logic ahead of the window flip-flop. While it is low
       SEL stays low, and WIN and FB still pulse once every N cycles.
     - ``benches/select_ring.sp`` through ``divsel.ring_select`` (ring level, refbuf, divider
       and select_logic on transistors, schematic, 2 ps step limit, ``make review`` case
       ``c1r19``). Injection is off and the reference period is 1.25 times N nominal ring
       periods, in a band that puts the ring near N times 250 MHz at VCTRL 0.3 V. The count per
       reference period must be the free-running ring's and not N, SEL must stay low, and WIN
       and FB must pulse once after the divider's release. Met in every mode at every corner,
       rerun with the REF shaper on VDDREF (R19). Ring cycles counted against the free-running
       count, N = 16/12/10: 20/20.20, 15/14.52, 12/12.22 at tt_25c, 20/20.44, 15/14.57,
       13/12.69 at ss_125c and 20/20.23, 16/15.54, 13/12.63 at ff_m40c (ring 21 to 30 % fast).
       SEL stayed below 10 mV, and WIN and FB pulsed once each.
   * - R12
     - SEL opened only 51 to 60 ps before the replaced edge at ss_125c, so a REF_R edge that
       leads by more is overtaken by SEL's own rise and injection-on runs away.
     - high
     - The window state is registered on CK one period early, so the window is CK's low half
       delayed by a tapered driver chain (four stages to SELB, five to SEL, 40-fin output
       devices). A REF_R edge T/8 ahead of the free-running edge now sets the injected edge.
     - ``benches/select.sp`` through ``divsel.select_window`` (divider, select_logic, stage 1
       with its ring load, REF_R T/8 early, schematic). The window opens 92.9/203.9 ps (ss_125c),
       105.4/219.6 ps (tt_25c) and 111.7/221.2 ps (ff_m40c) ahead of the replaced edge at
       4.2/2.4 GHz, and the injected edge follows REF_R within 0.5 ps everywhere. The transistor
       loop at ss_125c with injection switched on at a 30 ps error (``make capture``, schematic,
       56 cycles, 1021 transistors, 1793 CPU s, run on commit 2392e92) locks: the right count
       in every cycle, the right correction sign, SEL ahead of REF_R by at least 50.9 ps, and
       the error falls from its 33.4 ps peak to a settled 0.12 ps (mean of the last five
       cycles, still closing on it by 0.04 ps a cycle), against -0.48 ps at the secant's
       equilibrium. An earlier 14-cycle run had stopped at 12.6 ps.
   * - R19
     - The window closed 25 ps before the next edge of the same polarity, so the opposite edge
       at T/2 waited for it, and a REF-clocked INJ_EN could cut a window short.
     - critical
     - The window lies between the ring's opposite edges. The opening margin after the
       previous opposite edge is 48.1/54.0 ps (ss_125c), 37.6/41.8 ps (tt_25c) and 29.5/31.4 ps
       (ff_m40c) at 4.2/2.4 GHz, the closing margin before the next one 36.0/112.3,
       51.3/127.3 and 63.2/142.2 ps (``benches/select.sp``, schematic). INJ_EN is sampled with
       the window state, so a fall in the middle of a window leaves it whole (checked at 4.2 GHz).
       The REF shaper and its cap banks run on VDDREF, 1 kohm from VDDR with 40 pF
       (``circuits/ref_supply.sp``), so REF_R edges no longer draw their charge from VDDR.
     - ``benches/select_ring.sp`` through ``divsel.ring_select`` after each C1 run (schematic,
       same bands, ``make review`` case ``c1r19``): three reference cycles with injection on, the
       S1P half period after each injected edge within 2 ps of the ring's own. INJ_EN rises after
       the divider's release, and REF_R is aimed 2 ps ahead of the free-running edge at the first
       window after it. With the shaper on VDDREF the ring's slip at a REF_R edge with injection
       off is within 0.16 ps in every mode and corner (3.5 to 8.1 ps on VDDR). Not met as
       written: the S1P half period after the injected edge is still long by 5.3/7.6/9.4 ps
       (N = 16/12/10) at tt_25c, 5.9/7.8/9.2 ps at ss_125c and 5.0/7.0/9.0 ps at ff_m40c, worst
       of three edges. The window is not the cause (stage 1's opposite-edge delay moves by at
       most 1.4 ps), and neither is the rest of the ring: the half period of the S1P and S1N
       crossing after the injected edge is within 1.4/1.9/1.5 ps (N = 16/12/10, worst corner)
       of the free-running one, and at the S2 crossing, which drives CLK, within 0.8/1.2/1.9
       ps. The S1P figure holds the injected edge's own skew between its rails, which grows
       as REF_R falls under VDDR (design failures, Divider, select logic and trim). The
       injected edges fell between 11.8 ps early and 18.4 ps late (the first edge at ff_m40c,
       N = 10), since the aim still assumes REF_R at VDDR. The case now also prints stage 1's
       rail skew after each injected edge against free run (``make review`` on commit 2e5c4c7):
       S1N falls 11.2/14.6/17.9 ps (N = 16/12/10) late against S1P's rise at tt_25c,
       13.0/16.4/18.4 ps at ss_125c and 10.1/13.1/14.7 ps at ff_m40c, because the shaper drops
       REFB_R about 20 ps ahead of REF_R. A second banked shaper stage matched the skew within 1.2 ps at
       every corner and mode in scratch runs, but left the S1P half period long by 2.7 to
       4.8 ps at ff_m40c (N = 12 and 10) and 3.2 ps at tt_25c (N = 10), where SEL and SELB
       cross 12 ps apart at the window's close, and moved R2's null by 9 to 17 ps, so it was
       not taken in (design failures, Divider, select logic and trim).
       The two-stage shaper is now in the core (``circuits/ref_shaper.sp``), SEL and SELB
       close together, the close waits longer (a 40 nm, 1-fin pull-up on ``sa``), and the mux's
       reference-path NMOS has 38 fins for REF_R's lower high level. The case now makes a second
       injection run with the train moved so that each injected S1 crossing lands on the
       free-running one, as the calibration holds it. ``make review`` cases r2 and c1r19 on the
       circuits of commit a7017ac (schematic, 1720 CPU s for the three corners): S1P's half period after the injected edge, worst of three edges, is -0.66,
       +0.22 and +0.60 ps (N = 16, 12, 10) at tt_25c, -0.66, -0.15 and +0.33 ps at ss_125c and
       -0.12, +0.98 and +2.29 ps at ff_m40c. Stage 1's rail skew after the injected edge lies
       within 1.57 ps of free run and the S2 crossing's half period within 0.46 ps everywhere,
       SELB rises 1.2 to 2.5 ps before SEL falls at the close, and the ring's slip at a REF_R
       edge with injection off is within 0.35 ps. Met in eight of the nine cases. At ff_m40c,
       N = 10, the half period is 0.29 ps over, and it stays in ``signoff/pending``
       (``select_half_period``).
   * - C2
     - The sampler runs every ring cycle, so decisions outside the SEL window overwrite the one
       that matters.
     - high
     - CK and D pass identical NAND gates armed by WIN. An arm latch opens them when WIN rises
       and closes them once WIN is low and the arbiter has decided, so only the first edge pair
       of the window is decided, even if WIN closes before it. An SR latch behind buffers holds
       Q until the next window's decision (``circuits/bb_sampler.sp``).
     - ``benches/sampler.sp`` through ``sampbuf.sampler_hold`` (schematic, 4 GHz VDDR-swing
       edges through 200 ohm, WIN from a one-fin driver once per 4 ns): four windows with CK
       lagging +3, -3, +3, -3 ps and the edges between windows leading 15 ps the other way.
       Q is 1, 0, 1, 0 and moves only at the window's edge at tt_25c, ss_125c and ff_m40c; the
       null searches below check the same in every window. WIN opening from 15 to 120 ps ahead
       of the edges, or closing 40 ps before them, still gives the right decision at 4.2 GHz
       (and at 2.4 GHz at ss_125c). Supply power 1.23, 1.12 and 1.48 µW. Met.
   * - R21
     - Calibration nulls the injected edge against the replica, not against stage 1's own
       free-running edge, so stage 1 against replica mismatch and the sampler's offset leave
       about 2.2 ps sigma, about 5 ps on the worst of 30 seeds.
     - medium-high
     - OFS trims the sampler's balance by about +-6 ps in 16 codes, and lemclk_ctrl sets it by
       successive approximation with injection off, when S1P and S1R are the same ring edge.
       The sampler's enable is WIN, which does not depend on INJ_EN.
     - The OFS sweep is in the blocks bench at every corner (schematic, CI run): the null runs
       monotonically from -6.4 to +5.8 ps (tt_25c), -8.0 to +7.3 ps (ss_125c) and -5.4 to +4.9 ps
       (ff_m40c). On five fixed seeds at tt_25c (sampler alone, delvtrand at vt_sigma) the null
       at code 8 was -0.80, +0.97, -2.07, -2.22 and +1.39 ps, and OFS codes 9, 7, 11, 11 and 7
       brought each within 0.37 ps. The mismatch bench (CI run of commit ed780dd, schematic,
       30 fixed seeds at tt_25c, delvtrand at vt_sigma on every device of the ring, out_buf and
       bb_sampler) gives 2.39 ps sigma and 4.58 ps on the worst seed between S1P and S1R at the
       sampler with OFS at code 8, and every seed lies inside the OFS range. After OFS plus one
       trim step the worst seed leaves 1.63 ps against 1.5 (seed 6, whose offset falls in a
       mismatched 1.77 ps step at the 7 to 8 carry). Not met; three sampler attempts are in
       ``doc/failures.md`` and the row is ``s1p_s1r_offset`` in pending. Rerun in the CI run of
       52cb350, with the fingered ring and OFS loads whose carries step evenly without
       mismatch (R30): the ring offset S1P - S1R is 1.25 ps sigma (1.94 before), the offset at
       the sampler with OFS at code 8 2.22 ps sigma and 5.85 ps on the worst seed, and after
       OFS plus one trim step the worst seed leaves 1.54 ps. Not met (a fourth attempt).
       In the CI run of commit f203117 it left 1.33 ps, and in the CI run of commit 690cdd4
       1.31 ps (seed 23 before OFS at -5.49 ps). Met.
   * - C3
     - The replica's outputs lacked the bank and stage-2 load of stage 1, so S1R led S1P by up to
       35 ps.
     - high
     - Each replica output carries a cap_bank on the same BAND and a ring_stage input, as stage 1
       does (``circuits/ring.sp``).
     - ``make review`` case c3 (schematic, ``benches/ring_tune.sp``, ring level with the REF
       reshaper on VDDR): each mode's band and VCTRL as the blocks bench finds them, SEL low
       from 0.2 ns so the ring runs free (injection off), S1P rise minus the nearest S1R rise
       at mid-swing, averaged from 0.8 to 3 ns. The table gives S1P minus S1R and the band.

       ======== ============= ============= =============
       corner   2.5 GHz (ps)  3.0 GHz (ps)  4.0 GHz (ps)
       ======== ============= ============= =============
       tt_25c   -0.39 (b7)    -0.36 (b5)    -0.31 (b2)
       ss_125c  -0.16 (b3)    -0.13 (b2)    -0.04 (b0)
       ff_m40c  -0.51 (b15)   -0.49 (b11)   -0.43 (b7)
       ======== ============= ============= =============

       S1P leads S1R by 0.04 to 0.51 ps in every mode and corner, within one trim step.
   * - C4
     - Run B started at zero offset and ended before a real offset could develop, so a wrong code
       could pass the spur row.
     - high
     - Run B starts at the VCTRL where the pump's net charge is zero at its code, and prints the
       drift of the edge offset over its last 20 cycles.
     - Loop bench, ``run_b_offset_drift_ps``. The spur is given only when the offset moves by
       at most 0.3 ps over the last 20 cycles. In this first loop run B has not settled, so no
       spur is given and the row is pending.
   * - C5
     - The Gray count and the Johnson state do not change together, so a count can be off by N.
     - high
     - A second Gray counter on the falling DIV_OUT edge. The sampled Johnson position chooses the
       counter whose edge is at least one ring cycle away, and the offset between the counters is
       learnt whenever both are safe (``rtl/lemclk_ring_count.sv``).
     - ``python3 -m lemclk.logic`` (RTL in Icarus around the Python plant, model), with an 80 ps DIV_OUT-to-counter delay and the divider's outputs swept over a
       REF period in eight steps: every point locks on the same band as the reference case, in
       2.58 µs. Met. An earlier plant took DIV_OUT from the top Johnson bit instead of JS0, and
       the windows then read ±16 off. ``tests/test_ring_count.py`` (Icarus, RTL): with DIV_OUT
       200 ps behind JS, every window is within ±1 of the ring's own count at 0.6 to 1.4 times
       N·REF in all three modes, and the rising counter alone is 16 off.
   * - R13
     - One pump setting spreads the injection-on bandwidth from 1.16 MHz (ss_125c) to 6.1 to
       6.4 MHz (ff_m40c), because Kv, the pump current and the passives all move with the
       corner. At 1.16 MHz calibration steps are too slow for a 3 µs lock.
     - high
     - ICP[1:0] scales the pump's bias current in steps of about √2 (``circuits/charge_pump.sp``),
       and lemclk_ctrl takes the code from a table by mode and band
       (``rtl/lemclk_icp_table.svh``, generated by ``lemclk/icp.py`` from the loop model, the
       measured gain near VMID of the bands the search visits and the measured pump transfer of
       every code at the three corners, kept in ``tests/cases/icp_figures.json``).
     - Model with the pump transfer and ring gain from schematic runs (``python3 -m lemclk.icp
       measure``), codes from the committed table. tt_25c, code 1: off 3.54 to 3.64 MHz at
       60.8 to 60.9°, on 3.18 to 3.27 MHz. ff_m40c, code 0: off 3.38 to 3.56 MHz at 60.4 to
       60.7°, on 4.71 to 5.00 MHz. ss_125c, code 3: off 3.70 to 3.95 MHz at 56.0 to 57.0°, on
       2.64 (N = 10), 2.49 (N = 12) and 2.44 MHz (N = 16). Every loop is inside 1 to 6 MHz with
       15 % to spare and at 55° or more, but at ss_125c the injection-on loop misses the
       2.5 MHz floor for N = 12 and 16, so the row is not met there. The blocks bench prints
       the codes and both modes for N = 10, 12 and 16 (``model_figures``); its tt_25c part
       repeats the table's figures. Unit tests in ``tests/test_icp.py``. The crossing of
       passives against transistors was not run.
   * - R22
     - A relock whose stored TRIM fails its verify repeats the whole search, 751 cycles (3.0 µs).
     - medium
     - BAND, OFS and TRIM stored per mode with the side of the null. The relock checks the band in
       one window and walks at most three bands from it. The TRIM verify walks at most three codes
       and only then searches in full (``rtl/lemclk_seq.sv``, ``rtl/lemclk_trim_cal.sv``). A
       relock with TRIM three codes off takes 481 cycles by design (1.9 µs).
     - ``python3 -m lemclk.logic`` (RTL in Icarus around the Python plant, model), ss-like loops (2.0 MHz off, 1.2 MHz on at ICP code 1, table written to code 3).
       The relock back into N = 16 finds the stored TRIM off, walks to the new code (stored TRIM
       moves by three) and locks 2.35 µs after the mode write, 0.24 step from the null. Met. At
       tt_25c the six mode changes relock in at most 2.41 µs.
   * - L1
     - A MODE write as a lock window ends: the band search reads that window (487 against 283)
       and relocks in 3.68 µs.
     - high
     - Only the window the sequencer started last counts.
     - Logic bench on 2fc06b3, every phase: 2.35 µs (model). Met.
   * - R14
     - Transistor run A began 4.8 ns after a 100 ps VDD ramp, from a VCTRL offset computed with
       the unloaded ring's gain, so its first error was 37 ps where 10 were asked and the model
       missed it by 30.5 %.
     - high
     - Runs B and A are one run that starts at the equilibrium for its code (R15), prints VDDR,
       the pump biases and the supply current of every cycle, checks that SEL leads REF_R and
       that S1P keeps its delay after REF_R, and then steps TRIM six codes (against the sign of
       the static offset) for 15 cycles. model_error_pct compares that response with
       ``model.step_response`` given the same first-cycle step (R20).
     - Runs B and A at tt_25c (schematic, 1014 transistors), started at the loop bench's
       equilibrium for TRIM 28 and rerun alone after ``circuits/ring.sp`` changed under the
       bench. SEL led REF_R by at least 96 ps and S1P's delay after REF_R moved 0.18 ps over
       cycles 2 to 21. VDDR moved 0.03 mV over run B's last 20 cycles, the pump biases VBP and
       VBN 1.9 and 1.8 mV (they settle by cycle 8). After TRIM 28 to 22 the count stayed 16 and
       every correction pulled the right way, and the model (g = 0.079 a cycle) differs from
       the response by 23.8 % over 15 cycles, against 20 %. Not met at tt_25c; ss_125c and
       ff_m40c not run.
       In the CI run of commit 690cdd4 (schematic and model) the model differs from run A by
       16.7, 4.7 and 14.5 % at tt_25c, ss_125c and ff_m40c. Met, but see R31: run A decays
       faster than the model's g.
   * - R15
     - Run B started from run A's last VCTRL, which had not settled, so its edge offset drifted
       0.6 to 3.8 ps over the last 20 cycles and no spur was given.
     - high
     - The equilibrium comes from a secant on the VCTRL drift of two five-cycle transistor runs
       at code 16, 3 ps either side of the ring bench's VCTRL, then Newton steps on that slope
       at the calibrated code (at most two more five-cycle runs). The spur is printed only when
       the edge offset moves at most 0.3 ps over run B's last 20 cycles.
     - Loop bench at tt_25c (schematic, 1014 transistors). The pair, 3 ps either side of the ring
       bench's VCTRL and 24 ps a reference period off the loop's equilibrium, drifted -265 and
       -351 uV a cycle and put the equilibrium at 0.304145 V with a static offset of -9.86 ps, so
       the stand-in calibration chose TRIM 28. The first Newton run at code 28 still drifted
       +39.6 uV a cycle (the trim curve of the trim bench misses the in-loop step) and moved the
       start by +482 uV, the second drifted +0.9 uV a cycle and moved it by +11 uV, to
       0.302945 V. Run B from there (rerun alone on the changed ring, see R14) moved its edge
       offset 0.25 ps over its last 20 cycles, so the spur is given: -35.5 dBc at TRIM 28 with
       a mean offset of -2.65 ps, and 1.57 mW (tt_25c). ss_125c and ff_m40c not run.
   * - R16
     - The behavioural ring was calibrated in a free run with the PFD possibly powered up with
       DN set, about 1 % off, and the ss_125c settling run was still moving at cycle 40.
     - medium
     - The calibration is a run of the settling deck with injection off, taking the ring's
       frequency in the middle of each reference period with UP and DN checked low, against the
       transistor loop's own tuning line. The settling run lasts as many cycles as the measured
       loop gain needs to bring 20 ps within 1 ps, plus ten (30 to 100), and starts 20 ps fast.
     - Loop bench at tt_25c: the calibration run kept UP and DN low in the middle of every
       reference period and matched the behavioural ring to the loop's tuning line
       (-6.03 GHz/V, 4.0 GHz at 0.3047 V). A check run at tt_25c started 20 ps fast and was at
       -9.5 ps after 8 cycles. The bench's settling run stopped at 44.7 ns with "timestep too
       small" at a trim bit node; rerun with the same fit and a 2 ps step limit (the retry the
       bench now makes) it went from -21.9 to -1.78 ps in 45 cycles, a settled lock by the
       check, with a final error of -1.95 ps against a pump null of +0.44 ps, 2.39 ps apart and
       still moving about 0.08 ps a cycle. Not met at tt_25c; ss_125c and ff_m40c not run.
       In the CI run of commit 690cdd4 (schematic) the settling run locks at every corner, with
       final errors of -0.67, -0.27 and -1.02 ps and 1.29, 0.78 and 1.17 ps from the pump's null
       at tt_25c, ss_125c and ff_m40c. Met.
   * - R17
     - The loop bench took 40 to 54 CPU minutes a corner with run B waiting for run A, and the
       transistor deck 1.1 million device-steps (25 to 41 CPU s) a reference cycle.
     - high
     - Runs go through a pool of ``LEMCLK_LOOP_JOBS`` workers (2 by default), one ngspice
       thread each: the secant pair, pump, trim curve and settling chain side by side, then the
       refine runs and runs B and A as one run. One preamble reference period instead of two,
       a six-run ring search instead of 18, five-cycle secant runs.
     - Device-steps a reference cycle are unchanged at the 3 ps limit: 1355 steps a cycle, 1.2
       million device-steps on the 880-transistor core of the start of this work and 1.37 million
       on today's 1014-transistor core, 37 to 69 CPU s a cycle on the loaded machine. Larger
       limits, looser tolerances, KLU and device bypass gave no usable saving (``doc/failures.md``).
       Loop bench at tt_25c with one worker: ring search 98 CPU s, secant pair 370 and 367 s,
       refine runs 278 and 296 s, pump 133 s, and 1807 CPU s up to runs B and A, which a change
       of ``circuits/ring.sp`` in the middle of the bench stopped. Runs B and A cost about 37
       cycles, so the bench is about 50 to 60 CPU minutes a corner on this load, over the 40
       minutes asked; the chain with two workers is the ring search, the pair, one or two refine
       runs and runs B and A, about 45 CPU minutes. Not met.
       In the CI run of commit 690cdd4 the loop bench took 5770, 4993 and 6991 CPU s (96, 83
       and 117 CPU minutes). Not met (``cpu_budget``).
   * - R18
     - The lock check judged the last corrections against a fitted final value 0.5 ps beyond
       the last cycles at ff_m40c and called a converging run a wrong sign.
     - medium
     - ``loop.lock_verdict`` judges each correction against the error's own settled value (the
       mean of its last five cycles, or the equilibrium before a TRIM step), calls a run settled
       only when those cycles have stopped moving, and fails a diverging run.
     - ``tests/test_loop.py``: runs converging from +20 and -57 ps, a fast-then-slow run whose
       first-order fit lies beyond its last cycles, a slow run (right sign, not settled), a slow
       run that has settled, two diverging runs, run A after a step. All pass. The loop bench
       uses it for the settling run and for run A.
   * - R20
     - A reference phase step is undone by injection within one cycle, so a model with twice
       the loop gain still agreed within 20 %.
     - high
     - The model is compared on run A's TRIM step over 15 cycles, with the rms error scaled by
       the rms of the measured response (``model_error_pct(..., relative_to="rms")``); scaled by
       the peak, a model at half the gain stays near 20 % over the cycles a run can afford.
     - ``tests/test_model.py``: on loops at 2.5, 3 and 6 MHz the model with the gain times 2 or
       0.5 differs from the nominal by more than 20 % on a TRIM step, and times 1.2 or 0.8 by
       less than 15 %; the peak scale over 10 cycles misses half the gain at 2.5 MHz. Met (model).
       The transistor side is run A's figure (R14).
   * - R23
     - The REF shaper is one ring_stage driven by full-swing REF and REFB, so REFB_R falls about
       20 ps ahead of REF_R. After an injected edge S1N then falls 10 to 18 ps late against S1P's
       rise in every corner and mode, while the sampler lines up S1P alone, so the crossing that
       stage 2 and CLK follow lands 5.4 to 9.4 ps late and the spur is -32.2, -31.5 and
       -31.1 dBc.
     - high
     - The shaper's last stage driven at VDDR-level swings, the replica trim re-centred with it,
       SEL and SELB crossing within 3 ps at the window's close, and the sampler on the buffered
       crossings of stage 1 and its replica. The sampler on the buffered crossings is built (R26).
       The REF shaper has two stages on VDDREF (``circuits/ref_shaper.sp``): a level stage on the
       full-swing REF and REFB, then a ring_load that drives REF_R and REFB_R at the ring's
       levels. SEL and SELB are matched at the close, and the replica trim sits at code 24.
     - Loop bench in the CI run of commit f203117 (schematic, transistor run B, last 20
       cycles): the spur is -43.6, -42.1 and -53.6 dBc at tt_25c, ss_125c and ff_m40c, with
       CLK_OUT's injected period 2.61, 2.87 and 1.38 ps short of its mean, the buffered S1P to
       S1R offset -0.09, -0.11 and +0.20 ps, VCTRL's ripple 0.67, 1.27 and 0.43 mV and VDDR's
       6.2, 4.7 and 10.7 mV over the reference period (``doc/datasheet.md``). The calibration
       on the buffered crossings meets the spur with the single-stage shaper, so S1P alone now
       lands 7.1 to 8.9 ps early against S1R. Met for the spur. With the two-stage shaper in
       the core (``make review`` case c1r19, schematic, see R19) stage 1's rail skew after an
       injected edge lies within 1.57 ps of free run in every mode and corner (-9.4 to -18.4 ps
       with the single-stage shaper on the same ring, rerun first), SEL and SELB cross within
       2.5 ps at the window's close (edges bench ``sel_close_skew_ps`` within 1.4 ps at 2.4 and
       4.2 GHz), and the replica trim sits at code 24, which puts the TRIM null at codes 16.9 to
       19.5 at N = 16 and 11.2 to 14.9 at N = 12 and 10 (R2). In the fresh-clone CI run of
       commit 690cdd4 (schematic, transistor run B, last 20 cycles) the spur is -50.9, -68.5 and
       -60.3 dBc at tt_25c, ss_125c and ff_m40c, CLK_OUT's injected period -0.51, +0.42 and
       -0.06 ps off its mean, S1P alone -0.37, +0.97 and -0.54 ps off S1R, VDDR's ripple 2.3, 1.5
       and 2.5 mV (6.2, 4.7 and 10.7 mV with the single-stage shaper), and TRIM at 22, 23 and 22.
       Met. R19's half period is met but at ff_m40c, N = 10.
   * - R24
     - Strobe spacing over 30 seeds was 8.81 ps (sigma 2.73) against 5. Three quarters of the
       worst seed came from the two out_buf comparators, and the ring alone gave 5.29 ps,
       because its devices have little overdrive at the 4.0 GHz point.
     - high
     - out_buf is an AC-coupled slvt inverter on each rail, self-biased through 250 kohm so that
       its input rests at its own trip point, then a latch-coupled inverter pair and the driver
       (``circuits/out_buf.sp``). The ring was not starved more lightly by VDDR alone, because
       the ring's share fell only from 1.99 to 1.81 ps sigma between VDDR 0.451 and 0.488 V,
       which puts 1.2 ps near 0.69 V (``doc/failures.md``). Instead the devices that set the
       edges in stages 1 to 4 and in the buffers are drawn as fingers, each its own device, and
       the load and balance stages, the REF shaper and the dummy buffers use ring_load and
       out_buf_load, the same cells with one device a group (``tests/test_cells.py``). The input
       NMOS went from 40 to 36 fins to match the slopes, which also raised VDDR at the 4.0 GHz
       point by about 3 %.
     - Mismatch bench at tt_25c, 30 fixed seeds, on the circuits of commit 52cb350 (schematic,
       ``make mismatch-shares`` and the bench itself). Ring draws only: 0.80 ps sigma, 2.68 ps on
       the worst seed (1.2 asked). Buffer draws only (CLK, DQS and the two dummies): 0.79 ps
       sigma, 3.34 ps on the worst seed (1.0 asked), duty cycle 49.25 to 50.69 %. Every draw:
       3.47 ps on the worst seed (sigma 1.16 ps, mean +1.24 ps) in the CI run of commit 52cb350. With every group of fingers drawn as one device the same run gives 5.81 ps
       (sigma 2.06 ps), and the ring alone 1.48 ps sigma, which the datasheet states beside the
       row. Without mismatch the blocks bench gives duty 50.05, 49.74 and 50.19 %, strobe 1.39, 0.76 and 2.11 ps,
       range, overlap and power as in the README (CI run of 52cb350). Met.
   * - R25
     - The ICP code comes from mode and band, but at the ss and -40 °C crossing the ring runs
       in band 0 as at ss_125c with two to three times its gain, so the injection-off loop sits
       at 8.1 MHz and 40.6°, and at ff with passives at +20 % the margin is 54.3°.
     - high
     - ICP from a gain that lemclk_ctrl measures in the band found, or a header whose gain does
       not move with temperature. Not built yet.
     - Planned: ``make crossings`` rerun, and logic bench cases with the ring's gain at 0.5, 1,
       2 and 3 times at one band, each ending with both modes in 1 to 6 MHz with 15 % to spare
       and 55°. Open (``crossing_loop_gain``).
   * - R26
     - With the sampler on buffered crossings and EN on the raw WIN, the gates would open while
       both buffered inputs are still high from the opposite edge, so the arbiter would decide
       its own race and TRIM would run to an end or freeze at random.
     - critical (plan text)
     - EN reaches the sampler through win_pair (WIN to a complementary VDD pair behind two long-channel
       inverters, circuits/win_pair.sp) and an out_buf_load copy, and the sampler's inputs are
       S1_BUF (out_buf on S1P/S1N in the core) and S1R_BUF (the replica's out_buf, now
       fingered).
     - Edges bench on commit c229d24 (schematic): the capture case at 4.2 and 2.4 GHz with WIN 12 to 19
       ps ahead of CK's fall and 27 to 33 ps after it, CK lagging +3, leading 0.95 T/8, +3 and
       -3 ps, decides and holds every window at tt_25c, ss_125c and ff_m40c. EN opens at least
       20.1, 28.4 and 14.3 ps after the later buffered fall and 47.7, 39.1 and 53.7 ps ahead of
       the first buffered rise. The OFS sweep is monotonic at both frequencies at every corner,
       nulls -7.10 to +6.35, -8.34 to +7.34 and -6.25 to +5.64 ps at 4.2 GHz. The loop bench
       reads its edge offset at S1_BUF and S1R_BUF and checks SAMP_Q against it in every
       transistor cycle. In the CI run of commit f203117 it found no wrong decision at any
       corner (``sampler_wrong_decisions`` 0, schematic), and the calibration took TRIM to 13 at
       every corner. Met.
       ``make trim-sweep`` (``python3 -m lemclk.loop_bench trim-sweep``) makes transistor loop
       runs at the calibrated code -3, -1, +1 and +3 and finds the transistor null where the
       runs' mean edge offset crosses zero. On the loop bench outputs of the CI run of commit
       690cdd4 (design runs, schematic, 2400, 1545 and 3391 CPU s) the null lies at codes 22.96,
       22.99 and 22.81 at tt_25c, ss_125c and ff_m40c, against calibrated codes 22, 23 and 22.
       SAMP_Q voted raise in all nine decided cycles at every code more than 0.5 ps under the
       null and lower in all nine at every code more than 0.5 ps over it, with no decision
       against its edge offset. Code 23 sat 0.03 ps over the null at tt_25c and split 5 to 4 for
       raise, and 0.14 ps over it at ff_m40c and voted lower 6 to 3. Those two lie inside the
       0.5 ps in which the sampler's null is not resolved at the loop's time step, so they are
       not judged. Met at every corner. The calibration on the model puts TRIM 0.96 and 0.81
       codes under the transistor null at tt_25c and ff_m40c, so the sweep's verdict about the
       calibrated code itself is 0 at tt_25c. That gap belongs to the model's agreement with the
       transistor loop.
   * - R27
     - The PFD has no enable, so with TRACK_EN low FB still passes and the pump pushes 3.5 to
       8 mV into the VCTRL that header_bias holds, with opposite signs either side of the
       target. A 40 mV gain step would read 18 to 40 % low.
     - high
     - pfd gains EN (TRACK_EN in the core); a NAND of RB0 and EN drives the reset, so EN low holds both
       flops reset and the reset pulse stays at 57.4 ps (57.0 before).
     - Pump and PFD bench with TRACK_EN low, REF and FB 20 or 100 ps apart on either side (schematic,
       pump.pfd_held, commit b7b7786): UP and DN stay under 12 µV at every corner, against a 57
       ps pulse with EN high. Logic bench (model, python3 -m lemclk.logic, commit 2923cef),
       start-up with the target between bands 8 and 9 at N = 16 and 10: with the push of a PFD
       without EN the band counts carry +0.65 to +0.76 % and at the tie the band found moves (8
       to 9 at N = 16, 9 to 8 at N = 10); with the PFD held reset every band count lies within
       0.88 of the ring's own count. Met.
   * - R28
     - Two short windows in 40 cycles cannot resolve the ring's gain (±36 % against the ±19 %
       between ICP codes at ss_125c, N = 10), the tap settles on (Rb + R1)·C1 and not on the
       divider's time, and indexing by gain·N puts N = 10 and 16 2.5 times apart.
     - high
     - A 100 mV tap, one 32-cycle window plus the search's last window at VMID, the step
       settled before the count, gain over N, paid for by shorter coarse search windows. Not
       built yet.
     - Planned: logic bench lock from reset at every corner and over the R8 sweep under 3 µs
       with the gain measurement, and the gain read within 10 % in the plant with R1·C1's tail.
       Open (``gain_measurement``).
   * - R29
     - ICP is chosen once and held, so a cold start held into a hot lock falls under 1 MHz, and
       a hot start held into the cold runs 8.1 MHz and 40.6° in every relock.
     - high
     - The gain is measured again in every relock, the datasheet gives the temperature drift
       allowed in lock, and a register bit requests a relock. Not built yet.
     - Planned: logic bench relock after the plant's gain moves 2.8 times at one band, and a
       model table of bandwidth against temperature drift from each start. Open (``relock_gain``).
   * - R30
     - With the sampler on buffered crossings, OFS must also cancel the two buffers' mismatch:
       at 1.0 ps for the pair the offset's sigma would be about 2.6 ps and the worst seed about
       5 ps, against OFS's reach of +4.9 to +5.8 and -5.4 to -6.4 ps.
     - medium
     - Each OFS bit's inverter now scales its pull-down with its load, so each bit acts as that
       many copies of the LSB, and the loads are slvt, whose charge moves about half as much
       with a threshold draw as rvt's (``circuits/bb_sampler.sp``). Without mismatch the carries
       step 0.94, 0.85 and 0.94 ps against a mean step of 0.90 ps at the bench's VDDR, and the
       reach from code 8 is +5.7 to +7.6 and -6.2 to -8.4 ps over the corners (edges bench at
       VDDR 0.5 V). The fifth bit was not built.
     - Mismatch bench on commit fce38d5 (schematic, 30 fixed seeds at tt_25c, the sampler on the
       buffered crossings, both buffers mismatched, python3 -m lemclk.mismatch): the offset at
       the sampler with OFS at code 8 is 1.60 ps sigma and 3.95 ps on the worst seed (seed 5),
       every seed lies at least 2.39 ps inside the nulls of codes 0 and 15, whose reach from
       code 8 is at least -6.29 and +5.46 ps, and after OFS plus one trim step the worst seed
       leaves 1.33 ps (seed 12, at most 1.5). No fifth bit was needed. The CI run of commit
       f203117 gave the same figures (1.60 ps sigma, 2.39 ps spare, 1.33 ps).. With the two-stage REF shaper
       the seeds' draws all move, and the mismatch bench on commit a85c8f3 (design run,
       schematic) covers all 30 seeds with 0.72 ps spare and leaves 1.31 ps after OFS plus one
       trim step. The spare is under the 1 ps asked, so R30 is open again (``ofs_reach_spare``).
       The CI run of commit 690cdd4 gives the same figures. A fifth OFS bit at the same step
       (five bits about code 16, 0.85 ps, every load built from 3-fin unit fingers) was built on
       a branch and run at tt_25c only (design runs, schematic): nulls -13.5 to +13.1 ps with
       every carry within 0.06 ps of the mean step, all 30 seeds covered with 4.07 ps to spare
       and 1.29 ps left after OFS and one trim step. It is now in the core. In the CI run of
       commit 37b57d7 (schematic) the mismatch bench covers all 30 seeds with 4.07 ps to spare
       and the OFS nulls run from -13.5 to +13.1, -17.8 to +14.9 and -12.0 to +11.5 ps at
       tt_25c, ss_125c and ff_m40c, monotonic at every corner. The own row ``ofs_reach_spare``
       holds the 1 ps; 1.29 ps is left after OFS and one trim step. Met (that CI run failed
       only its fault check at ff_m40c, mended since, doc/failures.md).

   * - R31
     - The transistor loop's response to run A's TRIM step decays faster than the model's
       injection-on gain g, so the bandwidth row, judged on the model, understates the
       transistor loop's bandwidth (0.115, 0.097 and 0.19 against 0.081, 0.066 and 0.125 in the
       CI run of commit 75ac630).
     - high
     - The ring's gain measured with the pump held and VCTRL stepped, with injection on and off,
       and the model carrying what it shows; run A's own bandwidth printed and held in 1 to 6 MHz.
       Built: the loop bench runs a held pair (PFD enable tied low, VCTRL 1 mV either side of
       the secant's equilibrium, injection on, 6 cycles) and builds its injection-on model on
       the gain that pair gives; run A runs beside run B and its response is A less B; it prints
       run A's decay (fitted to zero), the bandwidth that decay gives and the model's g against
       it, held by the own rows ``transistor_bandwidth`` (1 to 6 MHz), ``model_gain_agreement``
       (within 10 %) and ``model_step_agreement`` (at most 10 %). The pump's code 0 moved down
       to 0.57 of code 1 so that ff_m40c sits under 5.2 MHz. ``make step-signs`` steps TRIM
       both ways at two sizes, and ``make off-step`` runs the loop with injection off once.
     - Cause (doc/failures.md, ``make injection``, design runs, schematic): not an edge that
       leaves part of the error in place, since the held injection-on error settles within one
       cycle, but the first ring period after the injected edge, which moves 1.29, 0.73 and
       1.11 ps per mV of VCTRL against 0.37, 0.22 and 0.47 ps for every other period. The
       injection-on gain is 1.28, 1.26 and 1.17 times the free-running one; the pump gives the
       same current within 2 % on either side of zero lead. In the CI run of commit 3cf4a8f
       (SIGNOFF PASS, schematic) the held pair gives 7.31, 4.22 and 9.03 ps per mV at tt_25c,
       ss_125c and ff_m40c, the model's g lies -5.6, -2.9 and -6.6 % from run A's decays of
       0.1038, 0.0778 and 0.1219 a cycle, the model's step differs from run A's by 3.1, 1.9 and
       3.9 %, and run A's decay as a crossover is 4.14, 3.10 and 4.86 MHz, ff_m40c 19 % under
       6 MHz (5.50 MHz in the CI run of commit b876f40, before code 0 moved). ``make
       step-signs`` at tt_25c (design run after commit 7386973, schematic): TRIM stepped by -6,
       -3, +3 and +6 codes moves the first cycle 0.830, 0.827, 0.842 and 0.845 ps per code, and
       the model's step differs by 2.95, 2.92, 5.04 and 3.12 %. ``make off-step`` at tt_25c
       (design run on commit 3cf4a8f, schematic, 1612 CPU s): the model, started from the run's
       filter state at cycle 12, lies within 1.64 % of the peak of the transistor loop's
       injection-off response over cycles 12 to 39. Closed. The
       blocks bench's bandwidth rows and the ICP choice on the measured gain belong to R28
       (``gain_measurement``).
   * - R32
     - CI took 87 minutes and 482 CPU minutes on 8 cores of one machine, 72 % of its 120-minute
       limit, and could not land on 2 cores.
     - high
     - CI within 200 CPU minutes and 45 minutes on 8 cores, with device-steps recorded beside
       CPU. Built in part: run A beside run B, one slot queue with the loop's chain first, and
       the CPU and steps of every loop run in the README.
     - The CI run of commit 690cdd4 took 99.7 minutes and 457.8 CPU minutes with design runs
       beside it, that of 37b57d7 71.4 minutes and 361.7 CPU minutes on an otherwise idle
       machine, and that of a126d30, with the held pair of R31 in the loop bench, 86.5 minutes
       and 387.0 CPU minutes (its mismatch bench stopped early). The CI run of commit 1fd9757,
       on the machine that lands the project, took 110 minutes and failed: the edges bench at
       tt_25c waited for ngspice slots past its 30 minutes. Since commit b876f40 run A runs
       beside run B (A less B as its response), so the chain ends in a 29-cycle run instead of
       a 43-cycle one, and ngspice runs wait in one queue with the loop's chain first
       (``doc/failures.md``, Run A beside run B, Edges bench cut off). The CI run of b876f40
       took 87.1 minutes and 598.9 CPU minutes, and that of 3cf4a8f, on the same time steps
       but for one settling run, 63.1 minutes and 423.9 CPU minutes: the same steps took about
       37 % more CPU seconds on the first day. The loop bench's chain at ff_m40c is 148 640 steps,
       54 CPU minutes in the run of 3cf4a8f. Open, with its attempts (``cpu_budget``).
   * - R33
     - The logic's power is 0.71 and 1.13 mW from the flow's default activity, 2.4 to 3.8
       times the plan's 0.3 mW, and not a measured activity.
     - medium
     - Power from the routed netlist with the logic bench's own VCD, and the parts idle in lock
       clock-gated. Not built yet.
     - Planned: the flow bench prints the power in lock and over a lock from reset at both
       libraries. The CI run of commit 690cdd4 gives 0.72 and 1.15 mW at the default activity
       (layout). Open (``logic_power_activity``).
   * - R34 to R37
     - The duty and quadrature correction of the plan (out_buf_trim and duty_det): an XOR
       detector that reads the falling edges too (R34), a CHOP behind the gates (R35), a trim
       whose load moves the loop's static offset (R36), and a correction too slow to simulate
       decision by decision (R37).
     - high to medium
     - Rising-edge detector with CHOP ahead of the gates, a trim with a constant load, and
       averagers taken from a few periods. Not built yet.
     - Planned: the per-seed correction tables on the logic bench and one whole transistor
       correction at tt_25c. Open (``duty_correction``).
