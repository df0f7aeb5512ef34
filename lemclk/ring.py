"""Ring oscillator measurements: tuning table, band figures, VCTRL search and start-up."""

from multiprocessing import Pool
from pathlib import Path

import numpy as np

from lemclk import spice

BANDS = range(16)
VCTRLS = (0.10, 0.30, 0.50)
TARGETS_GHZ = (2.5, 3.0, 4.0)


def _run_tune(args):
    setup, folder, band, vctrl, stop = args
    text = spice.deck("ring_tune", band=band, vctrl=f"{vctrl:.6g}", tstop=f"{stop:.4g}")
    result = spice.run(setup, text, Path(folder) / f"b{band}_v{vctrl:.4f}", stop_time=stop)
    return tuning_row(result, band, vctrl, setup.corner.vdd)


def tuning_row(result, band, vctrl, vdd):
    """Frequency, power, VDDR and edge figures of one ring_tune run."""
    rises = [result.values.get(f"t{k}") for k in range(1, 7)]
    last = max((k for k in range(2, 7) if rises[k - 1] is not None), default=None)
    # too slow for two cycles in the window (or stopped) gives nan, which the figures skip
    freq = float("nan") if rises[0] is None or last is None else (last - 1) / (rises[last - 1] - rises[0])
    power = -result["iring"] * vdd
    row = {"band": band, "vctrl": vctrl, "freq": freq, "power_w": power,
           "vddr": result.values.get("vddr"), "swing": result.values.get("swing"),
           "cpu_s": result.cpu_s}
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
    return {"delay_inject_ps": 1e12 * float(np.mean(s1 - s4[:count])),
            "delay_stage_ps": 1e12 * float(np.mean(s2 - s1)),
            "rise_ps": rise, "fall_ps": fall}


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
    """Tuning table: one row per (band, VCTRL) with frequency, power and VDDR."""
    jobs = [(setup, folder, band, vctrl, 3e-9) for band in bands for vctrl in vctrls]
    if processes > 1:
        with Pool(processes) as pool:
            rows = pool.map(_run_tune, jobs)
    else:
        rows = [_run_tune(job) for job in jobs]
    return rows


def band_ranges(table):
    """Lowest and highest frequency of each band over the VCTRL points of the table."""
    ranges = {}
    for row in table:
        if not np.isfinite(row["freq"]):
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
            rows = sorted((r for r in table if r["band"] == band and np.isfinite(r["freq"])),
                          key=lambda r: r["vctrl"])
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
