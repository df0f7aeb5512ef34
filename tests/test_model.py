import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.signal import lfilter

from lemclk import model

F_REF = 250e6
T_REF = 1 / F_REF


def plain_loop():
    """The plan's filter with a ring gain and pump of tt_25c's order."""
    return model.LoopParams(Kv_hz_per_v=5.6e9, n=16, f_ref=F_REF, icp_off=10e-6, icp_on=500e-6,
                            r1=6e3, c1=36e-12, c2=2.5e-12)


@pytest.fixture
def known_loop():
    # b = Ctot / C2 = 16 and w_z = 1 / (R1 C1) = 5e6 rad/s put the margin
    # peak at w_c = 4 w_z = 2e7 rad/s. Icp = N w_c^2 Ctot / (Kv sqrt(b)) = 8 uA
    # makes |L| = 1 there, so f_c = 2e7 / (2 pi) = 3.1831 MHz and
    # PM = atan(4) - atan(1/4) = 61.93 deg.
    return model.LoopParams(Kv_hz_per_v=4e9, n=16, f_ref=F_REF, icp_off=8e-6, icp_on=50e-6,
                            r1=1 / (5e6 * 18.75e-12), c1=18.75e-12, c2=1.25e-12)


@pytest.fixture
def sized_loop():
    return model.size_loop(kv=6e9, n=16, f_ref=F_REF)


# Injection off

def test_known_loop_crossover_and_margin(known_loop):
    f_c, margin = model.bandwidth_and_margin(known_loop, "off")
    assert f_c == pytest.approx(3.1831, rel=1e-4)
    assert margin == pytest.approx(61.93, abs=0.01)


def test_known_loop_gain_at_crossover(known_loop):
    gain = model.open_loop_off(known_loop, [2e7 / (2 * math.pi)])[0]
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert math.degrees(np.angle(gain)) == pytest.approx(61.93 - 180, abs=0.01)


def test_sampled_loop_close_to_continuous(known_loop):
    f_c = 3.1831e6
    continuous = model.open_loop_off(known_loop, [f_c])[0]
    sampled = model.open_loop_off(known_loop, [f_c], sampled=True)[0]
    assert abs(sampled) == pytest.approx(abs(continuous), rel=0.01)
    assert math.degrees(np.angle(sampled / continuous)) == pytest.approx(0, abs=0.5)


def test_size_loop_hits_targets(sized_loop):
    f_off, margin_off = model.bandwidth_and_margin(sized_loop, "off")
    f_on, margin_on = model.bandwidth_and_margin(sized_loop, "on")
    assert f_off == pytest.approx(3.0, rel=1e-6)
    assert margin_off == pytest.approx(60.0, abs=1e-6)
    assert f_on == pytest.approx(3.0, rel=1e-6)
    assert margin_on == pytest.approx(90 - 180 * 3e6 / F_REF, abs=1e-6)
    assert sized_loop.c_total == pytest.approx(20e-12)


def test_size_loop_pump_ratio_near_fifty(sized_loop):
    # g f_ref^2 sqrt(b) / w_c^2 does not depend on Kv or Ctot
    assert sized_loop.icp_on / sized_loop.icp_off == pytest.approx(49.5, abs=0.1)


def test_gain_scaling_off(sized_loop):
    f_nominal, margin_nominal = model.bandwidth_and_margin(sized_loop, "off")
    f_low, margin_low = model.bandwidth_and_margin(sized_loop.scaled(0.5), "off")
    f_high, margin_high = model.bandwidth_and_margin(sized_loop.scaled(2.0), "off")
    assert f_low < f_nominal < f_high
    assert 1.5 < f_high / f_nominal < 2.0
    assert 1.5 < f_nominal / f_low < 2.0

    # the nominal loop sits on the margin peak, so either way loses margin
    assert margin_low < margin_nominal and margin_high < margin_nominal
    assert margin_low == pytest.approx(55.6, abs=0.1)
    assert margin_high == pytest.approx(55.6, abs=0.1)


def test_closed_loop_bandwidth_above_crossover_off(sized_loop):
    f_3db = model.closed_loop_3db_mhz(sized_loop, "off")
    assert 1.2 * 3.0 < f_3db < 2.0 * 3.0


# Injection on

def test_injection_on_small_gain():
    loop = model.LoopParams(Kv_hz_per_v=4e9, n=16, f_ref=F_REF, icp_off=8e-6, icp_on=50e-6,
                            r1=10e3, c1=18.75e-12, c2=1.25e-12)
    g = model.injection_gain(loop)
    assert g == pytest.approx(0.01, rel=1e-9)

    f_c, margin = model.bandwidth_and_margin(loop, "on")
    assert f_c * 1e6 == pytest.approx(g * F_REF / (2 * math.pi), rel=1e-3)
    assert margin == pytest.approx(90 - 180 * f_c * 1e6 / F_REF, abs=1e-6)
    assert margin == pytest.approx(89.71, abs=0.01)


