import numpy as np
import pytest

from lemclk import measure
from lemclk.measure import MeasureError

T_REF = 4e-9
F_REF = 1 / T_REF
PS = 1e-12


def clock(period, duty_pct, cycles, delay=10 * PS, edge=20 * PS, low=0.0, high=0.7, step=1 * PS):
    """Trapezoid clock sampled every step, with mid-level rises at delay + k*period."""
    corners_t, corners_v = [0.0], [low]
    for k in range(cycles):
        rise = delay + k * period
        fall = rise + duty_pct / 100 * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [low, high, high, low]
    t = np.arange(0.0, cycles * period + delay, step)
    return t, np.interp(t, corners_t, corners_v)


def uniform(count, period, start=0.0):
    return start + period * np.arange(count)


# crossings

def test_crossings_find_rises_and_falls_of_a_known_clock():
    period = 250 * PS
    t, v = clock(period, 40, cycles=6)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert rises == pytest.approx(10 * PS + period * np.arange(6), abs=1e-16)
    assert falls == pytest.approx(110 * PS + period * np.arange(6), abs=1e-16)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 0.6, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.75])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2 + 1 / 6])


def test_crossings_count_a_sample_on_the_level_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_of_a_flat_waveform_are_empty():
    assert measure.crossings([0, 1, 2], [0.1, 0.1, 0.1], 0.35, "rise").size == 0


@pytest.mark.parametrize("direction", ["up", "RISE", None])
def test_crossings_reject_an_unknown_direction(direction):
    with pytest.raises(ValueError, match="rise' or 'fall"):
        measure.crossings([0, 1], [0, 1], 0.5, direction)


