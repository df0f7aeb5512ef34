"""The loop bench: band and VCTRL at 4.0 GHz, the settling run and the transistor runs."""

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from lemclk import divsel, loop, model
from lemclk.bench import (F_REF, children_cpu, log_run, loop_params, print_model,
                          ring_at, say)

DRIFT_LIMIT_PS = 0.3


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
