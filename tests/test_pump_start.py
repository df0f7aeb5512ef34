import numpy as np
import pytest

from lemclk import measure, pump_start, spice

TAU = 1e-9


def decay(start_mv, tau=TAU, stop=40e-9, points=40001):
    time_axis = np.linspace(0, stop, points)
    return time_axis, 0.3 + start_mv * 1e-3 * np.exp(-time_axis / tau)


@pytest.mark.parametrize("start_mv", [50.0, -50.0])
def test_settling_time_of_exponential(start_mv):
    time_axis, values = decay(start_mv)
    expected = TAU * np.log(50 / 0.2)
    assert pump_start.settling_time(time_axis, values, 0.2e-3) == pytest.approx(expected, rel=2e-3)


def test_settling_time_scales_with_time_constant():
    fast = pump_start.settling_time(*decay(50.0, tau=TAU), 0.2e-3)
    slow = pump_start.settling_time(*decay(50.0, tau=2 * TAU), 0.2e-3)
    assert slow == pytest.approx(2 * fast, rel=2e-3)


def test_settling_time_takes_the_last_excursion():
    time_axis, values = decay(50.0)
    glitch = (time_axis > 20e-9) & (time_axis < 21e-9)
    values[glitch] += 1e-3
    assert pump_start.settling_time(time_axis, values, 0.2e-3) == pytest.approx(21e-9, abs=2e-12)
    values[glitch] -= 2e-3
    assert pump_start.settling_time(time_axis, values, 0.2e-3) == pytest.approx(21e-9, abs=2e-12)


def test_settling_time_inside_from_the_start():
    time_axis = np.linspace(1e-9, 5e-9, 5)
    assert pump_start.settling_time(time_axis, np.full(5, 0.3), 0.2e-3) == pytest.approx(1e-9)


@pytest.mark.parametrize("time_axis, values, tolerance", [
    ([0, 1, 2], [0.3, 0.3], 1e-4),
    ([0], [0.3], 1e-4),
    ([0, 1, 1], [0.3, 0.3, 0.3], 1e-4),
    ([0, 2, 1], [0.3, 0.3, 0.3], 1e-4),
    ([0, 1, 2], [0.3, np.nan, 0.3], 1e-4),
    ([0, 1, 2], [0.3, 0.3, 0.3], 0.0),
])
def test_settling_time_garbled_input_fails(time_axis, values, tolerance):
    with pytest.raises(measure.MeasureError):
        pump_start.settling_time(time_axis, values, tolerance)


MEASURES = {"vbn_4n": 0.310, "vbn_8n": 0.3052, "vbn_16n": 0.3050, "vbn_end": 0.3050,
            "vbp_4n": 0.340, "vbp_8n": 0.3493, "vbp_16n": 0.3495, "vbp_end": 0.3495, "i_vdd": -50e-6}


def fake_run(tmp_path, monkeypatch, measures, vbn_tau=TAU, columns=5):
    """spice.run stand-in that writes a wrdata file of known waves and returns the measures."""
    folder = tmp_path / "run"
    folder.mkdir()
    time_axis = np.linspace(0, 40e-9, 4001)
    vbn = 0.305 + 0.045 * np.exp(-time_axis / vbn_tau)
    vbp = 0.3495 - 0.035 * np.exp(-time_axis / (2 * TAU))
    waves = [vbn, vbp, np.full_like(time_axis, 0.3), np.zeros_like(time_axis), np.zeros_like(time_axis)]
    data = np.column_stack([column for wave in waves[:columns] for column in (time_axis, wave)])
    np.savetxt(folder / "waves.txt", data)
    result = spice.Result(dict(measures), "", 1.0, 4001, 50, folder)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: result)
    setup = spice.Setup(spice.Corner("tt_25c", "tt", 0.7, 25.0), tmp_path / "h", tmp_path / "n")
    return setup, folder


def test_bias_start_figures(tmp_path, monkeypatch):
    setup, folder = fake_run(tmp_path, monkeypatch, MEASURES)
    figures = pump_start.bias_start(setup, folder, 1)
    assert figures["vbn_settle_ns"] == pytest.approx(np.log(45 / 0.2), rel=1e-2)
    assert figures["vbp_settle_ns"] == pytest.approx(2 * np.log(35 / 0.2), rel=1e-2)
    assert figures["vbn_8ns_mv"] == pytest.approx(305.2)
    assert figures["vbp_end_mv"] == pytest.approx(349.5)
    assert figures["power_uw"] == pytest.approx(35.0)


def test_bias_start_missing_measure_fails(tmp_path, monkeypatch):
    measures = dict(MEASURES)
    del measures["vbp_8n"]
    setup, folder = fake_run(tmp_path, monkeypatch, measures)
    with pytest.raises(spice.SimulationError, match="vbp_8n"):
        pump_start.bias_start(setup, folder, 1)


def test_bias_start_unsettled_run_fails(tmp_path, monkeypatch):
    setup, folder = fake_run(tmp_path, monkeypatch, MEASURES, vbn_tau=10 * TAU)
    with pytest.raises(measure.MeasureError, match="run longer"):
        pump_start.bias_start(setup, folder, 1)


def test_bias_start_missing_wave_fails(tmp_path, monkeypatch):
    setup, folder = fake_run(tmp_path, monkeypatch, MEASURES, columns=4)
    with pytest.raises(spice.SimulationError, match="waves"):
        pump_start.bias_start(setup, folder, 1)


@pytest.mark.parametrize("code", [-1, 4, 1.5])
def test_bias_start_bad_code_fails(code):
    with pytest.raises(ValueError):
        pump_start.bias_start(None, "unused", code)
