"""The loop bench: band and VCTRL at 4.0 GHz, the settling run and the transistor runs."""

import contextlib
import io
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from lemclk import divsel, icp, logic, loop, measure, model, ring, spice
from lemclk.operating import F_REF, VMID, loop_params, print_model
from lemclk.report import children_cpu, log_run, say
from lemclk.spice import SimulationError

N = 16
DRIFT_LIMIT_PS = 0.3

# transistor runs, in reference cycles after injection comes on
BIAS_CYCLES = 2          # left to the biases before anything is measured
SHORT_CYCLES = 5         # secant runs: BIAS_CYCLES, then the VCTRL drift
WINDOW_CYCLES = 20       # run B: spur, power and drift over its last 20 cycles
B_SETTLE_CYCLES = 8      # run B: left to the start-up before the window
B_CYCLES = B_SETTLE_CYCLES + WINDOW_CYCLES
# held pair: the PFD held idle, VCTRL a millivolt either side of the secant's equilibrium,
# injection on; the settled error over cycles 3 to 5 gives the ring's gain as the injected loop
# sees it (within 1.5 % of cycles 4 to 7 of the eight-cycle pairs of the CI run of commit
# a126d30 at every corner, and those within 1 % of cycles 6 to 9 of ten-cycle design runs)
HELD_CYCLES = 6
HELD_SETTLED = 3
HELD_DV = 1e-3
STEP_CYCLES = 15         # run A: the TRIM step; at 12 a loop gain halved stays under 20 % of model error
# Run A is its own run, beside run B: the same start and deck, TRIM stepped before cycle
# A_STEP_CYCLE, and its response is taken as A less B cycle by cycle, so that the start-up's
# slow tail, which B still shows over its window, drops out of the comparison.
A_STEP_CYCLE = B_SETTLE_CYCLES
A_CYCLES = A_STEP_CYCLE + STEP_CYCLES
PRESTEP_LIMIT_PS = 0.05  # A and B before the step: the same deck but for TRIM's step time
STEP_CODES = 6
SECANT_PS = 3.0          # the secant's two starts, this far either side of the ring bench's guess
REFINE_RUNS = 2          # Newton steps at the calibrated code, the second only when the first moved far
EQUILIBRIUM_V = 40e-6    # start error of run B that leaves 0.1 ps of drift in its window
NEWTON_ERROR = 0.1       # a Newton step's own error, as a share of the step (5 % at tt_25c)

# settling run
# The start is a fast ring (FB early). The behavioural ring's first period after START is
# about 15 ps long, and a slow start added to it put REF_R so far ahead at the first window
# that stage 1's low half was cut to 57 ps and the window never closed.
SETTLE_START_PS = -20.0
SETTLE_MIN_CYCLES = 30
SETTLE_MAX_CYCLES = 100

# the sampler's null at the centre OFS code, and the margin inside which a decision is not judged
SAMPLER_NULL_PS = 0.0
DECISION_MARGIN_PS = 1.5


def jobs():
    return max(1, int(os.environ.get("LEMCLK_LOOP_JOBS", 4)))


def quiet(function, *args, **kwargs):
    """Call function with its printed lines kept, so that a worker's figures are printed
    by the bench in order rather than interleaved."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        result = function(*args, **kwargs)
    return result, buffer.getvalue()


def icp_code(band):
    """ICP code of the committed table for the band, or the reset code 1 of ICP_OVR (which the
    placeholder table also holds) while the table is not generated."""
    try:
        return icp.table_code(N, band), "committed ICP table"
    except ValueError as error:
        print(f"# ICP table not usable ({error}), so the loop runs at the reset code 1")
        return 1, "reset ICP code"


# ring and first guess

def ring_search(setup, folder, f_out):
    """Band at VMID like the start-up sequencer, and f(VCTRL) of the ring bench in that band.

    Four binary steps on the band code and a neighbour check at VMID, then two more points
    in the band found. The quadratic through the three gives the VCTRL for f_out, which
    is only a first guess: the loop's own loads move it.
    """
    folder = Path(folder)
    rows = {}

    def row(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in rows:
            rows[key] = ring.point(setup, folder / "search", band, vctrl)
        return rows[key]

    band = 0
    for bit in (8, 4, 2, 1):
        if row(band + bit, VMID)["freq"] >= f_out:
            band += bit
    neighbours = [b for b in (band, band + 1) if 0 <= b <= 15]
    band = min(neighbours, key=lambda b: abs(row(b, VMID)["freq"] - f_out))
    points = [(v, row(band, v)["freq"], row(band, v)["vddr"]) for v in (VMID - 0.06, VMID, VMID + 0.06)]
    if not all(np.isfinite(p[1]) for p in points):
        raise SimulationError(f"band {band}: the ring bench gave no frequency at every fit point")
    curve = np.polyfit([p[0] for p in points], [p[1] for p in points], 2)
    roots = [r.real for r in np.roots(curve - np.array([0, 0, f_out])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if 0.0 < r < 0.7]
    if not roots:
        raise SimulationError(f"band {band}: no VCTRL gives {f_out / 1e9:g} GHz on the ring bench")
    vctrl = min(roots, key=lambda r: abs(r - VMID))
    cpu = sum(r["cpu_s"] for r in rows.values())
    return {"band": band, "vctrl": float(vctrl), "points": points, "cpu_s": cpu, "runs": len(rows),
            "steps": sum(r["steps"] for r in rows.values()), "devices": next(iter(rows.values()))["devices"]}


# equilibrium by secant

def vddref_correction(run, tau_s):
    """How far VDDREF's start must move for the run's first cycle to sit at its settled level.
    A change of the start decays on the filter's time constant by the first cycle."""
    _, distance = loop.vddref_settled(run, tau_s, 0)
    first = run.ref_edges[0] + 0.5 / F_REF
    return distance * math.exp(first / tau_s)


def vddref_first_guess(search, supply, vdd):
    """VDDREF at t = 0 for the secant runs: the ring bench's VDDR at its VCTRL, less the share
    of the supply ramp that the filter's capacitor to VDD couples in."""
    points = sorted(search["points"])
    vddr = float(np.interp(search["vctrl"], [p[0] for p in points], [p[2] for p in points]))
    return vddr - supply.vdd_share * vdd


def short_run(setup, folder, start, name):
    """A short transistor run and its figures once the biases have settled: the VCTRL drift
    per cycle (zero at the equilibrium), the PFD error and the edge offset."""
    run = loop.run_loop(setup, folder, start, name)
    cycles = np.arange(start.cycles)[BIAS_CYCLES:]
    if not np.all(np.isfinite(run.errors[BIAS_CYCLES:])):
        raise SimulationError(f"{name}: a cycle without an FB edge")
    drift = float(np.polyfit(cycles, run.vctrl[BIAS_CYCLES:], 1)[0])
    return {"vctrl0": start.vctrl, "drift": drift, "error": float(np.mean(run.errors[BIAS_CYCLES:])),
            "offset": float(np.nanmean(run.offsets[BIAS_CYCLES:])), "run": run}


def secant(first, second):
    """Equilibrium VCTRL where the drift is zero, the drift's slope, and the error and edge
    offset interpolated there."""
    slope = (second["drift"] - first["drift"]) / (second["vctrl0"] - first["vctrl0"])
    if not slope < 0:
        raise SimulationError(f"VCTRL drift does not fall as the start VCTRL rises (slope {slope:.3g} per V)")
    vctrl = first["vctrl0"] - first["drift"] / slope
    share = (vctrl - first["vctrl0"]) / (second["vctrl0"] - first["vctrl0"])
    return {"vctrl": vctrl, "slope": slope,
            "error": first["error"] + share * (second["error"] - first["error"]),
            "offset": first["offset"] + share * (second["offset"] - first["offset"])}


