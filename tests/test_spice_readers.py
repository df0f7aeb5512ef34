import os
import time
from pathlib import Path

import numpy as np
import pytest

from lemclk import spice
from lemclk.spice import SimulationError

# ngspice-45 logs of a small RC deck with passing and failing .meas lines
CASES = Path(__file__).parent / "cases"


def write_waves(path, rows):
    path.write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in rows))
    return path


def two_vectors(times):
    return [[t, np.sin(t), t, np.cos(t)] for t in times]


# wrdata files

def test_read_wrdata_returns_time_and_one_column_per_vector(tmp_path):
    times = np.linspace(0, 1e-9, 11)
    path = write_waves(tmp_path / "waves.txt", two_vectors(times))
    time_axis, columns = spice.read_wrdata(path)
    assert time_axis == pytest.approx(times)
    assert columns.shape == (11, 2)
    assert columns[:, 0] == pytest.approx(np.sin(times), abs=1e-8)
    assert columns[:, 1] == pytest.approx(np.cos(times), abs=1e-8)
    assert spice.last_time(path) == pytest.approx(1e-9)


def test_read_wrdata_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="missing waveform file"):
        spice.read_wrdata(tmp_path / "waves.txt")


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_wrdata_fails_on_an_empty_file(tmp_path):
    (tmp_path / "waves.txt").write_text("")
    with pytest.raises(SimulationError, match="empty waveform file"):
        spice.read_wrdata(tmp_path / "waves.txt")


def test_read_wrdata_fails_on_a_single_row(tmp_path):
    path = write_waves(tmp_path / "waves.txt", two_vectors([0.0]))
    with pytest.raises(SimulationError, match="empty waveform file"):
        spice.read_wrdata(path)


def test_read_wrdata_fails_on_text(tmp_path):
    path = write_waves(tmp_path / "waves.txt", two_vectors([0.0, 1e-12, 2e-12]))
    path.write_text(path.read_text() + " 3.0e-12 0.1 3.0e-12 timestep too small\n")
    with pytest.raises(SimulationError, match="garbled waveform file"):
        spice.read_wrdata(path)


def test_read_wrdata_fails_on_a_truncated_last_row(tmp_path):
    path = write_waves(tmp_path / "waves.txt", two_vectors([0.0, 1e-12, 2e-12]))
    path.write_text(path.read_text() + " 3.0e-12 0.1 3.0e-12\n")
    with pytest.raises(SimulationError, match="garbled waveform file"):
        spice.read_wrdata(path)


def test_read_wrdata_fails_on_an_odd_column_count(tmp_path):
    path = write_waves(tmp_path / "waves.txt", [row[:3] for row in two_vectors([0.0, 1e-12, 2e-12])])
    with pytest.raises(SimulationError, match="odd column count 3"):
        spice.read_wrdata(path)


def test_read_wrdata_fails_when_time_runs_backwards(tmp_path):
    path = write_waves(tmp_path / "waves.txt", two_vectors([0.0, 2e-12, 1e-12, 3e-12]))
    with pytest.raises(SimulationError, match="backwards"):
        spice.read_wrdata(path)


def test_read_wrdata_fails_on_nan(tmp_path):
    rows = two_vectors([0.0, 1e-12, 2e-12])
    rows[1][1] = np.nan
    path = write_waves(tmp_path / "waves.txt", rows)
    with pytest.raises(SimulationError):
        spice.read_wrdata(path)


# ngspice log values

def test_parse_values_reads_plain_values_and_drops_failed_measurements():
    values = spice.parse_values((CASES / "ngspice_meas.log").read_text())
    assert values["tcross"] == pytest.approx(1.11842e-09)
    assert "tmissing" not in values
    assert "tnever" not in values


def test_parse_values_reads_measurements_with_trailing_fields():
    values = spice.parse_values((CASES / "ngspice_meas.log").read_text())
    assert values["tdelay"] == pytest.approx(8.415967e-12)
    assert values["vavg"] == pytest.approx(3.500875e-01)
    assert values["vmax"] == pytest.approx(7.0e-01)


def test_parse_values_drops_a_name_whose_later_measurement_failed():
    values = spice.parse_values((CASES / "ngspice_meas_repeat.log").read_text())
    assert "tedge" not in values


def test_parse_values_of_an_empty_or_garbled_log_is_empty():
    assert spice.parse_values("") == {}
    assert spice.parse_values("tcross = 1.2e-9x\nvout = \n= 3.0\n") == {}


def test_result_lookup_fails_on_a_missing_value(tmp_path):
    result = spice.Result({"tcross": 1e-9}, "", 0.0, 0, 0, tmp_path)
    assert result["tcross"] == 1e-9
    with pytest.raises(SimulationError, match="no value 'tdelay'"):
        result["tdelay"]


def test_count_steps_reads_transient_timepoints():
    assert spice.count_steps((CASES / "ngspice_meas.log").read_text()) == 3044
    assert spice.count_steps("") == 0


