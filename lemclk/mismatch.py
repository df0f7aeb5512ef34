"""Mismatch bench: strobe spacing, duty cycle and the S1P to S1R offset at the sampler over fixed seeds."""

import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from lemclk import measure, sampbuf, spice
from lemclk.logic import TRIM_STEP
from lemclk.report import children_cpu, say
from lemclk.sampbuf import SamplerTiming, SamplerWindow
from lemclk.spice import ROOT, SimulationError

PS = 1e-12
SEEDS = tuple(range(1, 31))
CORNER = "tt_25c"
F_OUT = 4.0e9

# ring operating point
# band, first two VCTRL and VDDR start for 4.0 GHz, as the loop bench's search finds them
OPERATING = {"tt_25c": (2, (0.28, 0.30), 0.465),
             "ss_125c": (0, (0.29, 0.31), 0.445),
             "ff_m40c": (7, (0.22, 0.24), 0.51)}
OPERATING_TOLERANCE = 0.001
GAIN_SPAN = 0.02
SEED_TOLERANCE = 0.01
PROBE_STOP = 1.0e-9
RING_STOP = 2.0e-9
MEASURE_CYCLES = 3
BUFFERS = ("xclk", "xdqs", "xbuf_s1", "xdummy3")
WAVES = "wrdata waves.txt v(clk) v(dqs) v(s1p) v(s1r) v(xring.vddr) v(s1_buf) v(s1r_buf)"

# sampler search
GRID = 0.25e-12
GRID_POINTS = 4
CENTRE_POINTS = 7
OFS_STEP_GUESS = 0.85e-12
SAMPLER_ROUNDS = 8
CODES = tuple(range(sampbuf.OFS_TOP + 1))


# draws kept in a run; the others are taken and written as zero
DRAWS = {"all": (), "ring": tuple(f"out_buf_mc_{buffer}" for buffer in BUFFERS), "buffers": ("ring_mc",)}


def copies():
    """Names of the mismatched copies and the cells they copy, in the order of the draws."""
    names = {"ring_mc": "ring"}
    names.update({f"out_buf_mc_{buffer}": "out_buf_load" if "dummy" in buffer else "out_buf" for buffer in BUFFERS})
    names["bb_sampler_mc"] = "bb_sampler"
    return names


def _replace_once(text, pattern, replacement, what):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError(f"ring deck: {count} lines for {what}")
    return text


# Ring and buffers

def ring_deck(band, vctrl, stop, vddr_start, mismatched):
    """The ring and buffer deck at band and vctrl, VDDR started at vddr_start.

    VDDR is started near its running level because from VDD it takes tens of nanoseconds
    to settle, and the period still moves by 0.3 % over the last nanosecond of a 6 ns run.
    """
    deck = sampbuf.RING_DECK.format(band=band, vctrl=f"{vctrl:.5f}", tstop=f"{stop:.4g}")
    deck = _replace_once(deck, r"^wrdata waves\.txt .*$", WAVES, "wrdata")
    deck = _replace_once(deck, r"^(\.options method=trap)$", rf".ic v(xring.vddr)={vddr_start:.4f}\n\1",
                         ".options")
    if mismatched:
        deck = _replace_once(deck, r"^(xring .*) ring$", r"\1 ring_mc", "xring")
        for buffer in BUFFERS:
            deck = _replace_once(deck, rf"^({buffer} .*) out_buf(_load)?$", rf"\1 out_buf_mc_{buffer}", buffer)
    return deck