def trim_code(static, trim):
    """TRIM code for a static offset (s), from the trim curve.

    The bench takes its code from the logic's calibration on the model and prints this one
    beside it as a check. More trim delays FB, and the loop then
    moves the free-running edge earlier by the same delay, so the code is the one whose
    delay above code 16 cancels the offset best.
    """
    shift = trim_shift(trim)
    return int(np.argmin(np.abs(static + shift)))


def trim_shift(trim):
    delays = np.array(trim["delay_ps"]) * 1e-12
    if delays.size != 32 or not np.all(np.isfinite(delays)):
        raise SimulationError("the trim curve must hold 32 finite delays")
    return delays - delays[16]


def step_target(code, static):
    """TRIM code after run A's step: six codes, against the sign of the static offset so
    that the sampler sees both signs of offset over the runs, inside the code range."""
    direction = 1 if static < 0 else -1
    if not 0 <= code + direction * STEP_CODES <= 31:
        direction = -direction
    return code + direction * STEP_CODES


# settling run

SETTLE_RESIDUAL_S = 0.3e-12


def settle_cycles(g, start_error):
    """Cycles for an injection-on loop of gain g a cycle to bring start_error within
    SETTLE_RESIDUAL_S, plus the cycles that the lock check judges.

    A 1 ps target left the tt_25c settling run 2.4 ps from the pump's null and still moving
    by 0.08 ps a cycle."""
    if not 0 < g < 1:
        return SETTLE_MAX_CYCLES
    if abs(start_error) <= SETTLE_RESIDUAL_S:
        needed = 0
    else:
        needed = math.log(SETTLE_RESIDUAL_S / abs(start_error)) / math.log(1 - g)
    return int(np.clip(math.ceil(needed) + 10, SETTLE_MIN_CYCLES, SETTLE_MAX_CYCLES))


def settling_run(setup, folder, start, points, vth, line):
    fit = loop.behavioural_fit(setup, Path(folder) / "fit", start, points, vth, line)
    run = loop.run_loop(setup, Path(folder) / "settle", start, "settling run", fit, vth)
    return fit, run


# model against run A

def model_error(params_on, measured):
    """The model's response to the same TRIM step against run A's, each about the error
    settled before the step; the step is run A's first cycle after it."""
    predicted, _ = model.step_response(params_on, "on", len(measured), error0=float(measured[0]))
    return model.model_error_pct(predicted, measured, relative_to="rms")


def decisions_check(runs):
    """Sampler decisions against the edge offset of every cycle that carries one.

    A decision of 1 must come with an injected edge later than the free-running one by more
    than the sampler's null. Cycles within DECISION_MARGIN_PS of the null are not judged.
    Returns (wrong, judged late, judged early)."""
    wrong = late = early = 0
    for run, first in runs:
        offsets = run.offsets[first:] * 1e12 - SAMPLER_NULL_PS
        decisions = run.extra["decisions"][first:]
        for offset, decision in zip(offsets, decisions):
            if not np.isfinite(offset) or abs(offset) < DECISION_MARGIN_PS:
                continue
            late += offset > 0
            early += offset < 0
            wrong += int(decision) != int(offset > 0)
    return wrong, late, early


def print_cycles(run, first, stop, reference=None):
    """Per-cycle lines of a transistor run: error, VCTRL, offset, decision, supply and biases."""
    names = [name for name in ("vddr", *loop.BIAS_NODES) if name in run.extra]
    header = "cycle error_ps vctrl_mv offset_ps q supply_ua " + " ".join(f"{n}_mv" for n in names)
    print(f"# {run.name}: {header}")
    for k in range(first, stop):
        row = [f"{k:2d}", f"{run.errors[k] * 1e12:8.3f}", f"{run.vctrl[k] * 1e3:9.4f}",
               f"{run.offsets[k] * 1e12:8.3f}", f"{run.extra['decisions'][k]:d}"]
        if k < len(run.extra["supply_ua"]):
            row.append(f"{run.extra['supply_ua'][k]:8.2f}")
            row += [f"{run.extra[n][k] * 1e3:9.4f}" for n in names]
        print("#   " + " ".join(row))


def injection_check(run, first, stop):
    """SEL's lead on REF_R at each injected edge and the injected edge's delay after REF_R;
    injection follows REF_R when SEL leads in every cycle and the delay stays put."""
    leads = run.extra.get("sel_lead")
    delays = run.extra.get("inject_delay")
    if leads is None or delays is None:
        raise SimulationError(f"{run.name}: no SEL and REF_R edges to check injection against")
    leads, delays = leads[first:stop], delays[first:stop]
    follows = bool(np.all(np.isfinite(leads)) and np.all(leads > 0) and np.ptp(delays) < 1e-12)
    return follows, float(np.min(leads)), float(np.ptp(delays))


# the bench

def secant_pair(setup, folder, pool, band, code, centre, volts_per_second, label, vddref=None):
    starts = [loop.Start(band, 16, centre + sign * SECANT_PS * 1e-12 * volts_per_second, icp=code, n=N,
                         cycles=SHORT_CYCLES, vddref=vddref) for sign in (-1, 1)]
    return [pool.submit(short_run, setup, Path(folder) / f"{label}{index}", start, f"secant run {label}{index}")
            for index, start in enumerate(starts)]


# Slot queue (spice.ngspice_slot): the serial chain from the ring search to runs B and A goes
# first, the other benches next, and the runs beside the chain (held pair, settling run) last.
CHAIN_PRIORITY = 0
BESIDE_PRIORITY = 2


def loop_bench(setup, folder):
    return spice.with_priority(CHAIN_PRIORITY, chain_first, setup, folder)


