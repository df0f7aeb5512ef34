"""Closed-loop analysis without ngspice: settling fits, lock verdicts, calibration and deck text."""

import numpy as np
import pytest

from lemclk import loop, loop_bench, spice
from lemclk.spice import SimulationError


def trajectory(errors, vctrl, counts=None, offsets=None):
    errors = np.asarray(errors, dtype=float)
    cycles = np.arange(errors.size) * 4e-9
    return loop.Trajectory("test", cycles, errors, np.asarray(vctrl, dtype=float),
                           counts if counts is not None else [16] * errors.size,
                           np.asarray(offsets if offsets is not None else np.zeros(errors.size)),
                           np.nan, np.nan, 0.0, 0, 0)


# settled value of a first-order sequence

@pytest.mark.parametrize("final, start, ratio", [(3e-12, 20e-12, 0.9), (-5e-12, -40e-12, 0.7),
                                                 (1e-12, -15e-12, 0.95)])
def test_settled_value_finds_final_and_ratio(final, start, ratio):
    values = final + (start - final) * ratio ** np.arange(10)
    settled, fitted_ratio = loop.settled_value(values)
    assert settled == pytest.approx(final, abs=0.02 * abs(start - final))
    assert fitted_ratio == pytest.approx(ratio, abs=0.01)


def test_settled_value_is_not_the_last_sample():
    # ten cycles at 0.9 a cycle still sit 39 % of the step away from the final value
    values = 10e-12 * 0.9 ** np.arange(10)
    settled, _ = loop.settled_value(values)
    assert abs(settled) < 0.5e-12
    assert values[-1] > 3e-12


def test_settled_value_of_a_short_sequence_is_the_mean_of_its_tail():
    assert loop.settled_value([1.0, 2.0, 3.0])[0] == pytest.approx(2.0)


# lock verdict

def settling_run(sign=1.0, count=16):
    errors = 20e-12 * 0.8 ** np.arange(12)
    # a positive error (FB late) must pull VCTRL down
    vctrl = 0.3 - sign * np.cumsum(np.r_[0.0, errors[:-1]]) * 1e8
    return trajectory(errors, vctrl, [count] * 12)


def test_lock_verdict_passes_a_settling_run():
    verdict = loop.lock_verdict(settling_run(), 16)
    assert verdict.locked and verdict.right_count and verdict.correction_sign_ok


def test_lock_verdict_fails_a_wrong_correction_sign():
    verdict = loop.lock_verdict(settling_run(sign=-1.0), 16)
    assert not verdict.correction_sign_ok and not verdict.locked


def test_lock_verdict_fails_a_wrong_count():
    verdict = loop.lock_verdict(settling_run(count=15), 16)
    assert not verdict.right_count and not verdict.locked


def test_lock_verdict_fails_a_missing_fb_edge():
    run = settling_run()
    run.errors[5] = np.nan
    assert not loop.lock_verdict(run, 16).locked


def test_lock_verdict_without_settling_judges_count_and_sign_only():
    errors = 20e-12 * 0.95 ** np.arange(10)
    vctrl = 0.3 - np.cumsum(np.r_[0.0, errors[:-1]]) * 1e8
    verdict = loop.lock_verdict(trajectory(errors, vctrl), 16, settled_needed=False)
    assert verdict.locked


# calibration

def trim_curve(step=0.9e-12):
    return {"delay_ps": list(np.arange(32) * step * 1e12 + 50.0)}


@pytest.mark.parametrize("static_ps, code", [(4.5, 11), (-4.5, 21), (0.2, 16)])
def test_calibrate_moves_the_code_against_the_offset(static_ps, code):
    errors = 2e-12 + 10e-12 * 0.8 ** np.arange(10)
    offsets = np.full(10, static_ps * 1e-12)
    offsets[:4] = np.nan
    vctrl = 0.3 + 1e-3 * 0.8 ** np.arange(10)
    chosen, vctrl_b, static = loop_bench.calibrate(trajectory(errors, vctrl, offsets=offsets),
                                              trim_curve(), 1e8)
    assert static == pytest.approx(static_ps * 1e-12)
    assert chosen == code
    # more trim delay needs a faster ring, which is a lower VCTRL
    shift = (chosen - 16) * 0.9e-12
    assert vctrl_b == pytest.approx(vctrl[-1] - shift * 1e8)


def test_calibrate_without_any_offset_keeps_code_16():
    offsets = np.full(10, np.nan)
    chosen, _, static = loop_bench.calibrate(trajectory(np.zeros(10), np.full(10, 0.3), offsets=offsets),
                                        trim_curve(), 1e8)
    assert chosen == 16 and static == 0.0


# deck text

def test_deck_sets_the_band_trim_and_mode_bits():
    text = loop.deck_text(loop.Start(band=5, trim=18, vctrl=0.31), 0.7)
    for line in (".param b0=1", ".param b1=0", ".param b2=1", ".param b3=0",
                 ".param t1=1", ".param t4=1", ".param t0=0", ".param m1=1", ".param m0=0",
                 ".param vctrl0=0.310000"):
        assert line in text


def test_free_run_deck_has_no_reference_edge_before_its_stop():
    text = loop.deck_text(loop.Start(band=5, trim=16, vctrl=0.31), 0.7, free_run=3.5e-9)
    assert ".param tstop=3.500000e-09" in text
    assert ".param tfirst=7.000000e-09" in text


def test_behavioural_core_swaps_ring_and_divider(tmp_path):
    path = loop.behavioural_core(tmp_path, {"f0": 4e9, "f1": -6e9, "f2": 0.0, "v0": 0.3,
                                            "vddr": 0.45, "kappa": 4.9}, 0.22)
    text = path.read_text()
    assert ".subckt lemclk_core_settle " in text
    assert " ring_behav f0=4.000000e+09" in text
    assert " divider_behav vth=0.2200" in text
    assert "\nXring " in text and " ring\n" not in text


def test_behavioural_core_fails_without_its_ring_line(tmp_path, monkeypatch):
    fake = tmp_path / "circuits"
    fake.mkdir()
    (fake / "lemclk_core.sp").write_text(".subckt lemclk_core A VSS\nXdivider A divider\n.ends lemclk_core\n")
    monkeypatch.setattr(loop, "CIRCUITS", fake)
    with pytest.raises(SimulationError):
        loop.behavioural_core(tmp_path / "out", {"f0": 4e9, "f1": -6e9, "f2": 0.0, "v0": 0.3,
                                                 "vddr": 0.45, "kappa": 4.9}, 0.22)


def test_start_up_release_follows_the_window_state():
    early = loop.timing(loop.Start(band=0, trim=16, vctrl=0.3, window_state=1), 0.7)
    late = loop.timing(loop.Start(band=0, trim=16, vctrl=0.3, window_state=2), 0.7)
    assert early["trstb"] - late["trstb"] == pytest.approx(0.25e-9)


def test_deck_with_an_unknown_parameter_fails():
    with pytest.raises(SimulationError):
        spice.deck("loop", nonexistent=1)


def test_behavioural_divider_releases_reset_one_period_later():
    period = 1 / 4e9
    transistor = loop.timing(loop.Start(band=0, trim=16, vctrl=0.3), 0.7)
    behavioural = loop.timing(loop.Start(band=0, trim=16, vctrl=0.3, edges_lost_at_reset=0), 0.7)
    assert transistor["trstb"] - behavioural["trstb"] == pytest.approx(period)
