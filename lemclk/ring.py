"""Ring oscillator measurements: tuning table, band figures, VCTRL search and start-up."""

from multiprocessing import Pool
from pathlib import Path

import numpy as np

from lemclk import measure, spice

BANDS = range(16)
VCTRLS = (0.10, 0.50)
TARGETS_GHZ = (2.5, 3.0, 4.0)

# ring_tune's settling time before the first measured edge, and its fixed step limit
TMEAS = 0.8e-9
STEP = 2e-12

# Short runs stop a few cycles after TMEAS, and slow rings take a longer step limit (100
# steps a cycle, at most 4 ps). At 4 ps the frequency moves by 0.04 % at 2.5 GHz; at 8 ps
# ngspice stops with "timestep too small" at VCTRL, so a run that fails is repeated at STEP.
STEPS_PER_CYCLE = 100
MAX_STEP = 4e-12
# whole periods measured: range runs over at least 0.3 ns (0.1 ps of edge error is then
# 0.03 %), gain runs over five, as the gain is a difference of two close frequencies
RANGE_WINDOW = 0.3e-9
GAIN_PERIODS = 5


_step_cap = {}


def _run_tune(args):
    setup, folder, band, vctrl, stop = args[:5]
    step = min(args[5] if len(args) > 5 else STEP, _step_cap.get(setup.corner.name, MAX_STEP))
    stop, step = float(f"{stop:.4g}"), float(f"{step:.4g}")
    text = spice.deck("ring_tune", band=band, vctrl=f"{vctrl:.6g}", tstop=f"{stop:.4g}",
                      tmax=f"{step:.4g}")
    run_folder = Path(folder) / f"b{band}_v{vctrl:.4f}"
    try:
        result = spice.run(setup, text, run_folder, stop_time=stop)
    except spice.SimulationError:
        if step <= STEP:
            raise
        # later runs of this corner keep below the step that failed
        _step_cap[setup.corner.name] = max(STEP, 0.75 * step)
        step = STEP
        text = spice.deck("ring_tune", band=band, vctrl=f"{vctrl:.6g}", tstop=f"{stop:.4g}",
                          tmax=f"{step:.4g}")
        result = spice.run(setup, text, run_folder, stop_time=stop)
    row = tuning_row(result, band, vctrl, setup.corner.vdd)
    row.update(stop=stop, step=step)
    return row


def short_run(setup, folder, band, vctrl, period, periods, longest=None):
    """One ring_tune run sized from a period estimate: whole periods after TMEAS, step period/100.

    period is a lower estimate (it sets the step), longest an upper one (it sets the stop time).
    A run that gives too few periods, or a step over 1.5 times period/100, is repeated, sized
    from the period it saw, or twice as long if it saw none.
    """
    longest = period if longest is None else longest
    for _ in range(3):
        step = float(np.clip(period / STEPS_PER_CYCLE, STEP, MAX_STEP))
        stop = TMEAS + (periods + 1.5) * longest
        row = _run_tune((setup, folder, band, vctrl, stop, step))
        if row["periods"] >= periods and step <= max(STEP, 1.5 / (STEPS_PER_CYCLE * row["freq"])):
            return row
        if np.isfinite(row["freq"]):
            period = min(period, 1 / row["freq"])
            longest = 1.2 / row["freq"]
        else:
            longest *= 2
    raise spice.SimulationError(f"band {band}, VCTRL {vctrl:.4f} V: {row['periods']} ring periods "
                                f"in {stop * 1e9:.2f} ns, {periods} needed")


