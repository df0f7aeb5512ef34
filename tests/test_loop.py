"""Closed-loop analysis without ngspice: settling fits, lock verdicts, calibration and deck text."""

import math
import re

import numpy as np
import pytest

from lemclk import loop, loop_bench, measure, model, spice
from lemclk.spice import SimulationError


def trajectory(errors, vctrl, counts=None, offsets=None):
    errors = np.asarray(errors, dtype=float)
    cycles = np.arange(errors.size) * 4e-9
    return loop.Trajectory("test", cycles, errors, np.asarray(vctrl, dtype=float),
                           counts if counts is not None else [16] * errors.size,
                           np.asarray(offsets if offsets is not None else np.zeros(errors.size)),
                           np.nan, np.nan, 0.0, 0, 0)


# settled value of a first-order sequence

@pytest.mark.parametrize("final, start, ratio", [(3e-12, 20e-12, 0.9), (-5e-12, -40e-12, 0.7),
                                                 (1e-12, -15e-12, 0.95)])
def test_settled_value_finds_final_and_ratio(final, start, ratio):
    values = final + (start - final) * ratio ** np.arange(10)
    settled, fitted_ratio = loop.settled_value(values)
    assert settled == pytest.approx(final, abs=0.02 * abs(start - final))
    assert fitted_ratio == pytest.approx(ratio, abs=0.01)


def test_settled_value_is_not_the_last_sample():
    # ten cycles at 0.9 a cycle still sit 39 % of the step away from the final value
    values = 10e-12 * 0.9 ** np.arange(10)
    settled, _ = loop.settled_value(values)
    assert abs(settled) < 0.5e-12
    assert values[-1] > 3e-12


def test_settled_value_of_a_short_sequence_is_the_mean_of_its_tail():
    assert loop.settled_value([1.0, 2.0, 3.0])[0] == pytest.approx(2.0)


# lock verdict

def loop_run(errors, settled, gain=1e8, count=16, sign=1.0):
    """A run whose VCTRL steps answer each error about the settled one (FB late pulls VCTRL down)."""
    errors = np.asarray(errors, dtype=float)
    vctrl = 0.3 - sign * np.cumsum(np.r_[0.0, errors[:-1] - settled]) * gain
    return trajectory(errors, vctrl, [count] * errors.size)


def converging(start, settled, ratio, cycles):
    return settled + (start - settled) * ratio ** np.arange(cycles)


@pytest.mark.parametrize("start", [20e-12, -57e-12])
def test_lock_verdict_passes_runs_converging_from_either_side(start):
    run = loop_run(converging(start, -1.5e-12, 0.8, 40), -1.5e-12)
    verdict = loop.lock_verdict(run, 16)
    assert verdict.locked and verdict.right_count and verdict.settled and verdict.correction_sign_ok


def test_lock_verdict_judges_against_the_settled_error_not_a_fit():
    # fast at first, then slow: a first-order fit puts the final value beyond the last
    # cycles, and the last corrections then looked like the wrong sign
    errors = np.r_[converging(-57e-12, -4e-12, 0.6, 12), converging(-4e-12, -2.5e-12, 0.7, 16)[1:]]
    run = loop_run(errors, -2.5e-12)
    fitted, _ = loop.settled_value(errors)
    assert abs(fitted - errors[-1]) > 0.2e-12
    verdict = loop.lock_verdict(run, 16)
    assert verdict.correction_sign_ok and verdict.locked


def test_lock_verdict_slow_run_has_the_right_sign_but_has_not_settled():
    run = loop_run(converging(20e-12, 0.0, 0.97, 40), 0.0)
    verdict = loop.lock_verdict(run, 16)
    assert verdict.correction_sign_ok and verdict.right_count
    assert not verdict.settled and not verdict.locked
    assert loop.lock_verdict(run, 16, settled_needed=False).locked


def test_lock_verdict_passes_a_slow_run_once_it_has_settled():
    run = loop_run(converging(20e-12, 0.0, 0.93, 120), 0.0)
    assert loop.lock_verdict(run, 16).locked


@pytest.mark.parametrize("errors, sign", [
    (1e-12 * 1.2 ** np.arange(30), -1.0),           # pushed the wrong way
    (1e-12 * (-1.3) ** np.arange(30), 1.0),         # right sign, too much gain
])
def test_lock_verdict_fails_a_diverging_run(errors, sign):
    run = loop_run(errors, 0.0, sign=sign)
    verdict = loop.lock_verdict(run, 16)
    assert not verdict.locked and not verdict.settled
    assert not verdict.correction_sign_ok
    assert not loop.lock_verdict(run, 16, settled_needed=False).locked


def test_lock_verdict_fails_a_wrong_correction_sign():
    run = loop_run(converging(20e-12, 0.0, 0.8, 40), 0.0, sign=-1.0)
    verdict = loop.lock_verdict(run, 16)
    assert not verdict.correction_sign_ok and not verdict.locked


def test_lock_verdict_fails_a_wrong_count():
    run = loop_run(converging(20e-12, 0.0, 0.8, 40), 0.0, count=15)
    verdict = loop.lock_verdict(run, 16)
    assert not verdict.right_count and not verdict.locked


def test_lock_verdict_fails_a_missing_fb_edge():
    run = loop_run(converging(20e-12, 0.0, 0.8, 40), 0.0)
    run.errors[5] = np.nan
    assert not loop.lock_verdict(run, 16).locked


def test_lock_verdict_after_a_step_judges_against_the_error_before_it():
    # run A: settled at -1 ps, then a 5 ps TRIM step that the loop has only half removed
    before = -1e-12
    errors = np.r_[np.full(22, before), converging(before + 5e-12, before, 0.93, 15)]
    run = loop_run(errors, before)
    verdict = loop.lock_verdict(run, 16, settled_needed=False, reference=before, first=22)
    assert verdict.correction_sign_ok and verdict.locked
    # against its own last cycles, the tail of the same run reads as pulling the wrong way
    assert not loop.lock_verdict(run, 16, settled_needed=False, first=22, least_error=0.1e-12).correction_sign_ok


