"""How the ring answers VCTRL with injection on, on transistors (R31).

The whole loop deck runs with its PFD held idle, so that the pump gives no charge and VCTRL
stays where the filter was charged, a step of DV_MV either side of the lock point that the
loop bench found. With injection off the ring's phase runs on and the PFD error grows by
N dT(V) a cycle, N periods' worth of the ring's gain. With injection on the ring restarts at
each injected edge, and the error settles at a level that moves with VCTRL by

    (injection-off growth a cycle) / beta,

so beta below 1 means that a cycle after an injected edge answers VCTRL more than N free
periods do (the ring's gain read as K / beta in the terms of R31). If that came from an edge
that leaves a fraction 1 - beta of the ring's error in place, the injection-on error would
approach its level as (1 - beta)^k, and the decay of each injection-on run gives that memory
a second way; the fit fails when the error settles within a cycle, which then rules it out.
The runs are taken from the difference of the two sides of the lock point, so the static
error there cancels. The pump's gain on each side of zero lead is taken beside them.

A design run: `make injection CORNER=... BENCH_OUTPUT=...` with the printed output of the
loop bench at that corner. The loop bench itself runs the injection-on pair (held pair) and
builds its injection-on model on the gain it gives.
"""

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from lemclk import loop, loop_bench, measure, pump, spice
from lemclk.operating import F_REF
from lemclk.report import children_cpu, log_run, say
from lemclk.spice import SimulationError

# what the runs need of the loop bench's output
FIGURES = ("band", "icp_code", "trim_code", "vctrl_start_b_v", "vddref_start_v", "kv_ghz_per_v")
DV_MV = 1.0            # about 6 ps a reference cycle at tt_25c, inside the PFD's linear range
ON_CYCLES = 10         # injection on: the settled error is the mean of the last SETTLED cycles
OFF_CYCLES = 8         # injection off: the error's growth a cycle, fitted over cycles FIRST_OFF on
SETTLED = 4
FIRST_OFF = 2
# the pump's charge at REF leads about run A's errors, each sign through the null
PUMP_OFFSETS_PS = (-6, -3, 0, 3, 6)


def growth(errors, vctrl, first=FIRST_OFF):
    """The PFD error's growth a cycle (s), a straight line from cycle first on, and the mean
    VCTRL (V) over those cycles."""
    errors, vctrl = np.asarray(errors, dtype=float)[first:], np.asarray(vctrl, dtype=float)[first:]
    if errors.size != vctrl.size:
        raise ValueError(f"{errors.size} errors against {vctrl.size} VCTRL values")
    if errors.size < 3 or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(vctrl)):
        raise ValueError(f"needs three finite errors and VCTRL values from cycle {first}, got {errors}")
    return float(np.polyfit(np.arange(errors.size), errors, 1)[0]), float(np.mean(vctrl))


def beta_static(on_low, on_high, off_low, off_high):
    """beta from (error, VCTRL) pairs: the settled injection-on errors and the injection-off
    growths a cycle below and above the lock point. Returns beta and both gains in s per V."""
    def slope(low, high, what):
        if high[1] == low[1]:
            raise ValueError(f"the {what} runs hold VCTRL at one level")
        return (high[0] - low[0]) / (high[1] - low[1])
    gain_on = slope(on_low, on_high, "injection-on")
    gain_off = slope(off_low, off_high, "injection-off")
    if gain_on == 0:
        raise ValueError("the injection-on errors do not move with VCTRL")
    return gain_off / gain_on, gain_on, gain_off