def tuning_row(result, band, vctrl, vdd):
    """Frequency, power, VDDR and edge figures of one ring_tune run."""
    rises = [result.values.get(f"t{k}") for k in range(1, 7)]
    last = max((k for k in range(2, 7) if rises[k - 1] is not None), default=None)
    # too slow for two cycles in the window (or stopped) gives nan, which the figures skip
    freq = float("nan") if rises[0] is None or last is None else (last - 1) / (rises[last - 1] - rises[0])
    power = -result["iring"] * vdd
    row = {"band": band, "vctrl": vctrl, "freq": freq, "periods": 0 if last is None else last - 1,
           "power_w": power, "vddr": result.values.get("vddr"), "swing": result.values.get("swing"),
           "cpu_s": result.cpu_s, "steps": result.steps, "devices": result.devices}
    if np.isfinite(freq):
        row.update(_edges(result, rises[0]))
    return row


def _crossings(time, a, b, start):
    diff = a - b
    index = np.nonzero((np.sign(diff[:-1]) != np.sign(diff[1:])) & (time[:-1] >= start))[0]
    return time[index] - diff[index] * (time[index + 1] - time[index]) / (diff[index + 1] - diff[index])


def _edges(result, start):
    """Mean delay of stage 1 (ring_inject) and stage 2 (ring_stage), and S2P rise and fall times."""
    time, columns = result.waves()
    s4, s1, s2 = (_crossings(time, columns[:, k], columns[:, k + 1], start) for k in (0, 2, 4))
    count = min(len(s4), len(s1), len(s2)) - 1
    if count < 2:
        return {}
    s1 = np.array([s1[s1 > t][0] for t in s4[:count]])
    s2 = np.array([s2[s2 > t][0] for t in s1])
    node, vddr = columns[:, 4], columns[:, 7]
    rise, fall = _slopes(time[time >= start], node[time >= start], float(np.mean(vddr[time >= start])))
    after = time >= start
    level = float(np.mean(np.percentile(columns[after, 2], [2, 98])))
    return {"delay_inject_ps": 1e12 * float(np.mean(s1 - s4[:count])),
            "delay_stage_ps": 1e12 * float(np.mean(s2 - s1)),
            "rise_ps": rise, "fall_ps": fall,
            "s1p_minus_s1r_ps": _offset_ps(time, columns[:, 2], columns[:, 6], level, start)}


def _offset_ps(time, early, late, level, start):
    # a run too short for the offset still gives its frequency; the C3 run checks for nan
    try:
        return 1e12 * edge_offset(time, early, late, level, start)
    except measure.MeasureError:
        return float("nan")


def edge_offset(time, early, late, level, start):
    """Mean of each rise of early minus the nearest rise of late, both at level, after start (s).

    Rises of early within a quarter period of the end are left out, since their partner may
    come after it. Every other rise of early needs a rise of late within a quarter period.
    """
    firsts = measure.crossings(time, early, level, "rise")
    seconds = measure.crossings(time, late, level, "rise")
    firsts = firsts[firsts >= start]
    if len(firsts) < 3 or len(seconds) < 1:
        raise measure.MeasureError(f"{len(firsts)} rises after {start:.4g} s and {len(seconds)} "
                                   "to compare with, three and one needed")
    quarter = 0.25 * float(np.mean(np.diff(firsts)))
    firsts = firsts[firsts <= time[-1] - quarter]
    after = np.clip(np.searchsorted(seconds, firsts), 0, len(seconds) - 1)
    before = np.clip(after - 1, 0, len(seconds) - 1)
    nearest = np.where(np.abs(seconds[after] - firsts) < np.abs(seconds[before] - firsts),
                       seconds[after], seconds[before])
    if np.any(np.abs(firsts - nearest) > quarter):
        raise measure.MeasureError("a rise has no partner within a quarter period")
    return float(np.mean(firsts - nearest))


def _slopes(time, wave, top):
    """Mean 20 to 80 % rise and fall times of one node in ps."""
    low, high = 0.2 * top, 0.8 * top
    def crossings(level):
        d = wave - level
        i = np.nonzero(np.sign(d[:-1]) != np.sign(d[1:]))[0]
        return time[i] - d[i] * (time[i + 1] - time[i]) / (d[i + 1] - d[i]), np.sign(d[i + 1] - d[i])
    t_low, s_low = crossings(low)
    t_high, s_high = crossings(high)
    rises = [t_high[(t_high > t) & (s_high > 0)][0] - t for t, s in zip(t_low, s_low)
             if s > 0 and np.any((t_high > t) & (s_high > 0))]
    falls = [t_low[(t_low > t) & (s_low < 0)][0] - t for t, s in zip(t_high, s_high)
             if s < 0 and np.any((t_low > t) & (s_low < 0))]
    return (1e12 * float(np.mean(rises)) if rises else float("nan"),
            1e12 * float(np.mean(falls)) if falls else float("nan"))


