import math

import pytest

from lemclk import crossings, spice


@pytest.mark.parametrize("name, model, vdd, temp, scale, base", [
    ("ss_m40c", "7nm_SS.pm", 0.665, -40, 1.2, "ss_125c"),
    ("ff_125c_lv", "7nm_FF.pm", 0.665, 125, 0.8, "ff_m40c"),
    ("ss_rc_low", "7nm_SS.pm", 0.665, 125, 0.8, "ss_125c"),
    ("ff_rc_high", "7nm_FF.pm", 0.735, -40, 1.2, "ff_m40c"),
])
def test_crossing_corners(name, model, vdd, temp, scale, base):
    corner = crossings.crossing(name)
    locked = spice.corners()[base]
    assert corner.name == name
    assert corner.vdd == vdd and corner.temp == temp
    assert corner.params["rscale"] == scale and corner.params["cscale"] == scale
    assert corner.params["cwire"] == locked.params["cwire"]
    assert corner.params["vt_sigma"] == locked.params["vt_sigma"]
    header = corner.header()
    assert f"/{model}" in header
    assert f".temp {float(temp)}" in header
    assert f".param vdd={vdd}" in header
    assert f".param rscale={scale}" in header and f".param cscale={scale}" in header


def test_crossings_leave_the_locked_corners_alone():
    before = spice.corners()
    crossings.crossing("ss_m40c", before)
    assert before["ss_125c"].temp == 125 and before["ss_125c"].params["rscale"] == 1.2


@pytest.mark.parametrize("name", ["tt_25c", "ss_125c", "ss_m40", "", "SS_M40C"])
def test_a_name_that_is_not_a_crossing_fails(name):
    with pytest.raises(ValueError):
        crossings.crossing(name)


def test_setup_writes_the_crossing_header(tmp_path):
    setup = spice.Setup.for_corner(crossings.crossing("ff_125c_lv"), tmp_path, cells=["refbuf"], levels=[])
    assert ".temp 125.0" in setup.header.read_text()
    assert ".subckt refbuf" in setup.netlist.read_text().lower()
    assert "ring.sp" not in setup.preamble()


def test_max_row_picks_the_upper_side():
    low, high = crossings.ROWS["range_low"]
    assert low is None and high == 2.4
    assert crossings.judge(2.0, low, high) == "pass"
    assert crossings.judge(2.8, low, high) == "miss"


def test_min_row_picks_the_lower_side():
    low, high = crossings.ROWS["range_high"]
    assert low == 4.2 and high is None
    assert crossings.judge(4.8, low, high) == "pass"
    assert crossings.judge(3.9, low, high) == "miss"


def test_two_sided_row_misses_on_both_sides():
    low, high = crossings.ROWS["duty_cycle"]
    assert crossings.judge(50.4, low, high) == "pass"
    assert crossings.judge(46.0, low, high) == "miss"
    assert crossings.judge(54.0, low, high) == "miss"


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "4.5", True])
def test_a_missing_figure_is_a_miss(value):
    assert crossings.judge(value, 4.2, None) == "miss"
    assert crossings.judge(value, None, 2.4) == "miss"


def test_a_judgement_needs_a_bound():
    with pytest.raises(ValueError):
        crossings.judge(1.0)


def test_figure_status():
    sheet = crossings.Sheet("ss_m40c")
    sheet.row("ring", "fmin", 2.0, "range_low")
    sheet.row("ring", "fmin missing", None, "range_low")
    sheet.add("refbuf", "skew", 3.0)
    sheet.add("refbuf", "skew missing", None)
    assert [figure.status for figure in sheet.figures] == ["pass", "miss", "no bound", "not run"]
    assert sheet.figures[0].bound() == "at most 2.4"


def test_select_band_law_near_the_locked_bands():
    # band 0 ends of the locked corners against their select bench bands
    for fmax, bands in ((6.60e9, (3, 11)), (4.72e9, (1, 6)), (8.89e9, (5, 15))):
        for freq, band in zip((4.2e9, 2.4e9), bands):
            assert abs(crossings.select_band(fmax, freq) - band) <= 1
    assert crossings.select_band(20e9, 2.4e9) == 15
    assert crossings.select_band(3e9, 4.2e9) == 0
