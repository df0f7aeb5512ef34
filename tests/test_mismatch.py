import numpy as np
import pytest

from lemclk import measure, mismatch, sampbuf, spice
from lemclk.logic import TRIM_STEP
from lemclk.spice import SimulationError

PS = 1e-12

LIBRARY_TEXT = """* small hierarchy
.subckt inv A Y VDD VSS
Nn Y A VSS VSS nmos_rvt l=20n nfin=2  $ pull-down
Np Y A VDD VDD pmos_rvt
+ l=20n nfin=3
Cw Y VSS {cwire}
.ends inv
.subckt pair A Y VDD VSS
X1 A M VDD VSS inv
X2 M Y VDD VSS inv
Nk M M VSS VSS nmos_rvt l=20n nfin=1
.ends pair
.subckt top A Y VDD VSS
Xa A B VDD VSS pair
Xb B C VDD VSS pair
Xc C Y VDD VSS inv
.ends top
"""


def tree(seed, cell="top", text=LIBRARY_TEXT):
    library = sampbuf.subckt_library(text)
    return sampbuf.mismatched_tree(library, cell, "top_mc", np.random.default_rng(seed), 0.015)


def devices(text):
    return [line for line in text.splitlines() if line[:1].lower() == "n"]


# per-instance copies

def test_every_device_of_every_instance_gets_its_own_draw():
    text = tree(1)
    lines = devices(text)
    assert len(lines) == 2 * (2 * 2 + 1) + 2
    assert all("delvtrand=" in line for line in lines)
    draws = [float(line.split("delvtrand=")[1]) for line in lines]
    assert len(set(draws)) == len(draws)
    assert all(abs(draw) < 0.1 for draw in draws)
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert len(names) == len(set(names)) == 1 + 2 + 2 * 2 + 1
    instanced = {line.split()[-1] for line in text.splitlines() if line[:1] in "Xx"}
    assert instanced <= set(names)


def test_same_seed_same_draws_and_other_seed_other_draws():
    assert tree(7) == tree(7)
    assert tree(7) != tree(8)
    strip = [line.split(" delvtrand=")[0] for line in tree(7).splitlines()]
    assert strip == [line.split(" delvtrand=")[0] for line in tree(8).splitlines()]


def test_a_zeroed_copy_keeps_the_sequence_of_the_others():
    library = sampbuf.subckt_library(LIBRARY_TEXT)

    def both(scale_first):
        rng = np.random.default_rng(3)
        first = sampbuf.mismatched_tree(library, "inv", "first", rng, 0.015, scale_first)
        second = sampbuf.mismatched_tree(library, "pair", "second", rng, 0.015)
        return first, second

    first_zero, second_after_zero = both(0.0)
    first_drawn, second_after_drawn = both(1.0)
    assert second_after_zero == second_after_drawn
    assert all(float(line.split("delvtrand=")[1]) == 0.0 for line in devices(first_zero))
    assert all(float(line.split("delvtrand=")[1]) != 0.0 for line in devices(first_drawn))


def test_unknown_zeroed_copies_fail(tmp_path):
    (tmp_path / "cells.spice").write_text(LIBRARY_TEXT)
    corner = spice.Corner("tt_25c", "tt", 0.7, 25, {"vt_sigma": 0.015})
    setup = spice.Setup(corner, tmp_path / "header.spice", tmp_path / "cells.spice", [])
    with pytest.raises(SimulationError, match="zeroed"):
        sampbuf.mismatch_tree_setup(setup, tmp_path, {"top_mc": "top"}, 1, zeroed=("other_mc",))


FINGERS = """.subckt stage A Y VDD VSS
Np1a Y A VDD VDD pmos_slvt l=20n nfin=25
Np1b Y A VDD VDD pmos_slvt l=20n nfin=25
Np1c Y A VDD VDD pmos_slvt l=20n nfin=25
Nn1 Y A VSS VSS nmos_slvt l=20n nfin=12
Nn2 Y A VSS VSS nmos_slvt l=40n nfin=12
Nn3 Y B VSS VSS nmos_slvt l=20n nfin=12
.ends stage
"""