def point(setup, folder, band, vctrl, stop=3e-9):
    """One tuning point: frequency, ring power and VDDR."""
    return _run_tune((setup, folder, band, vctrl, stop))


def frequency(setup, folder, band, vctrl):
    """Free-running frequency in Hz at one band and VCTRL."""
    return point(setup, folder, band, vctrl)["freq"]


def tuning(setup, folder, bands=BANDS, vctrls=VCTRLS, processes=1):
    """Tuning table: one short run per (band, VCTRL), with frequency, power and VDDR.

    The bands of one VCTRL run from the fastest, and each run is sized from the periods of
    the bands before it: the band's own period is at least the last one, and at most the
    last one plus twice the last step.
    """
    jobs = [(setup, folder, tuple(bands), vctrl) for vctrl in vctrls]
    if processes > 1:
        with Pool(min(processes, len(jobs))) as pool:
            chains = pool.map(_tuning_chain, jobs)
    else:
        chains = [_tuning_chain(job) for job in jobs]
    return [row for chain in chains for row in chain]


def range_periods(period):
    """Whole periods a range run measures: enough for RANGE_WINDOW, one or two."""
    return int(np.clip(np.ceil(RANGE_WINDOW / period - 1e-9), 1, 2))


def _tuning_chain(args):
    setup, folder, bands, vctrl = args
    rows, periods = [], []
    for band in sorted(bands):
        if not periods:
            row = _run_tune((setup, folder, band, vctrl, 3e-9))
        else:
            step = periods[-1] - periods[-2] if len(periods) > 1 else periods[-1]
            row = short_run(setup, folder, band, vctrl, periods[-1], range_periods(periods[-1]),
                            longest=periods[-1] + 2 * max(step, 0.1 * periods[-1]))
        if not np.isfinite(row["freq"]):
            raise spice.SimulationError(f"band {band}, VCTRL {vctrl:.4f} V: no ring frequency")
        rows.append(row)
        periods.append(1 / row["freq"])
    return rows


def operating_point(setup, folder, table, freq, vmid, band=None, delta=0.015, rounds=3):
    """Band, VCTRL and gain of the ring at freq, from a tuning table.

    The band is the one that figures() picks, unless one is given. Three runs at an estimate
    v and v +- delta give a parabola in VCTRL, which gives the VCTRL for freq and the gain
    there. For a parabola that gain equals the slope between VCTRL - delta and VCTRL + delta.
    When the VCTRL found lies outside v +- delta, the three runs are repeated around it.
    """
    if band is None:
        key = f"{freq / 1e9:g}".replace(".", "p")
        band = figures(table, vmid=vmid).get(f"band_{key}")
        if band is None:
            raise spice.SimulationError(f"no band of the tuning table holds {freq / 1e9:g} GHz")
    vctrl = estimate_vctrl(table, band, freq)
    period = 1 / freq
    runs = []
    for _ in range(rounds):
        rows = [short_run(setup, folder, band, v, 0.9 * period, GAIN_PERIODS, 1.1 * period)
                for v in (vctrl - delta, vctrl, vctrl + delta)]
        runs += rows
        found, gain = _parabola_root([(row["vctrl"], row["freq"]) for row in rows], freq)
        if not gain < 0:
            raise spice.SimulationError(f"band {band}: ring gain {gain / 1e9:.3f} GHz/V at "
                                        f"VCTRL {found:.4f} V is not negative")
        if abs(found - vctrl) <= delta:
            return {"band": band, "vctrl": found, "kv": gain, "rows": runs}
        vctrl = float(np.clip(found, VCTRLS[0] + delta, VCTRLS[-1] - delta))
    raise spice.SimulationError(f"band {band}: {freq / 1e9:g} GHz not bracketed in {rounds} rounds")


