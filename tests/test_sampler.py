from types import SimpleNamespace

import numpy as np
import pytest

from lemclk import measure, sampbuf, spice
from lemclk.sampbuf import SamplerTiming, SamplerWindow

PS = 1e-12
VDD, VDDR = 0.7, 0.5
TIMING = SamplerTiming()


# synthetic runs

def ramp(time_axis, start, width, low, high):
    return low + (high - low) * np.clip((time_axis - start) / width, 0.0, 1.0)


def waves(timing, lags, decisions, flips=(), delay=10 * PS, stop=None, raw=False, win_lead=30 * PS):
    """CK, D, EN, Q, op and on at the sampler's pins for windows with the given CK lags and
    decisions, and with raw the unbuffered CK, CKN and WIN (CK delay earlier, WIN win_lead).

    flips lists windows after which Q wrongly toggles halfway to the next window.
    """
    count = len(lags)
    stop = timing.stop_time(count) if stop is None else stop
    time_axis = np.arange(0.0, stop + PS, 0.5 * PS)
    rows = sampbuf.sampler_edges([SamplerWindow(lag, 8) for lag in lags], timing)
    ck = np.zeros_like(time_axis)
    d = np.zeros_like(time_axis)
    en = np.zeros_like(time_axis)
    q = np.zeros_like(time_axis)
    raw_ck = np.zeros_like(time_axis)
    win = np.zeros_like(time_axis)
    op = np.full_like(time_axis, VDD)
    on = np.full_like(time_axis, VDD)
    half = timing.period / 2
    for edge, lag, window in rows:
        for wave, start in ((ck, edge + delay), (d, edge + delay - lag)):
            wave += ramp(time_axis, start, 10 * PS, 0.0, VDD) - ramp(time_axis, start + half, 10 * PS, 0.0, VDD)
        raw_ck += ramp(time_axis, edge, 10 * PS, 0.0, VDDR) - ramp(time_axis, edge + half, 10 * PS, 0.0, VDDR)
        if window is None:
            continue
        en += ramp(time_axis, edge - timing.open_lead, 5 * PS, 0.0, VDD)
        en -= ramp(time_axis, edge + timing.close_after, 5 * PS, 0.0, VDD)
        win += ramp(time_axis, edge - timing.open_lead - win_lead, 5 * PS, 0.0, VDD)
        win -= ramp(time_axis, edge + timing.close_after - win_lead, 5 * PS, 0.0, VDD)
        decided = edge + delay + 30 * PS
        side = op if decisions[window] else on
        side -= ramp(time_axis, decided, 5 * PS, 0.0, VDD) - ramp(time_axis, decided + 40 * PS, 5 * PS, 0.0, VDD)
        level = VDD if decisions[window] else 0.0
        after = time_axis >= decided + 5 * PS
        q[after] = level
        if window in flips:
            q[time_axis >= edge + timing.spacing * half] = VDD - level
    columns = np.column_stack([ck, d, en, q, op, on])
    if raw:
        columns = np.column_stack([columns, raw_ck, VDDR - raw_ck, win])
    return time_axis, columns


# edges and stimulus

def test_edges_put_lags_in_windows_and_the_opposite_lead_outside():
    windows = [SamplerWindow(2 * PS, 8), SamplerWindow(-3 * PS, 4)]
    timing = SamplerTiming(spacing=4)
    rows = sampbuf.sampler_edges(windows, timing)
    inside = [(lag, window) for _, lag, window in rows if window is not None]
    assert inside == [(2 * PS, 0), (-3 * PS, 1)]
    lags = {index: lag for index, (_, lag, window) in enumerate(rows) if window is None}
    first = timing.first
    # two periods of lead-in carry the coming window's lag, the others lead the other way
    assert lags[first - 1] == lags[first - 2] == pytest.approx(2 * PS)
    assert lags[first + 2] == lags[first + 3] == pytest.approx(-3 * PS)
    assert lags[first + 1] == pytest.approx(-timing.lag_outside)
    assert lags[0] == pytest.approx(-timing.lag_outside)
    assert len(rows) == timing.window_index(1) + 1
    assert rows[1][0] - rows[0][0] == pytest.approx(timing.period)


