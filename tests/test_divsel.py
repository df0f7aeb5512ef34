import numpy as np
import pytest

from lemclk import divsel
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

def window_waves(open_at, close_at, skew, period=238 * PS):
    t = np.arange(0, 1200) * PS
    ck = np.where((t % period) >= period / 2, 0.5, 0.0)
    sel = np.where((t >= open_at) & (t < close_at), VDD, 0.0)
    selb = np.where((t >= open_at + skew) & (t < close_at + skew), 0.0, VDD)
    return t, ck, sel, selb


def test_window_margins_against_the_ring_edges():
    # CK rises at 119, 357, 595 ps and falls at 238, 476, 714 ps
    t, ck, sel, selb = window_waves(open_at=500 * PS, close_at=640 * PS, skew=3 * PS)
    report = divsel.window_margins(t, ck, sel, selb, VDD)
    assert report["open_after_ck_fall_ps"] == pytest.approx(24, abs=1.0)
    assert report["open_before_t0_ps"] == pytest.approx(95, abs=1.0)
    assert report["close_after_t0_ps"] == pytest.approx(45, abs=1.0)
    assert report["close_before_ck_fall_ps"] == pytest.approx(74, abs=1.0)
    assert report["selb_open_skew_ps"] == pytest.approx(3, abs=1.0)
    assert report["selb_close_skew_ps"] == pytest.approx(3, abs=1.0)


def test_window_margins_need_a_whole_window():
    t, ck, sel, selb = window_waves(open_at=1150 * PS, close_at=1300 * PS, skew=3 * PS)
    with pytest.raises(MeasureError):
        divsel.window_margins(t, ck, sel, selb, VDD)


# R2 offset

def test_r2_summary_sees_the_sign_change():
    assert divsel.r2_summary({0: -13.8, 16: -0.1, 31: 12.5})["sign_change"]
    assert not divsel.r2_summary({0: 1.7, 16: 12.5, 31: 20.9})["sign_change"]


def test_r2_summary_rejects_garbled_offsets():
    with pytest.raises(MeasureError):
        divsel.r2_summary({})
    with pytest.raises(MeasureError):
        divsel.r2_summary({0: float("nan"), 31: 1.0})
