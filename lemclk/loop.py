"""Closed-loop runs of lemclk: the settling run and the two transistor runs."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lemclk import measure, spice
from lemclk.spice import CIRCUITS, ROOT, SimulationError

BEHAVIOURAL = ROOT / "behavioural"
F_REF = 250e6
MODE_BITS = {10: (0, 0), 12: (1, 0), 16: (0, 1)}
WAVES = ["ref_in", "reft", "fbt", "s1p", "s1r", "s4n", "clk_out", "dqs_out", "vctrl", "i_vdd",
         "samp_q", "sel", "up", "dn", "ref_r"]
VECTORS = {"ref_in": "v(ref_in)", "clk_out": "v(clk_out)", "dqs_out": "v(dqs_out)", "i_vdd": "i(vdd)",
           "samp_q": "v(samp_q)", "vddr": "v(xcore.xring.vddr)", "vddref": "v(xcore.xring.vddref)"}
# pump bias nodes printed for the bias drift, where the pump has them
BIAS_NODES = ("vbp", "vbn")
# the sampler's buffered inputs, stage 1 and its replica
SAMPLER_NODES = ("s1_buf", "s1r_buf")
# the sampler's decision is read this long after each reference edge
DECISION_DELAY = 0.5e-9


@dataclass
class Start:
    """Where a closed-loop run starts: band, trim, VCTRL, OFS and ICP codes and the mode.

    The first reference edge is held on the ring by START. Injection comes on before edge
    free_cycles + 1, which is the first analysed cycle. With trim_after set, TRIM changes to
    that code half a reference period before analysed cycle step_cycle. vddref, where set,
    is VDDREF's level at t = 0 in a transistor run (see vddref_start).
    """
    band: int
    trim: int
    vctrl: float
    ofs: int = 16
    icp: int = 0
    n: int = 16
    f_out: float = 4e9
    cycles: int = 10
    free_cycles: int = 0
    trim_after: int = None
    step_cycle: int = 0
    vddref: float = None


@dataclass
class Trajectory:
    """Per reference cycle figures of one closed-loop run."""
    name: str
    ref_edges: np.ndarray
    errors: np.ndarray          # FB minus REF at the PFD inputs, s
    vctrl: np.ndarray           # at each REF edge, V
    counts: list                # S1P rising edges in each reference period
    offsets: np.ndarray         # injected S1P minus free-running S1R edge, s
    power_w: float
    spur_dbc: float
    cpu_s: float
    steps: int
    devices: int
    extra: dict = field(default_factory=dict)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def timing(start, vdd):
    """Times of the start-up sequence, from the first reference edge."""
    t_ref = 1 / F_REF
    # the reference runs one period under START before the edge that starts the ring, as it
    # does through a chip's reset; that earlier edge arms the replica select gate
    lead = 0.7e-9
    first = lead + t_ref
    edge = first + 10e-12
    last = first + (start.free_cycles + start.cycles) * t_ref
    times = {
        "tref": t_ref,
        "tlead": lead,
        "tfirst": first,
        # START falls once the first injected edge has passed stage 1 and before the ring's
        # own next edge reaches it; at 50 ps it fell while REF_R rose and bent the first period
        "tstart": edge + 130e-12,
        # RSTB rises under START before the leading reference edge, whose ring edge is then
        # the divider's first count, so that the window holds the ring edge at the reference
        # edge after the first. A divider still held in reset after START has fallen would
        # open a window at once.
        "trstb": 0.2e-9,
        # injection on while the PFD is idle, after the first edge's pulses
        "tinj": edge + 0.8e-9 + start.free_cycles * t_ref,
        "tstop": last + DECISION_DELAY + 0.1e-9,
        "tstep": 2 * (last + t_ref),
    }
    if start.trim_after is not None:
        if not 1 <= start.step_cycle < start.cycles:
            raise ValueError(f"step_cycle {start.step_cycle} lies outside the run's {start.cycles} cycles")
        # mid-period, where neither FB nor the PFD is busy
        times["tstep"] = first + (start.free_cycles + 1 + start.step_cycle - 0.5) * t_ref
    return times


# VDDREF's filter

@dataclass(frozen=True)
class RefSupply:
    tau_s: float        # filter resistance times both capacitors
    vdd_share: float    # the capacitor to VDD over both


SCALED = re.compile(r"^\{\s*([0-9.]+(?:e[+-]?\d+)?)\s*\*\s*(rscale|cscale)\s*\}$", re.IGNORECASE)


def scaled_value(text, params):
    """A passive's value written {number*rscale} or {number*cscale}, at the corner's scale."""
    match = SCALED.match(text.strip())
    if not match:
        raise SimulationError(f"ref_supply value {text!r} is not written {{number*rscale}} or {{number*cscale}}")
    scale = params.get(match.group(2).lower())
    if scale is None:
        raise SimulationError(f"the corner has no {match.group(2)}")
    return float(match.group(1)) * float(scale)


def ref_supply_filter(netlist_text, params):
    """VDDREF's time constant and its capacitors' share to VDD, from the ref_supply subcircuit."""
    match = re.search(r"^\.subckt\s+ref_supply\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends",
                      netlist_text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("the netlist has no ref_supply subcircuit")
    vddr, vddref, vdd, vss = (name.lower() for name in match.groups()[:4])
    resistance, up, down = 0.0, 0.0, 0.0
    for line in spice.logical_lines(match.group(5)):
        words = line.split("$")[0].split()
        if len(words) < 4 or words[0][0].lower() not in "rc":
            continue
        nodes = {words[1].lower(), words[2].lower()}
        value = scaled_value(" ".join(words[3:]), params)
        if words[0][0].lower() == "r" and nodes == {vddr, vddref}:
            resistance = 1 / (1 / resistance + 1 / value) if resistance else value
        elif words[0][0].lower() == "c" and nodes == {vddref, vdd}:
            up += value
        elif words[0][0].lower() == "c" and nodes == {vddref, vss}:
            down += value
    if not (resistance > 0 and up + down > 0):
        raise SimulationError("ref_supply has no filter resistor from VDDR and capacitor on VDDREF")
    return RefSupply(resistance * (up + down), up / (up + down))


def vddref_settled(run, tau_s, first=2):
    """VDDREF's settled level from a run's cycle means, and its distance from the first cycle.

    VDDREF follows its filter, C dV/dt = (VDDR - V)/R - I, and the shaper's current I hardly
    moves with V, so the level it settles to is V + tau dV/dt, from the line through the cycle
    means from cycle first on.
    """
    means = np.asarray(run.extra.get("vddref", []), dtype=float)[first:]
    if means.size < 3 or not np.all(np.isfinite(means)):
        raise SimulationError(f"{run.name}: fewer than three VDDREF cycle means from cycle {first}")
    t_ref = 1 / F_REF
    times = np.arange(means.size) * t_ref
    slope, level = np.polyfit(times, means, 1)
    settled = level + slope * times.mean() + tau_s * slope
    return float(settled), float(settled - run.extra["vddref"][0])


def start_from_deck(folder, f_out=4e9):
    """The Start that wrote a run folder's deck, read back from its .param lines."""
    deck = Path(folder) / "deck.sp"
    if not deck.is_file():
        raise SimulationError(f"missing deck {deck}")
    values = {key.lower(): float(value) for key, value in
              re.findall(r"^\.param\s+(\w+)=(\S+)\s*$", deck.read_text(), flags=re.MULTILINE)}

    def code(prefix, width):
        return sum(int(values[f"{prefix}{k}"]) << k for k in range(width))

    n = {bits_: n for n, bits_ in MODE_BITS.items()}[(int(values["m0"]), int(values["m1"]))]
    t_ref = values["tref"]
    edge = values["tfirst"] + 10e-12
    free = round((values["tinj"] - edge - 0.8e-9) / t_ref)
    cycles = round((values["tstop"] - DECISION_DELAY - 0.1e-9 - values["tfirst"]) / t_ref) - free
    start = Start(code("b", 4), code("t", 5), values["vctrl0"], ofs=code("o", 5), icp=code("c", 2), n=n,
                  f_out=f_out, cycles=cycles, free_cycles=free)
    if values["tstep"] < values["tstop"]:
        start.trim_after = code("u", 5)
        start.step_cycle = round((values["tstep"] - values["tfirst"]) / t_ref + 0.5) - free - 1
    return start


