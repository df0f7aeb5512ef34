"""Sampler and output buffer measurements: duty cycle, strobe spacing, input capacitance, sampler offset."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lemclk import measure, ring, spice


# Mismatch copies

def subckt_library(text):
    """Subcircuits of a netlist text by lower-case name, as (subckt line, body lines).

    Comments after $ are dropped and continuation lines joined.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    library, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            library[current] = (line, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            library[current][1].append(line)
    return library


def mismatched_tree(library, cell, name, rng, sigma, scale=1.0):
    """Cell renamed to name, with delvtrand drawn at sigma on every device and its own renamed
    copy of every subcircuit it instantiates, down to the leaves (text of every copy).

    Draws are taken depth first in netlist order, so a seed always gives the same copies.
    A copy of instance X1 in name is called name_x1. Every draw is multiplied by scale, so a
    scale of 0 keeps the generator's sequence and writes zeros.
    """
    if cell.lower() not in library:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlist")
    header, body = library[cell.lower()]
    words = header.split()
    lines = [" ".join([words[0], name] + words[2:])]
    children = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            if any(word.lower().startswith("delvtrand") for word in words):
                raise spice.SimulationError(f"{cell}: {words[0]} already carries delvtrand")
            line = f"{line} delvtrand={scale * rng.normal(0.0, sigma):.6e}"
        elif kind == "m":
            raise spice.SimulationError(f"{cell}: {words[0]} is no BSIM-CMG device and takes no delvtrand")
        elif kind == "x":
            position = max(index for index, word in enumerate(words) if "=" not in word)
            if position < 1:
                raise spice.SimulationError(f"{cell}: instance {words[0]} names no subcircuit")
            copy = f"{name}_{words[0].lower()}"
            children.append(mismatched_tree(library, words[position], copy, rng, sigma, scale))
            words[position] = copy
            line = " ".join(words)
        lines.append(line)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n" + "".join(children)


def merged_fingers(library):
    """The library with every group of parallel devices (same nets, model and parameters but
    nfin) drawn as one device of their summed fins, named after the group's first device."""
    merged = {}
    for cell, (header, body) in library.items():
        lines, groups = [], {}
        for line in body:
            words = line.split()
            if words[0][0].lower() != "n":
                lines.append(line)
                continue
            fins = [word for word in words[6:] if word.lower().startswith("nfin=")]
            if len(words) < 6 or len(fins) != 1:
                raise spice.SimulationError(f"{cell}: {words[0]} has no single nfin to merge on")
            key = (tuple(word.lower() for word in words[1:6]),
                   tuple(sorted(word.lower() for word in words[6:] if word not in fins)))
            count = int(float(fins[0].split("=", 1)[1]))
            if key in groups:
                groups[key][1] += count
                continue
            groups[key] = [len(lines), count, words, fins[0]]
            lines.append(None)
        for index, count, words, fin in groups.values():
            lines[index] = " ".join(f"nfin={count}" if word == fin else word for word in words)
        merged[cell] = (header, lines)
    return merged


def mismatch_tree_setup(setup, folder, cells, seed, sigma=None, tag="mc", zeroed=(), merged=False):
    """A setup whose netlist adds per-instance mismatched copies of the given cells.

    cells maps each copy's name to the cell it copies, in the order the draws are taken; one
    generator seeded with seed serves them all. The cells may come from the netlist or the
    level files (the ring). sigma defaults to the corner's vt_sigma. The copies named in
    zeroed take their draws and write them as zero, so the other copies keep the draws
    that they have in a run with every copy mismatched. With merged, each group of parallel
    fingers is drawn as one device (merged_fingers), which takes fewer draws.
    """
    rng = np.random.default_rng(seed)
    if sigma is None:
        if "vt_sigma" not in setup.corner.params:
            raise spice.SimulationError(f"corner {setup.corner.name} has no vt_sigma parameter")
        sigma = float(setup.corner.params["vt_sigma"])
    text = Path(setup.netlist).read_text()
    levels = "".join((spice.CIRCUITS / f"{level}.sp").read_text() + "\n" for level in setup.levels
                     if (spice.CIRCUITS / f"{level}.sp").exists())
    library = subckt_library(text + "\n" + levels)
    if merged:
        library = merged_fingers(library)
    unknown = set(zeroed) - set(cells)
    if unknown:
        raise spice.SimulationError(f"zeroed copies {sorted(unknown)} are not among the cells")
    extra = "".join(mismatched_tree(library, cell, name, rng, sigma, 0.0 if name in zeroed else 1.0)
                    for name, cell in cells.items())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"cells_{tag}_seed{seed}.spice"
    netlist.write_text(text + "\n" + extra)
    return spice.Setup(setup.corner, setup.header, netlist, list(setup.levels))


# Buffer bench

def buffer_run(setup, folder, vddr, freq=4e9, seed=None):
    """One run of benches/out_buf.sp; the figures it prints, by name.

    With a seed, the two buffers get their own threshold mismatch.
    """
    deck = spice.deck("out_buf", vddr=vddr, freq=freq)
    name = f"out_buf_{vddr:.3f}"
    if seed is not None:
        setup = mismatch_tree_setup(setup, folder, {"out_buf_mc1": "out_buf", "out_buf_mc2": "out_buf"}, seed)
        deck = re.sub(r"^(xb(\d) .*) out_buf$", r"\1 out_buf_mc\2", deck, flags=re.MULTILINE)
        name += f"_seed{seed}"
    result = spice.run(setup, deck, Path(folder) / name, stop_time=2.1e-9)
    figures = {key: result[key] for key in ("duty", "spacing_error", "delay", "in_duty", "power_mw")}
    figures["in_edge_ps"] = result.values.get("in_edge_ps")
    figures["cpu_s"] = result.cpu_s
    return figures


def buffer_duty(setup, folder, vddr):
    """Duty cycle of OUT in %, driven by a complementary VDDR pair at 4 GHz."""
    return buffer_run(setup, folder, vddr)["duty"]


def strobe_spacing_error(setup, folder, vddr=0.55, seed=None):
    """Delay of a second buffer, driven 62.5 ps later, minus 62.5 ps (ps)."""
    return buffer_run(setup, folder, vddr, seed=seed)["spacing_error"]


INPUT_CAP_DECK = """out_buf input capacitance
vdd vdd 0 {vdd}
vp inp 0 dc {bias_p} ac {ac_p}
vn inn 0 dc {bias_n} ac {ac_n}
xb inp inn out vdd 0 out_buf
cl out 0 {20e-15*cscale}
.control
ac lin 1 1e9 1e9
let cin_ff = 1e15*imag(-i(vp)-i(vn))/(2*pi*1e9)
print cin_ff
rusage tranpoints
quit
.endc
.end
"""


def input_capacitance(setup, folder, vddr):
    """Small-signal capacitance in fF at 1 GHz of IN_P and of IN_N, at the crossing and with IN_P low and high."""
    caps = {}
    for state, (bias_p, bias_n) in {"cross": (vddr / 2, vddr / 2), "low": (0.0, vddr),
                                    "high": (vddr, 0.0)}.items():
        for side, (ac_p, ac_n) in {"in_p": (1, 0), "in_n": (0, 1)}.items():
            deck = (INPUT_CAP_DECK.replace("{bias_p}", f"{bias_p:.4f}").replace("{bias_n}", f"{bias_n:.4f}")
                    .replace("{ac_p}", str(ac_p)).replace("{ac_n}", str(ac_n)))
            result = spice.run(setup, deck, Path(folder) / f"out_buf_cin_{side}_{state}_{vddr:.3f}")
            caps[f"{side}_{state}"] = result["cin_ff"]
    return caps


# Sampler bench

PS = 1e-12
OFS_BITS = 5
OFS_TOP = 2 ** OFS_BITS - 1
OFS_CENTRE = 2 ** (OFS_BITS - 1)
STIMULUS_LINES = ("vck", "vckn", "vd", "vdn", "ven") + tuple(f"vofs{bit}" for bit in range(OFS_BITS))
# the frequencies of the select window bench, where WIN is timed against the ring
SAMPLER_FREQS = (4.2e9, 2.4e9)


@dataclass(frozen=True)
class SamplerWindow:
    """One window of a sampler run: CK's lag behind D at the sources (s) and the OFS code.

    lead_in is the lag of the edges just ahead of the window, the window's own lag when None,
    as in a steady offset. An injected edge follows free-running edges, so it takes 0.
    """
    lag: float
    code: int
    lead_in: float | None = None


@dataclass(frozen=True)
class SamplerTiming:
    """Edges of a sampler run. Times are midpoints of source edges, ahead of the bench drivers.

    The EN times are those of WIN, ahead of the window pair and the enable buffer.
    """
    freq: float = 4e9              # ring clock on CK and D
    spacing: int = 2               # ring periods from one window to the next
    first: int = 4                 # ring periods ahead of the first window
    open_lead: float = 100e-12     # WIN rise ahead of the window's CK edge
    close_after: float = 70e-12    # WIN fall after the window's CK edge
    lag_outside: float = 15e-12    # edges outside a window lead the other way by this
    lead_in: int = 2               # ring periods ahead of a window that carry its lag
    edge: float = 20e-12
    start: float = 0.3e-9

    @classmethod
    def opening(cls, freq, open_after, **fields):
        """Timing whose WIN rises open_after (s) after the source edge that makes CK fall."""
        return cls(freq=freq, open_lead=0.5 / freq - open_after, **fields)

    @property
    def period(self):
        return 1 / self.freq

    def edge_time(self, index):
        """Source edge that makes CK rise in ring period index."""
        return self.start + index * self.period

    def window_index(self, window):
        return self.first + window * self.spacing

    def stop_time(self, count):
        return self.edge_time(self.window_index(count - 1)) + self.spacing * self.period


def _sign(value):
    return -1.0 if value < 0 else 1.0


def sampler_edges(windows, timing):
    """Per ring period: CK source edge time, D's lead on it and the window it belongs to (or None).

    The lead_in periods ahead of a window carry its lag, because out_buf remembers the edge
    before: a previous edge 15 ps the other way moved the buffered lag by about 1 ps. In the
    ring the edges ahead of the one sampled carry the same offset. Other edges outside a window
    lead the opposite way to the last window's lag, so a sampler that is not gated would flip Q
    after the window.
    """
    if not windows:
        raise measure.MeasureError("a sampler run needs at least one window")
    if timing.spacing < 2 or timing.first < 1 or timing.lead_in < 0:
        raise measure.MeasureError("windows need two ring periods apart and one before the first")
    # The select logic may raise WIN a little before stage 1 falls, because the sampler sees
    # both through out_buf copies, so the window may open up to T/8 ahead of CK's fall.
    if not (0 < timing.edge < timing.open_lead + timing.close_after
            and timing.open_lead < timing.period * 5 / 8
            and timing.close_after < timing.period / 2 - timing.edge):
        raise measure.MeasureError("the window must open near CK's fall and close before CK falls again")
    for window in windows:
        if abs(window.lag) > timing.period / 8 or abs(timing.lag_outside) > timing.period / 8:
            raise measure.MeasureError(f"lag {window.lag / PS:.2f} ps beyond an eighth of the ring period")
        if window.code not in range(OFS_TOP + 1):
            raise measure.MeasureError(f"OFS code {window.code} outside 0 .. {OFS_TOP}")
    inside = {timing.window_index(w): w for w in range(len(windows))}
    rows, last = [], windows[0].lag
    for index in range(timing.window_index(len(windows) - 1) + 1):
        window = inside.get(index)
        coming = [inside[ahead] for ahead in range(index + 1, index + timing.lead_in + 1) if ahead in inside]
        if window is not None:
            last = windows[window].lag
            lag = last
        elif coming:
            ahead = windows[coming[0]]
            lag = ahead.lag if ahead.lead_in is None else ahead.lead_in
        else:
            lag = -_sign(last) * timing.lag_outside
        rows.append((timing.edge_time(index), lag, window))
    return rows


def _pwl(name, node, points):
    pairs = [f"{time:.6e} {value:.6g}" for time, value in points]
    body = "\n".join("+ " + " ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4))
    return f"{name} {node} 0 pwl(\n{body} )"


def _clock_points(times, period, edge, high, low):
    """Source levels for a train of pulses that start at the given times (inverted at the driver)."""
    points = [(0.0, high)]
    for time in times:
        points += [(time - edge / 2, high), (time + edge / 2, low),
                   (time + period / 2 - edge / 2, low), (time + period / 2 + edge / 2, high)]
    return points


def sampler_stimulus(windows, timing, vdd, vddr):
    """Source lines vck, vckn, vd, vdn, ven and vofs0 .. vofs4 of benches/sampler.sp for a run."""
    rows = sampler_edges(windows, timing)
    edge, period = timing.edge, timing.period
    ck = [time for time, _, _ in rows]
    d = [time - lag for time, lag, _ in rows]
    en = [(0.0, vdd)]
    bits = [[(0.0, vdd * (1 - ((windows[0].code >> bit) & 1)))] for bit in range(OFS_BITS)]
    for time, _, window in rows:
        if window is None:
            continue
        opened, closed = time - timing.open_lead, time + timing.close_after
        en += [(opened - edge / 2, vdd), (opened + edge / 2, 0.0),
               (closed - edge / 2, 0.0), (closed + edge / 2, vdd)]
        if window:
            change = time - timing.spacing * period / 2
            for bit, points in enumerate(bits):
                level = vdd * (1 - ((windows[window].code >> bit) & 1))
                if level != points[-1][1]:
                    points += [(change - edge / 2, points[-1][1]), (change + edge / 2, level)]
    lines = [_pwl("vck", "gck", _clock_points(ck, period, edge, vddr, 0.0)),
             _pwl("vckn", "gckn", _clock_points(ck, period, edge, 0.0, vddr)),
             _pwl("vd", "gd", _clock_points(d, period, edge, vddr, 0.0)),
             _pwl("vdn", "gdn", _clock_points(d, period, edge, 0.0, vddr)),
             _pwl("ven", "gen", en)]
    lines += [_pwl(f"vofs{bit}", f"gofs{bit}", points) for bit, points in enumerate(bits)]
    return lines


def sampler_deck(windows, timing, vdd, vddr, cell="bb_sampler", power_window=None, tstep=2e-12,
                 gmin_start=False):
    """benches/sampler.sp with the run's stimulus, stop time and cell filled in; gmin_start
    starts the operating point with gmin stepping (noopiter, see sampler_gmin_start)."""
    stop = timing.stop_time(len(windows))
    start, end = power_window if power_window else (0.0, stop)
    deck = spice.deck("sampler", vddr=vddr, tstop=f"{stop:.6e}", tstep=f"{tstep:.3e}",
                      pfrom=f"{start:.6e}", pto=f"{end:.6e}")
    if gmin_start:
        deck, count = re.subn(r"^(\.options .*)$", r"\1 noopiter", deck, count=1, flags=re.MULTILINE)
        if count != 1:
            raise spice.SimulationError("benches/sampler.sp has no .options line")
    for name, line in zip(STIMULUS_LINES, sampler_stimulus(windows, timing, vdd, vddr)):
        deck, count = re.subn(rf"^{name} .*$", lambda _: line, deck, flags=re.MULTILINE)
        if count != 1:
            raise spice.SimulationError(f"benches/sampler.sp has {count} '{name}' source lines")
    deck, count = re.subn(r"^(xs .*) bb_sampler$", rf"\g<1> {cell}", deck, flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError(f"benches/sampler.sp has {count} sampler instances")
    return deck, stop


def _edge_near(edges, centre, period, name):
    """The one edge from a quarter period ahead of centre to half a period after it (driver delay)."""
    near = edges[(edges > centre - period / 4) & (edges < centre + period / 2)]
    if near.size != 1:
        raise measure.MeasureError(f"{near.size} {name} edges near {centre / PS:.1f} ps")
    return float(near[0])


def sampler_windows(time_axis, columns, timing, count, vdd, vddr):
    """What each window of a run decided, and whether Q held between windows.

    columns are CK, D, EN, Q and the arbiter's op and on at the sampler's pins, as
    benches/sampler.sp writes them, and may go on with stage 1's raw CK and CKN and WIN. CK, D
    and EN are buffered, so they cross at half VDD. lag_ps is CK's lag behind D at the pins,
    en_lead_ps EN's rise ahead of the first of the window's edges, and en_after_fall_ps EN's rise
    after the later of CK's and D's falls ahead of those edges, which must be positive, or both gates open
    on inputs still high and the arbiter decides its own race. With the raw columns,
    win_after_fall_ps is WIN's rise after the raw CK fall nearest it. A window is resolved when, between its
    first edge and CK's fall, the arbiter's op and on split by more than 0.6 VDD (decided when
    they split at all, as a metastable arbiter does). The decision is Q just before the next
    window opens (or at the end of the run), and it is held when Q crossed half VDD at most once
    from the window's first edge until then, and only if it changed.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[0] != time_axis.size or columns.shape[1] < 6:
        raise measure.MeasureError(f"sampler waves need CK, D, EN, Q, op and on, got shape {columns.shape}")
    ck, d, en, q, op, on = (columns[:, k] for k in range(6))
    period = timing.period
    ck_rise = measure.crossings(time_axis, ck, vdd / 2, "rise")
    d_rise = measure.crossings(time_axis, d, vdd / 2, "rise")
    ck_fall = measure.crossings(time_axis, ck, vdd / 2, "fall")
    d_fall = measure.crossings(time_axis, d, vdd / 2, "fall")
    raw = columns.shape[1] >= 9
    if raw:
        raw_fall = measure.crossings(time_axis, columns[:, 6], vddr / 2, "fall")
        win_rise = measure.crossings(time_axis, columns[:, 8], vdd / 2, "rise")
    en_rise = measure.crossings(time_axis, en, vdd / 2, "rise")
    en_fall = measure.crossings(time_axis, en, vdd / 2, "fall")
    if time_axis[-1] < timing.stop_time(count) * (1 - 1e-6):
        raise measure.MeasureError("the waves end before the last window is read")

    def at(wave, time):
        return float(np.interp(time, time_axis, wave))

    rows = []
    for window in range(count):
        centre = timing.edge_time(timing.window_index(window))
        ck_edge = _edge_near(ck_rise, centre, period, "CK")
        d_edge = _edge_near(d_rise, centre, period, "D")
        first, last = min(ck_edge, d_edge), max(ck_edge, d_edge)
        opens = en_rise[(en_rise > centre - period / 2) & (en_rise < first)]
        if opens.size != 1:
            raise measure.MeasureError(f"window {window}: {opens.size} EN rises ahead of its edges")
        falls = [edges[edges < first] for edges in (ck_fall, d_fall)]
        if any(edges.size == 0 for edges in falls):
            raise measure.MeasureError(f"window {window}: no CK or D fall ahead of its edges")
        fallen = max(float(edges[-1]) for edges in falls)
        closes = en_fall[en_fall > opens[0]]
        if closes.size == 0 or closes[0] > centre + period / 2:
            raise measure.MeasureError(f"window {window}: EN does not close before CK falls")
        armed = (time_axis >= first - 5 * PS) & (time_axis <= centre + period / 2)
        split = op[armed] - on[armed]
        widest = float(split[np.argmax(np.abs(split))])
        later = en_rise[en_rise > centre + period / 2]
        until = later[0] - 5 * PS if later.size else time_axis[-1]
        q_read = at(q, until)
        decision = q_read > vdd / 2
        q_at_edge = at(q, first - 2 * PS) > vdd / 2
        span = (time_axis >= first - 2 * PS) & (time_axis <= until)
        moves = np.count_nonzero(np.diff(q[span] > vdd / 2))
        row = {
            "lag_ps": (ck_edge - d_edge) / PS,
            "en_lead_ps": (first - opens[0]) / PS,
            "en_after_fall_ps": (opens[0] - fallen) / PS,
            "en_close_ps": (closes[0] - last) / PS,
            "decision": bool(decision),
            "resolved": bool(abs(widest) > 0.6 * vdd),
            "decided": bool(abs(widest) > 0.1 * vdd),
            "latch_agrees": bool((widest < 0) == decision),
            "clean": bool(abs(q_read - vdd / 2) > 0.3 * vdd),
            "q_before": bool(at(q, opens[0] - 5 * PS) > vdd / 2),
            "q_at_edge": bool(q_at_edge),
            "held": bool(moves == int(decision != q_at_edge)),
        }
        if raw:
            opened = win_rise[(win_rise > centre - period) & (win_rise < first)]
            if opened.size == 0 or raw_fall.size == 0:
                raise measure.MeasureError(f"window {window}: no WIN rise or raw CK fall")
            nearest = raw_fall[np.argmin(np.abs(raw_fall - opened[-1]))]
            row["win_after_fall_ps"] = (opened[-1] - nearest) / PS
        rows.append(row)
    return rows


def sampler_step(corner):
    """Step limit of the sampler bench. With the buffers on CK and D, runs at ff_m40c stopped
    with "timestep too small" at a 2 ps limit, under both trap and gear, and ran at 4/3 ps. The
    mismatch seeds' sampler runs take their own finer step (mismatch.SAMPLER_STEP)."""
    return 4e-12 / 3 if corner.process == "ff" else 2e-12


def sampler_gmin_start(corner):
    """At ff_m40c the sampler deck reaches its operating point only through gmin stepping, and
    on a sampler with CK and D swapped the plain Newton start before it left NaN on every node,
    so that the run stopped at its first time point; ff_m40c starts with gmin stepping. At
    tt_25c the mismatch bench's nominal split run stopped at its first time point with that
    start, at the out_buf on CK (CI run of commit a126d30), so the other corners keep
    ngspice's usual start."""
    return corner.process == "ff"


def sampler_run(setup, folder, windows, timing=SamplerTiming(), vddr=0.5, cell="bb_sampler",
                power_window=None):
    """One run of benches/sampler.sp: a row a window (see sampler_windows) and the ngspice result."""
    deck, stop = sampler_deck(windows, timing, setup.corner.vdd, vddr, cell, power_window,
                              tstep=sampler_step(setup.corner), gmin_start=sampler_gmin_start(setup.corner))
    result = spice.run(setup, deck, folder, stop_time=stop)
    time_axis, columns = result.waves()
    try:
        rows = sampler_windows(time_axis, columns, timing, len(windows), setup.corner.vdd, vddr)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"{Path(folder).name}: {error}") from error
    for row, window in zip(rows, windows):
        row["code"] = window.code
        row["source_lag_ps"] = window.lag / PS
    return rows, result


def _faults(rows):
    """Windows whose Q moved between windows or before the window's edge, or disagrees with the arbiter."""
    faults = []
    for index, row in enumerate(rows):
        if not row["held"] or not row["clean"]:
            faults.append(f"window {index}: Q not held after the window")
        if index and (row["q_before"] != rows[index - 1]["decision"] or row["q_at_edge"] != row["q_before"]):
            faults.append(f"window {index}: Q changed outside the window")
        if row["resolved"] and not row["latch_agrees"]:
            faults.append(f"window {index}: Q disagrees with the arbiter")
    return faults


def bracket_update(low, high, decisions):
    """New (low, high) bracket of the null from decisions {source lag: Q}, lags in s.

    low must have given Q low and high Q high. A Q high below a Q low is not monotonic and fails.
    """
    lags = sorted(decisions)
    values = [decisions[lag] for lag in lags]
    if any(values[k] and not values[k + 1] for k in range(len(values) - 1)):
        raise measure.MeasureError("sampler decisions are not monotonic in lag")
    below = [lag for lag in lags if not decisions[lag] and lag >= low]
    above = [lag for lag in lags if decisions[lag] and lag <= high]
    return (max(below) if below else low), (min(above) if above else high)


class ReversedDecision(spice.SimulationError):
    """The sampler decides every window the wrong way round, so it has no null to find."""

    def __init__(self, message, info):
        super().__init__(message)
        self.info = info


# The end codes' nulls lie about 14 ps either side of zero lag at tt_25c, and the crossings
# corners stretch the step by up to a quarter, so the search starts from +-24 ps. That is still
# inside an eighth of the period at 4.2 GHz.
NULL_SPAN = 24e-12


def sampler_nulls(setup, folder, codes, vddr=0.5, timing=SamplerTiming(), span=NULL_SPAN, points=1,
                  tolerance=0.1e-12, cell="bb_sampler"):
    """CK lag (ps) at which Q switches, for each OFS code, by a search that runs the codes side by side.

    Each run holds points lags a code, interleaved over the codes, so the bracket shrinks by
    points + 1 a run. The first run also checks both ends of +-span. A window that does not
    resolve marks the null at its own lag. Returns ({code: null_ps}, info) with the runs' CPU,
    steps, devices and any hold faults.
    """
    codes = sorted(set(codes))
    state = {code: {"low": -span, "high": span, "seen": {}, "pins": {}, "null": None} for code in codes}
    info = {"cpu_s": 0.0, "steps": 0, "devices": 0, "runs": 0, "windows": 0, "faults": []}
    run = 0
    while True:
        lags = {}
        for code, item in state.items():
            if item["null"] is not None or item["high"] - item["low"] <= tolerance:
                continue
            inner = list(np.linspace(item["low"], item["high"], points + 2)[1:-1])
            lags[code] = ([item["low"], item["high"]] if run == 0 else []) + inner
        if not lags:
            break
        windows = [SamplerWindow(float(lag), code) for rank in range(max(map(len, lags.values())))
                   for code, values in lags.items() if rank < len(values) for lag in [values[rank]]]
        rows, result = sampler_run(setup, Path(folder) / f"search{run}", windows, timing, vddr, cell)
        info["cpu_s"] += result.cpu_s
        info["steps"] += result.steps
        info["devices"] = result.devices
        info["runs"] += 1
        info["windows"] += len(windows)
        info["faults"] += [f"run {run} {fault}" for fault in _faults(rows)]
        for code in lags:
            item = state[code]
            mine = [(window, row) for window, row in zip(windows, rows) if window.code == code]
            for window, row in mine:
                if not row["decided"]:
                    raise spice.SimulationError(f"OFS code {code}: no decision at {window.lag / PS:+.3f} ps")
                if not row["resolved"]:
                    item["null"] = row["lag_ps"]
                item["seen"][window.lag] = row["decision"]
                item["pins"][window.lag] = row["lag_ps"]
            if run == 0 and item["seen"][-span] and not item["seen"][span]:
                raise ReversedDecision(f"OFS code {code}: Q is high with CK leading by {span / PS:.0f} ps "
                                       f"and low with CK lagging by as much", info)
            if run == 0 and (item["seen"][-span] or not item["seen"][span]):
                raise spice.SimulationError(f"null of OFS code {code} outside +-{span / PS:.0f} ps")
            try:
                item["low"], item["high"] = bracket_update(item["low"], item["high"], item["seen"])
            except measure.MeasureError as error:
                raise spice.SimulationError(f"OFS code {code}: {error}") from error
        run += 1
    nulls = {}
    for code, item in state.items():
        if item["null"] is None:
            item["null"] = 0.5 * (item["pins"][item["low"]] + item["pins"][item["high"]])
        nulls[code] = float(item["null"])
    return nulls, info


def ofs_figures(nulls):
    """Range, step and monotonicity of the null against the OFS code, from {code: null_ps}.

    Codes 0, 16 and 31 must be present. The mean step is over the whole range.
    """
    missing = {0, OFS_CENTRE, OFS_TOP} - set(nulls)
    if missing:
        raise measure.MeasureError(f"OFS nulls lack codes {sorted(missing)}")
    codes = sorted(nulls)
    values = np.array([nulls[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("OFS nulls hold NaN or infinite values")
    steps = np.diff(values) / np.diff(codes)
    return {"ofs_null_min_ps": float(values.min()), "ofs_null_max_ps": float(values.max()),
            f"ofs_null_code{OFS_CENTRE}_ps": float(nulls[OFS_CENTRE]),
            "ofs_step_mean_ps": float((nulls[OFS_TOP] - nulls[0]) / OFS_TOP),
            "ofs_step_min_ps": float(steps.min()), "ofs_step_max_ps": float(steps.max()),
            "ofs_monotonic": 1.0 if np.all(steps > 0) else 0.0}


# WIN's rise after the source edge that makes CK fall, as the select bench's corners give it
# against stage 1 (2.4 and 4.2 GHz): the drivers put the raw WIN about 7 ps earlier, so -8 ps
# opens about 15 ps ahead of CK's fall, and +37 ps about 30 ps after it.
OPEN_EARLY = -8e-12
OPEN_LATE = 37e-12
OPEN_NOMINAL = 10e-12
CLOSE_AFTER = 20e-12


def capture_windows(timing, lag=3e-12):
    """Windows of the capture case at the centre code: CK lags by +lag, then leads by 0.95 T/8 (an
    injected edge from a REF_R edge T/8 early, after free-running edges), then +lag and -lag,
    so Q reads 1, 0, 1, 0."""
    return [SamplerWindow(lag, OFS_CENTRE), SamplerWindow(-0.95 * timing.period / 8, OFS_CENTRE, lead_in=0.0),
            SamplerWindow(lag, OFS_CENTRE), SamplerWindow(-lag, OFS_CENTRE)]


def sampler_hold(setup, folder, vddr=0.5, freq=4.2e9, ratio=16, lag=3e-12, cell="bb_sampler",
                 open_after=OPEN_LATE):
    """The capture case: capture_windows ratio ring periods apart, WIN rising open_after
    after CK's source fall and falling CLOSE_AFTER after the window's CK edge.

    Edges between windows lead the other way, so Q must follow the windows and hold. The power
    is the supply's average over one window's period of ratio ring cycles, window included.
    """
    timing = SamplerTiming.opening(freq, open_after, spacing=ratio, close_after=CLOSE_AFTER)
    windows = capture_windows(timing, lag)
    start = timing.edge_time(timing.window_index(1)) - timing.period
    rows, result = sampler_run(setup, folder, windows, timing, vddr, cell,
                               power_window=(start, start + ratio * timing.period))
    expected = [window.lag > 0 for window in windows]
    faults = _faults(rows)
    faults += [f"window {k}: Q {int(row['decision'])} for CK lag {row['lag_ps']:+.2f} ps"
               for k, row in enumerate(rows) if row["decision"] != expected[k] or not row["resolved"]]
    figures = {"rows": rows, "faults": faults, "held": not faults,
               "power_uw": -1e6 * result["idd"] * setup.corner.vdd,
               "buffers_power_uw": -1e6 * result["idd_buf"] * setup.corner.vdd,
               "en_lead_ps": min(row["en_lead_ps"] for row in rows),
               "en_close_ps": min(row["en_close_ps"] for row in rows),
               "cpu_s": result.cpu_s, "steps": result.steps, "devices": result.devices}
    figures["en_after_fall_ps"] = min(row.get("en_after_fall_ps", np.inf) for row in rows)
    opened = [row["win_after_fall_ps"] for row in rows if "win_after_fall_ps" in row]
    figures["win_after_fall_ps"] = float(np.mean(opened)) if opened else float("nan")
    return figures


def frequency_tag(freq):
    return f"{freq / 1e9:.1f}ghz".replace(".", "p")


OFS_SWEEP = (0, 8, 16, 24, 31)


def sampler_figures(setup, folder, codes=OFS_SWEEP, vddr=0.5, freqs=SAMPLER_FREQS):
    """Figures for the edges bench: the capture case and the OFS null table at each frequency.

    The capture case runs with WIN early and late (OPEN_EARLY, OPEN_LATE), windows four ring
    periods apart, and at the first frequency the late run takes a reference period of 16 cycles
    from one window to the next, which gives the hold over a period and the power of the sampler
    and, apart, of its three buffers and the window pair. The plain
    OFS names are the first frequency's, the others carry their frequency (ofs_null_code16_ps_2p4ghz).
    sampler_hold_ok is 1 only when every capture run decides and holds every window and no
    null search saw a hold fault, and ofs_monotonic only when the nulls rise at every frequency.
    sampler_en_after_fall_ps is the least time from the later buffered fall to EN's rise, and
    sampler_en_lead_ps the least lead of EN on the first buffered rise, both over the capture
    runs. Every value is a number except "faults", the list of faults of every run.
    """
    folder = Path(folder)
    figures, faults, cpu = {}, [], 0.0
    held, monotonic, after_fall, lead = True, True, [], []
    for index, freq in enumerate(freqs):
        tag = frequency_tag(freq)
        suffix = "" if index == 0 else f"_{tag}"
        for name, open_after in (("early", OPEN_EARLY), ("late", OPEN_LATE)):
            ratio = 16 if index == 0 and name == "late" else 4
            hold = sampler_hold(setup, folder / f"capture_{name}_{tag}", vddr, freq, ratio, open_after=open_after)
            cpu += hold["cpu_s"]
            held = held and hold["held"]
            faults += [f"capture {name} {tag}: {fault}" for fault in hold["faults"]]
            after_fall.append(hold["en_after_fall_ps"])
            lead.append(hold["en_lead_ps"])
            figures[f"sampler_win_after_fall_{name}_ps{suffix}"] = hold["win_after_fall_ps"]
            if ratio == 16:
                figures["sampler_power_uw"] = hold["power_uw"]
                figures["sampler_buffers_power_uw"] = hold["buffers_power_uw"]
        timing = SamplerTiming.opening(freq, OPEN_NOMINAL, close_after=CLOSE_AFTER)
        try:
            nulls, info = sampler_nulls(setup, folder / f"ofs_{tag}", codes, vddr, timing=timing)
        except ReversedDecision as error:
            # a measured result, not a failed run: the capture figures stand and the null's are absent
            nulls, info = {}, dict(error.info, faults=error.info["faults"] + [f"reversed decision, no null: {error}"])
        cpu += info["cpu_s"]
        faults += [f"ofs {tag}: {fault}" for fault in info["faults"]]
        held = held and not info["faults"]
        if nulls:
            table = ofs_figures(nulls)
            monotonic = monotonic and table["ofs_monotonic"] == 1.0
            table.update({f"ofs_null_code{code}_ps": value for code, value in nulls.items()})
            figures.update({f"{name}{suffix}": value for name, value in table.items() if name != "ofs_monotonic"})
        else:
            monotonic = False
    if any(name.startswith("ofs_null") for name in figures):
        figures["ofs_monotonic"] = 1.0 if monotonic else 0.0
    figures["sampler_hold_ok"] = 1.0 if held else 0.0
    figures["sampler_en_after_fall_ps"] = float(min(after_fall))
    figures["sampler_en_lead_ps"] = float(min(lead))
    figures["sampler_cpu_s"] = cpu
    figures["faults"] = faults
    return figures


def sampler_offset_mismatch(setup, folder, seeds, vddr=0.5):
    """OFS against the sampler's own mismatch, delvtrand at vt_sigma on every device, a seed each.

    With injection off S1P and S1R are one edge, so calibration settles on the code whose null
    is nearest zero lag. That code is estimated from the nulls at codes 0, 16 and 31 and then
    measured with its two neighbours. Returns {seed: {"nulls": {code: ps}, "code", "residual_ps",
    "in_range"}}, where in_range says that zero lag lies between the nulls of codes 0 and 31.
    """
    table, folder = {}, Path(folder).resolve()
    for seed in seeds:
        drawn = mismatch_tree_setup(setup, folder, {"bb_sampler_mc1": "bb_sampler"}, seed)
        cell = "bb_sampler_mc1"
        nulls, _ = sampler_nulls(drawn, folder / f"seed{seed}", (0, OFS_CENTRE, OFS_TOP), vddr, cell=cell)
        step = (nulls[OFS_TOP] - nulls[0]) / OFS_TOP
        guess = int(np.clip(round(OFS_CENTRE - nulls[OFS_CENTRE] / step), 1, OFS_TOP - 1))
        near, _ = sampler_nulls(drawn, folder / f"seed{seed}_near", (guess - 1, guess, guess + 1), vddr, cell=cell)
        nulls.update(near)
        best = min(nulls, key=lambda code: abs(nulls[code]))
        table[seed] = {"nulls": dict(sorted(nulls.items())), "code": best, "residual_ps": nulls[best],
                       "in_range": nulls[0] < 0 < nulls[OFS_TOP]}
    return table


# Ring with buffers

# band bits, VCTRL and the REF and SEL kick that start a free-running ring; a format string
RING_DRIVE = """* band bits
vb0 b0 0 {{vdd*(band-2*floor(band/2))}}
vb1 b1 0 {{vdd*(floor(band/2)-2*floor(band/4))}}
vb2 b2 0 {{vdd*(floor(band/4)-2*floor(band/8))}}
vb3 b3 0 {{vdd*(floor(band/8)-2*floor(band/16))}}

* VCTRL through the loop filter resistance (estimate)
vctrl_src vctrl_src 0 {{vctrl}}
rctrl vctrl_src vctrl {{2e3*rscale}}

* one REF edge while SEL is high starts the ring, then it runs free
vref_in ref_in 0 pulse(0 {{vdd}} 100p 20p 20p 10n 20n)
Nref1p refb ref_in vdd vdd pmos_rvt l=20n nfin=3
Nref1n refb ref_in 0 0 nmos_rvt l=20n nfin=2
Nref2p ref refb vdd vdd pmos_rvt l=20n nfin=3
Nref2n ref refb 0 0 nmos_rvt l=20n nfin=2
vsel_in selb_in 0 pulse(0 {{vdd}} 200p 20p 20p 10n 20n)
Nsel1p sel selb_in vdd vdd pmos_rvt l=20n nfin=3
Nsel1n sel selb_in 0 0 nmos_rvt l=20n nfin=2
Nsel2p selb sel vdd vdd pmos_rvt l=20n nfin=3
Nsel2n selb sel 0 0 nmos_rvt l=20n nfin=2

xring ref refb sel selb b0 b1 b2 b3 vctrl s1p s1n s1r s1r_buf s2p s2n s3p s3n s4p s4n ref_r vdd 0 ring
"""

RING_DECK = ("""ring with output buffers
.param band={band}
.param vctrl={vctrl}
vdd vdd 0 {{vdd}}

""" + RING_DRIVE + """
* clock and strobe into 20 fF, the sampler's S1 buffer, a dummy on stage 3
xclk s2p s2n clk vdd 0 out_buf
xdqs s4p s4n dqs vdd 0 out_buf
xbuf_s1 s1p s1n s1_buf vdd 0 out_buf
xdummy3 s3p s3n d3 vdd 0 out_buf_load
cclk clk 0 {{20e-15*cscale}}
cdqs dqs 0 {{20e-15*cscale}}
cd3 d3 0 {{20e-15*cscale}}
* sampler inputs on the two S1 buffers, divider on S1P, select_logic on S4N (estimates)
cs1_buf s1_buf 0 {{0.3e-15*cscale}}
cs1r_buf s1r_buf 0 {{0.3e-15*cscale}}
cs1p s1p 0 {{0.3e-15*cscale}}
cs4n s4n 0 {{0.3e-15*cscale}}

.options method=trap
.tran 1p {tstop} 0 2p

.control
run
wrdata waves.txt v(clk) v(dqs) v(s2p) v(s2n) v(xring.vddr)
rusage tranpoints
quit
.endc
.end
""")

# ring and buffer runs
# Cycles that begin before RING_LEAD hold the start's transient and are not measured. With the
# two-stage REF shaper the first cycle after 0.8 ns still ran 0.15 % long at ss_125c, band 0.
RING_LEAD = 1.0e-9
RING_STOP = 2.4e-9
RING_CYCLES = 4
RING_RUNS = 4
VDDR_STEP = 0.5e-3
PERIOD_SPREAD = 1e-3
VDDR_START_TOLERANCE = 1e-3
# First VDDR start, a share of VDD and a slope against VCTRL about 0.3 V. It lay within 25 mV
# of the settled level at the locked corners and the crossings.
VDDR_SHARE = 0.66
VDDR_SLOPE = -0.3


def vddr_estimate(vdd, vctrl):
    """First VDDR start level of the ring and buffer deck, before a run corrects it."""
    return VDDR_SHARE * vdd + VDDR_SLOPE * (vctrl - 0.3)


def ring_start_deck(vdd, band, vctrl, stop, vddr):
    """RING_DECK started from uic, with VDDR and VDDREF at vddr and the sources at their levels.

    The deck's DC operating point failed at -40 C (ff_rc_high, and ff_m40c with 90-fin
    pull-ups), so no operating point is solved. VDDREF sits behind 1 kOhm and 40 pF, and a
    start from VDD left it settling for tens of ns, so it starts with VDDR. The BSIM-CMG
    devices take no charge from the .ic values, so VCTRL jumps by about 0.5 V at the first
    step and VDDR dips for two or three cycles, which RING_LEAD leaves out.
    """
    if int(band) != band or not 0 <= band <= 15:
        raise spice.SimulationError(f"band {band} outside 0 .. 15")
    band = int(band)
    deck = RING_DECK.format(band=band, vctrl=f"{vctrl:.5f}", tstop=f"{stop:.4g}")
    bits = " ".join(f"v(b{bit})={vdd * ((band >> bit) & 1):.4f}" for bit in range(4))
    start = (f".ic v(vdd)={vdd:.4f} v(xring.vddr)={vddr:.4f} v(xring.vddref)={vddr:.4f} "
             f"v(vctrl_src)={vctrl:.5f} v(vctrl)={vctrl:.5f} {bits}")
    deck, count = re.subn(r"^(\.options method=trap)$", lambda match: f"{start}\n{match.group(1)}", deck,
                          flags=re.MULTILINE)
    deck, found = re.subn(r"^(\.tran .*)$", r"\1 uic", deck, flags=re.MULTILINE)
    if count != 1 or found != 1:
        raise spice.SimulationError(f"RING_DECK has {count} '.options method=trap' and {found} '.tran' lines")
    return deck


def ring_cycles(time_axis, columns, vdd, lead=RING_LEAD):
    """Whole CLK cycles of a ring and buffer run that begin after lead.

    columns are CLK, DQS, S2P, S2N and VDDR, as RING_DECK writes them. Returns the CLK rises
    that bound the cycles and VDDR's mean over each cycle (V). Fewer than two rises after
    lead, or waves that are not five columns, fail.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[1] != 5 or columns.shape[0] != time_axis.size:
        raise measure.MeasureError(f"ring waves need CLK, DQS, S2P, S2N and VDDR, got shape {columns.shape}")
    rises = measure.crossings(time_axis, columns[:, 0], vdd / 2, "rise")
    rises = rises[rises >= lead]
    if rises.size < 2:
        raise measure.MeasureError(f"{rises.size} CLK rises after {lead * 1e9:.2f} ns, a whole cycle needs 2")
    vddr = columns[:, 4]
    levels = np.array([_mean_between(time_axis, vddr, start, end) for start, end in zip(rises[:-1], rises[1:])])
    return {"rises": rises, "vddr": levels}


def _mean_between(time_axis, wave, start, end):
    """Time average of wave from start to end, interpolated at both ends."""
    inside = (time_axis > start) & (time_axis < end)
    times = np.concatenate(([start], time_axis[inside], [end]))
    values = np.interp(times, time_axis, wave)
    return float(np.trapezoid(values, times) / (end - start))


def ring_settling(cycles, vddr_start, least=RING_CYCLES):
    """Whether the cycles of ring_cycles are settled, with VDDR's level, last level and drift.

    A run is settled when it has at least least cycles after RING_LEAD, VDDR's mean moves by
    less than VDDR_STEP (0.5 mV) from each cycle to the next, the periods lie within
    PERIOD_SPREAD (0.1 %) of their mean, and VDDR's level over the cycles lies within
    VDDR_START_TOLERANCE (1 mV) of vddr_start, the level that VDDR and VDDREF were started
    at. The last part catches VDDREF's 40 ns tail, which moves VDDR by far less than
    VDDR_STEP a cycle. reasons lists every part that failed (empty when settled). drift_mv is
    the mean change of VDDR's cycle mean a cycle, and step_mv the largest.
    """
    rises, levels = np.asarray(cycles["rises"], dtype=float), np.asarray(cycles["vddr"], dtype=float)
    periods = np.diff(rises)
    if levels.size != periods.size or periods.size < 1:
        raise measure.MeasureError(f"{periods.size} periods and {levels.size} VDDR levels")
    level = float(np.sum(levels * periods) / np.sum(periods))
    steps = np.diff(levels)
    spread = float((periods.max() - periods.min()) / periods.mean())
    reasons = []
    if periods.size < least:
        reasons.append(f"{periods.size} whole cycles after the start, {least} needed")
    if steps.size and np.max(np.abs(steps)) >= VDDR_STEP:
        reasons.append(f"VDDR moved {1e3 * np.max(np.abs(steps)):.2f} mV in a cycle")
    if spread > PERIOD_SPREAD:
        reasons.append(f"periods spread by {100 * spread:.3f} %")
    if abs(level - vddr_start) > VDDR_START_TOLERANCE:
        reasons.append(f"VDDR settled at {level:.4f} V from a start at {vddr_start:.4f} V")
    return {"settled": not reasons, "reasons": reasons, "vddr": level, "vddr_last": float(levels[-1]),
            "drift_mv": 1e3 * float((levels[-1] - levels[0]) / steps.size) if steps.size else 0.0,
            "step_mv": 1e3 * float(np.max(np.abs(steps))) if steps.size else 0.0,
            "period": float(periods.mean()), "cycles": int(periods.size)}


def ring_buffer_figures(time_axis, columns, vdd, rises):
    """Frequency, CLK duty cycle and strobe error over the cycles between the given CLK rises.

    strobe_error_ps is |mean of DQS rise after each CLK rise - T/4|.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    columns = np.asarray(columns, dtype=float)
    falls = measure.crossings(time_axis, columns[:, 0], vdd / 2, "fall")
    dqs_rise = measure.crossings(time_axis, columns[:, 1], vdd / 2, "rise")
    period = 1 / measure.frequency(rises)
    duty = measure.duty(rises, falls[(falls > rises[0]) & (falls < rises[-1])])
    strobe_error = measure.spacing_error(rises[:-1], dqs_rise[dqs_rise > rises[0]], period)
    return {"freq_ghz": float(1e-9 / period), "duty_pct": float(duty), "strobe_error_ps": float(strobe_error * 1e12)}


def ring_duty_strobe(setup, folder, band, vctrl, vddr_start=None, stop=RING_STOP):
    """Free-running ring with out_buf on (S2P,S2N) as CLK and (S4P,S4N) as DQS, run until settled.

    The first run starts VDDR at vddr_start (vddr_estimate when None). A run that has not
    settled by the rule of ring_settling is repeated from VDDR's mean over its last cycle, and
    one with too few cycles runs longer, up to RING_RUNS runs. Figures come from the measured
    cycles of the settled run: duty_pct of CLK, strobe_error_ps, freq_ghz and VDDR's level,
    with runs (the count), vddr_drift_mv (a cycle) and each run's start, level, devices, steps
    and CPU in run_log. cpu_s and steps are totals over the runs.
    """
    vdd = setup.corner.vdd
    start = vddr_estimate(vdd, vctrl) if vddr_start is None else float(vddr_start)
    base = Path(folder) / f"ring_buf_{band}_{vctrl:.4f}"
    log = []
    for index in range(RING_RUNS):
        deck = ring_start_deck(vdd, band, vctrl, stop, start)
        result = spice.run(setup, deck, base / f"run{index + 1}", stop_time=stop)
        time_axis, columns = result.waves()
        try:
            cycles = ring_cycles(time_axis, columns, vdd)
            verdict = ring_settling(cycles, start)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"{base.name} run {index + 1}: {error}") from error
        log.append({"vddr_start": start, "vddr": verdict["vddr"], "drift_mv": verdict["drift_mv"],
                    "settled": verdict["settled"], "stop": stop, "devices": result.devices,
                    "steps": result.steps, "cpu_s": result.cpu_s})
        if verdict["settled"]:
            try:
                figures = ring_buffer_figures(time_axis, columns, vdd, cycles["rises"])
            except measure.MeasureError as error:
                raise spice.SimulationError(f"{base.name} run {index + 1}: {error}") from error
            figures.update(vddr=verdict["vddr"], vddr_drift_mv=verdict["drift_mv"], runs=len(log), run_log=log,
                           cpu_s=sum(row["cpu_s"] for row in log), steps=sum(row["steps"] for row in log),
                           devices=result.devices)
            return figures
        if verdict["cycles"] < RING_CYCLES:
            stop = float(f"{RING_LEAD + (RING_CYCLES + 2) * verdict['period']:.3g}")
        start = verdict["vddr_last"]
    raise spice.SimulationError(f"{base.name}: not settled after {RING_RUNS} runs: {'; '.join(verdict['reasons'])}")


def ring_duty_strobe_ends(setup, folder, band, vctrls=None):
    """The ring and buffer run at both ends of the VCTRL range in one band, keyed by VCTRL."""
    if vctrls is None:
        vctrls = (min(ring.VCTRLS), max(ring.VCTRLS))
    return {vctrl: ring_duty_strobe(setup, folder, band, vctrl) for vctrl in vctrls}


def duty_strobe_4ghz(setup, folder, table, middle=True):
    """R11 run: the 4 GHz band of a tuning table from lemclk.ring, at both ends of the VCTRL range.

    With middle, where the table holds two points of that band within 31 mV around 4.0 GHz
    (the gain points of ring.operating_point), the VCTRL between them for 4.0 GHz is run as well.
    """
    band = ring.band_for(table, 4.0e9)
    if band is None:
        raise spice.SimulationError("no band of the tuning table holds 4.0 GHz")
    runs = ring_duty_strobe_ends(setup, folder, band)
    vctrl = ring.vctrl_between(table, band, 4.0e9, width=0.031) if middle else None
    if vctrl is not None:
        runs[vctrl] = ring_duty_strobe(setup, folder, band, vctrl)
    return band, runs