def pump_gains(offsets_ps, charges):
    """The pump's gain (A, charge a cycle per second of REF lead) on each side of zero lead:
    a line through the points at or below zero and one through those at or above it."""
    offsets = np.asarray(offsets_ps, dtype=float) * 1e-12
    charges = np.asarray(charges, dtype=float)
    if offsets.size != charges.size or not np.all(np.isfinite(charges)):
        raise ValueError("one finite charge an offset is needed")
    gains = {}
    for side, keep in (("lag", offsets <= 0), ("lead", offsets >= 0)):
        if np.count_nonzero(keep) < 2 or np.ptp(offsets[keep]) == 0:
            raise ValueError(f"needs two offsets on the {side} side")
        gains[side] = float(np.polyfit(offsets[keep], charges[keep], 1)[0])
    return gains


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Injection's hold on the ring, PFD held idle (R31)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--bench-output", required=True, help="printed output of the loop bench at this corner")
    args = parser.parse_args(argv)
    folder = spice.ROOT / "build" / "injection" / args.corner
    setup = spice.Setup.local(args.corner, folder)
    figures = loop_bench.bench_figures(args.bench_output, FIGURES)
    dv = DV_MV * 1e-3
    runs = {}
    with ProcessPoolExecutor(max_workers=loop_bench.jobs()) as pool:
        pending = {}
        for injection, cycles in ((True, ON_CYCLES), (False, OFF_CYCLES)):
            for sign in (-1, 1):
                start = loop.Start(int(figures["band"]), int(figures["trim_code"]),
                                   figures["vctrl_start_b_v"] + sign * dv, icp=int(figures["icp_code"]),
                                   n=loop_bench.N, cycles=cycles, vddref=figures["vddref_start_v"])
                label = f"{'on' if injection else 'off'}_{'low' if sign < 0 else 'high'}"
                pending[label] = pool.submit(loop.held_run, setup, folder / label, start, injection,
                                             f"held run, injection {label.replace('_', ', VCTRL ')}")
        transfer = pool.submit(pump.pfd_transfer, setup, folder / "pump", True, PUMP_OFFSETS_PS,
                               figures["vctrl_start_b_v"], int(figures["icp_code"]))
        runs = {label: loop_bench.outcome(job) for label, job in pending.items()}
        transfer = transfer.result()
    if any(run is None for run in runs.values()):
        print("# a held run failed, so beta is not given", file=sys.stderr)
        return 1
    for label, run in runs.items():
        log_run(run.name, run.cpu_s, run.steps, run.devices)
        vddr = run.extra.get("vddr", [])
        print(f"# {run.name}: VCTRL {run.vctrl[0] * 1e3:.3f} to {run.vctrl[-1] * 1e3:.3f} mV")
        print("#   cycle error_ps vctrl_mv vddr_mv")
        for k, error in enumerate(run.errors):
            level = f"{vddr[k] * 1e3:9.4f}" if k < len(vddr) else ""
            print(f"#   {k:3d} {error * 1e12:8.3f} {run.vctrl[k] * 1e3:9.4f} {level}")
    on = {side: loop.settled_error(runs[f"on_{side}"].errors, runs[f"on_{side}"].vctrl, SETTLED) for side in ("low", "high")}
    off = {side: growth(runs[f"off_{side}"].errors, runs[f"off_{side}"].vctrl) for side in ("low", "high")}
    beta, gain_on, gain_off = beta_static(on["low"], on["high"], off["low"], off["high"])
    f_out = loop_bench.N * F_REF
    say("injection_gain_on_ps_per_mv", gain_on * 1e12 * 1e-3,
        f"held runs, settled PFD error over the last {SETTLED} of {ON_CYCLES} cycles, injection on, per mV of VCTRL")
    say("injection_gain_off_ps_per_mv", gain_off * 1e12 * 1e-3,
        f"held runs, growth of the PFD error a cycle from cycle {FIRST_OFF}, injection off, per mV of VCTRL")
    say("injection_free_gain_ps_per_mv", loop_bench.N * abs(figures["kv_ghz_per_v"]) * 1e9 / f_out ** 2 * 1e12 * 1e-3,
        "N Kv / f_out^2 from the loop bench's free-running tuning line, per mV")
    say("injection_beta", beta, "held runs, injection-off growth over injection-on settled error")
    for side in ("low", "high"):
        errors = runs[f"on_{side}"].errors
        try:
            fit = measure.decay_fit(errors[1:])
        except measure.MeasureError as error:
            print(f"# injection on, VCTRL {side}: no decay to fit: {error}")
            continue
        say(f"injection_beta_decay_{side}", 1 - fit.ratio,
            f"held run, injection on, VCTRL {side}: 1 - r of c + A r^k from cycle 1, "
            f"rms residual {fit.rms_residual * 1e12:.3f} ps")
    log_run(f"pump transfer at {len(PUMP_OFFSETS_PS)} REF leads", transfer["cpu_s"])
    print("# pump, injection on: lead_ps charge_fc " + " ".join(
        f"{o:+g}:{q * 1e15:.3f}" for o, q in zip(PUMP_OFFSETS_PS, transfer["charge_c"])))
    gains = pump_gains(PUMP_OFFSETS_PS, transfer["charge_c"])
    for side, gain in gains.items():
        say(f"injection_pump_{side}_ua", abs(gain) * 1e6,
            f"pfd_pump bench, injection on, ICP code {int(figures['icp_code'])}, REF {side}ing FB by 0 to 6 ps")
    say("injection_pump_fit_ua", transfer["icp"] * 1e6, "the same runs, one line through all five leads")
    say("injection_cpu_s", children_cpu(), "CPU of the four held runs and the pump transfer")
    return 0


if __name__ == "__main__":
    sys.exit(main())
