import numpy as np
import pytest

from lemclk import injection, loop, measure

PS = 1e-12


def injected(beta, step, cycles=10, start=-20 * PS):
    """e[k] = (1 - beta) e[k-1] + step: the PFD error of a ring that keeps 1 - beta of its error."""
    errors = [start]
    for _ in range(cycles - 1):
        errors.append((1 - beta) * errors[-1] + step)
    return np.array(errors)


def free(step, cycles=8, start=3 * PS):
    return start + step * np.arange(cycles)


def test_beta_from_settled_and_free_runs_is_the_known_beta():
    dv = 1e-3
    step = 6 * PS       # N dT a cycle at +1 mV
    for beta in (0.6, 0.8, 1.0):
        static = 1 * PS     # the lock point's own error, which cancels
        on_low = loop.settled_error(injected(beta, -step) + static, np.full(10, 0.285 - dv))
        on_high = loop.settled_error(injected(beta, step) + static, np.full(10, 0.285 + dv))
        off_low = injection.growth(free(-step), np.full(8, 0.285 - dv))
        off_high = injection.growth(free(step), np.full(8, 0.285 + dv))
        found, gain_on, gain_off = injection.beta_static(on_low, on_high, off_low, off_high)
        assert found == pytest.approx(beta, rel=2e-3)
        assert gain_off == pytest.approx(step / dv, rel=1e-9)
        assert gain_on == pytest.approx(step / dv / beta, rel=2e-3)


def test_beta_uses_the_vctrl_that_the_runs_held():
    # the same errors with VCTRL drifted twice as far give half the gains, and beta unchanged
    on_low = loop.settled_error(injected(0.8, -6 * PS), np.full(10, 0.283))
    on_high = loop.settled_error(injected(0.8, 6 * PS), np.full(10, 0.287))
    off_low = injection.growth(free(-6 * PS), np.full(8, 0.283))
    off_high = injection.growth(free(6 * PS), np.full(8, 0.287))
    beta, gain_on, gain_off = injection.beta_static(on_low, on_high, off_low, off_high)
    assert beta == pytest.approx(0.8, rel=2e-3)
    assert gain_off == pytest.approx(6 * PS / 2e-3, rel=1e-9)


def test_beta_with_the_sides_given_the_other_way_round_is_the_same():
    v_low, v_high = np.full(10, 0.284), np.full(10, 0.286)
    on_low = loop.settled_error(injected(0.7, -5 * PS), v_low)
    on_high = loop.settled_error(injected(0.7, 5 * PS), v_high)
    off_low = injection.growth(free(-5 * PS), v_low[:8])
    off_high = injection.growth(free(5 * PS), v_high[:8])
    forward = injection.beta_static(on_low, on_high, off_low, off_high)[0]
    backward = injection.beta_static(on_high, on_low, off_high, off_low)[0]
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx(0.7, rel=2e-3)


def test_the_decay_of_an_injection_on_run_gives_beta_too():
    fit = measure.decay_fit(injected(0.75, 6 * PS)[1:])
    assert 1 - fit.ratio == pytest.approx(0.75, abs=1e-4)


def test_garbled_or_short_runs_fail():
    with pytest.raises(ValueError):
        loop.settled_error([1 * PS, np.nan, 2 * PS, 3 * PS], [0.28] * 4)
    with pytest.raises(ValueError):
        loop.settled_error([1 * PS, 2 * PS], [0.28] * 2)
    with pytest.raises(ValueError):
        injection.growth([1 * PS, 2 * PS, 3 * PS, 4 * PS], [0.28] * 4)
    with pytest.raises(ValueError):
        injection.growth(free(PS), [0.28] * 7)
    point = (1 * PS, 0.285)
    with pytest.raises(ValueError):
        injection.beta_static(point, point, (0.0, 0.284), (1 * PS, 0.286))


def test_the_held_core_ties_only_the_pfd_enable_low(tmp_path):
    text = loop.held_core(tmp_path).read_text()
    assert ".subckt lemclk_core_held " in text and ".ends lemclk_core_held" in text
    pfd = [line for line in text.splitlines() if line.startswith("Xpfd ")]
    assert len(pfd) == 1 and pfd[0].split()[3] == "VSS"
    bias = [line for line in text.splitlines() if line.startswith("Xbias ")]
    assert len(bias) == 1 and "TRACK_EN" in bias[0].split()


def test_pump_gains_on_each_side_of_zero_lead():
    offsets = (-6, -3, 0, 3, 6)
    # 500 uA leading, 450 uA lagging, in the pump's sign (charge falls as REF leads)
    charges = [-450e-6 * o * 1e-12 if o < 0 else -500e-6 * o * 1e-12 for o in offsets]
    gains = injection.pump_gains(offsets, charges)
    assert gains["lead"] == pytest.approx(-500e-6, rel=1e-9)
    assert gains["lag"] == pytest.approx(-450e-6, rel=1e-9)
    swapped = injection.pump_gains(offsets, [-500e-6 * o * 1e-12 if o < 0 else -450e-6 * o * 1e-12 for o in offsets])
    assert swapped["lead"] == pytest.approx(-450e-6, rel=1e-9)


def test_pump_gains_fail_on_a_missing_side_or_value():
    with pytest.raises(ValueError):
        injection.pump_gains((0, 3, 6), [0.0, -1e-15, -2e-15])
    with pytest.raises(ValueError):
        injection.pump_gains((-6, -3, 0, 3, 6), [1e-15, np.nan, 0.0, -1e-15, -2e-15])
