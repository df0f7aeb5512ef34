import math

import numpy as np
import pytest

from lemclk import noise

LOG = """point 0
v_a#branch = 1.000000e-04
v_b#branch = -2.00000e-04
noise a
onoise_n.x1.nm1 = 5.000000e-12
onoise_n.x1.nm1_1overf = 3.000000e-12
noise b
onoise_n.x1.nm2 = 2.000000e-12
onoise_n.x1.nm2_1overf = 0.000000e+00
point 1
v_a#branch = 3.000000e-04
v_b#branch = 0.000000e+00
noise a
onoise_n.x1.nm1 = 1.000000e-12
onoise_n.x1.nm1_1overf = 1.000000e-12
noise b
onoise_n.x1.nm2 = 4.000000e-12
onoise_n.x1.nm2_1overf = 1.000000e-12
"""


def test_frozen_log_gives_white_flicker_and_currents():
    devices = {"a": ["n.x1.nm1"], "b": ["n.x1.nm2"]}
    rows = noise.parse_frozen(LOG, 2, ("a", "b"), ("a", "b"), devices, freq=1e6)
    white, flicker = rows[0]["noise"]["a"]["n.x1.nm1"]
    assert white == pytest.approx(25e-24 - 9e-24)
    assert flicker == pytest.approx(9e-24 * 1e6)
    assert rows[0]["current"] == pytest.approx({"a": 1e-4, "b": -2e-4})
    assert rows[1]["noise"]["b"]["n.x1.nm2"] == pytest.approx((15e-24, 1e-24 * 1e6))
    assert rows[1]["noise"]["a"]["n.x1.nm1"][0] == pytest.approx(0.0, abs=1e-40)


def test_frozen_log_missing_a_device_fails():
    with pytest.raises(noise.NoiseError, match="nm3"):
        noise.parse_frozen(LOG, 2, ("a", "b"), ("a", "b"), {"a": ["n.x1.nm1", "n.x1.nm3"], "b": ["n.x1.nm2"]})


def ramp_edge(current=100e-6, white=4e-23, flicker=0.0):
    time = np.linspace(0, 40e-12, 81)
    voltage = np.clip((time - 10e-12) / 20e-12, 0, 1) * 0.7
    return (time, voltage, np.full(time.size, current), np.full(time.size, white),
            {"n1": np.full(time.size, flicker)})


def test_node_timing_known_answer():
    time, voltage, current, white, flicker = ramp_edge(flicker=1e-17)
    timing = noise.node_timing(time, voltage, current, white, flicker)
    # 10 % at 12 ps, 50 % at 20 ps
    assert timing["t_cross"] == pytest.approx(20e-12, abs=1e-15)
    assert timing["window_s"] == pytest.approx(8e-12, abs=1e-15)
    assert timing["variance"] == pytest.approx(4e-23 / 2 * 8e-12 / 100e-6**2, rel=1e-6)
    assert timing["flicker"] == pytest.approx((math.sqrt(1e-17) * 8e-12) ** 2 / 100e-6**2, rel=1e-6)


def test_node_timing_falling_edge_and_bad_input():
    time, voltage, current, white, flicker = ramp_edge()
    falling = noise.node_timing(time, 0.7 - voltage, -current, white, flicker)
    assert falling["variance"] == pytest.approx(noise.node_timing(time, voltage, current, white, flicker)["variance"])
    with pytest.raises(noise.NoiseError, match="non-negative"):
        noise.node_timing(time, voltage, current, -white, flicker)
    with pytest.raises(noise.NoiseError, match="swings"):
        noise.node_timing(time, np.zeros_like(time), current, white, flicker)


def test_pairs_count_as_the_mean_of_their_crossings():
    time, voltage, current, white, flicker = ramp_edge()
    node = {"time": time, "white": white, "flicker": flicker, "current": current, "voltage": voltage}
    nodes = {name: dict(node) for group in noise.EDGE_GROUPS.values() for pair in group for name in pair}
    paths = noise.edge_timing({"nodes": nodes})
    single = noise.node_timing(time, voltage, current, white, flicker)["variance"]
    assert paths["shaper"]["variance"] == pytest.approx(single * (0.5 + 0.5))
    assert paths["refbuf"]["variance"] == pytest.approx(single * (1 + 0.5 + 0.5))
    assert paths["out_buf"]["variance"] == pytest.approx(single * (0.5 + 0.5 + 1))


