import numpy as np
import pytest

from lemclk import ring, spice
from lemclk.measure import MeasureError

PS = 1e-12
GHZ = 1e9


def row(band, vctrl, freq):
    return {"band": band, "vctrl": vctrl, "freq": freq}


# a ring whose bands step down by 10 % and whose frequency falls 1.5 GHz/V, a little curved
def model_freq(band, vctrl):
    return 6 * GHZ * 0.9 ** band - 1.5 * GHZ * (vctrl - 0.1) - 1.0 * GHZ * (vctrl - 0.1) ** 2


def model_table(bands=range(16), vctrls=(0.1, 0.5)):
    return [row(b, v, model_freq(b, v)) for b in bands for v in vctrls]


# figures

def test_figures_of_three_bands_by_hand():
    table = [row(0, 0.1, 5.0 * GHZ), row(0, 0.5, 4.0 * GHZ),
             row(1, 0.1, 4.6 * GHZ), row(1, 0.5, 3.6 * GHZ),
             row(2, 0.1, 3.9 * GHZ), row(2, 0.5, 2.9 * GHZ)]
    result = ring.figures(table, vmid=0.3)
    assert result["fmax_ghz"] == pytest.approx(5.0)
    assert result["fmin_ghz"] == pytest.approx(2.9)
    # pair 0-1: (4.6 - 4.0) / 0.4 = 150 %, pair 1-2: (3.9 - 3.6) / 0.7 = 42.9 %
    assert result["band_overlap_pct"] == pytest.approx(100 * 0.3 / 0.7)
    assert result["kv_ghz_per_v_4"] == pytest.approx(-2.5)
    # 4.0 GHz lies at 0.5 V in band 0 and 0.34 V in band 1, so band 1 is nearer to 0.3 V
    assert result["band_4"] == 1
    assert result["vctrl_4"] == pytest.approx(0.34)
    assert result["kv_ghz_per_v"] == result["kv_ghz_per_v_4"]


def test_figures_take_the_worst_pair_in_either_order():
    table = [row(0, 0.1, 5.0 * GHZ), row(0, 0.5, 4.0 * GHZ),
             row(1, 0.1, 4.2 * GHZ), row(1, 0.5, 3.2 * GHZ),
             row(2, 0.1, 4.0 * GHZ), row(2, 0.5, 3.0 * GHZ)]
    first = ring.figures(table)["band_overlap_pct"]
    assert first == pytest.approx(100 * 0.2 / 0.8)
    assert ring.figures(table[::-1])["band_overlap_pct"] == pytest.approx(first)
    # the narrow pair moved to the other end
    table[2:4] = [row(1, 0.1, 4.8 * GHZ), row(1, 0.5, 3.8 * GHZ)]
    table[4:] = [row(2, 0.1, 3.9 * GHZ), row(2, 0.5, 2.9 * GHZ)]
    assert ring.figures(table)["band_overlap_pct"] == pytest.approx(100 * 0.1 / 0.9)


def test_figures_do_not_depend_on_the_middle_point_for_range_and_overlap():
    ends = model_table()
    middle = ends + model_table(vctrls=(0.3,))
    for name in ("fmin_ghz", "fmax_ghz", "band_overlap_pct"):
        assert ring.figures(ends)[name] == pytest.approx(ring.figures(middle)[name])


def test_figures_reject_an_empty_table():
    with pytest.raises(ValueError):
        ring.figures([])
    with pytest.raises(ValueError):
        ring.figures([row(0, 0.1, float("nan")), row(0, 0.5, float("nan"))])


# VCTRL between table points

def test_vctrl_between_two_close_points():
    table = model_table() + [row(3, 0.285, 4.0 * GHZ + 30e6), row(3, 0.315, 4.0 * GHZ - 15e6)]
    assert ring.vctrl_between(table, 3, 4.0 * GHZ, width=0.031) == pytest.approx(0.285 + 0.030 * 30 / 45)


def test_vctrl_between_refuses_wide_points_and_a_frequency_outside():
    table = model_table()
    assert ring.vctrl_between(table, 3, model_freq(3, 0.3), width=0.031) is None
    assert ring.vctrl_between(table, 3, 9 * GHZ, width=1.0) is None
    assert ring.vctrl_between(table, 3, model_freq(3, 0.3), width=1.0) == pytest.approx(0.3, abs=0.03)


def test_secant_is_exact_on_a_line():
    points = [(0.1, 5 * GHZ), (0.5, 3 * GHZ), (0.2, 4.5 * GHZ)]
    assert ring._secant(points, 4.2 * GHZ) == pytest.approx(0.26)
    with pytest.raises(spice.SimulationError):
        ring._secant([(0.1, 4 * GHZ), (0.2, 4 * GHZ)], 3 * GHZ)


# S1P against S1R