def chain_first(setup, folder):
    folder = Path(folder)
    f_out = N * F_REF
    with ProcessPoolExecutor(max_workers=jobs()) as pool:
        search = ring_search(setup, folder / "ring4g", f_out)
        band = search["band"]
        log_run(f"ring bench, band search and fit, {search['runs']} runs", search["cpu_s"], search["steps"],
                search["devices"])
        say("band", band, "schematic, ring bench, band search at VMID")
        code, source = icp_code(band)
        say("icp_code", code, f"{source}, N = {N}, band {band}")
        bench_slope = float(np.polyval(np.polyder(np.polyfit([p[0] for p in search["points"]],
                                                             [p[1] for p in search["points"]], 2)),
                                       search["vctrl"]))
        say("kv_bench_ghz_per_v", bench_slope / 1e9, "schematic, ring bench at its 4.0 GHz VCTRL")

        # the secant's pair at code 16 about the ring bench's VCTRL, then the pump and trim curve
        guess_vps = f_out ** 2 / (N * abs(bench_slope))
        # VDDREF settles over ten reference periods, so a probe run at the ring bench's VCTRL
        # gives its start for every later run: the secant's drifts and offsets and the tuning
        # line are only consistent with each other at one VDDREF start.
        supply = loop.ref_supply_filter(Path(setup.netlist).read_text(), setup.corner.params)
        vddref_guess = vddref_first_guess(search, supply, setup.corner.vdd)
        probe_start = loop.Start(band, 16, search["vctrl"], icp=code, n=N, cycles=SHORT_CYCLES, vddref=vddref_guess)
        probe_job = pool.submit(short_run, setup, folder / "probe", probe_start, "VDDREF probe run")
        pump_job = pool.submit(quiet, loop_params, setup, folder / "pump", abs(bench_slope), N, search["vctrl"],
                               code)
        trim_job = pool.submit(quiet, divsel.trim_curve, setup, folder / "trim")
        probe = probe_job.result()
        vddref_a = vddref_guess + vddref_correction(probe["run"], supply.tau_s)
        pair = secant_pair(setup, folder, pool, band, code, search["vctrl"], guess_vps, "a", vddref_a)
        rows = [job.result() for job in pair]
        vddref_b = vddref_a + float(np.mean([vddref_correction(row["run"], supply.tau_s) for row in rows]))

        # the loop's own tuning line, from the free-running stretches of the pair
        slope, offset = loop.tuning_line([row["run"] for row in rows])
        volts_per_second = f_out ** 2 / (N * abs(slope))
        equilibrium = secant(*rows)

        # settling run, behavioural ring and divider, from a phase error of SETTLE_START_PS
        vth = float(np.mean([p[2] for p in search["points"]])) / 2
        settle_vctrl = equilibrium["vctrl"] + SETTLE_START_PS * 1e-12 * volts_per_second
        settle_start = loop.Start(band, 16, settle_vctrl, icp=code, n=N,
                                  cycles=settle_cycles(-equilibrium["slope"], SETTLE_START_PS * 1e-12))

        trim, trim_text = trim_job.result()
        static = equilibrium["offset"]
        shift = trim_shift(trim)

        # TRIM from the control logic's calibration on the model, with this corner's loop and offset
        (params_off, params_on, transfer_on), pump_text = pump_job.result()
        trim_step = float(np.mean(np.diff(shift)))
        calibrated = True
        try:
            code_b = logic.calibrated_trim(replace(params_on, Kv_hz_per_v=abs(slope)), static, trim_step,
                                           params_off=replace(params_off, Kv_hz_per_v=abs(slope)),
                                           icp_reference_code=code, folder=folder / "calibration")
        except logic.LogicBenchError as error:
            # Run B still gives power and lock at the trim curve's code, but no spur: the spur
            # row stands only at the code that the logic reaches.
            calibrated = False
            code_b = trim_code(static, trim)
            print(f"# calibration on the model failed ({error}); runs B and A use the trim curve's code "
                  f"{code_b} and no spur is given")
        print(f"# calibration: lemclk_ctrl in Icarus around the plant, static offset {static * 1e12:+.2f} ps, "
              f"trim step {trim_step * 1e12:.3f} ps, code {code_b}; the trim curve alone gives "
              f"code {trim_code(static, trim)}")

        # Newton steps at the code, on the drift slope of the pair
        vctrl_b = equilibrium["vctrl"] - shift[code_b] * volts_per_second
        step_to = step_target(code_b, static)
        settle_job = None
        for index in range(REFINE_RUNS):
            start = loop.Start(band, code_b, vctrl_b, icp=code, n=N, cycles=SHORT_CYCLES, vddref=vddref_b)
            job = pool.submit(short_run, setup, folder / f"refine{index}", start, f"refine run {index}")
            if settle_job is None:
                settle_job = pool.submit(spice.with_priority, BESIDE_PRIORITY, settling_run, setup,
                                         folder / "settle", settle_start, search["points"], vth, (slope, offset))
            row = job.result()
            rows.append(row)
            correction = -row["drift"] / equilibrium["slope"]
            vctrl_b += correction
            print(f"# refine run {index} at code {code_b}: drift {row['drift'] * 1e6:+.2f} uV a cycle, "
                  f"VCTRL moved {correction * 1e6:+.1f} uV")
            if NEWTON_ERROR * abs(correction) < EQUILIBRIUM_V:
                break
        slope, offset = loop.tuning_line([row["run"] for row in rows])
        kv = abs(slope)
        volts_per_second = f_out ** 2 / (N * kv)
        vctrl_free = (f_out - offset) / slope

        # Runs B and A side by side from the same start. Run B's TRIM "steps" to its own code
        # after its window, so that its window ends where it ended when A followed B in one run.
        # Run A steps TRIM after B's start-up cycles; its response is A less B (report_a), since
        # the error still drifts over the first 15 cycles at some corners (doc/failures.md).
        b_start = loop.Start(band, code_b, vctrl_b, icp=code, n=N, cycles=B_CYCLES + 1,
                             trim_after=code_b, step_cycle=B_CYCLES, vddref=vddref_b)
        a_start = loop.Start(band, code_b, vctrl_b, icp=code, n=N, cycles=A_CYCLES,
                             trim_after=step_to, step_cycle=A_STEP_CYCLE, vddref=vddref_b)
        b_job = pool.submit(loop.run_loop, setup, folder / "run_b", b_start, "transistor run B")
        a_job = pool.submit(loop.run_loop, setup, folder / "run_a", a_start, "transistor run A")
        # the held pair at code 16 about the secant's equilibrium, queued behind runs B and A so
        # that it runs beside them and off the bench's longest chain
        held_jobs = {side: pool.submit(spice.with_priority, BESIDE_PRIORITY, loop.held_run, setup, folder / f"held_{side}",
                                       loop.Start(band, 16, equilibrium["vctrl"] + sign * HELD_DV, icp=code, n=N,
                                                  cycles=HELD_CYCLES, vddref=vddref_b),
                                       True, f"held run, VCTRL {side}")
                     for side, sign in (("low", -1), ("high", 1))}
        params_off = replace(params_off, Kv_hz_per_v=kv)
        params_on = replace(params_on, Kv_hz_per_v=kv)
        held = {side: outcome(job) for side, job in held_jobs.items()}
        run_b = outcome(b_job)
        run_a = outcome(a_job)
        settled = outcome(settle_job)

    print(pump_text, end="")
    kv_on = injected_gain(held, kv)
    if kv_on is None:
        print("# model, injection on: no held pair, so the model keeps the free-running Kv and "
              "model_error_pct, model_gain and run A's comparison are not given")
        params_model_on = None
    else:
        params_model_on = replace(params_on, Kv_hz_per_v=kv_on)
    print_model(params_off, params_model_on if params_model_on is not None else params_on)
    print(trim_text, end="")
    for row in [probe] + rows:
        log_run(row["run"].name, row["run"].cpu_s, row["run"].steps, row["run"].devices)
    if settled is not None:
        fit, settle = settled
        log_run(f"behavioural ring calibration, {loop.CALIBRATION_CYCLES} cycles injection off",
                fit["calibration_cpu_s"])
        log_run(settle.name, settle.cpu_s, settle.steps, settle.devices)
    for run in (run_b, run_a):
        if run is not None:
            log_run(run.name, run.cpu_s, run.steps, run.devices)
    if run_b is not None:
        cycles = B_CYCLES + 1
        say("loop_deck_transistors", run_b.devices, "schematic, transistor loop deck of runs B and A")
        say("loop_deck_steps_per_cycle", run_b.steps / cycles, f"time steps a reference cycle over run B's {cycles} cycles")
        say("loop_deck_cpu_s_per_cycle", run_b.cpu_s / cycles)
    for row in rows:
        print(f"# {row['run'].name}: start {row['vctrl0']:.6f} V, drift {row['drift'] * 1e6:+.2f} uV a cycle, "
              f"error {row['error'] * 1e12:+.2f} ps, offset {row['offset'] * 1e12:+.2f} ps")
    say("kv_ghz_per_v", slope / 1e9, "schematic, transistor loop, free-running stretches of the secant runs")
    say("vctrl_free_v", vctrl_free, "schematic, VCTRL of the transistor ring at 4.0 GHz in the loop")
    say("vctrl_equilibrium_v", equilibrium["vctrl"], "schematic, secant on short transistor runs at code 16")
    say("error_equilibrium_ps", equilibrium["error"] * 1e12, "schematic, PFD error at that equilibrium")
    say("static_offset_ps", static * 1e12,
        "schematic, injected minus free-running edge at the sampler, equilibrium at code 16, secant runs")
    say("trim_code", code_b, "model, lemclk_ctrl's TRIM calibration on the plant from this corner's offset")
    say("vctrl_start_b_v", vctrl_b, "equilibrium at code 16 moved by the trim delay of the code, then refined")
    say("vddref_start_secant_v", vddref_a, "VDDREF at t = 0 of the secant runs, from the probe run's VDDREF "
        "and its filter's time constant")
    say("vddref_start_v", vddref_b, "VDDREF at t = 0 of the refine runs and runs B and A, from the secant runs' "
        "VDDREF and its filter's time constant")

    settle_locked = settled is not None and report_settle(*settled, settle_start, transfer_on)
    gains = {"vctrl": kv, "vddr": vddr_gain(search["points"])}
    b_locked = run_b is not None and report_b(run_b, code_b, calibrated, gains)
    a_locked = run_b is not None and run_a is not None and report_a(run_a, run_b, code_b, step_to, params_model_on)
    if run_b is not None and run_a is not None:
        right_count(run_b, run_a)
    say("locked", int(settle_locked and b_locked and a_locked), "settling run and transistor runs B and A together")

    # sampler decisions over every transistor cycle after the biases settle
    runs = [(row["run"], BIAS_CYCLES) for row in rows] + [(run, BIAS_CYCLES) for run in (run_b, run_a) if run is not None]
    wrong, late, early = decisions_check(runs)
    say("sampler_wrong_decisions", wrong,
        f"transistor runs, SAMP_Q against the edge offset beyond {DECISION_MARGIN_PS} ps "
        f"({late} cycles late, {early} early)")
    say("loop_cpu_s", children_cpu(), "CPU of the whole loop bench")


