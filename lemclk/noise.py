"""Device noise of the ring, the reference path, the output buffer and the tracking path, from .noise."""

import re
from pathlib import Path

import numpy as np

from lemclk import measure, pump, spice

RING_NODES = ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")
WAVE_COLUMNS = RING_NODES + ("vddr", "vddref", "ref_in", "rb_x", "rb_xt", "rb_xb", "ref", "refb",
                             "ref_r", "refb_r", "ob_xp", "ob_xn", "ob_a", "ob_b", "ob_ya", "ob_yb", "clk",
                             "sh_xp", "sh_xn")

# .noise is read at one frequency: thermal is the device total less its flicker term there
NOISE_FREQ = 1e6
# an op that holds a node with more than this current did not converge, and a device density
# over this (A^2/Hz at NOISE_FREQ, about 1000 times 4kT*gm of the widest device) is not physical
MAX_CURRENT = 0.1
MAX_DENSITY = 1e-18
MAX_MENDED = 4

# REF switches again at 2.5 ns in noise_waves, with the ring running free. The out_buf nodes
# are read over one ring edge inside EDGE_WINDOW; the refbuf and the two shaper stages need
# REFERENCE_WINDOW, because REF_R crosses as late as 2.64 ns at ss_125c.
EDGE_WINDOW = (2.49e-9, 2.61e-9)
REFERENCE_WINDOW = (2.49e-9, 2.71e-9)

# timing groups of each edge path: a lone node counts fully, a pair as the mean of its two crossings
EDGE_GROUPS = {
    "refbuf": (("rb_x",), ("rb_xt", "rb_xb"), ("ref", "refb")),
    "shaper": (("sh_xp", "sh_xn"), ("ref_r", "refb_r")),
    "out_buf": (("ob_a", "ob_b"), ("ob_ya", "ob_yb"), ("clk",)),
}


class NoiseError(ValueError):
    pass


# Free-running waveforms

def free_run(setup, folder, band, vctrl, vddref=None, tstop=3e-9):
    """noise_waves at one band and VCTRL: named columns, the ring period and the last whole period's origin.

    VDDREF takes 40 ns to follow VDDR through its filter, so it starts at vddref (about VDDR less
    the filter's drop) instead of at its idle operating point.
    """
    if vddref is None:
        vddref = 0.43
    text = spice.deck("noise_waves", band=band, vctrl=f"{vctrl:.6g}", tstop=f"{tstop:.4g}")
    text = text.replace(".options method=trap", f".ic v(xring.vddref)={vddref:.4f}\n.options method=trap")
    result = spice.run(setup, text, Path(folder) / f"waves_b{band}_v{vctrl:.4f}", stop_time=tstop)
    time, columns = result.waves()
    if columns.shape[1] != len(WAVE_COLUMNS):
        raise NoiseError(f"noise_waves wrote {columns.shape[1]} columns, {len(WAVE_COLUMNS)} expected")
    named = {name: columns[:, index] for index, name in enumerate(WAVE_COLUMNS)}
    rises = measure.crossings(time, named["s1p"] - named["s1n"], 0.0, "rise")
    rises = rises[rises > 1.0e-9]
    if len(rises) < 4:
        raise NoiseError(f"ring gave {len(rises)} S1P rises after 1 ns, four needed")
    period = float(np.mean(np.diff(rises[-4:])))
    return {"time": time, "columns": named, "period_s": period, "freq_hz": 1 / period,
            "origin": float(rises[-2]), "vddr": float(np.mean(named["vddr"][time >= rises[-4]])),
            "cpu_s": result.cpu_s, "steps": result.steps, "devices": result.devices}


def settled_run(setup, folder, band, vctrl, drop=0.017):
    """free_run with VDDREF started at the run's own VDDR less the filter drop (a second run if the first guess was off)."""
    vddref = 0.43
    for _ in range(2):
        run = free_run(setup, folder, band, vctrl, vddref)
        wanted = run["vddr"] - drop * setup.corner.params.get("rscale", 1.0)
        if abs(wanted - vddref) < 5e-3:
            break
        vddref = wanted
    run["vddref_start"] = vddref
    return run