def test_fingers_merge_into_one_device_of_their_summed_fins():
    merged = sampbuf.merged_fingers(sampbuf.subckt_library(FINGERS))["stage"][1]
    assert merged == ["Np1a Y A VDD VDD pmos_slvt l=20n nfin=75",
                      "Nn1 Y A VSS VSS nmos_slvt l=20n nfin=12",
                      "Nn2 Y A VSS VSS nmos_slvt l=40n nfin=12",
                      "Nn3 Y B VSS VSS nmos_slvt l=20n nfin=12"]


def test_a_device_without_nfin_can_not_be_merged():
    with pytest.raises(SimulationError, match="nfin"):
        sampbuf.merged_fingers(sampbuf.subckt_library(FINGERS.replace(" nfin=12\nNn2", "\nNn2")))


def test_the_share_summary_picks_the_worst_seed_and_refuses_no_seeds():
    rows = [{"seed": None, "ring": {"strobe_ps": 0.1, "duty_pct": 50.0}},
            {"seed": 1, "ring": {"strobe_ps": -3.0, "duty_pct": 49.0}},
            {"seed": 2, "ring": {"strobe_ps": 2.0, "duty_pct": 52.5}}]
    for order in (rows, rows[:1] + rows[:0:-1]):
        figures = mismatch.strobe_summary(order)
        assert figures["strobe_error_ps"] == pytest.approx(3.0)
        assert figures["strobe_worst_seed"] == 1
        assert figures["duty_error_pct"] == pytest.approx(2.5)
        assert figures["seeds"] == 2
    with pytest.raises(measure.MeasureError):
        mismatch.strobe_summary(rows[:1])


def test_a_missing_cell_fails():
    with pytest.raises(SimulationError, match="no subcircuit inv"):
        tree(1, text=LIBRARY_TEXT.replace(".subckt inv A Y VDD VSS", "* gone").replace(".ends inv", ""))
    with pytest.raises(SimulationError, match="no subcircuit nothing"):
        tree(1, cell="nothing")


def test_the_ring_copy_draws_on_every_device_of_every_instance():
    text = "".join((spice.CIRCUITS / f"{cell}.sp").read_text() + "\n" for cell in spice.LEAF_CELLS + ["ring"])
    library = sampbuf.subckt_library(text)
    copy = sampbuf.mismatched_tree(library, "ring", "ring_mc", np.random.default_rng(3), 0.015)
    expected = {cell: sum(1 for line in library[cell][1] if line[:1].lower() == "n")
                for cell in ("ring_stage", "ring_load", "ring_inject", "cap_bank", "header", "out_buf", "ref_shaper")}
    assert expected["ring_stage"] > expected["ring_load"] and expected["cap_bank"] == 4
    counts = {"ring_stage": 3, "ring_load": 6, "ring_inject": 2, "cap_bank": 16, "header": 1, "out_buf": 1,
              "ref_shaper": 1}
    lines = devices(copy)
    assert len(lines) == sum(expected[cell] * counts[cell] for cell in counts)
    assert all("delvtrand=" in line for line in lines)
    stages = [line.split()[1] for line in copy.splitlines()
              if line.startswith(".subckt") and line.split()[2:] == ["IN_P", "IN_N", "OUT_P", "OUT_N", "VDDR", "VSS"]]
    assert len(stages) == 9 and len(set(stages)) == 9


def test_the_copies_take_vt_sigma_from_the_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LIBRARY_TEXT)
    corner = spice.Corner("tt_25c", "tt", 0.7, 25, {"vt_sigma": 0.03})
    setup = spice.Setup(corner, tmp_path / "header.spice", netlist, [])
    drawn = sampbuf.mismatch_tree_setup(setup, tmp_path, {"top_mc": "top"}, 5)
    added = drawn.netlist.read_text()[len(LIBRARY_TEXT):]
    draws = [float(line.split("delvtrand=")[1]) for line in devices(added)]
    assert len(draws) == 12
    assert 0.01 < np.std(draws) < 0.06
    setup.corner.params.pop("vt_sigma")
    with pytest.raises(SimulationError, match="vt_sigma"):
        sampbuf.mismatch_tree_setup(setup, tmp_path, {"top_mc": "top"}, 5)


