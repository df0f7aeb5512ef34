"""Impulse sensitivity function of the ring from charge kicks on each node."""

import argparse
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from lemclk import sampbuf, spice
from lemclk.measure import crossings
from lemclk.spice import SimulationError

NODES = ["s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n"]
PAIRS = [("s1p", "s1n"), ("s2p", "s2n"), ("s3p", "s3n"), ("s4p", "s4n")]
COLUMNS = NODES + ["vddr"]

# start-up and VDDR settling before the first kick
START = 0.8e-9
# kicks are a cycle and T/32 apart, and each is measured once its disturbance has died out
CYCLES_PER_KICK = 1
SETTLE = 0.5
# triangular kick of 2 ps base, short against the 20 to 80 % edge of 27 to 33 ps
KICK_WIDTH = 2e-12
# kick charge against the node's charge swing when the caller gives none
KICK_SHARE = 0.01
# Step limit T/100, but at most 2 ps: at ff_m40c a 2.49 ps limit stopped with "timestep too
# small" on VCTRL, in the probe in one try and in the reference in another.
STEPS_PER_CYCLE = 100
MAX_STEP = 2e-12
# cap_bank fixed part and units (F at cscale 1), and a device estimate for the default kick
BANK_FIXED = 10e-15
BANK_UNITS = (7.5e-15, 15e-15, 30e-15, 60e-15)
DEVICE_ESTIMATE = 12e-15
WAVE_POINTS = 256

DECK = ("""ring impulse sensitivity
.param band={band}
.param vctrl={vctrl}

* supply ramps from 0, so the operating point is trivial
vdd vdd 0 pulse(0 {{vdd}} 0 50p 50p 1 2)

""" + sampbuf.RING_DRIVE + """
* out_buf inputs (four per pair of ring nodes, estimate), sampler and divider on S1P,
* sampler on S1R, select_logic on S4N (estimates)
cbuf1p s1p 0 {{{cbuf}*cscale}}
cbuf1n s1n 0 {{{cbuf}*cscale}}
cbuf2p s2p 0 {{{cbuf}*cscale}}
cbuf2n s2n 0 {{{cbuf}*cscale}}
cbuf3p s3p 0 {{{cbuf}*cscale}}
cbuf3n s3n 0 {{{cbuf}*cscale}}
cbuf4p s4p 0 {{{cbuf}*cscale}}
cbuf4n s4n 0 {{{cbuf}*cscale}}
cs1p s1p 0 {{0.6e-15*cscale}}
cs1r s1r 0 {{0.3e-15*cscale}}
cs4n s4n 0 {{0.3e-15*cscale}}
{kick}
.options method=trap
.tran 1p {tstop} 0 {tmax}

.control
run
wrdata waves.txt v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(xring.vddr)
rusage tranpoints
quit
.endc
.end
""")

# Gate load of one out_buf input (two lvt PMOS of 3 fins); it brings the ring without
# out_buf to the frequency of the ring_tune bench, which hangs the buffers on it.
OUT_BUF_INPUT = 0.2e-15


# waveform checks

def check_waves(time, columns, stop, period=None, cycles=0):
    """Fail unless the run holds every column, reached stop and, with period, has cycles whole periods."""
    time = np.asarray(time, dtype=float)
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[1] != len(COLUMNS):
        found = columns.shape[1] if columns.ndim == 2 else 0
        raise SimulationError(f"ISF run has {found} waveform columns, {len(COLUMNS)} needed "
                              f"({' '.join(COLUMNS)})")
    if time.size < 2 or time[-1] < stop * (1 - 1e-6):
        reached = time[-1] if time.size else 0.0
        raise SimulationError(f"ISF run stopped at {reached:.4g} s of {stop:.4g} s")
    if period is not None:
        rises = crossings(time, columns[:, 0] - columns[:, 1], 0.0, "rise")
        rises = rises[rises >= START]
        if len(rises) < cycles + 1:
            raise SimulationError(f"ISF run holds {max(len(rises) - 1, 0)} whole cycles of "
                                  f"S1P-S1N after {START:.3g} s, {cycles} needed")