def test_injection_on_is_first_order(known_loop):
    frequencies = np.logspace(3, 8, 50)
    z = np.exp(2j * np.pi * frequencies / F_REF)
    expected = model.injection_gain(known_loop) / (z - 1)
    np.testing.assert_allclose(model.open_loop_on(known_loop, frequencies), expected, rtol=1e-9)


def test_gain_scaling_on(sized_loop):
    f_nominal, margin_nominal = model.bandwidth_and_margin(sized_loop, "on")
    f_low, margin_low = model.bandwidth_and_margin(sized_loop.scaled(0.5), "on")
    f_high, margin_high = model.bandwidth_and_margin(sized_loop.scaled(2.0), "on")
    assert f_low / f_nominal == pytest.approx(0.5, rel=0.01)
    assert f_high / f_nominal == pytest.approx(2.0, rel=0.01)
    assert margin_high < margin_nominal < margin_low


def test_closed_loop_bandwidth_on(sized_loop):
    f_3db = model.closed_loop_3db_mhz(sized_loop, "on")
    assert f_3db == pytest.approx(3.0, rel=0.05)


def test_unswitched_filter_gives_sixty_khz():
    # one pump current and R1 left in: the 3 MHz, 59 deg loop has only
    # about 60 kHz with injection on
    loop = model.size_loop(kv=6e9, n=16, f_ref=F_REF, target_off_mhz=3.0, margin_deg=59)
    unswitched = replace(loop, icp_on=loop.icp_off, r1_switched=False)
    f_off, margin_off = model.bandwidth_and_margin(unswitched, "off")
    assert f_off == pytest.approx(3.0, rel=1e-6)
    assert margin_off == pytest.approx(59.0, abs=1e-6)

    f_on, _ = model.bandwidth_and_margin(unswitched, "on")
    assert f_on * 1e3 == pytest.approx(60, abs=5)

    # (1 - 1/z) ~ s T_ref = 0.075 at 3 MHz
    f = [3e6]
    ratio = model.open_loop_on(unswitched, f)[0] / model.open_loop_off(unswitched, f, sampled=True)[0]
    assert abs(ratio) == pytest.approx(2 * math.pi * 3e6 * T_REF, rel=0.01)


# Step responses

def test_step_on_decays_by_one_minus_g(sized_loop):
    g = model.injection_gain(sized_loop)
    errors, vctrl = model.step_response(sized_loop, "on", 30, error0=1e-12)
    assert errors[0] == pytest.approx(1e-12, rel=1e-6)
    np.testing.assert_allclose(errors[1:] / errors[:-1], 1 - g, rtol=1e-4)

    # FB late, so UP pulls VCTRL down and the ring speeds up
    assert vctrl[0] == 0
    assert np.all(np.diff(vctrl) < 0)


def test_step_on_from_vctrl_offset(sized_loop):
    g = model.injection_gain(sized_loop)
    dv0 = 1e-5
    errors, vctrl = model.step_response(sized_loop, "on", 40, dv0=dv0)

    # e = N / f_out(v) - T_ref with f_out(v) = N f_ref - Kv v
    first = sized_loop.n / (sized_loop.f_out - sized_loop.Kv_hz_per_v * dv0) - T_REF
    assert errors[0] == pytest.approx(first, rel=1e-9)
    assert errors[0] > 0
    np.testing.assert_allclose(errors[1:] / errors[:-1], 1 - g, rtol=1e-4)
    np.testing.assert_allclose(vctrl, dv0 * (1 - g) ** np.arange(40), rtol=1e-3)


def test_step_off_settles_with_right_sign(sized_loop):
    dv0 = 2e-3
    errors, vctrl = model.step_response(sized_loop, "off", 300, dv0=dv0)

    # slow ring, so FB falls further behind until VCTRL has come down
    assert np.all(errors[1:10] > 0) and np.all(np.diff(errors[:10]) > 0)
    assert vctrl[1] == vctrl[0] == dv0
    assert np.all(np.diff(vctrl[1:10]) < 0)
    peak = np.max(np.abs(errors))
    assert abs(errors[-1]) < 0.01 * peak
    assert abs(vctrl[-1]) < 0.01 * dv0


def test_step_off_phase_step(sized_loop):
    errors, vctrl = model.step_response(sized_loop, "off", 300, error0=10e-12)
    assert errors[0] == pytest.approx(10e-12)
    assert errors[1] < errors[0]
    assert vctrl[1] < 0
    assert abs(errors[-1]) < 1e-13
    assert abs(vctrl[-1]) < 1e-6


