"""The blocks and loop benches: one script, run by signoff at each corner or by make."""

import argparse
import os
import sys
from dataclasses import replace
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from lemclk import divsel, loop, model, pump, ring, sampbuf, spice
from lemclk.spice import ROOT, SimulationError

F_REF = 250e6
DRIFT_LIMIT_PS = 0.3
MODES = {10: 2.5e9, 12: 3.0e9, 16: 4.0e9}


def say(name, value, note=""):
    """One figure line as signoff reads it, with its source after a hash on the line above."""
    if note:
        print(f"# {note}")
    print(f"{name} = {value:.6g}", flush=True)


def log_run(label, cpu_s, steps=0, devices=0):
    print(f"# run {label}: {devices} transistors, {steps} time steps, {cpu_s:.1f} CPU s", flush=True)


def workers():
    return int(os.environ.get("LEMCLK_JOBS", max(1, (os.cpu_count() or 2) // 4)))


# ring, pump and model

VMID = 0.3


def ring_at(setup, folder, f_out=4.0e9):
    """Band, VCTRL and tuning points that put the transistor ring on f_out.

    The band is searched at VMID like the start-up sequencer does: four binary steps on the
    band code and a check of the neighbour, then VCTRL is found in that band to 0.2 mV.
    """
    folder = Path(folder)
    probed = {}

    def speed(band):
        if band not in probed:
            probed[band] = ring.frequency(setup, folder / "search", band, VMID)
        return probed[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if speed(band + bit) >= f_out:
            band += bit
    neighbours = [b for b in (band, band + 1) if 0 <= b <= 15]
    band = min(neighbours, key=lambda b: abs(speed(b) - f_out))
    vctrl = ring.vctrl_for(setup, folder / "vctrl", band, f_out)
    points = []
    for offset in (-0.02, 0.0, 0.02):
        row = ring.point(setup, folder / "fit", band, vctrl + offset)
        points.append((vctrl + offset, row["freq"], row["vddr"]))
    kv = (points[2][1] - points[0][1]) / 0.04
    return band, vctrl, kv, points


def loop_params(setup, folder, kv, n, vctrl):
    """Model records of both loop modes from the measured pump, filter and gain.

    With injection on, the R1 bypass still leaves its own resistance in the C1 branch,
    so the injection-on record carries that resistance in place of R1.
    """
    folder = Path(folder)
    values = pump.filter_values()
    rscale = setup.corner.params.get("rscale", 1.0)
    cscale = setup.corner.params.get("cscale", 1.0)
    transfer_on = pump.pfd_transfer(setup, folder / "pump_on", True, (-10, 0, 10), vctrl)
    transfer_off = pump.pfd_transfer(setup, folder / "pump_off", False, (-10, 0, 10), vctrl)
    switch = pump.switch_resistance(setup, folder, vctrl)
    common = dict(Kv_hz_per_v=abs(kv), n=n, f_ref=F_REF, icp_off=transfer_off["icp"],
                  icp_on=transfer_on["icp"], c1=values["C1"] * cscale, c2=values["C2"] * cscale)
    off = model.LoopParams(r1=values["R1"] * rscale, **common)
    on = model.LoopParams(r1=switch, r1_switched=False, **common)
    for label, transfer in (("injection on", transfer_on), ("injection off", transfer_off)):
        log_run(f"pump transfer, {label}", transfer["cpu_s"])
        say(f"icp_{label.split()[-1]}_ua", transfer["icp"] * 1e6, f"schematic, pump gain, {label}")
        say(f"pump_null_{label.split()[-1]}_ps", transfer["zero_offset"] * 1e12,
            f"schematic, REF lead at zero net charge, {label}")
    say("bypass_ohm", switch, "schematic, R1 bypass resistance at the lock VCTRL")
    return off, on, transfer_on


def print_model(params_off, params_on, label_mode="N = 16"):
    """Both modes' bandwidth and margin; a loop the model cannot solve prints no figure,
    so its rows fail as not measured rather than stopping the bench."""
    for mode, params, label in (("off", params_off, "injection off"), ("on", params_on, "injection on")):
        try:
            bandwidth, margin = model.bandwidth_and_margin(params, mode)
        except ValueError as error:
            print(f"# model, {label_mode}, {label}: no bandwidth or margin: {error}")
            continue
        say("bandwidth_mhz", bandwidth, f"model, {label_mode}, {label}, from the measured Kv, pump and filter")
        say("phase_margin_deg", margin, f"model, {label_mode}, {label}")


# benches

def blocks(setup, folder):
    folder = Path(folder)
    table = ring.tuning(setup, folder / "tuning", processes=workers())
    log_run("ring tuning, 16 bands x 3 VCTRL", sum(row["cpu_s"] for row in table))
    figures = ring.figures(table, vmid=VMID)
    for name in ("fmin_ghz", "fmax_ghz", "band_overlap_pct"):
        say(name, figures[name], "schematic, ring tuning sweep of every band, VCTRL 0.1 to 0.5 V")

    # local gain at each mode's operating point
    gains = {}
    for n, f_out in MODES.items():
        key = f"{f_out / 1e9:g}".replace(".", "p")
        band, vctrl = figures.get(f"band_{key}"), figures.get(f"vctrl_{key}")
        if band is None:
            raise SimulationError(f"no band of the tuning table holds {f_out / 1e9:g} GHz")
        low = ring.point(setup, folder / "gain", band, vctrl - 0.015)
        high = ring.point(setup, folder / "gain", band, vctrl + 0.015)
        gains[n] = (high["freq"] - low["freq"]) / 0.03
        say(f"kv_ghz_per_v_{key}", gains[n] / 1e9,
            f"schematic, ring gain at {f_out / 1e9:g} GHz, band {band}, VCTRL {vctrl:.3f} V +-15 mV")

    band = ring.band_for(table, 4.0e9)
    if band is None:
        raise SimulationError("no band of the tuning table holds 4.0 GHz")
    vctrl = ring.vctrl_for(setup, folder / "vctrl", band, 4.0e9)
    buffered = sampbuf.ring_duty_strobe(setup, folder / "buffer", band, vctrl)
    log_run("ring and buffers at 4.0 GHz", buffered["cpu_s"], buffered["steps"], buffered["devices"])
    say("duty_pct", buffered["duty_pct"],
        f"schematic, ring and out_buf, band {band}, VCTRL {vctrl:.4f} V, {buffered['freq_ghz']:.3f} GHz")
    say("strobe_error_ps", buffered["strobe_error_ps"], "schematic, ring and out_buf, no mismatch")

    params_off, params_on, _ = loop_params(setup, folder / "pump", gains[16], 16, vctrl)
    for n, f_out in MODES.items():
        print_model(replace(params_off, Kv_hz_per_v=abs(gains[n]), n=n),
                    replace(params_on, Kv_hz_per_v=abs(gains[n]), n=n), f"N = {n}")
    say("blocks_cpu_s", children_cpu(), "CPU of the whole blocks bench")


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def loop_bench(setup, folder):
    folder = Path(folder)
    n = 16
    f_out = n * F_REF
    band, vctrl_lock, kv, points = ring_at(setup, folder / "ring4g", f_out)
    say("band", band, "schematic, band search at VMID")
    say("kv_ghz_per_v", kv / 1e9, "schematic, ring gain at 4.0 GHz")
    say("vctrl_lock_v", vctrl_lock, "schematic, VCTRL of the transistor ring at 4.0 GHz, to 0.2 mV")
    params_off, params_on, transfer_on = loop_params(setup, folder / "pump", kv, n, vctrl_lock)
    print_model(params_off, params_on)

    # VCTRL offsets for the runs, from the wanted first-cycle error e = N*dv*Kv/f^2
    volts_per_second = f_out ** 2 / (n * abs(kv))
    fit_start = loop.Start(band, 16, vctrl_lock, n=n, edges_lost_at_reset=0)
    vth = float(np.mean([p[2] for p in points])) / 2
    fit = loop.behavioural_fit(setup, folder / "fit", fit_start, points, vth)
    log_run("behavioural ring calibration", fit["calibration_cpu_s"])
    settle_start = loop.Start(band, 16, vctrl_lock + 30e-12 * volts_per_second, n=n, cycles=40,
                              edges_lost_at_reset=0)

    run_a_start = loop.Start(band, 16, vctrl_lock + 10e-12 * volts_per_second, n=n, cycles=10)

    with ProcessPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(loop.run_loop, setup, folder / "settle", settle_start, "settling run",
                                 fit, vth)
        trim_job = pool.submit(divsel.trim_curve, setup, folder / "trim")
        run_a = loop.run_loop(setup, folder / "run_a", run_a_start, "transistor run A")
        code, vctrl_b, static = calibrate(run_a, trim_job.result(), volts_per_second)
        run_b = loop.run_loop(setup, folder / "run_b", loop.Start(band, code, vctrl_b, n=n, cycles=25),
                              "transistor run B")
        settle = settle_job.result()

    for run in (settle, run_a, run_b):
        log_run(run.name, run.cpu_s, run.steps, run.devices)
    say("static_offset_ps", static * 1e12, "transistor run A at code 16, injected minus free-running edge, last 3 cycles")
    say("trim_code", code, "model calibration from run A's static offset and the trim curve")

    settle_verdict = loop.lock_verdict(settle, n)
    run_a_verdict = loop.lock_verdict(run_a, n, settled_needed=False)
    say("settle_locked", int(settle_verdict.locked), "settling run, behavioural ring and divider")
    say("settle_final_error_ps", float(settle.errors[-1]) * 1e12, "settling run, PFD error of the last cycle")
    say("run_a_right_count", int(run_a_verdict.right_count), "transistor run A, 10 cycles from a VCTRL offset")
    say("run_a_correction_sign", int(run_a_verdict.correction_sign_ok), "transistor run A")
    locked = settle_verdict.locked and run_a_verdict.right_count and run_a_verdict.correction_sign_ok
    say("locked", int(locked), "settling run and transistor run A together")

    for run in (run_a, settle):
        try:
            say("model_error_pct", model_error(params_on, run),
                f"model against {run.name}, PFD error per cycle about its settled value")
        except ValueError as error:
            print(f"# model_error_pct not given for {run.name}: {error}")

    # The spur stands only if run B started where its offset has settled.
    drift = float(np.ptp(run_b.offsets[-20:])) * 1e12
    say("run_b_offset_drift_ps", drift, "transistor run B, injected minus free-running edge, last 20 cycles")
    if np.isfinite(drift) and drift <= DRIFT_LIMIT_PS:
        say("spur_dbc", run_b.spur_dbc, f"transistor run B at code {code}, CLK_OUT edges, last 20 reference cycles")
    else:
        print(f"# spur_dbc not given: run B's edge offset moved {drift:.2f} ps over its last 20 cycles, "
              f"more than {DRIFT_LIMIT_PS} ps, so it had not settled")
    say("power_mw", run_b.power_w * 1e3, "transistor run B, VDD supply over the last 20 reference cycles")
    say("run_b_offset_ps", float(np.mean(run_b.offsets[-20:])) * 1e12, "transistor run B, mean of the last 20 cycles")
    say("loop_cpu_s", children_cpu(), "CPU of the whole loop bench")


def calibrate(run_a, trim, volts_per_second, last=3):
    """TRIM code that nulls the static offset, and the VCTRL where run B starts.

    The static offset is the injected-minus-free-running edge over run A's last cycles.
    More trim delays FB, and the loop then moves the free-running edge earlier by the same
    delay, so the chosen code is the one whose delay above code 16 cancels the offset best.
    Run B starts from run A's last VCTRL, moved by the VCTRL that makes the ring faster by
    that delay a reference period, which is where the pump settles at the new code.
    """
    offsets = run_a.offsets[-last:]
    static = float(np.nanmean(offsets)) if np.any(np.isfinite(offsets)) else 0.0
    delays = np.array(trim["delay_ps"]) * 1e-12
    shift = delays - delays[16]
    code = int(np.argmin(np.abs(static + shift)))
    vctrl_b = float(run_a.vctrl[-1]) - shift[code] * volts_per_second
    return code, vctrl_b, static


def model_error(params_on, run):
    """Model and transistor responses from the same first-cycle error, compared about their
    settled values. The static error of the pump is a separate figure, so it is taken out."""
    settled, _ = loop.settled_value(run.errors)
    measured = run.errors - settled
    f_out = params_on.f_out
    dv0 = measured[0] * f_out ** 2 / (params_on.n * params_on.Kv_hz_per_v)
    predicted, _ = model.step_response(params_on, "on", len(measured), dv0=dv0)
    return model.model_error_pct(predicted, measured)


def settle_full(setup, folder):
    """The settling run with every block on transistors, timed (make settle-full)."""
    folder = Path(folder)
    n = 16
    band, vctrl_lock, kv, _ = ring_at(setup, folder / "ring4g", n * F_REF)
    volts_per_second = (n * F_REF) ** 2 / (n * abs(kv))
    start = loop.Start(band, 16, vctrl_lock + 30e-12 * volts_per_second, n=n, cycles=40)
    run = loop.run_loop(setup, folder / "settle_full", start, "transistor settling run")
    log_run(run.name, run.cpu_s, run.steps, run.devices)
    verdict = loop.lock_verdict(run, n)
    say("settle_full_locked", int(verdict.locked), "transistor settling run, 40 reference cycles")
    say("settle_full_cpu_s", run.cpu_s, "transistor settling run")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["blocks", "loop", "settle-full"])
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked limits")
    args = parser.parse_args(argv)
    if args.corner:
        folder = ROOT / "build" / "bench" / args.bench / args.corner
        setup = spice.Setup.local(args.corner, folder)
    else:
        setup = spice.Setup.from_env()
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"# {args.bench} bench at {setup.corner.name}")
    try:
        if args.bench == "blocks":
            blocks(setup, folder)
        elif args.bench == "loop":
            loop_bench(setup, folder)
        else:
            settle_full(setup, folder)
    except (SimulationError, ValueError) as error:
        print(f"# {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