def pair_edges(time, columns, start=START):
    """Crossings of every pair's difference after start, as {(pair, direction): times}."""
    edges = {}
    for index, _ in enumerate(PAIRS):
        diff = columns[:, 2 * index] - columns[:, 2 * index + 1]
        for direction in ("rise", "fall"):
            found = crossings(time, diff, 0.0, direction)
            edges[(index, direction)] = found[found >= start]
    return edges


# phase steps

def timing_shift(reference, kicked, period):
    """Each crossing's time in the kicked run less the reference's, as (reference time, shift) sorted by time.

    The edge lists are {key: times} of both runs (pair_edges). The runs are the same until
    the first kick, so edges pair by index. A shift over a quarter period means the runs
    no longer match, which fails.
    """
    times, shifts = [], []
    for key, ref_times in reference.items():
        if key not in kicked:
            raise SimulationError(f"kicked run has no crossings of {key}")
        count = min(len(ref_times), len(kicked[key]))
        shift = kicked[key][:count] - ref_times[:count]
        if np.any(np.abs(shift) > 0.25 * period):
            raise SimulationError(f"kicked run's crossings of {key} moved by over a quarter period "
                                  "against the reference")
        times.append(ref_times[:count])
        shifts.append(shift)
    times = np.concatenate(times)
    order = np.argsort(times)
    return times[order], np.concatenate(shifts)[order]


def phase_steps(times, shifts, kick_times, period, settle=SETTLE, end=None):
    """Timing step (s) that each kick makes, and the settling residue of each window.

    The shift of every crossing between a kick's end plus settle periods and the next kick
    (or end) is averaged, and a kick's step is that mean less the one of the window before.
    The window before the first kick starts a period ahead of it. The residue is the mean
    shift of a window's second half less that of its first half, and shows whether the
    kick's disturbance had died out when the window opened.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    end = times[-1] + 1e-15 if end is None else end
    bounds = np.append(kick_times, end)
    windows = [(kick_times[0] - period, kick_times[0])]
    windows += [(bounds[k] + settle * period + KICK_WIDTH, bounds[k + 1]) for k in range(len(kick_times))]
    means, residues = [], []
    for index, (low, high) in enumerate(windows):
        inside = (times >= low) & (times < high)
        if np.count_nonzero(inside) < 2:
            which = "before the first kick" if index == 0 else f"after kick {index - 1}"
            raise SimulationError(f"no crossings {which} to measure its phase, the run is too "
                                  "short or the kicks too close")
        middle = 0.5 * (low + high)
        first, second = inside & (times < middle), inside & (times >= middle)
        means.append(float(np.mean(shifts[inside])))
        if np.any(first) and np.any(second):
            residues.append(float(np.mean(shifts[second]) - np.mean(shifts[first])))
        else:
            residues.append(0.0)
    return np.diff(means), np.array(residues[1:])


def gamma_from_steps(steps, period, charge, qmax):
    """Γ from timing steps by Δφ = Γ Δq / qmax, an earlier edge being a phase advance."""
    return -2 * np.pi * np.asarray(steps, dtype=float) / period * qmax / charge


def resample(phases, values, kicks):
    """Periodic linear interpolation of values at phases (rad) onto kicks equal steps from 0."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    order = np.argsort(phases)
    grid = 2 * np.pi * np.arange(kicks) / kicks
    return np.interp(grid, phases[order], np.asarray(values, dtype=float)[order], period=2 * np.pi)


def coefficients(gamma):
    """c0 (the mean, eq. 19.10) and Γrms of Γ sampled evenly over one period."""
    gamma = np.asarray(gamma, dtype=float)
    if gamma.size < 2 or not np.all(np.isfinite(gamma)):
        raise SimulationError(f"Γ needs at least two finite samples, got {gamma.size}")
    return float(np.mean(gamma)), float(np.sqrt(np.mean(gamma ** 2)))


# node capacitance