def ring_figures(time_axis, columns, vdd, cycles=MEASURE_CYCLES):
    """Figures of the last whole CLK cycles of a ring run.

    columns are CLK, DQS, S1P, S1R, VDDR, S1_BUF and S1R_BUF. strobe_ps is the mean of DQS rise
    after CLK rise less a quarter period (signed). s1p_s1r_ps is the offset at the sampler, S1_BUF's
    rise less S1R_BUF's at half VDD, and ring_s1p_s1r_ps the ring's own, S1P's rise less S1R's at
    half of VDDR.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[1] != 7 or columns.shape[0] != time_axis.size:
        raise measure.MeasureError("ring waves need CLK, DQS, S1P, S1R, VDDR, S1_BUF and S1R_BUF, "
                                   f"got shape {columns.shape}")
    clk, dqs, s1p, s1r, vddr, s1_buf, s1r_buf = columns.T
    clk_rise = measure.crossings(time_axis, clk, vdd / 2, "rise")
    if clk_rise.size < cycles + 2:
        raise measure.MeasureError(f"{clk_rise.size} CLK rises, {cycles + 2} needed")
    rises = clk_rise[-(cycles + 1):]
    start, end = rises[0], rises[-1]
    period = (end - start) / cycles
    falls = measure.crossings(time_axis, clk, vdd / 2, "fall")
    duty = measure.duty(rises, falls[(falls > start) & (falls < end)])

    dqs_rise = measure.crossings(time_axis, dqs, vdd / 2, "rise")
    following = np.searchsorted(dqs_rise, rises[:-1])
    if np.any(following >= dqs_rise.size):
        raise measure.MeasureError("a CLK rise has no DQS rise after it")
    strobe = float(np.mean(dqs_rise[following] - rises[:-1]) - period / 4)

    window = (time_axis >= start) & (time_axis <= end)
    level = float(np.mean(vddr[window]))
    ring_lead = _rise_offset(time_axis, s1p, s1r, level / 2, start, end, period, cycles, ("S1P", "S1R"))
    lead = _rise_offset(time_axis, s1_buf, s1r_buf, vdd / 2, start, end, period, cycles, ("S1_BUF", "S1R_BUF"))
    return {"freq": 1 / period, "duty_pct": float(duty), "strobe_ps": strobe / PS,
            "s1p_s1r_ps": lead / PS, "ring_s1p_s1r_ps": ring_lead / PS, "vddr": level}


def _rise_offset(time_axis, first, second, level, start, end, period, cycles, names):
    """Mean of first's rises from start to end less the nearest rises of second (s)."""
    first_rise = measure.crossings(time_axis, first, level, "rise")
    second_rise = measure.crossings(time_axis, second, level, "rise")
    mine = first_rise[(first_rise >= start) & (first_rise < end)]
    if mine.size < cycles or second_rise.size == 0:
        raise measure.MeasureError(f"{mine.size} {names[0]} rises and {second_rise.size} {names[1]} rises "
                                   "in the last cycles")
    nearest = second_rise[np.argmin(np.abs(second_rise[None, :] - mine[:, None]), axis=1)]
    lead = mine - nearest
    if np.any(np.abs(lead) > period / 8):
        raise measure.MeasureError(f"an {names[0]} rise has no {names[1]} rise within an eighth of a period")
    return float(np.mean(lead))


def ring_run(setup, folder, vctrl, stop, vddr_start, mismatched):
    deck = ring_deck(operating(setup)[0], vctrl, stop, vddr_start, mismatched)
    result = spice.run(setup, deck, folder, stop_time=stop)
    time_axis, columns = result.waves()
    cycles = MEASURE_CYCLES if stop >= RING_STOP else 1
    try:
        figures = ring_figures(time_axis, columns, setup.corner.vdd, cycles)
    except measure.MeasureError as error:
        raise SimulationError(f"{Path(folder).name}: {error}") from error
    figures.update(vctrl=vctrl, cpu_s=result.cpu_s, steps=result.steps, devices=result.devices)
    return figures


def operating(setup):
    if setup.corner.name not in OPERATING:
        raise SimulationError(f"no 4.0 GHz band is set for corner {setup.corner.name}")
    return OPERATING[setup.corner.name]


