"""TRIM sweep about the calibrated code: codes, votes, verdict and the run's printout, without ngspice."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from lemclk import loop, loop_bench, plant
from lemclk.plant import Controls
from lemclk.spice import SimulationError
from test_plant import loops

TRIM_STEP = 0.9e-12


# codes and labels

@pytest.mark.parametrize("null, codes", [(21, [18, 20, 22, 24]), (16, [13, 15, 17, 19]), (1, [0, 2, 4]),
                                         (0, [1, 3]), (30, [27, 29, 31]), (31, [28, 30]),
                                         (np.int64(21), [18, 20, 22, 24]), (21.0, [18, 20, 22, 24])])
def test_sweep_codes_step_about_the_null_inside_the_range(null, codes):
    assert loop_bench.sweep_codes(null) == codes


@pytest.mark.parametrize("null", [21.5, -1, 32, "21", None, True, math.nan])
def test_sweep_codes_fail_without_a_code(null):
    with pytest.raises(ValueError):
        loop_bench.sweep_codes(null)


def test_sweep_codes_fail_when_every_step_clips_onto_the_null():
    with pytest.raises(ValueError):
        loop_bench.sweep_codes(31, steps=(1, 3))


@pytest.mark.parametrize("step, label", [(-3, "minus3"), (-1, "minus1"), (1, "plus1"), (3, "plus3")])
def test_step_labels(step, label):
    assert loop_bench.step_label(step) == label


def test_the_null_has_no_step_label():
    with pytest.raises(ValueError):
        loop_bench.step_label(0)


# start VCTRL

def trim_curve(step=TRIM_STEP):
    return {"delay_ps": list(np.arange(32) * step * 1e12 + 50.0), "cpu_s": 0.0}


@pytest.mark.parametrize("kv", [-5.0, 5.0])
def test_sweep_start_is_the_equilibrium_moved_by_the_trim_delay(kv):
    figures = {"vctrl_equilibrium_v": 0.3123, "kv_ghz_per_v": kv}
    shift = loop_bench.trim_shift(trim_curve())
    assert loop_bench.sweep_start_vctrl(figures, shift, 16) == pytest.approx(0.3123)
    # 4 GHz squared over 16 times 5 GHz/V is 0.2 mV a ps; code 21 delays FB by 4.5 ps
    assert loop_bench.sweep_start_vctrl(figures, shift, 21) == pytest.approx(0.3123 - 0.9e-3)
    assert loop_bench.sweep_start_vctrl(figures, shift, 11) == pytest.approx(0.3123 + 0.9e-3)


@pytest.mark.parametrize("kv", [0.0, math.nan])
def test_sweep_start_fails_without_a_loop_gain(kv):
    with pytest.raises(ValueError):
        loop_bench.sweep_start_vctrl({"vctrl_equilibrium_v": 0.3, "kv_ghz_per_v": kv},
                                     loop_bench.trim_shift(trim_curve()), 18)


# votes

def test_vote_counts_skip_the_bias_cycles():
    assert loop_bench.vote_counts([1, 1, 0, 1, 0, 0, 1, 0, 0, 0, 0]) == (7, 2)
    assert loop_bench.vote_counts(np.array([0, 0, 1, 1, 1]), first=0) == (2, 3)


@pytest.mark.parametrize("decisions", [[0, 1], [], [0, 1, 2], [0, 1, 0, math.nan], [0, 1, 0, None],
                                       [0, 1, "1", 0], [0, 1, True, 0], [[0, 1], [1, 0]]])
def test_vote_counts_fail_on_missing_or_garbled_decisions(decisions):
    with pytest.raises(ValueError):
        loop_bench.vote_counts(decisions)


@pytest.mark.parametrize("low, high, level", [(6, 3, 0), (3, 6, 1), (0, 9, 1), (9, 0, 0), (4, 4, None)])
def test_majority_takes_the_larger_count_in_either_order(low, high, level):
    assert loop_bench.majority(low, high) == level


@pytest.mark.parametrize("low, high", [(0, 0), (-1, 3), (2.5, 3), (None, 3), (3, "4"), (True, 2)])
def test_majority_fails_without_counts(low, high):
    with pytest.raises(ValueError):
        loop_bench.majority(low, high)


# verdict

def test_sweep_sign_ok_on_both_sides():
    assert loop_bench.sweep_sign_ok(21, {18: 0, 20: 0, 22: 1, 24: 1})
    assert loop_bench.sweep_sign_ok(0, {1: 1, 3: 1}) is False
    assert loop_bench.sweep_sign_ok(31, {28: 0, 30: 0}) is False


@pytest.mark.parametrize("majorities", [{18: 1, 20: 1, 22: 0, 24: 0}, {18: 0, 20: 1, 22: 1, 24: 1},
                                        {18: 0, 20: 0, 22: 0, 24: 1}, {18: 0, 20: None, 22: 1, 24: 1},
                                        {18: 0, 20: 0, 22: 1, 24: None}])
def test_sweep_sign_fails_a_swapped_wrong_or_missing_vote(majorities):
    assert loop_bench.sweep_sign_ok(21, majorities) is False


@pytest.mark.parametrize("majorities", [{}, {18: 0, 21: 1, 24: 1}, {18: 0.5, 24: 1}, {18: "0", 24: 1},
                                        {18: True, 24: 1}])
def test_sweep_sign_fails_on_garbled_votes(majorities):
    with pytest.raises(ValueError):
        loop_bench.sweep_sign_ok(21, majorities)


# the convention against the plant that lemclk_ctrl is verified on

def plant_decisions(static, trim, cycles=20):
    table = plant.RingTable.from_csv()
    p = plant.Plant(loops(), table, speed=16 * 250e6 / table.centre(8), static_offset_s=static,
                    trim_step_s=TRIM_STEP)
    sequence = ([dict(start=1, rstb=0)] * 3 + [dict(start=0, rstb=0)] * 2
                + [dict(start=0, rstb=1, track_en=1)] * 150 + [dict(start=0, rstb=1, track_en=1, inj_en=1)] * 120)
    for controls in sequence:
        p.step(Controls(mode=2, trim=trim, **controls))
    return p.trace["samp_q"][-cycles:]


def test_plant_votes_pass_the_sweep_verdict_about_its_null():
    null = 21
    static = -(null - plant.TRIM_CENTRE) * TRIM_STEP
    majorities = {code: loop_bench.majority(*loop_bench.vote_counts(plant_decisions(static, code), first=0))
                  for code in loop_bench.sweep_codes(null)}
    assert majorities == {18: 0, 20: 0, 22: 1, 24: 1}
    assert loop_bench.sweep_sign_ok(null, majorities)


# the run, with the transistor runs stood in for

FIGURES = {"band": 2, "icp_code": 1, "trim_code": 21, "vctrl_equilibrium_v": 0.3123, "static_offset_ps": -4.6,
           "kv_ghz_per_v": -5.4, "vddref_start_v": 0.4321}


def fake_run(static, flip=False, fail=(), flip_codes=()):
    def run_loop(setup, folder, start, name):
        if start.trim in fail:
            raise SimulationError(f"{name}: ngspice exit 1")
        offset = static + (start.trim - 16) * TRIM_STEP
        offsets = np.full(start.cycles, offset)
        decisions = np.full(start.cycles, int((offset > 0) != (flip or start.trim in flip_codes)))
        decisions[:loop_bench.BIAS_CYCLES] = 1 - decisions[0]
        cycles = np.arange(start.cycles) * 4e-9
        run = loop.Trajectory(name, cycles, np.zeros(start.cycles), np.full(start.cycles, start.vctrl),
                              [16] * start.cycles, offsets, math.nan, math.nan, 12.5, 3000, 2000)
        run.extra.update(decisions=decisions, supply_ua=np.zeros(start.cycles - 1))
        return run
    return run_loop


def sweep_printout(monkeypatch, capsys, static=-4.6e-12, **kwargs):
    starts = []
    stand_in = fake_run(static, **kwargs)

    def recorded(setup, folder, start, name):
        starts.append(start)
        return stand_in(setup, folder, start, name)

    monkeypatch.setattr(loop_bench, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(loop_bench.divsel, "trim_curve", lambda setup, folder: trim_curve())
    monkeypatch.setattr(loop_bench.loop, "run_loop", recorded)
    loop_bench.trim_sweep(None, "unused", FIGURES)
    return capsys.readouterr().out, starts


def figure(printed, name):
    values = [line.split(" = ")[1] for line in printed.splitlines() if line.startswith(f"{name} = ")]
    assert len(values) == 1, name
    return float(values[0])


def test_trim_sweep_prints_votes_and_passes_the_right_sign(monkeypatch, capsys):
    printed, starts = sweep_printout(monkeypatch, capsys)
    assert sorted(start.trim for start in starts) == [18, 20, 22, 24]
    for start in starts:
        assert start.vddref == 0.4321 and start.band == 2 and start.icp == 1
        assert start.cycles == loop_bench.SWEEP_CYCLES
        assert start.vctrl == pytest.approx(0.3123 - (start.trim - 16) * TRIM_STEP * 16e18 / (16 * 5.4e9))
    decisions = loop_bench.SWEEP_DECISIONS
    for label, code, level in (("minus3", 18, 0), ("minus1", 20, 0), ("plus1", 22, 1), ("plus3", 24, 1)):
        assert figure(printed, f"trim_sweep_{label}_code") == code
        assert figure(printed, f"trim_sweep_{label}_majority") == level
        assert figure(printed, f"trim_sweep_{label}_q_high") == decisions * level
        assert figure(printed, f"trim_sweep_{label}_q_low") == decisions * (1 - level)
        assert f"# run TRIM sweep at code {code}: 2000 transistors, 3000 time steps, 12.5 CPU s" in printed
    assert figure(printed, "trim_sweep_wrong_decisions") == 0
    assert figure(printed, "trim_sweep_sign_ok") == 1
    # offsets -2.8, -1.0, +0.8 and +2.6 ps at codes 18 to 24: zero at 20 + 2 * 1.0 / 1.8
    assert figure(printed, "trim_sweep_null_code") == pytest.approx(20 + 2 / 1.8, abs=1e-3)
    assert figure(printed, "trim_sweep_null_less_calibrated") == pytest.approx(2 / 1.8 - 1, abs=1e-3)
    assert figure(printed, "trim_sweep_sign_about_null_ok") == 1


def test_trim_sweep_judges_the_transistor_null_apart_from_the_calibrated_code(monkeypatch, capsys):
    # the transistor null at 22.7, 1.7 codes over the calibrated 21: code 22 votes raise
    printed, _ = sweep_printout(monkeypatch, capsys, static=-(22.7 - 16) * TRIM_STEP)
    assert figure(printed, "trim_sweep_plus1_majority") == 0
    assert figure(printed, "trim_sweep_sign_ok") == 0
    assert figure(printed, "trim_sweep_null_code") == pytest.approx(22.7, abs=1e-3)
    assert figure(printed, "trim_sweep_null_less_calibrated") == pytest.approx(1.7, abs=1e-3)
    assert figure(printed, "trim_sweep_sign_about_null_ok") == 1


def test_trim_sweep_leaves_a_code_at_the_null_unjudged(monkeypatch, capsys):
    # the null at 21.95: code 22 sits 0.045 ps over it and votes raise, the others are judged
    printed, _ = sweep_printout(monkeypatch, capsys, static=-(21.95 - 16) * TRIM_STEP, flip_codes=(22,))
    assert figure(printed, "trim_sweep_plus1_majority") == 0
    assert "codes [22] lie within 0.5 ps of the null and are not judged" in printed
    assert figure(printed, "trim_sweep_sign_about_null_ok") == 1


def test_trim_sweep_judges_a_code_just_outside_the_margin(monkeypatch, capsys):
    # the null at 21.4: code 22 sits 0.54 ps over it, so its raise vote counts
    printed, _ = sweep_printout(monkeypatch, capsys, static=-(21.4 - 16) * TRIM_STEP, flip_codes=(22,))
    assert figure(printed, "trim_sweep_plus1_majority") == 0
    assert "not judged" not in printed
    assert figure(printed, "trim_sweep_sign_about_null_ok") == 0


def test_trim_sweep_fails_a_swapped_sampler(monkeypatch, capsys):
    printed, _ = sweep_printout(monkeypatch, capsys, flip=True)
    assert figure(printed, "trim_sweep_minus3_majority") == 1
    # codes 20 and 22 sit within the margin, so only 18 and 24 are judged
    assert figure(printed, "trim_sweep_wrong_decisions") == 2 * loop_bench.SWEEP_DECISIONS
    assert figure(printed, "trim_sweep_sign_ok") == 0
    assert figure(printed, "trim_sweep_sign_about_null_ok") == 0


def test_trim_sweep_finds_no_null_when_every_offset_has_one_sign(monkeypatch, capsys):
    printed, _ = sweep_printout(monkeypatch, capsys, static=-12e-12)
    assert "trim_sweep_null_code" not in printed
    assert figure(printed, "trim_sweep_sign_about_null_ok") == 0


# the transistor null from the runs' offsets

@pytest.mark.parametrize("offsets", [{18: -2.8e-12, 20: -1.0e-12, 22: 0.8e-12, 24: 2.6e-12},
                                     {24: 2.6e-12, 22: 0.8e-12, 20: -1.0e-12, 18: -2.8e-12}])
def test_offset_null_interpolates_in_either_order(offsets):
    assert loop_bench.offset_null(offsets) == pytest.approx(20 + 2 / 1.8)


def test_offset_null_follows_a_falling_offset_too():
    assert loop_bench.offset_null({18: 3e-12, 20: 1e-12, 22: -3e-12}) == pytest.approx(20.5)


def test_offset_null_on_a_code_with_zero_offset():
    assert loop_bench.offset_null({18: -2e-12, 20: 0.0, 22: 2e-12}) == 20
    assert loop_bench.offset_null({18: -2e-12, 20: -1e-12, 22: 0.0}) == 22


@pytest.mark.parametrize("offsets", [{18: -3e-12, 20: -1e-12, 22: -0.5e-12, 24: -0.1e-12},
                                     {18: 1e-12, 20: 2e-12},
                                     {18: -1e-12, 20: 1e-12, 22: -1e-12, 24: 1e-12}])
def test_offset_null_is_none_without_a_single_sign_change(offsets):
    assert loop_bench.offset_null(offsets) is None


@pytest.mark.parametrize("offsets", [{}, {18: math.nan, 20: 1e-12}, {18: None, 20: 1e-12},
                                     {18: "1", 20: 1e-12}, {18: True, 20: -1e-12}])
def test_offset_null_fails_on_missing_or_garbled_offsets(offsets):
    with pytest.raises(ValueError):
        loop_bench.offset_null(offsets)


def test_trim_sweep_fails_when_a_run_gives_no_figures(monkeypatch, capsys):
    printed, _ = sweep_printout(monkeypatch, capsys, fail=(22,))
    assert "# run failed: TRIM sweep at code 22: ngspice exit 1" in printed
    assert "trim_sweep_plus1_majority" not in printed
    assert figure(printed, "trim_sweep_sign_ok") == 0


# the loop bench's printed output

BENCH_TEXT = ("# schematic\nband = 2\nicp_code = 1\nvctrl_equilibrium_v = 0.3123\nkv_ghz_per_v = -5.4\n"
              "error_equilibrium_ps = -1.25\nstatic_offset_ps = -4.6\ntrim_code = 21\nvddref_start_v = 0.4321\n"
              "spur_dbc = nan\n")


def test_bench_figures_for_the_sweep(tmp_path):
    (tmp_path / "out.txt").write_text(BENCH_TEXT)
    figures = loop_bench.bench_figures(tmp_path / "out.txt", loop_bench.SWEEP_FIGURES)
    assert figures["trim_code"] == 21 and figures["vddref_start_v"] == pytest.approx(0.4321)
    assert math.isnan(figures["spur_dbc"])


@pytest.mark.parametrize("old, new", [("trim_code = 21\n", ""), ("vddref_start_v = 0.4321\n", ""),
                                      ("trim_code = 21", "trim_code = twenty"), ("trim_code = 21", "trim_code = "),
                                      ("static_offset_ps = -4.6", "static_offset_ps = nan"),
                                      ("kv_ghz_per_v = -5.4", "kv_ghz_per_v = inf")])
def test_bench_figures_for_the_sweep_fail_on_missing_or_garbled_lines(tmp_path, old, new):
    (tmp_path / "out.txt").write_text(BENCH_TEXT.replace(old, new))
    with pytest.raises(SimulationError):
        loop_bench.bench_figures(tmp_path / "out.txt", loop_bench.SWEEP_FIGURES)


def test_trim_sweep_needs_a_bench_output():
    with pytest.raises(SystemExit):
        loop_bench.main(["trim-sweep", "--corner", "tt_25c"])
