import contextlib
import io
import json
import shutil
from pathlib import Path

import matplotlib.image
import pytest

from lemclk import bench, logic, plant, timing

CASES = Path(__file__).parent / "cases" / "timing"

# REF cycles of each event, as the tt_25c model run gives them; the other corners are shifted
STARTUP = {"n10": (8, 10, 162, 197, 240, 506, 596), "n12": (8, 10, 162, 197, 240, 562, 644),
           "n16": (8, 10, 162, 197, 240, 562, 644)}
RELOCK = {"16to10": (153, 231, 587), "10to12": (153, 231, 635), "12to16": (65, 143, 275),
          "16to12": (65, 143, 275), "12to10": (65, 143, 275), "10to16": (65, 177, 309)}
SHIFT = {"tt_25c": 0, "ss_125c": 5, "ff_m40c": -3}


def trace(length, **edges):
    """A 0/1 or code trace per output: edges maps a name to (initial value, [(cycle, value), ...])."""
    names = ("start", "rstb", "track_en", "inj_en", "lock", "band", "ofs", "trim")
    start = {"start": 1, "rstb": 0, "track_en": 0, "inj_en": 0, "lock": 0, "band": 8, "ofs": 8, "trim": 16}
    result = {}
    for name in names:
        initial, changes = edges.get(name, (start[name], []))
        values, value = [], initial
        moves = dict(changes)
        for k in range(length):
            value = moves.get(k, value)
            values.append(value)
        result[name] = values
    return result


def sequence(shift=0):
    startup = [logic.Phases("startup", label, {e: c + shift * (i > 1) for i, (e, c) in
                                               enumerate(zip(logic.STARTUP_EVENTS, cycles))})
               for label, cycles in STARTUP.items()]
    relocks = [logic.Phases("relock", label, {e: c + shift for e, c in zip(logic.RELOCK_EVENTS, cycles)})
               for label, cycles in RELOCK.items()]
    lock = max(p.cycles["lock"] for p in startup) * logic.T_REF_US
    relock = max(p.cycles["lock"] for p in relocks) * logic.T_REF_US
    return logic.LockSequence(lock, relock, startup, relocks, {})


def printed(monkeypatch, fake):
    monkeypatch.setattr(logic, "lock_sequence", lambda *args, **kwargs: fake)
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        bench.lock_figures(Path("unused"), {}, {10: 1, 12: 1, 16: 1}, {10: 0.0, 12: 0.0, 16: 0.0}, None)
    return out.getvalue()


# phase extraction

HAND = dict(start=(1, [(5, 0)]), rstb=(0, [(7, 1)]), track_en=(0, [(12, 1)]), ofs=(8, [(14, 12), (16, 10)]),
            inj_en=(0, [(20, 1)]), trim=(16, [(24, 8), (28, 12)]), lock=(0, [(33, 1)]))


def test_startup_phases_known_answer():
    phases = logic.startup_phases(trace(40, **HAND), 2, "n16")
    assert phases.cycles == {"start": 3, "divider": 5, "track": 10, "ofs": 14, "inject": 18, "trim": 26, "lock": 31}
    assert not phases.problems
    assert phases.figure("inject") == "startup_inject_us_n16"
    assert phases.us("lock") == pytest.approx(31 * 0.004)


def test_a_repeated_step_is_timed_by_its_last_run():
    edges = dict(HAND, track_en=(0, [(9, 1), (11, 0), (13, 1)]), inj_en=(0, [(18, 1), (19, 0), (21, 1)]))
    phases = logic.startup_phases(trace(40, **edges), 2, "n16")
    assert phases.cycles["track"] == 11 and phases.cycles["inject"] == 19 and not phases.problems


def test_divider_is_timed_by_its_release_after_start():
    edges = dict(HAND, rstb=(0, [(7, 1), (12, 0), (13, 1)]))
    phases = logic.startup_phases(trace(40, **edges), 2, "n16")
    assert phases.cycles["divider"] == 5 and phases.cycles["track"] == 10 and not phases.problems
    edges = dict(HAND, start=(1, [(5, 0), (8, 1), (9, 0)]), rstb=(0, [(7, 1), (8, 0), (11, 1)]))
    assert logic.startup_phases(trace(40, **edges), 2, "n16").cycles["divider"] == 9