def operating_point(setup, folder):
    """VCTRL that puts the ring without mismatch on F_OUT in its band (secant), and the gain there."""
    band, starts, vddr = operating(setup)
    points = []
    for index in range(8):
        if index < 2:
            vctrl = starts[index]
        else:
            (v0, f0), (v1, f1) = [(row["vctrl"], row["freq"]) for row in points[-2:]]
            vctrl = v1 + (F_OUT - f1) * (v1 - v0) / (f1 - f0)
        if not 0.1 <= vctrl <= 0.5:
            raise SimulationError(f"band {band}: VCTRL {vctrl:.4f} V for {F_OUT / 1e9:g} GHz is outside 0.1 to 0.5 V")
        row = ring_run(setup, Path(folder) / f"point{index}", vctrl, RING_STOP, vddr, False)
        points.append(row)
        vddr = row["vddr"]
        if abs(row["freq"] / F_OUT - 1) <= OPERATING_TOLERANCE:
            # The gain comes from its own pair 20 mV apart, because the secant's last two
            # points can lie a few mV apart, where the start's VDDR moves the frequency more.
            sides = [ring_run(setup, Path(folder) / f"gain{k}", vctrl + offset, RING_STOP, vddr, False)
                     for k, offset in enumerate((-GAIN_SPAN / 2, GAIN_SPAN / 2))]
            kv = (sides[1]["freq"] - sides[0]["freq"]) / GAIN_SPAN
            return {"band": band, "vctrl": vctrl, "kv": kv, "vddr": vddr, "runs": points + sides}
    raise SimulationError(f"band {band}: no VCTRL within {OPERATING_TOLERANCE:.1%} of {F_OUT / 1e9:g} GHz")


def tuned_ring(setup, folder, point, mismatched):
    """Ring and buffers tuned to F_OUT: a short probe, then the measuring run, moved along the
    nominal gain until it lies within SEED_TOLERANCE, as the loop would hold it."""
    folder = Path(folder)
    runs = [ring_run(setup, folder / "probe", point["vctrl"], PROBE_STOP, point["vddr"], mismatched)]
    for index in range(3):
        last = runs[-1]
        vctrl = last["vctrl"] + (F_OUT - last["freq"]) / point["kv"]
        if abs(last["freq"] / F_OUT - 1) <= SEED_TOLERANCE:
            vctrl = last["vctrl"]
        if not 0.1 <= vctrl <= 0.5:
            raise SimulationError(f"{folder.name}: VCTRL {vctrl:.4f} V for {F_OUT / 1e9:g} GHz is outside 0.1 to 0.5 V")
        row = ring_run(setup, folder / f"ring{index}", vctrl, RING_STOP, last["vddr"], mismatched)
        runs.append(row)
        if abs(row["freq"] / F_OUT - 1) <= SEED_TOLERANCE:
            return row, runs
    raise SimulationError(f"{folder.name}: ring not within {SEED_TOLERANCE:.1%} of {F_OUT / 1e9:g} GHz")


# Sampler offset and OFS

def null_from(observations):
    """Null (ps) of one OFS code from (source lag, pin lag in ps, Q) windows, or None until
    a Q low and a Q high are seen. Returns (null, width of the bracket in s).

    The null is the middle of the pin lags of the highest Q low and the lowest Q high.
    A Q high at a lower lag than a Q low fails.
    """
    ordered = sorted(observations, key=lambda row: row[0])
    decisions = [row[2] for row in ordered]
    if any(decisions[k] and not decisions[k + 1] for k in range(len(decisions) - 1)):
        raise measure.MeasureError("sampler decisions are not monotonic in lag")
    lows = [row for row in ordered if not row[2]]
    highs = [row for row in ordered if row[2]]
    if not lows or not highs:
        return None, None
    low, high = lows[-1], highs[0]
    return 0.5 * (low[1] + high[1]), high[0] - low[0]


def code_split(decisions):
    """Highest OFS code whose null lies below the lag, from {code: Q} at one lag (-1 if none).

    A larger code moves the null later, so Q must be high up to that code and low above it.
    """
    codes = sorted(decisions)
    if codes != list(CODES):
        raise measure.MeasureError(f"decisions for codes {codes}, every code 0 to {CODES[-1]} needed")
    highs = [code for code in codes if decisions[code]]
    split = max(highs) if highs else -1
    if highs != list(range(split + 1)):
        raise measure.MeasureError("sampler decisions are not monotonic in the OFS code")
    return split


