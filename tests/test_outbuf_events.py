import numpy as np
import pytest

from lemclk import measure, outbuf_events, spice

VDD = 0.7
START = 1e-9
EDGE = 10e-12
STEP = 1e-12


def clock(cycles, start=START, tail=1e-9, vdd=VDD, close=True):
    """Trapezoid OUT through (period, duty %) cycles, closed by a last rise, and each cycle's start."""
    times, levels, starts = [0.0], [0.0], []
    t = start
    for period, duty in cycles:
        fall = t + period * duty / 100
        times += [t - EDGE / 2, t + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, vdd, vdd, 0.0]
        starts.append(t)
        t += period
    if close:
        times += [t - EDGE / 2, t + EDGE / 2]
        levels += [0.0, vdd]
    time_axis = np.arange(0.0, t + tail, STEP)
    return time_axis, np.interp(time_axis, times, levels), np.array(starts)


# clean-from time

@pytest.mark.parametrize("period, duty", [(260e-12, 50), (240e-12, 50), (253.5e-12, 50), (250e-12, 45),
                                          (250e-12, 46.5), (250e-12, 54)])
def test_clean_from_after_a_bad_stretch(period, duty):
    time_axis, out, starts = clock([(period, duty)] * 20 + [(250e-12, 50)] * 30)
    assert outbuf_events.clean_from(time_axis, out, VDD / 2, 250e-12) == pytest.approx(starts[20], abs=0.5e-12)


def test_clean_from_within_the_band_is_the_first_rise():
    time_axis, out, starts = clock([(252.2e-12, 47.5), (247.8e-12, 52.5)] * 20)
    assert outbuf_events.clean_from(time_axis, out, VDD / 2, 250e-12) == pytest.approx(starts[0], abs=0.5e-12)


def test_clean_from_takes_the_last_bad_cycle():
    cycles = [(250e-12, 50)] * 40
    cycles[5] = (250e-12, 40)
    cycles[25] = (270e-12, 50)
    time_axis, out, starts = clock(cycles)
    assert outbuf_events.clean_from(time_axis, out, VDD / 2, 250e-12) == pytest.approx(starts[26], abs=0.5e-12)


def test_clean_from_follows_a_ramping_supply():
    time_axis, square, starts = clock([(250e-12, 50)] * 40)
    vdd = np.interp(time_axis, [0, 5e-9], [0.2, VDD])
    out = square * vdd / VDD
    assert outbuf_events.clean_from(time_axis, out, vdd / 2, 250e-12) == pytest.approx(starts[0], abs=0.5e-12)


def test_clean_from_needs_a_clean_tail():
    cycles = [(250e-12, 50)] * 30 + [(260e-12, 50)] + [(250e-12, 50)] * 5
    time_axis, out, _ = clock(cycles)
    with pytest.raises(measure.MeasureError):
        outbuf_events.clean_from(time_axis, out, VDD / 2, 250e-12)


# duty settling after the step

def stepped(after, before=(400e-12, 48.0), count=25):
    cycles = [before] * count + list(after)
    time_axis, out, starts = clock(cycles)
    return time_axis, out, starts[count]


@pytest.mark.parametrize("early", [44.0, 56.0])
def test_duty_settles_at_a_known_time(early):
    time_axis, out, step_time = stepped([(250e-12, early)] * 12 + [(250e-12, 50.0)] * 40)
    duty = outbuf_events.duty_settling(time_axis, out, VDD / 2, step_time)
    assert duty["settle"] == pytest.approx(3.0e-9, abs=0.5e-12)
    assert duty["final"] == pytest.approx(50.0, abs=0.01)
    assert duty["before"] == pytest.approx(48.0, abs=0.01)
    assert duty["first"] == pytest.approx(early, abs=0.01)
    assert duty["worst"] == pytest.approx(6.0, abs=0.01)


def test_duty_settling_takes_the_last_excursion():
    after = [(250e-12, 44.0)] * 12 + [(250e-12, 50.0)] * 10 + [(250e-12, 50.8)] + [(250e-12, 50.0)] * 20
    time_axis, out, step_time = stepped(after)
    assert outbuf_events.duty_settling(time_axis, out, VDD / 2, step_time)["settle"] == pytest.approx(5.75e-9, abs=0.5e-12)


