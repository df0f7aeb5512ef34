import copy
import json
import math

import pytest

from lemclk import icp, model
from lemclk.spice import ROOT

F_REF = 250e6
STEP = 2 ** 0.5
FILTER = {"R1": 6e3, "C1": 36e-12, "C2": 2.5e-12}


def corner(fastest_hz, kv_per_hz, icp_on_code1, rscale=1.0, cscale=1.0, step=STEP):
    """Bands 10 % apart from fastest_hz down; Kv proportional to frequency; pump in steps of step."""
    bands = [{"band": b, "freq": fastest_hz * 0.9 ** b, "kv": -kv_per_hz * fastest_hz * 0.9 ** b}
             for b in range(16)]
    pump = {str(code): {"icp_on": icp_on_code1 * step ** (code - 1),
                        "icp_off": icp_on_code1 / 50 * step ** (code - 1)} for code in range(4)}
    return {"rscale": rscale, "cscale": cscale, "bypass_ohm": 30.0, "bands": bands, "pump": pump}


def figures(**corners):
    return {"filter": dict(FILTER), "corners": corners}


def typical():
    # about 6 GHz/V near 4 GHz and a pump that puts both modes near 3 MHz at code 1
    return corner(8e9, 1.5, 480e-6)


def test_found_band_binary_search_and_neighbour():
    bands = typical()["bands"]
    # band 6 runs at 4.25 GHz and band 7 at 3.83 GHz
    assert icp.found_band(bands, 4.1e9) == 6
    assert icp.found_band(bands, 4.0e9) == 7
    assert icp.found_band(bands, 4.3e9) == 6
    assert icp.found_band(bands, 9e9) == 0
    assert icp.found_band(bands, 1e9) == 15


def test_found_band_needs_the_visited_bands():
    bands = [row for row in typical()["bands"] if row["band"] != 4]
    with pytest.raises(ValueError, match="band 4"):
        icp.found_band(bands, 4.0e9)
    # a search that never visits band 4 still runs
    assert icp.found_band([row for row in typical()["bands"] if row["band"] != 1], 4.0e9) == 7


def test_typical_loop_sits_in_the_window():
    checked = icp.check_figures(figures(tt=typical()))
    loops = icp.corner_loops(checked, "tt", 16, icp.found_band(checked["corners"]["tt"]["bands"], 4e9))
    result = icp.loop_figures(*loops[1])
    assert 2.5 < result["bandwidth_on_mhz"] < 5.1
    assert 1.15 < result["bandwidth_off_mhz"] < 5.1
    assert icp.slack(result) > 0


def test_doubled_gain_picks_a_lower_code():
    base = icp.check_figures(figures(tt=typical()))
    doubled = icp.check_figures(figures(tt=corner(8e9, 3.0, 480e-6)))
    band = 6
    code_base = icp.choose_code({c: [p] for c, p in icp.corner_loops(base, "tt", 16, band).items()})
    code_doubled = icp.choose_code({c: [p] for c, p in icp.corner_loops(doubled, "tt", 16, band).items()})
    halved = icp.check_figures(figures(tt=corner(8e9, 0.75, 480e-6)))
    code_halved = icp.choose_code({c: [p] for c, p in icp.corner_loops(halved, "tt", 16, band).items()})
    assert code_doubled < code_base < code_halved


def test_weak_pump_picks_a_higher_code():
    strong = icp.check_figures(figures(c=corner(8e9, 1.5, 480e-6 * 1.6)))
    weak = icp.check_figures(figures(c=corner(8e9, 1.5, 480e-6 * 0.6)))
    pick = {}
    for name, data in (("strong", strong), ("weak", weak)):
        pick[name] = icp.choose_code({c: [p] for c, p in icp.corner_loops(data, "c", 16, 6).items()})
    assert pick["weak"] > pick["strong"]


def test_slow_passives_move_the_injection_off_margin():
    # R1 C1 and the C2 pole both move with the passives, so a slow corner loses margin at a high code
    fast = icp.check_figures(figures(c=corner(8e9, 1.5, 480e-6, rscale=0.8, cscale=0.8)))
    slow = icp.check_figures(figures(c=corner(8e9, 1.5, 480e-6, rscale=1.2, cscale=1.2)))
    margin = {name: icp.loop_figures(*icp.corner_loops(data, "c", 16, 6)[3])["margin_off_deg"]
              for name, data in (("fast", fast), ("slow", slow))}
    assert margin["slow"] < 55 < margin["fast"]


def test_choose_code_worst_of_two_loops_in_either_order():
    low = icp.check_figures(figures(tt=corner(8e9, 0.75, 480e-6)))
    high = icp.check_figures(figures(tt=corner(8e9, 3.0, 480e-6)))
    loops_low = icp.corner_loops(low, "tt", 16, 6)
    loops_high = icp.corner_loops(high, "tt", 16, 6)
    both = {c: [loops_low[c], loops_high[c]] for c in range(4)}
    swapped = {c: [loops_high[c], loops_low[c]] for c in range(4)}
    assert icp.choose_code(both) == icp.choose_code(swapped)
    alone_low = icp.choose_code({c: [loops_low[c]] for c in range(4)})
    alone_high = icp.choose_code({c: [loops_high[c]] for c in range(4)})
    assert alone_high <= icp.choose_code(both) <= alone_low