def ofs_choice(nulls, offset_ps):
    """OFS code whose null is nearest the offset, and the offset less that null (ps)."""
    if not nulls:
        raise measure.MeasureError("no OFS nulls to choose from")
    code = min(sorted(nulls), key=lambda code: abs(offset_ps - nulls[code]))
    return code, offset_ps - nulls[code]


def next_lags(observations, centre=None):
    """Source lags (s) for the next run of one code, or [] once its bracket is one grid wide."""
    null, width = null_from(observations)
    lags = [row[0] for row in observations]
    if null is not None:
        if width <= GRID * 1.01:
            return []
        low = max(row[0] for row in observations if not row[2])
        high = min(row[0] for row in observations if row[2])
        count = min(GRID_POINTS, int(np.ceil(width / GRID - 1e-6)) - 1)
        return list(np.linspace(low, high, count + 2)[1:-1])
    if centre is not None:
        grid = [centre + GRID * (k - (CENTRE_POINTS - 1) / 2) for k in range(CENTRE_POINTS)]
        if all(row[2] for row in observations):
            return [lag for lag in grid if lag < min(lags)]
        return [lag for lag in grid if lag > max(lags)]
    if all(row[2] for row in observations):
        return [min(lags) - GRID * (k + 1) for k in range(GRID_POINTS)]
    return [max(lags) + GRID * (k + 1) for k in range(GRID_POINTS)]


# The seeds' sampler runs take a finer step than the sampler bench: in CI runs with the
# two-stage REF shaper, whose devices shift every later draw, seed 25 stopped with "timestep
# too small" at 2 ps and seed 8 at 1.33 ps (both at an OFS source), and both ran through at 1 ps.
SAMPLER_STEP = 1e-12


def sampler_round(setup, folder, windows, vddr):
    """One sampler run: (code, source lag, pin lag in ps, Q) for each window, and the result."""
    timing = SamplerTiming.opening(F_OUT, sampbuf.OPEN_NOMINAL, close_after=sampbuf.CLOSE_AFTER)
    deck, stop = sampbuf.sampler_deck(windows, timing, setup.corner.vdd, vddr, "bb_sampler_mc",
                                      tstep=SAMPLER_STEP)
    result = spice.run(setup, deck, folder, stop_time=stop)
    time_axis, columns = result.waves()
    try:
        rows = sampbuf.sampler_windows(time_axis, columns, timing, len(windows), setup.corner.vdd, vddr)
    except measure.MeasureError as error:
        raise SimulationError(f"{Path(folder).name}: {error}") from error
    faults = sampbuf._faults(rows)
    seen = []
    for window, row in zip(windows, rows):
        if not row["decided"]:
            raise SimulationError(f"{Path(folder).name}: OFS code {window.code}, no decision at "
                                  f"{window.lag / PS:+.3f} ps")
        seen.append((window.code, window.lag, row["lag_ps"], row["decision"]))
    return seen, faults, result