def test_an_injected_window_follows_edges_of_its_own_lead_in():
    windows = [SamplerWindow(3 * PS, 8), SamplerWindow(-25 * PS, 8, lead_in=0.0)]
    rows = sampbuf.sampler_edges(windows, SamplerTiming(spacing=4))
    lags = [lag for _, lag, _ in rows]
    second = SamplerTiming(spacing=4).window_index(1)
    assert lags[second] == pytest.approx(-25 * PS)
    assert lags[second - 1] == lags[second - 2] == 0.0
    assert lags[second - 3] == pytest.approx(-15 * PS)
    assert sampbuf.capture_windows(TIMING)[1].lead_in == 0.0


def test_edges_without_lead_in_lead_the_other_way_up_to_the_window():
    rows = sampbuf.sampler_edges([SamplerWindow(2 * PS, 8)], SamplerTiming(lead_in=0))
    assert [lag for _, lag, window in rows if window is None] == pytest.approx([-15 * PS] * TIMING.first)


@pytest.mark.parametrize("windows", [[], [SamplerWindow(0.0, 32)], [SamplerWindow(0.0, -1)],
                                     [SamplerWindow(40 * PS, 8)]])
def test_edges_refuse_bad_windows(windows):
    with pytest.raises(measure.MeasureError):
        sampbuf.sampler_edges(windows, TIMING)


def test_edges_refuse_a_window_that_crosses_a_falling_edge():
    with pytest.raises(measure.MeasureError):
        sampbuf.sampler_edges([SamplerWindow(0.0, 8)], SamplerTiming(close_after=110 * PS))
    with pytest.raises(measure.MeasureError):
        sampbuf.sampler_edges([SamplerWindow(0.0, 8)], SamplerTiming(open_lead=160 * PS))
    # WIN may rise a little ahead of CK's fall, since the sampler sees both through buffers
    assert sampbuf.sampler_edges([SamplerWindow(0.0, 8)], SamplerTiming(open_lead=140 * PS))


def test_opening_times_win_from_ck_fall():
    timing = SamplerTiming.opening(2.4e9, -15 * PS, spacing=16)
    assert timing.open_lead == pytest.approx(0.5 / 2.4e9 + 15 * PS)
    assert timing.freq == 2.4e9 and timing.spacing == 16


def pwl_points(line):
    words = [word for word in line.split("pwl(")[1].replace(")", " ").split() if word != "+"]
    numbers = [float(word) for word in words]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_stimulus_moves_d_by_the_lag_and_sets_the_code_bits():
    windows = [SamplerWindow(3 * PS, 5), SamplerWindow(-2 * PS, 26)]
    lines = sampbuf.sampler_stimulus(windows, TIMING, VDD, VDDR)
    assert [line.split()[0] for line in lines] == list(sampbuf.STIMULUS_LINES)
    ck, d = pwl_points(lines[0]), pwl_points(lines[2])
    # each rail's complement switches at the same times
    for line, complement in ((lines[0], lines[1]), (lines[2], lines[3])):
        points, opposite = pwl_points(line), pwl_points(complement)
        assert [time for time, _ in points] == [time for time, _ in opposite]
        assert all(value + other == pytest.approx(VDDR) for (_, value), (_, other) in zip(points, opposite))
    ck_falls = [t for (t, v), (_, w) in zip(ck, ck[1:]) if v == VDDR and w == 0.0]
    d_falls = [t for (t, v), (_, w) in zip(d, d[1:]) if v == VDDR and w == 0.0]
    first = TIMING.window_index(0)
    # D's source edge comes early by the lag, so CK lags D by +3 ps in the first window
    assert ck_falls[first] - d_falls[first] == pytest.approx(3 * PS)
    assert ck_falls[TIMING.window_index(1)] - d_falls[TIMING.window_index(1)] == pytest.approx(-2 * PS)
    # the drivers invert, so a set bit is a low source: code 5 = 00101, then 26 = 11010
    bits = [pwl_points(line) for line in lines[5:]]
    assert [points[0][1] for points in bits] == [0.0, VDD, 0.0, VDD, VDD]
    assert [points[-1][1] for points in bits] == [VDD, 0.0, VDD, 0.0, 0.0]
    change = TIMING.edge_time(TIMING.window_index(1)) - TIMING.spacing * TIMING.period / 2
    assert bits[0][-1][0] == pytest.approx(change + TIMING.edge / 2)
    en = pwl_points(lines[4])
    rises = [t for (t, v), (_, w) in zip(en, en[1:]) if v == VDD and w == 0.0]
    assert rises[0] == pytest.approx(TIMING.edge_time(first) - TIMING.open_lead - TIMING.edge / 2)


