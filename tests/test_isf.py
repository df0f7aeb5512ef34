import numpy as np
import pytest

from lemclk import isf
from lemclk.spice import SimulationError

PS = 1e-12
FC = 1e-15
PERIOD = 250 * PS
KICKS = 32


def triangles(phase, rise=0.5, fall=0.3):
    """A ring-like Γ: a tall positive lobe on the rise and a smaller negative one on the fall."""
    x = np.mod(phase, 2 * np.pi) / (2 * np.pi)
    up = rise * np.clip(1 - np.abs(x - 0.2) / 0.15, 0, None)
    down = -fall * np.clip(1 - np.abs(x - 0.7) / 0.15, 0, None)
    return up + down


def synthetic_runs(gamma, charge=0.2 * FC, qmax=15 * FC, ringing=0.0):
    """Reference and kicked edge lists of an ideal ring whose phase follows Δφ = Γ Δq / qmax.

    Every pair crosses twice a period, the four pairs an eighth of a period apart. After
    each kick the kicked run's edges carry ringing (s) that decays within a fifth of a period.
    """
    kick_times = 1e-9 + np.arange(KICKS) * (1 + 1 / KICKS) * PERIOD
    phases = 2 * np.pi * np.arange(KICKS) / KICKS
    steps = -np.asarray(gamma(phases)) * charge / qmax * PERIOD / (2 * np.pi)
    reference, kicked = {}, {}
    for pair in range(4):
        for offset, direction in ((0.0, "rise"), (0.5, "fall")):
            times = 0.9e-9 + (np.arange(40) + offset + pair / 8) * PERIOD
            shift = np.zeros_like(times)
            for moment, step in zip(kick_times, steps):
                after = times > moment
                shift[after] += step
                age = (times - moment) / PERIOD
                shift += np.where(after, ringing * np.exp(-age / 0.05), 0.0)
            reference[(pair, direction)] = times
            kicked[(pair, direction)] = times + shift
    return reference, kicked, kick_times, phases


def extract(reference, kicked, kick_times, charge=0.2 * FC, qmax=15 * FC):
    times, shifts = isf.timing_shift(reference, kicked, PERIOD)
    steps, residues = isf.phase_steps(times, shifts, kick_times, PERIOD)
    return isf.gamma_from_steps(steps, PERIOD, charge, qmax), residues


# Γ coefficients

def test_sinusoidal_gamma_has_rms_of_one_over_root_two():
    phase = 2 * np.pi * np.arange(KICKS) / KICKS
    c0, rms = isf.coefficients(np.sin(phase))
    assert c0 == pytest.approx(0.0, abs=1e-12)
    assert rms == pytest.approx(1 / np.sqrt(2), rel=1e-9)


def test_offset_gamma_gives_its_mean_as_c0():
    phase = 2 * np.pi * np.arange(KICKS) / KICKS
    c0, rms = isf.coefficients(0.1 + np.cos(phase))
    assert c0 == pytest.approx(0.1)
    assert rms == pytest.approx(np.sqrt(0.01 + 0.5))


def test_one_sample_of_gamma_fails():
    with pytest.raises(SimulationError, match="at least two"):
        isf.coefficients([0.3])


def test_flicker_corner_scales_with_the_square_of_c0_over_rms():
    assert isf.flicker_corner_3(1e6, 0.04, 0.2) == pytest.approx(4e4)


# phase steps

def test_earlier_edge_from_positive_charge_is_positive_gamma():
    # 1 ps earlier in 250 ps is 2 pi / 250 rad, with a kick of 1 % of qmax
    gamma = isf.gamma_from_steps([-1 * PS], PERIOD, 0.1 * FC, 10 * FC)
    assert gamma[0] == pytest.approx(2 * np.pi / 250 * 100)


def test_steps_of_synthetic_edges_give_the_known_gamma():
    reference, kicked, kick_times, phases = synthetic_runs(triangles)
    gamma, residues = extract(reference, kicked, kick_times)
    assert gamma == pytest.approx(triangles(phases), abs=1e-6)
    assert np.max(np.abs(residues)) < 1e-18


