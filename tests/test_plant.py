import math

import pytest

from lemclk import model, plant
from lemclk.plant import Controls

F_REF = 250e6
T_REF = 1 / F_REF
KAPPA = 1.5  # 6 GHz/V at 4 GHz


def loops(kappa=KAPPA):
    out = {}
    for n in (10, 12, 16):
        common = dict(Kv_hz_per_v=kappa * n * F_REF, n=n, f_ref=F_REF, icp_off=10e-6, icp_on=500e-6,
                      r1=6e3, c1=36e-12, c2=2.5e-12)
        out[n] = (model.LoopParams(**common), model.LoopParams(**common))
    return out


def make(n=16, ratio=1.0, **kwargs):
    table = plant.RingTable.from_csv()
    return plant.Plant(loops(), table, speed=ratio * n * F_REF / table.centre(8), **kwargs)


MODE = {10: 0, 12: 1, 16: 2}


def run(p, cycles, n=16, **controls):
    settings = dict(start=0, rstb=1, mode=MODE[n])
    settings.update(controls)
    events = []
    for _ in range(cycles):
        events += p.step(Controls(**settings))
    return events


def start(p, n=16):
    run(p, 3, n, start=1, rstb=0)
    run(p, 2, n, rstb=0)


def lock_on(p, n=16, cycles_off=150, cycles_on=120, **controls):
    start(p, n)
    run(p, cycles_off, n, track_en=1, **controls)
    run(p, cycles_on, n, track_en=1, inj_en=1, **controls)


# ring count

@pytest.mark.parametrize("n, ratio, expected", [(16, 1.0, 512), (16, 1.03, 527.36), (10, 1.03, 329.6),
                                                (12, 0.97, 372.48)])
def test_ring_cycles_in_32_periods(n, ratio, expected):
    p = make(n, ratio)
    start(p, n)
    run(p, 8, n)
    before = len(p.trace["edges"])
    run(p, 32, n)
    assert abs(sum(p.trace["edges"][before:]) - expected) <= 1


def test_higher_band_is_slower():
    p = make()
    start(p)
    run(p, 4, band=8)
    at_8 = p.trace["freq"][-1]
    run(p, 4, band=9)
    assert p.trace["freq"][-1] < at_8 / 1.05


def test_divider_pattern():
    p = make(n=12, ratio=1.0)
    start(p, 12)
    events = run(p, 4, 12)
    js = [value for _, name, value in events if name == "js"]
    for a, b in zip(js, js[1:]):
        assert bin(a ^ b).count("1") == 1
    assert max(js) == 0b111111
    # DIV_OUT high for 6 ring cycles and low for 6
    div = [(t, value) for t, name, value in events if name == "div_out"]
    widths = [b[0] - a[0] for a, b in zip(div, div[1:])]
    for width in widths:
        assert width == pytest.approx(6 / (12 * F_REF), rel=1e-6)


def test_hold_relaxes_to_vmid_with_40_ns():
    p = make()
    lock_on(p, cycles_off=20, cycles_on=0)
    p.filter.vm, p.filter.d = 0.1, 0.0
    run(p, 10, track_en=0)
    # 10 periods of 4 ns with tau = 40 ns
    assert p.vctrl() - plant.VMID == pytest.approx(0.1 * math.exp(-1.0), rel=1e-3)


# pump push while TRACK_EN is low (the PFD without its enable)

C_FILTER = 36e-12 + 2.5e-12


def pulse(p, kind_first, width, icp=1):
    """One PFD pulse of width s on a held VCTRL at VMID; returns the change of VCTRL."""
    start(p)
    c = Controls(start=0, rstb=1, mode=2, icp=icp)
    p.step(c)
    p.filter.vm = 0.0
    p.up_since = p.dn_since = None
    t = p.now
    second = "fb" if kind_first == "ref" else "ref"
    p._pfd(c, 16, kind_first, t)
    p._pfd(c, 16, second, t + width)
    return p.vctrl() - plant.VMID


