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

# least spare between the window and the ring's opposite edges, and the reference lead
# that must still set the injected edge, as a fraction of the ring period
EDGE_SPARE_PS = 25.0
CAPTURE_LEAD = 1 / 8
CAPTURE_TOLERANCE_PS = 2.0
# S1P's rebound is looked for this long after SEL and SELB have switched
REBOUND_SETTLE = 5 * PS

# bands of the select bench's ring-stage drivers, which give a stage delay near T/8
SELECT_BANDS = {"tt_25c": {4.2e9: 3, 2.4e9: 11}, "ss_125c": {4.2e9: 1, 2.4e9: 6},
                "ff_m40c": {4.2e9: 5, 2.4e9: 15}}


def _first_after(times, t, what):
    later = times[times > t]
    if later.size == 0:
        raise MeasureError(f"no {what} after {t / PS:.1f} ps")
    return float(later[0])


def _last_before(times, t, what):
    earlier = times[times < t]
    if earlier.size == 0:
        raise MeasureError(f"no {what} before {t / PS:.1f} ps")
    return float(earlier[-1])


def window_margins(time_axis, ck, sel, selb, s1p, ref_r, vdd, win=None):
    """Margins of the SEL window that holds the REF_R rise, against the ring edges on CK (S4N).

    t0 is CK's rise inside the window, which stage 1 would pass as S1P's rise; the replaced
    (free-running) edge is t0 plus stage 1's delay, taken from the next ring cycle. The window
    opens at the earlier of SEL's rise and SELB's fall for the margin against CK's previous
    fall, and at the later one for its lead over the replaced edge. The close is read the same
    way. The capture error is how much later the injected S1P edge comes than REF_R plus
    stage 1's delay, which is near zero while REF_R and not SEL's rise sets it.

    The opening is also read against S1P's own fall through the mid level, which follows CK's
    previous fall by stage 1's delay. The rebound is S1P's largest rise against that fall while
    SEL and SELB switch (10 to 90 %, and REBOUND_SETTLE after), given with the level it starts
    from against the mid level. A rebound that starts within its own height under the mid
    level crosses it twice, and the divider takes that for a clock edge.
    """
    level = measure.mid_level(ck)
    ck_rise = measure.crossings(time_axis, ck, level, "rise")
    ck_fall = measure.crossings(time_axis, ck, level, "fall")
    s1p_rise = measure.crossings(time_axis, s1p, level, "rise")
    ref_rise = measure.crossings(time_axis, ref_r, measure.mid_level(ref_r), "rise")
    sel_rise = measure.crossings(time_axis, sel, vdd / 2, "rise")
    sel_fall = measure.crossings(time_axis, sel, vdd / 2, "fall")
    selb_fall = measure.crossings(time_axis, selb, vdd / 2, "fall")
    selb_rise = measure.crossings(time_axis, selb, vdd / 2, "rise")
    if ref_rise.size != 1:
        raise MeasureError(f"the run needs exactly one REF_R rise, got {ref_rise.size}")
    ref = float(ref_rise[0])

    # the window around the REF_R edge
    opened_sel = _last_before(sel_rise, ref, "SEL rise before the REF_R edge")
    opened_selb = _last_before(selb_fall, ref, "SELB fall before the REF_R edge")
    closed_sel = _first_after(sel_fall, opened_sel, "SEL fall")
    closed_selb = _first_after(selb_rise, opened_selb, "SELB rise")
    if abs(opened_sel - opened_selb) > 50 * PS or abs(closed_sel - closed_selb) > 50 * PS:
        raise MeasureError("SEL and SELB do not switch together")
    open_first, open_last = min(opened_sel, opened_selb), max(opened_sel, opened_selb)
    close_first, close_last = min(closed_sel, closed_selb), max(closed_sel, closed_selb)
    if not open_last < ref < close_first:
        raise MeasureError("the REF_R edge is not inside the SEL window")

    t0 = _first_after(ck_rise, open_first, "CK rise in the window")
    if t0 > close_first:
        raise MeasureError("the SEL window holds no ring edge")
    previous = _last_before(ck_fall, open_first, "CK fall before the window")
    following = _first_after(ck_fall, t0, "CK fall after the window")
    if following < close_last:
        raise MeasureError("the SEL window outlasts the next opposite ring edge")
    free_ck = _first_after(ck_rise, following, "free-running CK rise after the window")
    stage_delay = _first_after(s1p_rise, free_ck, "free-running S1P rise") - free_ck
    replaced = t0 + stage_delay
    injected = _first_after(s1p_rise, open_first, "injected S1P rise")

    # S1P's fall before the window against SEL's and SELB's switching
    s1p_fall = _first_after(measure.crossings(time_axis, s1p, level, "fall"), previous, "S1P fall before the window")
    switch_start = min(_last_before(measure.crossings(time_axis, sel, 0.1 * vdd, "rise"), ref, "SEL rise"),
                       _last_before(measure.crossings(time_axis, selb, 0.9 * vdd, "fall"), ref, "SELB fall"))
    switch_end = max(_last_before(measure.crossings(time_axis, sel, 0.9 * vdd, "rise"), ref, "SEL rise"),
                     _last_before(measure.crossings(time_axis, selb, 0.1 * vdd, "fall"), ref, "SELB fall"))
    during = np.asarray(s1p, dtype=float)[(time_axis >= switch_start)
                                          & (time_axis <= min(switch_end + REBOUND_SETTLE, ref))]
    if during.size < 2:
        raise MeasureError("too few points while SEL and SELB switch")
    lowest = np.minimum.accumulate(during)
    peak = int(np.argmax(during - lowest))

    report = {
        "open_after_opposite_ps": (open_first - previous) / PS,
        "open_before_replaced_ps": (replaced - open_last) / PS,
        "close_after_replaced_ps": (close_first - replaced) / PS,
        "close_before_opposite_ps": (following - close_last) / PS,
        "selb_open_skew_ps": (opened_selb - opened_sel) / PS,
        "selb_close_skew_ps": (closed_selb - closed_sel) / PS,
        "ref_lead_ps": (t0 - ref) / PS,
        "capture_error_ps": (injected - ref - stage_delay) / PS,
        "open_after_s1p_fall_ps": (open_first - s1p_fall) / PS,
        "s1p_rebound_mv": float(during[peak] - lowest[peak]) * 1e3,
        "s1p_rebound_from_mid_mv": float(lowest[peak] - level) * 1e3,
        "stage_delay_ps": stage_delay / PS,
        "period_ps": (following - previous) / PS,
        "open_s": open_first,
        "close_s": close_last,
        "t0_s": t0,
    }
    if win is not None:
        win_open = _last_before(measure.crossings(time_axis, win, vdd / 2, "rise"), ref, "WIN rise")
        win_close = _first_after(measure.crossings(time_axis, win, vdd / 2, "fall"), win_open, "WIN fall")
        report["win_open_after_opposite_ps"] = (win_open - previous) / PS
        report["win_close_before_opposite_ps"] = (following - win_close) / PS
    return report


