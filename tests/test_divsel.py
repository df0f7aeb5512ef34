import numpy as np
import pytest

from lemclk import divsel, measure
from lemclk.measure import MeasureError

PS = 1e-12
VDD = 0.7


# Johnson sequences

def test_johnson_counts_through_all_states_once():
    sequence = divsel.johnson(5)
    assert sequence[:3] == ["00000", "10000", "11000"]
    assert sequence[5] == "11111"
    assert len(set(sequence)) == 10


def padded(stages, cycles=2, before=("00000000",)):
    states = [s + "0" * (8 - stages) for s in divsel.johnson(stages)] * cycles
    return list(before) + states


@pytest.mark.parametrize("ratio", [10, 12, 16])
def test_sequence_check_passes_a_clean_count(ratio):
    assert divsel.sequence_check(padded(ratio // 2), ratio)


def test_sequence_check_catches_a_skipped_state():
    states = padded(5)
    del states[4]
    assert not divsel.sequence_check(states, 10)


def test_sequence_check_catches_an_inactive_bit_set():
    states = padded(5)
    states[6] = states[6][:7] + "1"
    assert not divsel.sequence_check(states, 10)


def test_sequence_check_rejects_garbled_states():
    with pytest.raises(MeasureError):
        divsel.sequence_check(["0000x000"], 10)
    with pytest.raises(MeasureError):
        divsel.sequence_check([], 10)


def test_cycles_to_legal_counts_illegal_states():
    states = ["01100100", "00110010", "10011001"] + divsel.johnson(8)
    assert divsel.cycles_to_legal(states) == 3
    assert divsel.cycles_to_legal(["01010101"] * 4) is None


def test_sample_states_reads_bits_before_each_clock_rise():
    t = np.arange(0, 1000) * PS
    clock = np.where((t % (200 * PS)) < 100 * PS, 0.0, 0.5)
    bit0 = np.where(t > 350 * PS, VDD, 0.0)
    bits = np.column_stack([bit0] + [np.zeros_like(t)] * 7)
    states = divsel.sample_states(t, clock, bits, VDD)
    assert states == ["00000000", "00000000", "10000000", "10000000", "10000000"]


# trim curve

def test_trim_analysis_of_an_even_curve():
    delays = 40 + 0.85 * np.arange(32)
    report = divsel.trim_analysis(delays)
    assert report["step_max_ps"] == pytest.approx(0.85)
    assert report["step_min_ps"] == pytest.approx(0.85)
    assert report["range_minus_ps"] == pytest.approx(16 * 0.85)
    assert report["range_plus_ps"] == pytest.approx(15 * 0.85)
    assert report["monotonic"]


def test_trim_analysis_finds_a_large_major_carry_step():
    delays = 40 + 0.8 * np.arange(32)
    delays[16:] += 0.5
    report = divsel.trim_analysis(delays)
    assert report["step_max_ps"] == pytest.approx(1.3)
    assert report["monotonic"]


def test_trim_analysis_catches_a_non_monotonic_curve():
    delays = 40 + 0.8 * np.arange(32)
    delays[8:] -= 1.0
    report = divsel.trim_analysis(delays)
    assert not report["monotonic"]
    assert report["step_min_ps"] == pytest.approx(-0.2)


@pytest.mark.parametrize("delays", [np.arange(31.0), [1.0] * 31 + [np.nan], [[1.0] * 32], "garbled"])
def test_trim_analysis_rejects_garbled_curves(delays):
    with pytest.raises((MeasureError, ValueError)):
        divsel.trim_analysis(delays)


# SEL window

def square(t, rises, falls, high):
    """A wave that is high from each rise to the next fall."""
    wave = np.zeros_like(t)
    for rise in rises:
        later = [f for f in falls if f > rise]
        wave[(t >= rise) & (t < (later[0] if later else t[-1] + 1))] = high
    return wave


def window_waves(open_at=400 * PS, close_at=560 * PS, skew=3 * PS, ref_at=470 * PS, delay=30 * PS,
                 period=240 * PS, injected_late=0.0):
    """CK (S4N) rising at 0, 240, 480, ... ps; SEL open from open_at to close_at; S1P follows
    CK by delay, except in the window where it follows REF_R by delay plus injected_late."""
    t = np.arange(0, 2600) * 0.5 * PS
    ck_rises = np.arange(0, 1300 * PS, period)
    ck = square(t, ck_rises, ck_rises + period / 2, 0.5)
    sel = square(t, [open_at], [close_at], VDD)
    selb = VDD - square(t, [open_at + skew], [close_at + skew], VDD)
    s1p_rises = [r + delay for r in ck_rises if not open_at < r < close_at] + [ref_at + delay + injected_late]
    s1p = square(t, sorted(s1p_rises), ck_rises + period / 2 + delay, 0.5)
    ref = square(t, [ref_at], [], 0.5)
    win = square(t, [open_at + 2 * PS], [close_at + 2 * PS], VDD)
    return t, ck, sel, selb, s1p, ref, win


def test_window_margins_against_the_ring_edges():
    # CK falls at 360 and 600 ps and rises at 480; the replaced edge is 510 ps
    t, ck, sel, selb, s1p, ref, win = window_waves()
    report = divsel.window_margins(t, ck, sel, selb, s1p, ref, VDD, win=win)
    assert report["open_after_opposite_ps"] == pytest.approx(40, abs=1.0)
    assert report["open_before_replaced_ps"] == pytest.approx(107, abs=1.0)
    assert report["close_after_replaced_ps"] == pytest.approx(50, abs=1.0)
    assert report["close_before_opposite_ps"] == pytest.approx(37, abs=1.0)
    assert report["selb_open_skew_ps"] == pytest.approx(3, abs=1.0)
    assert report["ref_lead_ps"] == pytest.approx(10, abs=1.0)
    assert report["capture_error_ps"] == pytest.approx(0, abs=1.0)
    assert report["stage_delay_ps"] == pytest.approx(30, abs=1.0)
    assert report["win_open_after_opposite_ps"] == pytest.approx(42, abs=1.0)


def test_window_margins_use_the_earlier_line_against_the_opposite_edge():
    # SELB now switches first, so it sets the opening margin and SEL the lead
    t, ck, sel, selb, s1p, ref, win = window_waves(skew=-6 * PS)
    report = divsel.window_margins(t, ck, sel, selb, s1p, ref, VDD)
    assert report["open_after_opposite_ps"] == pytest.approx(34, abs=1.0)
    assert report["open_before_replaced_ps"] == pytest.approx(110, abs=1.0)
    assert report["close_before_opposite_ps"] == pytest.approx(40, abs=1.0)


def test_window_margins_against_the_stage_one_fall():
    # S1P falls through its mid level at 390 ps
    t, ck, sel, selb, s1p, ref, win = window_waves()
    report = divsel.window_margins(t, ck, sel, selb, s1p, ref, VDD)
    assert report["open_after_s1p_fall_ps"] == pytest.approx(10, abs=1.0)
    assert report["s1p_rebound_mv"] == 0.0

    # SEL opens as S1P falls, and the handoff lifts S1P 20 mV back from 10 mV under its mid level
    t, ck, sel, selb, s1p, ref, win = window_waves(open_at=388 * PS)
    s1p = s1p.copy()
    s1p[(t >= 390 * PS) & (t < 391 * PS)] = 0.24
    s1p[(t >= 391 * PS) & (t < 392 * PS)] = 0.26
    report = divsel.window_margins(t, ck, sel, selb, s1p, ref, VDD)
    assert report["open_after_s1p_fall_ps"] == pytest.approx(-2, abs=1.0)
    assert report["s1p_rebound_mv"] == pytest.approx(20, abs=0.1)
    assert report["s1p_rebound_from_mid_mv"] == pytest.approx(-10, abs=0.1)


def test_window_margins_see_an_edge_set_by_sel():
    t, ck, sel, selb, s1p, ref, win = window_waves(injected_late=12 * PS)
    report = divsel.window_margins(t, ck, sel, selb, s1p, ref, VDD)
    assert report["capture_error_ps"] == pytest.approx(12, abs=1.0)


def test_window_margins_fail_on_a_window_past_the_opposite_edge():
    t, ck, sel, selb, s1p, ref, win = window_waves(close_at=620 * PS)
    with pytest.raises(MeasureError):
        divsel.window_margins(t, ck, sel, selb, s1p, ref, VDD)


@pytest.mark.parametrize("case", ["no_ref", "ref_outside", "truncated", "garbled"])
def test_window_margins_reject_bad_runs(case):
    t, ck, sel, selb, s1p, ref, win = window_waves()
    if case == "no_ref":
        ref = np.zeros_like(t)
    elif case == "ref_outside":
        t, ck, sel, selb, s1p, ref, win = window_waves(ref_at=300 * PS)
    elif case == "truncated":
        keep = t < 590 * PS
        t, ck, sel, selb, s1p, ref = (x[keep] for x in (t, ck, sel, selb, s1p, ref))
    else:
        sel = sel.copy()
        sel[5] = np.nan
    with pytest.raises(MeasureError):
        divsel.window_margins(t, ck, sel, selb, s1p, ref, VDD)


def verdict_input(**changes):
    margins = {"open_after_opposite_ps": 30.0, "close_before_opposite_ps": 40.0, "ref_lead_ps": 30.0,
               "period_ps": 240.0, "capture_error_ps": 0.3}
    margins.update(changes)
    return margins


def test_window_verdict():
    assert divsel.window_verdict(verdict_input())
    assert not divsel.window_verdict(verdict_input(open_after_opposite_ps=24.0))
    assert not divsel.window_verdict(verdict_input(close_before_opposite_ps=12.0))
    assert not divsel.window_verdict(verdict_input(capture_error_ps=-2.5))
    assert not divsel.window_verdict(verdict_input(ref_lead_ps=15.0))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_select_figures_pick_the_worst_frequency(order):
    values = [{"open_after_opposite_ps": 27.0, "close_before_opposite_ps": 70.0, "open_before_replaced_ps": 110.0,
               "close_after_replaced_ps": 20.0, "capture_error_ps": -0.4, "selb_close_skew_ps": 1.5, "ok": True},
              {"open_after_opposite_ps": 45.0, "close_before_opposite_ps": 39.0, "open_before_replaced_ps": 96.0,
               "close_after_replaced_ps": 4.0, "capture_error_ps": 0.2, "selb_close_skew_ps": -2.5, "ok": False}]
    tags = ("4.2ghz", "2.4ghz")
    report = {f"{tags[k]}_{key}": value for k, index in enumerate(order) for key, value in values[index].items()}
    figures = divsel.select_figures(report)
    assert figures["sel_open_margin_ps"] == 27.0
    assert figures["sel_close_margin_ps"] == 39.0
    assert figures["sel_lead_ps"] == 96.0
    assert figures["sel_close_after_edge_ps"] == 4.0
    assert figures["sel_capture_error_ps"] == -0.4
    assert figures["sel_close_skew_ps"] == -2.5
    assert figures["sel_window_ok"] == 0


@pytest.mark.parametrize("skews, worst", [((1.5, -2.5), -2.5), ((-2.5, 1.5), -2.5), ((3.2, -0.4), 3.2),
                                          ((-0.4, 3.2), 3.2)])
def test_select_figures_keep_the_sign_of_the_worst_close_skew(skews, worst):
    report = {}
    for tag, skew in zip(("4.2ghz", "2.4ghz"), skews):
        report.update({f"{tag}_{key}": 30.0 for key in ("open_after_opposite_ps", "close_before_opposite_ps",
                                                          "open_before_replaced_ps", "close_after_replaced_ps")})
        report.update({f"{tag}_capture_error_ps": 0.1, f"{tag}_selb_close_skew_ps": skew, f"{tag}_ok": True})
    assert divsel.select_figures(report)["sel_close_skew_ps"] == worst

    t = np.arange(0, 1001) * PS
    current = np.full_like(t, 2e-6)
    assert divsel.cycle_charge(t, current, 100 * PS, 500 * PS) == pytest.approx(1e-15, rel=1e-3)
    with pytest.raises(MeasureError):
        divsel.cycle_charge(t, current, 2000 * PS, 500 * PS)


# C1 and R19

def ring_waves(period=250 * PS, n=16, ref_period=None, sel_leak=False, windows=True, stop=5.6e-9):
    ref_period = ref_period or 1.25 * n * period
    t = np.arange(0, int(stop / PS)) * PS
    rises = np.arange(0.31e-9, stop, period)
    s1p = square(t, rises, rises + period / 2, 0.5)
    ref_edges = [0.3e-9 + k * ref_period for k in range(int((stop - 0.3e-9) / ref_period) + 1)]
    ref = square(t, ref_edges, [e + ref_period / 2 for e in ref_edges], 0.5)
    window_starts = rises[n::n] - period / 2 if windows else []
    win = square(t, window_starts, [w + period / 2 for w in window_starts], VDD)
    fb = square(t, [w + period / 2 for w in window_starts], [w + period for w in window_starts], VDD)
    sel = square(t, window_starts, [w + period / 2 for w in window_starts], VDD) if sel_leak else np.zeros_like(t)
    return t, s1p, ref, sel, win, fb


def test_c1_check_counts_the_free_running_ring():
    t, s1p, ref, sel, win, fb = ring_waves()
    report = divsel.c1_check(t, s1p, ref, sel, win, fb, VDD, 16)
    assert report["count"] == 20
    assert report["free_running_count"] == pytest.approx(20, abs=0.1)
    assert report["free_period_ps"] == pytest.approx(250, abs=0.5)
    assert report["win_pulses"] == report["fb_pulses"] == 1
    assert report["ok"]


def test_c1_check_counts_a_faster_ring():
    t, s1p, ref, sel, win, fb = ring_waves(period=200 * PS, ref_period=5e-9)
    report = divsel.c1_check(t, s1p, ref, sel, win, fb, VDD, 16)
    assert report["count"] == 25
    assert report["ratio_to_n"] == pytest.approx(25 / 16, abs=0.01)
    assert report["ok"]


def test_c1_check_fails_on_a_sel_leak_and_on_missing_windows():
    t, s1p, ref, sel, win, fb = ring_waves(sel_leak=True)
    assert not divsel.c1_check(t, s1p, ref, sel, win, fb, VDD, 16)["ok"]
    t, s1p, ref, sel, win, fb = ring_waves(windows=False)
    assert not divsel.c1_check(t, s1p, ref, sel, win, fb, VDD, 16)["ok"]


def test_c1_check_needs_a_ring_away_from_n():
    t, s1p, ref, sel, win, fb = ring_waves(ref_period=16.5 * 250 * PS)
    with pytest.raises(MeasureError):
        divsel.c1_check(t, s1p, ref, sel, win, fb, VDD, 16)


def test_c1_check_needs_two_reference_edges():
    t, s1p, ref, sel, win, fb = ring_waves(stop=4e-9)
    with pytest.raises(MeasureError):
        divsel.c1_check(t, s1p, ref, sel, win, fb, VDD, 16)


def injected_waves(late_close=0.0, period=250 * PS, n=16, delay=30 * PS, cycles=3, lead=6 * PS,
                   windows=True, sel_late=0.0):
    """S1P rising delay after each S4N rise. REF_R leads every Nth CK rise after the START edge by
    lead, inside a SEL window from the CK fall before it to just after it, and sets that S1P rise,
    whose fall comes late_close later than half a period."""
    stop = 0.3e-9 + cycles * n * period + period
    t = np.arange(0, int(stop / PS)) * PS
    ck_rises = np.arange(0.3e-9, stop, period)
    replaced = [ck_rises[0]] + [ck_rises[k * n] for k in range(1, cycles + 1)]
    ref_edges = [replaced[0]] + [r - lead for r in replaced[1:]]
    ref = square(t, ref_edges, [e + n * period / 2 for e in ref_edges], 0.5)
    opens = [r - period / 2 + 40 * PS + sel_late for r in replaced[1:]] if windows else []
    sel = square(t, opens, [r + 40 * PS for r in replaced[1:]], VDD)
    rises = ck_rises + delay
    falls = rises + period / 2
    ck_falls = ck_rises + period / 2
    for edge in ref_edges[1:]:
        index = np.argmin(np.abs(rises - edge - delay))
        rises[index] = edge + delay
        ck_falls[index] = edge + period / 2
        falls[index] = edge + delay + period / 2 + late_close
    s1p = square(t, rises, falls, 0.5)
    s4n = square(t, ck_rises, ck_falls, 0.5)
    return t, s1p, s4n, ref, sel, period


def test_r19_check_passes_a_clean_half_period():
    t, s1p, s4n, ref, sel, period = injected_waves()
    report = divsel.r19_check(t, s1p, s4n, ref, sel, period, VDD)
    assert report["free_half_period_ps"] == pytest.approx(125, abs=0.5)
    assert report["stage_delay_ps"] == pytest.approx(30, abs=0.5)
    assert report["ref_lead_ps"] == pytest.approx([6, 6, 6], abs=0.5)
    assert len(report["half_period_error_ps"]) == 3
    assert max(abs(e) for e in report["half_period_error_ps"]) < 0.5
    assert max(abs(c) for c in report["capture_error_ps"]) < 0.5
    assert report["sel_windows"] == 3
    assert report["ok"]


@pytest.mark.parametrize("late", [5 * PS, -5 * PS])
def test_r19_check_sees_a_held_opposite_edge(late):
    t, s1p, s4n, ref, sel, period = injected_waves(late_close=late)
    report = divsel.r19_check(t, s1p, s4n, ref, sel, period, VDD)
    assert report["half_period_error_ps"][0] == pytest.approx(late / PS, abs=0.5)
    assert not report["ok"]


def test_r19_check_tells_the_phase_error_from_the_capture_error():
    t, s1p, s4n, ref, sel, period = injected_waves(lead=6 * PS)
    report = divsel.r19_check(t, s1p, s4n, ref, sel, period, VDD)
    assert report["phase_error_ps"] == pytest.approx([-6, -6, -6], abs=0.5)
    assert report["capture_error_ps"] == pytest.approx([0, 0, 0], abs=0.5)
    assert report["opposite_edge_error_ps"] == pytest.approx([0, 0, 0], abs=0.5)
    # the ring's own edge, not set by REF_R
    free = injected_waves(lead=0.0)[1]
    report = divsel.r19_check(t, free, s4n, ref, sel, period, VDD)
    assert report["phase_error_ps"] == pytest.approx([0, 0, 0], abs=0.5)
    assert report["capture_error_ps"] == pytest.approx([6, 6, 6], abs=0.5)


def test_r19_check_puts_a_late_fall_on_stage_one():
    t, s1p, s4n, ref, sel, period = injected_waves(late_close=4 * PS)
    report = divsel.r19_check(t, s1p, s4n, ref, sel, period, VDD)
    assert report["opposite_edge_error_ps"] == pytest.approx([4, 4, 4], abs=0.5)
    assert report["half_period_error_ps"] == pytest.approx([4, 4, 4], abs=0.5)


def slipping_waves(period=250 * PS, slip_rise=4 * PS, slip_fall=-3 * PS, stop=6e-9):
    """S1P and S4N whose phase moves by slip_rise at 2.0 ns and by slip_fall at 4.0 ns, the
    REF_R rise and fall; S1P follows S4N by 30 ps."""
    t = np.arange(0, int(stop / PS)) * PS
    ck = np.arange(0.3e-9, stop, period)
    ck = ck + np.where(ck > 2.0e-9, slip_rise, 0) + np.where(ck > 4.0e-9, slip_fall, 0)
    s4n = square(t, ck, ck + period / 2, 0.5)
    s1p = square(t, ck + 30 * PS, ck + 30 * PS + period / 2, 0.5)
    ref = square(t, [0.2e-9, 2.0e-9], [1.0e-9, 4.0e-9], 0.5)
    return t, s1p, s4n, ref, period


def test_reference_shift_and_free_delay_of_a_known_slip():
    t, s1p, s4n, ref, period = slipping_waves()
    assert divsel.reference_shift(t, s1p, ref, period, 1.5e-9) == pytest.approx((4 * PS, -3 * PS), abs=0.3 * PS)
    assert divsel.free_delay(t, s1p, s4n, ref, period) == pytest.approx(30 * PS, abs=0.3 * PS)


def test_reference_shift_needs_both_edges():
    t, s1p, s4n, ref, period = slipping_waves()
    with pytest.raises(MeasureError):
        divsel.reference_shift(t, s1p, ref, period, 3e-9)


def test_r19_check_sees_an_extra_window():
    t, s1p, s4n, ref, sel, period = injected_waves()
    extra = 0.3e-9 + 8.5 * period
    sel = np.maximum(sel, square(t, [extra], [extra + 100 * PS], VDD))
    report = divsel.r19_check(t, s1p, s4n, ref, sel, period, VDD)
    assert report["sel_windows"] == 4
    assert not report["ok"]


def test_r19_check_needs_a_window_at_each_reference_edge():
    t, s1p, s4n, ref, sel, period = injected_waves(windows=False)
    with pytest.raises(MeasureError):
        divsel.r19_check(t, s1p, s4n, ref, sel, period, VDD)
    t, s1p, s4n, ref, sel, period = injected_waves(sel_late=period / 2)
    with pytest.raises(MeasureError):
        divsel.r19_check(t, s1p, s4n, ref, sel, period, VDD)


@pytest.mark.parametrize("cycles", [0, 2])
def test_r19_check_needs_three_injected_edges(cycles):
    t, s1p, s4n, ref, sel, period = injected_waves(cycles=cycles)
    with pytest.raises(MeasureError):
        divsel.r19_check(t, s1p, s4n, ref, sel, period, VDD)


def release_waves(release, period=250 * PS, delay=30 * PS, first_window=18, stop=6e-9):
    t = np.arange(0, int(stop / PS)) * PS
    ck_rises = np.arange(0.36e-9, stop, period)
    s4n = square(t, ck_rises, ck_rises + period / 2, 0.5)
    s1p = square(t, ck_rises + delay, ck_rises + delay + period / 2, 0.5)
    reset_window = ck_rises[1] - period / 2 + 40 * PS
    starts = [reset_window] + ([ck_rises[first_window] - period / 2 + 40 * PS] if first_window else [])
    win = square(t, starts, [s + period / 2 for s in starts], VDD)
    rstb = square(t, [release], [], VDD)
    return t, s1p, s4n, win, rstb


def test_release_check_finds_the_first_window_after_the_release():
    t, s1p, s4n, win, rstb = release_waves(0.36e-9 + 1.4 * 250 * PS)
    report = divsel.release_check(t, s1p, s4n, win, rstb, VDD)
    assert report["after_clock_ps"] == pytest.approx(70, abs=1)
    assert report["before_ck_ps"] == pytest.approx(150, abs=1)
    assert report["window_ck_s"] == pytest.approx(0.36e-9 + 18 * 250 * PS, abs=1 * PS)


@pytest.mark.parametrize("release", [0.36e-9 + 1.13 * 250 * PS, 0.36e-9 + 1.8 * 250 * PS])
def test_release_check_rejects_a_release_near_a_ring_edge(release):
    t, s1p, s4n, win, rstb = release_waves(release)
    with pytest.raises(MeasureError):
        divsel.release_check(t, s1p, s4n, win, rstb, VDD)


def test_release_time_moves_a_late_release_into_place():
    # release 10 ps before CK, with the RSTB crossing 12 ps after its source edge
    late = 0.36e-9 + 1.96 * 250 * PS
    t, s1p, s4n, win, rstb = release_waves(late)
    source = divsel.release_time(t, s1p, s4n, rstb, VDD, late - 12 * PS)
    assert source == pytest.approx(0.36e-9 + 250 * PS + 30 * PS + 0.4 * 220 * PS - 12 * PS, abs=1 * PS)


def test_c1_check_counts_pulses_from_the_release():
    t, s1p, ref, sel, win, fb = ring_waves()
    reset = 0.5e-9
    win = np.maximum(win, square(t, [reset], [reset + 100 * PS], VDD))
    fb = np.maximum(fb, square(t, [reset + 120 * PS], [reset + 220 * PS], VDD))
    assert not divsel.c1_check(t, s1p, ref, sel, win, fb, VDD, 16)["ok"]
    assert divsel.c1_check(t, s1p, ref, sel, win, fb, VDD, 16, released=0.7e-9)["fb_pulses"] == 1
    assert divsel.c1_check(t, s1p, ref, sel, win, fb, VDD, 16, released=0.7e-9)["ok"]


def test_release_check_needs_a_release_and_a_window():
    t, s1p, s4n, win, rstb = release_waves(0.36e-9 + 1.4 * 250 * PS)
    with pytest.raises(MeasureError):
        divsel.release_check(t, s1p, s4n, win, np.zeros_like(t), VDD)
    t, s1p, s4n, win, rstb = release_waves(0.36e-9 + 1.4 * 250 * PS, first_window=None)
    with pytest.raises(MeasureError):
        divsel.release_check(t, s1p, s4n, win, rstb, VDD)


# R2 offset

def test_r2_summary_sees_the_sign_change():
    assert divsel.r2_summary({0: -13.8, 16: -0.1, 31: 12.5})["sign_change"]
    assert not divsel.r2_summary({0: 1.7, 16: 12.5, 31: 20.9})["sign_change"]


def test_r2_summary_rejects_garbled_offsets():
    with pytest.raises(MeasureError):
        divsel.r2_summary({})
    with pytest.raises(MeasureError):
        divsel.r2_summary({0: float("nan"), 31: 1.0})


def trapezoid(t, rises, falls, high=0.5, edge=20 * PS):
    """Mid-level crossings at rises and falls, linear edges of the given length."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    points.append((t[-1] + 1e-9, 0.0))
    times, values = zip(*points)
    return np.interp(t, times, values)


def crossing_waves(skew_free=-10 * PS, skew_injected=8 * PS, late=0.0, period=250 * PS, n=16, cycles=3):
    """A complementary pair whose negative rail switches skew after the positive one, except at
    the injected edges (one every n periods after 0.3 ns), where the negative rail's fall is
    skew_injected after the positive rise and both rails' next edges come late."""
    stop = 0.3e-9 + (cycles + 1) * n * period
    t = np.arange(0, int(stop / PS)) * PS
    rises = np.arange(0.3e-9, stop - period, period) + 30 * PS
    injected = [rises[k * n] for k in range(1, cycles + 1)]
    pos_falls = rises + period / 2
    neg_falls = rises + skew_free
    neg_rises = pos_falls + skew_free
    for edge in injected:
        k = int(np.argmin(np.abs(rises - edge)))
        neg_falls[k] = rises[k] + skew_injected
        pos_falls[k] += late
        neg_rises[k] += late
    positive = trapezoid(t, rises, pos_falls)
    negative = 0.5 - trapezoid(t, neg_falls, neg_rises)
    ref_edges = [0.3e-9] + [edge - 30 * PS for edge in injected]
    ref = trapezoid(t, ref_edges, [e + n * period / 2 for e in ref_edges])
    return t, positive, negative, ref, period


def test_crossing_half_periods_leaves_out_the_rail_skew():
    t, positive, negative, ref, period = crossing_waves()
    report = divsel.crossing_half_periods(t, positive, negative, ref, period)
    assert report["free_half_period_ps"] == pytest.approx(125, abs=0.3)
    # the crossing moves 9 ps later with the injected edge's skew, its fall stays
    assert report["error_ps"] == pytest.approx([-9, -9, -9], abs=0.3)


@pytest.mark.parametrize("late", [4 * PS, -3 * PS])
def test_crossing_half_periods_sees_a_late_fall(late):
    t, positive, negative, ref, period = crossing_waves(skew_injected=-10 * PS, late=late)
    report = divsel.crossing_half_periods(t, positive, negative, ref, period)
    assert report["error_ps"] == pytest.approx([late / PS] * 3, abs=0.3)


def test_crossing_half_periods_rejects_swapped_rails():
    t, positive, negative, ref, period = crossing_waves(skew_injected=-10 * PS, late=4 * PS)
    with pytest.raises(MeasureError):
        divsel.crossing_half_periods(t, negative, positive, ref, period)


@pytest.mark.parametrize("cycles", [0, 2])
def test_crossing_half_periods_needs_three_injected_edges(cycles):
    t, positive, negative, ref, period = crossing_waves(cycles=cycles)
    with pytest.raises(MeasureError):
        divsel.crossing_half_periods(t, positive, negative, ref, period)


@pytest.mark.parametrize("skew_injected", [4 * PS, 16 * PS])
def test_injected_skew_against_the_free_running_one(skew_injected):
    # S1N falls 10 ps ahead of S1P's rise in free run
    t, positive, negative, ref, period = crossing_waves(skew_free=-10 * PS, skew_injected=-skew_injected)
    report = divsel.injected_skew(t, positive, negative, ref, period)
    assert report["free_ps"] == pytest.approx(10, abs=0.3)
    assert report["injected_ps"] == pytest.approx([skew_injected / PS] * 3, abs=0.3)
    assert report["error_ps"] == pytest.approx([skew_injected / PS - 10] * 3, abs=0.3)


def test_injected_skew_of_a_negative_rail_that_falls_late():
    t, positive, negative, ref, period = crossing_waves(skew_free=5 * PS, skew_injected=-3 * PS)
    report = divsel.injected_skew(t, positive, negative, ref, period)
    assert report["free_ps"] == pytest.approx(-5, abs=0.3)
    assert report["error_ps"] == pytest.approx([8, 8, 8], abs=0.3)


def test_injected_skew_needs_paired_rails():
    t, positive, negative, ref, period = crossing_waves()
    with pytest.raises(MeasureError):
        divsel.injected_skew(t, positive, np.full_like(t, 0.5), ref, period)
    with pytest.raises(MeasureError):
        divsel.injected_skew(t, positive, negative, ref, period, injections=4)


def clock_for(t, positive_rises, period, delay=30 * PS):
    """CK (S4N) rising delay ahead of each S1P rise."""
    return trapezoid(t, positive_rises - delay, positive_rises - delay + period / 2)


@pytest.mark.parametrize("skew_injected, error", [(8 * PS, 9.0), (-20 * PS, -5.0)])
def test_crossing_phase_errors_place_the_injected_crossing(skew_injected, error):
    # free crossing halfway through the 10 ps skew, injected one halfway through its own
    t, positive, negative, ref, period = crossing_waves(skew_free=-10 * PS, skew_injected=skew_injected)
    rises = measure.crossings(t, positive, 0.25, "rise")
    errors = divsel.crossing_phase_errors(t, positive, negative, clock_for(t, rises, period), ref, period)
    assert errors == pytest.approx([error] * 3, abs=0.3)


def test_crossing_phase_errors_need_the_injected_edges():
    t, positive, negative, ref, period = crossing_waves()
    ck = clock_for(t, measure.crossings(t, positive, 0.25, "rise"), period)
    with pytest.raises(MeasureError):
        divsel.crossing_phase_errors(t, positive, negative, ck, ref, period, injections=4)
    with pytest.raises(MeasureError):
        divsel.crossing_phase_errors(t, positive, negative, np.zeros_like(t), ref, period)


@pytest.mark.parametrize("selb_after", [-3 * PS, 2 * PS])
def test_close_skews_at_each_reference_edge(selb_after):
    t, _, _, ref, period = crossing_waves()
    edges = measure.crossings(t, ref, 0.25, "rise")[1:]
    sel = square(t, edges - 60 * PS, edges + 50 * PS, 0.7)
    selb = 0.7 - square(t, edges - 60 * PS, edges + 50 * PS + selb_after, 0.7)
    assert divsel.close_skews(t, sel, selb, ref, 0.7) == pytest.approx([selb_after / PS] * 3, abs=0.3)


def test_close_skews_need_a_selb_rise():
    t, _, _, ref, period = crossing_waves()
    edges = measure.crossings(t, ref, 0.25, "rise")[1:]
    sel = square(t, edges - 60 * PS, edges + 50 * PS, 0.7)
    with pytest.raises(MeasureError):
        divsel.close_skews(t, sel, np.full_like(t, 0.7), ref, 0.7)


@pytest.mark.parametrize("skew_injected, phase, excess", [(8 * PS, 9.0, -1.0), (-20 * PS, -5.0, -15.0)])
def test_reference_path_excess_after_ref_r(skew_injected, phase, excess):
    # REF_R rises 30 ps ahead of the injected S1P rise, CK 40 ps ahead of every S1P rise
    t, positive, negative, ref, period = crossing_waves(skew_free=-10 * PS, skew_injected=skew_injected)
    ck = clock_for(t, measure.crossings(t, positive, 0.25, "rise"), period, delay=40 * PS)
    assert divsel.crossing_phase_errors(t, positive, negative, ck, ref, period) == pytest.approx([phase] * 3, abs=0.3)
    assert divsel.reference_path_excess(t, positive, negative, ck, ref, period) == pytest.approx([excess] * 3, abs=0.3)


@pytest.mark.parametrize("excess, code", [(0.0, 16.0), (6.35, 16 * 7.35 / 13.7), (-6.35, 23.5)])
def test_r2_null_moves_with_the_excess_delay(excess, code):
    offsets = {0: -13.7, 16: 0.0, 31: 12.7}
    assert divsel.r2_null(offsets, excess) == pytest.approx(code, abs=0.01)


@pytest.mark.parametrize("offsets, excess", [({0: -13.7, 16: 0.0, 31: 12.7}, 14.0),
                                             ({0: 13.7, 16: 0.0, 31: -12.7}, 0.0),
                                             ({0: -13.7, 16: float("nan"), 31: 12.7}, 0.0),
                                             ({16: 0.0}, 0.0)])
def test_r2_null_fails_outside_the_range_or_on_bad_offsets(offsets, excess):
    with pytest.raises(MeasureError):
        divsel.r2_null(offsets, excess)