def closed_loop_error(params, mode, cycles, step):
    # E / U = 1 / (1 + L) with L built from the same filter kernel
    k = params.Kv_hz_per_v * params.icp(mode) / params.f_out
    a = math.exp(-T_REF / (params.r1 * params.c1 * params.c2 / params.c_total))
    spike = params.r1 * (params.c1 / params.c_total) ** 2 * (1 - a)
    integral = T_REF / params.c_total
    if mode == "off":
        # L = k [integral z / (z-1)^2 + spike z / ((z-1)(z-a))]
        numerator = k * (integral * np.polymul([1, 0], [1, -a]) + spike * np.array([1, -1, 0]))
        denominator = np.polymul(np.polymul([1, -1], [1, -1]), [1, -a])
    else:
        # L = k [integral / (z-1) + spike / (z-a)]
        numerator = k * np.polyadd(integral * np.array([1, -a]), spike * np.array([1, -1]))
        denominator = np.polymul([1, -1], [1, -a])
    numerator = np.pad(numerator, (len(denominator) - len(numerator), 0))
    return lfilter(denominator, np.polyadd(denominator, numerator), np.full(cycles, step))


@pytest.mark.parametrize("mode", ["off", "on"])
def test_step_matches_sampled_loop_with_r1(sized_loop, mode):
    unswitched = replace(sized_loop, icp_on=sized_loop.icp_off, r1_switched=False)
    errors, _ = model.step_response(unswitched, mode, 150, error0=1e-13)
    expected = closed_loop_error(unswitched, mode, 150, 1e-13)
    assert np.max(np.abs(errors - expected)) < 1e-3 * 1e-13


def test_residual_charge_sets_static_error(sized_loop):
    loop = replace(sized_loop, t_reset=50e-12, pump_mismatch=0.1)
    assert model.static_error(loop) == pytest.approx(-5e-12)
    for mode, cycles in (("off", 400), ("on", 200)):
        errors, _ = model.step_response(loop, mode, cycles)
        assert errors[-1] == pytest.approx(-5e-12, rel=1e-3)


def test_large_offset_stops_ring(sized_loop):
    with pytest.raises(RuntimeError):
        model.step_response(sized_loop, "on", 5, dv0=1.0)


# Model against measurement

def test_model_error_pct_known_value():
    measured = np.array([1.0, -2.0, 4.0, 0.0])
    modelled = measured + np.array([0.4, -0.4, 0.4, -0.4])
    assert model.model_error_pct(modelled, measured) == pytest.approx(10.0)

    # normalised to the measured response, so the order matters
    assert model.model_error_pct(measured, modelled) == pytest.approx(100 * 0.4 / 4.4)


def test_model_error_pct_zero_for_identical():
    errors, _ = model.step_response(model.size_loop(6e9, 12, F_REF), "on", 10, dv0=1e-3)
    assert model.model_error_pct(errors, errors) == 0


# Bad inputs

@pytest.mark.parametrize("kv", [0.0, -5e9, float("nan")])
def test_bad_kv_fails(known_loop, kv):
    with pytest.raises(ValueError):
        replace(known_loop, Kv_hz_per_v=kv)
    with pytest.raises(ValueError):
        model.size_loop(kv=kv, n=16, f_ref=F_REF)


@pytest.mark.parametrize("field, value", [("n", 0), ("n", 12.5), ("c2", 0.0), ("icp_on", -1e-6),
                                          ("r1", 0.0), ("f_ref", 0.0), ("t_reset", -1e-12)])
def test_bad_parameters_fail(known_loop, field, value):
    with pytest.raises(ValueError):
        replace(known_loop, **{field: value})


@pytest.mark.parametrize("modelled, measured", [
    ([], []),
    ([1.0, 2.0], []),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([1.0, float("nan")], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, float("nan")]),
    ([1.0, 2.0], [0.0, 0.0]),
    ([[1.0, 2.0]], [[1.0, 2.0]]),
])
def test_model_error_pct_bad_input(modelled, measured):
    with pytest.raises(ValueError):
        model.model_error_pct(modelled, measured)


def test_bad_mode_and_frequencies(known_loop):
    with pytest.raises(ValueError):
        model.bandwidth_and_margin(known_loop, "injection")
    with pytest.raises(ValueError):
        model.step_response(known_loop, "ON", 10)
    with pytest.raises(ValueError):
        model.step_response(known_loop, "on", 0)
    with pytest.raises(ValueError):
        model.open_loop_off(known_loop, [])
    with pytest.raises(ValueError):
        model.open_loop_on(known_loop, [-1e6])


# TRIM step against the nominal loop

def bypassed(target_on_mhz):
    # the R1 bypass leaves about 30 ohm in the C1 branch, as on the transistors
    return replace(model.size_loop(kv=6e9, n=16, f_ref=F_REF, target_on_mhz=target_on_mhz),
                   r1=30.0, r1_switched=False)


