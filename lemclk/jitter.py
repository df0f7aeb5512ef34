"""Phase-domain jitter model of lemclk at 4.0 GHz: ring noise from the ISF, reset at each injection."""

import math
from pathlib import Path

import numpy as np
from scipy import signal

from lemclk import icp, model, noise, operating, pump, spice
from lemclk import isf as isf_module
from lemclk.operating import F_REF

K_BOLTZMANN = 1.380649e-23
N = 16
BAND = (10e3, 125e6)

# reference: -140 dBc/Hz at 10 kHz falling 20 dB a decade onto a -155 dBc/Hz floor
REF_NOISE = {"at_hz": 10e3, "dbc": -140.0, "slope_db_per_decade": -20.0, "floor_dbc": -155.0}

EDGES = 2**23
SEGMENT = 2**21
SEED = 20261222

ISF_KEYS = ("freq_hz", "period_s", "nodes", "phase", "gamma", "qmax")


class JitterError(ValueError):
    pass


# Inputs

def _finite(values, name, length=None, nonnegative=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise JitterError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1 or array.size == 0:
        raise JitterError(f"{name} must be one non-empty column, got shape {array.shape}")
    if length is not None and array.size != length:
        raise JitterError(f"{name} has {array.size} values, {length} expected")
    if not np.all(np.isfinite(array)):
        raise JitterError(f"{name} holds NaN or infinite values")
    if nonnegative and np.any(array < 0):
        raise JitterError(f"{name} holds a negative density")
    return array


def check_isf(isf):
    """The ISF record's phases, Gamma per node and qmax, checked."""
    missing = [key for key in ISF_KEYS if key not in isf]
    if missing:
        raise JitterError(f"ISF record lacks {', '.join(missing)}")
    period = float(isf["period_s"])
    if not (math.isfinite(period) and period > 0):
        raise JitterError(f"ISF period must be positive, got {period!r}")
    phase = _finite(isf["phase"], "ISF phase")
    if np.any(np.diff(phase) <= 0) or phase[0] < 0 or phase[-1] >= 2 * math.pi:
        raise JitterError("ISF phases must increase within one period [0, 2 pi)")
    gamma, qmax = {}, {}
    for node in isf["nodes"]:
        if node not in isf["gamma"] or node not in isf["qmax"]:
            raise JitterError(f"ISF record has no Gamma or qmax for node {node}")
        gamma[node] = _finite(isf["gamma"][node], f"Gamma of {node}", len(phase))
        qmax[node] = float(isf["qmax"][node])
        if not (math.isfinite(qmax[node]) and qmax[node] > 0):
            raise JitterError(f"qmax of {node} must be positive, got {qmax[node]!r}")
    return period, phase, gamma, qmax


# Ring coefficients

def ring_coefficients(isf, ring):
    """White and flicker phase-noise coefficients of the ring from the ISF and the device densities.

    ring holds phase (radians, the bias points) and densities {node: {device: (white, K)}}.
    With dphi/dt = sum Gamma_n / qmax_n i_n, white noise gives S(dphi/dt) = sum mean((Gamma/qmax)^2 S_w)
    (rad^2/s^2 per Hz, one-sided), and flicker gives sum over devices of mean(Gamma/qmax sqrt(K))^2,
    so that S_phi(f) = (white + flicker / f) / (2 pi f)^2.
    """
    period, phase, gamma, qmax = check_isf(isf)
    points = _finite(ring["phase"], "bias point phases")
    white_total, flicker_total, per_node = 0.0, 0.0, {}
    for node, devices in ring["densities"].items():
        if node not in gamma:
            raise JitterError(f"densities for {node}, which the ISF record lacks")
        sensitivity = np.interp(points, phase, gamma[node] / qmax[node], period=2 * math.pi)
        white_node, flicker_node = 0.0, 0.0
        for device, (white, flicker) in devices.items():
            white = _finite(white, f"white density of {device}", len(points), nonnegative=True)
            flicker = _finite(flicker, f"flicker coefficient of {device}", len(points), nonnegative=True)
            white_node += float(np.mean(sensitivity**2 * white))
            flicker_node += float(np.mean(sensitivity * np.sqrt(flicker))) ** 2
        per_node[node] = {"white": white_node, "flicker": flicker_node}
        white_total += white_node
        flicker_total += flicker_node
    omega = 2 * math.pi / period
    return {"white": white_total, "flicker": flicker_total, "per_node": per_node, "period_s": period,
            "kappa": math.sqrt(white_total / (2 * omega**2)),
            "corner_hz": flicker_total / white_total if white_total > 0 else float("inf")}


def white_phase_noise_dbc(gamma_rms, qmax, density, offset_hz):
    """Hajimiri's eq. 19.11: L at offset_hz for one white current source (A^2/Hz) on one node."""
    omega = 2 * math.pi * offset_hz
    return 10 * math.log10(gamma_rms**2 / qmax**2 * density / (2 * omega**2))


def reference_dbc(f):
    f = np.asarray(f, dtype=float)
    slope = REF_NOISE["dbc"] + REF_NOISE["slope_db_per_decade"] * np.log10(f / REF_NOISE["at_hz"])
    return np.maximum(slope, REF_NOISE["floor_dbc"])


def reference_timing_psd(f, f_ref=F_REF):
    """One-sided timing PSD (s^2/Hz) of the reference edges."""
    return 2 * 10 ** (reference_dbc(f) / 10) / (2 * math.pi * f_ref) ** 2


def reference_jitter_s(band=BAND, f_ref=F_REF):
    """rms of the reference's timing integrated over band, by quadrature on a log grid."""
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), 20001)
    return math.sqrt(np.trapezoid(reference_timing_psd(f, f_ref), f))