def injected_gain(held, kv_free):
    """The ring's gain with injection on (Hz/V at the output, a magnitude) from the held pair,
    printed beside the free-running gain; None when either run failed or gave no settled error."""
    if any(run is None for run in held.values()):
        return None
    for run in held.values():
        log_run(run.name, run.cpu_s, run.steps, run.devices)
    try:
        low, high = (loop.settled_error(held[side].errors, held[side].vctrl, HELD_SETTLED)
                     for side in ("low", "high"))
    except ValueError as error:
        print(f"# held pair: {error}")
        return None
    gain = (high[0] - low[0]) / (high[1] - low[1])
    if not gain > 0:
        print(f"# held pair: the settled error moves {gain * 1e9:+.3f} ps per mV, not with the ring's period")
        return None
    f_out = N * F_REF
    free = N * kv_free / f_out ** 2
    say("injected_gain_ps_per_mv", gain * 1e9,
        f"held pair, PFD held idle, injection on, settled error over cycles {HELD_CYCLES - HELD_SETTLED} to "
        f"{HELD_CYCLES - 1} per mV of VCTRL")
    say("free_gain_ps_per_mv", free * 1e9, "N Kv / f_out^2 from the loop's free-running tuning line")
    say("injected_over_free_gain", gain / free, "the first period after an injected edge moves more with VCTRL")
    return kv_from_error_gain(gain)


def kv_from_error_gain(gain):
    """The ring's gain (Hz/V) that moves the PFD error by gain (s/V) a reference cycle: the
    error of one cycle is N / f_out less T_ref, so d(error)/dV = N Kv / f_out^2."""
    f_out = N * F_REF
    return gain * f_out ** 2 / N


def gain_error_pct(params_on, decay):
    """The model's injection-on g against a measured decay a cycle, in per cent of the decay."""
    return 100 * (model.injection_gain(params_on) / (1 - decay.ratio) - 1)


def outcome(job):
    """A run's result, or None with the reason printed: its figures are then not given and
    the lock fails."""
    try:
        return job.result()
    except SimulationError as error:
        print(f"# run failed: {error}")
        return None


def report_settle(fit, settle, settle_start, transfer_on):
    settle_verdict = loop.lock_verdict(settle, N, first=1)
    null_on = transfer_on["zero_offset"]
    settle_final = float(np.mean(settle.errors[-5:]))
    print(f"# settling run: {settle_start.cycles} cycles from {SETTLE_START_PS:g} ps; behavioural ring "
          f"calibrated on {fit['calibration_cycles']} cycles with the PFD idle")
    print("# settling run errors (ps): " + " ".join(f"{e * 1e12:.2f}" for e in settle.errors))
    say("settle_locked", int(settle_verdict.locked), "settling run, behavioural ring and divider")
    say("settle_final_error_ps", settle_final * 1e12, "settling run, PFD error over its last 5 cycles")
    say("settle_null_distance_ps", (settle_final - null_on) * 1e12,
        "settling run final error less the pump's injection-on null")
    return settle_verdict.locked


def counts_right(run):
    """Every cycle from BIAS_CYCLES on counts N ring edges. The first cycles carry the start-up
    from START, where at ff_m40c S1P once stalled at its mid level and crossed it three times."""
    return bool(np.all(np.array(run.counts[BIAS_CYCLES:]) == N))


def right_count(run_b, run_a):
    right = counts_right(run_b) and counts_right(run_a)
    say("run_ab_right_count", int(right), f"transistor runs B and A, every cycle from {BIAS_CYCLES} on")
    return right


def vddr_gain(points):
    """The ring bench's frequency against VDDR (Hz/V) through its fit points."""
    vddr = [p[2] for p in points]
    if len(points) < 2 or np.ptp(vddr) <= 0:
        raise SimulationError("the ring bench's fit points give no VDDR spread")
    return float(np.polyfit(vddr, [p[1] for p in points], 1)[0])


def spur_sources(run_b, gains, f_out):
    """The spur budget's sources from run B's window, each as an edge pattern in ps."""
    sources = {}
    if "clk_injected_period_s" in run_b.extra:
        sources["clk_injected_period_ps"] = (run_b.extra["clk_injected_period_s"] * 1e12,
                                             "CLK_OUT's period at the injected edge less its mean period")
    for node, label in (("vctrl", "VCTRL"), ("vddr", "VDDR")):
        if f"{node}_ripple" not in run_b.extra:
            continue
        swing, integral = run_b.extra[f"{node}_ripple"]
        sources[f"{node}_ripple_mv"] = (swing * 1e3, f"{label}'s mean profile over the reference period, "
                                                    "peak to peak")
        sources[f"{node}_ripple_ps"] = (abs(gains[node]) * integral / f_out * 1e12,
                                        f"edge pattern of that ripple through the ring's gain to {label} "
                                        f"({abs(gains[node]) / 1e9:.2f} GHz/V), estimate")
    return sources


