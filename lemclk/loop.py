"""Closed-loop runs of lemclk: the settling run and the two transistor runs."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lemclk import measure, spice
from lemclk.spice import CIRCUITS, ROOT, SimulationError

BEHAVIOURAL = ROOT / "behavioural"
F_REF = 250e6
MODE_BITS = {10: (0, 0), 12: (1, 0), 16: (0, 1)}
WAVES = ["ref_in", "reft", "fbt", "s1p", "s1r", "s4n", "clk_out", "dqs_out", "vctrl", "i_vdd",
         "samp_q", "sel", "up", "dn"]


@dataclass
class Start:
    """Where a closed-loop run starts: band, trim, VCTRL and the divider's window state."""
    band: int
    trim: int
    vctrl: float
    ofs: int = 8
    icp: int = 0
    n: int = 16
    window_state: int = 1
    f_out: float = 4e9
    cycles: int = 10
    # the transistor divider loses the first CK edge after RSTB rises, the behavioural one does not
    edges_lost_at_reset: int = 1


@dataclass
class Trajectory:
    """Per reference cycle figures of one closed-loop run."""
    name: str
    ref_edges: np.ndarray
    errors: np.ndarray          # FB minus REF at the PFD inputs, s
    vctrl: np.ndarray           # at each REF edge, V
    counts: list                # S1P rising edges in each reference period
    offsets: np.ndarray         # injected S1P minus free-running S1R edge, s
    power_w: float
    spur_dbc: float
    cpu_s: float
    steps: int
    devices: int
    extra: dict = field(default_factory=dict)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def timing(start, vdd):
    """Times of the start-up sequence, from the first reference edge."""
    period = 1 / start.f_out
    t_ref = 1 / F_REF
    first = 0.5e-9
    edge = first + 10e-12
    return {
        "tref": t_ref,
        "tfirst": first,
        # START falls once the first injected edge has passed stage 1
        "tstart": edge + 50e-12,
        # The divider must enter the window state on S1P edge N-1, so that the window holds
        # the ring edge at the next reference edge. RSTB rises half a period before the
        # edge that then starts the count.
        "trstb": edge + (start.n - start.window_state + start.edges_lost_at_reset - 0.5 + 0.125) * period,
        # injection on after the second reference edge, while the PFD is idle
        "tinj": edge + t_ref + 0.4e-9,
        "tstop": first + (start.cycles + 1) * t_ref + 0.3e-9,
    }


def deck_text(start, vdd, core="lemclk_core", tmax=3e-12, free_run=None):
    """The loop deck for a start; free_run=stop time gives the ring running on its own,
    with no reference edge and the divider held in reset, so the PFD stays idle."""
    params = {"vctrl0": f"{start.vctrl:.6f}", "tmax": tmax}
    for index, bit in enumerate(bits(start.band, 4)):
        params[f"b{index}"] = bit
    for index, bit in enumerate(bits(start.trim, 5)):
        params[f"t{index}"] = bit
    for index, bit in enumerate(bits(start.ofs, 4)):
        params[f"o{index}"] = bit
    for index, bit in enumerate(bits(start.icp, 2)):
        params[f"c{index}"] = bit
    params["m0"], params["m1"] = MODE_BITS[start.n]
    times = timing(start, vdd)
    if free_run:
        times.update(tfirst=2 * free_run, trstb=2 * free_run, tinj=2 * free_run, tstop=free_run)
    params.update({key: f"{value:.6e}" for key, value in times.items()})
    text = spice.deck("loop", **params)
    if core != "lemclk_core":
        text = re.sub(r"\blemclk_core\s*$", core, text, count=1, flags=re.MULTILINE)
    return text


def behavioural_core(folder, fit, window_threshold):
    """The core with the behavioural ring and divider, written into the run folder."""
    text = (CIRCUITS / "lemclk_core.sp").read_text()
    ring_params = " ".join(f"{key}={fit[key]:.6e}" for key in ("f0", "f1", "f2", "v0", "vddr", "kappa"))
    text = text.replace(".subckt lemclk_core ", ".subckt lemclk_core_settle ")
    text = text.replace(".ends lemclk_core", ".ends lemclk_core_settle")
    text, count_ring = re.subn(r"^(Xring .*) ring[ \t]*$", rf"\1 ring_behav {ring_params}", text,
                               flags=re.MULTILINE)
    text, count_divider = re.subn(r"^(Xdivider .*) divider[ \t]*$",
                                  rf"\1 divider_behav vth={window_threshold:.4f}", text,
                                  flags=re.MULTILINE)
    if count_ring != 1 or count_divider != 1:
        raise SimulationError("lemclk_core.sp no longer has one Xring and one Xdivider line")

    # The buffers and the sampler are outside the loop. They are left out of the settling
    # run to save CPU, and their outputs are tied off; the behavioural ring's speed is
    # scaled in place, so their input load on the ring nodes is not lost.
    text, count_out = re.subn(r"^X(clk|dqs|dummy1|dummy3|sampler) .*\b(\w+) VDD VSS (out_buf|bb_sampler)[ \t]*$",
                              r"R\1_tie \2 VSS 1e9", text, flags=re.MULTILINE)
    if count_out != 5:
        raise SimulationError(f"lemclk_core.sp has {count_out} of the 5 buffer and sampler lines")
    path = Path(folder).resolve() / "lemclk_core_settle.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* generated by lemclk/loop.py from circuits/lemclk_core.sp\n"
                    f".include {BEHAVIOURAL / 'ring_behav.sp'}\n"
                    f".include {BEHAVIOURAL / 'divider_behav.sp'}\n" + text)
    return path