# calibration, equilibrium and the sampler

def trim_curve(step=0.9e-12):
    return {"delay_ps": list(np.arange(32) * step * 1e12 + 50.0)}


@pytest.mark.parametrize("static_ps, code", [(4.5, 11), (-4.5, 21), (0.2, 16)])
def test_trim_code_moves_against_the_offset(static_ps, code):
    assert loop_bench.trim_code(static_ps * 1e-12, trim_curve()) == code


def test_trim_code_fails_on_a_short_curve():
    with pytest.raises(SimulationError):
        loop_bench.trim_code(1e-12, {"delay_ps": [50.0] * 31})


@pytest.mark.parametrize("code, static, after", [(16, -3e-12, 22), (16, 3e-12, 10), (28, -3e-12, 22),
                                                 (2, 3e-12, 8)])
def test_step_target_goes_against_the_offset_inside_the_range(code, static, after):
    assert loop_bench.step_target(code, static) == after


def test_secant_finds_zero_drift():
    # drift = -0.07 * (v - 0.3123), error and offset linear in v
    def row(v):
        return {"vctrl0": v, "drift": -0.07 * (v - 0.3123), "error": 2e-12 + (v - 0.3123) * 6e-9,
                "offset": -3e-12 - (v - 0.3123) * 6e-9}
    found = loop_bench.secant(row(0.3110), row(0.3140))
    assert found["vctrl"] == pytest.approx(0.3123, abs=1e-9)
    assert found["slope"] == pytest.approx(-0.07)
    assert found["error"] == pytest.approx(2e-12) and found["offset"] == pytest.approx(-3e-12)


def test_secant_fails_when_the_drift_rises_with_vctrl():
    first = {"vctrl0": 0.31, "drift": -1e-6, "error": 0.0, "offset": 0.0}
    second = {"vctrl0": 0.32, "drift": 1e-6 - 2e-6 * -1, "error": 0.0, "offset": 0.0}
    with pytest.raises(SimulationError):
        loop_bench.secant(first, second)


def test_tuning_line_from_idle_stretches():
    run = trajectory(np.zeros(6), np.full(6, 0.3))
    run.extra.update(ring_vctrl=np.array([0.30, 0.301, 0.302, 0.303, 0.304]),
                     ring_freq=4.06e9 - 6e9 * (np.array([0.30, 0.301, 0.302, 0.303, 0.304]) - 0.30),
                     pfd_idle=np.array([True, True, True, False, True]))
    run.extra["ring_freq"][3] = 1e9
    slope, offset = loop.tuning_line([run])
    assert slope == pytest.approx(-6e9)
    assert offset + slope * 0.31 == pytest.approx(4.0e9)
    run.extra["pfd_idle"][:] = False
    with pytest.raises(SimulationError):
        loop.tuning_line([run])


def test_decisions_check_counts_wrong_decisions_of_both_signs():
    offsets = np.array([-4, -3, -0.5, 0.5, 3, 4, np.nan]) * 1e-12
    run = trajectory(np.zeros(7), np.full(7, 0.3), offsets=offsets)
    run.extra["decisions"] = np.array([0, 0, 1, 0, 1, 1, 1])
    assert loop_bench.decisions_check([(run, 0)]) == (0, 2, 2)
    run.extra["decisions"] = np.array([1, 0, 1, 0, 0, 1, 1])
    assert loop_bench.decisions_check([(run, 0)]) == (2, 2, 2)
    assert loop_bench.decisions_check([(run, 2)]) == (1, 2, 0)


def test_settle_cycles_follow_the_loop_gain():
    g = 0.075
    expected = math.ceil(math.log(0.3 / 20) / math.log(1 - g)) + 10
    assert loop_bench.settle_cycles(g, 20e-12) == expected
    assert loop_bench.settle_cycles(0.005, 20e-12) == loop_bench.SETTLE_MAX_CYCLES
    assert loop_bench.settle_cycles(-0.1, 20e-12) == loop_bench.SETTLE_MAX_CYCLES
    assert loop_bench.settle_cycles(0.5, 20e-12) == loop_bench.SETTLE_MIN_CYCLES


def test_model_error_of_the_model_itself_is_zero_and_a_slow_loop_fails():
    params = model.size_loop(kv=6e9, n=16, f_ref=250e6, target_on_mhz=3.0)
    measured, _ = model.step_response(params, "on", loop_bench.STEP_CYCLES, error0=5e-12)
    assert loop_bench.model_error(params, measured) == pytest.approx(0.0, abs=1e-9)
    slow, _ = model.step_response(params.scaled(0.5), "on", loop_bench.STEP_CYCLES, error0=5e-12)
    assert loop_bench.model_error(params, slow) > 20


def test_injection_check_needs_sel_ahead_of_ref_r():
    run = trajectory(np.zeros(6), np.full(6, 0.3))
    run.extra["sel_lead"] = np.full(6, 40e-12)
    run.extra["inject_delay"] = np.full(6, 30e-12)
    assert loop_bench.injection_check(run, 0, 6)[0]
    run.extra["inject_delay"][3] = 32e-12
    assert not loop_bench.injection_check(run, 0, 6)[0]
    run.extra["inject_delay"][3] = 30e-12
    run.extra["sel_lead"][4] = -5e-12
    follows, lead, _ = loop_bench.injection_check(run, 0, 6)
    assert not follows and lead == pytest.approx(-5e-12)
    del run.extra["sel_lead"]
    with pytest.raises(SimulationError):
        loop_bench.injection_check(run, 0, 6)


# deck text