def rail_capacitance(time, kicked, ref_time, reference, kick_times, charge, swing, width=KICK_WIDTH):
    """Node capacitance as the kick's charge over the voltage step it leaves while the node rests at a rail.

    A kick counts when the reference node lies within 5 % of the swing from a rail from a
    kick width before it to 10 ps after it. The step is read at the kick's end. The on
    device and the band capacitors behind their switches (about 6 ps) take the step down
    within some 10 ps, so this is the capacitance that a 2 ps kick sees. Returns
    (capacitance, kicks used).
    """
    ref_wave = np.interp(time, ref_time, reference)
    delta = kicked - ref_wave
    low, high = np.min(reference), np.max(reference)
    values = []
    for moment in kick_times:
        span = (ref_time >= moment - width) & (ref_time <= moment + 10e-12)
        level = reference[span]
        if not level.size:
            continue
        if not (np.all(level > high - 0.05 * swing) or np.all(level < low + 0.05 * swing)):
            continue
        step = np.interp(moment + width / 2, time, delta)
        if step * charge > 0:
            values.append(charge / step)
    if not values:
        raise SimulationError("no kick landed while the node rested at a rail, so its "
                              "capacitance is unknown")
    return float(np.median(values)), len(values)


# runs

def kick_source(node, times, charge, width=KICK_WIDTH):
    if not len(times):
        return ""
    peak = 2 * charge / width
    points = ["0 0"]
    for moment in times:
        points += [f"{moment - width / 2:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + width / 2:.6e} 0"]
    lines = [f"ikick 0 {node} pwl("]
    lines += ["+ " + " ".join(points[i:i + 6]) for i in range(0, len(points), 6)]
    lines.append("+ )")
    return "* kicks of {:.4g} C\n".format(charge) + "\n".join(lines) + "\n"


def _run(args):
    setup, folder, band, vctrl, name, times, charge, stop, step = args
    node = name if name in NODES else NODES[0]
    text = DECK.format(band=band, vctrl=f"{vctrl:.6g}", cbuf=f"{2 * OUT_BUF_INPUT:.4g}",
                       kick=kick_source(node, times, charge), tstop=f"{stop:.6g}", tmax=f"{step:.4g}")
    result = spice.run(setup, text, Path(folder) / name, stop_time=stop)
    time, columns = result.waves()
    check_waves(time, columns, stop)
    return {"time": time, "columns": columns, "cpu_s": result.cpu_s, "steps": result.steps,
            "devices": result.devices}


def bank_capacitance(band, cscale=1.0):
    return cscale * (BANK_FIXED + sum(unit for bit, unit in enumerate(BANK_UNITS) if band >> bit & 1))