def step_limit(corner):
    """At ff_m40c a 3 ps step limit can stop a run at a reference edge ("timestep too
    small"), so the fast corner takes 2 ps."""
    return 2e-12 if corner.process == "ff" else 3e-12


def settle_text(folder, start, corner, fit, vth, free_run=None):
    core = behavioural_core(folder, fit, vth)
    title, _, body = deck_text(start, corner.vdd, core="lemclk_core_settle", tmax=step_limit(corner),
                               free_run=free_run).partition("\n")
    return f"{title}\n.include {core}\n{body}"


def behavioural_fit(setup, folder, start, points, vth):
    """Tuning of the behavioural ring from transistor ring points, scaled in place.

    points holds (vctrl, frequency, vddr) of the transistor ring in the run's band. A
    quadratic through them gives f(VCTRL). The behavioural ring is then run free in the
    settling deck, with every transistor load that it carries there, and its speed scaled
    so that it gives the transistor ring's frequency at the start VCTRL.
    """
    folder = Path(folder)
    vctrls = np.array([p[0] for p in points])
    freqs = np.array([p[1] for p in points])
    v0 = float(start.vctrl)
    f2, f1, f0 = np.polyfit(vctrls - v0, freqs, 2)
    vddr = float(np.mean([p[2] for p in points]))
    fit = {"f0": f0, "f1": f1, "f2": f2, "v0": v0, "vddr": vddr, "kappa": 4.88}
    stop = 3.5e-9
    result = spice.run(setup, settle_text(folder / "free_run", start, setup.corner, fit, vth,
                                          free_run=stop), folder / "free_run", stop_time=stop)
    time_axis, columns = result.waves()
    keep = np.append(np.diff(time_axis) > 0, True)
    edges = measure.crossings(time_axis[keep], columns[keep, WAVES.index("s1p")], vddr / 2, "rise")
    edges = edges[edges > 1.5e-9]
    if len(edges) < 4:
        raise SimulationError(f"behavioural ring gave {len(edges)} edges in its free run")
    measured = measure.frequency(edges)
    fit["kappa"] *= f0 / measured
    fit["calibration_cpu_s"] = result.cpu_s
    return fit


def run_loop(setup, folder, start, name, settle_fit=None, vth=0.25):
    """One closed-loop run; settle_fit switches to the behavioural ring and divider."""
    folder = Path(folder)
    vdd = setup.corner.vdd
    if settle_fit is None:
        text = deck_text(start, vdd, tmax=step_limit(setup.corner))
    else:
        text = settle_text(folder, start, setup.corner, settle_fit, vth)
    stop = timing(start, vdd)["tstop"]
    result = spice.run(setup, text, folder, stop_time=stop)
    return analyse(result, start, vdd, name, settling=settle_fit is not None)