def test_deck_sets_the_band_trim_and_mode_bits():
    text = loop.deck_text(loop.Start(band=5, trim=18, vctrl=0.31), 0.7)
    for line in (".param b0=1", ".param b1=0", ".param b2=1", ".param b3=0",
                 ".param t1=1", ".param t4=1", ".param t0=0", ".param m1=1", ".param m0=0",
                 ".param vctrl0=0.310000"):
        assert line in text


def test_trim_step_sits_mid_period_before_its_cycle():
    start = loop.Start(band=5, trim=16, vctrl=0.31, cycles=37, trim_after=22, step_cycle=22)
    times = loop.timing(start, 0.7)
    # analysed cycle k is reference edge k + 1 after tfirst, at 4.7 ns + (k + 1) * 4 ns
    assert times["tstep"] == pytest.approx(4.7e-9 + 22.5 * 4e-9)
    assert times["tfirst"] + 0.5e-9 < times["tinj"] < times["tfirst"] + 4e-9
    assert times["tstop"] > 4.7e-9 + 37 * 4e-9 + loop.DECISION_DELAY
    assert times["tfirst"] + 0.1e-9 < times["tstart"] < times["tfirst"] + 0.2e-9
    text = loop.deck_text(start, 0.7)
    for line in (".param t4=1", ".param t0=0", ".param u4=1", ".param u2=1", ".param u1=1", ".param u0=0"):
        assert line in text
    with pytest.raises(ValueError):
        loop.timing(loop.Start(band=5, trim=16, vctrl=0.31, cycles=10, trim_after=20, step_cycle=10), 0.7)


def test_deck_without_a_step_keeps_its_code():
    text = loop.deck_text(loop.Start(band=5, trim=18, vctrl=0.31), 0.7)
    assert ".param u1=1" in text and ".param u4=1" in text and ".param u0=0" in text


def test_wave_names_round_trip_through_the_deck(tmp_path):
    names = loop.wave_names(biases=["vbp"])
    text = loop.deck_text(loop.Start(band=5, trim=16, vctrl=0.31), 0.7, waves=names)
    assert "v(xcore.xring.vddr)" in text and "v(xcore.xpump.vbp)" in text and "i(vdd)" in text
    (tmp_path / "deck.sp").write_text(text)
    assert loop.names_in_deck(tmp_path) == names
    behavioural = loop.deck_text(loop.Start(band=5, trim=16, vctrl=0.31), 0.7, core="lemclk_core_settle")
    (tmp_path / "deck.sp").write_text(behavioural)
    assert "vddr" not in loop.names_in_deck(tmp_path)


@pytest.mark.parametrize("core", ["lemclk_core", "lemclk_core_held", "lemclk_core_settle"])
def test_the_deck_keeps_exactly_the_vectors_it_writes(core):
    names = loop.wave_names(biases=["vbp"]) if core != "lemclk_core_settle" else None
    text = loop.deck_text(loop.Start(band=5, trim=16, vctrl=0.31), 0.7, core=core, waves=names)
    lines = text.splitlines()
    saves = [line for line in lines if line.startswith(".save ")]
    writes = [line for line in lines if line.startswith("wrdata waves.txt ")]
    assert len(saves) == 1 and len(writes) == 1
    assert saves[0].split()[1:] == writes[0].split()[2:]
    assert lines.index(saves[0]) < lines.index(".control") < lines.index(writes[0])


def test_a_deck_without_its_control_block_fails(monkeypatch):
    plain = spice.deck

    def without_control(name, **params):
        return plain(name, **params).replace("\n.control\n", "\n")

    monkeypatch.setattr(spice, "deck", without_control)
    with pytest.raises(SimulationError, match="control"):
        loop.deck_text(loop.Start(band=5, trim=16, vctrl=0.31), 0.7)


def test_names_in_deck_fails_without_a_deck_or_its_line(tmp_path):
    with pytest.raises(SimulationError):
        loop.names_in_deck(tmp_path)
    (tmp_path / "deck.sp").write_text("* title\n.end\n")
    with pytest.raises(SimulationError):
        loop.names_in_deck(tmp_path)


def test_bias_nodes_come_from_the_pump_subcircuit():
    netlist = ".subckt charge_pump UP VCTRL VDD VSS\nC1 VBP VDD 1p\n.ends charge_pump\n.subckt other VBN\n.ends other\n"
    assert loop.bias_nodes(netlist) == ["vbp"]
    assert loop.bias_nodes(".subckt pfd A B\n.ends pfd\n") == []


def test_behavioural_core_swaps_ring_and_divider(tmp_path):
    path = loop.behavioural_core(tmp_path, {"f0": 4e9, "f1": -6e9, "f2": 0.0, "v0": 0.3,
                                            "vddr": 0.45, "kappa": 4.9}, 0.22)
    text = path.read_text()
    assert ".subckt lemclk_core_settle " in text
    assert " ring_behav f0=4.000000e+09" in text
    assert " divider_behav vth=0.2200" in text
    assert "\nXring " in text and " ring\n" not in text


def test_behavioural_core_ties_off_the_buffers_window_pair_and_sampler(tmp_path):
    path = loop.behavioural_core(tmp_path, {"f0": 4e9, "f1": -6e9, "f2": 0.0, "v0": 0.3,
                                            "vddr": 0.45, "kappa": 4.9}, 0.22)
    lines = path.read_text().splitlines()
    cells = {line.split()[-1] for line in lines if line.startswith("X")}
    assert not cells & {"out_buf", "out_buf_load", "bb_sampler", "win_pair"}
    ties = {line.split()[1] for line in lines if line.startswith("R") and "_tie" in line.split()[0]}
    assert ties == {"CLK_OUT", "DQS_OUT", "S1_BUF", "EN_BUF", "DUMMY3", "SAMP_Q", "WINP", "WINN"}


