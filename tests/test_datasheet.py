import shutil

import pytest

from lemclk import datasheet
from lemclk.spice import ROOT

CASES = ROOT / "tests" / "cases" / "datasheet"
PENDING = CASES / "pending"


def render(case, folder=None):
    return datasheet.render(folder or CASES / case, "the case run", pending_path=PENDING)


def row_line(text, name):
    lines = [line for line in text.splitlines() if f"| `{name}` |" in line]
    assert len(lines) >= 1, name
    return lines[0]


def section(text, title):
    return text.split(f"## {title}", 1)[1].split("\n## ", 1)[0]


def test_every_configured_row_has_a_source():
    _, rows = datasheet.load_config()
    for row in rows:
        assert datasheet.source_of(row).kind


def test_known_row_with_its_figures_at_each_corner_and_source():
    text = render("met_and_missed")
    assert text.startswith("<!-- generated from a signoff run by python3 -m lemclk.datasheet ")
    line = row_line(text, "range_low")
    assert "| at most 2.4 | 1.23 | 0.85 | 1.92 | GHz |" in line
    assert "schematic, blocks bench" in line
    assert line.endswith("| met |")


def test_several_values_at_a_corner_span_the_cell_in_either_order():
    line = row_line(render("met_and_missed"), "bandwidth")
    assert "| 1 to 6 | 3.14 to 3.5 | 2.56 to 3.86 | 3.28 to 4.56 | MHz |" in line
    assert "model, blocks bench" in line


def test_jitter_is_a_model_estimate_and_stretch_rows_are_marked():
    text = render("met_and_missed")
    assert "| 0.334 | 0.442 | 0.265 | ps | model estimate from simulated sensitivities and device noise" \
        in row_line(text, "jitter")
    stretch = row_line(text, "jitter_stretch")
    assert "(stretch)" in stretch and stretch.endswith("| met |")


def test_missed_row_is_listed_with_its_pending_reason():
    text = render("met_and_missed")
    assert row_line(text, "spur").endswith("| not met at ff_m40c |")
    unmet = section(text, "Rows not met and open items")
    spur = row_line(unmet, "spur")
    assert "-31.1 dBc at ff_m40c" in spur
    assert "case reason: the injected period runs long" in spur
    assert "not on the pending list" in row_line(unmet, "logic_setup_slack")
    assert "| `case_part` | case reason: a part of the project still to build |" in unmet
    assert "`lemclk:spec:spur` |" not in unmet


def test_rows_outside_the_run_are_named_not_invented():
    text = render("met_and_missed")
    assert row_line(text, "duty_cycle").endswith("| not in this run |")
    assert "`duty_cycle`" in section(text, "Rows not met and open items").split("did not hold these rows")[1]


def test_power_quotes_the_logic_beside_the_analog():
    power = section(render("met_and_missed"), "Power")
    assert "1.61 mW at tt_25c" in power
    assert "The logic draws 0.31 mW" in power


def test_a_run_without_the_flow_bench_says_so(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "met_and_missed", folder)
    shutil.rmtree(folder / "spec" / "flow")
    power = section(render("", folder), "Power")
    assert "not given, because the run has no flow bench" in power
    assert "The logic draws" not in power


def test_missing_values_file_fails():
    with pytest.raises(datasheet.DatasheetError, match="no values file"):
        render("missing")


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        render("garbled")


def test_short_line_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "garbled", folder)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\r\nrange_low,tt_25c,1.23\r\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled line"):
        render("", folder)


def test_unknown_row_in_the_run_fails():
    with pytest.raises(datasheet.DatasheetError, match="range_middle"):
        render("unknown_row")


def test_row_without_a_source_fails():
    row = datasheet.Row(name="range_middle", figure="blocks.fmid_ghz", about="made up")
    with pytest.raises(datasheet.DatasheetError, match="no source"):
        datasheet.source_of(row)


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    output = tmp_path / "datasheet.md"
    assert datasheet.main([str(tmp_path / "none"), "no run", "--output", str(output)]) == 1
    assert not output.exists()
    assert "no values file" in capsys.readouterr().err


def test_garbled_table_line_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "met_and_missed", folder)
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text() + "| Lowest output frequency | at most 2.4 | 1.92 |\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled line"):
        render("", folder)


MERGED_LOG = """# mismatch bench at tt_25c, vt_sigma 0.015 V
# every group of parallel fingers is drawn as one device
# schematic, ring and out_buf at 4 GHz, delvtrand on every device, 30 seeds, worst seed 3, untrimmed
strobe_error_ps = 5.80812
strobe_error_sigma_ps = 2.05609
duty_min_pct = 48.2367
duty_max_pct = 52.6984
s1p_s1r_offset_after_ps = 1.35126
"""


def test_the_merged_run_gives_its_figures_and_its_section(tmp_path):
    log = tmp_path / "merged.log"
    log.write_text(MERGED_LOG)
    figures = datasheet.read_merged(log)
    assert figures["strobe_error_ps"] == pytest.approx(5.80812)
    text = "\n".join(datasheet.merged_lines(figures, "a design run"))
    assert "5.808 ps on the worst seed" in text and "48.24 to 52.7 %" in text


def test_a_merged_log_that_is_missing_unmerged_or_short_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no mismatch log"):
        datasheet.read_merged(tmp_path / "absent.log")
    log = tmp_path / "plain.log"
    log.write_text(MERGED_LOG.replace("# every group of parallel fingers is drawn as one device\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="not a mismatch run"):
        datasheet.read_merged(log)
    log.write_text(MERGED_LOG.replace("strobe_error_ps = 5.80812\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="strobe_error_ps"):
        datasheet.read_merged(log)
    log.write_text(MERGED_LOG.replace("= 2.05609", "= 2.0x5"))
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_merged(log)


def test_spur_sources_at_each_corner_with_a_figure_not_given_said_so():
    spur = section(render("met_and_missed"), "Reference spur by source")
    line = next(line for line in spur.splitlines() if line.startswith("| Reference spur"))
    assert line == "| Reference spur at 4.0 GHz | dBc | -39 | -38.4 | not given | -31.1 |"
    line = next(line for line in spur.splitlines() if line.startswith("| S1P to S1R offset"))
    assert "| 0.85 | -1.75 | 0.3 |" in line
    line = next(line for line in spur.splitlines() if line.startswith("| VDDR ripple as"))
    assert line.endswith("| 0.33 | 0.41 | not given |")
    assert "the case run" in spur


def test_a_missing_cut_short_or_garbled_loop_log_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "met_and_missed", folder)
    log = folder / "spec" / "loop" / "ss_125c" / "command.log"
    text = log.read_text()
    log.write_text(text.replace("run_b_offset_ps = -1.75", "run_b_offset_ps = -1.7x5"))
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        render("", folder)
    log.write_text(text.replace("loop_cpu_s = 3210.0\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="cut short"):
        render("", folder)
    log.unlink()
    with pytest.raises(datasheet.DatasheetError, match="no loop bench log"):
        render("", folder)
