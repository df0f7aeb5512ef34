"""The loop with injection off, once on transistors, against the model (R31).

One run of the whole transistor loop deck with INJ_EN held low, so that the pump runs at its
injection-off current through R1 and the ring's phase runs on between reference edges. The
filter starts charged DV_MV above the VCTRL at which the ring in the loop runs at 4 GHz, so
the ring starts slow and the loop pulls its phase back. The PFD error of each cycle, taken
about the pump's injection-off null that the loop bench measured, is set from cycle FIRST on
against the model's injection-off response from the run's own VCTRL, filter state and phase
error there, built on the loop bench's Kv and pump and the filter's values. The filter state is
VCTRL less C1's voltage: each cycle's pulse leaves charge on C2 that shares into C1 through R1
over several cycles, and the run's VCTRL relaxing before the REF edge gives it.
A design run: `make off-step CORNER=tt_25c BENCH_OUTPUT=...` with the loop bench's output.
"""

import sys

import numpy as np

from lemclk import loop, model, pump, spice
from lemclk.loop_bench import N, bench_figures
from lemclk.operating import F_REF
from lemclk.report import children_cpu, log_run, say
from lemclk.spice import SimulationError

FIGURES = ("band", "icp_code", "trim_code", "vctrl_free_v", "vddref_start_v", "kv_ghz_per_v",
           "icp_off_ua", "icp_on_ua", "pump_null_off_ps")
DV_MV = 0.3            # about 1.7 ps of ring error a reference cycle at tt_25c
CYCLES = 40            # about five time constants of a 3 MHz loop
# The PFD's DN pulse under START charges C2 through R1, which shares into C1 with
# tau = R1 C1 C2 / (C1 + C2), 14 ns or 3.5 cycles; from cycle 12 the two are within 3 %.
FIRST = 12


def off_params(figures, corner_params):
    """The model's loop from the loop bench's figures and the filter of the circuits."""
    values = pump.filter_values()
    rscale = corner_params.get("rscale", 1.0)
    cscale = corner_params.get("cscale", 1.0)
    return model.LoopParams(Kv_hz_per_v=abs(figures["kv_ghz_per_v"]) * 1e9, n=N, f_ref=F_REF,
                            icp_off=figures["icp_off_ua"] * 1e-6, icp_on=figures["icp_on_ua"] * 1e-6,
                            r1=values["R1"] * rscale, c1=values["C1"] * cscale, c2=values["C2"] * cscale)


# VCTRL's relaxation is fitted over this stretch before a REF edge, where no pulse flows
RELAX_SPAN_S = (2.5e-9, 0.2e-9)


def filter_difference(time_axis, vctrl, edge, params, span=RELAX_SPAN_S):
    """VCTRL less C1's voltage (V) at a REF edge, from VCTRL relaxing over the quiet stretch
    before it: with no pulse VCTRL = vm + C1/(C1 + C2) d exp(-(t - edge)/tau), tau = R1 C1 C2 /
    (C1 + C2), fitted for vm and d by least squares."""
    time_axis, vctrl = np.asarray(time_axis, dtype=float), np.asarray(vctrl, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != vctrl.shape:
        raise ValueError("time and VCTRL must be columns of one length")
    early, late = span
    inside = (time_axis >= edge - early) & (time_axis <= edge - late)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than 10 samples in the {early * 1e9:g} to {late * 1e9:g} ns before the edge "
                         f"at {edge * 1e9:.3f} ns")
    if not (np.all(np.isfinite(time_axis[inside])) and np.all(np.isfinite(vctrl[inside]))):
        raise ValueError("time or VCTRL is not finite before the edge")
    tau = model.filter_tau(params)
    share = params.c1 / params.c_total
    basis = np.column_stack([np.ones(np.count_nonzero(inside)), np.exp(-(time_axis[inside] - edge) / tau)])
    (_, weight), *_ = np.linalg.lstsq(basis, vctrl[inside], rcond=None)
    return float(weight / share)