def test_swapped_edges_are_caught():
    edges = dict(HAND, track_en=(0, [(22, 1)]))
    phases = logic.startup_phases(trace(40, **edges), 2, "n16")
    assert phases.cycles["track"] == 20 and phases.cycles["inject"] == 18
    assert "inject (18) is not after track (20)" in phases.problems
    edges = dict(HAND, track_en=(1, [(10, 0), (25, 1)]), inj_en=(1, [(10, 0), (22, 1)]), lock=(1, [(11, 0), (30, 1)]))
    relock = logic.relock_phases(trace(40, **edges), 10, 39, "16to10")
    assert relock.cycles == {"track": 15, "inject": 12, "lock": 20}
    assert relock.problems == ["inject (12) is not after track (15)"]


def test_missing_phases_are_none():
    edges = dict(HAND, lock=(0, []), ofs=(8, []))
    phases = logic.startup_phases(trace(40, **edges), 2, "n16")
    assert phases.cycles["lock"] is None and phases.cycles["ofs"] is None and phases.us("ofs") is None
    assert phases.cycles["trim"] == 26 and not phases.problems


def test_relock_phases_and_labels():
    edges = dict(HAND, track_en=(1, [(10, 0), (15, 1)]), inj_en=(1, [(10, 0), (22, 1)]),
                 lock=(1, [(11, 0), (30, 1), (41, 0), (48, 1)]))
    result = {"trace": trace(50, **edges), "marks": {"reset_release": 0, "change0": 10, "change1": 40}}
    _, relocks = logic.sequence_phases(result, 16, (0, 2))
    assert [r.label for r in relocks] == ["16to10", "10to16"]
    assert relocks[0].cycles == {"track": 5, "inject": 12, "lock": 20}
    assert relocks[1].cycles == {"track": None, "inject": None, "lock": 8}


def test_phase_names_cover_every_change():
    names = logic.phase_figure_names()
    assert len(names) == len(set(names)) == 3 * 7 + 6 * 3
    assert "relock_lock_us_16to10" in names and "relock_inject_us_10to16" in names


# the figures lock_figures prints

def test_lock_figures_prints_phases(monkeypatch):
    text = printed(monkeypatch, sequence())
    lines = text.splitlines()
    assert "lock_us = 2.576" in lines and "relock_us = 2.54" in lines
    assert "startup_track_us_n16 = 0.648" in lines and "startup_trim_us_n10 = 2.024" in lines
    assert "relock_inject_us_10to16 = 0.708" in lines
    for name in logic.phase_figure_names():
        index = next(k for k, line in enumerate(lines) if line.startswith(f"{name} = "))
        assert lines[index - 1].startswith("# model, ")


def test_lock_figures_reports_a_missing_phase(monkeypatch):
    fake = sequence()
    fake.startup[2].cycles["trim"] = None
    text = printed(monkeypatch, fake)
    assert "startup_trim_us_n16 =" not in text
    assert "startup_trim_us_n16 missing" in text and "startup_lock_us_n16 = 2.576" in text


def failing_lock_sequence(monkeypatch, message):
    def fail(*args, **kwargs):
        raise logic.LogicBenchError(message)
    monkeypatch.setattr(logic, "lock_sequence", fail)
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        bench.lock_figures(Path("unused"), {}, {10: 1, 12: 1, 16: 1}, {10: 0.0, 12: 0.0, 16: 0.0}, None)
    return out.getvalue()


def test_lock_figures_give_no_time_when_the_plant_ring_stops(monkeypatch):
    text = failing_lock_sequence(monkeypatch, f"lock_times_n12: RuntimeError: {plant.RING_STOPPED}")
    assert "lock_us =" not in text and "relock_us =" not in text and "_us_n16 =" not in text
    assert "no lock or relock time" in text


def test_lock_figures_stop_on_any_other_failure(monkeypatch):
    with pytest.raises(logic.LogicBenchError, match="iverilog"):
        failing_lock_sequence(monkeypatch, "lock_times_n12: iverilog: not found")


def test_lock_figures_drops_a_sequence_out_of_order(monkeypatch):
    fake = sequence()
    fake.relocks[0].problems = ["inject (3) is not after track (9)"]
    text = printed(monkeypatch, fake)
    assert "relock_lock_us_16to10" not in text and "out of order" in text