def report_b(run_b, code_b, calibrated=True, gains=None):
    """Run B: at the calibrated code from its equilibrium; spur, power and drift over its window."""
    print_cycles(run_b, 0, B_CYCLES)
    b_first = B_CYCLES - WINDOW_CYCLES
    try:
        follows, lead, spread = injection_check(run_b, BIAS_CYCLES, B_CYCLES)
        say("injection_follows_ref", int(follows),
            "transistor run B, SEL leads REF_R and S1P keeps its delay after REF_R")
        say("sel_lead_ps", lead * 1e12, "transistor run B, least lead of SEL's rise on the REF_R edge")
        say("inject_delay_spread_ps", spread * 1e12, "transistor run B, spread of S1P after REF_R")
    except SimulationError as error:
        print(f"# injection check not made: {error}")
    say("vddr_drift_mv", float(np.ptp(run_b.extra["vddr"][b_first:B_CYCLES])) * 1e3,
        f"transistor run B, VDDR cycle mean over its last {WINDOW_CYCLES} cycles")
    if "vddref" in run_b.extra:
        say("vddref_drift_mv", float(np.ptp(run_b.extra["vddref"][b_first:B_CYCLES])) * 1e3,
            f"transistor run B, VDDREF cycle mean over its last {WINDOW_CYCLES} cycles")
    for node in loop.BIAS_NODES:
        if node in run_b.extra:
            say(f"{node}_drift_mv", float(np.ptp(run_b.extra[node][b_first:B_CYCLES])) * 1e3,
                f"transistor run B, pump bias {node.upper()} over its last {WINDOW_CYCLES} cycles")
    vctrl_drift = float(run_b.vctrl[B_CYCLES - 1] - run_b.vctrl[b_first])
    say("vctrl_drift_uv", vctrl_drift * 1e6, f"transistor run B, VCTRL over its last {WINDOW_CYCLES} cycles")
    drift = float(np.ptp(run_b.offsets[b_first:B_CYCLES])) * 1e12
    say("run_b_offset_drift_ps", drift,
        f"transistor run B, injected minus free-running edge at the sampler, last {WINDOW_CYCLES} cycles")
    say("run_b_offset_ps", float(np.mean(run_b.offsets[b_first:B_CYCLES])) * 1e12,
        f"transistor run B, mean of the last {WINDOW_CYCLES} cycles")
    if "s1p_offsets" in run_b.extra:
        say("run_b_s1p_offset_ps", float(np.mean(run_b.extra["s1p_offsets"][b_first:B_CYCLES])) * 1e12,
            f"transistor run B, S1P alone against S1R, mean of the last {WINDOW_CYCLES} cycles")
    if gains is not None:
        for name, (value, comment) in spur_sources(run_b, gains, N * F_REF).items():
            say(f"spur_source_{name}", value, f"transistor run B, last {WINDOW_CYCLES} cycles, {comment}")
    if calibrated and np.isfinite(drift) and drift <= DRIFT_LIMIT_PS and np.isfinite(run_b.spur_dbc):
        say("spur_dbc", run_b.spur_dbc,
            f"transistor run B at code {code_b}, CLK_OUT edges, last {WINDOW_CYCLES} reference cycles")
    else:
        print(f"# spur_dbc not given: run B's edge offset moved {drift:.2f} ps over its last {WINDOW_CYCLES} "
              f"cycles (limit {DRIFT_LIMIT_PS} ps), CLK_OUT gave no spur, or the calibration on the model failed")
    for kind in ("dn", "up"):
        if f"{kind}_after_start_s" in run_b.extra:
            say(f"start_{kind}_under_start_ps", run_b.extra[f"{kind}_under_start_s"] * 1e12,
                f"transistor run B, longest {kind.upper()} pulse while START is high")
            say(f"start_{kind}_after_start_ps", run_b.extra[f"{kind}_after_start_s"] * 1e12,
                f"transistor run B, longest {kind.upper()} pulse from START's fall to the second cycle")
    say("power_mw", run_b.power_w * 1e3,
        f"transistor run B, VDD supply over the last {WINDOW_CYCLES} reference cycles")
    return counts_right(run_b)


def step_difference(run_a, run_b, step_cycle=A_STEP_CYCLE, cycles=STEP_CYCLES, first=BIAS_CYCLES):
    """Run A's response to its TRIM step as A less B, cycle by cycle from the step (s), and the
    largest |A - B| before the step (s), which is zero but for the two decks' step times."""
    a, b = np.asarray(run_a.errors, dtype=float), np.asarray(run_b.errors, dtype=float)
    if a.size < step_cycle + cycles or b.size < step_cycle + cycles:
        raise ValueError(f"runs A and B need {step_cycle + cycles} cycles, have {a.size} and {b.size}")
    if not first < step_cycle:
        raise ValueError(f"no cycle before the step from cycle {first}")
    before = a[first:step_cycle] - b[first:step_cycle]
    after = a[step_cycle:step_cycle + cycles] - b[step_cycle:step_cycle + cycles]
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise ValueError("a cycle of run A or B has no PFD error")
    return after, float(np.max(np.abs(before)))


def report_a(run_a, run_b, code_b, step_to, params_on):
    """Run A: the TRIM step after run B's start-up cycles, as A less B, against the model."""
    before = float(np.mean(run_a.errors[A_STEP_CYCLE - 5:A_STEP_CYCLE]))
    print(f"# transistor run A: TRIM {code_b} to {step_to} before cycle {A_STEP_CYCLE}")
    print_cycles(run_a, 0, A_CYCLES)
    verdict = loop.lock_verdict(run_a, N, settled_needed=False, reference=before, first=A_STEP_CYCLE)
    right = counts_right(run_a)
    say("run_a_correction_sign", int(verdict.correction_sign_ok), "transistor run A, after the TRIM step")
    locked = right and verdict.correction_sign_ok
    # A less B is only the model comparison's input: a run pair that parts before the step
    # withholds the model figures (their rows then have no value), not the lock verdict.
    try:
        measured, prestep = step_difference(run_a, run_b)
    except ValueError as error:
        print(f"# run A's response not given: {error}")
        return locked
    say("run_a_prestep_ps", prestep * 1e12,
        f"largest |A - B| PFD error over cycles {BIAS_CYCLES} to {A_STEP_CYCLE - 1}, before run A's step")
    print("# run A less run B from the step (ps): " + " ".join(f"{e * 1e12:.3f}" for e in measured))
    if prestep > PRESTEP_LIMIT_PS * 1e-12:
        print(f"# runs A and B part by {prestep * 1e12:.3f} ps before the step (limit {PRESTEP_LIMIT_PS} ps), "
              "so A less B is not run A's response and no model comparison is given")
        return locked
    if params_on is None:
        return locked
    try:
        say("model_error_pct", model_error(params_on, measured),
            f"model (injection on, the held pair's Kv, measured pump) against transistor run A's TRIM step "
            f"(A less B), {STEP_CYCLES} cycles")
    except ValueError as error:
        print(f"# model_error_pct not given: {error}")
    say("model_gain", model.injection_gain(params_on), "model, injection-on gain g per reference cycle")
    try:
        decay, bandwidth = run_a_bandwidth(params_on, measured)
    except (ValueError, measure.MeasureError) as error:
        print(f"# run_a_decay and run_a_bandwidth_mhz not given: {error}")
    else:
        say("run_a_decay", 1 - decay.ratio,
            f"transistor run A less B, fraction of the error removed a reference cycle, fit A r^k to zero over "
            f"{STEP_CYCLES} cycles (rms residual {decay.rms_residual * 1e12:.3f} ps)")
        say("run_a_bandwidth_mhz", bandwidth,
            "transistor run A, injection-on crossover of a loop whose g is run A's decay")
        say("model_gain_error_pct", gain_error_pct(params_on, decay),
            "model's g against run A's decay")
    return locked


def run_a_bandwidth(params_on, measured):
    """Run A's decay a cycle and the injection-on crossover of the model's loop with its
    pump scaled so that g equals that decay: the bandwidth the transistor loop shows.

    The decay is fitted as A r^k running to zero, since A and B settle at the same pump null:
    with the end left free, the end and r trade against each other over 15 cycles, and four
    steps of one design run read 0.072 to 0.096 where the fit to zero read 0.103 to 0.106
    (doc/failures.md, run A at both signs and two sizes)."""
    decay = measure.decay_fit(measured, final=0.0)
    scaled = params_on.scaled((1 - decay.ratio) / model.injection_gain(params_on))
    bandwidth, _ = model.bandwidth_and_margin(scaled, "on")
    return decay, bandwidth


def settle_full(setup, folder):
    """The settling run with every block on transistors, timed (make settle-full)."""
    folder = Path(folder)
    search = ring_search(setup, folder / "ring4g", N * F_REF)
    band = search["band"]
    code, _ = icp_code(band)
    kv = abs(np.polyfit([p[0] for p in search["points"]], [p[1] for p in search["points"]], 1)[0])
    volts_per_second = (N * F_REF) ** 2 / (N * kv)
    start = loop.Start(band, 16, search["vctrl"] + SETTLE_START_PS * 1e-12 * volts_per_second, icp=code, n=N,
                       cycles=40)
    run = loop.run_loop(setup, folder / "settle_full", start, "transistor settling run")
    log_run(run.name, run.cpu_s, run.steps, run.devices)
    verdict = loop.lock_verdict(run, N, first=1)
    say("settle_full_locked", int(verdict.locked), "transistor settling run, 40 reference cycles")
    say("settle_full_cpu_s", run.cpu_s, "transistor settling run")