def test_deck_fills_every_stimulus_line_and_the_cell():
    deck, stop = sampbuf.sampler_deck([SamplerWindow(0.0, 8)], TIMING, VDD, VDDR, cell="bb_sampler_mc1")
    assert stop == pytest.approx(TIMING.stop_time(1))
    for name in sampbuf.STIMULUS_LINES:
        assert sum(line.startswith(f"{name} ") for line in deck.splitlines()) == 1
        assert f"{name} g" in deck and "pwl(" in deck.split(f"{name} g", 1)[1].splitlines()[0]
    assert "pulse(" not in deck
    assert any(line.startswith("xs ") and line.endswith(" bb_sampler_mc1") for line in deck.splitlines())


# window analysis

def test_windows_read_lag_decision_and_hold():
    lags = [2 * PS, -1.5 * PS, 0.5 * PS]
    time_axis, columns = waves(TIMING, lags, [True, False, True])
    rows = sampbuf.sampler_windows(time_axis, columns, TIMING, 3, VDD, VDDR)
    assert [row["lag_ps"] for row in rows] == pytest.approx([2.0, -1.5, 0.5], abs=0.01)
    assert [row["decision"] for row in rows] == [True, False, True]
    assert all(row["resolved"] and row["held"] and row["clean"] and row["latch_agrees"] for row in rows)
    assert [row["q_before"] for row in rows[1:]] == [True, False]
    assert sampbuf._faults(rows) == []
    # D leads by 2 ps and crosses 5 ps into its ramp, EN 2.5 ps into its own
    assert rows[0]["en_lead_ps"] == pytest.approx(TIMING.open_lead / PS + 10.0 - 2.0 + 5.0 - 2.5, abs=0.05)
    # the edges ahead of each window carry its lag: CK falls last ahead of windows 0 and 2, and
    # D, 1.5 ps after CK, ahead of window 1
    assert [row["en_after_fall_ps"] for row in rows] == pytest.approx([12.5, 11.0, 12.5], abs=0.05)
    time_axis, columns = waves(SamplerTiming(lead_in=0), lags, [True, False, True])
    rows = sampbuf.sampler_windows(time_axis, columns, SamplerTiming(lead_in=0), 3, VDD, VDDR)
    # without lead-in D falls 15 ps late ahead of window 0, so EN opens 2.5 ps before it has fallen
    assert rows[0]["en_after_fall_ps"] == pytest.approx(-2.5, abs=0.05)
    assert "win_after_fall_ps" not in rows[0]


def test_windows_read_win_against_the_raw_ck_fall():
    time_axis, columns = waves(TIMING, [2 * PS, -1 * PS], [True, False], raw=True, win_lead=30 * PS)
    rows = sampbuf.sampler_windows(time_axis, columns, TIMING, 2, VDD, VDDR)
    # raw CK falls 5 ps into its ramp, 120 ps ahead of the edge; WIN rises 127.5 ps ahead
    assert [row["win_after_fall_ps"] for row in rows] == pytest.approx([-7.5, -7.5], abs=0.05)
    late, _ = waves(TIMING, [2 * PS], [True], raw=True, win_lead=10 * PS)
    rows = sampbuf.sampler_windows(late, waves(TIMING, [2 * PS], [True], raw=True, win_lead=10 * PS)[1],
                                   TIMING, 1, VDD, VDDR)
    assert rows[0]["win_after_fall_ps"] == pytest.approx(12.5, abs=0.05)


def test_windows_refuse_a_window_with_no_fall_ahead_of_it():
    time_axis, columns = waves(TIMING, [2 * PS], [True])
    columns[:, 0] = np.where(time_axis < TIMING.edge_time(TIMING.window_index(0)), 0.0, columns[:, 0])
    with pytest.raises(measure.MeasureError, match="fall"):
        sampbuf.sampler_windows(time_axis, columns, TIMING, 1, VDD, VDDR)