def clock(rises, period, top=0.5, edge=20 * PS, step=0.5 * PS, end=None):
    t = np.arange(0.0, end or rises[-1] + period, step)
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        corners_t += [rise - edge / 2, rise + edge / 2, rise + period / 2 - edge / 2, rise + period / 2 + edge / 2]
        corners_v += [0.0, top, top, 0.0]
    return t, np.interp(t, corners_t, corners_v)


def test_edge_offset_of_an_early_edge_in_either_order():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(12)
    time, early = clock(rises, period, end=3.2e-9)
    _, late = clock(rises + 3 * PS, period, end=3.2e-9)
    assert ring.edge_offset(time, early, late, 0.25, 0.5e-9) == pytest.approx(-3 * PS, abs=0.01 * PS)
    assert ring.edge_offset(time, late, early, 0.25, 0.5e-9) == pytest.approx(3 * PS, abs=0.01 * PS)


def test_edge_offset_fails_without_a_partner_or_edges():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(12)
    time, early = clock(rises, period, end=3.2e-9)
    _, late = clock(rises + 100 * PS, period, end=3.2e-9)
    with pytest.raises(MeasureError):
        ring.edge_offset(time, early, late, 0.25, 0.5e-9)
    with pytest.raises(MeasureError):
        ring.edge_offset(time, early, np.zeros_like(early), 0.25, 0.5e-9)
    with pytest.raises(MeasureError):
        ring.edge_offset(time, early, early, 0.25, 3.0e-9)


# sizing of the short runs

class FakeRing:
    """Stands in for ngspice: rows from model_freq, with the periods a run of that length holds."""

    def __init__(self, freq=model_freq):
        self.freq = freq
        self.calls = []

    def __call__(self, args):
        setup, folder, band, vctrl, stop = args[:5]
        step = args[5] if len(args) > 5 else ring.STEP
        self.calls.append((band, vctrl, stop, step))
        freq = self.freq(band, vctrl)
        periods = min(5, int((stop - ring.TMEAS) * freq) - 1)
        return {"band": band, "vctrl": vctrl, "freq": freq if periods >= 1 else float("nan"),
                "periods": max(periods, 0), "cpu_s": 1.0, "steps": int(stop / step)}


def test_tuning_runs_each_band_long_enough_with_a_step_from_its_period(monkeypatch):
    fake = FakeRing()
    monkeypatch.setattr(ring, "_run_tune", fake)
    table = ring.tuning(None, "x")
    assert len(table) == 32 and len(fake.calls) == 32
    for band, vctrl, stop, step in fake.calls[1:]:
        period = 1 / model_freq(band, vctrl)
        assert stop >= ring.TMEAS + (ring.range_periods(period) + 1) * period
        assert (ring.range_periods(period) + 1) * period > ring.RANGE_WINDOW
        assert ring.STEP <= step <= period / 50
    assert ring.figures(table)["fmin_ghz"] == pytest.approx(model_freq(15, 0.5) / GHZ)


def test_tuning_repeats_a_run_too_short_and_fails_on_no_frequency(monkeypatch):
    # band 5 is far slower than the bands before it
    fake = FakeRing(lambda band, vctrl: model_freq(band, vctrl) / (3 if band == 5 else 1))
    monkeypatch.setattr(ring, "_run_tune", fake)
    monkeypatch.setattr(ring, "MAX_STEP", 20e-12)
    ring.tuning(None, "x", bands=range(8), vctrls=(0.1,))
    calls = {band: [call for call in fake.calls if call[0] == band] for band in (5, 6)}
    assert len(calls[5]) >= 2
    assert calls[5][-1][2] >= ring.TMEAS + 2 / model_freq(5, 0.1) * 3
    # band 6 is fast again, so its first step is too coarse and it runs twice
    assert len(calls[6]) == 2 and calls[6][-1][3] <= 1 / (50 * model_freq(6, 0.1))
    monkeypatch.setattr(ring, "_run_tune", FakeRing(lambda band, vctrl: 0.05 * GHZ if band == 3 else
                                                     model_freq(band, vctrl)))
    with pytest.raises(spice.SimulationError):
        ring.tuning(None, "x", bands=range(8), vctrls=(0.1,))


def test_operating_point_meets_the_frequency_and_gives_the_central_gain(monkeypatch):
    fake = FakeRing()
    monkeypatch.setattr(ring, "_run_tune", fake)
    table = model_table()
    point = ring.operating_point(None, "x", table, 4.0 * GHZ, vmid=0.3)
    assert point["band"] == ring.figures(table, vmid=0.3)["band_4"]
    assert model_freq(point["band"], point["vctrl"]) == pytest.approx(4.0 * GHZ, rel=1e-9)
    # the model's own slope: -1.5 - 2 (v - 0.1) GHz/V
    assert point["kv"] / GHZ == pytest.approx(-1.5 - 2 * (point["vctrl"] - 0.1), rel=1e-9)
    # the straight-line estimate is 40 mV off on this curve, so a second round is run
    assert len(point["rows"]) == 6