def test_behavioural_core_fails_when_a_buffer_line_is_missing(tmp_path, monkeypatch):
    fake = tmp_path / "circuits"
    fake.mkdir()
    text = (loop.CIRCUITS / "lemclk_core.sp").read_text()
    (fake / "lemclk_core.sp").write_text("\n".join(line for line in text.splitlines() if not line.startswith("Xbuf_en ")))
    monkeypatch.setattr(loop, "CIRCUITS", fake)
    with pytest.raises(SimulationError, match="6 buffer"):
        loop.behavioural_core(tmp_path / "out", {"f0": 4e9, "f1": -6e9, "f2": 0.0, "v0": 0.3,
                                                 "vddr": 0.45, "kappa": 4.9}, 0.22)


def test_behavioural_core_fails_without_its_ring_line(tmp_path, monkeypatch):
    fake = tmp_path / "circuits"
    fake.mkdir()
    (fake / "lemclk_core.sp").write_text(".subckt lemclk_core A VSS\nXdivider A divider\n.ends lemclk_core\n")
    monkeypatch.setattr(loop, "CIRCUITS", fake)
    with pytest.raises(SimulationError):
        loop.behavioural_core(tmp_path / "out", {"f0": 4e9, "f1": -6e9, "f2": 0.0, "v0": 0.3,
                                                 "vddr": 0.45, "kappa": 4.9}, 0.22)


def test_reference_runs_a_period_under_start_after_the_divider_is_released():
    times = loop.timing(loop.Start(band=0, trim=16, vctrl=0.3), 0.7)
    assert 0.1e-9 < times["trstb"] < times["tlead"] < times["tfirst"] < times["tstart"]
    assert times["tfirst"] - times["tlead"] == pytest.approx(times["tref"])
    text = loop.deck_text(loop.Start(band=0, trim=16, vctrl=0.3), 0.7)
    assert "Varm" not in text
    assert re.search(r"^Vref ref_src 0 PULSE\(0 \{vdd\} \{tlead\}", text, flags=re.MULTILINE)


def test_deck_with_an_unknown_parameter_fails():
    with pytest.raises(SimulationError):
        spice.deck("loop", nonexistent=1)


def test_bench_figures_read_back_and_fail_when_missing(tmp_path):
    text = ("# schematic\nband = 2\nicp_code = 1\nvctrl_equilibrium_v = 0.3123\nkv_ghz_per_v = -5.9\n"
            "# error\nerror_equilibrium_ps = -1.25\n")
    (tmp_path / "out.txt").write_text(text)
    figures = loop_bench.bench_figures(tmp_path / "out.txt")
    assert figures["vctrl_equilibrium_v"] == pytest.approx(0.3123) and figures["band"] == 2
    (tmp_path / "short.txt").write_text(text.replace("icp_code = 1\n", ""))
    with pytest.raises(SimulationError):
        loop_bench.bench_figures(tmp_path / "short.txt")


def test_run_loop_retries_with_a_smaller_step(tmp_path, monkeypatch):
    setup = spice.Setup(spice.corners()["tt_25c"], tmp_path / "h", tmp_path / "n")
    (tmp_path / "n").write_text("")
    calls = []

    def fake_run(setup_, text, folder, stop_time=None):
        calls.append((folder, re_tmax(text)))
        if len(calls) == 1:
            raise SimulationError("x: ngspice said 'Timestep too small': trouble with node t0")
        return "result"

    def re_tmax(text):
        import re
        return float(re.search(r"^\.param tmax=(\S+)$", text, flags=re.MULTILINE).group(1))

    monkeypatch.setattr(loop.spice, "run", fake_run)
    monkeypatch.setattr(loop, "analyse", lambda result, *args, **kwargs: result)
    assert loop.run_loop(setup, tmp_path / "run", loop.Start(2, 16, 0.3), "test") == "result"
    assert calls[1][0] == tmp_path / "run" / "retry1"
    assert calls[1][1] == pytest.approx(calls[0][1] * 2 / 3)

    # two stops, then a run at four ninths of the limit; three stops fail
    calls.clear()

    def stops(count):
        def fake(setup_, text, folder, stop_time=None):
            calls.append((folder, re_tmax(text)))
            if len(calls) <= count:
                raise SimulationError("x: ngspice said 'Timestep too small'")
            return "result"
        return fake

    monkeypatch.setattr(loop.spice, "run", stops(2))
    assert loop.run_loop(setup, tmp_path / "run3", loop.Start(2, 16, 0.3), "test") == "result"
    assert calls[2][0] == tmp_path / "run3" / "retry2"
    assert calls[2][1] == pytest.approx(calls[0][1] * 4 / 9)
    calls.clear()
    monkeypatch.setattr(loop.spice, "run", stops(3))
    with pytest.raises(SimulationError):
        loop.run_loop(setup, tmp_path / "run4", loop.Start(2, 16, 0.3), "test")

    calls.clear()
    monkeypatch.setattr(loop.spice, "run", lambda *a, **k: (_ for _ in ()).throw(SimulationError("exit 1")))
    with pytest.raises(SimulationError):
        loop.run_loop(setup, tmp_path / "run2", loop.Start(2, 16, 0.3), "test")


def capture_printout(ratio, capsys):
    # the first cycle after START is short, so the error peaks at cycle 2 and then falls
    errors = np.r_[14e-12, 32e-12, converging(34e-12, -0.6e-12, ratio, 54)]
    run = loop_run(errors, -0.6e-12)
    run.extra.update(sel_lead=np.full(56, 50e-12), inject_delay=np.full(56, 19.4e-12),
                     decisions=np.zeros(56, dtype=int), supply_ua=np.zeros(55))
    loop_bench.capture_verdict(run, -0.6e-12, 56)
    return capsys.readouterr().out