def test_windows_catch_q_moving_between_windows():
    time_axis, columns = waves(TIMING, [2 * PS, -2 * PS], [True, False], flips=(0,))
    rows = sampbuf.sampler_windows(time_axis, columns, TIMING, 2, VDD, VDDR)
    assert not rows[0]["held"] and rows[1]["held"]
    assert sampbuf._faults(rows) == ["window 0: Q not held after the window",
                                     "window 0: Q disagrees with the arbiter"]


def test_windows_catch_q_moving_as_the_window_opens():
    time_axis, columns = waves(TIMING, [2 * PS, -2 * PS], [True, False])
    opened = TIMING.edge_time(TIMING.window_index(1)) - TIMING.open_lead
    columns[time_axis > opened + 10 * PS, 3] = 0.0
    rows = sampbuf.sampler_windows(time_axis, columns, TIMING, 2, VDD, VDDR)
    assert rows[0]["held"] and not rows[1]["q_at_edge"]
    assert sampbuf._faults(rows) == ["window 1: Q changed outside the window"]


def test_windows_flag_a_latch_that_disagrees_with_the_arbiter():
    time_axis, columns = waves(TIMING, [2 * PS], [True])
    columns[:, [4, 5]] = columns[:, [5, 4]]
    rows = sampbuf.sampler_windows(time_axis, columns, TIMING, 1, VDD, VDDR)
    assert not rows[0]["latch_agrees"]
    assert sampbuf._faults(rows) == ["window 0: Q disagrees with the arbiter"]


def test_windows_call_a_small_split_metastable():
    time_axis, columns = waves(TIMING, [0.0], [True])
    columns[:, 4] = VDD - 0.3 * (VDD - columns[:, 4])
    row = sampbuf.sampler_windows(time_axis, columns, TIMING, 1, VDD, VDDR)[0]
    assert row["decided"] and not row["resolved"]


def test_windows_refuse_truncated_or_missing_waves():
    time_axis, columns = waves(TIMING, [2 * PS, -2 * PS], [True, False])
    keep = time_axis < TIMING.stop_time(2) - 100 * PS
    with pytest.raises(measure.MeasureError):
        sampbuf.sampler_windows(time_axis[keep], columns[keep], TIMING, 2, VDD, VDDR)
    with pytest.raises(measure.MeasureError):
        sampbuf.sampler_windows(time_axis, columns[:, :4], TIMING, 2, VDD, VDDR)
    flat = columns.copy()
    flat[:, 1] = 0.0
    with pytest.raises(measure.MeasureError):
        sampbuf.sampler_windows(time_axis, flat, TIMING, 2, VDD, VDDR)


# null search

def test_bracket_update_in_either_order():
    decisions = {-4e-12: False, 1e-12: True, -1e-12: False, 3e-12: True}
    assert sampbuf.bracket_update(-12e-12, 12e-12, decisions) == pytest.approx((-1e-12, 1e-12))
    reordered = dict(reversed(list(decisions.items())))
    assert sampbuf.bracket_update(-12e-12, 12e-12, reordered) == pytest.approx((-1e-12, 1e-12))


def test_bracket_update_refuses_non_monotonic_decisions():
    with pytest.raises(measure.MeasureError):
        sampbuf.bracket_update(-12e-12, 12e-12, {-2e-12: True, 2e-12: False})


class FakeResult:
    cpu_s, steps, devices = 1.0, 100, 71


def fake_sampler(monkeypatch, null_of, resolved=lambda lag, code: True):
    """A sampler_run whose Q is high when the lag exceeds null_of(code)."""
    def run(setup, folder, windows, timing=TIMING, vddr=0.5, cell="bb_sampler", power_window=None):
        rows = [{"lag_ps": w.lag / PS, "decision": w.lag > null_of(w.code), "resolved": resolved(w.lag, w.code),
                 "decided": True, "held": True, "clean": True, "q_before": False, "q_at_edge": False,
                 "latch_agrees": True} for w in windows]
        for k in range(1, len(rows)):
            rows[k]["q_before"] = rows[k]["q_at_edge"] = rows[k - 1]["decision"]
        return rows, FakeResult()
    monkeypatch.setattr(sampbuf, "sampler_run", run)