# Sequences

def colored(psd, count, rate, rng):
    """count samples at rate whose one-sided PSD is psd(f) (units^2/Hz), by shaping white noise in frequency."""
    f = np.fft.rfftfreq(count, 1 / rate)
    density = np.zeros_like(f)
    density[1:] = psd(f[1:])
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("source PSD must be finite and non-negative")
    spectrum = np.sqrt(density * rate * count / 2) * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size)) / math.sqrt(2)
    spectrum[0] = 0
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, count)


def white_and_flicker(white, flicker):
    """PSD white + flicker / f."""
    return lambda f: white + flicker / f


CHANNELS = ("period", "charge", "injected", "edge")


def edge_times(channel, sequence, n=N, loop_gain=0.0, reset=True):
    """Output edge errors (s) for one source entering through one channel.

    period: an error of each ring period, summed from the injected edge and reset at the next;
    charge: a step of the N-period drift that the tracking loop holds (s per reference period);
    injected: the error of each injected edge; edge: an error added to every output edge.
    The loop removes g of the FB edge error each reference cycle, the injection-on form of
    lemclk.model with R1 shorted. Without reset the ring runs free and no loop acts.
    """
    if channel not in CHANNELS:
        raise JitterError(f"channel must be one of {CHANNELS}, got {channel!r}")
    sequence = np.asarray(sequence, dtype=float)
    if channel == "edge":
        return sequence.copy()
    if not reset:
        if channel != "period":
            raise JitterError("a free-running ring takes period errors only")
        return np.concatenate([[0.0], np.cumsum(sequence[:-1])])
    if channel == "period":
        periods = sequence.reshape(-1, n)
        cycles = periods.shape[0]
        walk = np.concatenate([np.zeros((cycles, 1)), np.cumsum(periods[:, :-1], axis=1)], axis=1)
        fb_error, injected, steps = periods.sum(axis=1), np.zeros(cycles), np.zeros(cycles)
    elif channel == "charge":
        cycles = sequence.size
        walk = np.zeros((cycles, n))
        fb_error, injected, steps = np.zeros(cycles), np.zeros(cycles), sequence
    else:
        cycles = sequence.size
        walk = np.zeros((cycles, n))
        injected = sequence
        fb_error = injected - np.concatenate([injected[1:], [0.0]])
        steps = np.zeros(cycles)

    # drift[k+1] = (1 - g) drift[k] - g (fb_error[k] + drift-free part) + steps[k]
    drive = np.concatenate([[0.0], -loop_gain * fb_error[:-1] + steps[:-1]])
    drift = signal.lfilter([1.0], [1.0, -(1.0 - loop_gain)], drive)
    ramp = np.arange(n) / n
    edges = injected[:, None] + walk + drift[:, None] * ramp[None, :]
    return edges.reshape(-1)


def output_psd(edges, rate, segment=SEGMENT):
    f, psd = signal.welch(edges, fs=rate, window="hann", nperseg=min(segment, edges.size),
                          detrend="constant", scaling="density")
    return f[1:], psd[1:]


def band_rms(f, psd, band=BAND):
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 3:
        raise JitterError(f"fewer than three PSD bins inside {band[0]:g} to {band[1]:g} Hz")
    return math.sqrt(np.trapezoid(psd[inside], f[inside]))