# capture at a phase error (R12, loop side)

CAPTURE_FIGURES = ("band", "icp_code", "vctrl_equilibrium_v", "kv_ghz_per_v", "error_equilibrium_ps")


def bench_figures(path, needed=CAPTURE_FIGURES):
    """name = value figures of a loop bench's printed output; every name in needed must be there
    and finite."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        name, equals, value = line.partition(" = ")
        if equals and not name.startswith("#"):
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise SimulationError(f"{path}, line {number}: {name.strip()} is {value.strip()!r}, "
                                      "not a number") from None
    missing = set(needed) - set(figures)
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(sorted(missing))}")
    unusable = [name for name in needed if not math.isfinite(figures[name])]
    if unusable:
        raise SimulationError(f"{path} gives no finite {', '.join(sorted(unusable))}")
    return figures


CAPTURE_CYCLES = 56       # from 34 ps at 2.3 MHz (6 % a cycle) to a settled tail


def capture(setup, folder, figures, error_ps=30.0, cycles=CAPTURE_CYCLES):
    """A transistor run that switches injection on at a phase error of error_ps, from a VCTRL
    above the equilibrium that the loop bench found at this corner. It must keep the right
    count, pull the right way and settle as the lock check asks."""
    f_out = N * F_REF
    volts_per_second = f_out ** 2 / (N * abs(figures["kv_ghz_per_v"]) * 1e9)
    start = loop.Start(int(figures["band"]), 16, figures["vctrl_equilibrium_v"] + error_ps * 1e-12 * volts_per_second,
                       icp=int(figures["icp_code"]), n=N, cycles=cycles)
    run = loop.run_loop(setup, Path(folder) / "capture", start, f"capture from {error_ps:g} ps")
    log_run(run.name, run.cpu_s, run.steps, run.devices)
    capture_verdict(run, figures["error_equilibrium_ps"] * 1e-12, cycles)
    return run


def capture_verdict(run, reference, cycles):
    """Count, sign and the error's return to the equilibrium, from its largest distance on
    (the first cycle after START is short, so the error peaks a cycle or two later)."""
    print_cycles(run, 0, cycles)
    verdict = loop.lock_verdict(run, N, reference=reference)
    distance = np.abs(run.errors - reference)
    halved = bool(np.all(np.isfinite(distance)) and distance[-1] < 0.5 * np.max(distance))
    follows, lead, spread = injection_check(run, int(np.argmax(distance)), cycles)
    say("capture_peak_error_ps", float(run.errors[np.argmax(distance)]) * 1e12,
        "capture run, largest PFD error after injection came on")
    say("capture_sel_lead_ps", lead * 1e12, "capture run, least lead of SEL on REF_R from that cycle on")
    say("capture_injection_follows_ref", int(follows), "capture run, SEL leads REF_R and S1P keeps its delay")
    say("capture_first_error_ps", float(run.errors[0]) * 1e12, "capture run, PFD error of the first injected cycle")
    say("capture_right_count", int(verdict.right_count), "capture run, every cycle")
    say("capture_correction_sign", int(verdict.correction_sign_ok), "capture run, against the equilibrium error")
    say("capture_error_halved", int(halved), f"capture run, distance from the equilibrium error after {cycles} cycles")
    say("capture_settled", int(verdict.settled), "capture run, last five cycles within 1.5 ps and still")
    say("capture_final_error_ps", float(np.mean(run.errors[-5:])) * 1e12, "capture run, mean of the last five cycles")
    say("capture_locked", int(verdict.locked and halved), "capture run, count, sign and settled")


# SAMP_Q either side of the calibrated TRIM code

SWEEP_STEPS = (-3, -1, 1, 3)
SWEEP_DECISIONS = 9       # odd, so that every code has a majority
SWEEP_CYCLES = BIAS_CYCLES + SWEEP_DECISIONS
# A code whose mean edge offset lies this close to zero is not judged about the transistor null.
# Sampler nulls found at a 4 ps step lay up to 0.4 ps off those at 1 ps, and the loop runs at
# 1.33 to 3 ps, so a vote that near the null tells nothing about its sign.
SWEEP_MARGIN_PS = 0.5
SWEEP_FIGURES = ("band", "icp_code", "trim_code", "vctrl_equilibrium_v", "static_offset_ps", "kv_ghz_per_v",
                 "vddref_start_v")
# A decision of 1 is an injected edge later than the free-running one, and lemclk_trim_cal
# then lowers TRIM. Below the null the edge is early, Q is 0, and the calibration raises TRIM.
RAISE_TRIM_Q = 0


def sweep_codes(null, steps=SWEEP_STEPS):
    """TRIM codes at steps from the null, clipped to 0..31, in order, each once and never the null."""
    if isinstance(null, bool) or not isinstance(null, (int, float, np.integer, np.floating)) \
            or not float(null).is_integer() or not 0 <= null <= 31:
        raise ValueError(f"the null must be a TRIM code 0..31, got {null!r}")
    null = int(null)
    codes = sorted({min(31, max(0, null + int(step))) for step in steps} - {null})
    if not codes:
        raise ValueError(f"no code other than the null {null} at steps {tuple(steps)}")
    return codes


def step_label(step):
    if step == 0:
        raise ValueError("the null itself has no sweep label")
    return f"{'plus' if step > 0 else 'minus'}{abs(int(step))}"


def sweep_start_vctrl(figures, shift, code):
    """VCTRL at t = 0 for a code, as the loop bench starts its refine runs: the equilibrium at
    code 16 moved by the code's trim delay through the loop's tuning line."""
    kv = abs(figures["kv_ghz_per_v"]) * 1e9
    if not kv > 0:
        raise ValueError(f"no loop gain in kv_ghz_per_v = {figures['kv_ghz_per_v']!r}")
    volts_per_second = (N * F_REF) ** 2 / (N * kv)
    return figures["vctrl_equilibrium_v"] - shift[code] * volts_per_second


def vote_counts(decisions, first=BIAS_CYCLES):
    """SAMP_Q decisions from cycle first on, as (count of 0, count of 1)."""
    values = np.asarray(decisions, dtype=object)
    if values.ndim != 1 or values.size <= first:
        raise ValueError(f"no decisions after cycle {first} in {values.size}")
    tail = values[first:]
    if not all(not isinstance(value, (bool, np.bool_)) and value in (0, 1) for value in tail):
        raise ValueError(f"decisions must each be 0 or 1, got {list(tail)}")
    high = sum(int(value) for value in tail)
    return len(tail) - high, high


def majority(low, high):
    """SAMP_Q level of the larger count, None on a tie."""
    for count in (low, high):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
            raise ValueError(f"decision counts must be whole numbers, got {low!r} and {high!r}")
    if low + high == 0:
        raise ValueError("no decisions to take a majority of")
    if low == high:
        return None
    return int(high > low)


def sweep_sign_ok(null, majorities):
    """True when every code below the null votes RAISE_TRIM_Q, every code above votes the other
    level, and there is a code on each side. majorities maps code to 0, 1 or None (a tie or
    a run without figures), and None fails."""
    if not majorities:
        raise ValueError("no codes voted")
    for code, level in majorities.items():
        if code == null:
            raise ValueError(f"code {code} is the null itself")
        if level is not None and (isinstance(level, (bool, np.bool_)) or level not in (0, 1)):
            raise ValueError(f"code {code} voted {level!r}, not 0, 1 or None")
    below = [level for code, level in majorities.items() if code < null]
    above = [level for code, level in majorities.items() if code > null]
    return bool(below and above and all(level == RAISE_TRIM_Q for level in below)
                and all(level == 1 - RAISE_TRIM_Q for level in above))


def offset_null(offsets):
    """TRIM code at which the mean edge offset crosses zero, by linear interpolation between the
    two neighbouring codes of opposite sign. offsets maps code to offset in seconds. None when
    the offsets never change sign, or change it more than once (no single null to judge about)."""
    if not offsets:
        raise ValueError("no offsets to find a null in")
    for code, value in offsets.items():
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not np.isfinite(value):
            raise ValueError(f"code {code} has offset {value!r}, not a finite number")
    codes = sorted(offsets)
    crossings = []
    for left, right in zip(codes, codes[1:]):
        a, b = offsets[left], offsets[right]
        if a == 0:
            crossings.append(float(left))
        elif a * b < 0:
            crossings.append(left + (right - left) * a / (a - b))
    if offsets[codes[-1]] == 0:
        crossings.append(float(codes[-1]))
    crossings = sorted(set(crossings))
    return crossings[0] if len(crossings) == 1 else None


def trim_sweep(setup, folder, figures, steps=SWEEP_STEPS, cycles=SWEEP_CYCLES):
    """One short transistor run at each code about the calibrated TRIM code, side by side, and
    the sign of SAMP_Q's vote at each against the calibration's direction."""
    folder = Path(folder)
    null = figures["trim_code"]
    codes = sweep_codes(null, steps)
    null = int(null)
    static = figures["static_offset_ps"] * 1e-12
    trim = divsel.trim_curve(setup, folder / "trim")
    shift = trim_shift(trim)
    log_run("trim delay, 32 codes", trim["cpu_s"])
    print(f"# trim curve: static offset {static * 1e12:+.2f} ps, calibrated code {null}, "
          f"the trim curve alone gives code {trim_code(static, trim)}")
    if "vctrl_start_b_v" in figures:
        print(f"# at code {null} this start is {sweep_start_vctrl(figures, shift, null):.6f} V; the loop bench "
              f"refined its own to {figures['vctrl_start_b_v']:.6f} V")
    starts = {code: loop.Start(int(figures["band"]), code, sweep_start_vctrl(figures, shift, code),
                               icp=int(figures["icp_code"]), n=N, cycles=cycles, vddref=figures["vddref_start_v"])
              for code in codes}
    with ProcessPoolExecutor(max_workers=jobs()) as pool:
        pending = {code: pool.submit(loop.run_loop, setup, folder / f"code{code}", start, f"TRIM sweep at code {code}")
                   for code, start in starts.items()}
        runs = {code: outcome(job) for code, job in pending.items()}

    majorities, offsets = {}, {}
    for code in codes:
        run, label = runs[code], step_label(code - null)
        majorities[code] = None
        if run is None:
            continue
        log_run(run.name, run.cpu_s, run.steps, run.devices)
        print(f"# {run.name}: VCTRL from {starts[code].vctrl:.6f} V, VDDREF from {starts[code].vddref:.6f} V, "
              f"static offset and trim delay {(static + shift[code]) * 1e12:+.2f} ps")
        print_cycles(run, 0, cycles)
        low, high = vote_counts(run.extra["decisions"], BIAS_CYCLES)
        majorities[code] = majority(low, high)
        source = f"transistor run at TRIM {code}, cycles {BIAS_CYCLES} to {cycles - 1}"
        say(f"trim_sweep_{label}_code", code, f"calibrated code {null} {code - null:+d}")
        say(f"trim_sweep_{label}_q_low", low, f"{source}, SAMP_Q low: TRIM to be raised")
        say(f"trim_sweep_{label}_q_high", high, f"{source}, SAMP_Q high: TRIM to be lowered")
        if majorities[code] is None:
            print(f"# TRIM sweep at code {code}: SAMP_Q split evenly, no majority")
        else:
            say(f"trim_sweep_{label}_majority", majorities[code], source)
        offsets[code] = float(np.nanmean(run.offsets[BIAS_CYCLES:]))
        say(f"trim_sweep_{label}_offset_ps", offsets[code] * 1e12,
            f"{source}, injected minus free-running edge at the sampler, mean")

    done = [(run, BIAS_CYCLES) for run in runs.values() if run is not None]
    if done:
        wrong, late, early = decisions_check(done)
        say("trim_sweep_wrong_decisions", wrong,
            f"TRIM sweep runs, SAMP_Q against the edge offset beyond {DECISION_MARGIN_PS} ps "
            f"({late} cycles late, {early} early)")
    say("trim_sweep_sign_ok", int(sweep_sign_ok(null, majorities)),
        f"every code below {null} votes SAMP_Q {RAISE_TRIM_Q} (raise TRIM), every code above votes "
        f"{1 - RAISE_TRIM_Q} (lower TRIM)")
    measured = offset_null(offsets) if offsets else None
    if measured is None:
        print("# TRIM sweep: no run gave an edge offset, or the offsets do not change sign once, so no "
              "transistor null is found")
        say("trim_sweep_sign_about_null_ok", 0, "no single sign change of the edge offset over the sweep")
    else:
        say("trim_sweep_null_code", measured, "transistor null, where the runs' mean edge offset crosses zero")
        say("trim_sweep_null_less_calibrated", measured - null, f"transistor null less the calibrated code {null}")
        near = sorted(code for code in offsets if abs(offsets[code]) < SWEEP_MARGIN_PS * 1e-12)
        if near:
            print(f"# TRIM sweep: codes {near} lie within {SWEEP_MARGIN_PS} ps of the null and are not judged")
        votes = {code: level for code, level in majorities.items() if code not in near}
        say("trim_sweep_sign_about_null_ok", int(sweep_sign_ok(measured, votes)),
            f"every code below the transistor null {measured:.2f} votes SAMP_Q {RAISE_TRIM_Q} (raise TRIM), "
            f"every code above votes {1 - RAISE_TRIM_Q} (lower TRIM)")
    say("trim_sweep_cpu_s", children_cpu(), "CPU of the trim curve and every sweep run")
    return majorities


def equilibrium_figures(setup, folder):
    """Band, ICP code, loop gain and equilibrium at code 16, as the loop bench finds them."""
    f_out = N * F_REF
    search = ring_search(setup, Path(folder) / "ring4g", f_out)
    code, _ = icp_code(search["band"])
    slope = float(np.polyval(np.polyder(np.polyfit([p[0] for p in search["points"]],
                                                   [p[1] for p in search["points"]], 2)), search["vctrl"]))
    with ProcessPoolExecutor(max_workers=jobs()) as pool:
        rows = [job.result() for job in secant_pair(setup, folder, pool, search["band"], code, search["vctrl"],
                                                    f_out ** 2 / (N * abs(slope)), "a")]
    equilibrium = secant(*rows)
    line, _ = loop.tuning_line([row["run"] for row in rows])
    for row in rows:
        log_run(row["run"].name, row["run"].cpu_s, row["run"].steps, row["run"].devices)
    figures = {"band": search["band"], "icp_code": code, "vctrl_equilibrium_v": equilibrium["vctrl"],
               "kv_ghz_per_v": line / 1e9, "error_equilibrium_ps": equilibrium["error"] * 1e12}
    for name, value in figures.items():
        say(name, value, "schematic, secant pair at code 16")
    return figures


# run A at both signs and two sizes of TRIM step (R31)

SIGN_STEPS = (-6, -3, 3, 6)
SIGN_FIGURES = ("band", "icp_code", "trim_code", "vctrl_start_b_v", "vddref_start_v", "kv_ghz_per_v",
                "injected_gain_ps_per_mv")


def step_codes(code, steps=SIGN_STEPS):
    """TRIM codes of the step runs, one a step, each inside 0..31 and none the code itself."""
    if isinstance(code, bool) or not float(code).is_integer() or not 0 <= code <= 31:
        raise ValueError(f"the calibrated code must be a TRIM code 0..31, got {code!r}")
    targets = {}
    for step in steps:
        if int(step) != step or step == 0:
            raise ValueError(f"a step must be a nonzero whole number of codes, got {step!r}")
        target = int(code) + int(step)
        if not 0 <= target <= 31:
            raise ValueError(f"code {int(code)} {int(step):+d} leaves the TRIM range")
        targets[int(step)] = target
    return targets


def response_spread(responses):
    """Each step's response over its own first cycle, cycle by cycle, and the largest distance
    of any from their mean: a linear loop gives one shape at every sign and size.

    responses maps a step to its A less B errors (one a cycle, the step's first cycle first)."""
    if len(responses) < 2:
        raise ValueError("at least two responses are needed to compare their shapes")
    lengths = {len(values) for values in responses.values()}
    if len(lengths) != 1:
        raise ValueError(f"responses of unequal length {sorted(lengths)}")
    shapes = {}
    for step, values in responses.items():
        values = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(values)) or values[0] == 0:
            raise ValueError(f"step {step:+d}: the response has no finite first cycle to scale by")
        shapes[step] = values / values[0]
    mean = np.mean(list(shapes.values()), axis=0)
    return shapes, float(max(np.max(np.abs(shape - mean)) for shape in shapes.values()))