def test_nulls_find_a_known_null_for_every_code(monkeypatch):
    truth = {0: -6.3e-12, 8: 0.4e-12, 15: 5.1e-12}
    fake_sampler(monkeypatch, truth.get)
    nulls, info = sampbuf.sampler_nulls(None, "unused", truth, tolerance=0.05e-12)
    assert nulls == pytest.approx({code: value / PS for code, value in truth.items()}, abs=0.03)
    assert info["faults"] == [] and info["runs"] >= 8


def test_nulls_refuse_a_null_outside_the_span(monkeypatch):
    fake_sampler(monkeypatch, lambda code: 28e-12)
    with pytest.raises(spice.SimulationError, match="outside"):
        sampbuf.sampler_nulls(None, "unused", [8])


def test_nulls_name_a_sampler_that_decides_the_wrong_way(monkeypatch):
    def run(setup, folder, windows, *args, **kwargs):
        rows = [{"lag_ps": w.lag / PS, "decision": w.lag < 0.5e-12, "resolved": True, "decided": True,
                 "held": True, "clean": True, "q_before": False, "q_at_edge": False, "latch_agrees": True}
                for w in windows]
        return rows, FakeResult()
    monkeypatch.setattr(sampbuf, "sampler_run", run)
    with pytest.raises(sampbuf.ReversedDecision, match="CK leading"):
        sampbuf.sampler_nulls(None, "unused", [8])


class PoweredResult(FakeResult):
    def __getitem__(self, name):
        return {"idd": -20e-6, "idd_buf": -100e-6}[name]


def sampler_with_sense(monkeypatch, forward):
    def run(setup, folder, windows, *args, **kwargs):
        rows = [{"lag_ps": w.lag / PS, "decision": (w.lag > 0.5e-12) == forward, "resolved": True,
                 "decided": True, "held": True, "clean": True, "q_before": False, "q_at_edge": False,
                 "latch_agrees": True, "en_lead_ps": 30.0, "en_close_ps": 40.0,
                 "en_after_fall_ps": 12.0 if w.lag > 0 else 9.0, "win_after_fall_ps": -5.0} for w in windows]
        for k in range(1, len(rows)):
            rows[k]["q_before"] = rows[k]["q_at_edge"] = rows[k - 1]["decision"]
        return rows, PoweredResult()
    monkeypatch.setattr(sampbuf, "sampler_run", run)


def test_sampler_figures_of_a_reversed_sampler_fail_hold_and_give_no_null(monkeypatch):
    sampler_with_sense(monkeypatch, forward=False)
    figures = sampbuf.sampler_figures(SimpleNamespace(corner=SimpleNamespace(vdd=0.7)), "unused")
    assert figures["sampler_hold_ok"] == 0.0
    assert not any(name.startswith("ofs_") for name in figures)
    assert any("reversed decision" in fault for fault in figures["faults"])
    # four capture runs and one null run at each of the two frequencies
    assert figures["sampler_cpu_s"] == pytest.approx(6.0)


def test_sampler_figures_of_a_forward_sampler_hold(monkeypatch):
    sampler_with_sense(monkeypatch, forward=True)
    figures = sampbuf.sampler_figures(SimpleNamespace(corner=SimpleNamespace(vdd=0.7)), "unused")
    assert figures["sampler_hold_ok"] == 1.0 and figures["ofs_monotonic"] == 0.0
    assert figures["ofs_null_code16_ps"] == pytest.approx(0.5, abs=0.1)
    assert figures["ofs_null_code16_ps_2p4ghz"] == pytest.approx(0.5, abs=0.1)
    assert figures["sampler_power_uw"] == pytest.approx(14.0)
    assert figures["sampler_buffers_power_uw"] == pytest.approx(70.0)
    assert figures["sampler_en_after_fall_ps"] == pytest.approx(9.0)
    assert figures["sampler_win_after_fall_early_ps"] == pytest.approx(-5.0)
    assert figures["faults"] == []