def test_flatten_maps_ports_and_prefixes_the_rest():
    text = noise.flatten("refbuf", "rb", {"ref_in": "ref_in", "ref": "ref", "refb": "refb", "vdd": "vdd", "vss": "0"})
    lines = text.splitlines()
    assert lines[0].split()[:5] == ["Nrb_mip", "rb_x", "ref_in", "vdd", "vdd"]
    assert any(line.split()[:4] == ["Nrb_mrn", "ref", "rb_xt", "0"] for line in lines)
    assert all("$" not in line for line in lines)
    assert len(noise.flat_devices("refbuf", "rb")) == sum(line.startswith("N") for line in lines)
    with pytest.raises(noise.NoiseError, match="ports"):
        noise.flatten("refbuf", "rb", {"ref_in": "ref_in"})


def test_each_node_is_timed_on_its_own_grid():
    time, voltage, current, white, flicker = ramp_edge()
    node = {"time": time, "white": white, "flicker": flicker, "current": current, "voltage": voltage}
    nodes = {name: dict(node) for group in noise.EDGE_GROUPS.values() for pair in group for name in pair}
    nodes["ref_r"] = dict(node, time=time + 100e-12)
    timing = noise.edge_timing({"nodes": nodes})["shaper"]["nodes"]
    assert timing["ref_r"]["t_cross"] - timing["refb_r"]["t_cross"] == pytest.approx(100e-12)


def test_flatten_keeps_instances_with_their_nodes_mapped():
    ports = {"ref": "ref", "refb": "refb", "ref_r": "ref_r", "refb_r": "refb_r", "b0": "0", "b1": "0",
             "b2": "0", "b3": "0", "vddref": "vddref", "vss": "0"}
    lines = noise.flatten("ref_shaper", "sh", ports).splitlines()
    assert "xsh_out sh_xp sh_xn ref_r refb_r vddref 0 ring_load" in lines
    assert "xsh_bank_xp sh_xp 0 0 0 0 0 cap_bank" in lines
    assert len(noise.flat_devices("ref_shaper", "sh")) == sum(line.startswith("N") for line in lines) == 8


def test_ring_waves_must_hold_every_node():
    waves = {"time": np.linspace(0, 250e-12, 64, endpoint=False)}
    waves.update({node: np.zeros(64) for node in noise.RING_NODES})
    with pytest.raises(noise.NoiseError, match="vddr"):
        noise.ring_densities(None, "unused", waves)
    waves["vddr"] = np.zeros(63)
    with pytest.raises(noise.NoiseError, match="vddr"):
        noise.ring_densities(None, "unused", waves)


def _rows(currents, white):
    return [{"current": {"a": c}, "noise": {"a": {"m1": (w, 2 * w)}}} for c, w in zip(currents, white)]


def test_unconverged_point_takes_neighbours_mean(capsys):
    rows = noise.mend_points(_rows([1e-5, 1.4e17, 3e-5, 2e-5], [1e-24, 7.8e3, 3e-24, 2e-24]), "edge")
    assert rows[1]["noise"]["a"]["m1"] == pytest.approx((2e-24, 4e-24))
    assert rows[1]["current"]["a"] == 2e-5
    assert "bias point 1" in capsys.readouterr().out


def test_unconverged_points_that_cannot_be_mended_fail():
    with pytest.raises(noise.NoiseError):
        noise.mend_points(_rows([1e-5, 1e17, 1e17, 2e-5], [1, 1, 1, 1]), "edge")
    with pytest.raises(noise.NoiseError):
        noise.mend_points(_rows([1e-5, float("nan"), 2e-5, 1e17], [1e-24] * 4), "edge", limit=1)


def test_cyclic_window_mends_its_first_point():
    rows = noise.mend_points(_rows([1e17, 1e-5, 2e-5, 3e-5], [9e-24, 1e-24, 2e-24, 5e-24]), "ring", cyclic=True)
    assert rows[0]["noise"]["a"]["m1"] == pytest.approx((3e-24, 6e-24))


def test_nonphysical_density_at_a_sound_operating_point_is_mended(capsys):
    rows = noise.mend_points(_rows([1e-5, 2e-5, 3e-5, 2e-5], [1e-24, 1.46e5, 3e-24, 2e-24]), "edge")
    assert rows[1]["noise"]["a"]["m1"] == pytest.approx((2e-24, 4e-24))
    assert "bias point 1" in capsys.readouterr().out


def test_window_end_takes_its_one_neighbour():
    rows = noise.mend_points(_rows([1e-5, 2e-5, 3e-5, 1e17], [1e-24, 2e-24, 3e-24, 9e-24]), "edge")
    assert rows[3]["noise"]["a"]["m1"] == pytest.approx((3e-24, 6e-24))
    rows = noise.mend_points(_rows([1e17, 2e-5, 3e-5, 4e-5], [9e-24, 2e-24, 3e-24, 4e-24]), "edge")
    assert rows[0]["current"]["a"] == pytest.approx(2e-5)
