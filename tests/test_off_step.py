import numpy as np
import pytest

from lemclk import model, off_step

PS = 1e-12
FREE = 0.2858


def params(kv=5.6e9):
    return model.LoopParams(Kv_hz_per_v=kv, n=16, f_ref=250e6, icp_off=10e-6, icp_on=500e-6,
                            r1=6e3, c1=36e-12, c2=2.5e-12)


def run(loop, dv, phase, cycles=40, first=off_step.FIRST, level=0.0):
    """Errors and VCTRL of a loop that follows the model from cycle first on; the cycles
    before it are filled with other values, which compare must not read."""
    errors, vctrl = model.step_response(loop, "off", cycles - first, dv0=dv, phase0=phase)
    errors = np.concatenate([np.full(first, 300 * PS), errors + level])
    vctrl = np.concatenate([np.full(first, FREE + 7e-3), FREE + vctrl])
    return errors, vctrl


def test_compare_finds_a_run_that_follows_the_model():
    errors, vctrl = run(params(), 0.3e-3, 120 * PS, level=0.55 * PS)
    predicted, error = off_step.compare(params(), errors, vctrl, FREE, 0.55 * PS)
    assert error < 1.0
    assert predicted[0] == pytest.approx(120 * PS, rel=1e-9)
    # the same run read about the wrong level is not
    _, shifted = off_step.compare(params(), errors, vctrl, FREE, -5 * PS)
    assert shifted > 3.0


def test_compare_tells_a_loop_with_twice_the_gain_apart():
    errors, vctrl = run(params(2 * 5.6e9), 0.3e-3, 120 * PS)
    _, error = off_step.compare(params(), errors, vctrl, FREE, 0.0)
    assert error > 10.0


def test_compare_with_the_vctrl_offset_of_the_wrong_sign_is_off():
    errors, vctrl = run(params(), 1e-3, 20 * PS)
    mirrored = FREE - (vctrl - FREE)
    _, right = off_step.compare(params(), errors, vctrl, FREE, 0.0)
    _, wrong = off_step.compare(params(), errors, mirrored, FREE, 0.0)
    assert right < 1.0 and wrong > 20.0


def test_compare_fails_on_a_short_or_garbled_run():
    errors, vctrl = run(params(), 0.3e-3, 100 * PS)
    with pytest.raises(ValueError):
        off_step.compare(params(), errors[:15], vctrl[:15], FREE, 0.0)
    garbled = errors.copy()
    garbled[20] = np.nan
    with pytest.raises(ValueError):
        off_step.compare(params(), garbled, vctrl, FREE, 0.0)
    with pytest.raises(ValueError):
        off_step.compare(params(), errors, vctrl[:-1], FREE, 0.0)


def test_off_params_scale_the_filter_with_the_corner():
    figures = {"kv_ghz_per_v": -5.6, "icp_off_ua": 10.0, "icp_on_ua": 516.0}
    nominal = off_step.off_params(figures, {})
    scaled = off_step.off_params(figures, {"rscale": 1.2, "cscale": 0.8})
    assert nominal.Kv_hz_per_v == pytest.approx(5.6e9)
    assert scaled.r1 == pytest.approx(1.2 * nominal.r1)
    assert scaled.c1 == pytest.approx(0.8 * nominal.c1)


def relaxing(d, vm=0.2851, edge=48e-9, step=2e-12, start=44e-9):
    """VCTRL relaxing with no pulse before an edge, from a filter state d (VCTRL less C1)."""
    loop = params()
    tau = loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    share = loop.c1 / (loop.c1 + loop.c2)
    time_axis = np.arange(start, edge + 0.5e-9, step)
    return time_axis, vm + share * d * np.exp(-(time_axis - edge) / tau)


def test_filter_difference_reads_the_state_from_the_relaxation():
    for d in (-1.3e-3, 0.6e-3):
        time_axis, vctrl = relaxing(d)
        assert off_step.filter_difference(time_axis, vctrl, 48e-9, params()) == pytest.approx(d, rel=1e-6)
    # a filter at rest reads zero; a wave that relaxes half as far reads half the state
    time_axis, vctrl = relaxing(0.0)
    assert off_step.filter_difference(time_axis, vctrl, 48e-9, params()) == pytest.approx(0.0, abs=1e-12)
    time_axis, vctrl = relaxing(-1.3e-3)
    half = 0.2851 + 0.5 * (vctrl - 0.2851)
    assert off_step.filter_difference(time_axis, half, 48e-9, params()) == pytest.approx(-0.65e-3, rel=1e-6)


def test_filter_difference_starts_the_model_where_the_run_is():
    # a run that follows the model from a filter off its rest: compare finds it with that state
    # and misses it by far with the filter taken at rest
    loop = params()
    errors, vctrl = model.step_response(loop, "off", 40 - off_step.FIRST, dv0=-0.7e-3, phase0=124 * PS,
                                        filter_d0=-1.3e-3)
    errors = np.concatenate([np.full(off_step.FIRST, 130 * PS), errors])
    vctrl = np.concatenate([np.full(off_step.FIRST, FREE), FREE + vctrl])
    _, with_state = off_step.compare(loop, errors, vctrl, FREE, 0.0, d0=-1.3e-3)
    _, at_rest = off_step.compare(loop, errors, vctrl, FREE, 0.0)
    assert with_state < 0.01 and at_rest > 10


def test_filter_difference_fails_on_missing_or_garbled_waves():
    time_axis, vctrl = relaxing(-1.3e-3)
    with pytest.raises(ValueError):
        off_step.filter_difference(time_axis, vctrl, 80e-9, params())
    with pytest.raises(ValueError):
        off_step.filter_difference(time_axis, vctrl[:-1], 48e-9, params())
    garbled = vctrl.copy()
    garbled[len(garbled) // 2] = np.nan
    with pytest.raises(ValueError):
        off_step.filter_difference(time_axis, garbled, 48e-9, params())
