from pathlib import Path

import pytest

from lemclk import flow

CASES = Path(__file__).parent / "cases" / "flow"


def slacks(name):
    return flow.read_slacks((CASES / name).read_text())


def test_known_slacks():
    found = slacks("sta_known.log")
    assert found[("setup", "slow")] == pytest.approx(1.2880)
    assert found[("hold", "fast")] == pytest.approx(0.0242)
    assert flow.worst_slack(found, "setup") == pytest.approx(1.2880)
    assert flow.worst_slack(found, "hold") == pytest.approx(0.0242)


@pytest.mark.parametrize("name", ["sta_fast_worse.log", "sta_slow_worse.log"])
def test_worst_of_two_corners(name):
    found = slacks(name)
    assert flow.worst_slack(found, "setup") == pytest.approx(1.25)
    assert flow.worst_slack(found, "hold") == pytest.approx(0.03)


def test_negative_slack_keeps_its_sign():
    found = slacks("sta_negative.log")
    assert flow.worst_slack(found, "setup") == pytest.approx(-0.4213)
    assert flow.worst_slack(found, "hold") == pytest.approx(-0.0050)


@pytest.mark.parametrize("name", ["sta_garbled.log", "sta_missing_corner.log"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        slacks(name)


def test_slack_line_given_twice_fails():
    text = (CASES / "sta_known.log").read_text() + "lemclk_slack setup slow 0.5000 ns\n"
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text)


def test_route_violations():
    assert flow.route_violations(CASES / "route_metrics.json") == 3


@pytest.mark.parametrize("name", ["route_metrics_missing.json", "route_metrics_text.json", "no_such_report.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / name)


def test_layout_figures():
    cells, area, utilisation = flow.layout_figures(CASES / "finish_metrics.json")
    assert cells == 4726
    assert area == pytest.approx(1201.86)
    assert utilisation == pytest.approx(43.5438)


def test_power_per_corner():
    power = flow.read_power((CASES / "finish_power.rpt").read_text())
    assert power["slow"] == pytest.approx(8.46e-4)
    assert power["fast"] == pytest.approx(1.36e-3)


@pytest.mark.parametrize("name", ["finish_power_garbled.rpt", "finish_power_one_corner.rpt"])
def test_bad_power_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_power((CASES / name).read_text())


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_power(flow._text(CASES / "no_such_report.rpt"))


def fake_run(tmp_path, monkeypatch, sta="sta_known.log", power="finish_power.rpt"):
    logs = tmp_path / "logs" / "asap7" / "lemclk_ctrl" / "base"
    reports = tmp_path / "reports" / "asap7" / "lemclk_ctrl" / "base"
    results = flow.results_folder(tmp_path)
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    (logs / "5_2_route.json").write_text((CASES / "route_metrics.json").read_text())
    (logs / "6_report.json").write_text((CASES / "finish_metrics.json").read_text())
    (reports / "6_finish.rpt").write_text((CASES / power).read_text())
    (results / "6_final.gds").write_bytes(b"\0")
    monkeypatch.setattr(flow, "work_folder", lambda: tmp_path)
    monkeypatch.setattr(flow, "run_flow", lambda work: (CASES / sta).read_text())


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, sta="sta_negative.log")
    assert flow.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["setup_slack_ns"]) == pytest.approx(-0.4213)
    assert float(figures["hold_slack_ns"]) == pytest.approx(-0.005)
    assert int(figures["route_violations"]) == 3
    assert float(figures["power_mw"]) == pytest.approx(1.36)
    assert float(figures["power_slow_mw"]) == pytest.approx(0.846)


def test_bench_fails_on_a_missing_report(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch)
    (tmp_path / "reports" / "asap7" / "lemclk_ctrl" / "base" / "6_finish.rpt").unlink()
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert "6_finish.rpt" in captured.err
    assert "setup_slack_ns" not in captured.out
