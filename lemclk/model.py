"""Phase-domain model of the lemclk tracking loop, injection off and on."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, newton

MODES = ("off", "on")


@dataclass(frozen=True)
class LoopParams:
    """Tracking loop at one corner and one mode of the divider.

    Kv_hz_per_v is the magnitude of the oscillator gain at the output. In the
    circuit it is negative (a lower VCTRL makes the ring faster) and UP pulls
    VCTRL down, so the loop is negative feedback with both signs taken
    together. The model keeps that polarity wherever it reports VCTRL.

    r1_switched is True when INJ_EN shorts R1. With it False and
    icp_on == icp_off the record describes a loop with one pump setting.

    pump_mismatch is (I_up - I_dn) / icp, and t_reset the PFD reset pulse
    during which both currents flow. Together they leave a residual charge
    every reference cycle.
    """

    Kv_hz_per_v: float
    n: int
    f_ref: float
    icp_off: float
    icp_on: float
    r1: float
    c1: float
    c2: float
    r1_switched: bool = True
    t_reset: float = 0.0
    pump_mismatch: float = 0.0

    def __post_init__(self):
        positive = ("Kv_hz_per_v", "f_ref", "icp_off", "icp_on", "r1", "c1", "c2")
        for name in positive:
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                hint = " (give the magnitude of Kv)" if name == "Kv_hz_per_v" else ""
                raise ValueError(f"{name} must be finite and positive, got {value!r}{hint}")
        if int(self.n) != self.n or self.n < 1:
            raise ValueError(f"n must be a positive integer, got {self.n!r}")
        if not (np.isfinite(self.t_reset) and self.t_reset >= 0):
            raise ValueError(f"t_reset must be finite and non-negative, got {self.t_reset!r}")
        if not np.isfinite(self.pump_mismatch):
            raise ValueError("pump_mismatch must be finite")

    @property
    def f_out(self):
        return self.n * self.f_ref

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def c_total(self):
        return self.c1 + self.c2

    def icp(self, mode):
        _check_mode(mode)
        return self.icp_on if mode == "on" else self.icp_off

    def r1_in_circuit(self, mode):
        _check_mode(mode)
        return not (mode == "on" and self.r1_switched)

    def scaled(self, gain):
        """Same loop with both pump currents multiplied by gain."""
        return replace(self, icp_off=self.icp_off * gain, icp_on=self.icp_on * gain)


def _check_mode(mode):
    if mode not in MODES:
        raise ValueError(f"mode must be 'off' or 'on', got {mode!r}")


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be finite, positive and not empty")
    return f


# Loop gains
#
# Phase is counted in reference cycles, so the PFD and pump give icp amperes
# per cycle of error (charge icp * dt each period for a time error dt) and the
# divided ring gives Kv / (N s) cycles per volt. L(s) is then dimensionless.

def loop_filter_impedance(params, s):
    """VCTRL impedance of R1 + C1 in parallel with C2, in ohms."""
    r1, c1, c2 = params.r1, params.c1, params.c2
    return (1 + s * r1 * c1) / (s * (c1 + c2 + s * r1 * c1 * c2))


def open_loop_off(params, f, sampled=False):
    """Injection-off open-loop gain L(j 2 pi f) = Icp Z Kv / (N s).

    With sampled=True the gain is taken at the PFD's sampling instants, the
    form that step_response follows. Near a 3 MHz crossover the two differ by
    about 0.1 degree.
    """
    f = _frequencies(f)
    if sampled:
        z = np.exp(2j * np.pi * f / params.f_ref)
        return _per_cycle_gain(params, "off") * _kernel_z(params, True, z) / (z - 1)
    s = 2j * np.pi * f
    return params.icp_off * loop_filter_impedance(params, s) * params.Kv_hz_per_v / (params.n * s)


def open_loop_on(params, f):
    """Injection-on open-loop gain at z = exp(j 2 pi f / f_ref).

    The PFD sees one period of ring error per cycle, so this is the sampled
    injection-off gain times (1 - 1/z). With R1 shorted it reduces to
    g / (z - 1).
    """
    f = _frequencies(f)
    z = np.exp(2j * np.pi * f / params.f_ref)
    return _per_cycle_gain(params, "on") * _kernel_z(params, params.r1_in_circuit("on"), z) / z


def _per_cycle_gain(params, mode):
    # FB time moved per volt-second of VCTRL (Kv / f_out) times the charge
    # per second of error (Icp)
    return params.Kv_hz_per_v * params.icp(mode) / params.f_out


def _kernel_z(params, r1_in_circuit, z):
    # Volt-seconds of VCTRL in cycle m after a unit charge at the start of
    # cycle 0 are H[m] = T/Ctot + R1 (C1/Ctot)^2 (1 - a) a^m, a = exp(-T/tau),
    # tau = R1 C1 C2 / Ctot. The second term is the R1 spike relaxing onto C1.
    # This returns sum H[m] z^-m.
    t_ref, c_total = params.t_ref, params.c_total
    kernel = (t_ref / c_total) * z / (z - 1)
    if r1_in_circuit:
        a = math.exp(-t_ref / filter_tau(params))
        kernel = kernel + params.r1 * (params.c1 / c_total) ** 2 * (1 - a) * z / (z - a)
    return kernel


def filter_tau(params):
    """Time constant of C2 sharing its charge into C1 through R1: R1 C1 C2 / (C1 + C2)."""
    return params.r1 * params.c1 * params.c2 / params.c_total


def injection_gain(params):
    """g = N Kv Icp_on / ((C1 + C2) f_out^2), the fraction of a ring period
    error removed each reference cycle with injection on and R1 shorted."""
    return params.n * params.Kv_hz_per_v * params.icp_on / (params.c_total * params.f_out**2)


def open_loop(params, mode, f):
    _check_mode(mode)
    return open_loop_off(params, f) if mode == "off" else open_loop_on(params, f)


# Crossover and margin

def _crossover_hz(params, mode):
    f_max = params.f_ref / 2 if mode == "on" else 10 * params.f_ref
    grid = np.logspace(0, math.log10(f_max), 4000)
    magnitude = np.abs(open_loop(params, mode, grid))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"loop gain in mode {mode!r} never crosses unity between 1 Hz and {f_max:g} Hz")
    k = below[0]

    def log_gain(log_f):
        return math.log(abs(open_loop(params, mode, [10**log_f])[0]))

    return 10 ** brentq(log_gain, math.log10(grid[k - 1]), math.log10(grid[k]), xtol=1e-12)


def bandwidth_and_margin(params, mode):
    """Unity-gain crossover (MHz) and phase margin (degrees) in one mode."""
    _check_mode(mode)
    f_c = _crossover_hz(params, mode)
    phase = math.degrees(np.angle(open_loop(params, mode, [f_c])[0]))
    if phase > 0:
        phase -= 360
    return f_c / 1e6, 180 + phase


def closed_loop_3db_mhz(params, mode):
    """Frequency (MHz) where |L / (1 + L)| first falls below 1/sqrt(2)."""
    _check_mode(mode)
    f_max = params.f_ref / 2 if mode == "on" else 10 * params.f_ref
    grid = np.logspace(0, math.log10(f_max), 4000)

    def closed(f):
        gain = open_loop(params, mode, f)
        return np.abs(gain / (1 + gain))

    below = np.nonzero(closed(grid) < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"no -3 dB point in mode {mode!r} below {f_max:g} Hz")
    k = below[0]
    f_3db = brentq(lambda f: closed([f])[0] - 1 / math.sqrt(2), grid[k - 1], grid[k], xtol=1e-6)
    return f_3db / 1e6


# Sizing

def size_loop(kv, n, f_ref, target_off_mhz=3.0, margin_deg=60.0, target_on_mhz=3.0,
              c_total_max=20e-12):
    """Pump and filter for a measured |Kv| (Hz/V).

    Injection off: the margin peaks at the geometric mean of the zero and
    the pole, where PM = atan((b - 1) / (2 sqrt(b))) with b = Ctot / C2. We put
    that peak at the target crossover, so sqrt(b) = tan(PM) + sec(PM),
    w_z = w_c / sqrt(b), and |L(j w_c)| = 1 gives
    Icp_off / Ctot = N w_c^2 / (Kv sqrt(b)).

    Injection on: R1 is shorted and the crossover of g / (z - 1) is at
    g = 2 sin(pi f_on / f_ref), which sets Icp_on for the same Ctot.

    Ctot is c_total_max. A larger Ctot lowers R1 and its noise and raises
    both pump currents, which helps their matching.
    """
    if not (np.isfinite(kv) and kv > 0):
        raise ValueError(f"kv must be the finite, positive magnitude of Kv in Hz/V, got {kv!r}")
    if not 0 < margin_deg < 90:
        raise ValueError(f"margin_deg must lie between 0 and 90, got {margin_deg!r}")
    if not 0 < target_on_mhz * 1e6 < f_ref / 6:
        raise ValueError("target_on_mhz must be positive and well under f_ref")
    if not (target_off_mhz > 0 and c_total_max > 0):
        raise ValueError("target_off_mhz and c_total_max must be positive")

    margin = math.radians(margin_deg)
    root_b = math.tan(margin) + 1 / math.cos(margin)
    b = root_b**2
    w_c = 2 * math.pi * target_off_mhz * 1e6
    w_z = w_c / root_b
    icp_per_farad = n * w_c**2 / (kv * root_b)

    c_total = c_total_max
    icp_off = icp_per_farad * c_total

    c2 = c_total / b
    c1 = c_total - c2
    r1 = 1 / (w_z * c1)

    g = 2 * math.sin(math.pi * target_on_mhz * 1e6 / f_ref)
    f_out = n * f_ref
    icp_on = g * c_total * f_out**2 / (n * kv)
    return LoopParams(Kv_hz_per_v=kv, n=n, f_ref=f_ref, icp_off=icp_off, icp_on=icp_on,
                      r1=r1, c1=c1, c2=c2)


# Cycle-by-cycle time domain
#
# The filter is held as vm, the charge-weighted mean of C1 and C2, and
# d = VCTRL - V(C1), which relaxes with tau = R1 C1 C2 / Ctot. VCTRL is then
# vm + (C1 / Ctot) d, integrated exactly between pump pulses. Each pulse is
# a charge impulse at its REF edge, since it is short against the period.

class _Filter:
    def __init__(self, params, r1_in_circuit, dv0, d0=0.0):
        # vm is the charge-weighted mean of both capacitors' voltages and d = VCTRL - V(C1),
        # so that VCTRL = vm + C1/(C1 + C2) d; d0 starts the filter off its rest
        self.params = params
        self.r1_in_circuit = r1_in_circuit
        self.tau = filter_tau(params) if r1_in_circuit else None
        self.share = params.c1 / params.c_total
        if d0 and not r1_in_circuit:
            raise ValueError("a filter with R1 out of circuit has no second state to start off its rest")
        self.d = float(d0)
        self.vm = dv0 - self.share * self.d

    def vctrl(self, t=0.0):
        if not self.r1_in_circuit:
            return self.vm
        return self.vm + self.share * self.d * math.exp(-t / self.tau)

    def area(self, t):
        """Integral of VCTRL from now to t seconds later (t may be negative)."""
        if not self.r1_in_circuit:
            return self.vm * t
        return self.vm * t + self.share * self.d * self.tau * -math.expm1(-t / self.tau)

    def charge(self, q):
        self.vm += q / self.params.c_total
        if self.r1_in_circuit:
            self.d += q / self.params.c2

    def advance(self, t):
        if self.r1_in_circuit:
            self.d *= math.exp(-t / self.tau)


def _edge_time(params, loop_filter, target_cycles, guess, lower, upper):
    # Time t at which the ring, running at f_out - Kv * VCTRL, has gone
    # target_cycles output periods from now.
    f_out, kv = params.f_out, params.Kv_hz_per_v

    def excess(t):
        return f_out * t - kv * loop_filter.area(t) - target_cycles

    def rate(t):
        return f_out - kv * loop_filter.vctrl(t)

    if rate(guess) <= 0:
        raise RuntimeError("ring stopped: VCTRL offset exceeds the range of the linear oscillator model")
    t = newton(excess, guess, fprime=rate, tol=1e-9 * params.t_ref, maxiter=50)
    if not (lower < t < upper) or abs(excess(t)) > 1e-6:
        raise RuntimeError("PFD error left one reference period: the cycle slipped")
    return t


def static_error(params):
    """PFD time error (s) at which the residual charge of each cycle is nulled."""
    return -params.pump_mismatch * params.t_reset


def step_response(params, mode, cycles, error0=0.0, dv0=0.0, phase0=0.0, filter_d0=0.0):
    """PFD time error (s) and VCTRL (V) for every reference cycle.

    error0 is a step in the FB path delay applied from cycle 0 (positive makes
    FB later), for example a TRIM change. dv0 is a VCTRL offset from the lock
    point with the filter at rest (positive makes the ring slow). phase0, with
    injection off only, is the ring's phase error at cycle 0: the FB edge of
    that cycle lies phase0 after the REF edge (before error0). A positive
    error means FB is late, so UP pulses and VCTRL falls. filter_d0, where R1
    is in circuit, starts the filter off its rest: VCTRL less C1's voltage at
    cycle 0 (V), the charge of earlier pulses still sharing from C2 into C1;
    VCTRL at cycle 0 is still dv0.

    With injection on, every cycle restarts at REF, so the error of cycle k is
    N / f_out(VCTRL) - T_ref plus error0. With injection off the ring phase
    accumulates and the error is the FB edge time minus the REF edge time.
    VCTRL[k] is taken at the start of cycle k, after the pulses of all
    earlier cycles, and is a deviation from the lock point.
    """
    _check_mode(mode)
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    if not (np.isfinite(error0) and np.isfinite(dv0) and np.isfinite(phase0) and np.isfinite(filter_d0)):
        raise ValueError("error0, dv0, phase0 and filter_d0 must be finite")
    if mode == "on" and phase0 != 0:
        raise ValueError("phase0 is for injection off: with injection on every cycle restarts at REF")

    t_ref = params.t_ref
    icp = params.icp(mode)
    q_residual = -params.pump_mismatch * icp * params.t_reset
    loop_filter = _Filter(params, params.r1_in_circuit(mode), dv0, filter_d0)
    errors = np.empty(int(cycles))
    vctrl = np.empty(int(cycles))
    # the ring's phase lead in output cycles; at a constant VCTRL offset dv0 the ring runs at
    # f_out - Kv dv0, so this puts cycle 0's FB edge phase0 after REF
    phase_excess = -phase0 * (params.f_out - params.Kv_hz_per_v * dv0)

    for k in range(int(cycles)):
        vctrl[k] = loop_filter.vctrl()

        # FB edge against REF edge k
        if mode == "off":
            guess = -phase_excess / params.f_out
            ring_error = _edge_time(params, loop_filter, -phase_excess, guess, -t_ref, t_ref)
        else:
            period = _edge_time(params, loop_filter, params.n, t_ref, 0.0, 2 * t_ref)
            ring_error = period - t_ref
        errors[k] = ring_error + error0

        # pump pulse, then run to the next REF edge
        charge = -icp * errors[k] + q_residual
        if mode == "off":
            loop_filter.charge(charge)
            phase_excess -= params.Kv_hz_per_v * loop_filter.area(t_ref)
            loop_filter.advance(t_ref)
        else:
            loop_filter.advance(t_ref)
            loop_filter.charge(charge)

    return errors, vctrl


def model_error_pct(model_errors, measured_errors, relative_to="peak"):
    """Disagreement between model and measured step responses, in percent.

    Defined as 100 * rms(model - measured) / max|measured| over the cycles
    that both cover, which must be the same cycles (equal lengths, one value
    a cycle, no NaN). With relative_to="rms" the scale is rms(measured)
    instead. That is the form used on a TRIM step: a first-order decay that
    is twice as fast or half as fast then differs by well over 20 %, where
    the peak scale leaves it near 20 % over the cycles a run can afford.
    """
    if relative_to not in ("peak", "rms"):
        raise ValueError(f"relative_to must be 'peak' or 'rms', got {relative_to!r}")
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    if model_errors.ndim != 1 or measured_errors.ndim != 1:
        raise ValueError("model and measured errors must be one-dimensional")
    if model_errors.size == 0 or measured_errors.size == 0:
        raise ValueError("model and measured errors must not be empty")
    if model_errors.size != measured_errors.size:
        raise ValueError(f"length mismatch: {model_errors.size} model cycles, "
                         f"{measured_errors.size} measured cycles")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(measured_errors))):
        raise ValueError("model and measured errors must be finite")
    if relative_to == "peak":
        scale = np.max(np.abs(measured_errors))
    else:
        scale = math.sqrt(np.mean(measured_errors ** 2))
    if scale == 0:
        raise ValueError("measured errors are all zero, so there is no response to compare")
    return 100 * math.sqrt(np.mean((model_errors - measured_errors) ** 2)) / scale


# Filter state for other models

class LoopFilter(_Filter):
    """The loop filter of one mode as a state that another model steps.

    vm is the charge-weighted mean of C1 and C2 and d is VCTRL - V(C1), both as
    deviations from the lock point. vctrl(t) and area(t) look t seconds ahead,
    charge(q) adds a pump pulse and advance(t) moves the state on.
    """

    def __init__(self, params, mode, vm=0.0, d=0.0):
        super().__init__(params, params.r1_in_circuit(mode), vm)
        self.d = d