def test_the_mismatched_deck_uses_every_copy():
    deck = mismatch.ring_deck(2, 0.3, 2e-9, 0.44, True)
    assert "xring" in deck and any(line.endswith(" ring_mc") for line in deck.splitlines())
    for buffer in mismatch.BUFFERS:
        assert any(line.startswith(buffer + " ") and line.endswith(f"out_buf_mc_{buffer}")
                   for line in deck.splitlines())
    assert ".ic v(xring.vddr)=0.4400" in deck
    assert mismatch.WAVES in deck


# worst over seeds

def row(seed, strobe, duty, before, residual, covered=True, spare=2.0, ends=(-6.0, 0.0, 6.0)):
    return {"seed": seed, "ring": {"strobe_ps": strobe, "duty_pct": duty, "s1p_s1r_ps": 0.0, "ring_s1p_s1r_ps": 0.0},
            "sampler": {"before_ps": before, "residual_ps": residual, "covered": covered, "spare_ps": spare,
                        "nulls": dict(zip((0, 16, 31), ends))}}


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_seed_is_picked_in_either_order(order):
    rows = [row(1, 1.0, 52.0, 2.0, 0.1, spare=1.5, ends=(-6.5, 0.1, 5.0)),
            row(2, -3.0, 47.5, -4.0, -0.3, covered=False, spare=-0.4, ends=(-5.5, -0.2, 6.2))][::order]
    figures = mismatch.summary(rows + [row(None, 9.0, 40.0, 9.0, 9.0)])
    assert figures["strobe_error_ps"] == pytest.approx(3.0)
    assert figures["strobe_worst_seed"] == 2
    assert figures["duty_min_pct"] == pytest.approx(47.5)
    assert figures["duty_max_pct"] == pytest.approx(52.0)
    assert figures["duty_error_pct"] == pytest.approx(2.5)
    assert figures["s1p_s1r_offset_before_ps"] == pytest.approx(4.0)
    assert figures["s1p_s1r_offset_after_ps"] == pytest.approx(0.3 + TRIM_STEP / PS)
    assert figures["after_worst_seed"] == 2
    assert figures["ofs_covered_seeds"] == 1
    assert figures["seeds"] == 2
    assert figures["ofs_spare_ps"] == pytest.approx(-0.4)
    assert figures["spare_worst_seed"] == 2
    # reach from code 16: seed 2 reaches down only 5.3 ps, seed 1 up only 4.9 ps
    assert figures["ofs_reach_low_ps"] == pytest.approx(-5.3)
    assert figures["ofs_reach_high_ps"] == pytest.approx(4.9)


def test_a_summary_without_seeds_fails():
    with pytest.raises(measure.MeasureError):
        mismatch.summary([row(None, 0.0, 50.0, 0.0, 0.0)])


# OFS selection

def null_table(code):
    """Synthetic sampler: null in ps against OFS code, a little uneven."""
    return -12.6 + 0.8 * code + (0.05 if code % 2 else 0.0)


def test_the_code_nearest_the_offset_is_chosen_with_its_residual():
    nulls = {code: null_table(code) for code in range(32)}
    # offset 1.3 ps lies between code 17 (1.05) and code 18 (1.80)
    assert mismatch.ofs_choice(nulls, 1.3) == (17, pytest.approx(0.25))
    # offset -1.5 ps lies between code 13 (-2.15) and code 14 (-1.40)
    assert mismatch.ofs_choice(nulls, -1.5) == (14, pytest.approx(-0.10))
    with pytest.raises(measure.MeasureError):
        mismatch.ofs_choice({}, 0.0)


def test_the_split_code_follows_the_decisions_and_refuses_a_reversal():
    decisions = {code: null_table(code) < 1.3 for code in range(32)}
    assert mismatch.code_split(decisions) == 17
    assert mismatch.code_split({code: False for code in range(32)}) == -1
    assert mismatch.code_split({code: True for code in range(32)}) == 31
    decisions[4] = False
    with pytest.raises(measure.MeasureError):
        mismatch.code_split(decisions)
    with pytest.raises(measure.MeasureError):
        mismatch.code_split({code: True for code in range(16)})