def test_slack_known_values():
    good = {"bandwidth_off_mhz": 3.0, "margin_off_deg": 65.0, "bandwidth_on_mhz": 3.0, "margin_on_deg": 85.0}
    assert icp.slack(good) == pytest.approx(0.1)
    narrow = dict(good, bandwidth_on_mhz=2.0)
    assert icp.slack(narrow) == pytest.approx(math.log(2.0 / 2.5))
    wide = dict(good, bandwidth_off_mhz=6.0)
    assert icp.slack(wide) == pytest.approx(math.log(5.1 / 6.0))
    assert icp.slack(dict(good, margin_on_deg=float("nan"))) == -math.inf


def test_build_table_slow_corner_uses_faster_band_and_higher_code():
    data = figures(tt=typical(),
                   ss=corner(5.5e9, 1.5, 480e-6 * 0.6),
                   ff=corner(11e9, 1.5, 480e-6 * 1.6))
    checked = icp.check_figures(data)
    table = icp.build_table(checked)
    assert len(table) == 3 and all(len(row) == 16 for row in table)
    found = icp.found_bands(checked, 16)
    assert found["ss"] < found["tt"] < found["ff"]
    row = table[2]
    assert row[found["ss"]] > row[found["tt"]] > row[found["ff"]]
    # beyond the found bands the nearest found band's code holds
    assert all(code == row[found["ss"]] for code in row[:found["ss"]])
    assert all(code == row[found["ff"]] for code in row[found["ff"]:])
    for item in icp.corner_report(checked, table):
        assert item["slack"] > 0, item
    for row in table:
        assert all(a >= b for a, b in zip(row, row[1:])), row


def test_table_text_round_trip(tmp_path):
    table = [[(band + mode) % 4 for band in range(16)] for mode in range(3)]
    path = tmp_path / "table.svh"
    path.write_text(icp.table_text(table))
    lines = path.read_text().splitlines()
    assert lines[0].startswith("// generated by lemclk/icp.py")
    assert "python3 -m lemclk.icp generate" in lines[0]
    assert "localparam logic [95:0] ICP_TABLE_RESET = {" in lines
    rows = [line for line in lines if line.startswith("  {")]
    assert len(rows) == 3 and rows[0].endswith("},  // N = 10") and rows[2].endswith("}  // N = 16")
    # mode 1, band 5 sits in bits [94 - 32 - 10 +: 2] of the flat vector
    bits = "".join(f"{code:02b}" for row in table for code in row)
    assert int(bits[95 - (94 - 32 - 10 + 1):95 - (94 - 32 - 10) + 1], 2) == table[1][5]
    assert lines[-1] == "};"
    assert icp.read_table(path) == table
    assert icp.table_code(12, 5, path) == table[1][5]
    assert icp.table_code(16, 15, path) == table[2][15]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("// generated by lemclk/icp.py", "// placeholder"),
    lambda text: text.replace("2'd1, ", "2'd7, ", 1),
    lambda text: text.replace("2'd2, ", "", 1),
    lambda text: "\n".join(line for line in text.splitlines() if "N = 12" not in line),
    lambda text: text.replace("ICP_TABLE_RESET", "ICP_TABLE"),
])
def test_read_table_garbled_fails(tmp_path, edit):
    table = [[(band + mode) % 4 for band in range(16)] for mode in range(3)]
    path = tmp_path / "table.svh"
    path.write_text(edit(icp.table_text(table)))
    with pytest.raises(ValueError):
        icp.read_table(path)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        icp.read_table(tmp_path / "none.svh")


@pytest.mark.parametrize("n, band", [(8, 3), (16, 16), (10, -1), (12, 2.5)])
def test_table_code_bad_arguments_fail(tmp_path, n, band):
    path = tmp_path / "table.svh"
    path.write_text(icp.table_text([[1] * 16] * 3))
    with pytest.raises(ValueError):
        icp.table_code(n, band, path)


def test_table_text_bad_table_fails():
    with pytest.raises(ValueError):
        icp.table_text([[1] * 16] * 2)
    with pytest.raises(ValueError):
        icp.table_text([[1] * 15 + [4]] * 3)