def sampler_offset(setup, folder, offset_ps, vddr):
    """The mismatched sampler against the ring's S1P to S1R offset (ps) with injection off.

    The first run puts every OFS code at the offset, which splits the codes; then grids of
    windows find the nulls of the two codes around the offset, of the centre code and of the end
    codes 0 and 31 to a quarter ps. spare_ps is how far the offset lies inside the end codes' nulls
    (negative outside them).
    """
    folder = Path(folder)
    offset = offset_ps * PS
    observations = {code: [] for code in CODES}
    runs, faults = [], []
    seen, found, result = sampler_round(setup, folder / "split", [SamplerWindow(offset, c) for c in CODES], vddr)
    runs.append(result)
    faults += found
    for code, lag, pin, decision in seen:
        observations[code].append((lag, pin, decision))
    split = code_split({code: rows[0][2] for code, rows in observations.items()})
    wanted = sorted({code for code in (split, split + 1) if code in CODES} | {0, sampbuf.OFS_CENTRE, CODES[-1]})

    for index in range(SAMPLER_ROUNDS):
        windows = []
        for code in wanted:
            centre = offset + (code - split - 0.5) * OFS_STEP_GUESS
            guess = centre if code not in (split, split + 1) and len(observations[code]) == 1 else None
            windows += [SamplerWindow(float(lag), code) for lag in next_lags(observations[code], guess)]
        if not windows:
            break
        seen, found, result = sampler_round(setup, folder / f"grid{index}", windows, vddr)
        runs.append(result)
        faults += [f"grid {index} {fault}" for fault in found]
        for code, lag, pin, decision in seen:
            observations[code].append((lag, pin, decision))
    nulls = {}
    for code in wanted:
        null, width = null_from(observations[code])
        if null is None or width > GRID * 1.01:
            raise SimulationError(f"{folder.name}: OFS code {code} null not found in {SAMPLER_ROUNDS} runs")
        nulls[code] = null
    code, residual = ofs_choice({c: nulls[c] for c in (split, split + 1) if c in nulls}, offset_ps)
    spare = min(offset_ps - nulls[0], nulls[CODES[-1]] - offset_ps)
    return {"nulls": nulls, "split": split, "code": code, "residual_ps": residual,
            "before_ps": offset_ps - nulls[sampbuf.OFS_CENTRE], "covered": 0 <= split < CODES[-1], "spare_ps": spare,
            "faults": faults, "runs": runs}


# Seeds

def seed_run(args):
    """Ring, buffers and sampler of one seed (None: without mismatch), with every run's cost.

    With draws other than "all" the sampler is not run, and its figures are None.
    """
    setup, folder, point, seed, draws, merged = args
    folder = Path(folder) / (f"seed{seed}" if seed is not None else "nominal")
    # the run without mismatch takes the same copies with every draw at zero
    if seed is None:
        setup = sampbuf.mismatch_tree_setup(setup, folder, copies(), 0, sigma=0.0)
    else:
        setup = sampbuf.mismatch_tree_setup(setup, folder, copies(), seed, zeroed=DRAWS[draws], merged=merged)
    ring, ring_runs = tuned_ring(setup, folder, point, True)
    if draws != "all":
        log = [(f"ring {name}", row["devices"], row["steps"], row["cpu_s"])
               for name, row in zip(["probe"] + [f"tuned {k}" for k in range(len(ring_runs) - 1)], ring_runs)]
        return {"seed": seed, "ring": ring, "sampler": None, "log": log}
    sampler = sampler_offset(setup, folder / "sampler", ring["s1p_s1r_ps"], round(ring["vddr"], 4))
    log = [(f"ring {name}", row["devices"], row["steps"], row["cpu_s"])
           for name, row in zip(["probe"] + [f"tuned {k}" for k in range(len(ring_runs) - 1)], ring_runs)]
    log += [(f"sampler {k}", result.devices, result.steps, result.cpu_s) for k, result in enumerate(sampler.pop("runs"))]
    return {"seed": seed, "ring": ring, "sampler": sampler, "log": log}


def worst(values):
    """Value of largest magnitude and its index (first on a tie)."""
    return measure.worst(values, key=abs)