def analyse(result, start, vdd, name, settling=False):
    time_axis, columns = result.waves()
    # event-driven parts of the settling run repeat time points: keep the last of each
    keep = np.append(np.diff(time_axis) > 0, True)
    time_axis, columns = time_axis[keep], columns[keep]
    if columns.shape[1] != len(WAVES):
        raise SimulationError(f"{name}: expected {len(WAVES)} waves, found {columns.shape[1]}")
    wave = dict(zip(WAVES, columns.T))
    half = vdd / 2
    ref_edges = measure.crossings(time_axis, wave["ref_in"], half, "rise")
    reft = measure.crossings(time_axis, wave["reft"], half, "rise")
    fbt = measure.crossings(time_axis, wave["fbt"], half, "rise")
    swing = np.percentile(wave["s1p"][time_axis > ref_edges[0]], [2, 98])
    ring_mid = float(np.mean(swing))
    s1p = measure.crossings(time_axis, wave["s1p"], ring_mid, "rise")
    s1r = measure.crossings(time_axis, wave["s1r"], ring_mid, "rise")

    # closed-loop cycles start at the third reference edge, once injection is on
    t_inj = timing(start, vdd)["tinj"]
    cycles = ref_edges[ref_edges > t_inj]
    if len(cycles) < start.cycles:
        raise SimulationError(f"{name}: {len(cycles)} reference edges after injection on, "
                              f"expected {start.cycles}")
    cycles = cycles[:start.cycles]
    # PFD error per cycle; a cycle with no FB edge within half a period is NaN
    pfd_ref = np.array([reft[np.argmin(abs(reft - edge))] for edge in cycles])
    errors = np.full(len(pfd_ref), np.nan)
    for index, edge in enumerate(pfd_ref):
        near = fbt[np.abs(fbt - edge) < 0.5 / F_REF]
        if len(near) == 1:
            errors[index] = near[0] - edge
        elif len(near) > 1:
            # more than one window in a reference period: the divider has lost the reference
            print(f"# {name}: {len(near)} FB edges in reference cycle {index}")
    vctrl = np.interp(cycles, time_axis, wave["vctrl"])
    counts = measure.count_per_window(s1p, ref_edges[ref_edges > t_inj - 1 / F_REF])
    counts = counts[:start.cycles]

    # injected edge against the replica's free-running edge, in each injection cycle
    offsets = []
    for edge in cycles:
        injected = s1p[(s1p > edge) & (s1p < edge + 1 / start.f_out)]
        free = s1r[np.abs(s1r - injected[0]) < 0.5 / start.f_out] if len(injected) else s1r[:0]
        if len(injected) and len(free):
            offsets.append(injected[0] - free[np.argmin(abs(free - injected[0]))])
        else:
            offsets.append(np.nan)

    # power and spur over the last 20 cycles, where a run has them
    power = np.nan
    spur = np.nan
    if start.cycles >= 25 and not settling:
        window = (time_axis >= cycles[-20]) & (time_axis <= cycles[-1] + 1 / F_REF)
        supply = -wave["i_vdd"][window] * vdd
        power = float(np.trapezoid(supply, time_axis[window]) /
                      (time_axis[window][-1] - time_axis[window][0]))
        clk = measure.crossings(time_axis, wave["clk_out"], half, "rise")
        last = clk[(clk >= cycles[-20]) & (clk < cycles[-20] + 20 / F_REF)]
        try:
            spur = measure.spur_dbc(last, F_REF)
        except measure.MeasureError as error:
            # an output off the reference harmonic has no reference spur to give
            print(f"# {name}: no spur: {error}")

    # sampler decision held from the window before each reference edge
    decisions = (np.interp(cycles - 50e-12, time_axis, wave["samp_q"]) > half).astype(int)

    return Trajectory(name, cycles, errors, vctrl, counts, np.array(offsets), power, spur,
                      result.cpu_s, result.steps, result.devices, {"decisions": decisions})


def lock_verdict(trajectory, n, tolerance=1.5e-12, settled_needed=True, least_error=0.5e-12):
    """Right count every cycle, each VCTRL step pulls against the error that caused it and,
    where settling is asked for, the error has stopped moving over its last cycles.

    Cycles whose error from the final value is under least_error carry no sign to judge.
    A cycle with no FB edge fails the verdict.
    """
    errors = trajectory.errors
    if not np.all(np.isfinite(errors)):
        return measure.LockCheck(False, False, False, False)
    final, _ = settled_value(errors)
    steps = np.diff(trajectory.vctrl)
    pairs = [(error, step) for error, step in zip(errors[:-1] - final, steps) if abs(error) >= least_error]
    if not pairs:
        pairs = [(1.0, -1.0)]
    verdict = measure.lock_check(trajectory.counts, n, errors - final, tolerance, pairs)
    if settled_needed:
        return verdict
    locked = verdict.right_count and verdict.correction_sign_ok
    return measure.LockCheck(verdict.right_count, verdict.settled, verdict.correction_sign_ok, locked)


def settled_value(values):
    """Final value and per-cycle ratio of a first-order settling sequence a + b*r**k.

    The injection-on loop is first order, so its error and VCTRL settle geometrically. A
    sequence too short or too flat to fit is taken as settled at its mean of the last three.
    """
    values = np.asarray(values, dtype=float)
    cycles = np.arange(values.size)
    finite = np.isfinite(values)
    if not np.any(finite):
        raise ValueError("no finite value to fit")
    values, cycles = values[finite], cycles[finite]
    fallback = float(np.mean(values[-3:])), 0.0
    if values.size < 4 or np.ptp(values) == 0:
        return fallback
    best = None
    for ratio in np.linspace(0.3, 0.995, 140):
        basis = np.vstack([np.ones(cycles.size), ratio ** cycles]).T
        coefficients, residual, *_ = np.linalg.lstsq(basis, values, rcond=None)
        error = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, float(coefficients[0]), float(ratio))
    return best[1], best[2]