def _parabola_root(points, freq):
    """VCTRL where the parabola through three (VCTRL, frequency) points meets freq, and its slope there."""
    v = np.array([point[0] for point in points])
    f = np.array([point[1] for point in points])
    if len(points) != 3 or len(set(v)) != 3 or not np.all(np.isfinite(f)):
        raise spice.SimulationError(f"three distinct finite points needed, got {points}")
    centre = float(np.mean(v))
    curve = np.polyfit(v - centre, f, 2)
    roots = np.roots(curve - np.array([0.0, 0.0, freq]))
    roots = roots[np.isreal(roots)].real
    if not roots.size:
        raise spice.SimulationError(f"{freq / 1e9:g} GHz is not met near VCTRL {centre:.4f} V")
    root = float(roots[np.argmin(np.abs(roots))])
    return centre + root, float(np.polyval(np.polyder(curve), root))


def _shape(table):
    """Each band's VCTRL ends, and the common shape as a polynomial of the scaled frequency in VCTRL."""
    low, high = VCTRLS[0], VCTRLS[-1]
    measured = [row for row in table if np.isfinite(row["freq"]) and not row.get("estimated")]
    ends = {(row["band"], row["vctrl"]): row["freq"] for row in measured if row["vctrl"] in (low, high)}
    v, g = [low, high], [1.0, 0.0]
    for row in measured:
        span = (ends.get((row["band"], low)), ends.get((row["band"], high)))
        if low < row["vctrl"] < high and None not in span:
            v.append(row["vctrl"])
            g.append((row["freq"] - span[1]) / (span[0] - span[1]))
    return ends, np.polyfit(v, g, min(2, len(v) - 1))


def vmid_frequency(table, band, vmid):
    """Estimated frequency of band at vmid, from its VCTRL ends and the common shape.

    The scaled frequency at vmid is the mean of the measured runs at exactly vmid where the
    table has any (a parabola fitted through points at other VCTRL bends it by a few tenths
    of a percent), else the shape's parabola.
    """
    ends, shape = _shape(table)
    low, high = VCTRLS[0], VCTRLS[-1]
    if (band, low) not in ends or (band, high) not in ends:
        raise spice.SimulationError(f"band {band} lacks a run at VCTRL {low} or {high} V")
    scaled = [(row["freq"] - ends[(row["band"], high)]) / (ends[(row["band"], low)] - ends[(row["band"], high)])
              for row in table if row["vctrl"] == vmid and not row.get("estimated") and np.isfinite(row["freq"])
              and (row["band"], low) in ends and (row["band"], high) in ends]
    level = float(np.mean(scaled)) if scaled else float(np.polyval(shape, vmid))
    return float(ends[(band, high)] + level * (ends[(band, low)] - ends[(band, high)]))


def vmid_rows(table, vmid, bands=BANDS):
    """A row marked estimated at vmid for each band without a measured one there."""
    measured = {row["band"] for row in table if row["vctrl"] == vmid and not row.get("estimated")
                and np.isfinite(row["freq"])}
    return [{"band": band, "vctrl": vmid, "freq": vmid_frequency(table, band, vmid), "estimated": True}
            for band in bands if band not in measured]