def test_nulls_out_of_span_on_one_side_is_not_a_reversed_decision(monkeypatch):
    fake_sampler(monkeypatch, lambda code: -28e-12)
    with pytest.raises(spice.SimulationError, match="outside") as caught:
        sampbuf.sampler_nulls(None, "unused", [8])
    assert not isinstance(caught.value, sampbuf.ReversedDecision)


def test_nulls_refuse_a_sampler_that_is_not_monotonic(monkeypatch):
    def run(setup, folder, windows, *args, **kwargs):
        rows = [{"lag_ps": w.lag / PS, "decision": w.lag > 0 or -13e-12 < w.lag < -11e-12,
                 "resolved": True, "decided": True, "held": True, "clean": True, "q_before": False,
                 "q_at_edge": False, "latch_agrees": True} for w in windows]
        return rows, FakeResult()
    monkeypatch.setattr(sampbuf, "sampler_run", run)
    with pytest.raises(spice.SimulationError, match="monotonic"):
        sampbuf.sampler_nulls(None, "unused", [8], points=3)


def test_nulls_take_a_metastable_window_as_the_null(monkeypatch):
    fake_sampler(monkeypatch, lambda code: 1e-12, resolved=lambda lag, code: abs(lag) > 0.5e-12)
    nulls, _ = sampbuf.sampler_nulls(None, "unused", [8])
    assert nulls[8] == pytest.approx(0.0)


# OFS figures

def test_ofs_figures_of_a_known_table():
    nulls = {0: -12.0, 8: -6.4, 16: 0.1, 24: 6.1, 31: 11.35}
    figures = sampbuf.ofs_figures(nulls)
    assert figures["ofs_null_min_ps"] == -12.0 and figures["ofs_null_max_ps"] == 11.35
    assert figures["ofs_null_code16_ps"] == pytest.approx(0.1)
    assert figures["ofs_step_mean_ps"] == pytest.approx(23.35 / 31)
    assert figures["ofs_step_min_ps"] == pytest.approx(0.7)
    assert figures["ofs_step_max_ps"] == pytest.approx(0.8125)
    assert figures["ofs_monotonic"] == 1.0


def test_ofs_figures_catch_a_reversed_step_and_a_falling_table():
    assert sampbuf.ofs_figures({0: -12.0, 8: -6.0, 16: -6.5, 24: 6.0, 31: 10.0})["ofs_monotonic"] == 0.0
    falling = sampbuf.ofs_figures({0: 12.0, 16: 0.0, 31: -10.0})
    assert falling["ofs_monotonic"] == 0.0 and falling["ofs_step_mean_ps"] < 0


@pytest.mark.parametrize("nulls", [{0: -12.0, 31: 10.0}, {0: -12.0, 16: float("nan"), 31: 10.0},
                                   {0: -6.0, 8: 0.0, 15: 5.0}, {}])
def test_ofs_figures_refuse_missing_or_garbled_codes(nulls):
    with pytest.raises(measure.MeasureError):
        sampbuf.ofs_figures(nulls)


def test_gmin_start_only_at_the_fast_corner_and_on_the_options_line():
    from lemclk import spice
    corners = spice.corners()
    assert sampbuf.sampler_gmin_start(corners["ff_m40c"])
    assert not sampbuf.sampler_gmin_start(corners["tt_25c"])
    assert not sampbuf.sampler_gmin_start(corners["ss_125c"])
    timing = sampbuf.SamplerTiming.opening(4.2e9, sampbuf.OPEN_EARLY, spacing=4, close_after=sampbuf.CLOSE_AFTER)
    windows = sampbuf.capture_windows(timing, 3e-12)
    plain, _ = sampbuf.sampler_deck(windows, timing, 0.7, 0.5)
    started, _ = sampbuf.sampler_deck(windows, timing, 0.7, 0.5, gmin_start=True)
    options = [line for line in started.splitlines() if line.startswith(".options")]
    assert options == [".options method=trap rshunt=1e10 noopiter"]
    assert [line for line in plain.splitlines() if line.startswith(".options")] == [".options method=trap rshunt=1e10"]
    assert [line for line in plain.splitlines() if not line.startswith(".options")] == \
        [line for line in started.splitlines() if not line.startswith(".options")]