def window_verdict(margins):
    """Whether a window meets the edge spare on both sides and REF_R T/8 early still sets the edge."""
    period = margins["period_ps"]
    lead_ok = abs(margins["ref_lead_ps"] - CAPTURE_LEAD * period) < 2.0
    return (margins["open_after_opposite_ps"] >= EDGE_SPARE_PS
            and margins["close_before_opposite_ps"] >= EDGE_SPARE_PS
            and lead_ok and abs(margins["capture_error_ps"]) <= CAPTURE_TOLERANCE_PS)


def cycle_charge(time_axis, current, start, period):
    """Charge drawn over one period from start, in C."""
    inside = (time_axis >= start) & (time_axis <= start + period)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points for one cycle's charge")
    return float(np.trapezoid(current[inside], time_axis[inside]))


# divide by 10, two clocks before the state 0..0 that precedes the window
LAST_STATE = "00011000"


def divider_state(state, vdd="{vdd}"):
    """.ic lines that start the divider (instance xdiv) in the given JS0-first state."""
    if len(state) != 8 or set(state) - {"0", "1"}:
        raise MeasureError(f"a divider state is 8 characters of 0 and 1, got {state!r}")
    lines = []
    for index, bit in enumerate(map(int, state)):
        high, low = (vdd, "0") if bit else ("0", vdd)
        lines.append(f".ic v(js{index})={high} v(xdiv.c{index})={low} v(xdiv.a{index})={high} "
                     f"v(xdiv.b{index})={low}")
    return "\n".join(lines)