def measure(setup, folder, band, vctrl, kicks=32, charge=None, processes=2, period=250e-12):
    """Γ of every ring node from kicks at kicks phases, against a reference run with the kick source at zero.

    period is an estimate that sizes the reference run. charge defaults to KICK_SHARE of an
    estimated charge swing. Returns the contract that the noise model reads.
    """
    folder = Path(folder)
    cscale = setup.corner.params.get("cscale", 1.0)

    # short run for the period and the first S1P-S1N rise after start-up
    step = min(period / STEPS_PER_CYCLE, MAX_STEP)
    probe = _run((setup, folder, band, vctrl, "probe", [], 0.0, START + 4.5 * period, step))
    rises = crossings(probe["time"], probe["columns"][:, 0] - probe["columns"][:, 1], 0.0, "rise")
    rises = rises[rises >= START]
    if len(rises) < 3:
        raise SimulationError(f"probe run at band {band}, VCTRL {vctrl} V holds {len(rises)} rises "
                              f"of S1P-S1N after {START:.3g} s, three needed")
    period = float(np.mean(np.diff(rises)))
    step = min(period / STEPS_PER_CYCLE, MAX_STEP)

    # kicks a cycle and T/kicks apart, so kick k lands at phase k/kicks
    fractions = np.arange(kicks) / kicks
    kick_times = rises[0] + np.arange(kicks) * (CYCLES_PER_KICK + 1 / kicks) * period
    stop = kick_times[-1] + (CYCLES_PER_KICK + 1 / kicks + 0.25) * period

    # The reference carries the kick source at zero charge. Its breakpoints then cut the
    # time steps exactly as in the kicked runs, and the first-order step that ngspice takes
    # after each breakpoint no longer shows as a phase step (0.0065 ps a kick without it).
    reference = _run((setup, folder, band, vctrl, "reference", kick_times, 0.0, stop, step))
    ref_time, ref_columns = reference["time"], reference["columns"]
    check_waves(ref_time, ref_columns, stop, period, kicks * CYCLES_PER_KICK + 1)
    rises = crossings(ref_time, ref_columns[:, 0] - ref_columns[:, 1], 0.0, "rise")
    rises = rises[rises >= START]
    period = float(np.mean(np.diff(rises)))
    # kick 0 sits on a rise, which the reference may place a hair later
    before = np.searchsorted(rises, kick_times + 0.01 * period) - 1
    if np.any(before < 0) or np.any(before + 1 >= len(rises)):
        raise SimulationError("a kick lies outside the reference run's S1P-S1N cycles")
    placed = (kick_times - rises[before]) / (rises[before + 1] - rises[before])

    swing = {node: float(np.ptp(ref_columns[ref_time >= START, index])) for index, node in enumerate(NODES)}
    if charge is None:
        estimate = bank_capacitance(band, cscale) + DEVICE_ESTIMATE
        charge = KICK_SHARE * estimate * float(np.mean(list(swing.values())))

    jobs = [(setup, folder, band, vctrl, node, kick_times, charge, stop, step) for node in NODES]
    if processes > 1:
        with Pool(min(processes, len(jobs))) as pool:
            runs = pool.map(_run, jobs)
    else:
        runs = [_run(job) for job in jobs]

    ref_edges = pair_edges(ref_time, ref_columns)
    gamma, qmax, capacitance, residue, raw = {}, {}, {}, {}, {}
    for index, (node, run) in enumerate(zip(NODES, runs)):
        check_waves(run["time"], run["columns"], stop)
        times, shifts = timing_shift(ref_edges, pair_edges(run["time"], run["columns"]), period)
        steps, residues = phase_steps(times, shifts, kick_times, period, end=stop)

        # each kick's phase in its own run, after the steps of the kicks before it
        drift = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
        phases = 2 * np.pi * (placed - drift / period)

        capacitance[node], _ = rail_capacitance(run["time"], run["columns"][:, index], ref_time,
                                                ref_columns[:, index], kick_times, charge, swing[node])
        qmax[node] = capacitance[node] * swing[node]
        raw[node] = gamma_from_steps(steps, period, charge, qmax[node])
        gamma[node] = resample(phases, raw[node], kicks)
        residue[node] = float(np.max(np.abs(residues)) / np.max(np.abs(steps)))

    coeffs = {node: coefficients(gamma[node]) for node in NODES}
    return {
        "freq_hz": 1 / period, "period_s": period, "band": band, "vctrl": vctrl,
        "nodes": list(NODES), "phase": 2 * np.pi * fractions, "charge_c": charge,
        "gamma": gamma, "gamma_raw": raw, "qmax": qmax, "capacitance": capacitance, "swing": swing,
        "c0": {node: coeffs[node][0] for node in NODES},
        "gamma_rms": {node: coeffs[node][1] for node in NODES},
        "settle_residue": residue,
        "waves": one_period(ref_time, ref_columns, rises[0], period),
        "cpu_s": sum(run["cpu_s"] for run in [probe, reference] + runs),
        "steps": sum(run["steps"] for run in [probe, reference] + runs),
        "devices": sum(run["devices"] for run in [probe, reference] + runs),
        "runs": [{"node": "probe", "cpu_s": probe["cpu_s"], "steps": probe["steps"],
                  "devices": probe["devices"]},
                 {"node": "reference", "cpu_s": reference["cpu_s"], "steps": reference["steps"],
                  "devices": reference["devices"]}]
        + [{"node": node, "cpu_s": run["cpu_s"], "steps": run["steps"], "devices": run["devices"]}
           for node, run in zip(NODES, runs)],
    }