def test_a_null_needs_both_decisions_in_lag_order():
    rows = [(1e-12, 1.0, True), (0.0, 0.0, False), (0.5e-12, 0.5, True)]
    null, width = mismatch.null_from(rows)
    assert null == pytest.approx(0.25)
    assert width == pytest.approx(0.5e-12)
    assert mismatch.null_from(rows[:1]) == (None, None)
    with pytest.raises(measure.MeasureError):
        mismatch.null_from([(0.0, 0.0, True), (1e-12, 1.0, False)])


def fake_sampler(nulls, calls):
    """sampler_round for a sampler with the given nulls (ps): Q is high when CK lags by more."""

    def run(setup, folder, windows, vddr):
        calls.append(len(windows))
        seen = [(w.code, w.lag, w.lag / PS, w.lag / PS > nulls[w.code]) for w in windows]
        return seen, [], spice.Result({}, "", 1.0, 10, 85, folder)
    return run


@pytest.mark.parametrize("offset", [1.3, -1.52, -6.0, 6.2, -11.9, 11.8])
def test_the_search_finds_the_nulls_and_the_residual_of_a_known_sampler(monkeypatch, tmp_path, offset):
    nulls = {code: null_table(code) for code in range(32)}
    calls = []
    monkeypatch.setattr(mismatch, "sampler_round", fake_sampler(nulls, calls))
    result = mismatch.sampler_offset(None, tmp_path, offset, 0.45)
    best = min(nulls, key=lambda code: abs(offset - nulls[code]))
    assert result["code"] == best
    assert result["residual_ps"] == pytest.approx(offset - nulls[best], abs=mismatch.GRID / PS / 2 + 1e-9)
    assert result["before_ps"] == pytest.approx(offset - nulls[16], abs=mismatch.GRID / PS / 2 + 1e-9)
    assert result["covered"] == (nulls[0] < offset < nulls[31])
    assert result["spare_ps"] == pytest.approx(min(offset - nulls[0], nulls[31] - offset),
                                               abs=mismatch.GRID / PS / 2 + 1e-9)
    assert calls[0] == 32 and len(calls) <= 1 + mismatch.SAMPLER_ROUNDS


def test_a_search_that_never_brackets_fails(monkeypatch, tmp_path):
    nulls = {code: null_table(code) for code in range(32)}
    nulls[16] = 40.0
    monkeypatch.setattr(mismatch, "sampler_round", fake_sampler(nulls, []))
    with pytest.raises(SimulationError):
        mismatch.sampler_offset(None, tmp_path, 0.5, 0.45)


# ring waves

def pulses(time_axis, first, period, high, ramp=8 * PS):
    wave = np.zeros_like(time_axis)
    for start in np.arange(first, time_axis[-1] + period, period):
        rise = np.clip((time_axis - start) / ramp + 0.5, 0, 1)
        fall = np.clip((time_axis - start - period / 2) / ramp + 0.5, 0, 1)
        wave += high * (rise - fall)
    return wave


def ring_waves(strobe=1.5 * PS, lead=-0.8 * PS, buffered=2.3 * PS, period=250 * PS, vddr=0.45, stop=2e-9):
    time_axis = np.arange(0.0, stop, 0.25 * PS)
    clk = pulses(time_axis, 0.3e-9, period, 0.7)
    dqs = pulses(time_axis, 0.3e-9 + period / 4 + strobe, period, 0.7)
    s1p = pulses(time_axis, 0.2e-9, period, vddr)
    s1r = pulses(time_axis, 0.2e-9 - lead, period, vddr)
    # the buffered pair crosses half VDD, which a VDDR-level threshold would read wrongly
    s1_buf = pulses(time_axis, 0.21e-9, period, 0.7)
    s1r_buf = pulses(time_axis, 0.21e-9 - buffered, period, 0.7)
    return time_axis, np.column_stack([clk, dqs, s1p, s1r, np.full_like(time_axis, vddr), s1_buf, s1r_buf])