def select_window(setup, folder, freqs=(4.2e9, 2.4e9), n=16):
    """Window margins with the real mux load at each frequency, and the cell's power.

    The divider starts two states before 0..0 in divide by 10, so the window holds the fourth
    CK rise, and the REF_R edge sits T/8 ahead of it.
    At the first frequency INJ_EN falls in the middle of that window, which must stay whole.
    Power is the mean over N cycles of one window cycle and N - 1 plain cycles.
    """
    folder = Path(folder)
    vdd = setup.corner.vdd
    report = {"cpu_s": 0.0}
    for index, freq in enumerate(freqs):
        period = 1 / freq
        last_window = 3 * period
        tinj = last_window - period / 4 + 60 * PS if index == 0 else 1.0
        stop = 4.6 * period + 60 * PS
        text = spice.deck("select", freq=freq, band=SELECT_BANDS[setup.corner.name][freq], rst0=1,
                          tref=f"{last_window - CAPTURE_LEAD * period:.6e}", tinj=f"{tinj:.6e}",
                          tstop=f"{stop:.6e}")
        text = text.replace(".options method=trap", divider_state(LAST_STATE) + "\n.options method=trap")
        result = spice.run(setup, text, folder / f"sel_{freq:.2g}", stop_time=stop)
        report["cpu_s"] += result.cpu_s
        time_axis, columns = result.waves()
        tag = f"{freq / 1e9:.1f}ghz"
        margins = window_margins(time_axis, columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 3],
                                 columns[:, 4], vdd, win=columns[:, 5])
        if index == 0:
            inj_fall = measure.crossings(time_axis, columns[:, 7], vdd / 2, "fall")
            if inj_fall.size != 1:
                raise MeasureError("INJ_EN did not fall once")
            margins["inj_en_fall_in_window"] = bool(margins["open_s"] < inj_fall[0] < margins["close_s"])
        report.update({f"{tag}_{key}": value for key, value in margins.items() if not key.endswith("_s")})
        report[f"{tag}_ok"] = window_verdict(margins)

        # power: window cycle about the replaced edge, and a plain cycle after it
        current = -columns[:, 8]
        t0 = margins["t0_s"]
        window_charge = cycle_charge(time_axis, current, t0 - period / 2, period)
        plain_charge = cycle_charge(time_axis, current, t0 + period / 2, period)
        report[f"{tag}_select_power_uw"] = (window_charge + (n - 1) * plain_charge) / n * freq * vdd * 1e6
    return report


def select_figures(report, freqs=("4.2ghz", "2.4ghz")):
    """Worst margins over the frequencies, under the names the blocks bench prints."""
    def worst(key, pick=min):
        return pick(report[f"{tag}_{key}"] for tag in freqs)
    return {
        "sel_open_margin_ps": worst("open_after_opposite_ps"),
        "sel_close_margin_ps": worst("close_before_opposite_ps"),
        "sel_lead_ps": worst("open_before_replaced_ps"),
        "sel_close_after_edge_ps": worst("close_after_replaced_ps"),
        "sel_capture_error_ps": worst("capture_error_ps", pick=lambda v: max(v, key=abs)),
        "sel_close_skew_ps": worst("selb_close_skew_ps", pick=lambda v: max(v, key=abs)),
        "sel_window_ok": int(all(report[f"{tag}_ok"] for tag in freqs)),
    }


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


def r2_null(offsets_ps, excess_ps):
    """TRIM code (fractional) where FB minus the REF path, plus the injected crossing's excess
    delay after REF_R, is zero, from the offsets at a few codes (ps by code)."""
    codes = sorted(offsets_ps)
    values = np.asarray([offsets_ps[code] for code in codes], dtype=float) + excess_ps
    if len(codes) < 2 or not np.all(np.isfinite(values)) or not np.all(np.diff(values) > 0):
        raise MeasureError("R2 offsets must rise with the code at two codes or more")
    if not values[0] <= 0 <= values[-1]:
        raise MeasureError(f"no TRIM null between codes {codes[0]} and {codes[-1]} "
                           f"({values[0]:+.2f} to {values[-1]:+.2f} ps)")
    return float(np.interp(0.0, values, codes))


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


# ring, divider and select_logic on transistors (C1 and R19)

# bands that put the ring near N times the reference at VCTRL 0.3 V, from the tuning law
# f = F(VCTRL) / (1 + 0.18 band) fitted to each corner's first runs; each run measures the
# ring's own period, so these need only be close
RING_BANDS = {"tt_25c": {16: 2, 12: 5, 10: 6}, "ss_125c": {16: 0, 12: 2, 10: 3},
              "ff_m40c": {16: 6, 12: 10, 10: 14}}
RING_VCTRL = 0.3
# the injection-off run's reference is this much slower than N ring periods
C1_SLOW = 1.25
HALF_PERIOD_TOLERANCE_PS = 2.0
FIRST_EDGE = 0.3e-9
KICK_WIDTH = 1e-9
# REF source edge to the S1P rise it sets while START is high, a first guess for the release
REF_LAG_GUESS = 0.09e-9
# divider reset released this many ring periods after the START edge's S1P rise, between the
# next S1P rise and the CK rise after it
RELEASE_AT = 1.35
# RSTB must clear the divider's clock edge before it and the window flip-flops' CK edge after it
# by these margins (the decode settles about 70 ps after the state)
RELEASE_AFTER_CLOCK_PS = 25.0
RELEASE_BEFORE_CK_PS = 80.0
# The first run aims the injected S1P edge this far ahead of the free-running one, with the
# REF_R path through the mux taken as this fraction of stage 1's delay slower or faster than
# the S4N path. The second run then moves the train so that every injected S1 crossing lands
# on the free-running one, where the sampler's calibration on the buffered crossings holds it.
INJECT_LEAD_PS = 2.0
REF_PATH_SKEW = -0.5
INJECTIONS = 3
# a 1 ps limit gave the same half periods within 0.1 ps at tt_25c, N = 16, at 1.7 times the CPU
STEP_LIMIT = 2e-12