def test_capture_verdict_measures_from_the_peak(capsys):
    printed = capture_printout(0.91, capsys)
    assert "capture_locked = 1" in printed and "capture_peak_error_ps = 34" in printed
    assert "capture_settled = 1" in printed


def test_capture_verdict_fails_a_run_still_moving(capsys):
    # halved and pulling the right way, but 5 ps out and moving 0.9 ps over the last cycles
    printed = capture_printout(0.96, capsys)
    assert "capture_error_halved = 1" in printed
    assert "capture_settled = 0" in printed and "capture_locked = 0" in printed


# VDDREF's start

REF_SUPPLY = """.subckt ref_supply VDDR VDDREF VDD VSS
Rfilt VDDR VDDREF {1e3*rscale}
Cup VDDREF VDD {25e-12*cscale}
Cdn VDDREF VSS {15e-12*cscale}
.ends ref_supply
"""


def test_ref_supply_filter_reads_tau_and_share_at_the_corner_scale():
    supply = loop.ref_supply_filter("* cells\n" + REF_SUPPLY, {"rscale": 1.2, "cscale": 0.8})
    assert supply.tau_s * 1e9 == pytest.approx(1.2e3 * 40e-12 * 0.8 * 1e9)
    assert supply.vdd_share == pytest.approx(25 / 40)


def test_ref_supply_filter_reads_the_cell_as_written_with_its_comments():
    text = (REF_SUPPLY.replace("{1e3*rscale}", "{1e3*rscale}  $ 40 ns with the capacitors")
            .replace("{15e-12*cscale}", "{15e-12*cscale}  $ with Cup, under 2.5 mV")
            .replace("Cup VDDREF VDD ", "Cup VDDREF VDD\n+ "))
    supply = loop.ref_supply_filter(text, {"rscale": 1.2, "cscale": 0.8})
    assert supply.tau_s * 1e9 == pytest.approx(1.2e3 * 40e-12 * 0.8 * 1e9)
    assert supply.vdd_share == pytest.approx(25 / 40)
    committed = (loop.CIRCUITS / "ref_supply.sp").read_text()
    assert loop.ref_supply_filter(committed, {"rscale": 1, "cscale": 1}).tau_s * 1e9 == pytest.approx(40)


def test_ref_supply_filter_without_the_cell_or_with_an_unknown_value_fails():
    with pytest.raises(SimulationError):
        loop.ref_supply_filter("* nothing here\n", {"rscale": 1, "cscale": 1})
    with pytest.raises(SimulationError):
        loop.ref_supply_filter(REF_SUPPLY.replace("{1e3*rscale}", "1k"), {"rscale": 1, "cscale": 1})
    with pytest.raises(SimulationError):
        loop.ref_supply_filter(REF_SUPPLY, {"rscale": 1})


def _vddref_run(means):
    return loop.Trajectory("r", np.zeros(3), np.zeros(3), np.zeros(3), [], np.zeros(3), 0.0, 0.0, 0.0, 0, 0,
                           {"vddref": np.array(means)})


def test_vddref_settled_is_the_exponential_target_and_its_sign():
    tau, t_ref = 40e-9, 4e-9
    for target, start in ((0.447, 0.437), (0.437, 0.447)):
        means = [target + (start - target) * math.exp(-k * t_ref / tau) for k in range(6)]
        settled, distance = loop.vddref_settled(_vddref_run(means), tau, first=0)
        # a line through an exponential misses a little of its curvature
        assert settled == pytest.approx(target, abs=0.1e-3)
        assert distance == pytest.approx(target - start, abs=0.1e-3)


def test_vddref_settled_needs_three_means():
    with pytest.raises(SimulationError):
        loop.vddref_settled(_vddref_run([0.44, 0.45]), 40e-9, first=0)
    with pytest.raises(SimulationError):
        loop.vddref_settled(_vddref_run([0.44, np.nan, 0.45, 0.45]), 40e-9, first=0)


def test_vddref_start_goes_into_the_ic_line_of_transistor_decks_only():
    start = loop.Start(band=0, trim=16, vctrl=0.3, vddref=0.0123)
    text = loop.deck_text(start, 0.7)
    assert re.search(r"^\.ic .*v\(xcore\.xring\.vddref\)=0\.012300", text, flags=re.MULTILINE)
    assert "v(xcore.xring.vddref)" in re.search(r"^wrdata .*$", text, flags=re.MULTILINE).group(0)
    plain = loop.deck_text(loop.Start(band=0, trim=16, vctrl=0.3), 0.7)
    assert "vddref)=" not in plain


# spur sources

def test_injected_period_reads_the_stretched_period_and_its_sign():
    period, n = 250e-12, 16
    for stretch in (3e-12, -2e-12):
        rises, t, injected = [], 0.0, []
        for cycle in range(4):
            injected.append(t + 10e-12)
            for k in range(n):
                t += period + (stretch if k == 0 else -stretch / (n - 1))
                rises.append(t)
        value = loop.injected_period(np.array(rises), np.array(injected))
        # the train starts one period into a cycle, which moves its mean period by stretch / 63
        assert value * 1e12 == pytest.approx(stretch * (1 + 1 / 63) * 1e12, rel=1e-6)


def test_injected_period_without_edges_fails():
    with pytest.raises(loop.measure.MeasureError):
        loop.injected_period(np.array([1e-9, 2e-9]), np.array([1.5e-9]))
    with pytest.raises(loop.measure.MeasureError):
        loop.injected_period(np.arange(10) * 250e-12, np.array([np.nan]))