def test_operating_point_takes_one_round_with_a_point_inside_the_range(monkeypatch):
    monkeypatch.setattr(ring, "_run_tune", FakeRing())
    table = model_table() + [row(8, 0.3, model_freq(8, 0.3))]
    point = ring.operating_point(None, "x", table, 3.0 * GHZ, vmid=0.3)
    assert len(point["rows"]) == 3
    assert model_freq(point["band"], point["vctrl"]) == pytest.approx(3.0 * GHZ, rel=1e-9)


def test_estimate_uses_the_common_shape():
    table = model_table() + [row(8, 0.3, model_freq(8, 0.3))]
    # the model's curves are one shape, so the estimate is exact in every band
    for band in (2, 5, 11):
        freq = model_freq(band, 0.27)
        assert ring.estimate_vctrl(table, band, freq) == pytest.approx(0.27, abs=1e-3)
    with pytest.raises(spice.SimulationError):
        ring.estimate_vctrl(table, 2, 9 * GHZ)
    with pytest.raises(spice.SimulationError):
        ring.estimate_vctrl(table[2:], 0, 6 * GHZ)


def test_parabola_root_and_slope():
    points = [(v, model_freq(3, v)) for v in (0.26, 0.28, 0.30)]
    found, slope = ring._parabola_root(points, model_freq(3, 0.285))
    assert found == pytest.approx(0.285, abs=1e-9)
    assert slope / GHZ == pytest.approx(-1.5 - 2 * 0.185)
    with pytest.raises(spice.SimulationError):
        ring._parabola_root(points[:2], 4 * GHZ)
    with pytest.raises(spice.SimulationError):
        ring._parabola_root([(0.1, 1.0), (0.2, 2.0), (0.3, float("nan"))], 1.5)


def test_operating_point_fails_on_a_rising_gain_or_no_band(monkeypatch):
    monkeypatch.setattr(ring, "_run_tune", FakeRing(lambda band, vctrl: model_freq(band, 0.6 - vctrl)))
    table = [row(b, v, model_freq(b, 0.6 - v)) for b in range(16) for v in (0.1, 0.5)]
    with pytest.raises(spice.SimulationError):
        ring.operating_point(None, "x", table, 4.0 * GHZ, vmid=0.3, band=3)
    with pytest.raises(spice.SimulationError):
        ring.operating_point(None, "x", model_table(), 20 * GHZ, vmid=0.3)


class FakeResult:
    values = {"iring": -1e-3}
    cpu_s, steps, devices = 1.0, 10, 381

    def __getitem__(self, key):
        return self.values[key]


def test_a_failed_coarse_step_is_rerun_at_two_ps_and_caps_later_runs(monkeypatch):
    from types import SimpleNamespace
    steps = []

    def fake_run(setup, text, folder, stop_time=None):
        step = float(next(line for line in text.splitlines() if line.startswith(".param tmax")).split("=")[1])
        steps.append(step)
        if step > 3.1e-12:
            raise spice.SimulationError("Timestep too small")
        return FakeResult()

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(ring, "_step_cap", {})
    setup = SimpleNamespace(corner=SimpleNamespace(name="nocorner", vdd=0.7))
    first = ring._run_tune((setup, "x", 3, 0.3, 2e-9, 4e-12))
    assert steps == [4e-12, 2e-12] and first["step"] == 2e-12
    second = ring._run_tune((setup, "x", 3, 0.3, 2e-9, 3.5e-12))
    assert steps[2:] == [3e-12] and second["step"] == 3e-12


# estimated rows at VMID

def test_vmid_rows_follow_the_common_shape_and_skip_measured_bands():
    table = model_table() + [row(8, 0.3, model_freq(8, 0.3))]
    rows = ring.vmid_rows(table, 0.3)
    assert [r["band"] for r in rows] == [b for b in range(16) if b != 8]
    for r in rows:
        assert r["estimated"] and r["freq"] == pytest.approx(model_freq(r["band"], 0.3), rel=1e-9)
    # a wrong middle point moves every estimate, so it is really used
    bent = model_table() + [row(8, 0.3, model_freq(8, 0.3) + 50e6)]
    assert ring.vmid_frequency(bent, 3, 0.3) == pytest.approx(model_freq(3, 0.3) + 50e6, rel=1e-6)
    with pytest.raises(spice.SimulationError):
        ring.vmid_frequency(model_table(bands=range(4)), 5, 0.3)


def test_estimated_rows_are_left_out_of_the_figures():
    table = model_table()
    fake = [{"band": b, "vctrl": 0.3, "freq": 50 * GHZ, "estimated": True} for b in range(16)]
    assert ring.figures(table + fake) == ring.figures(table)
    assert ring.band_ranges(table + fake) == ring.band_ranges(table)
    close = [row(3, 0.29, model_freq(3, 0.29)), row(3, 0.31, model_freq(3, 0.31))]
    freq = model_freq(3, 0.3)
    assert ring.vctrl_between(table + close + fake[3:4], 3, freq, 0.031) == pytest.approx(0.3, abs=1e-4)