def estimate_vctrl(table, band, freq):
    """VCTRL for freq in band, from the band's VCTRL ends and the common shape of the tuning curves.

    Every band's curve, scaled to 1 at the low VCTRL end and 0 at the high end, is nearly the
    same (within about 0.005 of each other at 0.3 V). Points inside the range, of any band,
    fit that shape as a parabola; without them the shape is a line.
    """
    low, high = VCTRLS[0], VCTRLS[-1]
    ends, shape = _shape(table)
    if (band, low) not in ends or (band, high) not in ends:
        raise spice.SimulationError(f"band {band} lacks a run at VCTRL {low} or {high} V")
    target = (freq - ends[(band, high)]) / (ends[(band, low)] - ends[(band, high)])
    if not 0 <= target <= 1:
        raise spice.SimulationError(f"{freq / 1e9:g} GHz is outside band {band}")
    grid = np.linspace(low, high, 401)
    curve = np.polyval(shape, grid)
    return float(np.interp(target, curve[::-1], grid[::-1]))


def vctrl_between(table, band, freq, width):
    """VCTRL for freq between the two neighbouring points of band that bracket it, or None.

    Two points further apart than width (V) give None.
    """
    rows = sorted((row for row in table if row["band"] == band and np.isfinite(row["freq"])
                   and not row.get("estimated")), key=lambda row: row["vctrl"])
    for low, high in zip(rows, rows[1:]):
        if high["freq"] <= freq <= low["freq"] and high["vctrl"] - low["vctrl"] <= width:
            if low["freq"] == high["freq"]:
                return low["vctrl"]
            return float(low["vctrl"] + (freq - low["freq"]) * (high["vctrl"] - low["vctrl"])
                         / (high["freq"] - low["freq"]))
    return None


def _secant(points, freq):
    """VCTRL for freq from the points whose frequencies lie nearest to it.

    Three points give a parabola in VCTRL against frequency (the tuning curve bends by
    tens of mV between the ends), two a line.
    """
    near = sorted(points, key=lambda point: abs(point[1] - freq))[:3]
    v = np.array([point[0] for point in near])
    f = np.array([point[1] for point in near])
    if len(set(f)) < len(f):
        raise spice.SimulationError(f"two runs gave the same frequency, {f / 1e9} GHz")
    if len(near) == 3 and len(set(v)) == 3:
        estimate = float(np.polyval(np.polyfit(f - freq, v, 2), 0.0))
        if min(v) <= estimate <= max(v):
            return estimate
    (v1, v2), (f1, f2) = v[:2], f[:2]
    return float(v1 + (freq - f1) * (v2 - v1) / (f2 - f1))


def band_ranges(table):
    """Lowest and highest frequency of each band over the measured VCTRL points of the table."""
    ranges = {}
    for row in table:
        if not np.isfinite(row["freq"]) or row.get("estimated"):
            continue
        low, high = ranges.get(row["band"], (np.inf, 0.0))
        ranges[row["band"]] = (min(low, row["freq"]), max(high, row["freq"]))
    return dict(sorted(ranges.items()))


def figures(table, vmid=None):
    """Range, band overlap and oscillator gain from a tuning table.

    A band's range [lo, hi] spans the table's VCTRL points (the VCTRL range in use).
    Band k+1 is the slower neighbour of band k, and the band step is the distance between
    the two bands' centres, (lo + hi) / 2. The overlap of the pair is
    (hi_{k+1} - lo_k) / step, in percent, and band_overlap_pct is its least value over
    every adjacent pair. Kv (GHz/V, negative since a higher VCTRL slows the ring) is the
    slope between the two table points around each target frequency, in the band where the
    target's VCTRL lies closest to vmid (without vmid, to the middle of the VCTRL range).
    """
    ranges = band_ranges(table)
    bands = sorted(ranges)
    if not bands:
        raise ValueError("the tuning table holds no finite frequency")
    overlaps = []
    for low_band, next_band in zip(bands, bands[1:]):
        lo_k, hi_k = ranges[low_band]
        lo_n, hi_n = ranges[next_band]
        step = (lo_k + hi_k) / 2 - (lo_n + hi_n) / 2
        overlaps.append(100 * (hi_n - lo_k) / step if step > 0 else float("inf"))
    result = {
        "fmin_ghz": ranges[bands[-1]][0] / 1e9,
        "fmax_ghz": ranges[bands[0]][1] / 1e9,
        "band_overlap_pct": min(overlaps) if overlaps else 0.0,
    }
    for target in TARGETS_GHZ:
        key = f"{target:g}".replace(".", "p")
        best = None
        for band in bands:
            rows = sorted((r for r in table if r["band"] == band and np.isfinite(r["freq"])
                           and not r.get("estimated")), key=lambda r: r["vctrl"])
            v = np.array([r["vctrl"] for r in rows])
            f = np.array([r["freq"] for r in rows])
            if len(f) < 2 or not f[-1] <= target * 1e9 <= f[0]:
                continue
            vctrl = float(np.interp(target * 1e9, f[::-1], v[::-1]))
            index = int(np.clip(np.searchsorted(v, vctrl), 1, len(v) - 1))
            slope = (f[index] - f[index - 1]) / (v[index] - v[index - 1])
            centre = (v[0] + v[-1]) / 2 if vmid is None else vmid
            if best is None or abs(vctrl - centre) < best[0]:
                best = (abs(vctrl - centre), band, vctrl, slope)
        if best:
            result[f"kv_ghz_per_v_{key}"] = best[3] / 1e9
            result[f"band_{key}"] = best[1]
            result[f"vctrl_{key}"] = best[2]
    if "kv_ghz_per_v_4" in result:
        result["kv_ghz_per_v"] = result["kv_ghz_per_v_4"]
    return result