def compare(params, errors, vctrl, vctrl_free, level, first=FIRST, d0=0.0):
    """The model's injection-off response against the measured errors (s) from cycle first on.

    The model starts there from the run's own state: its VCTRL offset from the ring's 4 GHz
    point vctrl_free (V, positive makes the ring slow), its filter state d0 (VCTRL less C1's
    voltage, V; 0 takes the filter at rest), and its phase error about level, the PFD error at
    which the pump's net charge is zero. Returns the model's errors and model_error_pct against
    the measured peak over the same cycles."""
    errors, vctrl = np.asarray(errors, dtype=float), np.asarray(vctrl, dtype=float)
    if errors.size != vctrl.size:
        raise ValueError(f"{errors.size} errors against {vctrl.size} VCTRL values")
    if errors.size < first + 10 or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(vctrl)):
        raise ValueError(f"needs {first + 10} or more finite errors and VCTRL values, got {errors.size}")
    if not (np.isfinite(level) and np.isfinite(vctrl_free)):
        raise ValueError("the level and the 4 GHz VCTRL must be finite")
    measured = errors[first:] - level
    predicted, _ = model.step_response(params, "off", measured.size, dv0=float(vctrl[first] - vctrl_free),
                                       phase0=float(measured[0]), filter_d0=float(d0))
    return predicted, model.model_error_pct(predicted, measured, relative_to="peak")


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="One transistor loop run with injection off, against the model")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--bench-output", required=True, help="printed output of the loop bench at this corner")
    args = parser.parse_args(argv)
    folder = spice.ROOT / "build" / "off_step" / args.corner
    setup = spice.Setup.local(args.corner, folder)
    figures = bench_figures(args.bench_output, FIGURES)
    dv = DV_MV * 1e-3
    start = loop.Start(int(figures["band"]), int(figures["trim_code"]), figures["vctrl_free_v"] + dv,
                       icp=int(figures["icp_code"]), n=N, cycles=CYCLES, vddref=figures["vddref_start_v"])
    text = loop.injection_off(loop.deck_text(start, setup.corner.vdd, tmax=loop.step_limit(setup.corner),
                                             waves=loop.transistor_waves(setup)))
    try:
        result = spice.run(setup, text, folder / "run", stop_time=loop.timing(start, setup.corner.vdd)["tstop"])
        run = loop.analyse(result, start, setup.corner.vdd, "injection-off run")
    except SimulationError as error:
        print(f"# injection-off run failed: {error}", file=sys.stderr)
        return 1
    log_run(run.name, run.cpu_s, run.steps, run.devices)
    report(run, result, start, figures, setup.corner.params)
    return 0


def report(run, result, start, figures, corner_params):
    """The run against the model from cycle FIRST, with the filter at rest and with the run's
    own filter state there."""
    params = off_params(figures, corner_params)
    level = figures["pump_null_off_ps"] * 1e-12
    time_axis, columns = result.waves()
    keep = np.append(np.diff(time_axis) > 0, True)
    wave = dict(zip(loop.names_in_deck(result.folder), columns[keep].T))
    d0 = filter_difference(time_axis[keep], wave["vctrl"], run.ref_edges[FIRST], params)
    rest, rest_pct = compare(params, run.errors, run.vctrl, figures["vctrl_free_v"], level)
    predicted, error_pct = compare(params, run.errors, run.vctrl, figures["vctrl_free_v"], level, d0=d0)
    print(f"# injection-off run from VCTRL {start.vctrl:.6f} V, {DV_MV} mV above the 4 GHz point; at cycle 0 "
          f"VCTRL is {(run.vctrl[0] - figures['vctrl_free_v']) * 1e3:.3f} mV above it, with the charge of the "
          f"PFD's pulse under START on C2. The model starts at cycle {FIRST} from the run's VCTRL, filter state "
          f"and phase error there; errors about the pump's injection-off null {level * 1e12:+.3f} ps")
    print("#   cycle measured_ps model_ps model_at_rest_ps vctrl_mv")
    for k in range(run.errors.size):
        modelled = (f"{predicted[k - FIRST] * 1e12:8.3f} {rest[k - FIRST] * 1e12:8.3f}" if k >= FIRST
                    else "       -        -")
        print(f"#   {k:3d} {(run.errors[k] - level) * 1e12:8.3f} {modelled} {run.vctrl[k] * 1e3:9.4f}")
    bandwidth, margin = model.bandwidth_and_margin(params, "off")
    say("off_step_model_bandwidth_mhz", bandwidth, "model, injection off, from the loop bench's Kv and pump")
    say("off_step_model_margin_deg", margin, "model, injection off")
    say("off_step_filter_d0_mv", d0 * 1e3, f"transistor run, VCTRL less C1's voltage at cycle {FIRST}, from "
        "VCTRL's relaxation before that REF edge")
    say("off_step_model_error_at_rest_pct", rest_pct,
        f"model with the filter at rest at cycle {FIRST} against the transistor run's cycles {FIRST} to "
        f"{CYCLES - 1}, rms over their measured peak")
    say("off_step_model_error_pct", error_pct,
        f"model from the run's filter state against the transistor run's cycles {FIRST} to {CYCLES - 1}, "
        "rms over their measured peak")
    say("off_step_peak_ps", float(np.max(np.abs(run.errors - level))) * 1e12, "transistor run, largest error")
    say("off_step_cpu_s", children_cpu(), f"CPU of the one {CYCLES}-cycle transistor run")


if __name__ == "__main__":
    sys.exit(main())