def ring_waves(run, points=256):
    """One period of the ring nodes and VDDR from a free run, origin at the rising S1P - S1N crossing."""
    period, origin = run["period_s"], run["origin"]
    grid = np.arange(points) * period / points
    waves = {"time": grid}
    for name in RING_NODES + ("vddr",):
        waves[name] = np.interp(origin + grid, run["time"], run["columns"][name])
    return waves


# Frozen-node decks

def flatten(cell, prefix, ports):
    """Device, capacitor and instance lines of circuits/CELL.sp with ports mapped and every other
    node prefixed. An instance keeps its subcircuit and is named x{prefix}_{name}."""
    text = (spice.CIRCUITS / f"{cell}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b(.*?)$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NoiseError(f"no subcircuit {cell} in circuits/{cell}.sp")
    names = [word.lower() for word in match.group(1).split()]
    if sorted(ports) != sorted(names):
        raise NoiseError(f"{cell} has ports {names}, got {sorted(ports)}")
    mapping = {name: ports[name] for name in names}
    lines = []
    for line in spice.logical_lines(match.group(2)):
        words = line.split("$")[0].split()
        first = words[0][0].lower()
        if first not in "ncrx":
            raise NoiseError(f"flatten: unexpected line in {cell}: {line}")
        if first == "x":
            nodes = [mapping.get(word.lower(), f"{prefix}_{word.lower()}") for word in words[1:-1]]
            lines.append(" ".join([f"x{prefix}_{words[0][1:]}"] + nodes + words[-1:]))
            continue
        count = 4 if first == "n" else 2
        nodes = [mapping.get(word.lower(), f"{prefix}_{word.lower()}") for word in words[1:1 + count]]
        lines.append(" ".join([f"{words[0][0]}{prefix}_{words[0][1:]}"] + nodes + words[1 + count:]))
    return "\n".join(lines) + "\n"


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
LINE = re.compile(rf"^\s*([\w.#]+)\s*=\s*{NUMBER}\s*$")


def frozen_run(setup, folder, name, body, frozen, points, outputs, devices, freq=NOISE_FREQ, cyclic=False):
    """.noise at every bias point with the frozen nodes held by DC sources.

    points is a list of {node: volts} (every frozen node in each), outputs the nodes whose
    short-circuit noise current is read, devices {output: [device names as ngspice spells them]}.
    Returns per point the DC current into each frozen node and, per output, each device's
    white density (A^2/Hz) and flicker coefficient K (A^2, density K/f).
    """
    sources = "".join(f"v_{node} {node} 0 dc 0\nh_{node} h_{node} 0 v_{node} 1\n" for node in frozen)
    control = []
    for index, point in enumerate(points):
        missing = set(frozen) - set(point)
        if missing:
            raise NoiseError(f"bias point {index} has no voltage for {sorted(missing)}")
        control += [f"alter v_{node} dc = {point[node]:.6f}" for node in frozen]
        control += ["op", f"echo point {index}", "print " + " ".join(f"v_{node}#branch" for node in frozen)]
        for node in outputs:
            control += [f"noise v(h_{node}) vac lin 1 {freq:g} {freq:g} 1", f"echo noise {node}"]
            vectors = [f"onoise_{device}" for device in devices[node]]
            vectors += [f"onoise_{device}_1overf" for device in devices[node]]
            for start in range(0, len(vectors), 8):
                control.append("print " + " ".join(vectors[start:start + 8]))
            control.append("destroy all")
    # KLU gives wrong .noise results with this kit, so the sparse solver is named
    deck = (f"{name}\n.options sparse\nvac acin 0 dc 0 ac 1\nrac acin 0 1k\n{sources}{body}"
            ".control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n")
    result = spice.run(setup, deck, Path(folder) / name)
    rows = parse_frozen(result.log, len(points), frozen, outputs, devices, freq)
    return mend_points(rows, name, cyclic), result


def sound(row, freq=NOISE_FREQ):
    currents = row["current"].values()
    densities = [white + flicker / freq for devices in row["noise"].values() for white, flicker in devices.values()]
    return (all(np.isfinite(value) and abs(value) <= MAX_CURRENT for value in currents)
            and all(np.isfinite(value) and value <= MAX_DENSITY for value in densities))


def mend_points(rows, name, cyclic=False, limit=MAX_MENDED):
    """Bias points with a non-physical operating point or density, replaced by their neighbours' mean.

    ngspice's op can end on a non-physical solution (about 1e17 A into a held node), and .noise
    can give one device a density many decades too large at a sound operating point (382 V/rtHz
    out of one refbuf device at one of 40 edge points with cwire doubled). Such a point is rebuilt from the points on either side and named in the
    output; at the end of a window that does not wrap round (cyclic False) the one neighbour
    serves. More than limit of them, or two side by side, fail the run.
    """
    bad = [index for index, row in enumerate(rows) if not sound(row)]
    if not bad:
        return rows
    if len(bad) > limit or len(rows) < 3 or any(b - a == 1 for a, b in zip(bad, bad[1:])) \
            or (cyclic and bad[0] == 0 and bad[-1] == len(rows) - 1):
        raise NoiseError(f"{name}: non-physical operating point or density at bias points {bad}")
    mended = list(rows)
    for index in bad:
        before = rows[index - 1] if cyclic or index > 0 else rows[index + 1]
        after = rows[(index + 1) % len(rows)] if cyclic or index < len(rows) - 1 else rows[index - 1]
        mended[index] = {
            "current": {node: (before["current"][node] + after["current"][node]) / 2 for node in before["current"]},
            "noise": {node: {device: tuple((x + y) / 2 for x, y in zip(before["noise"][node][device],
                                                                       after["noise"][node][device]))
                             for device in before["noise"][node]} for node in before["noise"]}}
        print(f"# {name}: bias point {index} has a non-physical operating point or density, "
              f"taken as the mean of its neighbours", flush=True)
    return mended


def parse_frozen(log, count, frozen, outputs, devices, freq=NOISE_FREQ):
    rows = [{"current": {}, "noise": {node: {} for node in outputs}} for _ in range(count)]
    point, node = None, None
    raw = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "point":
            point, node = int(words[1]), None
            continue
        if len(words) == 2 and words[0] == "noise":
            node = words[1]
            continue
        match = LINE.match(line)
        if not match or point is None:
            continue
        key, value = match.group(1).lower(), float(match.group(2))
        if key.endswith("#branch") and node is None:
            rows[point]["current"][key[2:-7]] = value
        elif key.startswith("onoise_") and node is not None:
            raw[(point, node, key[7:])] = value
    for index in range(count):
        for node in outputs:
            for device in devices[node]:
                total = raw.get((index, node, device))
                flicker = raw.get((index, node, f"{device}_1overf"))
                if total is None or flicker is None:
                    raise NoiseError(f"no .noise figure of {device} into {node} at bias point {index}")
                white = max(total**2 - flicker**2, 0.0)
                rows[index]["noise"][node][device] = (white, flicker**2 * freq)
        missing = set(frozen) - set(rows[index]["current"])
        if missing:
            raise NoiseError(f"no operating current of {sorted(missing)} at bias point {index}")
    return rows


def subckt_devices(cell, instance):
    """ngspice names of the transistors of one subcircuit instance."""
    text = (spice.CIRCUITS / f"{cell}.sp").read_text()
    return [f"n.{instance}.{line.split()[0].lower()}" for line in spice.logical_lines(text)
            if line[0] in "Nn"]


def flat_devices(cell, prefix):
    text = (spice.CIRCUITS / f"{cell}.sp").read_text()
    return [f"n{prefix}_{line.split()[0][1:].lower()}" for line in spice.logical_lines(text)
            if line[0] in "Nn"]


# Ring

RING_BODY = """vsel sel 0 dc 0
vselb selb 0 dc {vdd}
vrefr ref_r 0 dc 0
vrefbr refb_r 0 dc 0.4
xs1 s4n s4p ref_r refb_r sel selb s1p s1n vddr 0 ring_inject
xs2 s1p s1n s2p s2n vddr 0 ring_stage
xs3 s2p s2n s3p s3n vddr 0 ring_stage
xs4 s3p s3n s4p s4n vddr 0 ring_stage
"""


def ring_densities(setup, folder, waves, points=32):
    """Each ring device's channel noise into its node at points bias points of one period.

    waves is the ISF record's waves (or ring_waves of a free run). Each bias point freezes
    the eight nodes and VDDR at their values there, with the stacks' inner nodes free.
    Returns phase (radians), and per node {device: (white array, flicker K array)}.
    """
    time = np.asarray(waves["time"], dtype=float)
    for name in RING_NODES + ("vddr",):
        if name not in waves or len(waves[name]) != len(time):
            raise NoiseError(f"waves have no column {name} of {len(time)} points")
    period = float(time[-1] + (time[-1] - time[0]) / (len(time) - 1) - time[0])
    grid = time[0] + np.arange(points) * period / points
    bias = []
    for t in grid:
        bias.append({name: float(np.interp(t, time, waves[name], period=period)) for name in RING_NODES + ("vddr",)})
    stage_of = {node: f"xs{node[1]}" for node in RING_NODES}
    devices = {node: subckt_devices("ring_inject" if stage_of[node] == "xs1" else "ring_stage", stage_of[node])
               for node in RING_NODES}
    frozen = RING_NODES + ("vddr",)
    body = RING_BODY.replace("{vdd}", f"{setup.corner.vdd}")
    rows, result = frozen_run(setup, folder, "ring_noise", body, frozen, bias, RING_NODES, devices, cyclic=True)
    densities = {}
    for node in RING_NODES:
        densities[node] = {}
        for device in devices[node]:
            white = np.array([row["noise"][node][device][0] for row in rows])
            flicker = np.array([row["noise"][node][device][1] for row in rows])
            if np.any(white > 0) or np.any(flicker > 0):
                densities[node][device] = (white, flicker)
    currents = {node: np.array([row["current"][node] for row in rows]) for node in RING_NODES}
    return {"phase": 2 * np.pi * np.arange(points) / points, "densities": densities, "currents": currents,
            "bias": bias, "cpu_s": result.cpu_s, "runs": points * len(RING_NODES)}


def isf_standin(waves, ring, period):
    """Projection ISF from the free-run waveforms and the frozen-node currents, in the shape of isf.measure.

    A charge on node n moves the state along the cycle by its share of the tangent, so
    Gamma_n / qmax_n = omega0 v_n' / (C_n sum_m v_m'^2). C_n is the least-squares fit of the frozen
    node's current to C dv/dt. This is no kicked ISF: it leaves out the restoring dynamics.
    """
    phase = ring["phase"]
    points = len(phase)
    time = np.asarray(waves["time"], dtype=float)
    grid = phase / (2 * np.pi) * period
    slopes, caps, swings = {}, {}, {}
    for node in RING_NODES:
        values = np.asarray(waves[node], dtype=float)
        derivative = np.gradient(np.concatenate([values, values[:1]]),
                                 np.concatenate([time, [time[0] + period]]))[:-1]
        slopes[node] = np.interp(grid, time, derivative, period=period)
        current = ring["currents"][node]
        caps[node] = float(np.dot(current, slopes[node]) / np.dot(slopes[node], slopes[node]))
        swings[node] = float(values.max() - values.min())
    norm = sum(slopes[node] ** 2 for node in RING_NODES)
    omega = 2 * np.pi / period
    gamma, qmax = {}, {}
    for node in RING_NODES:
        qmax[node] = caps[node] * swings[node]
        gamma[node] = qmax[node] * omega * slopes[node] / (caps[node] * norm)
    rms = float(np.sqrt(np.mean([np.mean(g**2) for g in gamma.values()])))
    return {"freq_hz": 1 / period, "period_s": period, "nodes": list(RING_NODES), "phase": phase,
            "gamma": gamma, "qmax": qmax, "c0": {n: float(np.mean(g)) for n, g in gamma.items()},
            "gamma_rms": rms, "waves": waves, "cpu_s": 0.0, "steps": 0, "devices": 0,
            "standin": True, "node_cap": caps}


# Edge paths: refbuf, REF shaper and output buffer

def edge_densities(setup, folder, run, window=EDGE_WINDOW, reference_window=REFERENCE_WINDOW, points=40):
    """Noise of every node of the three edge paths at points bias points across one edge.

    The refbuf, the REF shaper and out_buf are flattened so that their inner nodes can be held.
    The refbuf and shaper nodes are read across REF's second edge (reference_window), the
    out_buf nodes across the ring edge in window, each set in its own .noise runs. Every node
    carries its own time grid.
    """
    time, columns = run["time"], run["columns"]
    frozen = ("ref_in", "rb_x", "rb_xt", "rb_xb", "ref", "refb", "sh_xp", "sh_xn", "ref_r", "refb_r", "vddref",
              "s2p", "s2n", "ob_xp", "ob_xn", "ob_a", "ob_b", "ob_ya", "ob_yb", "clk")
    vdd = setup.corner.vdd
    body = (f"vdd vdd 0 dc {vdd}\n"
            + flatten("refbuf", "rb", {"ref_in": "ref_in", "ref": "ref", "refb": "refb", "vdd": "vdd", "vss": "0"})
            + flatten("ref_shaper", "sh", {"ref": "ref", "refb": "refb", "ref_r": "ref_r", "refb_r": "refb_r",
                                           "b0": "0", "b1": "0", "b2": "0", "b3": "0", "vddref": "vddref", "vss": "0"})
            + flatten("out_buf", "ob", {"in_p": "s2p", "in_n": "s2n", "out": "clk", "vdd": "vdd", "vss": "0"}))
    refbuf_devices = flat_devices("refbuf", "rb")
    buffer_devices = flat_devices("out_buf", "ob")
    reference = {node: refbuf_devices for node in ("rb_x", "rb_xt", "rb_xb", "ref", "refb")}
    reference.update({node: flat_devices("ref_shaper", "sh") for node in ("sh_xp", "sh_xn")})
    reference.update({node: subckt_devices("ring_load", "xsh_out") for node in ("ref_r", "refb_r")})
    # The coupled inputs xp and xn are held with the rest; only the self-bias resistors, whose
    # thermal noise (0.26 pA/rtHz at 250 kohm) is left out, and gates meet there.
    buffer = {node: buffer_devices for node in ("ob_a", "ob_b", "ob_ya", "ob_yb", "clk")}
    nodes, cpu, runs = {}, 0.0, 0
    for name, span, devices in (("edge_noise_ref", reference_window, reference), ("edge_noise", window, buffer)):
        grid = np.linspace(span[0], span[1], points)
        bias = [{node: float(np.interp(t, time, columns[node])) for node in frozen} for t in grid]
        outputs = tuple(devices)
        rows, result = frozen_run(setup, folder, name, body, frozen, bias, outputs, devices)
        cpu += result.cpu_s
        runs += points * len(outputs)
        for node in outputs:
            white = np.array([sum(d[0] for d in row["noise"][node].values()) for row in rows])
            per_device = {device: np.array([row["noise"][node][device][1] for row in rows])
                          for device in devices[node]}
            current = np.array([row["current"][node] for row in rows])
            nodes[node] = {"time": grid, "white": white, "flicker": per_device, "current": current,
                           "voltage": np.array([b[node] for b in bias])}
    return {"nodes": nodes, "cpu_s": cpu, "runs": runs}


def node_timing(time, voltage, current, white, flicker):
    """Timing noise of one node's edge: white variance per edge (s^2) and flicker coefficient (s^2, S = c/f).

    Charge that reaches the node between the start of its transition (10 % of its swing) and its
    crossing (50 %) moves the crossing by q / I, with I the node current at the crossing.
    """
    time, voltage, current, white = (np.asarray(a, dtype=float) for a in (time, voltage, current, white))
    if not (np.all(np.isfinite(white)) and np.all(white >= 0)):
        raise NoiseError("white densities must be finite and non-negative")
    start, end = voltage[0], voltage[-1]
    swing = end - start
    if abs(swing) < 0.05:
        raise NoiseError(f"node swings only {swing * 1e3:.1f} mV across the window")
    fraction = (voltage - start) / swing
    beyond = np.nonzero(fraction >= 0.5)[0]
    moved = np.nonzero(fraction >= 0.1)[0]
    if beyond.size == 0 or moved.size == 0:
        raise NoiseError("edge does not cross within the window")
    k = beyond[0]
    t_cross = np.interp(0.5, fraction[k - 1:k + 1], time[k - 1:k + 1])
    t_start = np.interp(0.1, fraction[moved[0] - 1:moved[0] + 1], time[moved[0] - 1:moved[0] + 1]) if moved[0] > 0 else time[0]
    i_cross = abs(float(np.interp(t_cross, time, current)))
    fine = np.linspace(t_start, t_cross, 200)
    variance = np.trapezoid(np.interp(fine, time, white) / 2, fine) / i_cross**2
    coefficient = 0.0
    for values in flicker.values():
        amplitude = np.trapezoid(np.sqrt(np.interp(fine, time, np.asarray(values, dtype=float))), fine)
        coefficient += amplitude**2 / i_cross**2
    return {"variance": float(variance), "flicker": float(coefficient), "t_cross": float(t_cross),
            "window_s": float(t_cross - t_start), "current": i_cross}


def edge_timing(edges):
    """Per-edge white variance and flicker coefficient of each path, from edge_densities."""
    paths = {}
    for path, groups in EDGE_GROUPS.items():
        variance, flicker, detail = 0.0, 0.0, {}
        for group in groups:
            weight = 1.0 / len(group) ** 2
            for node in group:
                data = edges["nodes"][node]
                timing = node_timing(data["time"], data["voltage"], data["current"], data["white"], data["flicker"])
                detail[node] = timing
                variance += weight * timing["variance"]
                flicker += weight * timing["flicker"]
        paths[path] = {"variance": variance, "flicker": flicker, "nodes": detail}
    return paths


# Tracking path: header, header_bias and charge pump

def tracking_noise(setup, folder, vctrl, vddr, code):
    """Header noise into VDDR with the tuning leg's gm, and the pump's and header_bias's noise into VCTRL.

    The pump has UP and DN both on, as during the PFD's reset pulse in lock, with INJ_EN high
    (pump) and, in a deck of its own, low (pump_off); header_bias has TRACK_EN high, as in lock.
    """
    vdd = setup.corner.vdd
    bits = pump.code_bits(code)
    supplies = (f"vdd vdd 0 dc {vdd}\nvon on 0 dc {vdd}\nvoff off 0 dc 0\n"
                f"vicp0 icp0 0 dc {vdd * bits['icp0']}\nvicp1 icp1 0 dc {vdd * bits['icp1']}\n")
    body = (supplies + "xh vctrl vddr vdd header\n"
            "xhb on vctrl vdd 0 header_bias\n"
            "xcp on off on off on icp0 icp1 vctrl vdd 0 charge_pump\n")
    devices = {"vddr": subckt_devices("header", "xh"),
               "vctrl": subckt_devices("charge_pump", "xcp") + subckt_devices("header_bias", "xhb")}
    points = [{"vctrl": vctrl, "vddr": vddr}, {"vctrl": vctrl + 2e-3, "vddr": vddr},
              {"vctrl": vctrl - 2e-3, "vddr": vddr}]
    rows, result = frozen_run(setup, folder, "tracking_noise", body, ("vctrl", "vddr"), points,
                              ("vddr", "vctrl"), devices)
    gm = abs(rows[1]["current"]["vddr"] - rows[2]["current"]["vddr"]) / 4e-3
    noise = rows[0]["noise"]
    cpu = result.cpu_s

    def total(noise, node, prefix):
        white = sum(value[0] for device, value in noise[node].items() if device.startswith(prefix))
        flicker = sum(value[1] for device, value in noise[node].items() if device.startswith(prefix))
        return white, flicker

    # The idle big leg's inner nodes have no DC path at ff_m40c, where this operating point
    # has failed. The injection-on figure does not need it, so a failure leaves pump_off None.
    off_body = supplies + "xcq on off on off off icp0 icp1 vctrl vdd 0 charge_pump\n"
    try:
        off_rows, off_result = frozen_run(setup, folder, "tracking_noise_off", off_body, ("vctrl",),
                                          [{"vctrl": vctrl}], ("vctrl",),
                                          {"vctrl": subckt_devices("charge_pump", "xcq")})
        pump_off = total(off_rows[0]["noise"], "vctrl", "n.xcq.")
        cpu += off_result.cpu_s
    except spice.SimulationError:
        pump_off = None

    return {"header": total(noise, "vddr", "n.xh."), "pump": total(noise, "vctrl", "n.xcp."),
            "pump_off": pump_off, "header_bias": total(noise, "vctrl", "n.xhb."), "gm_header": gm,
            "header_current": rows[0]["current"]["vddr"], "cpu_s": cpu}