def test_ringing_that_dies_out_before_the_window_does_not_move_gamma():
    reference, kicked, kick_times, phases = synthetic_runs(triangles, ringing=0.5 * PS)
    gamma, residues = extract(reference, kicked, kick_times)
    assert gamma == pytest.approx(triangles(phases), abs=2e-3)
    assert np.max(np.abs(residues)) < 1e-3 * PS


def test_reversed_impulse_flips_gamma():
    reference, kicked, kick_times, phases = synthetic_runs(triangles, charge=0.2 * FC)
    forward, _ = extract(reference, kicked, kick_times, charge=0.2 * FC)
    reference, kicked, kick_times, _ = synthetic_runs(triangles, charge=-0.2 * FC)
    # read with the charge's magnitude, the reversed kick gives -Γ, and with its sign, Γ again
    reversed_, _ = extract(reference, kicked, kick_times, charge=0.2 * FC)
    signed, _ = extract(reference, kicked, kick_times, charge=-0.2 * FC)
    assert reversed_ == pytest.approx(-forward, abs=1e-9)
    assert signed == pytest.approx(forward, abs=1e-9)
    assert np.max(forward) > 0.4 and np.min(forward) < -0.2


def test_gamma_scales_with_qmax_over_charge():
    reference, kicked, kick_times, phases = synthetic_runs(triangles, charge=0.2 * FC, qmax=15 * FC)
    double, _ = extract(reference, kicked, kick_times, charge=0.2 * FC, qmax=30 * FC)
    assert double == pytest.approx(2 * triangles(phases), abs=1e-6)


def test_kicked_edges_far_from_the_reference_fail():
    reference, kicked, kick_times, _ = synthetic_runs(triangles)
    kicked[(0, "rise")] = kicked[(0, "rise")] + 0.3 * PERIOD
    with pytest.raises(SimulationError, match="quarter period"):
        isf.timing_shift(reference, kicked, PERIOD)


def test_missing_edge_list_fails():
    reference, kicked, _, _ = synthetic_runs(triangles)
    del kicked[(2, "fall")]
    with pytest.raises(SimulationError, match="no crossings"):
        isf.timing_shift(reference, kicked, PERIOD)


def test_run_too_short_for_the_last_kick_fails():
    reference, kicked, kick_times, _ = synthetic_runs(triangles)
    cut = kick_times[-1] + 0.3 * PERIOD
    reference = {key: times[times < cut] for key, times in reference.items()}
    kicked = {key: times[times < cut] for key, times in kicked.items()}
    times, shifts = isf.timing_shift(reference, kicked, PERIOD)
    with pytest.raises(SimulationError, match="after kick 31"):
        isf.phase_steps(times, shifts, kick_times, PERIOD)


def test_resample_puts_shifted_samples_back_on_the_grid():
    grid = 2 * np.pi * np.arange(KICKS) / KICKS
    shifted = grid + 0.01
    values = np.sin(shifted)
    assert isf.resample(shifted, values, KICKS) == pytest.approx(np.sin(grid), abs=2e-3)


# waveforms