@pytest.mark.parametrize("first, sign", [("ref", -1), ("fb", 1)])
def test_push_step_is_pump_charge_over_filter_capacitance(first, sign):
    # UP (REF first) pulls VCTRL down, DN pushes it up; 10 uA for 1 ns is 10 fC
    step = pulse(make(pfd_enable=False), first, 1e-9)
    assert step == pytest.approx(sign * 10e-6 * 1e-9 / C_FILTER, rel=1e-9)


def test_push_follows_the_icp_code():
    assert pulse(make(pfd_enable=False), "fb", 1e-9, icp=3) == pytest.approx(2 * 10e-6 * 1e-9 / C_FILTER, rel=1e-9)


def test_no_push_with_the_enable():
    assert pulse(make(), "fb", 1e-9) == 0.0
    p = make(ratio=1.03)
    start(p)
    run(p, 100)
    assert set(p.trace["vctrl"]) == {plant.VMID}


def test_push_decays_on_the_hold_time_constant():
    for tau in (40e-9, 80e-9):
        p = make(pfd_enable=False, hold_tau_s=tau)
        step = pulse(p, "fb", 2e-9)
        assert p.filter.ohm == pytest.approx(tau / C_FILTER)
        p._advance(p.controls, p.now + 40e-9)
        assert p.vctrl() - plant.VMID == pytest.approx(step * math.exp(-40e-9 / tau), rel=1e-9)


def test_push_in_band_search_pulls_towards_the_target():
    # a fast ring gets DN pulses most of every period, so VCTRL rises by up to I R
    ohm = 40e-9 / C_FILTER
    for ratio, sign in ((1.03, 1), (0.97, -1)):
        p = make(ratio=ratio, pfd_enable=False)
        start(p)
        run(p, 60, icp=1)
        push = sign * (p.vctrl() - plant.VMID)
        assert 0.25 * 10e-6 * ohm < push < 10e-6 * ohm


def test_bad_pfd_enable_fails():
    with pytest.raises(ValueError):
        make(pfd_enable=1)


# loops

def test_trim_step_lag_follows_injection_gain():
    for code in (1, 3):
        p = make(static_offset_s=2e-12)
        lock_on(p, icp=code, cycles_on=200)
        settled = p.trace["offset_s"][-1]
        assert settled == pytest.approx(2e-12, abs=0.02e-12)
        run(p, 120, track_en=1, inj_en=1, icp=code, trim=19)
        offsets = p.trace["offset_s"][-120:]
        final = 2e-12 + 3 * 0.9e-12
        assert offsets[-1] == pytest.approx(final, abs=0.02e-12)
        on = loops()[16][1].scaled(2 ** ((code - 1) / 2))
        g = model.injection_gain(on)
        gaps = [final - value for value in offsets if final - value > 0.2e-12]
        ratios = [b / a for a, b in zip(gaps, gaps[1:])]
        assert len(ratios) > 5
        for ratio in ratios[1:]:
            assert ratio == pytest.approx(1 - g, abs=0.01)


def test_trim_step_matches_model_step_response():
    p = make()
    lock_on(p, cycles_on=200)
    run(p, 60, track_en=1, inj_en=1, trim=22)
    errors = [e for e in p.trace["pfd_error_s"][-59:]]
    predicted, _ = model.step_response(loops()[16][1], "on", len(errors), error0=6 * 0.9e-12)
    assert model.model_error_pct(predicted, errors) < 2.0


def test_injection_off_loop_pulls_in():
    p = make(ratio=1.01)
    start(p)
    run(p, 300, track_en=1)
    assert p.trace["edges"][-1] == 16
    assert abs(p.trace["pfd_error_s"][-1]) < 1e-12
    # the ring was 1 % fast, so VCTRL rose by about 0.01 / kappa
    assert p.vctrl() - plant.VMID == pytest.approx(0.01 / KAPPA, rel=0.05)


# sampler convention

@pytest.mark.parametrize("static, expected", [(4e-12, 1), (-4e-12, 0)])
def test_sampler_sign_with_injection(static, expected):
    p = make(static_offset_s=static)
    lock_on(p)
    assert p.trace["samp_q"][-1] == expected