def step_signs(setup, folder, figures, steps=SIGN_STEPS):
    """Run B at the calibrated code and one run A a step, side by side from the loop bench's
    start, each response taken as A less B and set against the model's (make step-signs)."""
    folder = Path(folder)
    code_b = int(figures["trim_code"])
    targets = step_codes(code_b, steps)
    kv = abs(figures["kv_ghz_per_v"]) * 1e9
    kv_on = kv_from_error_gain(figures["injected_gain_ps_per_mv"] * 1e-9)
    common = dict(icp=int(figures["icp_code"]), n=N, vddref=figures["vddref_start_v"])
    band, vctrl_b = int(figures["band"]), figures["vctrl_start_b_v"]
    b_start = loop.Start(band, code_b, vctrl_b, cycles=A_CYCLES + 1, trim_after=code_b, step_cycle=A_CYCLES,
                         **common)
    with ProcessPoolExecutor(max_workers=jobs()) as pool:
        pump_job = pool.submit(quiet, loop_params, setup, folder / "pump", kv, N, vctrl_b, int(figures["icp_code"]))
        b_job = pool.submit(loop.run_loop, setup, folder / "run_b", b_start, "transistor run B")
        a_jobs = {step: pool.submit(loop.run_loop, setup, folder / f"run_a_{step_label(step)}",
                                    loop.Start(band, code_b, vctrl_b, cycles=A_CYCLES, trim_after=target,
                                               step_cycle=A_STEP_CYCLE, **common),
                                    f"transistor run A, TRIM {code_b} to {target}")
                  for step, target in targets.items()}
        (params_off, params_on, _), pump_text = pump_job.result()
        run_b = outcome(b_job)
        runs = {step: outcome(job) for step, job in a_jobs.items()}
    print(pump_text, end="")
    params_on = replace(params_on, Kv_hz_per_v=kv_on)
    print(f"# model, injection on: the loop bench's held-pair gain {figures['injected_gain_ps_per_mv']:.3f} ps/mV, "
          f"g = {model.injection_gain(params_on):.4f} a reference cycle")
    if run_b is None:
        raise SimulationError("run B failed, so no step has a response")
    log_run(run_b.name, run_b.cpu_s, run_b.steps, run_b.devices)
    responses = {}
    for step, run in runs.items():
        label = step_label(step)
        if run is None:
            continue
        log_run(run.name, run.cpu_s, run.steps, run.devices)
        say(f"step_{label}_right_count", int(counts_right(run)), f"run A at TRIM {code_b} {step:+d}, every cycle "
            f"from {BIAS_CYCLES} on")
        try:
            measured, prestep = step_difference(run, run_b)
        except ValueError as error:
            print(f"# step {step:+d}: no response: {error}")
            continue
        say(f"step_{label}_prestep_ps", prestep * 1e12, "largest |A - B| before the step")
        print(f"# step {step:+d} codes, A less B from the step (ps): " + " ".join(f"{e * 1e12:.3f}" for e in measured))
        say(f"step_{label}_first_ps", measured[0] * 1e12, "A less B at the step's first cycle")
        say(f"step_{label}_first_ps_per_code", measured[0] * 1e12 / step, "the same, per TRIM code of the step")
        if prestep > PRESTEP_LIMIT_PS * 1e-12:
            print(f"# step {step:+d}: runs part by {prestep * 1e12:.3f} ps before the step, so no comparison")
            continue
        responses[step] = measured
        try:
            say(f"step_{label}_model_error_pct", model_error(params_on, measured),
                f"model against run A less B, {STEP_CYCLES} cycles")
            decay, bandwidth = run_a_bandwidth(params_on, measured)
        except (ValueError, measure.MeasureError) as error:
            print(f"# step {step:+d}: no decay fit: {error}")
            continue
        say(f"step_{label}_decay", 1 - decay.ratio, f"fraction of the error removed a reference cycle, fit A r^k to zero "
            f"(rms residual {decay.rms_residual * 1e12:.3f} ps)")
        say(f"step_{label}_bandwidth_mhz", bandwidth, "injection-on crossover of a loop whose g is that decay")
        say(f"step_{label}_model_gain_error_pct", gain_error_pct(params_on, decay), "model's g against that decay")
    try:
        shapes, spread = response_spread(responses)
    except ValueError as error:
        print(f"# shapes not compared: {error}")
    else:
        for step, shape in sorted(shapes.items()):
            print(f"# step {step:+d}, scaled by its first cycle: " + " ".join(f"{v:.3f}" for v in shape))
        say("step_shape_spread", spread, "largest distance of a scaled response from the mean of all, "
            "over every cycle (0 for a linear loop)")
    require_every_step(targets, responses)