def test_duty_within_tolerance_settles_at_the_step():
    time_axis, out, step_time = stepped([(250e-12, 50.4)] * 3 + [(250e-12, 50.0)] * 40)
    assert outbuf_events.duty_settling(time_axis, out, VDD / 2, step_time)["settle"] == pytest.approx(0.0, abs=0.5e-12)


def test_duty_still_moving_fails():
    time_axis, out, step_time = stepped([(250e-12, 44.0 + 0.1 * k) for k in range(60)])
    with pytest.raises(measure.MeasureError):
        outbuf_events.duty_settling(time_axis, out, VDD / 2, step_time)


@pytest.mark.parametrize("count, after", [(5, 40), (25, 8)])
def test_duty_settling_short_run_fails(count, after):
    time_axis, out, step_time = stepped([(250e-12, 50.0)] * after, count=count)
    with pytest.raises(measure.MeasureError):
        outbuf_events.duty_settling(time_axis, out, VDD / 2, step_time)


# stopped clock

HOLD = np.linspace(0.0, 20e-9, 20001)


def test_stopped_at_the_high_rail():
    out = VDD - 5e-3 + 5e-3 * np.sin(2 * np.pi * HOLD / 4e-9)
    held = outbuf_events.stopped(HOLD, out, VDD, 1e-9)
    assert held["state"] == "high"
    assert held["crossings"] == 0
    assert held["excursion"] == pytest.approx(10e-3, rel=1e-3)
    assert held["final"] == pytest.approx(VDD - 5e-3, abs=1e-4)


def test_stopped_at_the_low_rail():
    out = 2e-3 * np.exp(-HOLD / 1e-9)
    held = outbuf_events.stopped(HOLD, out, VDD, 0.0)
    assert held["state"] == "low"
    assert held["crossings"] == 0
    assert held["excursion"] == pytest.approx(2e-3, rel=1e-3)


@pytest.mark.parametrize("cycles, close, crossings, state", [(5, False, 10, "low"), (4, True, 9, "high")])
def test_toggling_output_is_counted(cycles, close, crossings, state):
    time_axis, out, _ = clock([(1e-9, 50)] * cycles, start=2e-9, tail=2e-9, close=close)
    held = outbuf_events.stopped(time_axis, out, VDD, 1.5e-9)
    assert held["crossings"] == crossings
    assert held["state"] == state


def test_toggling_before_the_window_is_left_out():
    time_axis, out, _ = clock([(1e-9, 50)] * 4, start=2e-9, tail=5e-9)
    held = outbuf_events.stopped(time_axis, out, VDD, 6.5e-9)
    assert held["crossings"] == 0
    assert held["state"] == "high"


@pytest.mark.parametrize("offset, crossings", [(0.02, 0), (-0.02, 0), (0.0, 40)])
def test_mid_level_output_is_reported(offset, crossings):
    out = VDD / 2 + offset + 2e-3 * np.sin(2 * np.pi * HOLD / 1e-9 + 0.1)
    held = outbuf_events.stopped(HOLD, out, VDD, 0.0)
    assert held["state"] == "mid"
    assert held["crossings"] == crossings


# garbled or short input

@pytest.mark.parametrize("time_axis, out, vdd", [
    ([0.0, 1e-9, 2e-9], [0.0, 0.7], VDD),
    ([0.0], [0.7], VDD),
    ([0.0, 1e-9, 1e-9], [0.0, 0.7, 0.0], VDD),
    ([0.0, 2e-9, 1e-9], [0.0, 0.7, 0.0], VDD),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 0.0], VDD),
    ([0.0, 1e-9, 2e-9], ["0", "high", "0"], VDD),
    ([0.0, 1e-9, 2e-9], [0.0, 0.7, 0.0], [0.7, 0.7]),
    ([0.0, 1e-9, 2e-9], [0.0, 0.7, 0.0], 0.0),
])
def test_garbled_waves_fail(time_axis, out, vdd):
    for reader in (lambda: outbuf_events.cycles(time_axis, out, np.asarray(vdd) / 2),
                   lambda: outbuf_events.stopped(time_axis, out, vdd, 0.0)):
        with pytest.raises(measure.MeasureError):
            reader()


def test_clean_from_a_differential_pair():
    time_axis, square, starts = clock([(260e-12, 50)] * 10 + [(250e-12, 50)] * 20)
    inp = 0.45 * square / VDD
    assert outbuf_events.clean_from(time_axis, inp - (0.45 - inp), 0.0, 250e-12) == \
        pytest.approx(starts[10], abs=0.5e-12)