def _ring_crossings(time_axis, wave, direction):
    return measure.crossings(time_axis, wave, measure.mid_level(wave), direction)


def free_period(rises, ref_edges, period_guess):
    """Median S1P period over cycles at least one period away from every reference edge."""
    rises = np.asarray(rises, dtype=float)
    gaps = np.diff(rises)
    starts = rises[:-1]
    far = np.array([np.all(np.abs(start - ref_edges) > period_guess)
                    and np.all(np.abs(start + gap - ref_edges) > period_guess)
                    for start, gap in zip(starts, gaps)], dtype=bool)
    if np.count_nonzero(far) < 3:
        raise MeasureError("fewer than three free-running ring cycles")
    return float(np.median(gaps[far]))


def c1_check(time_axis, s1p, ref_r, sel, win, fb, vdd, n, released=None):
    """Injection-off figures: ring cycles in the reference period after the START edge
    against the free-running ring, and SEL over that period. WIN and FB pulses are counted
    from the divider's release (released) to the period's end, since the reset state gives one
    window of its own."""
    rises = _ring_crossings(time_axis, s1p, "rise")
    ref = _ring_crossings(time_axis, ref_r, "rise")
    if ref.size < 2:
        raise MeasureError("an injection-off run needs two reference edges")
    start, end = float(ref[0]), float(ref[1])
    period = free_period(rises[rises > start], ref, (end - start) / (C1_SLOW * n) / 2)
    count = int(np.count_nonzero((rises > start + period / 2) & (rises <= end + period / 2)))
    expected = (end - start) / period
    after = time_axis > start + 2 * period

    def pulses(wave):
        rising = measure.crossings(time_axis, wave, vdd / 2, "rise")
        return int(np.count_nonzero((rising > max(start + period, released or 0.0)) & (rising <= end)))
    report = {
        "count": count,
        "free_running_count": expected,
        "ratio_to_n": expected / n,
        "free_period_ps": period / PS,
        "sel_max_v": float(np.max(sel[after])),
        "win_pulses": pulses(win),
        "fb_pulses": pulses(fb),
    }
    if abs(expected - n) < 2:
        raise MeasureError(f"the free-running ring makes {expected:.1f} cycles a reference period, "
                           f"too close to N = {n} to tell injection from none")
    windows = int(np.floor((count - 1) / n))
    report["ok"] = (abs(count - expected) <= 1 and count != n and report["sel_max_v"] < vdd / 2
                    and report["win_pulses"] >= windows and report["fb_pulses"] >= windows
                    and report["win_pulses"] == report["fb_pulses"])
    return report


def release_time(time_axis, s1p, s4n, rstb, vdd, source_time):
    """RSTB source time that puts the release 40 % of the way from the S1P rise before the
    present release to the CK rise after that S1P rise, from a run whose release missed."""
    released = measure.crossings(time_axis, rstb, vdd / 2, "rise")
    if released.size != 1:
        raise MeasureError(f"RSTB must rise once, it rose {released.size} times")
    clock = _last_before(_ring_crossings(time_axis, s1p, "rise"), released[0], "S1P rise before the release")
    ck = _first_after(_ring_crossings(time_axis, s4n, "rise"), clock, "CK rise after the S1P rise")
    return source_time + clock + 0.4 * (ck - clock) - float(released[0])


def release_check(time_axis, s1p, s4n, win, rstb, vdd):
    """Where the divider's reset is released against the ring edges, and the first window after it.

    Returns the RSTB rise's distance after the last S1P rise (the divider's clock) and before
    the next CK (S4N) rise, and the CK rise that the first window after the release replaces.
    A release too near either edge would make the window land a cycle apart from run to run.
    """
    released = measure.crossings(time_axis, rstb, vdd / 2, "rise")
    if released.size != 1:
        raise MeasureError(f"RSTB must rise once, it rose {released.size} times")
    release = float(released[0])
    clock = _last_before(_ring_crossings(time_axis, s1p, "rise"), release, "S1P rise before the release")
    ck = _ring_crossings(time_axis, s4n, "rise")
    next_ck = _first_after(ck, release, "CK rise after the release")
    window = _first_after(measure.crossings(time_axis, win, vdd / 2, "rise"), release, "WIN rise after the release")
    report = {"after_clock_ps": (release - clock) / PS, "before_ck_ps": (next_ck - release) / PS,
              "release_s": release, "window_ck_s": _first_after(ck, window, "CK rise in the first window")}
    if report["after_clock_ps"] < RELEASE_AFTER_CLOCK_PS or report["before_ck_ps"] < RELEASE_BEFORE_CK_PS:
        raise MeasureError(f"RSTB rises {report['after_clock_ps']:.0f} ps after S1P and "
                           f"{report['before_ck_ps']:.0f} ps before CK, too close to a ring edge")
    return report