def dbc(psd, f_out):
    """Single-sideband phase noise (dBc/Hz) of a one-sided timing PSD at carrier f_out."""
    return 10 * np.log10(np.maximum(psd, 1e-300) * (2 * math.pi * f_out) ** 2 / 2)


def budget(sources, f_ref=F_REF, n=N, loop_gain=0.0, count=EDGES, segment=SEGMENT, seed=SEED, band=BAND):
    """Each source's output PSD and its rms jitter in band, and their root sum of squares.

    sources is {name: {"channel": ..., "psd": f -> units^2/Hz}}; the sources are independent,
    so each one runs through the same edge model on its own, with seed + its index.
    """
    if count % n:
        raise JitterError(f"edge count {count} is not a whole number of reference periods")
    f_out = n * f_ref
    result = {"sources": {}, "f_out": f_out, "loop_gain": loop_gain, "count": count, "segment": segment}
    for index, (name, source) in enumerate(sources.items()):
        rng = np.random.default_rng(seed + index)
        channel = source["channel"]
        rate = f_out if channel in ("period", "edge") else f_ref
        length = count if channel in ("period", "edge") else count // n
        sequence = colored(source["psd"], length, rate, rng)
        times = edge_times(channel, sequence, n, loop_gain)
        f, psd = output_psd(times, f_out, segment)
        result["sources"][name] = {"f": f, "psd": psd, "rms_s": band_rms(f, psd, band),
                                   "by_edge_s": np.sqrt(np.mean(times.reshape(-1, n) ** 2, axis=0))}
    total = math.sqrt(sum(item["rms_s"] ** 2 for item in result["sources"].values()))
    result["total_s"] = total
    for item in result["sources"].values():
        item["share_pct"] = 100 * item["rms_s"] ** 2 / total**2 if total > 0 else 0.0
    return result


# Sources from the measured sensitivities and device noise

def sources(coefficients, edges, tracking, loop, f_ref=F_REF, n=N, temperature=25.0, pump_on_s=None):
    """The model's sources as channel and PSD.

    coefficients from ring_coefficients, edges from noise.edge_timing, tracking from
    noise.tracking_noise, loop the injection-on LoopParams (r1 is then the bypass in circuit).
    pump_on_s is how long both pump legs conduct each reference cycle.
    """
    f_out = n * f_ref
    omega = 2 * math.pi * f_out
    period = 1 / f_out
    kv = loop.Kv_hz_per_v
    volts_to_period = kv / f_out**2
    charge_to_drift = n * kv / (loop.c_total * f_out**2)
    kt = K_BOLTZMANN * (temperature + 273.15)
    out = {}

    out["ring thermal"] = {"channel": "period", "psd": white_and_flicker(period**2 * coefficients["white"] / omega**2, 0.0)}
    out["ring flicker"] = {"channel": "period", "psd": white_and_flicker(0.0, period**2 * coefficients["flicker"] / omega**2)}

    # tracking path
    header_white, header_flicker = tracking["header"]
    gm = tracking["gm_header"]
    out["header"] = {"channel": "period", "psd": white_and_flicker(volts_to_period**2 * header_white / gm**2,
                                                                     volts_to_period**2 * header_flicker / gm**2)}
    resistance = loop.r1 if loop.r1_in_circuit("on") else 0.0
    bypass_share = (loop.c1 / loop.c_total) ** 2
    out["R1 bypass"] = {"channel": "period", "psd": white_and_flicker(volts_to_period**2 * 4 * kt * resistance * bypass_share, 0.0)}
    t_ref = 1 / f_ref
    pump_white, pump_flicker = tracking["pump"]
    on = 0.0 if pump_on_s is None else pump_on_s
    out["charge pump"] = {"channel": "charge", "psd": white_and_flicker(charge_to_drift**2 * pump_white * on * t_ref,
                                                                          charge_to_drift**2 * pump_flicker * on**2)}
    bias_white, bias_flicker = tracking["header_bias"]
    out["header_bias"] = {"channel": "charge", "psd": white_and_flicker(charge_to_drift**2 * bias_white * t_ref**2,
                                                                          charge_to_drift**2 * bias_flicker * t_ref**2)}

    # injected edge and output edges
    out["reference"] = {"channel": "injected", "psd": lambda f: reference_timing_psd(f, f_ref)}
    for name in ("refbuf", "shaper"):
        path = edges[name]
        out[name] = {"channel": "injected", "psd": white_and_flicker(2 * path["variance"] / f_ref, path["flicker"])}
    path = edges["out_buf"]
    out["output buffer"] = {"channel": "edge", "psd": white_and_flicker(2 * path["variance"] / f_out, path["flicker"])}
    return out


