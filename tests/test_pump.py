import numpy as np
import pytest

from lemclk import measure, pump, spice

FILTER = ".subckt loop_filter VCTRL INJ_EN VDD VSS\n.param r1=6k c1=36p c2=2.5p\n.ends loop_filter\n"
PUMP = ".subckt charge_pump UP UPB DN DNB INJ_EN ICP0 ICP1 VCTRL VDD VSS\n.param icp_off=10u icp_on=500u\n.ends charge_pump\n"


def write_cells(folder, filter_text=FILTER, pump_text=PUMP):
    (folder / "loop_filter.sp").write_text(filter_text)
    (folder / "charge_pump.sp").write_text(pump_text)
    return folder


def test_filter_values_reads_params(tmp_path):
    values = pump.filter_values(write_cells(tmp_path))
    assert values == pytest.approx({"R1": 6e3, "C1": 36e-12, "C2": 2.5e-12, "Icp_off": 10e-6, "Icp_on": 500e-6})


def test_filter_values_of_project_cells():
    values = pump.filter_values()
    assert set(values) == {"R1", "C1", "C2", "Icp_off", "Icp_on"}
    assert all(value > 0 for value in values.values())


def test_filter_values_garbled_param_fails(tmp_path):
    write_cells(tmp_path, filter_text=FILTER.replace("c1=36p", "c1=36p5"))
    with pytest.raises(ValueError):
        pump.filter_values(tmp_path)


def test_filter_values_missing_param_fails(tmp_path):
    write_cells(tmp_path, pump_text=PUMP.replace(" icp_on=500u", ""))
    with pytest.raises(ValueError, match="icp_on"):
        pump.filter_values(tmp_path)


@pytest.mark.parametrize("text, value", [("6k", 6e3), ("2.5p", 2.5e-12), ("1meg", 1e6), ("10u", 1e-5), ("3e-3", 3e-3)])
def test_number_suffixes(text, value):
    assert pump.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "pF", "1.2.3", "{r1*2}"])
def test_number_garbled_fails(text):
    with pytest.raises(ValueError):
        pump.number(text)


def test_matched_range_known_span():
    sweep = np.linspace(0.0, 0.6, 13)
    up = np.full(sweep.size, 10e-6)
    down = up.copy()
    down[:3] = 8e-6    # 0.00 to 0.10 V off by 22 %
    down[-2:] = 9e-6   # 0.55 and 0.60 V off by 10.5 %
    assert pump.matched_range(sweep, up, down) == pytest.approx((0.15, 0.5))
    assert pump.matched_range(sweep, up, down, limit_pct=15) == pytest.approx((0.15, 0.6))


def test_matched_range_centre_outside():
    sweep = np.linspace(0.0, 0.6, 7)
    up = np.full(7, 10e-6)
    down = np.full(7, 8e-6)
    assert pump.matched_range(sweep, up, down) is None


@pytest.mark.parametrize("sweep, up, down", [
    ([0.1, 0.2, 0.3], [1e-5, 1e-5], [1e-5, 1e-5, 1e-5]),
    ([0.1, 0.3, 0.2], [1e-5] * 3, [1e-5] * 3),
    ([0.1, 0.2, 0.3], [1e-5, np.nan, 1e-5], [1e-5] * 3),
    ([0.1, 0.2, 0.3], [1e-5] * 3, [-1e-5] * 3),
])
def test_matched_range_garbled_fails(sweep, up, down):
    with pytest.raises(measure.MeasureError):
        pump.matched_range(sweep, up, down)


def test_pfd_transfer_fit(monkeypatch):
    icp, null = 460e-6, 2e-12
    seen = set()

    def cycle(setup, folder, inj_en, offset_ps, vctrl, code):
        seen.add(code)
        charge = -icp * (offset_ps * 1e-12 - null)
        return {"charge": charge, "first_charge": charge + 1e-15, "cpu_s": 1.0}

    monkeypatch.setattr(pump, "pfd_cycle", cycle)
    result = pump.pfd_transfer(None, None, True, (-10, 0, 10), 0.3, code=2)
    assert result["icp"] == pytest.approx(icp)
    assert result["zero_offset"] == pytest.approx(null)
    assert result["null_ps"] == pytest.approx(2.0)
    assert result["first_null_ps"] == pytest.approx(2.0 + 1e-15 / icp * 1e12)
    assert result["cpu_s"] == 3.0
    assert seen == {2}


def test_pfd_transfer_two_points_sign(monkeypatch):
    # REF leading by 5 ps at the null; the fit must give +5 ps and not -5 ps
    def cycle(setup, folder, inj_en, offset_ps, vctrl, code):
        return {"charge": -10e-6 * (offset_ps - 5) * 1e-12, "first_charge": -10e-6 * offset_ps * 1e-12, "cpu_s": 0.5}

    monkeypatch.setattr(pump, "pfd_cycle", cycle)
    result = pump.pfd_transfer(None, None, False, (-10, 10), 0.3)
    assert result["null_ps"] == pytest.approx(5.0)
    assert result["gain_a"] == pytest.approx(-10e-6)


@pytest.mark.parametrize("code, bits", [(0, (0, 0)), (1, (1, 0)), (2, (0, 1)), (3, (1, 1))])
def test_code_bits(code, bits):
    assert pump.code_bits(code) == {"icp0": bits[0], "icp1": bits[1]}


@pytest.mark.parametrize("code", [-1, 4, 1.5, "2"])
def test_code_bits_bad_code_fails(code):
    with pytest.raises((ValueError, TypeError)):
        pump.code_bits(code)