def free_delay(time_axis, s1p, s4n, ref_r, period):
    """Median S4N rise to S1P rise delay over cycles away from every reference edge."""
    rises = _ring_crossings(time_axis, s1p, "rise")
    ck = _ring_crossings(time_axis, s4n, "rise")
    ref = np.concatenate([_ring_crossings(time_axis, ref_r, "rise"), _ring_crossings(time_axis, ref_r, "fall")])
    delays = [rise - ck[ck < rise][-1] for rise in rises
              if np.any(ck < rise) and np.all(np.abs(rise - ref) > 1.5 * period)]
    if len(delays) < 3:
        raise MeasureError("fewer than three free-running stage delays")
    return float(np.median(delays))


def reference_shift(time_axis, s1p, ref_r, period, after):
    """Net shift of the free-running S1P phase across each REF_R edge later than after, in s.

    The shaper that makes REF_R sits on VDDR, so each reference edge slows the ring a little
    even with injection off. The shift is the span of S1P rises from one period before the
    edge to one after it, less the whole periods in it. Returns the shifts at the rising and
    the falling edges.
    """
    rises = _ring_crossings(time_axis, s1p, "rise")
    shifts = {}
    for direction in ("rise", "fall"):
        values = []
        for edge in _ring_crossings(time_axis, ref_r, direction):
            before, later = rises[rises < edge - period], rises[rises > edge + period]
            if edge < after or before.size == 0 or later.size == 0:
                continue
            span = later[0] - before[-1]
            values.append(span - round(span / period) * period)
        if not values:
            raise MeasureError(f"no free-running REF_R {direction} edge to measure its shift")
        shifts[direction] = float(np.median(values))
    return shifts["rise"], shifts["fall"]


def r19_check(time_axis, s1p, s4n, ref_r, sel, period, vdd, injections=INJECTIONS):
    """Half period of S1P after each injected edge against the free-running half period.

    The first reference edge is the START edge, so injection is judged on the next ones, each
    of which must lie inside a SEL window. The phase error is the injected edge against the
    free-running one (the replaced CK rise plus stage 1's delay), the capture error its delay
    after REF_R against that stage delay, and the opposite-edge error the extra delay of stage 1
    from the next S4N fall to the S1P fall, which is where a window that closes late shows.
    """
    rises = _ring_crossings(time_axis, s1p, "rise")
    falls = _ring_crossings(time_axis, s1p, "fall")
    ck = _ring_crossings(time_axis, s4n, "rise")
    ck_fall = _ring_crossings(time_axis, s4n, "fall")
    ref = _ring_crossings(time_axis, ref_r, "rise")
    sel_rise = measure.crossings(time_axis, sel, vdd / 2, "rise")
    sel_fall = measure.crossings(time_axis, sel, vdd / 2, "fall")
    if ref.size < injections + 1:
        raise MeasureError(f"an injection run needs {injections} reference edges after the START edge, "
                           f"got {max(ref.size - 1, 0)}")
    later = ref[1:injections + 1]

    # free-running half period and stage delay, away from every reference edge
    free_half, free_delay, free_opposite = [], [], []
    for rise in free_rises(rises, ref, period):
        if np.any(falls > rise):
            fall = falls[falls > rise][0]
            free_half.append(fall - rise)
            before = ck[ck < rise]
            if before.size:
                free_delay.append(rise - before[-1])
            opposite = ck_fall[ck_fall < fall]
            if opposite.size:
                free_opposite.append(fall - opposite[-1])
    if len(free_half) < 3 or len(free_opposite) < 3:
        raise MeasureError("fewer than three free-running half periods")
    half, delay = float(np.median(free_half)), float(np.median(free_delay))
    opposite_delay = float(np.median(free_opposite))

    errors, captures, leads, phases, opposites = [], [], [], [], []
    for edge in later:
        opened = sel_rise[sel_rise < edge]
        if opened.size == 0 or not np.any(sel_fall > opened[-1]) or sel_fall[sel_fall > opened[-1]][0] < edge:
            raise MeasureError(f"the reference edge at {edge / PS:.0f} ps is outside a SEL window")
        injected = rises[(rises > edge) & (rises < edge + period / 2)]
        if injected.size == 0 or not np.any(falls > injected[0]):
            raise MeasureError(f"no S1P edge after the reference edge at {edge / PS:.0f} ps")
        fall = falls[falls > injected[0]][0]
        replaced = _first_after(ck, edge - period / 4, "CK rise at the reference edge")
        errors.append((fall - injected[0] - half) / PS)
        captures.append((injected[0] - edge - delay) / PS)
        leads.append((replaced - edge) / PS)
        phases.append((injected[0] - replaced - delay) / PS)
        opposites.append((fall - _last_before(ck_fall, fall, "S4N fall before the S1P fall") - opposite_delay) / PS)
    windows = int(np.count_nonzero(sel_rise > ref[0] + 2 * period))
    return {"half_period_error_ps": errors, "phase_error_ps": phases, "capture_error_ps": captures,
            "ref_lead_ps": leads, "opposite_edge_error_ps": opposites,
            "free_half_period_ps": half / PS, "stage_delay_ps": delay / PS, "sel_windows": windows,
            "ok": bool(all(abs(e) <= HALF_PERIOD_TOLERANCE_PS for e in errors) and windows == injections)}


