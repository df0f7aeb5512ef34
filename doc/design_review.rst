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
     - A 4-bit Gray counter on DIV_OUT and the Johnson state JS[7:0], both synchronised into REF.
       The divider brings its eight state bits out (``circuits/divider.sp``).
     - Planned: logic bench around the model with DIV_OUT at 0.6, 0.97, 1.0, 1.03 and 1.4 times the
       reference. Not built yet (``logic_sequencer`` in pending).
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
       level (see ``doc/failures.md``).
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
     - ``benches/ring_start.sp`` through ``make review`` (schematic, band 8, VCTRL 0.3 V, START
       released at 10 ns). At tt_25c the ring made 185 crossings in 50 ns from a VDD ramp with
       no initial conditions and 188 from the latched common-mode pattern, 157 of each after
       START. The first cut, before the REF reshaper, gave 128 (ss_125c) and 286 (ff_m40c)
       from the ramp. The latched case at ss_125c and ff_m40c and the reshaped ring at those
       corners were not run.
   * - R6
     - LOCK waited for alternating sampler decisions, which never come in a noiseless run.
     - high
     - LOCK on the right count with calibration done, loss of lock on a count error or a
       two-code drift.
     - Planned: logic bench cases with a frozen residual and a three-step drift. Not built yet.
   * - R7
     - Calibration stepped faster than the tracking loop moves the edge the sampler sees.
     - high
     - Successive approximation with three injection-on time constants of wait per step.
     - Planned: logic bench around the model with tracking at 1, 2 and 3 MHz. Not built yet.
   * - R8
     - A 32-cycle count resolves 3 %, so the search can pick a band that cannot reach the target.
     - medium
     - Ring cycles counted from the Johnson state, a neighbour-band check, 50 % band overlap by
       design.
     - Band overlap is printed by the blocks bench at every corner: 157 % at tt_25c, 60 % at
       ss_125c and 255 % at ff_m40c (schematic). The logic bench sweep is planned and not built
       yet.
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
     - ISF on the ring alone, mismatch on ring and out_buf only.
     - Not built yet (``isf_script`` and ``mismatch_bench`` in pending).
   * - R11
     - A VDD-threshold inverter on a VDDR node skews the duty cycle to about 44.7 %.
     - medium
     - out_buf converts the complementary pair at its crossing before the inverter chain.
     - Ring and buffers at both ends of the VCTRL range in the 4 GHz band, ``make review``. On
       the ring before its last changes (schematic) the duty cycle was 50.50 and 50.54 % at
       VCTRL 0.1 and 0.5 V at tt_25c, 50.03 and 50.33 % at ss_125c and 50.40 and 50.48 % at
       ff_m40c. The blocks bench gives 50.49, 50.18 and 50.44 % at 4.0 GHz on the final ring.
       The two ends were not rerun on the final ring.
   * - C1
     - Injection cannot be switched off, so a band search with INJ_EN low sees REF edges forced
       into the ring whenever the SEL window opens.
     - high
     - Planned: INJ_EN into select_logic, holding SEL on the ring while it is low. The first
       loop always runs with injection on, so no run depends on it yet.
     - Still open, in pending as ``select_injection_off``.
   * - C2
     - The sampler runs every ring cycle, so decisions outside the SEL window overwrite the one
       that matters.
     - high
     - Planned: gate the sampler's clock and data with matched SEL gates and hold Q until the
       next window.
     - Still open, in pending as ``sampler_window``.
   * - C3
     - The replica's outputs lacked the bank and stage-2 load of stage 1, so S1R led S1P by up to
       35 ps.
     - high
     - Each replica output carries a cap_bank on the same BAND and a ring_stage input, as stage 1
       does (``circuits/ring.sp``).
     - In the ring bench the free-running S1P leads S1R by 0.14 to 0.55 ps at tt_25c over every
       band and VCTRL (schematic). The check in all three modes at every corner was not run.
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
     - Planned: a second Gray counter on the other DIV_OUT edge, chosen by the sampled state.
     - Not built yet, in pending under ``logic_sequencer``.