NOISE_DECK = """ring stage noise at mid-swing
.param vddr={vddr}
vddr vddr 0 {{vddr}}

* Each input is held at its own stage's trip point through 1 G from the output it drives,
* and shorted for signals by 1 uF, so the outputs sit at mid-swing with open-loop gain.
xstage in_p in_n out_p out_n vddr 0 ring_stage
rbias_p out_n in_p 1g
rbias_n out_p in_n 1g
cac_p in_p 0 1u
cac_n in_n 0 1u
* input source that .noise asks for, unused
vac ac 0 dc 0 ac 1
rac ac 0 1k

.control
op
let out_n_v = v(out_n)
let out_p_v = v(out_p)
print out_n_v out_p_v
noise v(out_n) vac dec 20 1k 100g
setplot noise1
wrdata noise.txt onoise_spectrum
quit
.endc
.end
"""


def flicker_corner(setup, folder, vddr):
    """Frequency where the flicker density at a ring_stage output equals the white density.

    The density S(f) at OUT_N, biased at mid-swing, is fitted as A/f + B from 1 kHz up to a
    decade under the frequency where it has fallen 3 dB under B; the corner is A/B. The
    kit's model cards carry no noise parameters, so these are BSIM-CMG's defaults.
    """
    text = NOISE_DECK.format(vddr=f"{vddr:.5g}")
    result = spice.run(setup, text, Path(folder) / "stage_noise")
    frequency, columns = spice.read_wrdata(result.folder / "noise.txt")
    density = columns[:, 0] ** 2
    figures = density_corner(frequency, density)
    figures.update(out_n_v=result["out_n_v"], out_p_v=result["out_p_v"], vddr=vddr, cpu_s=result.cpu_s)
    return figures