def slot_holder(folder, slots, held, release):
    with spice.ngspice_slot(folder, slots) as index:
        held.put(index)
        release.wait()


def test_ngspice_slots_hold_back_a_run_beyond_the_count(tmp_path):
    import multiprocessing
    context = multiprocessing.get_context("fork")
    held, release = context.Queue(), context.Event()
    holders = [context.Process(target=slot_holder, args=(tmp_path, 2, held, release)) for _ in range(3)]
    for holder in holders:
        holder.start()
    first = sorted([held.get(timeout=20), held.get(timeout=20)])
    assert first == [0, 1]
    # the third waits while both slots are held
    import queue
    with pytest.raises(queue.Empty):
        held.get(timeout=1.0)
    release.set()
    assert held.get(timeout=20) in (0, 1)
    for holder in holders:
        holder.join(20)
        assert holder.exitcode == 0


def test_ngspice_slots_follow_the_environment(monkeypatch):
    monkeypatch.setenv("LEMCLK_NGSPICE_SLOTS", "3")
    assert spice.slot_count() == 3
    monkeypatch.setenv("LEMCLK_NGSPICE_SLOTS", "0")
    assert spice.slot_count() == 1


def test_queue_head_goes_by_priority_then_age(tmp_path):
    me = os.getpid()
    names = [f"1-200-{me}-0", f"0-300-{me}-1", f"1-100-{me}-2", f"2-50-{me}-3"]
    for name in names:
        (tmp_path / name).touch()
    assert spice.queue_head(tmp_path, f"0-300-{me}-1")
    assert not any(spice.queue_head(tmp_path, name) for name in names if name != f"0-300-{me}-1")
    (tmp_path / f"0-300-{me}-1").unlink()
    # within one priority the older ticket goes first, and a later low number does not jump it
    assert spice.queue_head(tmp_path, f"1-100-{me}-2")
    assert not spice.queue_head(tmp_path, f"1-200-{me}-0")


def test_queue_head_drops_the_tickets_of_ended_processes(tmp_path):
    import multiprocessing
    context = multiprocessing.get_context("fork")
    ended = context.Process(target=os.getpid)
    ended.start()
    ended.join(20)
    stale = f"0-1-{ended.pid}-0"
    mine = f"1-2-{os.getpid()}-0"
    (tmp_path / stale).touch()
    (tmp_path / mine).touch()
    (tmp_path / "notes.txt").touch()
    assert spice.queue_head(tmp_path, mine)
    assert not (tmp_path / stale).exists()
    assert (tmp_path / "notes.txt").exists()


def priority_holder(folder, priority, order, release):
    with spice.ngspice_slot(folder, 1, priority):
        order.put(priority)
        release.wait()


def test_ngspice_slot_gives_a_freed_slot_to_the_first_priority(tmp_path):
    import multiprocessing
    import queue
    context = multiprocessing.get_context("fork")
    order = context.Queue()
    releases = [context.Event() for _ in range(3)]
    first = context.Process(target=priority_holder, args=(tmp_path, 1, order, releases[0]))
    first.start()
    assert order.get(timeout=20) == 1
    # a low priority queued before a high one still waits behind it
    late = context.Process(target=priority_holder, args=(tmp_path, 2, order, releases[1]))
    late.start()
    for _ in range(400):
        if len(list((tmp_path / "queue").iterdir())) >= 1:
            break
        time.sleep(0.05)
    assert len(list((tmp_path / "queue").iterdir())) >= 1
    urgent = context.Process(target=priority_holder, args=(tmp_path, 0, order, releases[2]))
    urgent.start()
    for _ in range(400):
        if len(list((tmp_path / "queue").iterdir())) >= 2:
            break
        time.sleep(0.05)
    assert len(list((tmp_path / "queue").iterdir())) >= 2
    with pytest.raises(queue.Empty):
        order.get(timeout=0.5)
    releases[0].set()
    assert order.get(timeout=20) == 0
    releases[2].set()
    assert order.get(timeout=20) == 2
    releases[1].set()
    for process in (first, late, urgent):
        process.join(20)
        assert process.exitcode == 0
    assert not list((tmp_path / "queue").iterdir())


def test_run_priority_from_the_environment(monkeypatch):
    monkeypatch.delenv(spice.PRIORITY_VARIABLE, raising=False)
    assert spice.run_priority() == 1
    assert spice.with_priority(2, spice.run_priority) == 2
    assert spice.run_priority() == 1
    monkeypatch.setenv(spice.PRIORITY_VARIABLE, "0")
    assert spice.with_priority(2, spice.run_priority) == 2
    assert spice.run_priority() == 0
    monkeypatch.setenv(spice.PRIORITY_VARIABLE, "high")
    with pytest.raises(spice.SimulationError):
        spice.run_priority()