def test_case_logs_are_what_the_bench_prints(monkeypatch):
    for corner, shift in SHIFT.items():
        expected = f"# blocks bench at {corner}\n" + printed(monkeypatch, sequence(shift))
        assert (CASES / "ci_run" / "spec" / "blocks" / corner / "command.log").read_text() == expected


# the document

def test_doc_from_a_run(tmp_path):
    values = timing.read_run(CASES / "ci_run")
    assert values["ss_125c"]["startup_inject_us_n12"] == pytest.approx(0.98)
    text = timing.timing_doc(values, "test run", "tests/cases/timing/ci_run", "The diagram note.")
    lines = text.splitlines()
    assert lines[0].startswith("Generated by `python3 -m lemclk.timing tests/cases/timing/ci_run \"test run\"`")
    assert "| LOCK rises | 2.384 | 2.404 | 2.372 |" in lines
    assert "| N = 16 to 10 | TRACK_EN rises, the band check ends | 0.612 | 0.632 | 0.600 |" in lines
    assert "|  | LOCK rises | 1.236 | 1.256 | 1.224 |" in lines
    assert "model figure of the blocks bench in test run." in text and "The diagram note." in lines


@pytest.mark.parametrize("case", ["missing_corner", "garbled"])
def test_bad_runs_fail(case, tmp_path, capsys):
    assert timing.main([str(CASES / case), "bad run", "--doc", str(tmp_path), "--work", str(tmp_path / "w")]) == 1
    assert "timing failed" in capsys.readouterr().err
    assert not (tmp_path / "timing.md").exists()


@pytest.mark.parametrize("line", ["startup_lock_us_n16 = nan", "startup_lock_us_n16 = 0",
                                  "startup_lock_us_n16 = -2.5", "startup_lock_us_n16", "startup_lock_us_n16 = 2.5.1",
                                  "startup_trim_us_n16 = 2.7"])
def test_garbled_or_disordered_figures_fail(line, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "ci_run", run)
    log = run / "spec" / "blocks" / "ff_m40c" / "command.log"
    name = line.split()[0]
    text = "\n".join(line if row.startswith(f"{name} = ") else row for row in log.read_text().splitlines())
    log.write_text(text + "\n")
    with pytest.raises(timing.TimingError):
        timing.read_run(run)


def test_a_repeated_or_missing_figure_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "ci_run", run)
    log = run / "spec" / "blocks" / "tt_25c" / "command.log"
    original = log.read_text()
    log.write_text(original + "relock_lock_us_10to16 = 1.3\n")
    with pytest.raises(timing.TimingError, match="twice"):
        timing.read_run(run)
    log.write_text(original.replace("relock_lock_us_10to16 = ", "# relock_lock_us_10to16 = "))
    with pytest.raises(timing.TimingError, match="relock_lock_us_10to16"):
        timing.read_run(run)
    log.write_text(original.replace("# blocks bench at tt_25c", "# blocks bench at ss_125c"))
    with pytest.raises(timing.TimingError, match="not the blocks bench"):
        timing.read_run(run)


# one model run: lock_times from the same simulation, every phase, the diagram

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lock_times")
    return logic.lock_sequence(logic.typical_loops(), logic.BENCH_OFFSETS, folder=folder), folder


def test_model_run_phases(model_run, monkeypatch):
    run, folder = model_run
    monkeypatch.setattr(logic, "simulate", lambda cases, _: run.results)
    assert logic.lock_times(logic.typical_loops(), logic.BENCH_OFFSETS, folder=folder) == (run.lock_us, run.relock_us)
    assert max(p.us("lock") for p in run.startup) == pytest.approx(run.lock_us)
    assert max(p.us("lock") for p in run.relocks) == pytest.approx(run.relock_us)
    assert [p.label for p in run.relocks] == logic.relock_labels()
    for phases in run.startup + run.relocks:
        assert not phases.problems and None not in phases.cycles.values(), phases
    record = json.loads((folder / "results.json").read_text())
    assert {r["name"] for r in record["results"]} == set(run.results)


def test_diagram(model_run, tmp_path):
    run, _ = model_run
    path = tmp_path / "timing.png"
    timing.draw(run.results["lock_times_n16"], path, "test")
    height, width = matplotlib.image.imread(path).shape[:2]
    assert (width, height) == (900, 500) and path.stat().st_size < 150_000