def test_ripple_keeps_the_reference_rate_part_and_drops_the_ring_rate_part():
    period, n = 4e-9, 16
    t = np.linspace(0, 5 * period, 200001)
    amplitude = 2e-3
    reference = amplitude * np.sin(2 * np.pi * t / period)
    ring = 15e-3 * np.sin(2 * np.pi * n * t / period)
    swing, integral = loop.ripple(t, 0.3 + reference + ring, np.arange(4) * period, period, n)
    assert swing * 1e3 == pytest.approx(2 * amplitude * 1e3, rel=0.01)
    # the running integral of A sin swings 2 A T / (2 pi) peak to peak
    assert integral * 1e12 == pytest.approx(2 * amplitude * period / (2 * np.pi) * 1e12, rel=0.01)
    swing, integral = loop.ripple(t, 0.3 + ring, np.arange(4) * period, period, n)
    assert swing * 1e3 < 0.05 and integral * 1e12 < 0.01
    with pytest.raises(SimulationError):
        loop.ripple(t, reference, np.array([4.5 * period]), period, n)


def test_vddr_gain_and_spur_sources_convert_the_integral_through_the_gain():
    points = [(0.24, 4.3e9, 0.47), (0.30, 4.0e9, 0.45), (0.36, 3.7e9, 0.43)]
    gain = loop_bench.vddr_gain(points)
    assert gain == pytest.approx(15e9, rel=1e-6)
    run = _vddref_run([0.44] * 4)
    run.extra.update({"clk_injected_period_s": 2e-12, "vctrl_ripple": (1e-3, 1e-12), "vddr_ripple": (2e-3, 4e-12)})
    sources = loop_bench.spur_sources(run, {"vctrl": -5e9, "vddr": gain}, 4e9)
    assert sources["clk_injected_period_ps"][0] == pytest.approx(2.0)
    assert sources["vctrl_ripple_ps"][0] == pytest.approx(5e9 * 1e-12 / 4e9 * 1e12)
    assert sources["vddr_ripple_ps"][0] == pytest.approx(15e9 * 4e-12 / 4e9 * 1e12)
    assert sources["vddr_ripple_mv"][0] == pytest.approx(2.0)
    with pytest.raises(SimulationError):
        loop_bench.vddr_gain([(0.3, 4e9, 0.45), (0.36, 3.7e9, 0.45)])


def test_longest_pulse_takes_the_longest_overlapping_stretch():
    t = np.linspace(0, 10e-9, 10001)
    wave = np.zeros_like(t)
    wave[(t >= 1e-9) & (t < 3e-9)] = 0.7      # 2 ns, before the span
    wave[(t >= 5e-9) & (t < 5.2e-9)] = 0.7    # 0.2 ns, inside
    wave[(t >= 6e-9) & (t < 6.5e-9)] = 0.7    # 0.5 ns, inside
    assert loop.longest_pulse(t, wave, 0.35, 4e-9, 9e-9) * 1e12 == pytest.approx(500, abs=2)
    assert loop.longest_pulse(t, wave, 0.35, 0.0, 4e-9) * 1e12 == pytest.approx(2000, abs=2)
    assert loop.longest_pulse(t, wave, 0.35, 7e-9, 9e-9) == 0.0


def test_vddref_correction_grows_with_the_decay_to_the_first_cycle():
    run = _vddref_run([0.440, 0.441, 0.442, 0.443])
    run.ref_edges = np.array([8.7e-9, 12.7e-9, 16.7e-9, 20.7e-9])
    _, distance = loop.vddref_settled(run, 40e-9, 0)
    correction = loop_bench.vddref_correction(run, 40e-9)
    assert distance > 0
    assert correction / distance == pytest.approx(math.exp(10.7 / 40), rel=1e-6)


def test_buffered_offsets_give_the_injected_rise_against_the_replica_in_both_orders():
    t = np.linspace(0, 20e-9, 200001)
    f_out = 4e9

    def train(shift):
        rises = np.arange(0, 20e-9, 1 / f_out) + 40e-12 + shift
        wave = np.zeros_like(t)
        for rise in rises:
            wave[(t >= rise) & (t < rise + 0.5 / f_out)] = 0.7
        return wave

    cycles = np.array([4e-9, 8e-9, 12e-9])
    for shift in (3e-12, -2e-12):
        offsets = loop.buffered_offsets(t, train(shift), train(0.0), cycles, 0.35, f_out)
        assert np.allclose(offsets * 1e12, shift * 1e12, atol=0.2)
    offsets = loop.buffered_offsets(t, train(0.0), np.zeros_like(t), cycles, 0.35, f_out)
    assert np.all(np.isnan(offsets))


def test_sampler_nodes_are_read_from_the_core():
    core = ".subckt lemclk_core A B\nXbuf S1P S1N S1_BUF VDD VSS out_buf\nXr S1R_BUF x ring\n.ends lemclk_core\n"
    assert loop.sampler_nodes(core) == ["s1_buf", "s1r_buf"]
    assert loop.sampler_nodes(core.replace("S1R_BUF", "D1OUT")) == ["s1_buf"]
    assert loop.sampler_nodes("* nothing\n") == []


def test_the_committed_core_gives_the_sampler_its_buffered_nodes():
    assert loop.sampler_nodes((loop.CIRCUITS / "lemclk_core.sp").read_text()) == ["s1_buf", "s1r_buf"]


def test_step_limit_by_process():
    corners = spice.corners()
    limits = {name: loop.step_limit(corner) for name, corner in corners.items()}
    assert limits == pytest.approx({"tt_25c": 2e-12, "ss_125c": 3e-12, "ff_m40c": 4e-12 / 3})


# run A's own bandwidth: the crossover of a loop whose g is run A's decay

def _injection_on_params(icp_on=50e-6):
    return model.LoopParams(Kv_hz_per_v=4e9, n=16, f_ref=250e6, icp_off=8e-6, icp_on=icp_on,
                            r1=20.0, r1_switched=False, c1=18.75e-12, c2=1.25e-12)


