import math

import numpy as np
import pytest

from lemclk import jitter

F0 = 4.0e9
POINTS = 32


def one_node_isf(gamma, qmax=2e-14, period=1 / F0):
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    return {"freq_hz": 1 / period, "period_s": period, "nodes": ["s1p"], "phase": phase,
            "gamma": {"s1p": gamma}, "qmax": {"s1p": qmax}}


def one_device(white, flicker):
    return {"phase": 2 * np.pi * np.arange(POINTS) / POINTS,
            "densities": {"s1p": {"n.xs1.nmp1": (np.full(POINTS, white), np.full(POINTS, flicker))}}}


def test_white_noise_matches_eq_19_11():
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    gamma = 0.3 * math.sqrt(2) * np.sin(phase)
    qmax, density = 2e-14, 4e-23
    coefficients = jitter.ring_coefficients(one_node_isf(gamma, qmax), one_device(density, 0.0))
    for offset in (1e5, 1e6, 1e7):
        s_phi = coefficients["white"] / (2 * math.pi * offset) ** 2
        model = 10 * math.log10(s_phi / 2)
        assert model == pytest.approx(jitter.white_phase_noise_dbc(0.3, qmax, density, offset), abs=0.01)
    # hand value of eq. 19.11 at 1 MHz
    hand = 10 * math.log10(0.09 / qmax**2 * density / (2 * (2 * math.pi * 1e6) ** 2))
    assert jitter.white_phase_noise_dbc(0.3, qmax, density, 1e6) == pytest.approx(hand, abs=1e-9)
    assert coefficients["kappa"] == pytest.approx(math.sqrt(coefficients["white"] / (2 * (2 * math.pi * F0) ** 2)))


def test_flicker_takes_the_dc_term_and_corner_follows_eq_19_12():
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    gamma = 0.1 + 0.5 * np.sin(phase)
    qmax, white, flicker = 2e-14, 4e-23, 4e-17
    coefficients = jitter.ring_coefficients(one_node_isf(gamma, qmax), one_device(white, flicker))
    assert coefficients["flicker"] == pytest.approx((0.1 / qmax) ** 2 * flicker, rel=1e-9)
    gamma_rms = math.sqrt(np.mean(gamma**2))
    assert coefficients["corner_hz"] == pytest.approx(flicker / white * (0.1 / gamma_rms) ** 2, rel=1e-9)


def test_devices_of_one_node_add_as_powers():
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    gamma = 0.2 + 0.5 * np.sin(phase)
    ring = one_device(0.0, 1e-17)
    ring["densities"]["s1p"]["n.xs1.nmn1"] = (np.zeros(POINTS), np.full(POINTS, 1e-17))
    two = jitter.ring_coefficients(one_node_isf(gamma), ring)["flicker"]
    one = jitter.ring_coefficients(one_node_isf(gamma), one_device(0.0, 1e-17))["flicker"]
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_white_sequence_has_its_level():
    rng = np.random.default_rng(1)
    level = 3e-30
    sequence = jitter.colored(lambda f: np.full_like(f, level), 2**18, F0, rng)
    f, psd = jitter.output_psd(sequence, F0, 2**12)
    assert np.mean(psd) == pytest.approx(level, rel=0.03)
    assert np.var(sequence) == pytest.approx(level * F0 / 2, rel=0.03)


def test_free_running_walk_is_one_over_f_squared_at_its_level():
    rng = np.random.default_rng(2)
    sigma = 0.1e-12
    periods = jitter.colored(lambda f: np.full_like(f, 2 * sigma**2 / F0), 2**20, F0, rng)
    times = jitter.edge_times("period", periods, reset=False)
    f, psd = jitter.output_psd(times, F0, 2**15)
    chosen = (f > 5e6) & (f < 50e6)
    expected = sigma**2 * F0 / (2 * math.pi**2 * f[chosen] ** 2)
    assert np.mean(psd[chosen] / expected) == pytest.approx(1.0, rel=0.1)
    slope = np.polyfit(np.log10(f[chosen]), np.log10(psd[chosen]), 1)[0]
    assert slope == pytest.approx(-2.0, abs=0.1)


def test_reset_walk_grows_as_root_k_and_returns_to_the_reference():
    rng = np.random.default_rng(3)
    n, cycles = 16, 2**15
    sigma, sigma_ref = 0.1e-12, 0.3e-12
    periods = rng.normal(0.0, sigma, n * cycles)
    references = rng.normal(0.0, sigma_ref, cycles)
    times = (jitter.edge_times("period", periods, n) + np.repeat(references, n)).reshape(-1, n)
    rms = np.sqrt(np.mean(times**2, axis=0))
    expected = np.sqrt(sigma_ref**2 + np.arange(n) * sigma**2)
    assert rms == pytest.approx(expected, rel=0.03)
    assert rms[0] == pytest.approx(sigma_ref, rel=0.03)
    walk = np.sqrt(np.mean(jitter.edge_times("period", periods, n).reshape(-1, n) ** 2, axis=0))
    assert walk[1:] / walk[1] == pytest.approx(np.sqrt(np.arange(1, n)), rel=0.05)