def test_trim_moves_the_decision_down():
    # late injected edge: lower TRIM must bring samp_q to 0
    p = make(static_offset_s=4e-12)
    lock_on(p, trim=16)
    assert p.trace["samp_q"][-1] == 1
    run(p, 150, track_en=1, inj_en=1, trim=10)
    assert p.trace["samp_q"][-1] == 0


@pytest.mark.parametrize("ofs, expected", [(0, 1), (16, 1), (31, 0), (19, 1), (21, 0)])
def test_sampler_null_moves_with_ofs(ofs, expected):
    # replica offset 3 ps against a null of (OFS - 16) * 0.8 ps
    p = make(replica_offset_s=3e-12)
    start(p)
    run(p, 40, track_en=1, ofs=ofs)
    assert p.trace["samp_q"][-1] == expected


def test_divider_and_counter_delays():
    p = make(static_offset_s=-2e-12, divider_delay_s=5e-12, counter_delay_s=40e-12)
    lock_on(p)
    assert p.trace["div_rise_s"][-1] == pytest.approx(43e-12, abs=0.1e-12)


def test_drift_moves_the_offset():
    p = make(static_offset_s=0.0)
    lock_on(p)
    p.drift(1e-6)  # 1 ps a microsecond
    run(p, 500, track_en=1, inj_en=1)
    assert p.trace["offset_s"][-1] == pytest.approx(2e-12, abs=0.1e-12)


def test_icp_code_scales_the_pump():
    p = make()
    start(p)
    run(p, 2, track_en=1, icp=3)
    assert p._icp(p.controls) == pytest.approx(2 * 10e-6)


def test_stuck_ring_makes_no_edges():
    p = make(stuck_starts=1)
    start(p)
    run(p, 10)
    assert sum(p.trace["edges"][-10:]) == 0
    start(p)
    run(p, 10)
    assert sum(p.trace["edges"][-10:]) > 100


# garbled inputs

@pytest.mark.parametrize("field, value", [("band", 16), ("trim", -1), ("ofs", 1.5), ("icp", 4),
                                          ("start", 2), ("rstb", None), ("mode", True)])
def test_bad_controls_fail(field, value):
    with pytest.raises(ValueError):
        Controls(**{field: value})


@pytest.mark.parametrize("kwargs", [dict(trim_step_s=0.0), dict(trim_step_s=float("nan")),
                                    dict(static_offset_s=float("inf")), dict(speed=-1.0),
                                    dict(counter_delay_s=-1e-12), dict(icp_reference_code=5),
                                    dict(static_offset_s={16: 0.0})])
def test_bad_plant_parameters_fail(kwargs):
    with pytest.raises(ValueError):
        plant.Plant(loops(), **kwargs)


def test_bad_loops_fail():
    wrong = loops()
    wrong[12] = wrong[16]
    with pytest.raises(ValueError):
        plant.Plant(wrong)
    with pytest.raises(ValueError):
        plant.Plant({16: (loops()[16][0],)})
    p = plant.Plant({16: loops()[16]})
    with pytest.raises(ValueError):
        p.step(Controls(mode=0))
    with pytest.raises(ValueError):
        p.step({"band": 8})


def test_bad_tables_fail(tmp_path):
    rows = [(b, v, 1e9 * (5 - 0.2 * b) * (1.2 - v)) for b in range(16) for v in (0.1, 0.3, 0.5)]
    assert plant.RingTable(rows).centre(0) > plant.RingTable(rows).centre(15)
    with pytest.raises(ValueError):
        plant.RingTable([r for r in rows if r[0] != 7])
    with pytest.raises(ValueError):
        plant.RingTable([(15 - b, v, f) for b, v, f in rows])
    with pytest.raises(ValueError):
        plant.RingTable([r for r in rows if r[1] != 0.1 or r[0] != 3] + [(3, 0.1, -1.0)])
    with pytest.raises(ValueError):
        plant.RingTable([r for r in rows if r[1] > 0.3 or r[0] != 4])
    bad = tmp_path / "ring.csv"
    bad.write_text("band,vctrl,freq\n0,0.3,5.0\n")
    with pytest.raises(ValueError):
        plant.RingTable.from_csv(bad)
    with pytest.raises(FileNotFoundError):
        plant.RingTable.from_csv(tmp_path / "missing.csv")