def injection_off(coefficients, edges, tracking, loop, pump_on_s, f_ref=F_REF, n=N, temperature=25.0, band=BAND):
    """Jitter with injection off (the ring in a charge-pump PLL), in closed form on a log grid.

    The ring and the VCTRL-referred sources leave through 1 / (1 + L), the reference, the
    refbuf, the shaper and the pump through L / (1 + L), with L the sampled injection-off loop
    gain of lemclk.model; the buffer adds as it is. loop is the injection-off LoopParams.
    """
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), 4001)
    f_out = n * f_ref
    omega = 2 * math.pi * f_out
    gain = model.open_loop_off(loop, f, sampled=True)
    error, tracking_transfer = np.abs(1 / (1 + gain)) ** 2, np.abs(gain / (1 + gain)) ** 2
    kt = K_BOLTZMANN * (temperature + 273.15)
    to_time = 1 / (2 * math.pi * f) ** 2
    header_white, header_flicker = tracking["header"]
    gm = tracking["gm_header"]
    vctrl_header = (header_white + header_flicker / f) / gm**2
    divider = np.abs(loop.c1 / (loop.c_total + 2j * np.pi * f * loop.r1 * loop.c1 * loop.c2)) ** 2
    vctrl_r1 = 4 * kt * loop.r1 * divider
    volts = (loop.Kv_hz_per_v / f_out) ** 2 * to_time
    duty = pump_on_s * f_ref
    pump_white, pump_flicker = tracking["pump_off"] if tracking["pump_off"] is not None else (0.0, 0.0)
    pump_current = pump_white * duty + pump_flicker * duty**2 / f
    bias_white, bias_flicker = tracking["header_bias"]
    to_pfd = (1 / (f_ref * loop.icp_off)) ** 2
    psd = {
        "ring thermal": coefficients["white"] / omega**2 * to_time * error,
        "ring flicker": coefficients["flicker"] / f / omega**2 * to_time * error,
        "header": volts * vctrl_header * error,
        "R1": volts * vctrl_r1 * error,
        "charge pump": to_pfd * pump_current * tracking_transfer,
        "header_bias": to_pfd * (bias_white + bias_flicker / f) * tracking_transfer,
        "reference": reference_timing_psd(f, f_ref) * tracking_transfer,
        "refbuf": (2 * edges["refbuf"]["variance"] / f_ref + edges["refbuf"]["flicker"] / f) * tracking_transfer,
        "shaper": (2 * edges["shaper"]["variance"] / f_ref + edges["shaper"]["flicker"] / f) * tracking_transfer,
        "output buffer": 2 * edges["out_buf"]["variance"] / f_out + edges["out_buf"]["flicker"] / f,
    }
    if tracking["pump_off"] is None:
        del psd["charge pump"]
    rms = {name: math.sqrt(np.trapezoid(values, f)) for name, values in psd.items()}
    return {"f": f, "psd": psd, "rms_s": rms, "total_s": math.sqrt(sum(value**2 for value in rms.values())),
            "pump_left_out": tracking["pump_off"] is None}


GROUPS = {"ring thermal": "ring thermal", "ring flicker": "ring flicker", "header": "tracking path",
          "R1 bypass": "tracking path", "charge pump": "tracking path", "header_bias": "tracking path",
          "reference": "reference", "refbuf": "refbuf and REF shaper", "shaper": "refbuf and REF shaper",
          "output buffer": "output buffer"}


def estimate(isf, ring, edges, tracking, loop, temperature=25.0, pump_on_s=None, **options):
    """Random jitter at the output (model estimate): total and each source's rms and share."""
    coefficients = ring_coefficients(isf, ring)
    table = sources(coefficients, edges, tracking, loop, temperature=temperature, pump_on_s=pump_on_s)
    result = budget(table, loop_gain=model.injection_gain(loop), **options)
    result["coefficients"] = coefficients
    groups = {}
    for name, item in result["sources"].items():
        groups[GROUPS.get(name, name)] = groups.get(GROUPS.get(name, name), 0.0) + item["rms_s"] ** 2
    result["groups_ps"] = {name: 1e12 * math.sqrt(value) for name, value in groups.items()}
    result["jitter_ps"] = 1e12 * result["total_s"]
    return result


