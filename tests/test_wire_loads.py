import math

import pytest

from lemclk import bench, wire_loads
from lemclk.wire_loads import BenchLog, LogError, NOT_PRINTED, Run, parse_log, table_rows

BLOCKS = """# blocks bench at tt_25c
# run ring tuning, 16 bands x 2 VCTRL: 381 transistors, 27964 time steps, 194.3 CPU s
# schematic, ring tuning sweep of every band, VCTRL 0.1 and 0.5 V
fmin_ghz = 1.23146
# model, N = 10, band 7, ICP code 1, injection off, from the measured Kv, pump and filter
bandwidth_mhz = 3.49658
# model, N = 10, band 7, ICP code 1, injection off
phase_margin_deg = 60.9738
# model, N = 10, band 7, ICP code 1, injection on, from the measured Kv, pump and filter
bandwidth_mhz = 3.13647
# model, N = 10, band 7, ICP code 1, injection on
phase_margin_deg = 88.8368
# model, N = 16, band 2, ICP code 1, injection off, from the measured Kv, pump and filter
bandwidth_mhz = 3.30166
# CPU of the whole blocks bench
blocks_cpu_s = 427.95
"""

EDGES = """# edges bench at tt_25c
# schematic, divider and select_logic on ring_stage clocks, ring_inject load
sel_open_margin_ps = 37.5876
# CPU of the whole edges bench
edges_cpu_s = 61.5
"""

LOOP = """# loop bench at tt_25c
# transistor runs B and A: cycle error_ps vctrl_mv offset_ps q supply_ua vddr_mv vbp_mv vbn_mv
#    0  -12.870  302.9516   11.352 1  2299.47  453.4208  348.9372  305.5850
# model, N = 16, injection off, from the measured Kv, pump and filter
bandwidth_mhz = 3.35352
# transistor run B at code 23, CLK_OUT edges, last 20 reference cycles
spur_dbc = -32.1624
# settling run and transistor runs B and A together
locked = 1
# CPU of the whole loop bench
loop_cpu_s = 3240.16
"""


def run_of(label, blocks_text, loop_text=LOOP, cwire=0.15e-15, edges_text=EDGES):
    run = Run(label, cwire, "test")
    run.logs["blocks"] = parse_log(blocks_text, "blocks")
    run.logs["edges"] = parse_log(edges_text, "edges")
    run.logs["loop"] = parse_log(loop_text, "loop")
    return run


def rows_by_label(rows):
    return {row[1]: row for row in rows}


def test_known_figures_and_modes_kept_apart():
    log = parse_log(BLOCKS, "blocks")
    assert log.complete and not log.failed
    assert log.figures["blocks.fmin_ghz"] == pytest.approx(1.23146)
    assert log.figures["blocks.bandwidth_mhz [N = 10, injection off]"] == pytest.approx(3.49658)
    assert log.figures["blocks.bandwidth_mhz [N = 10, injection on]"] == pytest.approx(3.13647)
    assert log.figures["blocks.bandwidth_mhz [N = 16, injection off]"] == pytest.approx(3.30166)
    assert log.figures["blocks.phase_margin_deg [N = 10, injection on]"] == pytest.approx(88.8368)
    assert log.cpu_s == pytest.approx(427.95)
    assert len(log.figures) == 7


def test_same_name_in_both_benches_stays_apart():
    run = run_of("nominal", BLOCKS)
    figures = run.figures()
    assert figures["loop.bandwidth_mhz [N = 16, injection off]"] == pytest.approx(3.35352)
    assert figures["blocks.bandwidth_mhz [N = 16, injection off]"] == pytest.approx(3.30166)


def test_change_is_doubled_minus_nominal_in_both_orders():
    lower = run_of("nominal", BLOCKS)
    higher = run_of("doubled", BLOCKS, edges_text=EDGES.replace("sel_open_margin_ps = 37.5876",
                                                                "sel_open_margin_ps = 30.5876"))
    forward = rows_by_label(table_rows(lower, higher))
    backward = rows_by_label(table_rows(higher, lower))
    label = "SEL opens after the previous opposite edge (ps)"
    assert forward[label][2:] == ("37.59", "30.59", "-7")
    assert backward[label][2:] == ("30.59", "37.59", "+7")