def crossing_half_periods(time_axis, positive, negative, ref_r, period, injections=INJECTIONS):
    """Half period of a complementary pair at its crossing after each injected edge, against the
    free-running one, in ps.

    out_buf switches at the crossing, so this is the half period that the outputs carry. It
    leaves out the injected edge's own skew between the two rails, which the single-ended S1P
    half period of r19_check holds. The pair's first rising crossing within half a period after
    each reference edge but the START edge is taken as the injected one.
    """
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    rises = measure.crossings(time_axis, difference, 0.0, "rise")
    falls = measure.crossings(time_axis, difference, 0.0, "fall")
    ref = _ring_crossings(time_axis, ref_r, "rise")
    if ref.size < injections + 1:
        raise MeasureError(f"{injections} reference edges after the START edge needed, got {max(ref.size - 1, 0)}")
    free = [falls[falls > rise][0] - rise for rise in free_rises(rises, ref, period) if np.any(falls > rise)]
    if len(free) < 3:
        raise MeasureError("fewer than three free-running half periods at the crossing")
    half = float(np.median(free))
    errors = []
    for edge in ref[1:injections + 1]:
        injected = injected_rise(rises, edge, period, "crossing")
        if not np.any(falls > injected):
            raise MeasureError(f"no crossing after the reference edge at {edge / PS:.0f} ps")
        errors.append(float((falls[falls > injected][0] - injected - half) / PS))
    return {"error_ps": errors, "free_half_period_ps": half / PS}


def free_rises(rises, ref, period):
    """Rises after the first reference edge's settling and away from every reference edge."""
    later = rises[rises > ref[0] + 2 * period]
    return [rise for rise in later if np.all(np.abs(rise - ref) > 1.5 * period)]


def injected_rise(rises, edge, period, what):
    """The first rise within half a period after a reference edge."""
    later = rises[(rises > edge) & (rises < edge + period / 2)]
    if later.size == 0:
        raise MeasureError(f"no {what} after the reference edge at {edge / PS:.0f} ps")
    return later[0]


def injected_skew(time_axis, positive, negative, ref_r, period, injections=INJECTIONS):
    """Rail skew of a stage after each injected edge against the free-running one, in ps.

    The skew is the positive rail's rise less the negative rail's nearest fall, both at the
    positive rail's settled mid level, so it is positive when the negative rail falls first
    (as S1N does in free run). The positive rail's first rise within half a period after each
    reference edge but the START edge is taken as the injected one.
    """
    ref = _ring_crossings(time_axis, ref_r, "rise")
    if ref.size < injections + 1:
        raise MeasureError(f"{injections} reference edges after the START edge needed, got {max(ref.size - 1, 0)}")

    # mid level of the settled swing, clear of the start-up overshoot
    positive = np.asarray(positive, dtype=float)
    level = measure.mid_level(positive[np.asarray(time_axis) > ref[0] + 2 * period])
    rises = measure.crossings(time_axis, positive, level, "rise")
    falls = measure.crossings(time_axis, negative, level, "fall")
    if falls.size == 0:
        raise MeasureError("the negative rail never falls")

    def skew(rise):
        fall = falls[np.argmin(np.abs(falls - rise))]
        if abs(rise - fall) > period / 4:
            raise MeasureError(f"no negative-rail fall within a quarter period of the rise at {rise / PS:.0f} ps")
        return rise - fall

    free = [skew(rise) for rise in free_rises(rises, ref, period)]
    if len(free) < 3:
        raise MeasureError("fewer than three free-running skews")
    free_skew = float(np.median(free))
    injected = [skew(injected_rise(rises, edge, period, "positive-rail rise")) for edge in ref[1:injections + 1]]
    return {"injected_ps": [float(value / PS) for value in injected], "free_ps": free_skew / PS,
            "error_ps": [float((value - free_skew) / PS) for value in injected]}


