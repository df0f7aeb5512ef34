import re
from types import SimpleNamespace

import numpy as np
import pytest

from lemclk import measure, sampbuf, spice

VDD = 0.7
PERIOD = 250e-12
LEVEL = 0.45


def square(time_axis, period, delay, duty, edge=20e-12):
    """0 to VDD pulses with linear edges, rising at delay + k period (mid-level times)."""
    phase = np.mod(time_axis - delay + edge / 2, period)
    high = duty * period
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return VDD * wave


def ring_waves(stop=sampbuf.RING_STOP, period=PERIOD, duty=0.5, strobe=1e-12, level=LEVEL, drift=0.0, wobble=0.0,
               step=0.5e-12):
    """CLK, DQS, S2P, S2N and VDDR of a made-up run; drift is VDDR's change a cycle (V) and
    wobble the relative change of every other period."""
    time_axis = np.arange(0.0, stop + step / 2, step)
    clk = square(time_axis, period, 0.1e-9, duty)
    dqs = square(time_axis, period, 0.1e-9 + period / 4 + strobe, 0.5)
    s2p = 0.5 * clk
    vddr = level + drift * time_axis / period
    if wobble:
        # the same waves on a clock whose odd cycles run longer
        stretch = np.where(np.floor((time_axis - 0.1e-9) / period) % 2, 1 + wobble, 1.0)
        time_axis = np.cumsum(np.diff(time_axis, prepend=0.0) * stretch)
    return time_axis, np.column_stack([clk, dqs, s2p, 0.5 * VDD - s2p, vddr])


def verdict(start=LEVEL, **waves):
    time_axis, columns = ring_waves(**waves)
    return sampbuf.ring_settling(sampbuf.ring_cycles(time_axis, columns, VDD), start)


# settling rule