def breakers():
    def repeat_band(d):
        d["corners"]["tt"]["bands"][5]["band"] = 4

    def band_sixteen(d):
        d["corners"]["tt"]["bands"][15]["band"] = 16

    def positive_kv(d):
        d["corners"]["tt"]["bands"][3]["kv"] = 5e9

    def nan_freq(d):
        d["corners"]["tt"]["bands"][3]["freq"] = float("nan")

    def no_code(d):
        del d["corners"]["tt"]["pump"]["2"]

    def text_current(d):
        d["corners"]["tt"]["pump"]["1"]["icp_on"] = "500u"

    def no_filter(d):
        del d["filter"]["C2"]

    def no_bypass(d):
        del d["corners"]["tt"]["bypass_ohm"]

    def no_corners(d):
        d["corners"] = {}

    return [repeat_band, band_sixteen, positive_kv, nan_freq, no_code, text_current, no_filter, no_bypass, no_corners]


@pytest.mark.parametrize("breaker", breakers())
def test_check_figures_garbled_fails(breaker):
    data = figures(tt=typical())
    broken = copy.deepcopy(data)
    breaker(broken)
    icp.check_figures(data)
    with pytest.raises(ValueError):
        icp.check_figures(broken)


def test_load_figures_missing_and_not_json_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        icp.load_figures(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        icp.load_figures(path)


def test_generate_writes_table(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(figures(tt=typical())))
    table_path = tmp_path / "out.svh"
    _, table = icp.generate(path, table_path)
    assert icp.read_table(table_path) == table


def test_committed_table_matches_committed_figures():
    figures_checked = icp.load_figures()
    assert icp.read_table() == icp.build_table(figures_checked)


def test_committed_figures_hold_every_corner():
    assert set(icp.load_figures()["corners"]) == {"tt_25c", "ss_125c", "ff_m40c"}


def test_loop_pair_carries_passive_scale():
    off, on = icp.loop_pair(FILTER, -6e9, 16, 10e-6, 500e-6, 1.2, 0.8, 30.0)
    assert off.r1 == pytest.approx(7.2e3) and off.c1 == pytest.approx(28.8e-12)
    assert on.r1 == 30.0 and not on.r1_switched
    assert off.Kv_hz_per_v == 6e9
    assert model.bandwidth_and_margin(on, "on")[0] > 0


def test_bench_model_figures_uses_the_table_codes(monkeypatch, tmp_path, capsys):
    from types import SimpleNamespace

    from lemclk import bench

    table = tmp_path / "table.svh"
    rows = [[3] * 16, [1] * 16, [1] * 16]
    rows[2][4] = 2
    table.write_text(icp.table_text(rows))
    monkeypatch.setattr(icp, "TABLE", table)
    monkeypatch.setattr(icp, "table_code", lambda n, band, path=table: icp.read_table(path)[icp.MODES.index(n)][band])
    calls = []

    def fake_loop_params(setup, folder, kv, n, vctrl, code=0, bypass_ohm=None):
        calls.append((code, bypass_ohm))
        off, on = icp.loop_pair(FILTER, kv, n, 10e-6 * STEP ** (code - 1), 480e-6 * STEP ** (code - 1),
                                1.0, 1.0, 30.0)
        return off, on, {"zero_offset": 0.5e-12 * code}

    monkeypatch.setattr(bench, "loop_params", fake_loop_params)
    setup = SimpleNamespace(corner=SimpleNamespace(name="tt_25c", params={}))
    gains = {10: -4e9, 12: -5e9, 16: -6e9}
    bench.model_figures(setup, tmp_path, gains, 4, 0.3, bands={10: 9, 12: 7, 16: 4})
    out = capsys.readouterr().out
    assert "icp_code_n10 = 3" in out and "icp_code_n12 = 1" in out and "icp_code_n16 = 2" in out
    assert out.count("bandwidth_mhz = ") == 6 and out.count("phase_margin_deg = ") == 6
    assert [code for code, _ in calls] == [1, 2, 3]
    assert calls[0][1] is None and calls[1][1] == 30.0


def register_bytes(table):
    """ICP_TABLE[m][k] as the register map gives them: band 4k in [1:0], band 4k + 3 in [7:6]."""
    return [sum(table[m][4 * k + j] << (2 * j) for j in range(4)) for m in range(3) for k in range(4)]


def test_register_bytes_pack_band_4k_lowest():
    table = [[0] * 16 for _ in range(3)]
    table[0][4:8] = [2, 2, 1, 1]
    table[2][0:4] = [3, 2, 1, 1]
    assert [f"0x{v:02X}" for v in register_bytes(table)] == \
        ["0x00", "0x5A", "0x00", "0x00", "0x00", "0x00", "0x00", "0x00", "0x5B", "0x00", "0x00", "0x00"]


def test_integration_reset_row_matches_the_committed_table():
    text = (ROOT / "doc" / "integration.md").read_text()
    rows = [line for line in text.splitlines() if line.startswith("| Reset |")]
    assert len(rows) == 1, "doc/integration.md must hold one reset row of the ICP table"
    written = [cell.strip() for cell in rows[0].strip("|").split("|")[1:]]
    assert written == [f"0x{v:02X}" for v in register_bytes(icp.read_table())]