def _injected_crossings(time_axis, s1p, s1n, s4n, ref_r, period, injections):
    """S1 crossing rises, CK rises, the reference edges after the START edge, and stage 1's
    free-running crossing delay after CK (median away from every reference edge)."""
    rises = measure.crossings(time_axis, np.asarray(s1p, dtype=float) - np.asarray(s1n, dtype=float), 0.0, "rise")
    ck = _ring_crossings(time_axis, s4n, "rise")
    ref = _ring_crossings(time_axis, ref_r, "rise")
    if ref.size < injections + 1:
        raise MeasureError(f"{injections} reference edges after the START edge needed, got {max(ref.size - 1, 0)}")
    delays = [rise - ck[ck < rise][-1] for rise in free_rises(rises, ref, period) if np.any(ck < rise)]
    if len(delays) < 3:
        raise MeasureError("fewer than three free-running crossing delays")
    return rises, ck, ref[1:injections + 1], float(np.median(delays))


def crossing_phase_errors(time_axis, s1p, s1n, s4n, ref_r, period, injections=INJECTIONS):
    """Injected S1 crossing against the free-running one after each reference edge but the
    START edge, in ps (positive when late). The free-running crossing is the replaced CK (S4N)
    rise plus stage 1's crossing delay."""
    rises, ck, edges, delay = _injected_crossings(time_axis, s1p, s1n, s4n, ref_r, period, injections)
    errors = []
    for edge in edges:
        injected = injected_rise(rises, edge, period, "S1 crossing")
        replaced = _first_after(ck, edge - period / 4, "CK rise at the reference edge")
        errors.append(float((injected - replaced - delay) / PS))
    return errors


def reference_path_excess(time_axis, s1p, s1n, s4n, ref_r, period, injections=INJECTIONS):
    """How much later the injected S1 crossing follows REF_R's rise than the free-running one
    follows CK's (S4N) rise, at each injected edge, in ps.

    In lock the calibration puts both crossings together, so REF_R then rises this much ahead
    of where CK would, and the TRIM null moves with it.
    """
    rises, _, edges, delay = _injected_crossings(time_axis, s1p, s1n, s4n, ref_r, period, injections)
    return [float((injected_rise(rises, edge, period, "S1 crossing") - edge - delay) / PS) for edge in edges]


def close_skews(time_axis, sel, selb, ref_r, vdd, injections=INJECTIONS):
    """SELB's rise less SEL's fall at the close of each window that holds a reference edge, in ps."""
    ref = _ring_crossings(time_axis, ref_r, "rise")[1:injections + 1]
    falls = measure.crossings(time_axis, sel, vdd / 2, "fall")
    rises = measure.crossings(time_axis, selb, vdd / 2, "rise")
    return [(_first_after(rises, edge, "SELB rise") - _first_after(falls, edge, "SEL fall")) / PS for edge in ref]


def _ring_deck(setup, n, inj, ttrain, tref, stop, step, release):
    mode0, mode1 = {10: (0, 0), 12: (1, 0), 16: (0, 1)}[n]
    guess = 1 / (n * F_REF)
    params = {"m0": mode0, "m1": mode1, "band": RING_BANDS[setup.corner.name][n], "vctrl": RING_VCTRL,
              "inj": inj, "tfirst": f"{FIRST_EDGE:.6e}", "tkick": f"{KICK_WIDTH:.6e}",
              "ttrain": f"{ttrain:.6e}", "tref": f"{tref:.6e}", "tstart": f"{FIRST_EDGE + 60 * PS:.6e}",
              "trstb": f"{release:.6e}", "tinj": f"{release + 2 * guess:.6e}",
              "tstop": f"{stop:.6e}", "tmax": f"{step:.6e}"}
    return spice.deck("select_ring", **params)