def test_a_settled_run_passes_with_its_figures():
    found = verdict()
    assert found["settled"] and found["reasons"] == []
    assert found["vddr"] == pytest.approx(LEVEL, abs=1e-6)
    assert found["drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["cycles"] == 5
    time_axis, columns = ring_waves(duty=0.45, strobe=-2e-12)
    cycles = sampbuf.ring_cycles(time_axis, columns, VDD)
    figures = sampbuf.ring_buffer_figures(time_axis, columns, VDD, cycles["rises"])
    assert figures["freq_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert figures["duty_pct"] == pytest.approx(45.0, abs=0.01)
    assert figures["strobe_error_ps"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("drift", [1e-3, -1e-3])
def test_a_drift_of_1_mv_a_cycle_is_not_settled(drift):
    found = verdict(drift=drift)
    assert not found["settled"]
    assert any("moved 1.00 mV in a cycle" in reason for reason in found["reasons"])
    assert found["drift_mv"] == pytest.approx(1e3 * drift, rel=1e-3)


def test_a_drift_under_half_a_millivolt_passes():
    found = verdict(start=LEVEL + 0.4e-3 * 6, drift=0.4e-3)
    assert found["settled"], found["reasons"]


def test_a_level_away_from_the_start_is_not_settled():
    found = verdict(start=LEVEL - 1.5e-3)
    assert found["reasons"] == ["VDDR settled at 0.4500 V from a start at 0.4485 V"]
    assert verdict(start=LEVEL - 0.9e-3)["settled"]


def test_periods_that_spread_are_not_settled():
    found = verdict(wobble=3e-3)
    assert not found["settled"]
    assert any("periods spread" in reason for reason in found["reasons"])


def test_too_few_cycles_after_the_start_are_not_settled():
    found = verdict(stop=sampbuf.RING_LEAD + 0.9e-9)
    assert found["cycles"] == 3
    assert found["reasons"] == ["3 whole cycles after the start, 4 needed"]


def test_short_or_garbled_waves_fail():
    time_axis, columns = ring_waves()
    with pytest.raises(measure.MeasureError, match="CLK rises after"):
        keep = time_axis < 1.1e-9
        sampbuf.ring_cycles(time_axis[keep], columns[keep], VDD)
    with pytest.raises(measure.MeasureError, match="five|CLK, DQS"):
        sampbuf.ring_cycles(time_axis, columns[:, :4], VDD)
    with pytest.raises(measure.MeasureError):
        sampbuf.ring_cycles(time_axis[:-1], columns, VDD)
    flat = columns.copy()
    flat[:, 0] = 0.0
    with pytest.raises(measure.MeasureError, match="0 CLK rises"):
        sampbuf.ring_cycles(time_axis, flat, VDD)
    broken = columns.copy()
    broken[100, 0] = np.nan
    with pytest.raises(measure.MeasureError, match="NaN"):
        sampbuf.ring_cycles(time_axis, broken, VDD)
    with pytest.raises(measure.MeasureError):
        sampbuf.ring_settling({"rises": [1e-9, 1.25e-9], "vddr": []}, LEVEL)


# deck

def test_the_deck_starts_from_uic_with_vddr_and_vddref_given():
    deck = sampbuf.ring_start_deck(VDD, 5, 0.31, 2.2e-9, 0.4567)
    assert re.search(r"^\.tran 1p 2\.2e-09 0 2p uic$", deck, flags=re.MULTILINE)
    start = re.search(r"^\.ic (.*)$", deck, flags=re.MULTILINE).group(1).split()
    assert {"v(xring.vddr)=0.4567", "v(xring.vddref)=0.4567", "v(vdd)=0.7000", "v(vctrl)=0.31000",
            "v(b0)=0.7000", "v(b1)=0.0000", "v(b2)=0.7000", "v(b3)=0.0000"} <= set(start)
    assert deck.index(".ic ") < deck.index(".options method=trap")
    with pytest.raises(spice.SimulationError, match="band"):
        sampbuf.ring_start_deck(VDD, 16, 0.31, 2.2e-9, 0.45)


# reruns

def fake_runs(monkeypatch, settled_level, gain, drift=0.0):
    """spice.run stand-in whose VDDR settles at settled_level plus gain times the start's error."""
    calls = []

    def run(setup, deck, folder, stop_time=None):
        start = float(re.search(r"v\(xring\.vddr\)=(\S+)", deck).group(1))
        level = settled_level + gain * (start - settled_level)
        waves = ring_waves(stop=stop_time, level=level, drift=drift)
        calls.append(start)
        return SimpleNamespace(waves=lambda: waves, devices=477, steps=1000 + len(calls), cpu_s=2.0)

    monkeypatch.setattr(spice, "run", run)
    return calls


SETUP = SimpleNamespace(corner=SimpleNamespace(vdd=VDD))


def test_an_unsettled_run_is_repeated_from_its_last_level(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, 0.46, 0.02)
    figures = sampbuf.ring_duty_strobe(SETUP, tmp_path, 2, 0.30, vddr_start=0.44)
    assert calls[0] == pytest.approx(0.44)
    assert calls[1] == pytest.approx(0.4596, abs=1e-5)
    assert figures["runs"] == 2 and len(figures["run_log"]) == 2
    assert [row["settled"] for row in figures["run_log"]] == [False, True]
    assert figures["vddr"] == pytest.approx(0.46, abs=1e-4)
    assert figures["steps"] == 1001 + 1002 and figures["cpu_s"] == pytest.approx(4.0)
    assert figures["freq_ghz"] == pytest.approx(4.0, rel=1e-4)


def test_the_first_start_is_the_estimate_without_a_caller_level(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, sampbuf.vddr_estimate(VDD, 0.30), 0.02)
    figures = sampbuf.ring_duty_strobe(SETUP, tmp_path, 2, 0.30)
    assert calls == [pytest.approx(0.462)]
    assert figures["runs"] == 1


def test_a_run_that_never_settles_fails_after_the_fixed_count(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, 0.46, 1.0, drift=1e-3)
    with pytest.raises(spice.SimulationError, match="not settled after 4 runs"):
        sampbuf.ring_duty_strobe(SETUP, tmp_path, 2, 0.30, vddr_start=0.46)
    assert len(calls) == sampbuf.RING_RUNS