def test_run_a_bandwidth_is_the_crossover_at_run_as_decay():
    params = _injection_on_params()
    g = model.injection_gain(params)
    k = np.arange(15)
    # a run that decays twice as fast as the model's g gives the crossover of a pump twice as strong
    decay, bandwidth = loop_bench.run_a_bandwidth(params, 5e-12 * (1 - 2 * g) ** k)
    assert 1 - decay.ratio == pytest.approx(2 * g, rel=1e-4)
    doubled, _ = model.bandwidth_and_margin(params.scaled(2.0), "on")
    single, _ = model.bandwidth_and_margin(params, "on")
    assert bandwidth == pytest.approx(doubled, rel=1e-3)
    assert bandwidth > 1.8 * single
    # a step of the other sign gives the same decay
    _, negative = loop_bench.run_a_bandwidth(params, -5e-12 * (1 - 2 * g) ** k)
    assert negative == pytest.approx(bandwidth, rel=1e-6)


def test_run_a_bandwidth_near_g_f_ref_over_two_pi():
    params = _injection_on_params()
    k = np.arange(15)
    _, bandwidth = loop_bench.run_a_bandwidth(params, 4e-12 * 0.9 ** k)
    assert bandwidth == pytest.approx(0.1 * 250 / (2 * np.pi), rel=0.03)


def test_run_a_bandwidth_fails_on_a_run_that_does_not_decay():
    with pytest.raises(ValueError):
        loop_bench.run_a_bandwidth(_injection_on_params(), 1e-12 * np.exp(0.1 * np.arange(15)))


# the held pair: the ring's gain with injection on

class _Held:
    def __init__(self, error_ps, vctrl_v, cycles=8):
        self.name, self.cpu_s, self.steps, self.devices = "held", 1.0, 1, 1
        self.errors = np.full(cycles, error_ps * 1e-12)
        self.vctrl = np.full(cycles, vctrl_v)


def test_injected_gain_from_the_held_pair(capsys):
    # 7.3 ps per mV settled, against 5.6 ps per mV of free-running gain at 4 GHz, N = 16
    kv_free = 5.6e-9 * 16e18 / 16
    held = {"low": _Held(-7.3, 0.284), "high": _Held(7.3, 0.286)}
    kv_on = loop_bench.injected_gain(held, kv_free)
    assert kv_on * 16 / 16e18 == pytest.approx(7.3e-9, rel=1e-9)
    out = capsys.readouterr().out
    assert "injected_over_free_gain = 1.30357" in out
    # the sides given the other way round give the same gain
    swapped = {"low": held["high"], "high": held["low"]}
    assert loop_bench.injected_gain(swapped, kv_free) == pytest.approx(kv_on, rel=1e-12)


def test_injected_gain_is_not_given_from_a_failed_or_backward_pair():
    kv_free = 5.6e9
    assert loop_bench.injected_gain({"low": None, "high": _Held(7.3, 0.286)}, kv_free) is None
    assert loop_bench.injected_gain({"low": _Held(7.3, 0.284), "high": _Held(-7.3, 0.286)}, kv_free) is None
    short = _Held(7.3, 0.286, cycles=2)
    assert loop_bench.injected_gain({"low": _Held(-7.3, 0.284), "high": short}, kv_free) is None
    garbled = _Held(7.3, 0.286)
    garbled.errors[-1] = np.nan
    assert loop_bench.injected_gain({"low": _Held(-7.3, 0.284), "high": garbled}, kv_free) is None


class _Run:
    def __init__(self, errors_ps):
        self.errors = np.asarray(errors_ps, dtype=float) * 1e-12


def _drifting(cycles, step_cycle=None, step_ps=0.0, g=0.1):
    """A slow start-up tail that both runs share, and a TRIM step decaying as (1 - g)^k."""
    k = np.arange(cycles)
    errors = -0.9 + 0.8 * np.exp(-k / 6.0)
    if step_cycle is not None:
        after = k >= step_cycle
        errors[after] += step_ps * (1 - g) ** (k[after] - step_cycle)
    return errors


def test_step_difference_removes_the_shared_tail_and_keeps_the_sign():
    b = _Run(_drifting(29))
    for step in (5.0, -5.0):
        a = _Run(_drifting(23, 8, step))
        after, prestep = loop_bench.step_difference(a, b, step_cycle=8, cycles=15)
        assert after == pytest.approx(step * 1e-12 * 0.9 ** np.arange(15), abs=1e-18)
        assert prestep == 0.0
    # A taken against itself, or B against A, is no response: zero, or the step's sign turned
    zero, _ = loop_bench.step_difference(a, a, step_cycle=8, cycles=15)
    assert np.all(zero == 0)
    turned, _ = loop_bench.step_difference(b, a, step_cycle=8, cycles=15)
    assert turned[0] == pytest.approx(5e-12)


def test_step_difference_reports_runs_that_part_before_the_step():
    b = _Run(_drifting(29))
    shifted = _drifting(23, 8, 5.0)
    shifted[3] += 0.2
    _, prestep = loop_bench.step_difference(_Run(shifted), b, step_cycle=8, cycles=15)
    assert prestep == pytest.approx(0.2e-12)
    # the part before the first judged cycle is left out
    early = _drifting(23, 8, 5.0)
    early[0] += 3.0
    _, prestep = loop_bench.step_difference(_Run(early), b, step_cycle=8, cycles=15, first=2)
    assert prestep == 0.0


def test_step_difference_fails_on_short_or_garbled_runs():
    b = _Run(_drifting(29))
    with pytest.raises(ValueError):
        loop_bench.step_difference(_Run(_drifting(20, 8, 5.0)), b, step_cycle=8, cycles=15)
    with pytest.raises(ValueError):
        loop_bench.step_difference(_Run(_drifting(23, 8, 5.0)), _Run(_drifting(10)), step_cycle=8, cycles=15)
    garbled = _drifting(23, 8, 5.0)
    garbled[12] = np.nan
    with pytest.raises(ValueError):
        loop_bench.step_difference(_Run(garbled), b, step_cycle=8, cycles=15)
    with pytest.raises(ValueError):
        loop_bench.step_difference(_Run(_drifting(23, 8, 5.0)), b, step_cycle=2, cycles=15, first=2)