@pytest.mark.parametrize("t, v, message", [
    ([], [], "at least 2"),
    ([0.0], [0.0], "at least 2"),
    ([0, 1, 2], [0, 1], "3 points but waveform has 2"),
    ([0, np.nan, 2], [0, 1, 0], "NaN"),
    ([0, 1, 2], [0, np.inf, 0], "NaN or infinite"),
    ([0, 1, 1, 2], [0, 1, 0, 1], "strictly increasing"),
    ([0, 2, 1], [0, 1, 0], "strictly increasing"),
    (["0", "x", "2"], [0, 1, 0], "not numeric"),
    ([[0, 1], [2, 3]], [0, 1], "one column"),
])
def test_crossings_reject_bad_input(t, v, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossings(t, v, 0.5, "rise")


def test_crossings_reject_a_non_finite_level():
    with pytest.raises(MeasureError, match="level"):
        measure.crossings([0, 1], [0, 1], np.nan, "rise")


# Levels, periods and frequency

def test_mid_level_is_halfway_between_extremes():
    assert measure.mid_level([0.1, 0.7, 0.2, 0.1, 0.15]) == pytest.approx(0.4)


def test_mid_level_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.mid_level([])
    with pytest.raises(MeasureError, match="NaN"):
        measure.mid_level([0.0, np.nan])


def test_periods_and_frequency_of_a_uniform_train():
    edges = uniform(17, 250 * PS, start=3e-9)
    assert measure.periods(edges) == pytest.approx(np.full(16, 250 * PS))
    assert measure.frequency(edges) == pytest.approx(4e9, rel=1e-12)


def test_frequency_averages_over_whole_cycles():
    # 1/mean(period), not mean(1/period), which would give 0.75
    assert measure.frequency([0.0, 1.0, 3.0]) == pytest.approx(2 / 3)


@pytest.mark.parametrize("edges", [[], [1.0], [0.0, 2.0, 1.0], [0.0, 1.0, np.nan], ["a", "b"]])
def test_frequency_rejects_bad_edges(edges):
    with pytest.raises(MeasureError):
        measure.frequency(edges)


# Duty cycle

def test_duty_of_a_known_clock_and_with_edges_swapped():
    period = 250 * PS
    t, v = clock(period, 40, cycles=8)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert measure.duty(rises, falls) == pytest.approx(40, abs=1e-6)
    assert measure.duty(falls, rises) == pytest.approx(60, abs=1e-6)


def test_duty_pairs_each_rise_with_the_next_fall():
    rises = uniform(5, 1.0)
    falls = np.concatenate([[-0.5], rises + 0.3])
    assert measure.duty(rises, falls) == pytest.approx(30)
    assert measure.duty(falls[1:], rises) == pytest.approx(70)


def test_duty_averages_unequal_cycles_by_time():
    assert measure.duty([0.0, 1.0, 3.0], [0.5, 1.5]) == pytest.approx(100 * 1.0 / 3.0)


@pytest.mark.parametrize("rises, falls", [
    ([0.0, 1.0, 2.0], [0.3]),
    ([0.0, 1.0, 2.0], [0.3, 0.6, 1.3]),
    ([0.0, 1.0, 2.0], []),
    ([0.0], [0.3]),
    ([0.0, 1.0, 2.0], [0.3, np.nan]),
])
def test_duty_rejects_missing_or_extra_edges(rises, falls):
    with pytest.raises(MeasureError):
        measure.duty(rises, falls)


# Strobe spacing

def test_spacing_error_of_a_late_strobe():
    period = 250 * PS
    clk = uniform(20, period)
    assert measure.spacing_error(clk, clk + period / 4 + 3 * PS, period) == pytest.approx(3 * PS)
    assert measure.spacing_error(clk, clk + period / 4 - 2 * PS, period) == pytest.approx(2 * PS)


def test_spacing_error_catches_a_leading_strobe_and_swapped_arguments():
    period = 250 * PS
    clk = uniform(20, period)
    assert measure.spacing_error(clk, clk - period / 4, period) == pytest.approx(period / 2)
    strobe = clk + period / 4 + 3 * PS
    assert measure.spacing_error(strobe, clk, period) == pytest.approx(period / 2 - 3 * PS)


def test_spacing_error_averages_over_edges():
    period = 250 * PS
    clk = uniform(20, period)
    offset = np.where(np.arange(20) % 2, 4 * PS, -2 * PS)
    assert measure.spacing_error(clk, clk + period / 4 + offset, period) == pytest.approx(1 * PS)


@pytest.mark.parametrize("a, b, period", [
    ([0.0, 1.0], [-1.0, -0.5], 1.0),
    ([0.0, 1.0], [0.25, 1.25], 0.0),
    ([], [0.25], 1.0),
    ([0.0, 1.0], [0.25, np.nan], 1.0),
])
def test_spacing_error_rejects_bad_input(a, b, period):
    with pytest.raises(MeasureError):
        measure.spacing_error(a, b, period)


# Time interval error

def test_tie_of_a_straight_line_is_zero():
    edges = uniform(50, 250 * PS, start=1e-6)
    assert np.abs(measure.time_interval_error(edges)).max() < 1e-20


def test_tie_returns_a_pattern_orthogonal_to_the_line():
    pattern = np.tile([1.0, -1.0, -1.0, 1.0], 8) * 0.5 * PS
    edges = uniform(32, 250 * PS, start=2e-8) + pattern
    assert measure.time_interval_error(edges) == pytest.approx(pattern, abs=1e-20)


def test_tie_of_a_late_centre_edge_is_positive():
    d = 1 * PS
    edges = uniform(11, 250 * PS)
    edges[5] += d
    tie = measure.time_interval_error(edges)
    assert tie[5] == pytest.approx(10 / 11 * d, rel=1e-9)
    assert tie[0] == pytest.approx(-d / 11, rel=1e-9)


def test_tie_rejects_unordered_edges():
    with pytest.raises(MeasureError, match="increasing"):
        measure.time_interval_error([0.0, 2.0, 1.0])


# Reference spur

def late_every(n, cycles, late, index, period):
    edges = uniform(n * cycles, period, start=1e-7)
    edges[index::n] += late
    return edges


def reference_amplitude(edges, n):
    """A of the spur from numpy's own line fit and FFT."""
    index = np.arange(edges.size)
    tie = edges - np.polyval(np.polyfit(index, edges, 1), index)
    return 2 * abs(np.fft.fft(tie)[edges.size // n]) / edges.size


def test_spur_of_one_late_edge_per_reference_period():
    n, d = 16, 1 * PS
    edges = late_every(n, 20, d, 3, T_REF / n)
    expected = 20 * np.log10(np.pi * 4e9 * reference_amplitude(edges, n))
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(20 * np.log10(np.pi * 4e9 * 2 / n * d), abs=0.05)


@pytest.mark.parametrize("index", [0, 7, 15])
def test_spur_does_not_depend_on_which_edge_is_late(index):
    n, d = 16, 1 * PS
    edges = late_every(n, 20, d, index, T_REF / n)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(np.pi * 4e9 * 2 / n * d), abs=0.05)


def test_spur_of_an_early_edge_has_the_same_size():
    n, d = 16, 1 * PS
    late = measure.spur_dbc(late_every(n, 20, d, 4, T_REF / n), F_REF)
    early = measure.spur_dbc(late_every(n, 20, -d, 4, T_REF / n), F_REF)
    assert early == pytest.approx(late, abs=0.05)


def static_offset(n, cycles, d):
    """N-1 periods of (T_ref - d)/N and one of that plus d, in every reference period."""
    short = (T_REF - d) / n
    steps = np.tile(np.r_[np.full(n - 1, short), short + d], cycles)
    return 1e-7 + np.r_[0.0, np.cumsum(steps)][:-1]


def test_spur_of_a_static_offset_sawtooth():
    n, d = 16, 4.4 * PS
    edges = static_offset(n, 20, d)
    spur = measure.spur_dbc(edges, F_REF)
    assert spur == pytest.approx(20 * np.log10(np.pi * 4e9 * reference_amplitude(edges, n)), abs=1e-3)
    assert spur == pytest.approx(20 * np.log10(np.pi * 4e9 * d / (n * np.sin(np.pi / n))), abs=0.05)
    assert spur == pytest.approx(20 * np.log10(4e9 * d), abs=0.1)


def test_spur_at_a_wrong_reference_frequency_differs():
    n, d = 16, 4.4 * PS
    sawtooth = static_offset(n, 20, d)
    right = measure.spur_dbc(sawtooth, F_REF)
    assert measure.spur_dbc(sawtooth, 2 * F_REF) == pytest.approx(right - 6.0, abs=0.2)

    pulses = late_every(n, 20, d, 0, T_REF / n)
    assert measure.spur_dbc(pulses, F_REF / 2) < measure.spur_dbc(pulses, F_REF) - 40


def test_spur_uses_the_last_whole_reference_periods():
    n, d = 16, 1 * PS
    edges = late_every(n, 21, d, 5, T_REF / n)
    settling = edges[:n].copy()
    settling[11:] += np.array([7.0, -3.0, 5.0, 2.0, -6.0]) * PS
    assert measure.spur_dbc(np.r_[settling[11:], edges[n:]], F_REF) == pytest.approx(
        measure.spur_dbc(edges[n:], F_REF), abs=1e-9)


def test_spur_of_a_clean_train_is_the_floor():
    assert measure.spur_dbc(uniform(320, 250 * PS, start=1e-6), F_REF) == measure.SPUR_FLOOR_DBC


@pytest.mark.parametrize("edges, f_ref, message", [
    (uniform(320, 250 * PS), 300e6, "not a whole multiple"),
    (uniform(10, 250 * PS), F_REF, "shorter than one reference period"),
    (uniform(320, 250 * PS), 0.0, "positive"),
    (uniform(320, 250 * PS)[::-1], F_REF, "increasing"),
    (np.r_[uniform(319, 250 * PS), np.nan], F_REF, "NaN"),
    ([], F_REF, "at least 2"),
])
def test_spur_rejects_bad_input(edges, f_ref, message):
    with pytest.raises(MeasureError, match=message):
        measure.spur_dbc(edges, f_ref)


# Cycle count and phase error

def test_count_per_window_of_a_ring_at_ten_times_the_reference():
    ref = uniform(6, T_REF)
    ring = uniform(60, T_REF / 10, start=37 * PS)
    assert measure.count_per_window(ring, ref) == [10] * 5
    assert measure.count_per_window(ref, ring)[:3] == [0, 0, 0]


def test_count_per_window_sees_one_extra_edge_and_edges_on_a_reference_edge():
    ref = [0.0, 10.0, 20.0]
    ring = np.sort(np.r_[np.arange(20.0), 10.5])
    assert measure.count_per_window(ring, ref) == [10, 11]
    assert measure.count_per_window([], ref) == [0, 0]


@pytest.mark.parametrize("ring, ref", [([0.1, 0.2], [0.0]), ([0.2, 0.1], [0.0, 1.0]), ([0.1], [0.0, np.nan])])
def test_count_per_window_rejects_bad_input(ring, ref):
    with pytest.raises(MeasureError):
        measure.count_per_window(ring, ref)


def test_phase_errors_are_positive_when_fb_is_late():
    ref = uniform(10, T_REF, start=1e-6)
    assert measure.phase_errors(ref + 5 * PS, ref) == pytest.approx(np.full(10, 5 * PS), abs=1e-18)
    assert measure.phase_errors(ref - 3 * PS, ref) == pytest.approx(np.full(10, -3 * PS), abs=1e-18)
    assert measure.phase_errors(ref, ref + 5 * PS) == pytest.approx(np.full(10, -5 * PS), abs=1e-18)


def test_phase_errors_drop_fb_edges_outside_the_reference_edges():
    ref = uniform(5, T_REF)
    fb = np.r_[-3 * T_REF, ref + 2 * PS, 9 * T_REF]
    assert measure.phase_errors(fb, ref) == pytest.approx(np.full(5, 2 * PS), abs=1e-18)


@pytest.mark.parametrize("fb, ref, message", [
    ([0.1e-9, 0.2e-9], uniform(3, T_REF), "same reference cycle"),
    ([1.0], uniform(3, T_REF), "no FB edge"),
    ([0.0], [0.0], "at least 2"),
    ([0.0, "x"], uniform(3, T_REF), "not numeric"),
])
def test_phase_errors_reject_bad_input(fb, ref, message):
    with pytest.raises(MeasureError, match=message):
        measure.phase_errors(fb, ref)


# Settling and lock

def test_settling_time_after_the_last_excursion():
    times = np.arange(10.0)
    values = [5.0, 3.0, 0.95, 1.3, 1.05, 1.01, 0.98, 1.0, 1.0, 1.0]
    assert measure.settling(times, values, 1.0, 0.1) == 4.0
    assert measure.settling(times, values, 1.0, 5.0) == 0.0
    assert measure.settling(times, values[:-1] + [1.5], 1.0, 0.1) is None


def test_settling_rejects_bad_input():
    with pytest.raises(MeasureError, match="not be negative"):
        measure.settling([0, 1], [1, 1], 1.0, -0.1)
    with pytest.raises(MeasureError, match="points"):
        measure.settling([0, 1, 2], [1, 1], 1.0, 0.1)
    with pytest.raises(MeasureError, match="final"):
        measure.settling([0, 1], [1, 1], np.nan, 0.1)


def test_is_settled_looks_at_the_last_values_only():
    values = [0.0, 1.0, 2.0, 2.01, 2.0, 1.99]
    assert measure.is_settled(values, 0.05, 4)
    assert not measure.is_settled(values, 0.05, 5)
    assert not measure.is_settled(values, 0.005, 2)


@pytest.mark.parametrize("values, last", [([1.0, 2.0], 3), ([1.0, 2.0], 0), ([1.0, np.nan], 2), ([], 1)])
def test_is_settled_rejects_bad_input(values, last):
    with pytest.raises(MeasureError):
        measure.is_settled(values, 0.1, last)


LOCKED_ERRORS = [3 * PS, 1 * PS, 0.2 * PS, 0.1 * PS, 0.1 * PS]
GOOD_PAIRS = [(3 * PS, -1e-3), (-1 * PS, 0.4e-3)]


def test_lock_check_of_a_locked_run():
    result = measure.lock_check([16] * 10, 16, LOCKED_ERRORS, 0.2 * PS, GOOD_PAIRS)
    assert (result.right_count, result.settled, result.correction_sign_ok, result.locked) == (True,) * 4


def test_lock_check_catches_each_failure():
    wrong_count = measure.lock_check([16] * 9 + [15], 16, LOCKED_ERRORS, 0.2 * PS, GOOD_PAIRS)
    assert not wrong_count.right_count and not wrong_count.locked
    assert not measure.lock_check([16] * 10, 12, LOCKED_ERRORS, 0.2 * PS, GOOD_PAIRS).right_count

    drifting = measure.lock_check([16] * 10, 16, [0.0, 1 * PS, 2 * PS, 3 * PS], 0.2 * PS, GOOD_PAIRS)
    assert not drifting.settled and not drifting.locked

    flipped = [(error, -correction) for error, correction in GOOD_PAIRS]
    wrong_sign = measure.lock_check([16] * 10, 16, LOCKED_ERRORS, 0.2 * PS, flipped)
    assert not wrong_sign.correction_sign_ok and not wrong_sign.locked
    partly = measure.lock_check([16] * 10, 16, LOCKED_ERRORS, 0.2 * PS, GOOD_PAIRS[:1] + flipped[1:])
    assert not partly.correction_sign_ok
    no_correction = measure.lock_check([16] * 10, 16, LOCKED_ERRORS, 0.2 * PS, [(3 * PS, 0.0)])
    assert not no_correction.correction_sign_ok


@pytest.mark.parametrize("counts, corrections, message", [
    ([16], [], "pairs"),
    ([16], [(1.0, -1.0, 0.0)], "pairs"),
    ([16], [(1.0, "x")], "not numeric"),
    ([16], [(1.0, np.nan)], "NaN"),
    ([], GOOD_PAIRS, "at least 1"),
    ([16, "x"], GOOD_PAIRS, "not numeric"),
])
def test_lock_check_rejects_bad_input(counts, corrections, message):
    with pytest.raises(MeasureError, match=message):
        measure.lock_check(counts, 16, LOCKED_ERRORS, 0.2 * PS, corrections)


# Worst of several runs

def test_worst_picks_the_largest_magnitude_in_either_order():
    assert measure.worst([1.0, -3.0, 2.0]) == (-3.0, 1)
    assert measure.worst([2.0, -3.0, 1.0]) == (-3.0, 1)
    assert measure.worst([-3.0, 1.0]) == (-3.0, 0)
    assert measure.worst([1.0, -3.0]) == (-3.0, 1)


def test_worst_with_a_key():
    assert measure.worst([-40.0, -36.0], key=lambda x: x) == (-36.0, 1)
    assert measure.worst([-36.0, -40.0], key=lambda x: x) == (-36.0, 0)
    assert measure.worst([50.5, 48.0], key=lambda x: abs(x - 50)) == (48.0, 1)
    assert measure.worst([48.0, 50.5], key=lambda x: abs(x - 50)) == (48.0, 0)


def test_worst_takes_the_first_of_a_tie():
    assert measure.worst([2.0, -2.0]) == (2.0, 0)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], ["a", 1.0]])