def test_pump_deck_takes_the_code():
    text = spice.deck("pfd_pump", **pump.code_bits(3))
    assert ".param icp0=1" in text and ".param icp1=1" in text
    assert "Xcp up upb dn dnb inj_en icp0 icp1 vcp vdd 0 charge_pump" in text


def test_pump_cell_has_the_icp_ports():
    text = (spice.CIRCUITS / "charge_pump.sp").read_text()
    assert ".subckt charge_pump UP UPB DN DNB INJ_EN ICP0 ICP1 VCTRL VDD VSS" in text
    body = text.split(".subckt", 1)[1]
    assert " ICP0 " in body.split("\n", 1)[1] and " ICP1 " in body.split("\n", 1)[1]


HELD = {"up_peak": 0.004, "dn_peak": 0.0012, "q_first": -8e-18, "q_cycle": 3e-18}


def test_held_figures_known_answer():
    figures = pump.held_figures(HELD, 0.7)
    assert figures["up_peak"] == pytest.approx(0.004 / 0.7)
    assert figures["dn_peak"] == pytest.approx(0.0012 / 0.7)
    assert figures["charge_c"] == pytest.approx(-8e-18)
    assert figures["pulse"] is False


@pytest.mark.parametrize("key", ["up_peak", "dn_peak"])
def test_held_figures_a_pulse_on_either_output(key):
    values = dict(HELD, **{key: 0.66})
    assert pump.held_figures(values, 0.7)["pulse"] is True
    assert pump.held_figures(dict(values, **{key: 0.34}), 0.7)["pulse"] is False


def test_held_figures_charge_is_the_larger_in_both_orders():
    assert pump.held_figures(dict(HELD, q_first=2e-18, q_cycle=-5e-18), 0.7)["charge_c"] == pytest.approx(-5e-18)
    assert pump.held_figures(dict(HELD, q_first=-5e-18, q_cycle=2e-18), 0.7)["charge_c"] == pytest.approx(-5e-18)


@pytest.mark.parametrize("key", ["up_peak", "dn_peak", "q_first", "q_cycle"])
def test_held_figures_missing_measure_fails(key):
    values = {k: v for k, v in HELD.items() if k != key}
    with pytest.raises(measure.MeasureError, match=key):
        pump.held_figures(values, 0.7)


@pytest.mark.parametrize("values, vdd", [(dict(HELD, up_peak=float("nan")), 0.7), (HELD, 0.0)])
def test_held_figures_garbled_fails(values, vdd):
    with pytest.raises(measure.MeasureError):
        pump.held_figures(values, vdd)


def test_held_deck_holds_track_en_low():
    text = spice.deck("pfd_pump", track=0, static=0, inj=0)
    assert ".param track=0" in text
    assert "Vtrack track_src 0 PWL(0 0 100p {track*vdd})" in text
    assert "Xpfd ref fb track_en up upb dn dnb vdd 0 pfd" in text


def test_pfd_has_en_in_the_port_order():
    text = (spice.CIRCUITS / "pfd.sp").read_text()
    assert ".subckt pfd REF FB EN UP UPB DN DNB VDD VSS" in text
    core = (spice.CIRCUITS / "lemclk_core.sp").read_text()
    assert "Xpfd REFT FBT TRACK_EN UP UPB DN DNB VDD VSS pfd" in core


def test_worst_mismatch_known_answer():
    sweep = np.round(np.linspace(0.05, 0.65, 13), 3)
    up = np.full(13, 10e-6)
    down = up.copy()
    down[1] = 9.5e-6    # 0.10 V, +5.13 %
    down[9] = 10.8e-6   # 0.50 V, -7.69 %
    down[12] = 5e-6     # 0.65 V, outside the range
    worst, where = pump.worst_mismatch(sweep, up, down)
    assert worst == pytest.approx(200 * (10 - 10.8) / 20.8)
    assert where == pytest.approx(0.5)


def test_worst_mismatch_picks_the_larger_in_both_orders():
    sweep = np.linspace(0.1, 0.5, 5)
    up = np.full(5, 10e-6)
    first = pump.worst_mismatch(sweep, up, np.array([9e-6, 10e-6, 10e-6, 10e-6, 10.5e-6]))
    second = pump.worst_mismatch(sweep, up, np.array([10.5e-6, 10e-6, 10e-6, 10e-6, 9e-6]))
    assert first[0] == pytest.approx(200 * 1 / 19) and first[1] == pytest.approx(0.1)
    assert second[0] == pytest.approx(200 * 1 / 19) and second[1] == pytest.approx(0.5)


def test_worst_mismatch_sign_follows_the_larger_current():
    sweep = np.linspace(0.1, 0.5, 5)
    assert pump.worst_mismatch(sweep, np.full(5, 11e-6), np.full(5, 10e-6))[0] > 0
    assert pump.worst_mismatch(sweep, np.full(5, 10e-6), np.full(5, 11e-6))[0] < 0


@pytest.mark.parametrize("sweep, up, down", [
    ([0.1, 0.3, 0.5], [1e-5, 1e-5], [1e-5] * 3),
    ([0.1, 0.5, 0.3], [1e-5] * 3, [1e-5] * 3),
    ([0.1, 0.3, 0.5], [1e-5, np.nan, 1e-5], [1e-5] * 3),
    ([0.1, 0.3, 0.5], [1e-5] * 3, [0.0] * 3),
    ([0.2, 0.3, 0.5], [1e-5] * 3, [1e-5] * 3),
    ([0.1, 0.3, 0.4], [1e-5] * 3, [1e-5] * 3),
])
def test_worst_mismatch_garbled_fails(sweep, up, down):
    with pytest.raises(measure.MeasureError):
        pump.worst_mismatch(sweep, up, down)
