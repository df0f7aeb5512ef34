"""Divider, SEL window, trim curve and R2 offset runs for the divider and select path."""

from pathlib import Path

import numpy as np

from lemclk import measure, spice
from lemclk.measure import MeasureError

MODES = {"00": (0, 0, 10), "01": (1, 0, 12), "10": (0, 1, 16)}
PS = 1e-12

# ring-node clock level of the benches (VDDR 0.5 V)
CK_LEVEL = 0.25

# FB pulses reach the trim delay and the PFD once a reference period
F_REF = 250e6


# Johnson sequences

def johnson(stages):
    """The 2*stages states of a Johnson counter from all zeros, as strings JS0 first."""
    if int(stages) != stages or stages < 1:
        raise MeasureError(f"stages must be a whole count of at least 1, got {stages}")
    state, sequence = [0] * int(stages), []
    for _ in range(2 * int(stages)):
        sequence.append("".join(map(str, state)))
        state = [1 - state[-1]] + state[:-1]
    return sequence


def sample_states(time_axis, clock, bits, vdd, level=CK_LEVEL):
    """State bits just before each rising clock crossing, as strings JS0 first."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != np.asarray(time_axis).size:
        raise MeasureError(f"bits must be one column a bit over the time axis, got shape {bits.shape}")
    edges = measure.crossings(time_axis, clock, level, "rise")
    index = np.searchsorted(time_axis, edges) - 1
    index = index[index >= 0]
    return ["".join("1" if value > vdd / 2 else "0" for value in row) for row in bits[index]]


def sequence_check(states, ratio):
    """Whether a sampled run holds one whole Johnson cycle of ratio/2 active bits.

    The cycle is searched from the first all-zero state that is followed by 100..0, and
    every state from there on must keep the inactive bits low.
    """
    if ratio not in (10, 12, 16):
        raise MeasureError(f"ratio must be 10, 12 or 16, got {ratio}")
    if not states or any(len(s) != 8 or set(s) - {"0", "1"} for s in states):
        raise MeasureError("states must be non-empty 8-character strings of 0 and 1")
    active = ratio // 2
    legal = [s[:active] for s in states]
    expected = johnson(active)
    start = next((k for k in range(len(legal) - 1)
                  if legal[k] == expected[0] and legal[k + 1] == expected[1]), None)
    if start is None or start + ratio > len(legal):
        return False
    quiet = all(s[active:] == "0" * (8 - active) for s in states[start:])
    return legal[start:start + ratio] == expected and quiet


def cycles_to_legal(states, stages=8):
    """Clock cycles until a sampled run first shows a legal state of the counter, or None."""
    legal = set(johnson(stages))
    return next((k for k, s in enumerate(states) if s[:stages] in legal), None)


def divider_check(setup, folder, freq=4.2e9, fast_freqs=(8e9, 7e9, 6e9)):
    folder = Path(folder)
    vdd = setup.corner.vdd
    report = {"cpu_s": 0.0}

    def states_of(result):
        time_axis, columns = result.waves()
        return sample_states(time_axis, columns[:, 0], columns[:, 1:9], vdd)

    # count and sequence from reset in each mode
    for mode, (mode0, mode1, ratio) in MODES.items():
        stop = 0.4e-9 + (ratio + 4) / freq
        result = spice.run(setup, spice.deck("divider", mode0=mode0, mode1=mode1, freq=freq, tstop=stop),
                           folder / f"mode{mode}", stop_time=stop)
        report["cpu_s"] += result.cpu_s
        report[f"mode{mode}_sequence_ok"] = sequence_check(states_of(result), ratio)
        report[f"mode{mode}_power_uw"] = -result["idd"] * vdd * 1e6

    # self-correction from illegal states of the 8-stage counter, reset held off
    stop = 0.2e-9 + 20 / freq
    for illegal in ("01100100", "01010101"):
        text = spice.deck("divider", mode0=0, mode1=1, freq=freq, tstop=stop, rst0=1)
        initial = []
        for index, bit in enumerate(map(int, illegal)):
            initial.append(f".ic v(js{index})={bit * vdd} v(xdiv.c{index})={(1 - bit) * vdd} "
                           f"v(xdiv.a{index})={bit * vdd} v(xdiv.b{index})={(1 - bit) * vdd}")
        text = text.replace(".options method=trap", "\n".join(initial) + "\n.options method=trap")
        result = spice.run(setup, text, folder / f"illegal_{illegal}", stop_time=stop)
        report["cpu_s"] += result.cpu_s
        states = states_of(result)
        report[f"illegal_{illegal}_first"] = states[0] if states else None
        report[f"illegal_{illegal}_cycles_to_legal"] = cycles_to_legal(states)

    # fastest clock of a set at which the 8-stage count still runs
    report["passes_at_hz"] = None
    for fast in fast_freqs:
        stop = 0.4e-9 + 20 / fast
        result = spice.run(setup, spice.deck("divider", mode0=0, mode1=1, freq=fast, tstop=stop, tstep=1e-12),
                           folder / f"fast_{fast:.2g}", stop_time=stop)
        report["cpu_s"] += result.cpu_s
        if sequence_check(states_of(result), 16):
            report["passes_at_hz"] = fast
            break
    return report


# SEL window

def window_margins(time_axis, ck, sel, selb, vdd, level=CK_LEVEL):
    """Margins of the first whole SEL window against the ring edges on CK (S4N).

    t0 is the first CK rise after SEL opens. SEL must open after CK falls and before t0, and
    close after t0 and before CK falls again. Skew is SELB's fall after SEL's rise.
    """
    ck_rise = measure.crossings(time_axis, ck, level, "rise")
    ck_fall = measure.crossings(time_axis, ck, level, "fall")
    opens = measure.crossings(time_axis, sel, vdd / 2, "rise")
    closes = measure.crossings(time_axis, sel, vdd / 2, "fall")
    selb_fall = measure.crossings(time_axis, selb, vdd / 2, "fall")
    selb_rise = measure.crossings(time_axis, selb, vdd / 2, "rise")
    whole = [t for t in opens if np.any(closes > t) and np.any(ck_rise > t) and np.any(ck_fall < t)]
    if not whole:
        raise MeasureError("no whole SEL window between ring edges")
    opened = whole[0]
    closed = closes[closes > opened][0]
    t0 = ck_rise[ck_rise > opened][0]
    falls_after = ck_fall[ck_fall > t0]
    if falls_after.size == 0 or not np.any(selb_fall > opened - 50 * PS) or not np.any(selb_rise > closed - 50 * PS):
        raise MeasureError("the run ends inside the SEL window")
    return {
        "open_after_ck_fall_ps": (opened - ck_fall[ck_fall < opened][-1]) / PS,
        "open_before_t0_ps": (t0 - opened) / PS,
        "close_after_t0_ps": (closed - t0) / PS,
        "close_before_ck_fall_ps": (falls_after[0] - closed) / PS,
        "selb_open_skew_ps": (selb_fall[selb_fall > opened - 50 * PS][0] - opened) / PS,
        "selb_close_skew_ps": (selb_rise[selb_rise > closed - 50 * PS][0] - closed) / PS,
        "windows": len(opens),
    }


def select_window(setup, folder, freqs=(4.2e9, 2.4e9)):
    folder = Path(folder)
    vdd = setup.corner.vdd
    report = {"cpu_s": 0.0}
    for freq in freqs:
        stop = 0.4e-9 + 14 / freq
        result = spice.run(setup, spice.deck("select", freq=freq, tstop=stop), folder / f"sel_{freq:.2g}",
                           stop_time=stop)
        report["cpu_s"] += result.cpu_s
        time_axis, columns = result.waves()
        tag = f"{freq / 1e9:.1f}ghz"
        margins = window_margins(time_axis, columns[:, 0], columns[:, 2], columns[:, 3], vdd)
        report.update({f"{tag}_{key}": value for key, value in margins.items()})
        report[f"{tag}_select_power_uw"] = -result["idd_sel"] * vdd * 1e6
    return report


# trim curve

def trim_analysis(delays_ps):
    """Step, range about code 16 and monotonicity of a 32-code delay curve in ps."""
    delays = np.asarray(delays_ps, dtype=float) if np.ndim(delays_ps) == 1 else None
    if delays is None or delays.size != 32:
        raise MeasureError("a trim curve needs exactly 32 delays")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("trim curve holds NaN or infinite delays")
    steps = np.diff(delays)
    return {"delay_ps": delays.tolist(), "step_max_ps": float(steps.max()), "step_min_ps": float(steps.min()),
            "range_minus_ps": float(delays[16] - delays[0]), "range_plus_ps": float(delays[31] - delays[16]),
            "monotonic": bool(np.all(steps > 0))}


def trim_curve(setup, folder):
    folder = Path(folder)
    delays, cpu, energy = [], 0.0, None
    for code in range(32):
        bits = {f"t{k}": (code >> k) & 1 for k in range(5)}
        result = spice.run(setup, spice.deck("trim", **bits), folder / f"code{code}")
        delays.append(result["trise"] / PS)
        cpu += result.cpu_s
        if code == 16:
            # one FB pulse in the 500 ps averaging window
            energy = -result["idd"] * 500 * PS * setup.corner.vdd
    report = trim_analysis(delays)
    report["power_uw_at_fref"] = energy * F_REF * 1e6
    report["cpu_s"] = cpu
    return report


# R2 offset

def r2_summary(offsets_ps):
    """Sign change of FB minus REF-path delay over the trim codes, keyed by code."""
    if not offsets_ps:
        raise MeasureError("no R2 offsets")
    values = np.asarray(list(offsets_ps.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("R2 offsets hold NaN or infinite values")
    ordered = [offsets_ps[code] for code in sorted(offsets_ps)]
    return {"offset_ps": dict(offsets_ps), "sign_change": bool(ordered[0] < 0 < ordered[-1])}


def r2_offsets(setup, folder, codes=(0, 16, 31)):
    folder = Path(folder)
    offsets, gates, cpu = {}, {}, 0.0
    for code in codes:
        bits = {f"t{k}": (code >> k) & 1 for k in range(5)}
        stop = 0.9e-9
        result = spice.run(setup, spice.deck("select_trim", tstop=stop, **bits), folder / f"code{code}",
                           stop_time=stop)
        offsets[code] = (result["tfb"] - result["tref"]) / PS
        gates[code] = (result["tgate"] - result["tgater"]) / PS
        cpu += result.cpu_s
    report = r2_summary(offsets)
    report["gate_offset_ps"] = gates
    report["cpu_s"] = cpu
    return report