def ring_waves(cycles=5, columns=len(isf.COLUMNS), stop=None):
    time = np.linspace(0, isf.START + cycles * PERIOD, 4000)
    if stop is not None:
        time = time[time <= stop]
    waves = np.zeros((time.size, columns))
    for index in range(min(columns, 8)):
        shift = (index // 2) / 8 + (index % 2) / 2
        waves[:, index] = 0.23 + 0.23 * np.sin(2 * np.pi * (time / PERIOD - shift))
    return time, waves


def test_complete_waves_pass():
    time, waves = ring_waves(cycles=5)
    isf.check_waves(time, waves, time[-1], PERIOD, cycles=3)


def test_missing_column_fails():
    time, waves = ring_waves(columns=len(isf.COLUMNS) - 1)
    with pytest.raises(SimulationError, match="8 waveform columns, 9 needed"):
        isf.check_waves(time, waves, time[-1])


def test_run_stopped_early_fails():
    time, waves = ring_waves(cycles=5, stop=1.2e-9)
    with pytest.raises(SimulationError, match="stopped at"):
        isf.check_waves(time, waves, isf.START + 5 * PERIOD)


def test_too_few_cycles_fail():
    time, waves = ring_waves(cycles=3)
    with pytest.raises(SimulationError, match="whole cycles"):
        isf.check_waves(time, waves, time[-1], PERIOD, cycles=32)


# node capacitance

def test_rail_capacitance_from_the_step_at_the_kick_end():
    cnode, tau, charge = 30 * FC, 20 * PS, 0.2 * FC
    time = np.arange(0, 400 * PS, 0.25 * PS)
    reference = np.where(time < 150 * PS, 0.0, 0.45)
    kick_times = np.array([60 * PS, 300 * PS])
    kicked = reference.copy()
    end = kick_times + isf.KICK_WIDTH / 2
    for moment in end:
        after = time >= moment
        kicked[after] += charge / cnode * np.exp(-(time[after] - moment) / tau)
    found, used = isf.rail_capacitance(time, kicked, time, reference, kick_times, charge, 0.45)
    assert used == 2
    assert found == pytest.approx(cnode, rel=0.01)


def test_kick_on_an_edge_is_not_used_for_capacitance():
    time = np.arange(0, 400 * PS, 0.25 * PS)
    reference = np.clip((time - 150 * PS) / (50 * PS), 0, 1) * 0.45
    kicked = reference + np.where(time > 176 * PS, 0.01, 0.0) + np.where(time >= 60 * PS, 0.2 * FC / (30 * FC), 0.0)
    found, used = isf.rail_capacitance(time, kicked, time, reference, [60 * PS, 175 * PS], 0.2 * FC, 0.45)
    assert used == 1
    assert found == pytest.approx(30 * FC, rel=0.01)


def test_no_kick_at_a_rail_fails():
    time = np.arange(0, 400 * PS, PS)
    wave = 0.45 * time / time[-1]
    with pytest.raises(SimulationError, match="rested at a rail"):
        isf.rail_capacitance(time, wave, time, wave, [100 * PS], 0.2 * FC, 0.45)


# figures

def result_with(c0s, rms):
    nodes = list(isf.NODES)
    return {"nodes": nodes, "c0": dict(zip(nodes, c0s)), "gamma_rms": dict(zip(nodes, rms))}


def test_figures_take_the_worst_node_in_either_order():
    c0s = [0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, -0.09]
    rms = [0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.1]
    forward = isf.figures(result_with(c0s, rms))
    backward = isf.figures(result_with(c0s[::-1], rms[::-1]))
    for result in (forward, backward):
        assert result["c0_worst"] == pytest.approx(-0.09)
        assert result["c0_over_gamma_rms_worst"] == pytest.approx(0.9)
    assert forward["c0"] == pytest.approx(np.mean(c0s))
    assert forward["c0_over_gamma_rms"] == pytest.approx(abs(np.mean(c0s)) / np.mean(rms))
    assert forward["c0_stage1"] == pytest.approx(0.015)
    assert backward["c0_stage1"] == pytest.approx(-0.01)


# device flicker corner

def test_density_corner_of_flicker_and_white_noise_under_a_pole():
    frequency = np.logspace(3, 11, 161)
    density = (1e-11 / frequency + 1e-16) / (1 + (frequency / 5e9) ** 2)
    found = isf.density_corner(frequency, density)
    assert found["corner_hz"] == pytest.approx(1e5, rel=0.02)
    assert found["white_v2_per_hz"] == pytest.approx(1e-16, rel=0.02)
    assert found["fit_top_hz"] < 5e9


def test_density_corner_doubles_with_the_flicker_density():
    frequency = np.logspace(3, 11, 161)
    density = (2e-11 / frequency + 1e-16) / (1 + (frequency / 5e9) ** 2)
    assert isf.density_corner(frequency, density)["corner_hz"] == pytest.approx(2e5, rel=0.02)


def test_garbled_noise_density_fails():
    frequency = np.logspace(3, 11, 161)
    density = 1e-16 * np.ones_like(frequency)
    density[40] = 0.0
    with pytest.raises(SimulationError, match="non-positive"):
        isf.density_corner(frequency, density)
    with pytest.raises(SimulationError, match="points"):
        isf.density_corner(frequency, density[:-3])