def lines(result, run):
    """Print-ready lines of the estimate: jitter_ps and each source, labelled as a model estimate."""
    note = f"model estimate from schematic sensitivities and device noise, {run}"
    coefficients = result["coefficients"]
    per_period = coefficients["kappa"] * math.sqrt(coefficients["period_s"])
    rows = [f"# {note}",
            f"# ring: kappa sqrt(T) {per_period * 1e15:.1f} fs a period, 1/f^3 corner {coefficients['corner_hz'] / 1e3:.0f} kHz"]
    for name, item in result["sources"].items():
        rows.append(f"# {name}: {item['rms_s'] * 1e12:.3f} ps rms, {item['share_pct']:.1f} % of the variance")
    rows.append(f"jitter_ps = {result['jitter_ps']:.6g}")
    return rows


# Figure

def plot_phase_noise(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.2))
    f_out = result["f_out"]
    total = None
    edges = np.logspace(3.5, math.log10(f_out / 2), 90)
    for name, item in result["sources"].items():
        f, psd = item["f"], item["psd"]
        total = psd if total is None else total + psd
        centres, values = _log_bins(f, psd, edges)
        axis.semilogx(centres, dbc(values, f_out), lw=1, label=f"{name} ({item['rms_s'] * 1e12:.2f} ps)")
    centres, values = _log_bins(f, total, edges)
    axis.semilogx(centres, dbc(values, f_out), "k", lw=2, label=f"total ({result['jitter_ps']:.2f} ps)")
    for limit in BAND:
        axis.axvline(limit, color="0.6", ls=":")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 4.0 GHz (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    axis.set_xlim(3e3, f_out / 2)
    axis.set_ylim(bottom=max(axis.get_ylim()[0], -190))
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)

    # a 64-colour palette keeps the PNG near 30 kB
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)


def _log_bins(f, psd, edges):
    index = np.digitize(f, edges)
    centres, values = [], []
    for k in range(1, len(edges)):
        chosen = index == k
        if np.any(chosen):
            centres.append(np.sqrt(edges[k - 1] * edges[k]))
            values.append(float(np.mean(psd[chosen])))
    return np.array(centres), np.array(values)


# One corner

def corner(setup, folder, band, vctrl, loop, code, isf=None, pump_on_s=None, points=32, **options):
    """Noise runs and the estimate at one corner, the ring at band and VCTRL (about 4.0 GHz).

    Without an ISF record the projection stand-in of lemclk.noise is used, and the result says so.
    """
    folder = Path(folder)
    free = noise.settled_run(setup, folder, band, vctrl)
    waves = isf["waves"] if isf is not None else noise.ring_waves(free)
    ring = noise.ring_densities(setup, folder, waves, len(isf["phase"]) if isf is not None else points)
    if isf is None:
        isf = noise.isf_standin(waves, ring, free["period_s"])
    edges = noise.edge_densities(setup, folder, free)
    timing = noise.edge_timing(edges)
    tracking = noise.tracking_noise(setup, folder, vctrl, free["vddr"], code)
    pump_cpu = 0.0
    if pump_on_s is None:
        cycle = pump.pfd_cycle(setup, folder / "pump", True, 0, vctrl, code)
        widths = [w for w in (cycle["up_width"], cycle["dn_width"]) if w is not None]
        if not widths:
            raise JitterError("the pump cycle gave no UP or DN width")
        pump_on_s, pump_cpu = min(widths), cycle["cpu_s"]
    result = estimate(isf, ring, timing, tracking, loop, temperature=setup.corner.temp, pump_on_s=pump_on_s, **options)
    result.update(free=free, ring=ring, isf=isf, timing=timing, tracking=tracking, pump_on_s=pump_on_s,
                  standin=bool(isf.get("standin", False)),
                  cpu_s={"waves": free["cpu_s"], "ring": ring["cpu_s"], "edges": edges["cpu_s"],
                         "tracking": tracking["cpu_s"], "pump": pump_cpu})
    return result


def loop_at(setup, folder, kv, vctrl, code):
    """Injection-on LoopParams from the pump measured at this corner, with the on-time of both legs."""
    folder = Path(folder)
    values = pump.filter_values()
    cscale = setup.corner.params.get("cscale", 1.0)
    transfer = pump.pfd_transfer(setup, folder / "pump_on", True, (-10, 10), vctrl, code)
    bypass = pump.switch_resistance(setup, folder, vctrl)
    loop = model.LoopParams(Kv_hz_per_v=abs(kv), n=N, f_ref=F_REF, icp_off=transfer["icp"], icp_on=transfer["icp"],
                            r1=bypass, c1=values["C1"] * cscale, c2=values["C2"] * cscale, r1_switched=False)
    return loop, pump_on_time(transfer), transfer["cpu_s"]