def nodes_in(netlist_text, subckt, wanted):
    """Those of the wanted nodes that the named subcircuit of a netlist has, in their order."""
    match = re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends", netlist_text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        return []
    words = set(re.findall(r"\w+", match.group(1).lower()))
    return [node for node in wanted if node in words]


def bias_nodes(netlist_text):
    """Pump bias nodes of BIAS_NODES that the charge_pump subcircuit has."""
    return nodes_in(netlist_text, "charge_pump", BIAS_NODES)


def sampler_nodes(netlist_text):
    """The buffered crossings that the sampler compares, where the core has them."""
    return nodes_in(netlist_text, "lemclk_core", SAMPLER_NODES)


def wave_names(behavioural=False, biases=()):
    names = list(WAVES)
    if not behavioural:
        names += ["vddr", "vddref"]
        names += list(biases)
    return names


def vector(name):
    if name in VECTORS:
        return VECTORS[name]
    if name in BIAS_NODES:
        return f"v(xcore.xpump.{name})"
    return f"v(xcore.{name})"


def deck_text(start, vdd, core="lemclk_core", tmax=3e-12, waves=None):
    """The loop deck for a start."""
    params = {"vctrl0": f"{start.vctrl:.6f}", "tmax": tmax}
    after = start.trim if start.trim_after is None else start.trim_after
    for index, bit in enumerate(bits(start.band, 4)):
        params[f"b{index}"] = bit
    for index, (bit, bit_after) in enumerate(zip(bits(start.trim, 5), bits(after, 5))):
        params[f"t{index}"] = bit
        params[f"u{index}"] = bit_after
    for index, bit in enumerate(bits(start.ofs, 5)):
        params[f"o{index}"] = bit
    for index, bit in enumerate(bits(start.icp, 2)):
        params[f"c{index}"] = bit
    params["m0"], params["m1"] = MODE_BITS[start.n]
    times = timing(start, vdd)
    params.update({key: f"{value:.6e}" for key, value in times.items()})
    text = spice.deck("loop", **params)
    if core != "lemclk_core":
        text = re.sub(r"\blemclk_core\s*$", core, text, count=1, flags=re.MULTILINE)
    if start.vddref is not None and core in ("lemclk_core", "lemclk_core_held"):
        text, count = re.subn(r"^(\.ic .*)$", rf"\1 v(xcore.xring.vddref)={start.vddref:.6f}", text, count=1,
                              flags=re.MULTILINE)
        if count != 1:
            raise SimulationError("benches/loop.sp has no .ic line")
    names = wave_names(core != "lemclk_core") if waves is None else waves
    vectors = " ".join(vector(name) for name in names)
    text, count = re.subn(r"^wrdata waves\.txt .*$", "wrdata waves.txt " + vectors, text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("benches/loop.sp has no 'wrdata waves.txt' line")
    # Only the written vectors are kept: a run otherwise holds every node at every step in
    # memory (173 MB against 27 MB after run B's first 6072 steps), and the waves are the same.
    text, count = re.subn(r"^\.control\s*$", lambda match: f".save {vectors}\n.control", text, count=1,
                          flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("benches/loop.sp has no .control line")
    return text


def names_in_deck(folder):
    """Wave names of the wrdata line of a run folder's deck, in order."""
    deck = Path(folder) / "deck.sp"
    if not deck.is_file():
        raise SimulationError(f"missing deck {deck}")
    match = re.search(r"^wrdata waves\.txt (.*)$", deck.read_text(), flags=re.MULTILINE)
    if not match:
        raise SimulationError(f"{deck} has no wrdata line")
    names = []
    for item in match.group(1).split():
        inner = re.fullmatch(r"([vi])\((.*)\)", item)
        if not inner:
            raise SimulationError(f"{deck}: unexpected vector {item!r}")
        node = inner.group(2).split(".")[-1]
        names.append(f"i_{node}" if inner.group(1) == "i" else node)
    return names


def behavioural_core(folder, fit, window_threshold):
    """The core with the behavioural ring and divider, written into the run folder."""
    text = (CIRCUITS / "lemclk_core.sp").read_text()
    ring_params = " ".join(f"{key}={fit[key]:.6e}" for key in ("f0", "f1", "f2", "v0", "vddr", "kappa"))
    text = text.replace(".subckt lemclk_core ", ".subckt lemclk_core_settle ")
    text = text.replace(".ends lemclk_core", ".ends lemclk_core_settle")
    text, count_ring = re.subn(r"^(Xring .*) ring[ \t]*$", rf"\1 ring_behav {ring_params}", text,
                               flags=re.MULTILINE)
    text, count_divider = re.subn(r"^(Xdivider .*) divider[ \t]*$",
                                  rf"\1 divider_behav vth={window_threshold:.4f}", text,
                                  flags=re.MULTILINE)
    if count_ring != 1 or count_divider != 1:
        raise SimulationError("lemclk_core.sp no longer has one Xring and one Xdivider line")

    # The buffers, the window pair and the sampler are outside the loop. They are left out of
    # the settling run to save CPU, and their outputs are tied off; the behavioural ring's
    # speed is scaled in place, so their input load on the ring nodes is not lost.
    text, count_out = re.subn(r"^X(clk|dqs|buf_s1|buf_en|dummy3|sampler) .*\b(\w+) VDD VSS (out_buf|out_buf_load|bb_sampler)[ \t]*$",
                              r"R\1_tie \2 VSS 1e9", text, flags=re.MULTILINE)
    text, count_pair = re.subn(r"^Xwin_pair \w+ (\w+) (\w+) VDD VSS win_pair[ \t]*$",
                               r"Rwin_pair_tie_p \1 VSS 1e9\nRwin_pair_tie_n \2 VSS 1e9", text, flags=re.MULTILINE)
    if count_out != 6 or count_pair != 1:
        raise SimulationError(f"lemclk_core.sp has {count_out} of the 6 buffer and sampler lines "
                              f"and {count_pair} of the 1 window pair line")
    path = Path(folder).resolve() / "lemclk_core_settle.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* generated by lemclk/loop.py from circuits/lemclk_core.sp\n"
                    f".include {BEHAVIOURAL / 'ring_behav.sp'}\n"
                    f".include {BEHAVIOURAL / 'divider_behav.sp'}\n" + text)
    return path


def step_limit(corner):
    """At ff_m40c a 3 ps step limit can stop a run at a reference edge ("timestep too
    small"), and with the two-stage REF shaper 2 ps stopped the probe, a secant, a refine and
    the B and A run there too (singular matrices at the sampler's trim-load inner nodes), each
    of which ran through at 1.33 ps, so ff_m40c starts there. Since the sampler reads the
    buffered crossings, the tt_25c decks stop the same way at 3 ps in the first window after an
    injected edge, with trapezoidal or Gear steps and with rshunt at 1 Tohm or 10 Gohm, and run
    through at 2 ps. ss_125c keeps 3 ps."""
    if corner.process == "ss":
        return 3e-12
    return 4e-12 / 3 if corner.process == "ff" else 2e-12


# The behavioural decks stopped with "timestep too small" at 3 and 2 ps limits at tt_25c, and at
# 2 ps at ff_m40c, in the CI run of the reworked loop bench, and ran through at 1.33 ps, so they
# start there. Signoff voids a bench whose output shows an ngspice error, even a retried one.
BEHAVIOURAL_STEP = 4e-12 / 3


def settle_text(folder, start, corner, fit, vth, tmax=None):
    core = behavioural_core(folder, fit, vth)
    title, _, body = deck_text(start, corner.vdd, core="lemclk_core_settle",
                               tmax=tmax or step_limit(corner)).partition("\n")
    return f"{title}\n.include {core}\n{body}"


CALIBRATION_CYCLES = 4


def behavioural_fit(setup, folder, start, points, vth, line):
    """Tuning of the behavioural ring, fitted to the transistor ring and scaled in place.

    points holds (vctrl, frequency, vddr) of the transistor ring bench in the run's band;
    a quadratic through them gives the curvature. line, the (slope, offset) of the
    transistor core's tuning line in the loop, gives the value and slope at the start
    VCTRL, so that the fit carries the loads of the loop. A short run of the settling deck
    with injection off then gives the behavioural ring's own frequency in the middle of each
    reference period, where the PFD is idle, and its speed is scaled to the line there.
    Injection stays off so that a ring far off in speed cannot upset the window.
    """
    folder = Path(folder)
    vctrls = np.array([p[0] for p in points])
    freqs = np.array([p[1] for p in points])
    v0 = float(start.vctrl)
    f2 = float(np.polyfit(vctrls - v0, freqs, 2)[0])
    slope, offset = line
    fit = {"f0": offset + slope * v0, "f1": slope, "f2": f2, "v0": v0,
           "vddr": float(np.mean([p[2] for p in points])), "kappa": 4.88}
    calibration = Start(**{**start.__dict__, "cycles": 1, "free_cycles": CALIBRATION_CYCLES,
                           "trim_after": None})
    run = run_loop(setup, folder / "calibration", calibration, "behavioural calibration", fit, vth)
    freqs = run.extra["ring_freq_before"][1:]
    keep = np.asarray(run.extra["pfd_idle_before"][1:], dtype=bool) & np.isfinite(freqs)
    if not np.any(keep):
        raise SimulationError("behavioural calibration: no cycle with an idle PFD and a free-running stretch")
    vctrl = run.extra["ring_vctrl_before"][1:][keep]
    wanted = offset + slope * vctrl
    fit["kappa"] *= float(np.mean(wanted / freqs[keep]))
    fit["calibration_cpu_s"] = run.cpu_s
    fit["calibration_cycles"] = int(keep.sum())
    return fit


RUN_ATTEMPTS = 3


def run_loop(setup, folder, start, name, settle_fit=None, vth=0.25):
    """One closed-loop run; settle_fit switches to the behavioural ring and divider.

    A run that stops with "timestep too small" is run again with two thirds of the step
    limit, at most twice. The trim delay's loads, with source and drain on one node, now and
    then leave an internal node singular at one time point (about one run in three of the
    settling deck at tt_25c), and a different time grid steps past it. In the CI run of the
    60-cycle settling deck at tt_25c the 2 ps retry stopped too, at the behavioural divider's
    output bridge.
    """
    folder = Path(folder)
    vdd = setup.corner.vdd
    stop = timing(start, vdd)["tstop"]
    tmax = step_limit(setup.corner) if settle_fit is None else BEHAVIOURAL_STEP
    for attempt in range(RUN_ATTEMPTS):
        run_folder = folder if attempt == 0 else folder / f"retry{attempt}"
        if settle_fit is None:
            # the deck includes circuits/lemclk_core.sp itself, so its nodes come from there
            text = deck_text(start, vdd, tmax=tmax, waves=transistor_waves(setup))
        else:
            text = settle_text(run_folder, start, setup.corner, settle_fit, vth, tmax=tmax)
        try:
            result = spice.run(setup, text, run_folder, stop_time=stop)
            break
        except SimulationError as error:
            if attempt == RUN_ATTEMPTS - 1 or "timestep too small" not in str(error).lower():
                raise
            print(f"# {name}: {error}; run again with a {tmax * 2 / 3 * 1e12:.1f} ps step limit")
            tmax *= 2 / 3
    return analyse(result, start, vdd, name, settling=settle_fit is not None)


def per_cycle_mean(time_axis, values, edges, period):
    return np.array([float(np.mean(values[(time_axis >= edge) & (time_axis < edge + period)]))
                     for edge in edges])


def analyse(result, start, vdd, name, settling=False):
    time_axis, columns = result.waves()
    # event-driven parts of the settling run repeat time points: keep the last of each
    keep = np.append(np.diff(time_axis) > 0, True)
    time_axis, columns = time_axis[keep], columns[keep]
    names = names_in_deck(result.folder)
    if columns.shape[1] != len(names):
        raise SimulationError(f"{name}: expected {len(names)} waves, found {columns.shape[1]}")
    wave = dict(zip(names, columns.T))
    t_ref = 1 / F_REF
    half = vdd / 2
    times = timing(start, vdd)
    ref_edges = measure.crossings(time_axis, wave["ref_in"], half, "rise")
    ref_edges = ref_edges[ref_edges > times["tfirst"]]
    reft = measure.crossings(time_axis, wave["reft"], half, "rise")
    fbt = measure.crossings(time_axis, wave["fbt"], half, "rise")
    swing = np.percentile(wave["s1p"][time_axis > ref_edges[0]], [2, 98])
    ring_mid = float(np.mean(swing))
    s1p = measure.crossings(time_axis, wave["s1p"], ring_mid, "rise")
    s1r = measure.crossings(time_axis, wave["s1r"], ring_mid, "rise")

    # closed-loop cycles start at the first reference edge with injection on
    t_inj = times["tinj"]
    cycles = ref_edges[ref_edges > t_inj]
    if len(cycles) < start.cycles:
        raise SimulationError(f"{name}: {len(cycles)} reference edges after injection on, "
                              f"expected {start.cycles}")
    cycles = cycles[:start.cycles]
    # PFD error per cycle; a cycle with no FB edge within half a period is NaN
    pfd_ref = np.array([reft[np.argmin(abs(reft - edge))] for edge in cycles])
    errors = np.full(len(pfd_ref), np.nan)
    for index, edge in enumerate(pfd_ref):
        near = fbt[np.abs(fbt - edge) < 0.5 * t_ref]
        if len(near) == 1:
            errors[index] = near[0] - edge
        elif len(near) > 1:
            # more than one window in a reference period: the divider has lost the reference
            print(f"# {name}: {len(near)} FB edges in reference cycle {index}")
    vctrl = np.interp(cycles, time_axis, wave["vctrl"])
    counts = measure.count_per_window(s1p, ref_edges[ref_edges > t_inj - t_ref])
    counts = counts[:start.cycles]

    # injected edge against the replica's free-running edge, in each injection cycle, and
    # SEL's lead on the REF_R edge that it lets in
    offsets, leads, delays, injected_edges = [], [], [], []
    sel = measure.crossings(time_axis, wave["sel"], half, "rise")
    ref_r = measure.crossings(time_axis, wave["ref_r"], ring_mid, "rise")
    for edge in cycles:
        injected = s1p[(s1p > edge) & (s1p < edge + 1 / start.f_out)]
        free = s1r[np.abs(s1r - injected[0]) < 0.5 / start.f_out] if len(injected) else s1r[:0]
        injected_edges.append(injected[0] if len(injected) else np.nan)
        if len(injected) and len(free):
            offsets.append(injected[0] - free[np.argmin(abs(free - injected[0]))])
        else:
            offsets.append(np.nan)
        reshaped = ref_r[(ref_r > edge) & (ref_r < edge + 1 / start.f_out)]
        opened = sel[(sel > edge - 0.5 * t_ref) & (sel < injected[0])] if len(injected) else sel[:0]
        if len(injected) and len(reshaped) and len(opened):
            leads.append(reshaped[0] - opened[-1])
            delays.append(injected[0] - reshaped[0])
        else:
            leads.append(np.nan)
            delays.append(np.nan)

    # The offset is taken where the sampler sees it, at the buffered crossings, when the run
    # has them; S1P's own offset is kept beside it.
    offsets = np.array(offsets)
    s1p_offsets = None
    if all(node in wave for node in SAMPLER_NODES):
        s1p_offsets = offsets
        offsets = buffered_offsets(time_axis, wave["s1_buf"], wave["s1r_buf"], cycles, half, start.f_out)

    # the run B part: the last 20 cycles before a TRIM step, or the 20 whole reference periods
    # that end at the run's last analysed edge
    end = start.step_cycle if start.trim_after is not None else start.cycles - 1
    extra = {"b_cycles": (max(0, end - 20), end)}
    if s1p_offsets is not None:
        extra["s1p_offsets"] = s1p_offsets
    power = np.nan
    spur = np.nan
    if end >= 21 and not settling:
        first, stop = cycles[end - 20], cycles[end - 20] + 20 * t_ref
        window = (time_axis >= first) & (time_axis <= min(stop, time_axis[-1]))
        supply = -wave["i_vdd"][window] * vdd
        power = float(np.trapezoid(supply, time_axis[window]) /
                      (time_axis[window][-1] - time_axis[window][0]))
        clk = measure.crossings(time_axis, wave["clk_out"], half, "rise")
        last = clk[(clk >= first) & (clk < stop)]
        try:
            spur = measure.spur_dbc(last, F_REF)
        except measure.MeasureError as error:
            # an output off the reference harmonic has no reference spur to give
            print(f"# {name}: no spur: {error}")
        window_edges = cycles[end - 20:end]
        try:
            extra["clk_injected_period_s"] = injected_period(last, np.array(injected_edges[end - 20:end]))
        except measure.MeasureError as error:
            print(f"# {name}: no injected CLK_OUT period: {error}")
        for node in ("vctrl", "vddr"):
            if node in wave:
                extra[f"{node}_ripple"] = ripple(time_axis, wave[node], window_edges, t_ref, start.n)

    # the PFD's pulses under START and from its fall to the second analysed cycle
    for kind in ("up", "dn"):
        if kind in wave:
            extra[f"{kind}_under_start_s"] = longest_pulse(time_axis, wave[kind], half, 0.0, times["tstart"])
            extra[f"{kind}_after_start_s"] = longest_pulse(time_axis, wave[kind], half, times["tstart"],
                                                           cycles[min(1, len(cycles) - 1)])

    # sampler decision of each cycle, held after its injected edge
    decisions = (np.interp(cycles + DECISION_DELAY, time_axis, wave["samp_q"]) > half).astype(int)
    extra["decisions"] = decisions
    extra["sel_lead"] = np.array(leads)
    extra["inject_delay"] = np.array(delays)
    extra.update(free_running(time_axis, wave, s1p, cycles, vdd, start.f_out))
    # the reference periods before injection comes on, from the first edge
    before = free_running(time_axis, wave, s1p, ref_edges[:start.free_cycles + 2], vdd, start.f_out)
    extra.update({f"{key}_before": value for key, value in before.items()})
    extra["supply_ua"] = -per_cycle_mean(time_axis, wave["i_vdd"], cycles[:-1], t_ref) * 1e6
    for node in ["vddr", "vddref", *BIAS_NODES]:
        if node in wave:
            extra[node] = per_cycle_mean(time_axis, wave[node], cycles[:-1], t_ref)

    return Trajectory(name, cycles, errors, vctrl, counts, np.array(offsets), power, spur,
                      result.cpu_s, result.steps, result.devices, extra)


def buffered_offsets(time_axis, buffered, replica, cycles, level, f_out):
    """Stage 1's buffered rise after each reference edge less the replica's nearest buffered
    rise (s), NaN where either is missing. The buffer adds about 40 ps, so the rise is looked
    for within a ring period and a half of the edge."""
    rises = measure.crossings(time_axis, buffered, level, "rise")
    free = measure.crossings(time_axis, replica, level, "rise")
    offsets = []
    for edge in cycles:
        own = rises[(rises > edge) & (rises < edge + 1.5 / f_out)]
        near = free[np.abs(free - own[0]) < 0.5 / f_out] if len(own) else free[:0]
        offsets.append(own[0] - near[np.argmin(abs(near - own[0]))] if len(near) else np.nan)
    return np.array(offsets)


def longest_pulse(time_axis, wave, level, begin, end):
    """The longest stretch of wave above level that overlaps [begin, end], in s (0 if none)."""
    high = np.asarray(wave) > level
    longest = 0.0
    edges = np.flatnonzero(np.diff(high.astype(int))) + 1
    bounds = np.concatenate(([0], edges, [len(high)]))
    for first, stop in zip(bounds[:-1], bounds[1:]):
        if not high[first]:
            continue
        t_on, t_off = time_axis[first], time_axis[stop - 1]
        if t_off >= begin and t_on <= end:
            longest = max(longest, float(t_off - t_on))
    return longest


def injected_period(clk_rises, injected_edges):
    """CLK_OUT's period that ends at its first rise after each injected S1P edge, less the
    mean period of the train, averaged over the injected edges (s)."""
    clk_rises = np.asarray(clk_rises, dtype=float)
    if clk_rises.size < 3 or np.any(np.diff(clk_rises) <= 0):
        raise measure.MeasureError("CLK_OUT needs three or more increasing rises")
    mean_period = (clk_rises[-1] - clk_rises[0]) / (clk_rises.size - 1)
    deviations = []
    for edge in np.asarray(injected_edges, dtype=float):
        if not np.isfinite(edge):
            raise measure.MeasureError("a window cycle without an injected edge")
        after = int(np.searchsorted(clk_rises, edge, side="right"))
        if not 1 <= after < clk_rises.size:
            continue
        deviations.append(clk_rises[after] - clk_rises[after - 1] - mean_period)
    if not deviations:
        raise measure.MeasureError("no injected edge inside the CLK_OUT train")
    return float(np.mean(deviations))


def ripple(time_axis, values, edges, period, n, points=32):
    """The part of a wave that repeats once a reference period and not once a ring period.

    The wave's mean profile over a reference period, from each edge on, is taken across the
    edges, and its mean over the n ring periods inside it (the ring's own ripple, the same in
    every ring period, which makes no reference spur) is taken out. Returns that part's
    peak-to-peak (in the wave's unit) and the peak-to-peak of its running integral (unit times
    seconds). A frequency that follows the wave with gain K moves the output's edges by K times
    that integral over f_out in a pattern that repeats once a reference period.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 1 or edges[-1] + period > time_axis[-1] or edges[0] < time_axis[0]:
        raise SimulationError("the ripple's reference periods lie outside the run")
    if not n >= 1:
        raise SimulationError(f"ripple needs the ring periods in a reference period, not {n}")
    total = n * points
    grid = np.arange(total) * period / total
    profile = np.mean([np.interp(edge + grid, time_axis, values) for edge in edges], axis=0)
    ring_part = np.tile(profile.reshape(n, points).mean(axis=0), n)
    about = profile - ring_part
    integral = np.concatenate(([0.0], np.cumsum((about[1:] + about[:-1]) / 2) * period / total))
    return float(np.ptp(about)), float(np.ptp(integral))


def free_running(time_axis, wave, s1p, cycles, vdd, f_out):
    """The ring's own frequency in each cycle, between the injected edge and the next
    reference edge, with the mean VCTRL there and whether the PFD was idle throughout.

    With injection on the pump acts only just after each reference edge, so the middle of
    the cycle shows the ring running free at a steady VCTRL, with every load of the loop.
    """
    period = 1 / f_out
    freqs, vctrls, idle = [], [], []
    for edge in cycles[:-1]:
        span = s1p[(s1p > edge + 2 * period) & (s1p < edge + 1 / F_REF - period)]
        if len(span) < 4:
            freqs.append(np.nan)
            vctrls.append(np.nan)
            idle.append(False)
            continue
        inside = (time_axis >= span[0]) & (time_axis <= span[-1])
        freqs.append(measure.frequency(span))
        vctrls.append(float(np.mean(wave["vctrl"][inside])))
        idle.append(bool(np.max(wave["up"][inside]) < vdd / 2 and np.max(wave["dn"][inside]) < vdd / 2))
    return {"ring_freq": np.array(freqs), "ring_vctrl": np.array(vctrls), "pfd_idle": np.array(idle)}


def tuning_line(runs, first=1):
    """VCTRL for f_out, the slope (Hz/V) and the frequency at a VCTRL, from the free-running
    stretches of closed-loop runs (cycles with an idle PFD, from first on)."""
    vctrls, freqs = [], []
    for run in runs:
        keep = np.asarray(run.extra["pfd_idle"][first:], dtype=bool)
        vctrls += list(np.asarray(run.extra["ring_vctrl"][first:])[keep])
        freqs += list(np.asarray(run.extra["ring_freq"][first:])[keep])
    vctrls, freqs = np.array(vctrls), np.array(freqs)
    good = np.isfinite(vctrls) & np.isfinite(freqs)
    if good.sum() < 2 or np.ptp(vctrls[good]) < 50e-6:
        raise SimulationError("too few free-running stretches, or too little VCTRL spread, for a tuning line")
    slope, offset = np.polyfit(vctrls[good], freqs[good], 1)
    if not slope < 0:
        raise SimulationError(f"the free-running ring does not slow as VCTRL rises ({slope / 1e9:.3g} GHz/V)")
    return slope, offset


def lock_verdict(trajectory, n, tolerance=1.5e-12, settled_needed=True, least_error=0.5e-12, last=5,
                 reference=None, first=0):
    """Right count every cycle, each VCTRL step pulls towards the settled error, and the
    error settles, judged on the cycles from first on.

    The settled error is reference where it is known (the equilibrium before a TRIM step),
    otherwise the error's own value over its last cycles, never a fitted final value.
    Settled means the last cycles lie within tolerance of one another and have stopped
    moving: their first-to-last change is under a quarter of the tolerance. The sign test
    also fails a run whose last cycles move more than its first, which is diverging, and
    cycles within least_error of the settled error carry no sign to judge. A cycle with no
    FB edge fails the verdict.
    """
    errors = np.asarray(trajectory.errors[first:], dtype=float)
    counts = trajectory.counts[first:]
    if errors.size < last + 1 or not np.all(np.isfinite(errors)):
        return measure.LockCheck(False, False, False, False)
    tail = errors[-last:]
    own = float(np.mean(tail))
    settled = bool(np.ptp(tail) <= tolerance and abs(tail[-1] - tail[0]) <= tolerance / 4)
    centre = own if reference is None else float(reference)
    steps = np.diff(trajectory.vctrl[first:])
    pairs = [(error, step) for error, step in zip(errors[:-1] - centre, steps) if abs(error) >= least_error]
    if not pairs:
        pairs = [(1.0, -1.0)]
    verdict = measure.lock_check(counts, n, errors, tolerance, pairs)
    converging = abs(tail[-1] - tail[0]) < abs(errors[last - 1] - errors[0]) or np.ptp(errors) <= tolerance
    sign_ok = verdict.correction_sign_ok and bool(converging)
    locked = verdict.right_count and sign_ok and (settled or not settled_needed)
    return measure.LockCheck(verdict.right_count, settled, sign_ok, locked)


def settled_value(values):
    """Final value and per-cycle ratio of a first-order settling sequence a + b*r**k.

    The injection-on loop is first order, so its error and VCTRL settle geometrically. A
    sequence too short or too flat to fit is taken as settled at its mean of the last three.
    """
    values = np.asarray(values, dtype=float)
    cycles = np.arange(values.size)
    finite = np.isfinite(values)
    if not np.any(finite):
        raise ValueError("no finite value to fit")
    values, cycles = values[finite], cycles[finite]
    fallback = float(np.mean(values[-3:])), 0.0
    if values.size < 4 or np.ptp(values) == 0:
        return fallback
    best = None
    for ratio in np.linspace(0.3, 0.995, 140):
        basis = np.vstack([np.ones(cycles.size), ratio ** cycles]).T
        coefficients, residual, *_ = np.linalg.lstsq(basis, values, rcond=None)
        error = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, float(coefficients[0]), float(ratio))
    return best[1], best[2]


# Held runs: the PFD held idle, so that VCTRL stays where the filter was charged

def held_core(folder):
    """lemclk_core with its PFD's enable tied low, written into folder: the pump then gives no
    charge, and the header bias, whose preset switch also follows TRACK_EN, stays off."""
    text = (CIRCUITS / "lemclk_core.sp").read_text()
    text = text.replace(".subckt lemclk_core ", ".subckt lemclk_core_held ")
    text = text.replace(".ends lemclk_core", ".ends lemclk_core_held")
    text, count = re.subn(r"^(Xpfd \w+ \w+) TRACK_EN ", r"\1 VSS ", text, flags=re.MULTILINE)
    if count != 1 or ".subckt lemclk_core_held " not in text:
        raise SimulationError("lemclk_core.sp no longer has one Xpfd line with TRACK_EN third")
    path = Path(folder).resolve() / "lemclk_core_held.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* generated by lemclk/loop.py from circuits/lemclk_core.sp: PFD held idle\n" + text)
    return path


def held_deck(start, vdd, core_path, tmax, injection, waves):
    """The loop deck on the held core, with injection on from its usual time or never."""
    text = deck_text(start, vdd, core="lemclk_core_held", tmax=tmax, waves=waves)
    if not injection:
        text = injection_off(text)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {core_path}\n{body}"


def injection_off(text):
    """A loop deck with INJ_EN held low for the whole run."""
    text, count = re.subn(r"^Vinj inj_src 0 .*$", "Vinj inj_src 0 0", text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("benches/loop.sp has no Vinj line")
    return text


def transistor_waves(setup):
    """The waves of a transistor loop deck: the usual ones, the bias nodes and the sampler's inputs."""
    extras = (bias_nodes(Path(setup.netlist).read_text())
              + sampler_nodes((CIRCUITS / "lemclk_core.sp").read_text()))
    return wave_names(biases=extras)


def held_run(setup, folder, start, injection, name):
    folder = Path(folder)
    core_path = held_core(folder)
    text = held_deck(start, setup.corner.vdd, core_path, step_limit(setup.corner), injection,
                     transistor_waves(setup))
    result = spice.run(setup, text, folder, stop_time=timing(start, setup.corner.vdd)["tstop"])
    return analyse(result, start, setup.corner.vdd, name)


def settled_error(errors, vctrl, last=4):
    """Mean PFD error (s) and mean VCTRL (V) over the last cycles."""
    errors, vctrl = np.asarray(errors, dtype=float), np.asarray(vctrl, dtype=float)
    if errors.size != vctrl.size:
        raise ValueError(f"{errors.size} errors against {vctrl.size} VCTRL values")
    if errors.size < last or not np.all(np.isfinite(errors[-last:])) or not np.all(np.isfinite(vctrl[-last:])):
        raise ValueError(f"needs {last} finite errors and VCTRL values at the end, got {errors[-last:]}")
    return float(np.mean(errors[-last:])), float(np.mean(vctrl[-last:]))