def summary(rows):
    """Bench figures from the seeds' rows (seed not None): strobe_summary's and the sampler's."""
    figures = strobe_summary(rows)
    rows = [row for row in rows if row["seed"] is not None]
    ring_offset = np.array([row["ring"]["ring_s1p_s1r_ps"] for row in rows])
    buffered = np.array([row["ring"]["s1p_s1r_ps"] for row in rows])
    before = np.array([row["sampler"]["before_ps"] for row in rows])
    after = np.array([abs(row["sampler"]["residual_ps"]) + TRIM_STEP / PS for row in rows])
    spare = np.array([row["sampler"]["spare_ps"] for row in rows])
    before_worst, before_index = worst(before)
    after_index = int(np.argmax(after))
    spare_index = int(np.argmin(spare))
    figures.update({
        "ring_s1p_s1r_mean_ps": float(ring_offset.mean()),
        "ring_s1p_s1r_sigma_ps": float(ring_offset.std(ddof=1)) if len(rows) > 1 else 0.0,
        "buffered_s1p_s1r_mean_ps": float(buffered.mean()),
        "buffered_s1p_s1r_sigma_ps": float(buffered.std(ddof=1)) if len(rows) > 1 else 0.0,
        "ofs_spare_ps": float(spare[spare_index]),
        "spare_worst_seed": rows[spare_index]["seed"],
        "ofs_reach_low_ps": float(max(row["sampler"]["nulls"][0] - row["sampler"]["nulls"][sampbuf.OFS_CENTRE]
                                      for row in rows)),
        "ofs_reach_high_ps": float(min(row["sampler"]["nulls"][CODES[-1]] - row["sampler"]["nulls"][sampbuf.OFS_CENTRE]
                                       for row in rows)),
        "s1p_s1r_offset_before_ps": abs(before_worst),
        "s1p_s1r_before_mean_ps": float(before.mean()),
        "s1p_s1r_before_sigma_ps": float(before.std(ddof=1)) if len(rows) > 1 else 0.0,
        "before_worst_seed": rows[before_index]["seed"],
        "s1p_s1r_offset_after_ps": float(after[after_index]),
        "after_worst_seed": rows[after_index]["seed"],
        "ofs_covered_seeds": sum(1 for row in rows if row["sampler"]["covered"]),
    })
    return figures


# Bench

def workers():
    """Seeds run side by side, one process each, as many as there are ngspice slots: each of
    their runs waits for a slot (spice.ngspice_slot), so the slot queue, not this count, keeps
    the machine from being oversubscribed, and the bench uses every slot that stands free."""
    return max(1, int(os.environ.get("LEMCLK_JOBS", spice.slot_count())))


def print_seed(row):
    ring, sampler = row["ring"], row["sampler"]
    label = f"seed {row['seed']}" if row["seed"] is not None else "no mismatch"
    line = (f"# {label}: {ring['freq'] / 1e9:.4f} GHz at VCTRL {ring['vctrl']:.4f} V, duty {ring['duty_pct']:.2f} %, "
            f"strobe {ring['strobe_ps']:+.2f} ps, S1P-S1R {ring['ring_s1p_s1r_ps']:+.2f} ps, "
            f"at the sampler {ring['s1p_s1r_ps']:+.2f} ps")
    if sampler is not None:
        nulls = " ".join(f"{code}:{value:+.2f}" for code, value in sorted(sampler["nulls"].items()))
        line += (f", before OFS {sampler['before_ps']:+.2f} ps, OFS {sampler['code']} leaves "
                 f"{sampler['residual_ps']:+.2f} ps{'' if sampler['covered'] else ' (outside the OFS range)'}, "
                 f"{sampler['spare_ps']:.2f} ps inside the end codes, "
                 f"nulls {nulls}")
    print(line)
    for label_run, devices, steps, cpu_s in row["log"]:
        print(f"# run {label}, {label_run}: {devices} transistors, {steps} time steps, {cpu_s:.1f} CPU s")
    for fault in (sampler or {}).get("faults", []):
        print(f"# {label} sampler: {fault}")


def strobe_summary(rows):
    """Strobe and duty figures from the seeds' rows (seed not None), for runs without the sampler."""
    rows = [row for row in rows if row["seed"] is not None]
    if not rows:
        raise measure.MeasureError("no seed to summarise")
    strobe = np.array([row["ring"]["strobe_ps"] for row in rows])
    duty = np.array([row["ring"]["duty_pct"] for row in rows])
    strobe_worst, strobe_index = worst(strobe)
    duty_worst, _ = worst(duty - 50.0)
    return {"strobe_error_ps": abs(strobe_worst), "strobe_worst_seed": rows[strobe_index]["seed"],
            "strobe_error_mean_ps": float(strobe.mean()),
            "strobe_error_sigma_ps": float(strobe.std(ddof=1)) if len(rows) > 1 else 0.0,
            "duty_min_pct": float(duty.min()), "duty_max_pct": float(duty.max()),
            "duty_error_pct": abs(duty_worst),
            "duty_sigma_pct": float(duty.std(ddof=1)) if len(rows) > 1 else 0.0, "seeds": len(rows)}