def test_loop_removes_a_steady_frequency_error():
    n, cycles = 16, 400
    periods = np.full(n * cycles, 0.05e-12)
    times = jitter.edge_times("period", periods, n, loop_gain=0.1).reshape(-1, n)
    assert abs(times[-1, -1]) < 1e-3 * 0.05e-12 * n
    assert abs(jitter.edge_times("period", periods, n).reshape(-1, n)[-1, -1]) == pytest.approx(15 * 0.05e-12)


def test_reference_integrates_to_its_hand_value():
    # 20 dB/decade from -140 dBc/Hz at 10 kHz meets the -155 dBc/Hz floor at 56.23 kHz
    corner = 1e4 * 10 ** 0.75
    slope = 2 * 1e-14 * 1e8 * (1 / 1e4 - 1 / corner)
    floor = 2 * 10 ** -15.5 * (125e6 - corner)
    hand = math.sqrt(slope + floor) / (2 * math.pi * 250e6)
    assert hand == pytest.approx(0.1791e-12, rel=1e-3)
    assert jitter.reference_jitter_s() == pytest.approx(hand, rel=2e-3)


def edge_source(variance):
    return {"channel": "edge", "psd": jitter.white_and_flicker(2 * variance / F0, 0.0)}


@pytest.mark.parametrize("order", [("big", "small"), ("small", "big")])
def test_shares_of_unequal_sources_in_either_order(order):
    table = {"big": edge_source(4e-26), "small": edge_source(1e-26)}
    result = jitter.budget({name: table[name] for name in order}, count=2**18, segment=2**14)
    shares = {name: item["share_pct"] for name, item in result["sources"].items()}
    assert sum(shares.values()) == pytest.approx(100.0)
    assert shares["big"] == pytest.approx(80.0, abs=2.0)
    assert shares["small"] == pytest.approx(20.0, abs=2.0)
    in_band = (125e6 - 10e3) / (F0 / 2)
    assert result["sources"]["big"]["rms_s"] == pytest.approx(math.sqrt(4e-26 * in_band), rel=0.05)
    assert result["total_s"] == pytest.approx(math.sqrt(5e-26 * in_band), rel=0.05)


def test_injected_edge_passes_to_the_output_in_time_units():
    result = jitter.budget({"ref": {"channel": "injected", "psd": jitter.white_and_flicker(1e-33, 0.0)}},
                           count=2**20, segment=2**16)
    item = result["sources"]["ref"]
    chosen = (item["f"] > 1e6) & (item["f"] < 20e6)
    assert np.mean(item["psd"][chosen]) == pytest.approx(1e-33, rel=0.1)


def good_isf():
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    return one_node_isf(0.3 * np.sin(phase))


@pytest.mark.parametrize("change, message", [
    (lambda isf, ring: ring["densities"]["s1p"].update({"n.xs1.nmp1": (np.full(POINTS, np.nan), np.zeros(POINTS))}), "NaN"),
    (lambda isf, ring: ring["densities"]["s1p"].update({"n.xs1.nmp1": (np.full(POINTS - 1, 1e-23), np.zeros(POINTS - 1))}), "expected"),
    (lambda isf, ring: ring["densities"]["s1p"].update({"n.xs1.nmp1": (np.full(POINTS, -1e-23), np.zeros(POINTS))}), "negative"),
    (lambda isf, ring: isf["gamma"].update({"s1p": np.zeros(POINTS - 2)}), "expected"),
    (lambda isf, ring: isf["qmax"].update({"s1p": 0.0}), "positive"),
    (lambda isf, ring: isf.pop("phase"), "lacks"),
    (lambda isf, ring: ring["densities"].update({"s9p": {}}), "lacks"),
])
def test_missing_or_garbled_input_fails_clearly(change, message):
    isf, ring = good_isf(), one_device(1e-23, 1e-17)
    change(isf, ring)
    with pytest.raises(jitter.JitterError, match=message):
        jitter.ring_coefficients(isf, ring)


def test_negative_source_psd_fails():
    with pytest.raises(jitter.JitterError, match="non-negative"):
        jitter.colored(lambda f: -np.ones_like(f), 1024, F0, np.random.default_rng(0))


def test_injection_off_without_loop_gain_is_the_free_ring():
    from lemclk import model

    coefficients = {"white": 7e4, "flicker": 0.0}
    zero_edge = {"variance": 0.0, "flicker": 0.0}
    edges = {"refbuf": zero_edge, "shaper": zero_edge, "out_buf": zero_edge}
    tracking = {"header": (0.0, 0.0), "pump_off": (0.0, 0.0), "header_bias": (0.0, 0.0), "gm_header": 1e-2}
    loop = model.LoopParams(Kv_hz_per_v=5e9, n=16, f_ref=250e6, icp_off=1e-15, icp_on=1e-15, r1=1e-3,
                            c1=36e-12, c2=2.5e-12)
    off = jitter.injection_off(coefficients, edges, tracking, loop, 50e-12)
    omega = 2 * math.pi * F0
    hand = math.sqrt(7e4 / omega**2 / (4 * math.pi**2) * (1 / 10e3 - 1 / 125e6))
    assert off["rms_s"]["ring thermal"] == pytest.approx(hand, rel=1e-3)