def test_missing_figure_is_shown_missing():
    nominal = run_of("nominal", BLOCKS)
    doubled = run_of("doubled", BLOCKS, LOOP.replace("# transistor run B at code 23, CLK_OUT edges, "
                                                     "last 20 reference cycles\nspur_dbc = -32.1624\n", ""))
    rows = rows_by_label(table_rows(nominal, doubled))
    assert rows["Reference spur at 4.0 GHz, run B (dBc)"][2:] == ("-32.16", "missing", "missing")
    backward = rows_by_label(table_rows(doubled, nominal))
    assert backward["Reference spur at 4.0 GHz, run B (dBc)"][2:] == ("missing", "-32.16", "missing")


def test_figure_neither_run_prints():
    rows = rows_by_label(table_rows(run_of("nominal", BLOCKS), run_of("doubled", BLOCKS)))
    assert rows["Jitter, 10 kHz to 125 MHz (ps)"][2:] == (NOT_PRINTED, NOT_PRINTED, "")
    assert "0" not in rows["Jitter, 10 kHz to 125 MHz (ps)"][2:]


def test_failed_run_marks_its_missing_figures():
    nominal = run_of("nominal", BLOCKS)
    cut = parse_log(LOOP.split("# settling run and")[0], "loop", require_complete=False)
    cut.exit_code = 1
    doubled = run_of("doubled", BLOCKS)
    doubled.logs["loop"] = cut
    rows = rows_by_label(table_rows(nominal, doubled))
    assert rows["Lock on transistors"][2:] == ("1", "missing (run failed)", "missing")
    assert "FAILED" in wire_loads.report(nominal, doubled)


def test_other_figures_are_kept():
    text = BLOCKS.replace("blocks_cpu_s", "# schematic, new block\nnew_margin_ps = 2.5\nblocks_cpu_s")
    rows = rows_by_label(table_rows(run_of("nominal", text), run_of("doubled", BLOCKS)))
    assert rows["blocks.new_margin_ps"][2:] == ("2.5", "missing", "missing")


@pytest.mark.parametrize("bad", [
    BLOCKS.replace("fmin_ghz = 1.23146", "fmin_ghz = 1.23.146"),
    BLOCKS.replace("fmin_ghz = 1.23146", "fmin_ghz 1.23146"),
    BLOCKS.replace("fmin_ghz = 1.23146", "Traceback (most recent call last):"),
    BLOCKS.replace("# model, N = 16, band 2", "# model, N = 10, band 2"),
    BLOCKS.replace("# blocks bench at tt_25c", "# blocks bench at ss_125c"),
    BLOCKS.replace("# CPU of the whole blocks bench\nblocks_cpu_s = 427.95\n", ""),
    BLOCKS[:BLOCKS.index("# CPU of")],
    "",
])
def test_garbled_or_truncated_log_fails(bad):
    with pytest.raises(LogError):
        parse_log(bad, "blocks")


def test_truncated_log_of_a_run_is_kept_as_incomplete():
    log = parse_log(BLOCKS[:BLOCKS.index("# CPU of")], "blocks", require_complete=False)
    assert not log.complete and log.failed
    assert math.isnan(log.cpu_s)
    assert log.figures["blocks.bandwidth_mhz [N = 16, injection off]"] == pytest.approx(3.30166)


def test_missing_baseline_fails(tmp_path):
    with pytest.raises(LogError):
        wire_loads.baseline_run(tmp_path, 0.15e-15)


def test_baseline_names_its_source(tmp_path):
    for name, text in (("blocks", BLOCKS), ("edges", EDGES), ("loop", LOOP)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(text)
    (tmp_path / "source.txt").write_text("an earlier run\n")
    run = wire_loads.baseline_run(tmp_path, 0.15e-15)
    assert "an earlier run" in run.source and str(tmp_path) in run.source
    assert isinstance(run.logs["loop"], BenchLog)


@pytest.mark.parametrize("argv", [
    ["blocks", "--param", "cwire=0.3e-15"],
    ["blocks", "--corner", "tt_25c", "--param", "cwyre=0.3e-15"],
    ["blocks", "--corner", "tt_25c", "--param", "cwire=wide"],
    ["blocks", "--corner", "tt_25c", "--param", "cwire"],
])
def test_bench_rejects_a_bad_param(argv):
    with pytest.raises(SystemExit):
        bench.main(argv)