def share_bench(rows, draws):
    """Figures of a run with only the ring's or only the buffers' draws (names carry the share)."""
    figures = strobe_summary(rows)
    kept = {"ring": "the ring level's draws only (the replica's sampler buffer with them), the four core "
                    "buffers' at zero",
            "buffers": "the four core buffers' draws only (CLK, DQS, the S1 sampler buffer and the stage 3 dummy), "
                       "the ring level's at zero"}[draws]
    source = f"schematic, ring and out_buf at {F_OUT / 1e9:g} GHz, {kept}, {figures['seeds']} seeds"
    say(f"strobe_{draws}_share_ps", figures["strobe_error_ps"],
        f"{source}, worst seed {figures['strobe_worst_seed']}, untrimmed")
    say(f"strobe_{draws}_share_sigma_ps", figures["strobe_error_sigma_ps"])
    say(f"strobe_{draws}_share_mean_ps", figures["strobe_error_mean_ps"])
    say(f"duty_{draws}_share_min_pct", figures["duty_min_pct"], f"{source}, CLK")
    say(f"duty_{draws}_share_max_pct", figures["duty_max_pct"])
    say(f"duty_{draws}_share_sigma_pct", figures["duty_sigma_pct"])
    say("mismatch_cpu_s", children_cpu(), "CPU of the whole mismatch bench")