def test_worst_rejects_bad_input(values):
    with pytest.raises(MeasureError):
        measure.worst(values)


# decay_fit: run A's TRIM step as c + A r^k

def test_decay_fit_recovers_a_known_decay_and_its_sign():
    k = np.arange(15)
    fit = measure.decay_fit(4.5 * PS * 0.9 ** k - 0.2 * PS)
    assert fit.ratio == pytest.approx(0.9, abs=1e-6)
    assert fit.amplitude == pytest.approx(4.5 * PS, rel=1e-5)
    assert fit.final == pytest.approx(-0.2 * PS, abs=1e-4 * PS)
    falling = measure.decay_fit(-3 * PS * 0.8 ** k + 1 * PS)
    assert falling.ratio == pytest.approx(0.8, abs=1e-6)
    assert falling.amplitude < 0


def test_decay_fit_tells_a_decay_twice_as_fast_apart():
    k = np.arange(15)
    slow = measure.decay_fit(5 * PS * 0.9 ** k)
    fast = measure.decay_fit(5 * PS * 0.8 ** k)
    assert 1 - fast.ratio == pytest.approx(2 * (1 - slow.ratio), rel=1e-4)


def test_decay_fit_through_noise_stays_near_the_decay():
    rng = np.random.default_rng(5)
    k = np.arange(15)
    fit = measure.decay_fit(4 * PS * 0.86 ** k + rng.normal(0, 0.02 * PS, k.size))
    assert fit.ratio == pytest.approx(0.86, abs=0.01)