def test_flat_output_has_no_cycles():
    with pytest.raises(measure.MeasureError):
        outbuf_events.clean_from(HOLD, np.zeros_like(HOLD), VDD / 2, 250e-12)
    with pytest.raises(measure.MeasureError):
        outbuf_events.duty_settling(HOLD, np.full_like(HOLD, VDD), VDD / 2, 10e-9)


def test_empty_stop_window_fails():
    with pytest.raises(measure.MeasureError):
        outbuf_events.stopped(HOLD, np.zeros_like(HOLD), VDD, 25e-9)


# decks

def test_step_continues_the_first_train():
    params = outbuf_events.step_params()
    assert params["t2"] == pytest.approx(params["t1"] + params["n1"] / params["f1"], rel=1e-12)
    assert params["n1"] / params["f1"] == pytest.approx(10e-9)
    assert params["n2"] / params["f2"] >= params["tstop"] - params["t2"]


@pytest.mark.parametrize("rest", [0, 1])
def test_stop_holds_for_200_ns(rest):
    params = outbuf_events.stop_params(rest)
    assert params["n1"] / params["f1"] == pytest.approx(5e-9)
    assert params["tstop"] - params["t1"] - params["n1"] / params["f1"] == pytest.approx(200e-9)
    assert params["t2"] > params["tstop"]
    assert f".param rest={rest}\n" in outbuf_events.deck_text(params)


def test_power_ramps_from_zero_under_a_running_clock():
    params = outbuf_events.power_params()
    text = outbuf_events.deck_text(params)
    assert ".param vstart=0\n" in text and ".param tramp=1e-07\n" in text
    assert params["n1"] / params["f1"] >= params["tstop"]


def test_stop_rest_must_be_a_level():
    with pytest.raises(ValueError):
        outbuf_events.stop_params(2)


def test_deck_with_an_unknown_parameter_fails():
    with pytest.raises(spice.SimulationError):
        outbuf_events.deck_text(dict(outbuf_events.power_params(), tfall=1e-9))


# main on a stand-in for ngspice

def stop_waves(pulses):
    """wrdata columns of a stop_low run: IN_P and IN_N pulsed, OUT 20 ps behind IN_P, then all held."""
    half = 0.5 / outbuf_events.F_HIGH
    fine = np.arange(0.0, 6e-9, 1e-12)
    time_axis = np.concatenate([fine, np.linspace(6e-9, outbuf_events.stop_params(0)["tstop"], 400)])
    edges = outbuf_events.T_FIRST + half * np.arange(2 * pulses)
    phase = np.searchsorted(edges, time_axis) % 2
    vddr = outbuf_events.VDDR
    late = np.searchsorted(edges + 20e-12, time_axis) % 2
    columns = [phase * vddr, (1 - phase) * vddr, late * VDD, np.full_like(time_axis, VDD),
               np.full_like(time_axis, VDD / 2), np.full_like(time_axis, VDD / 2)]
    return np.column_stack([value for column in columns for value in (time_axis, column)])


def fake_run(pulses):
    def run(setup, deck, folder, stop_time=None):
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "waves.txt", stop_waves(pulses))
        return spice.Result({}, "", 12.5, 4321, 37, folder)
    return run


def test_main_prints_the_stop_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_run(20))
    code = outbuf_events.main(["--corner", "tt_25c", "--cases", "stop_low", "--folder", str(tmp_path)])
    printed = capsys.readouterr().out
    assert code == 0
    assert "# run stop_low tt_25c: 37 transistors, 4321 time steps, 12.5 CPU s" in printed
    assert "stop_low_crossings = 0\n" in printed
    assert "stop_low_at_rail = 1\n" in printed
    assert "stop_low_out_v = 0\n" in printed
    lines = printed.splitlines()
    index = lines.index("stop_low_crossings = 0")
    assert lines[index - 1].startswith("# ")
    assert (tmp_path / "tt_25c" / "figures.log").read_text() == printed


@pytest.mark.parametrize("error", [None, spice.SimulationError("ngspice exit 1")])
def test_main_fails_on_a_case_it_cannot_measure(tmp_path, monkeypatch, error):
    if error is None:
        monkeypatch.setattr(spice, "run", fake_run(19))
    else:
        def failing(*args, **kwargs):
            raise error
        monkeypatch.setattr(spice, "run", failing)
    code = outbuf_events.main(["--corner", "tt_25c", "--cases", "stop_low", "--folder", str(tmp_path)])
    assert code == 1