def require_every_step(targets, responses):
    """A step whose run failed or parted from run B before the step leaves the comparison
    short, so the design run fails rather than reporting the steps that remain."""
    lost = sorted(set(targets) - set(responses))
    if lost:
        raise SimulationError("no response compared for step " + ", ".join(f"{step:+d}" for step in lost))


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Loop runs outside the signoff bench")
    parser.add_argument("run", choices=["capture", "trim-sweep", "step-signs"])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--bench-output", help="printed output of the loop bench at this corner; "
                        "capture without it finds the equilibrium here, trim-sweep needs it")
    parser.add_argument("--error-ps", type=float, default=30.0)
    parser.add_argument("--cycles", type=int, help=f"reference cycles a run (capture {CAPTURE_CYCLES}, "
                        f"trim-sweep {SWEEP_CYCLES})")
    args = parser.parse_args(argv)
    if args.run in ("trim-sweep", "step-signs") and not args.bench_output:
        parser.error(f"{args.run} needs --bench-output for its calibrated code, equilibrium and VDDREF start")
    folder = spice.ROOT / "build" / "loop" / f"{args.run}_{args.corner}"
    setup = spice.Setup.local(args.corner, folder)
    try:
        if args.run == "trim-sweep":
            trim_sweep(setup, folder, bench_figures(args.bench_output, SWEEP_FIGURES),
                       cycles=args.cycles or SWEEP_CYCLES)
            return 0
        if args.run == "step-signs":
            step_signs(setup, folder, bench_figures(args.bench_output, SIGN_FIGURES))
            return 0
        figures = (bench_figures(args.bench_output) if args.bench_output
                   else equilibrium_figures(setup, folder))
        capture(setup, folder, figures, args.error_ps, args.cycles or CAPTURE_CYCLES)
    except (SimulationError, ValueError) as error:
        print(f"# {args.run} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
