import numpy as np
import pytest

from lemclk import model, off_step

PS = 1e-12


def params(kv=5.6e9):
    return model.LoopParams(Kv_hz_per_v=kv, n=16, f_ref=250e6, icp_off=10e-6, icp_on=500e-6,
                            r1=6e3, c1=36e-12, c2=2.5e-12)


def test_compare_finds_a_run_that_follows_the_model():
    dv = 0.3e-3
    expected, _ = model.step_response(params(), "off", 40, dv0=dv)
    # the run settles about its own static error, which compare takes out
    _, error = off_step.compare(params(), expected + 0.55 * PS, dv, 0.55 * PS)
    assert error < 1.0
    # the same run read about the wrong level is not
    _, shifted = off_step.compare(params(), expected + 0.55 * PS, dv, -0.55 * PS)
    assert shifted > 5.0


def test_compare_tells_a_loop_with_twice_the_gain_apart():
    dv = 0.3e-3
    doubled, _ = model.step_response(params(2 * 5.6e9), "off", 40, dv0=dv / 2)
    _, error = off_step.compare(params(), doubled, dv, 0.0)
    assert error > 10.0


def test_compare_with_the_offset_of_the_wrong_sign_is_far_off():
    dv = 0.3e-3
    expected, _ = model.step_response(params(), "off", 40, dv0=dv)
    _, error = off_step.compare(params(), expected, -dv, 0.0)
    assert error > 100.0


def test_compare_fails_on_a_short_or_garbled_run():
    with pytest.raises(ValueError):
        off_step.compare(params(), np.full(5, PS), 0.3e-3, 0.0)
    garbled = np.full(40, PS)
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        off_step.compare(params(), garbled, 0.3e-3, 0.0)


def test_off_params_scale_the_filter_with_the_corner():
    figures = {"kv_ghz_per_v": -5.6, "icp_off_ua": 10.0, "icp_on_ua": 516.0}
    nominal = off_step.off_params(figures, {})
    scaled = off_step.off_params(figures, {"rscale": 1.2, "cscale": 0.8})
    assert nominal.Kv_hz_per_v == pytest.approx(5.6e9)
    assert scaled.r1 == pytest.approx(1.2 * nominal.r1)
    assert scaled.c1 == pytest.approx(0.8 * nominal.c1)
