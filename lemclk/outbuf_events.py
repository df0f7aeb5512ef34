"""Output buffer through power-up, a frequency step and a stopped clock (benches/out_buf_events.sp)."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from lemclk import measure, spice
from lemclk.report import log_run, say
from lemclk.spice import ROOT, SimulationError

FOLDER = ROOT / "build" / "outbuf_events"
WAVES = ("inp", "inn", "out", "vdd", "a", "b")
CASES = ("power", "step", "stop_high", "stop_low")

# VDDR of the ring at its 4.0 GHz point lies between 0.43 and 0.49 V at the locked corners
VDDR = 0.45
F_LOW = 2.5e9
F_HIGH = 4.0e9
T_FIRST = 100e-12
RAMP = 100e-9
RAMP_TAIL = 20e-9
STEP_LEAD = 10e-9
STEP_TAIL = 10e-9
STOP_RUN = 5e-9
STOP_HOLD = 200e-9

PERIOD_TOLERANCE = 0.01
DUTY_RANGE = (47.0, 53.0)
DUTY_TOLERANCE = 0.5
CLEAN_CYCLES = 8
FINAL_CYCLES = 10
RAIL_SHARE = 0.1


# readers

def _columns(time_axis, wave, level):
    """time, a wave and its crossing level as float columns of one length; level may be one value."""
    try:
        time_axis = np.asarray(time_axis, dtype=float)
        wave = np.asarray(wave, dtype=float)
        level = np.asarray(level, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"waveform is not numeric: {error}") from error
    if time_axis.ndim != 1 or time_axis.size < 2:
        raise measure.MeasureError(f"time must be one column of at least two points, got shape {time_axis.shape}")
    if wave.shape != time_axis.shape:
        raise measure.MeasureError(f"time has {time_axis.size} points but the wave has shape {wave.shape}")
    if level.ndim == 0:
        level = np.full(time_axis.shape, float(level))
    if level.shape != time_axis.shape:
        raise measure.MeasureError(f"time has {time_axis.size} points but the level has shape {level.shape}")
    if not np.all(np.isfinite(np.concatenate([time_axis, wave, level]))):
        raise measure.MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time_axis) <= 0):
        raise measure.MeasureError("time must be strictly increasing")
    return time_axis, wave, level


def cycles(time_axis, wave, level):
    """Start, period and duty (%) of each whole cycle of wave, edges taken where it crosses level.

    For OUT the level is VDD(t)/2, for the input pair wave is IN_P - IN_N and level 0.
    """
    time_axis, wave, level = _columns(time_axis, wave, level)
    centred = wave - level
    rises = measure.crossings(time_axis, centred, 0.0, "rise")
    falls = measure.crossings(time_axis, centred, 0.0, "fall")
    if rises.size < 2:
        raise measure.MeasureError(f"the wave has {rises.size} rising edges, a cycle needs two")
    following = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(following >= falls.size) or np.any(falls[np.minimum(following, falls.size - 1)] >= rises[1:]):
        raise measure.MeasureError("a cycle of the wave has no falling edge")
    period = np.diff(rises)
    high = falls[following] - rises[:-1]
    return rises[:-1], period, 100.0 * high / period


def clean_from(time_axis, wave, level, period, tolerance=PERIOD_TOLERANCE, duty_range=DUTY_RANGE,
               least=CLEAN_CYCLES):
    """First rise after which every period is within tolerance of period and every duty in duty_range, s.

    Fewer than least clean cycles at the end of the run fail, so a clock that comes clean only
    in its last few cycles is never read as clean.
    """
    if not period > 0:
        raise measure.MeasureError(f"nominal period must be positive, got {period!r}")
    starts, periods, duties = cycles(time_axis, wave, level)
    good = (np.abs(periods / period - 1) <= tolerance) & (duties >= duty_range[0]) & (duties <= duty_range[1])
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if bad.size else 0
    if starts.size - first < least:
        raise measure.MeasureError(f"the wave has {starts.size - first} clean cycles at the end of the run, "
                                   f"needs {least}")
    return float(starts[first])


def duty_settling(time_axis, wave, level, step_time, tolerance=DUTY_TOLERANCE, final_cycles=FINAL_CYCLES):
    """Duty of a clock around a frequency step at step_time.

    Returns settle (s from step_time to the start of the first cycle from which every later duty
    lies within tolerance, in % points, of the final duty), the final duty (mean of the last
    final_cycles), the duty before the step (mean of the last final_cycles that end before it),
    the first cycle's duty after it and the worst departure from the final duty after it.
    """
    starts, periods, duties = cycles(time_axis, wave, level)
    ends = starts + periods
    before = duties[ends <= step_time]
    after = starts >= step_time
    if before.size < final_cycles:
        raise measure.MeasureError(f"OUT has {before.size} whole cycles before the step, needs {final_cycles}")
    if np.count_nonzero(after) < final_cycles + 1:
        raise measure.MeasureError(f"OUT has {np.count_nonzero(after)} whole cycles after the step, "
                                   f"needs {final_cycles + 1}")
    starts, duties = starts[after], duties[after]
    last = duties[-final_cycles:]
    if np.ptp(last) > tolerance:
        raise measure.MeasureError(f"duty still moves by {np.ptp(last):.3f} % over the last {final_cycles} cycles")
    final = float(last.mean())
    outside = np.flatnonzero(np.abs(duties - final) > tolerance)
    first = int(outside[-1]) + 1 if outside.size else 0
    return {"settle": float(starts[first] - step_time), "final": final,
            "before": float(before[-final_cycles:].mean()), "first": float(duties[0]),
            "worst": float(np.max(np.abs(duties - final)))}


def stopped(time_axis, out, vdd, start, rail=RAIL_SHARE):
    """OUT from start to the end of the run: final level (V), excursion (V), VDD/2 crossings and state.

    state is high or low when the final level lies within rail times VDD of that rail, else mid.
    """
    time_axis, out, vdd = _columns(time_axis, out, vdd)
    if not vdd[-1] > 0:
        raise measure.MeasureError(f"VDD ends at {vdd[-1]:.4g} V")
    window = time_axis >= start
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError(f"the run holds {np.count_nonzero(window)} points after {start:.4g} s")
    time_axis, out, vdd = time_axis[window], out[window], vdd[window]
    centred = out - 0.5 * vdd
    count = (measure.crossings(time_axis, centred, 0.0, "rise").size
             + measure.crossings(time_axis, centred, 0.0, "fall").size)
    final = float(out[-1])
    if final < rail * vdd[-1]:
        state = "low"
    elif final > (1 - rail) * vdd[-1]:
        state = "high"
    else:
        state = "mid"
    return {"final": final, "excursion": float(np.ptp(out)), "crossings": int(count), "state": state}


# decks

def power_params(ramp=RAMP):
    tstop = ramp + RAMP_TAIL
    return {"vstart": 0, "tramp": ramp, "f1": F_HIGH, "t1": T_FIRST, "n1": math.ceil(tstop * F_HIGH) + 1,
            "t2": 2 * tstop, "tstop": tstop, "tmax": 2e-12}


def step_params():
    count = round(STEP_LEAD * F_LOW)
    step_time = T_FIRST + count / F_LOW
    tstop = step_time + STEP_TAIL
    return {"vstart": 1, "f1": F_LOW, "t1": T_FIRST, "n1": count, "f2": F_HIGH, "t2": step_time,
            "n2": math.ceil(STEP_TAIL * F_HIGH) + 1, "tstop": tstop, "tmax": 2e-12}


def stop_params(rest):
    if rest not in (0, 1):
        raise ValueError(f"rest must be 0 (IN_P low) or 1 (IN_P high), got {rest!r}")
    count = round(STOP_RUN * F_HIGH)
    tstop = T_FIRST + count / F_HIGH + STOP_HOLD
    return {"vstart": 1, "rest": rest, "f1": F_HIGH, "t1": T_FIRST, "n1": count, "t2": 2 * tstop,
            "tstop": tstop, "tmax": 5e-12}


def _text(value):
    return str(value) if isinstance(value, int) else f"{value:.9g}"


def deck_text(params, vddr=VDDR):
    return spice.deck("out_buf_events", vddr=_text(vddr), **{key: _text(value) for key, value in params.items()})


def run_case(setup, folder, params, vddr=VDDR):
    """Run the deck, returning the result, time and the WAVES columns by name."""
    result = spice.run(setup, deck_text(params, vddr), folder, stop_time=params["tstop"])
    time_axis, columns = result.waves()
    if columns.shape[1] != len(WAVES):
        raise SimulationError(f"{Path(folder).name}: expected {len(WAVES)} waves, found {columns.shape[1]}")
    # a breakpoint can repeat a time point: keep the last of each
    keep = np.append(np.diff(time_axis) > 0, True)
    return result, time_axis[keep], {name: columns[keep, index] for index, name in enumerate(WAVES)}


def _where(folder):
    folder = Path(folder)
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def _input_crossings(time_axis, waves):
    difference = waves["inp"] - waves["inn"]
    return np.sort(np.concatenate([measure.crossings(time_axis, difference, 0.0, "rise"),
                                   measure.crossings(time_axis, difference, 0.0, "fall")]))


# cases

def power_up(setup, folder, vddr=VDDR, ramp=RAMP):
    params = power_params(ramp)
    result, time_axis, waves = run_case(setup, Path(folder) / "power", params, vddr)
    start = clean_from(time_axis, waves["out"], 0.5 * waves["vdd"], 1 / F_HIGH)
    ahead = clean_from(time_axis, waves["inp"] - waves["inn"], 0.0, 1 / F_HIGH)
    starts, periods, duties = cycles(time_axis, waves["out"], 0.5 * waves["vdd"])
    source = (f"VDD and VDDR ramped from 0 over {ramp * 1e9:.0f} ns, {F_HIGH / 1e9:.1f} GHz input, "
              f"{_where(result.folder)}")
    figures = [
        ("clean_ns", start * 1e9, f"first OUT rise after which every period is within {PERIOD_TOLERANCE * 100:g} % "
                                  f"and duty within {DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g} %, {source}"),
        ("clean_vdd_v", float(np.interp(start, time_axis, waves["vdd"])), f"VDD at that rise, {source}"),
        ("input_clean_ns", ahead * 1e9, f"as clean_ns for IN_P - IN_N, which the bench's drivers on VDDR set, {source}"),
        ("duty_pct", float(duties[-FINAL_CYCLES:].mean()), f"OUT duty over the last {FINAL_CYCLES} cycles, {source}"),
        ("period_ps", float(periods[-FINAL_CYCLES:].mean()) * 1e12,
         f"OUT period over the last {FINAL_CYCLES} cycles, {source}"),
    ]
    return figures, result


def frequency_step(setup, folder, vddr=VDDR):
    params = step_params()
    result, time_axis, waves = run_case(setup, Path(folder) / "step", params, vddr)
    duty = duty_settling(time_axis, waves["out"], 0.5 * waves["vdd"], params["t2"])
    source = (f"input {F_LOW / 1e9:.1f} GHz for {STEP_LEAD * 1e9:.0f} ns then {F_HIGH / 1e9:.1f} GHz "
              f"from {params['t2'] * 1e9:.1f} ns, {_where(result.folder)}")
    figures = [
        ("settle_ns", duty["settle"] * 1e9, f"step to the first cycle of OUT from which every duty lies within "
                                            f"{DUTY_TOLERANCE:g} % of the final duty, {source}"),
        ("duty_before_pct", duty["before"], f"OUT duty over the last {FINAL_CYCLES} cycles before the step, {source}"),
        ("duty_final_pct", duty["final"], f"OUT duty over the last {FINAL_CYCLES} cycles of the run, {source}"),
        ("duty_first_pct", duty["first"], f"OUT duty of the first cycle after the step, {source}"),
        ("duty_worst_pct", duty["worst"], f"largest departure of a duty after the step from the final one, {source}"),
    ]
    return figures, result


def clock_stop(setup, folder, rest, vddr=VDDR):
    params = stop_params(rest)
    name = "stop_high" if rest else "stop_low"
    result, time_axis, waves = run_case(setup, Path(folder) / name, params, vddr)
    edges = _input_crossings(time_axis, waves)
    if edges.size != 2 * params["n1"]:
        raise SimulationError(f"{name}: IN_P and IN_N cross {edges.size} times, the deck gives {2 * params['n1']}")
    start = edges[-1] + 0.5 / F_HIGH
    held = stopped(time_axis, waves["out"], waves["vdd"], start)
    source = (f"{STOP_RUN * 1e9:.0f} ns of {F_HIGH / 1e9:.1f} GHz, IN_P left {'high' if rest else 'low'}, "
              f"OUT from {start * 1e9:.3f} ns to {params['tstop'] * 1e9:.1f} ns, {_where(result.folder)}")
    figures = [
        ("out_v", held["final"], f"OUT at the end of the run, held {held['state']}, {source}"),
        ("at_rail", 0 if held["state"] == "mid" else 1,
         f"1 when OUT ends within {RAIL_SHARE * 100:g} % of VDD of a rail, {source}"),
        ("excursion_mv", held["excursion"] * 1e3, f"OUT's largest minus its smallest level, {source}"),
        ("crossings", held["crossings"], f"OUT's VDD/2 crossings, {source}"),
    ]
    return figures, result


RUNNERS = {
    "power": power_up,
    "step": frequency_step,
    "stop_high": lambda setup, folder, vddr: clock_stop(setup, folder, 1, vddr),
    "stop_low": lambda setup, folder, vddr: clock_stop(setup, folder, 0, vddr),
}


class _Tee:
    def __init__(self, *streams):
        self.streams = streams

    def write(self, text):
        for stream in self.streams:
            stream.write(text)

    def flush(self):
        for stream in self.streams:
            stream.flush()


def run_cases(setup, folder, cases, vddr=VDDR):
    """Run and print each case; the names of the cases that could not be measured."""
    failed = []
    total = 0.0
    print(f"# out_buf events at {setup.corner.name}, VDD {setup.corner.vdd} V, VDDR {vddr} V, schematic")
    for case in cases:
        try:
            figures, result = RUNNERS[case](setup, folder, vddr)
        except (SimulationError, measure.MeasureError) as error:
            print(f"# {case} failed: {error}", file=sys.stderr)
            failed.append(case)
            continue
        total += result.cpu_s
        log_run(f"{case} {setup.corner.name}", result.cpu_s, result.steps, result.devices)
        for name, value, note in figures:
            say(f"{case}_{name}", value, note)
    print(f"# {setup.corner.name}: {total:.1f} CPU s in all")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--vddr", type=float, default=VDDR)
    parser.add_argument("--cases", nargs="+", choices=CASES, default=list(CASES))
    parser.add_argument("--folder", default=str(FOLDER))
    args = parser.parse_args(argv)
    folder = Path(args.folder) / args.corner
    setup = spice.Setup.local(args.corner, folder, cells=["out_buf"], levels=[])
    stdout = sys.stdout
    with open(folder / "figures.log", "w") as log:
        sys.stdout = _Tee(stdout, log)
        try:
            failed = run_cases(setup, folder, args.cases, args.vddr)
        finally:
            sys.stdout = stdout
    if failed:
        print(f"# {args.corner}: {', '.join(failed)} could not be measured", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