def ring_select(setup, folder, modes=(16, 12, 10), step=STEP_LIMIT):
    """C1 and R19 in each mode.

    The injection-off run (C1) has its reference C1_SLOW times N nominal ring periods. It also
    gives the ring's period and stage delay, the CK rise that the first window after the
    divider's release replaces, the REF source to REF_R delay and the ring's slip at each REF_R
    edge. These place the injection run's reference train: the injected edge aimed
    INJECT_LEAD_PS ahead of the free-running one at that window, then N periods plus the slip
    apart. Both runs are the same deck up to that window, so the ring's phase there is the same.
    """
    folder = Path(folder)
    vdd = setup.corner.vdd
    report = {"cpu_s": 0.0}
    for n in modes:
        guess = 1 / (n * F_REF)
        ref_off = C1_SLOW * n * guess
        ttrain = FIRST_EDGE + ref_off
        stop = ttrain + 3 * guess + 0.1e-9
        trstb = FIRST_EDGE + REF_LAG_GUESS + RELEASE_AT * guess
        report[f"n{n}_c1_cpu_s"], report[f"n{n}_c1_steps"], report[f"n{n}_c1_runs"] = 0.0, 0, 0

        # a release that lands near a ring edge is moved from what the run showed, once
        for attempt in range(2):
            result = spice.run(setup, _ring_deck(setup, n, 0, ttrain, ref_off, stop, step, trstb),
                               folder / f"c1_n{n}", stop_time=stop)
            report["cpu_s"] += result.cpu_s
            report[f"n{n}_c1_cpu_s"] += result.cpu_s
            report[f"n{n}_c1_steps"] += result.steps
            report[f"n{n}_c1_runs"] += 1
            t, c = result.waves()
            try:
                release = release_check(t, c[:, 0], c[:, 2], c[:, 6], c[:, 8], vdd)
                break
            except MeasureError:
                if attempt:
                    raise
                trstb = release_time(t, c[:, 0], c[:, 2], c[:, 8], vdd, trstb)
        c1 = c1_check(t, c[:, 0], c[:, 3], c[:, 4], c[:, 6], c[:, 7], vdd, n, released=release["release_s"])
        report.update({f"n{n}_c1_{key}": value for key, value in c1.items()})
        report.update({f"n{n}_release_{key}": value for key, value in release.items() if not key.endswith("_s")})
        ref_lag = _ring_crossings(t, c[:, 3], "rise")[1] - ttrain
        period = c1["free_period_ps"] * PS
        delay = free_delay(t, c[:, 0], c[:, 2], c[:, 3], period)
        shift_rise, shift_fall = reference_shift(t, c[:, 0], c[:, 3], period, FIRST_EDGE + 2 * period)
        report[f"n{n}_c1_ref_rise_shift_ps"], report[f"n{n}_c1_ref_fall_shift_ps"] = shift_rise / PS, shift_fall / PS

        # REF_R aimed so that the injected edge leads the free-running one by INJECT_LEAD_PS, and
        # spaced by N periods plus the ring's own slip across one rising and one falling REF_R edge
        ref_on = n * period + shift_rise + shift_fall
        first = release["window_ck_s"] + REF_PATH_SKEW * delay - INJECT_LEAD_PS * PS - ref_lag
        for name in ("aim", "r19"):
            stop = first + ref_lag + (INJECTIONS - 1) * ref_on + 0.75 * period + 60 * PS
            result = spice.run(setup, _ring_deck(setup, n, 1, first, ref_on, stop, step, trstb),
                               folder / f"{name}_n{n}", stop_time=stop)
            report["cpu_s"] += result.cpu_s
            report[f"n{n}_{name}_cpu_s"], report[f"n{n}_{name}_steps"] = result.cpu_s, result.steps
            t, c = result.waves()
            phases = crossing_phase_errors(t, c[:, 0], c[:, 1], c[:, 2], c[:, 3], period)
            report[f"n{n}_{name}_crossing_phase_ps"] = phases
            first -= phases[0] * PS
            ref_on -= float(np.mean(phases[1:])) * PS
        r19 = r19_check(t, c[:, 0], c[:, 2], c[:, 3], c[:, 4], period, vdd)
        for stage, (positive, negative) in (("s1", (0, 1)), ("s2", (10, 11))):
            crossing = crossing_half_periods(t, c[:, positive], c[:, negative], c[:, 3], period)
            r19[f"{stage}_crossing_error_ps"] = crossing["error_ps"]
        skew = injected_skew(t, c[:, 0], c[:, 1], c[:, 3], period)
        r19["s1_skew_error_ps"], r19["s1_free_skew_ps"] = skew["error_ps"], skew["free_ps"]
        r19["s1_injected_skew_ps"] = skew["injected_ps"]
        r19["sel_close_skew_ps"] = close_skews(t, c[:, 4], c[:, 5], c[:, 3], vdd)
        r19["ref_path_excess_ps"] = reference_path_excess(t, c[:, 0], c[:, 1], c[:, 2], c[:, 3], period)

        # INJ_EN rises only after the release and well ahead of the first window
        inj_rise = measure.crossings(t, c[:, 9], vdd / 2, "rise")
        rstb_rise = measure.crossings(t, c[:, 8], vdd / 2, "rise")
        r19["inj_en_in_order"] = bool(inj_rise.size == 1 and rstb_rise.size == 1
                                      and rstb_rise[0] < inj_rise[0] < release["window_ck_s"] - 2 * period)
        r19["ok"] = r19["ok"] and r19["inj_en_in_order"]
        report.update({f"n{n}_r19_{key}": value for key, value in r19.items()})
    return report


def select_bench(setup, folder):
    """The select bench's figures for the blocks bench: worst window margins over 4.2 and
    2.4 GHz, the cell's power at 4.2 GHz and N = 16, and the bench's CPU."""
    report = select_window(setup, folder)
    figures = select_figures(report)
    figures["select_power_uw"] = report["4.2ghz_select_power_uw"]
    figures["select_cpu_s"] = report["cpu_s"]
    return figures, report