@pytest.mark.parametrize("values", [
    [1.0, 0.9, 0.8, 0.7, 0.6],                      # too few cycles
    [1.0] * 10,                                     # no change
    [1.0, 0.9, np.nan, 0.7, 0.6, 0.5, 0.4],         # garbled
    list(np.exp(0.2 * np.arange(12))),              # grows, does not decay
    "garbled",
])
def test_decay_fit_refuses_what_it_cannot_fit(values):
    with pytest.raises(MeasureError):
        measure.decay_fit(values)


def test_decay_fit_to_a_known_end_recovers_the_decay():
    k = np.arange(15)
    for ratio, amplitude in ((0.9, 5 * PS), (0.8, -2.5 * PS)):
        fit = measure.decay_fit(amplitude * ratio ** k, final=0.0)
        assert fit.ratio == pytest.approx(ratio, abs=1e-6)
        assert fit.amplitude == pytest.approx(amplitude, rel=1e-5)
        assert fit.final == 0.0
    # twice the decay reads twice; an end of -0.2 ps given reads the same decay as the free fit
    slow = measure.decay_fit(5 * PS * 0.9 ** k, final=0.0)
    fast = measure.decay_fit(5 * PS * 0.8 ** k, final=0.0)
    assert 1 - fast.ratio == pytest.approx(2 * (1 - slow.ratio), rel=1e-4)
    shifted = measure.decay_fit(4.5 * PS * 0.9 ** k - 0.2 * PS, final=-0.2 * PS)
    assert shifted.ratio == pytest.approx(0.9, abs=1e-6)


def test_decay_fit_to_a_known_end_holds_where_a_free_end_trades_with_the_ratio():
    # a decay at 0.9 whose last cycles fall 0.07 ps short: the free end moves the ratio far,
    # the fixed end hardly
    k = np.arange(15)
    values = 2.5 * PS * 0.9 ** k - 0.07 * PS * np.clip(k - 8, 0, None) / 6
    free = measure.decay_fit(values)
    fixed = measure.decay_fit(values, final=0.0)
    assert abs(fixed.ratio - 0.9) < 0.01
    assert abs(free.ratio - 0.9) > abs(fixed.ratio - 0.9)


def test_decay_fit_refuses_an_end_that_is_not_finite():
    with pytest.raises(measure.MeasureError):
        measure.decay_fit(5 * PS * 0.9 ** np.arange(15), final=float("nan"))