def band_for(table, freq):
    """Band whose range holds freq closest to its centre, or None."""
    best, distance = None, np.inf
    for band, (low, high) in band_ranges(table).items():
        if low <= freq <= high:
            centre = (low + high) / 2
            if abs(freq - centre) / (high - low) < distance:
                best, distance = band, abs(freq - centre) / (high - low)
    return best


def vctrl_for(setup, folder, band, freq, tol=0.2e-3, low=VCTRLS[0], high=VCTRLS[-1], runs=12):
    """VCTRL that gives freq at this band, to tol, by regula falsi (the ring slows as VCTRL rises).

    The Illinois variant halves the weight of an end that stays put, so it needs about
    six runs after the two at the ends of the bracket.
    """
    f_low = frequency(setup, folder, band, low) - freq
    f_high = frequency(setup, folder, band, high) - freq
    if not np.isfinite(f_high) or not f_low >= 0 >= f_high:
        raise spice.SimulationError(f"{freq / 1e9:.3f} GHz is outside band {band} between "
                                    f"VCTRL {low} and {high} V")
    side = 0
    for _ in range(runs):
        if high - low <= tol:
            break
        slope = abs(f_high - f_low) / (high - low)
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_mid = frequency(setup, folder, band, middle) - freq
        if f_mid > 0:
            low, f_low = middle, f_mid
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_mid
            if side == 1:
                f_low /= 2
            side = 1
        if abs(f_mid) < tol * slope / 2:
            return middle
    return (low * f_high - high * f_low) / (f_high - f_low)


def start_up(setup, folder, band=8, vctrl=0.3, tstart=10e-9, cases=("ramp", "latched")):
    """Ring edges (S2 crossings) over 50 ns for the VDD ramp and the latched pattern, both with START.

    edges counts every crossing of S2P and S2N, edges_free only those 5 ns or more after START
    is released (tstart), where the ring runs on its own.
    """
    counts = {}
    for case in cases:
        latched = int(case == "latched")
        text = spice.deck("ring_start", band=band, vctrl=f"{vctrl:.6g}", latched=latched,
                          tstart=f"{tstart:.4g}")
        if latched:
            text = text.replace("*latched .ic", ".ic")
        result = spice.run(setup, text, Path(folder) / f"start_{case}", stop_time=50e-9)
        time, columns = result.waves()
        edges = _crossings(time, columns[:, 0], columns[:, 1], 0.0)
        counts[f"{case}_edges"] = len(edges)
        counts[f"{case}_edges_free"] = int(np.sum(edges > tstart + 5e-9))
        counts[f"{case}_cpu_s"] = result.cpu_s
    return counts
