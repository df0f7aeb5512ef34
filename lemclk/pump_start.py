"""Charge pump bias start-up: how soon VBN and VBP settle after the supply ramp."""

import argparse
from pathlib import Path

import numpy as np

from lemclk import measure, spice

CELLS = ["charge_pump", "loop_filter", "header_bias", "header"]
TIMES_NS = (4, 8, 16)
T_REF = 4e-9
TOLERANCE = 0.2e-3
WAVES = ("vbn", "vbp", "vctrl", "up", "dn")
# 200 ps before the deck's first pulse, at tfirst
KICK_PHASE = 0.5e-9


def settling_time(time_axis, values, tolerance):
    """Time after which values stay within tolerance of their last sample, s.

    The crossing out of the band is interpolated between the last sample outside it and the
    one after. A wave that never leaves the band settles at its first sample.
    """
    time_axis, values = np.asarray(time_axis, dtype=float), np.asarray(values, dtype=float)
    if time_axis.ndim != 1 or time_axis.size < 2 or values.shape != time_axis.shape:
        raise measure.MeasureError("time and values must be columns of one length, at least two")
    if not np.all(np.isfinite(np.concatenate([time_axis, values]))):
        raise measure.MeasureError("time or values hold NaN or infinite values")
    if np.any(np.diff(time_axis) <= 0):
        raise measure.MeasureError("time must be strictly increasing")
    if not tolerance > 0:
        raise measure.MeasureError(f"tolerance must be positive, got {tolerance!r}")
    error = np.abs(values - values[-1])
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(time_axis[0])
    k = int(outside[-1])
    share = (error[k] - tolerance) / (error[k] - error[k + 1])
    return float(time_axis[k] + share * (time_axis[k + 1] - time_axis[k]))


def bias_start(setup, folder, code, kick=False, tstop=40e-9, tmax=None):
    """VBN and VBP at 4, 8 and 16 ns and at tstop, their settling times to TOLERANCE of
    the tstop value, their drift and ripple over the last reference cycle, and the pump's
    supply power there (with its switches idle, or pulsed each cycle with kick)."""
    if int(code) != code or not 0 <= code <= 3:
        raise ValueError(f"ICP code must be an integer 0 to 3, got {code!r}")
    bits = {"c0": int(code) & 1, "c1": int(code) >> 1}
    # the pulsed switches need a finer step than the idle ramp
    if tmax is None:
        tmax = 2e-12 if kick else 10e-12
    text = spice.deck("pump_start", kick=int(bool(kick)), tstop=f"{tstop:.6g}", tmax=f"{tmax:.6g}", **bits)
    result = spice.run(setup, text, folder, stop_time=tstop)
    time_axis, columns = result.waves()
    if columns.shape[1] != len(WAVES):
        raise spice.SimulationError(f"{Path(folder).name}: expected {len(WAVES)} waves, found {columns.shape[1]}")
    # a breakpoint can repeat a time point: keep the last of each
    keep = np.append(np.diff(time_axis) > 0, True)
    time_axis, columns = time_axis[keep], columns[keep]
    last = time_axis >= tstop - T_REF
    figures = {"code": int(code), "cpu_s": result.cpu_s,
               "power_uw": -result["i_vdd"] * setup.corner.vdd * 1e6}
    # with kicks, settling is judged once a cycle, just before each pulse
    samples = np.arange(KICK_PHASE, tstop, T_REF) if kick else time_axis
    for node in ("vbn", "vbp"):
        wave = columns[:, WAVES.index(node)]
        for t in TIMES_NS:
            figures[f"{node}_{t}ns_mv"] = result[f"{node}_{t}n"] * 1e3
        figures[f"{node}_end_mv"] = result[f"{node}_end"] * 1e3
        drift = wave[-1] - np.interp(tstop - T_REF, time_axis, wave)
        if abs(drift) > TOLERANCE / 2:
            raise measure.MeasureError(f"{node} still moves {drift * 1e3:.3f} mV in the last cycle "
                                       f"of {Path(folder).name}: run longer")
        figures[f"{node}_settle_ns"] = settling_time(samples, np.interp(samples, time_axis, wave), TOLERANCE) * 1e9
        figures[f"{node}_drift_mv"] = drift * 1e3
        figures[f"{node}_ripple_mv"] = float(np.ptp(wave[last])) * 1e3
    return figures


def setup_for(corner, folder):
    return spice.Setup.local(corner, folder, cells=CELLS, levels=[])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 1, 2, 3])
    parser.add_argument("--kick", action="store_true", help="pulse UP and DN at each reference edge")
    parser.add_argument("--tstop", type=float, default=40e-9)
    parser.add_argument("--folder", default="build/pump_start")
    args = parser.parse_args(argv)
    folder = Path(args.folder) / args.corner
    setup = setup_for(args.corner, folder)
    for code in args.codes:
        figures = bias_start(setup, folder / f"icp{code}{'_kick' if args.kick else ''}", code, args.kick, args.tstop)
        for name, value in figures.items():
            if name != "code":
                print(f"{name}_icp{code} = {value:.6g}")


if __name__ == "__main__":
    main()