def _loop_run(errors_ps):
    from types import SimpleNamespace
    errors = np.asarray(errors_ps, dtype=float) * 1e-12
    # VCTRL steps against the error's distance from its level before the step, as a locked loop's do
    vctrl = 0.285 - np.concatenate([[0.0], np.cumsum(errors[:-1] + 0.9e-12)]) * 1e-3
    return SimpleNamespace(errors=errors, vctrl=vctrl, counts=[16] * errors.size, offsets=np.zeros(errors.size),
                           extra={"decisions": [0] * errors.size, "supply_ua": []}, name="run")


def test_report_a_keeps_the_lock_verdict_when_a_and_b_part_before_the_step(capsys):
    b = _loop_run(_drifting(29))
    parted = _drifting(23, 8, 5.0)
    parted[4] += 0.5
    assert loop_bench.report_a(_loop_run(parted), b, 22, 28, params_on=None)
    out = capsys.readouterr().out
    assert "run_a_prestep_ps = 0.5" in out
    assert "no model comparison is given" in out
    assert "model_error_pct =" not in out
    # the same pair with a wrong count fails the lock
    wrong = _loop_run(parted)
    wrong.counts[12] = 17
    assert not loop_bench.report_a(wrong, b, 22, 28, params_on=None)


def test_step_codes_take_both_signs_and_sizes_inside_the_range():
    assert loop_bench.step_codes(22) == {-6: 16, -3: 19, 3: 25, 6: 28}
    assert loop_bench.step_codes(10, (2, -5)) == {2: 12, -5: 5}
    for code, steps in ((28, (6,)), (2, (-3,)), (22, (0,)), (22, (1.5,))):
        with pytest.raises(ValueError):
            loop_bench.step_codes(code, steps)
    for code in (-1, 32, 21.5, True):
        with pytest.raises(ValueError):
            loop_bench.step_codes(code)


def test_response_spread_is_zero_for_one_shape_and_sees_a_slower_step():
    decay = 0.9 ** np.arange(15)
    same = {-6: -6.0 * decay, -3: -3.0 * decay, 3: 3.0 * decay, 6: 6.0 * decay}
    shapes, spread = loop_bench.response_spread(same)
    assert spread == pytest.approx(0.0, abs=1e-12)
    assert shapes[-6] == pytest.approx(decay)
    # one step decaying at 0.8 a cycle against three at 0.9: the largest gap is where 0.8^k and
    # 0.9^k part most, less a quarter of it for the mean, in either order of the steps
    slow = dict(same)
    slow[3] = 3.0 * 0.8 ** np.arange(15)
    gap = np.max(np.abs(0.8 ** np.arange(15) - 0.9 ** np.arange(15)))
    for ordered in (slow, dict(reversed(list(slow.items())))):
        _, spread = loop_bench.response_spread(ordered)
        assert spread == pytest.approx(0.75 * gap, rel=1e-9)


def test_response_spread_fails_on_too_few_unequal_or_garbled_responses():
    decay = 0.9 ** np.arange(15)
    with pytest.raises(ValueError):
        loop_bench.response_spread({3: decay})
    with pytest.raises(ValueError):
        loop_bench.response_spread({3: decay, 6: decay[:14]})
    garbled = decay.copy()
    garbled[4] = np.nan
    with pytest.raises(ValueError):
        loop_bench.response_spread({3: decay, 6: garbled})
    with pytest.raises(ValueError):
        loop_bench.response_spread({3: decay, 6: np.zeros(15)})


def test_step_signs_fails_when_a_step_gave_no_response():
    targets = loop_bench.step_codes(22)
    every = {step: [1.0] * 6 for step in targets}
    loop_bench.require_every_step(targets, every)
    for lost in (-6, 3):
        short = {step: values for step, values in every.items() if step != lost}
        with pytest.raises(SimulationError, match=re.escape(f"{lost:+d}")):
            loop_bench.require_every_step(targets, short)
    with pytest.raises(SimulationError):
        loop_bench.require_every_step(targets, {})


def test_kv_from_error_gain_inverts_the_period_error():
    # a ring of 4 GHz at N = 16 whose period moves with Kv = 5.6 GHz/V: one cycle's error
    # N / f_out - T_ref moves by N Kv / f_out^2 = 5.6 ps per mV
    f_out = 16 * 250e6
    error_gain = 16 * 5.6e9 / f_out ** 2
    assert error_gain == pytest.approx(5.6e-9)
    assert loop_bench.kv_from_error_gain(error_gain) == pytest.approx(5.6e9, rel=1e-12)
    assert loop_bench.kv_from_error_gain(2 * error_gain) == pytest.approx(11.2e9, rel=1e-12)


def test_gain_error_pct_has_the_sign_of_the_model_against_the_decay():
    params = model.LoopParams(Kv_hz_per_v=5.6e9, n=16, f_ref=250e6, icp_off=10e-6, icp_on=500e-6,
                              r1=6e3, c1=36e-12, c2=2.5e-12)
    g = model.injection_gain(params)
    # a transistor loop that removes 1.25 g a cycle leaves the model 20 % under it, and one that
    # removes 0.8 g leaves the model 25 % over it
    quicker = measure.Decay(ratio=1 - 1.25 * g, amplitude=1.0, final=0.0, rms_residual=0.0)
    slower = measure.Decay(ratio=1 - 0.8 * g, amplitude=1.0, final=0.0, rms_residual=0.0)
    assert loop_bench.gain_error_pct(params, quicker) == pytest.approx(-20.0)
    assert loop_bench.gain_error_pct(params, slower) == pytest.approx(25.0)