@pytest.mark.parametrize("strobe, lead, buffered", [(1.5 * PS, -0.8 * PS, 2.3 * PS), (-2.0 * PS, 1.1 * PS, -3.4 * PS)])
def test_ring_figures_of_known_waves(strobe, lead, buffered):
    figures = mismatch.ring_figures(*ring_waves(strobe, lead, buffered), 0.7)
    assert figures["freq"] == pytest.approx(4e9, rel=1e-6)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["strobe_ps"] == pytest.approx(strobe / PS, abs=0.01)
    assert figures["ring_s1p_s1r_ps"] == pytest.approx(lead / PS, abs=0.01)
    assert figures["s1p_s1r_ps"] == pytest.approx(buffered / PS, abs=0.01)
    assert figures["vddr"] == pytest.approx(0.45)


def test_ring_figures_refuse_missing_columns_and_missing_edges():
    time_axis, columns = ring_waves()
    with pytest.raises(measure.MeasureError, match="CLK, DQS, S1P, S1R, VDDR, S1_BUF and S1R_BUF"):
        mismatch.ring_figures(time_axis, columns[:, :5], 0.7)
    silent = columns.copy()
    silent[:, 6] = 0.0
    with pytest.raises(measure.MeasureError, match="S1R_BUF"):
        mismatch.ring_figures(time_axis, silent, 0.7)
    flat = columns.copy()
    flat[:, 0] = 0.0
    with pytest.raises(measure.MeasureError, match="CLK rises"):
        mismatch.ring_figures(time_axis, flat, 0.7)
    quiet = columns.copy()
    quiet[:, 3] = 0.0
    with pytest.raises(measure.MeasureError, match="S1R"):
        mismatch.ring_figures(time_axis, quiet, 0.7)


def fake_run(text):
    def run(setup, deck, folder, stop_time=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "waves.txt").write_text(text)
        return spice.Result({}, "", 1.0, 10, 381, folder)
    return run


def wrdata(time_axis, columns):
    return "".join(" ".join(f"{t:.6e} {v:.6e}" for v in values) + "\n" for t, values in zip(time_axis, columns))


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("case", ["garbled", "missing column", "no edges", "empty"])
def test_a_bad_ring_run_fails(monkeypatch, tmp_path, case):
    time_axis, columns = ring_waves()
    if case == "garbled":
        text = wrdata(time_axis[:50], columns[:50]) + "1.0e-9 0.35 oops\n"
    elif case == "missing column":
        text = wrdata(time_axis, columns[:, :4])
    elif case == "no edges":
        text = wrdata(time_axis, np.zeros_like(columns))
    else:
        text = ""
    monkeypatch.setattr(spice, "run", fake_run(text))
    corner = spice.Corner("tt_25c", "tt", 0.7, 25, {"vt_sigma": 0.015})
    setup = spice.Setup(corner, tmp_path / "header.spice", tmp_path / "cells.spice", [])
    with pytest.raises(SimulationError):
        mismatch.ring_run(setup, tmp_path / "run", 0.3, 2e-9, 0.44, True)


def test_held_corners_run_no_seeds(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_125c")
    monkeypatch.setattr(spice.Setup, "from_env", classmethod(lambda cls: spice.Setup(
        spice.corners()["ss_125c"], None, None, [])))
    calls = []
    monkeypatch.setattr(mismatch, "mismatch_bench",
                        lambda setup, folder, seeds, draws, merged: calls.append(seeds))
    assert mismatch.main([]) == 0
    assert calls == [()]
    assert "held at the typical corner" in capsys.readouterr().out


def test_seeds_take_as_many_workers_as_the_machine_has_slots(monkeypatch):
    monkeypatch.delenv("LEMCLK_JOBS", raising=False)
    monkeypatch.setenv("LEMCLK_NGSPICE_SLOTS", "6")
    assert mismatch.workers() == 6
    monkeypatch.setenv("LEMCLK_JOBS", "3")
    assert mismatch.workers() == 3
    monkeypatch.setenv("LEMCLK_JOBS", "0")
    assert mismatch.workers() == 1