def density_corner(frequency, density):
    """A/B of a fit A/f + B to a noise density below its roll-off.

    B is first taken where the density is flattest, the roll-off is where it has fallen to
    half of that, and the fit runs up to a decade under the roll-off.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 10 or frequency.size != density.size or np.any(density <= 0):
        raise SimulationError(f"noise density has {density.size} points for {frequency.size} "
                              "frequencies or a non-positive value")
    slope = np.abs(np.gradient(np.log(density), np.log(frequency)))
    flattest = int(np.argmin(slope))
    falling = np.flatnonzero((density < 0.5 * density[flattest]) & (frequency > frequency[flattest]))
    top = frequency[falling[0]] / 10 if falling.size else frequency[-1]
    use = frequency <= top
    if np.count_nonzero(use) < 5:
        raise SimulationError(f"noise density rolls off at {top * 10:.3g} Hz, too low for a fit")
    design = np.column_stack([1 / frequency[use], np.ones(np.count_nonzero(use))])
    weights = 1 / density[use]
    (flicker, white), *_ = np.linalg.lstsq(design * weights[:, None], density[use] * weights, rcond=None)
    if not white > 0 or not flicker > 0:
        raise SimulationError(f"noise density fit gave flicker {flicker:.3g} and white {white:.3g}")
    return {"corner_hz": float(flicker / white), "white_v2_per_hz": float(white),
            "fit_top_hz": float(top)}


def one_period(time, columns, origin, period, points=WAVE_POINTS):
    grid = np.arange(points) * period / points
    waves = {"time": grid}
    for index, name in enumerate(COLUMNS):
        waves[name] = np.interp(origin + grid, time, columns[:, index])
    return waves


def figures(result):
    """Mean and worst c0, Γrms and c0/Γrms over the nodes, and each stage's mean."""
    c0 = np.array([result["c0"][node] for node in result["nodes"]])
    rms = np.array([result["gamma_rms"][node] for node in result["nodes"]])
    ratio = np.abs(c0) / rms
    out = {"c0": float(np.mean(c0)), "gamma_rms": float(np.mean(rms)),
           "c0_over_gamma_rms": float(abs(np.mean(c0)) / np.mean(rms)),
           "c0_worst": float(c0[np.argmax(np.abs(c0))]),
           "c0_over_gamma_rms_worst": float(np.max(ratio))}
    for stage in range(len(result["nodes"]) // 2):
        pair = slice(2 * stage, 2 * stage + 2)
        out[f"c0_stage{stage + 1}"] = float(np.mean(c0[pair]))
        out[f"gamma_rms_stage{stage + 1}"] = float(np.mean(rms[pair]))
    return out


def flicker_corner_3(corner_hz, c0, gamma_rms):
    """1/f³ corner of the phase noise from the devices' flicker corner, eq. 19.12."""
    return corner_hz * (c0 / gamma_rms) ** 2


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    cycle = result["phase"] / (2 * np.pi)
    for node in result["nodes"]:
        top.plot(np.append(cycle, 1.0), np.append(result["gamma"][node], result["gamma"][node][0]),
                 marker=".", label=node.upper())
        waves = result["waves"]
        bottom.plot(waves["time"] / result["period_s"], waves[node], label=node.upper())
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("Γ")
    top.legend(ncol=4, fontsize=7)
    top.set_title(f"Ring ISF, {result['freq_hz'] / 1e9:.3f} GHz, band {result['band']}, "
                  f"VCTRL {result['vctrl']:.4f} V", fontsize=9)
    bottom.set_ylabel("V")
    bottom.set_xlabel("phase after the S1P-S1N rise (cycles)")
    figure.tight_layout()
    figure.savefig(path, dpi=64)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="ISF of the ring at one corner, band and VCTRL")
    parser.add_argument("corner")
    parser.add_argument("folder")
    parser.add_argument("band", type=int)
    parser.add_argument("vctrl", type=float)
    parser.add_argument("--charge", type=float)
    parser.add_argument("--plot")
    parser.add_argument("--noise", action="store_true", help="also the stage's flicker corner and the 1/f^3 corner")
    args = parser.parse_args()
    setup = spice.Setup.local(args.corner, args.folder)
    result = measure(setup, args.folder, args.band, args.vctrl, charge=args.charge)
    print(f"freq_ghz = {result['freq_hz'] / 1e9:.4f}")
    print(f"charge_fc = {result['charge_c'] * 1e15:.4f}")
    for node in result["nodes"]:
        print(f"{node}: c0 = {result['c0'][node]:+.4f}  gamma_rms = {result['gamma_rms'][node]:.4f}  "
              f"cnode_ff = {result['capacitance'][node] * 1e15:.2f}  swing = {result['swing'][node]:.3f}  "
              f"qmax_fc = {result['qmax'][node] * 1e15:.3f}  residue = {result['settle_residue'][node]:.3f}")
    for name, value in figures(result).items():
        print(f"{name} = {value:.5g}")
    print(f"cpu_s = {result['cpu_s']:.1f}  steps = {result['steps']}  devices = {result['devices']}")
    if args.noise:
        vddr = float(np.mean(result["waves"]["vddr"]))
        noise = flicker_corner(setup, args.folder, vddr)
        result["flicker"] = noise
        ratio = figures(result)["c0_over_gamma_rms"]
        print(f"flicker_corner_hz = {noise['corner_hz']:.4g}  (BSIM-CMG default noise parameters, "
              f"ring_stage at VDDR {vddr:.4f} V, outputs {noise['out_n_v']:.4f} V)")
        print(f"corner_1_over_f3_hz = {flicker_corner_3(noise['corner_hz'], ratio, 1.0):.4g}")
    np.save(Path(args.folder) / "isf.npy", result, allow_pickle=True)
    if args.plot:
        plot(result, args.plot)


if __name__ == "__main__":
    import sys
    if sys.argv[1:2] == ["plot"]:
        plot(np.load(sys.argv[2], allow_pickle=True).item(), sys.argv[3])
    else:
        main()