@pytest.mark.parametrize("target_on_mhz", [2.5, 3.0, 6.0])
def test_trim_step_error_exposes_twice_and_half_the_loop_gain(target_on_mhz):
    from lemclk.loop_bench import STEP_CYCLES
    nominal = bypassed(target_on_mhz)
    measured, _ = model.step_response(nominal, "on", STEP_CYCLES, error0=5.4e-12)
    for gain in (2.0, 0.5):
        scaled, _ = model.step_response(nominal.scaled(gain), "on", STEP_CYCLES, error0=5.4e-12)
        assert model.model_error_pct(scaled, measured, relative_to="rms") > 20
    # a model within 20 % of the loop gain stays inside the limit
    for gain in (1.2, 0.8):
        near, _ = model.step_response(nominal.scaled(gain), "on", STEP_CYCLES, error0=5.4e-12)
        assert model.model_error_pct(near, measured, relative_to="rms") < 15


def test_peak_scale_misses_half_the_loop_gain_on_a_short_trim_step():
    nominal = bypassed(2.5)
    measured, _ = model.step_response(nominal, "on", 10, error0=5.4e-12)
    half, _ = model.step_response(nominal.scaled(0.5), "on", 10, error0=5.4e-12)
    assert model.model_error_pct(half, measured) < 20


def test_model_error_pct_rms_scale_known_value():
    measured = np.array([1.0, -2.0, 4.0, 0.0])
    modelled = measured + np.array([0.4, -0.4, 0.4, -0.4])
    assert model.model_error_pct(modelled, measured, relative_to="rms") == pytest.approx(
        100 * 0.4 / math.sqrt(21 / 4))
    with pytest.raises(ValueError):
        model.model_error_pct(modelled, measured, relative_to="mean")


def test_phase0_sets_the_first_injection_off_error():
    loop = plain_loop()
    for dv0, phase0 in ((0.0, 100e-12), (0.3e-3, -50e-12), (-0.3e-3, 20e-12)):
        errors, _ = model.step_response(loop, "off", 6, dv0=dv0, phase0=phase0)
        assert errors[0] == pytest.approx(phase0, rel=1e-9)
    late, _ = model.step_response(loop, "off", 6, phase0=100e-12)
    early, _ = model.step_response(loop, "off", 6, phase0=-100e-12)
    # the loop pulls a late FB earlier and an early one later
    assert late[5] < late[0] and early[5] > early[0]
    assert np.allclose(late, -early)
    plain, _ = model.step_response(loop, "off", 6, dv0=0.3e-3)
    zero, _ = model.step_response(loop, "off", 6, dv0=0.3e-3, phase0=0.0)
    assert np.array_equal(plain, zero)


def test_phase0_is_refused_with_injection_on():
    loop = plain_loop()
    with pytest.raises(ValueError):
        model.step_response(loop, "on", 6, phase0=10e-12)
    with pytest.raises(ValueError):
        model.step_response(loop, "off", 6, phase0=float("nan"))


def test_filter_d0_starts_the_filter_off_its_rest():
    loop = plain_loop()
    share = 36 / 38.5
    tau = 6e3 * 36e-12 * 2.5e-12 / 38.5e-12
    t_ref = 1 / F_REF
    for d0 in (-1.3e-3, 0.8e-3):
        errors, vctrl = model.step_response(loop, "off", 8, dv0=0.2e-3, filter_d0=d0)
        # VCTRL at cycle 0 is still dv0; with no error at cycle 0 no pulse flows, so by cycle 1
        # VCTRL has only relaxed toward the charge-weighted mean dv0 - share d0
        assert vctrl[0] == pytest.approx(0.2e-3, rel=1e-12)
        assert vctrl[1] == pytest.approx(0.2e-3 - share * d0 * (1 - np.exp(-t_ref / tau)), rel=1e-9)
    # VCTRL below C1 (d0 < 0) relaxes up, the ring slows and FB comes late: the error starts
    # positive; the opposite sign gives the opposite error
    low, _ = model.step_response(loop, "off", 4, filter_d0=-1.3e-3)
    high, _ = model.step_response(loop, "off", 4, filter_d0=1.3e-3)
    assert low[1] > 0 > high[1]
    at_rest, _ = model.step_response(loop, "off", 4)
    zero, _ = model.step_response(loop, "off", 4, filter_d0=0.0)
    assert np.array_equal(at_rest, zero) and np.all(at_rest == 0)


def test_filter_d0_is_refused_without_r1_or_when_not_finite():
    loop = plain_loop()
    with pytest.raises(ValueError):
        model.step_response(loop, "on", 6, filter_d0=1e-3)
    with pytest.raises(ValueError):
        model.step_response(loop, "off", 6, filter_d0=float("nan"))