def pump_on_time(transfer):
    """Time both pump legs conduct in a cycle, the mean over a pump transfer's cycles of the shorter pulse."""
    widths = [min(c["up_width"], c["dn_width"]) for c in transfer["cycles"]
              if c.get("up_width") is not None and c.get("dn_width") is not None]
    if not widths:
        raise JitterError("the pump transfer gave no UP and DN widths")
    return float(np.mean(widths))


def main(argv=None):
    import argparse
    import json
    import os

    parser = argparse.ArgumentParser(description="jitter model estimate at one corner")
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--plot", help="PNG of phase noise by source")
    args = parser.parse_args(argv)
    folder = spice.ROOT / "build" / "jitter" / args.corner
    setup = spice.Setup.local(args.corner, folder / "setup")
    start = os.times()
    band, vctrl, kv, _ = operating.ring_at(setup, folder / "ring")
    code = icp.table_code(N, band)
    loop, pump_on_s, _ = loop_at(setup, folder, kv, vctrl, code)
    values = pump.filter_values()
    transfer_off = pump.pfd_transfer(setup, folder / "pump_off", False, (-10, 10), vctrl, code)
    loop_off = model.LoopParams(Kv_hz_per_v=abs(kv), n=N, f_ref=F_REF, icp_off=transfer_off["icp"],
                                icp_on=transfer_off["icp"], r1=values["R1"] * setup.corner.params.get("rscale", 1.0),
                                c1=loop.c1, c2=loop.c2)
    isf = isf_module.measure(setup, folder / "isf", band, vctrl, period=1 / (N * F_REF))
    result = corner(setup, folder, band, vctrl, loop, code, isf=isf, pump_on_s=pump_on_s)
    finish = os.times()
    cpu = finish.children_user + finish.children_system - start.children_user - start.children_system
    kind = "projection ISF stand-in" if result["standin"] else "kicked ISF"
    run = (f"{args.corner}, band {band}, VCTRL {vctrl:.4f} V, {result['free']['freq_hz'] / 1e9:.3f} GHz, "
           f"{kind}, ICP code {code}, g {result['loop_gain']:.4f}, pump legs on {pump_on_s * 1e12:.1f} ps")
    print(f"# noise runs: ring {result['cpu_s']['ring']:.1f}, edges {result['cpu_s']['edges']:.1f}, "
          f"tracking {result['cpu_s']['tracking']:.1f}, waves {result['cpu_s']['waves']:.1f} CPU s; "
          f"whole corner with ring search and pump {cpu:.1f} CPU s")
    print("\n".join(lines(result, run)))
    for name, value in result["groups_ps"].items():
        print(f"# group {name}: {value:.3f} ps")
    off = injection_off(result["coefficients"], result["timing"], result["tracking"], loop_off, pump_on_s,
                        temperature=setup.corner.temp)
    result["injection_off"] = off
    print(f"# injection off (ring in the PLL, closed form), model estimate: {off['total_s'] * 1e12:.3f} ps; "
          + ", ".join(f"{name} {value * 1e12:.3f}" for name, value in off["rms_s"].items()))
    summary = {"run": run, "jitter_ps": result["jitter_ps"], "cpu_s": result["cpu_s"], "corner_cpu_s": cpu,
               "sources_ps": {name: item["rms_s"] * 1e12 for name, item in result["sources"].items()},
               "shares_pct": {name: item["share_pct"] for name, item in result["sources"].items()},
               "groups_ps": result["groups_ps"], "kappa_sqrt_t_fs": result["coefficients"]["kappa"]
               * math.sqrt(result["coefficients"]["period_s"]) * 1e15,
               "corner_hz": result["coefficients"]["corner_hz"], "off_ps": off["total_s"] * 1e12,
               "off_sources_ps": {name: value * 1e12 for name, value in off["rms_s"].items()},
               "timing_fs": {name: math.sqrt(path["variance"]) * 1e15 for name, path in result["timing"].items()}}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))
    if args.plot:
        plot_phase_noise(result, args.plot, f"Phase noise by source at 4.0 GHz, {args.corner}, band {band}, "
                         f"VCTRL {vctrl:.4f} V\nmodel estimate ({kind}, kit default noise parameters), "
                         f"{result['jitter_ps']:.2f} ps rms from 10 kHz to 125 MHz")
    return result


if __name__ == "__main__":
    main()