def mismatch_bench(setup, folder, seeds=SEEDS, draws="all", merged=False):
    folder = Path(folder).resolve()
    point = operating_point(setup, folder / "operating_point")
    for index, row in enumerate(point["runs"]):
        print(f"# run operating point {index}: {row['devices']} transistors, {row['steps']} time steps, "
              f"{row['cpu_s']:.1f} CPU s, VCTRL {row['vctrl']:.4f} V, {row['freq'] / 1e9:.4f} GHz")
    print(f"# band {point['band']}, VCTRL {point['vctrl']:.4f} V for {F_OUT / 1e9:g} GHz without mismatch, "
          f"gain {point['kv'] / 1e9:.2f} GHz/V, VDDR {point['vddr']:.4f} V", flush=True)

    if merged:
        print("# every group of parallel fingers is drawn as one device")
    jobs = [(setup, folder, point, seed, draws, merged) for seed in (None, *seeds)]
    with ProcessPoolExecutor(max_workers=workers()) as pool:
        rows = list(pool.map(seed_run, jobs))
    for row in rows:
        print_seed(row)
    if draws != "all":
        share_bench(rows, draws)
        return

    nominal = rows[0]
    if not seeds:
        say("strobe_error_nominal_ps", nominal["ring"]["strobe_ps"],
            "schematic, ring and out_buf without mismatch, signed")
        say("duty_nominal_pct", nominal["ring"]["duty_pct"], "schematic, CLK without mismatch")
        say("s1p_s1r_nominal_before_ps", nominal["sampler"]["before_ps"],
            f"schematic, ring offset less the bb_sampler's null without mismatch, OFS at code {sampbuf.OFS_CENTRE}, signed")
        say("mismatch_cpu_s", children_cpu(), "CPU of the whole mismatch bench")
        return
    figures = summary(rows)
    source = f"schematic, ring and out_buf at {F_OUT / 1e9:g} GHz, delvtrand on every device, {figures['seeds']} seeds"
    say("strobe_error_ps", figures["strobe_error_ps"], f"{source}, worst seed {figures['strobe_worst_seed']}, untrimmed")
    say("strobe_error_mean_ps", figures["strobe_error_mean_ps"], "signed, DQS late against a quarter period when positive")
    say("strobe_error_sigma_ps", figures["strobe_error_sigma_ps"])
    say("strobe_error_nominal_ps", nominal["ring"]["strobe_ps"], "the same run without mismatch, signed")
    say("duty_min_pct", figures["duty_min_pct"], f"{source}, CLK")
    say("duty_max_pct", figures["duty_max_pct"])
    say("duty_error_pct", figures["duty_error_pct"], "worst seed's duty cycle from 50 %")
    say("duty_sigma_pct", figures["duty_sigma_pct"], "spread of the duty cycle over the seeds")
    say("ring_s1p_s1r_mean_ps", figures["ring_s1p_s1r_mean_ps"], "ring run, injection off, S1P rise less S1R rise")
    say("ring_s1p_s1r_sigma_ps", figures["ring_s1p_s1r_sigma_ps"])
    say("buffered_s1p_s1r_mean_ps", figures["buffered_s1p_s1r_mean_ps"],
        "ring run, injection off, S1_BUF rise less S1R_BUF rise, both out_buf mismatched")
    say("buffered_s1p_s1r_sigma_ps", figures["buffered_s1p_s1r_sigma_ps"])
    sampler_source = ("schematic, offset of the buffered crossings less the mismatched bb_sampler's null (same seed), "
                      "injection off")
    say("s1p_s1r_offset_before_ps", figures["s1p_s1r_offset_before_ps"],
        f"{sampler_source}, OFS at code {sampbuf.OFS_CENTRE}, worst seed {figures['before_worst_seed']}")
    say("s1p_s1r_before_mean_ps", figures["s1p_s1r_before_mean_ps"])
    say("s1p_s1r_before_sigma_ps", figures["s1p_s1r_before_sigma_ps"])
    say("s1p_s1r_offset_after_ps", figures["s1p_s1r_offset_after_ps"],
        f"{sampler_source}, OFS at the code nearest the offset plus one trim step "
        f"({TRIM_STEP / PS:.1f} ps), worst seed {figures['after_worst_seed']}")
    centre, top = sampbuf.OFS_CENTRE, CODES[-1]
    say("s1p_s1r_nominal_before_ps", nominal["sampler"]["before_ps"], f"without mismatch, OFS at code {centre}, signed")
    say("ofs_covered_seeds", figures["ofs_covered_seeds"], f"seeds whose offset lies between the nulls of codes 0 and {top}")
    say("ofs_spare_ps", figures["ofs_spare_ps"],
        f"least distance of a seed's offset inside its nulls of codes 0 and {top}, seed {figures['spare_worst_seed']}")
    say("ofs_reach_low_ps", figures["ofs_reach_low_ps"],
        f"least reach below code {centre} over the seeds, null of code 0 less code {centre}'s")
    say("ofs_reach_high_ps", figures["ofs_reach_high_ps"], f"least reach above code {centre} over the seeds")
    say("mismatch_cpu_s", children_cpu(), "CPU of the whole mismatch bench")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked limits")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, for design runs")
    parser.add_argument("--draws", choices=sorted(DRAWS), default="all",
                        help="keep only the ring's or the buffers' draws (strobe and duty only, no sampler)")
    parser.add_argument("--merged", action="store_true",
                        help="draw each group of parallel fingers as one device")
    args = parser.parse_args(argv)
    if args.corner:
        name = args.corner if args.draws == "all" else f"{args.corner}_{args.draws}"
        folder = ROOT / "build" / "mismatch" / (f"{name}_merged" if args.merged else name)
        setup = spice.Setup.local(args.corner, folder)
    else:
        setup = spice.Setup.from_env()
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seeds = SEEDS[:args.seeds]
    if setup.corner.name != CORNER:
        # the seeds run at the typical corner only, so elsewhere the run without mismatch stands alone
        print(f"# mismatch seeds are held at the typical corner ({CORNER}); at {setup.corner.name} "
              f"only the run without mismatch is made")
        seeds = ()
    print(f"# mismatch bench at {setup.corner.name}, vt_sigma {setup.corner.params.get('vt_sigma')} V")
    try:
        mismatch_bench(setup, folder, seeds, args.draws, args.merged)
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"# mismatch failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
