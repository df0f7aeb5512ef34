"""Measurements on simulated waveforms and edge times for the lemclk benches."""

from dataclasses import dataclass

import numpy as np

# A clean edge train has no spur, so spur_dbc reports this floor instead of -inf
SPUR_FLOOR_DBC = -200.0


class MeasureError(ValueError):
    pass


def _array(values, name, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one column, got shape {array.shape}")
    if array.size < least:
        raise MeasureError(f"{name} has {array.size} values, needs at least {least}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _increasing(values, name, least=1):
    array = _array(values, name, least)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} must be strictly increasing")
    return array


def _waveform(t, v):
    t = _increasing(t, "time", least=2)
    v = _array(v, "waveform")
    if v.size != t.size:
        raise MeasureError(f"time has {t.size} points but waveform has {v.size}")
    return t, v


# Edges

def crossings(t, v, level, direction):
    """Times at which v crosses level in the given direction ('rise' or 'fall'), interpolated."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")
    t, v = _waveform(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise MeasureError("crossing level must be finite")

    above = v >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def mid_level(v):
    v = _array(v, "waveform")
    return 0.5 * (v.max() + v.min())


def periods(edges):
    return np.diff(_increasing(edges, "edges", least=2))


def frequency(edges):
    """Mean frequency over the whole cycles between the first and last edge."""
    edges = _increasing(edges, "edges", least=2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(rise_times, fall_times):
    """High time over period in %, each rise paired with the next fall, whole cycles only."""
    rises = _increasing(rise_times, "rise times", least=2)
    falls = _increasing(fall_times, "fall times")
    following = np.searchsorted(falls, rises[:-1], side="right")
    between = np.searchsorted(falls, rises[1:], side="left") - following
    if np.any(between != 1):
        raise MeasureError("every whole cycle needs exactly one fall between its rises")
    high = falls[following] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def spacing_error(edges_a, edges_b, period):
    """|mean delay from each a-edge to the next b-edge - period/4|, the strobe's 90 degree error."""
    a = _increasing(edges_a, "edges a")
    b = _increasing(edges_b, "edges b")
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    following = np.searchsorted(b, a, side="left")
    paired = following < b.size
    if not np.any(paired):
        raise MeasureError("no b-edge follows any a-edge")
    delay = b[following[paired]] - a[paired]
    return abs(delay.mean() - period / 4)


# Jitter and spur

def time_interval_error(edges):
    """Edge times minus their least-squares straight line against edge index."""
    edges = _increasing(edges, "edges", least=2)
    index = np.arange(edges.size) - (edges.size - 1) / 2
    centred = edges - edges.mean()
    slope = (index @ centred) / (index @ index)
    return centred - slope * index


def spur_dbc(edges, f_ref):
    """Reference spur of an output edge train in dBc, floored at SPUR_FLOOR_DBC.

    The TIE over the last whole reference periods has a component of amplitude A (seconds)
    at f_ref. That is phase modulation of peak 2*pi*f_out*A, whose sidebands are half of it.
    """
    edges = _increasing(edges, "edges", least=2)
    if not f_ref > 0:
        raise MeasureError(f"f_ref must be positive, got {f_ref}")
    ratio = frequency(edges) / f_ref
    per_reference = int(round(ratio))
    if per_reference < 2 or abs(ratio - per_reference) > 0.01:
        raise MeasureError(f"edge train is {ratio:.4f} times f_ref, not a whole multiple")
    cycles = edges.size // per_reference
    if cycles < 1:
        raise MeasureError(f"edge train is shorter than one reference period ({edges.size} edges)")

    window = edges[edges.size - cycles * per_reference:]
    tie = time_interval_error(window)
    f_out = frequency(window)
    phase = np.exp(-2j * np.pi * np.arange(window.size) / per_reference)
    amplitude = 2 * abs(tie @ phase) / window.size
    if amplitude == 0:
        return SPUR_FLOOR_DBC
    return max(SPUR_FLOOR_DBC, 20 * np.log10(np.pi * f_out * amplitude))


# Loop

def count_per_window(ring_edges, ref_edges):
    """Ring edges in each window [ref edge, next ref edge)."""
    ring = _increasing(ring_edges, "ring edges", least=0)
    ref = _increasing(ref_edges, "reference edges", least=2)
    return np.diff(np.searchsorted(ring, ref, side="left")).tolist()


def phase_errors(fb_edges, ref_edges):
    """FB edge minus the nearest REF edge for every reference cycle, positive when FB is late.

    FB edges more than half a reference period outside the REF edges are dropped.
    """
    fb = _increasing(fb_edges, "FB edges")
    ref = _increasing(ref_edges, "REF edges", least=2)
    half_period = 0.5 * np.median(np.diff(ref))

    upper = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    nearest = np.where(fb - ref[upper - 1] <= ref[upper] - fb, upper - 1, upper)
    error = fb - ref[nearest]
    inside = np.abs(error) <= half_period
    if not np.any(inside):
        raise MeasureError("no FB edge lies within half a reference period of a REF edge")
    if np.any(np.diff(nearest[inside]) == 0):
        raise MeasureError("two FB edges fall in the same reference cycle")
    return error[inside]


def settling(times, values, final, tolerance):
    """First time after which |value - final| stays within tolerance, or None if it never does."""
    times, values = _waveform(times, values)
    if not np.isfinite(final):
        raise MeasureError(f"final value must be finite, got {final}")
    if not tolerance >= 0:
        raise MeasureError(f"tolerance must not be negative, got {tolerance}")
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == values.size - 1:
        return None
    return float(times[outside[-1] + 1])


def is_settled(values, tolerance, last):
    """True when each of the last values lies within tolerance of the final one."""
    if int(last) != last or last < 1:
        raise MeasureError(f"last must be a whole count of at least 1, got {last}")
    values = _array(values, "values", least=int(last))
    if not tolerance >= 0:
        raise MeasureError(f"tolerance must not be negative, got {tolerance}")
    tail = values[-int(last):]
    return bool(np.all(np.abs(tail - tail[-1]) <= tolerance))


@dataclass(frozen=True)
class Decay:
    ratio: float      # r: what is left of the error a cycle later
    amplitude: float  # A: the error at the first value, about the final one
    final: float      # c: the value the decay runs to
    rms_residual: float


def decay_fit(values, least_ratio=0.2, most_ratio=0.995, final=None):
    """Fit value[k] = c + A r^k, one value a cycle, by least squares.

    For each r the fit is linear in A and c; r itself is found on a fine grid
    and then refined. final, where given, fixes c, and only A is fitted with r:
    over a short window a free c trades against r, so a decay whose end is
    known is better read with it fixed. The fit fails when fewer than six
    values are given, when the values hold no change, or when the best r lies
    on either bound, which means the values do not decay within the window.
    """
    values = _array(values, "values", least=6)
    if np.ptp(values) == 0:
        raise MeasureError("values hold no change, so there is no decay to fit")
    if final is not None and not np.isfinite(final):
        raise MeasureError(f"final must be finite, got {final!r}")
    k = np.arange(values.size, dtype=float)

    def residual(r):
        if final is not None:
            basis = (r ** k)[:, None]
            (amplitude,), *_ = np.linalg.lstsq(basis, values - final, rcond=None)
            return float(np.sum((basis[:, 0] * amplitude + final - values) ** 2)), (amplitude, float(final))
        basis = np.column_stack([r ** k, np.ones_like(k)])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return float(np.sum((basis @ coefficients - values) ** 2)), coefficients

    grid = np.linspace(least_ratio, most_ratio, 400)
    costs = np.array([residual(r)[0] for r in grid])
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise MeasureError(f"the best decay ratio lies on the bound {grid[best]:.3f}: "
                           "the values do not decay within the window")
    low, high = grid[best - 1], grid[best + 1]
    for _ in range(60):
        third = (high - low) / 3
        if residual(low + third)[0] < residual(high - third)[0]:
            high = high - third
        else:
            low = low + third
    ratio = (low + high) / 2
    cost, (amplitude, final) = residual(ratio)
    return Decay(float(ratio), float(amplitude), float(final), float(np.sqrt(cost / values.size)))


@dataclass(frozen=True)
class LockCheck:
    right_count: bool
    settled: bool
    correction_sign_ok: bool
    locked: bool


def lock_check(counts, n, errors, tolerance, corrections, last=3):
    """Count, settling and correction sign of a run that starts in lock.

    corrections holds (phase error, correction) pairs. A correction must have the sign
    opposite to its error, and a zero on either side fails.
    """
    counts = _array(counts, "counts")
    right_count = bool(np.all(counts == n))
    settled = is_settled(errors, tolerance, last)
    try:
        pairs = np.asarray(corrections, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"corrections are not numeric pairs: {error}") from error
    if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] == 0:
        raise MeasureError(f"corrections must be (error, correction) pairs, got shape {pairs.shape}")
    if not np.all(np.isfinite(pairs)):
        raise MeasureError("corrections hold NaN or infinite values")
    error, correction = pairs.T
    correction_sign_ok = bool(np.all(np.sign(error) * np.sign(correction) < 0))
    return LockCheck(right_count, settled, correction_sign_ok,
                     right_count and settled and correction_sign_ok)


def worst(values, key=abs):
    """Worst value under key (largest key wins, first on a tie) and its index."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    try:
        scores = [key(value) for value in values]
    except TypeError as error:
        raise MeasureError(f"cannot score the values: {error}") from error
    scores = _array(scores, "scores")
    index = int(np.argmax(scores))
    return values[index], index
