"""lemclk_core as lemclk_ctrl sees it: ring, divider, tracking loop and sampler, one REF period a step."""

import csv
import math
import random
from dataclasses import dataclass
from pathlib import Path

from lemclk import model

RING_STOPPED = "ring stopped: VCTRL beyond the linear tuning of the plant"

F_REF = 250e6
VMID = 0.3
VDD = 0.7
MODE_N = {0: 10, 1: 12, 2: 16, 3: 16}
BANDS = 16
TRIM_CENTRE = 16
OFS_CENTRE = 16
DEFAULT_TABLE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "plant_ring_tt_25c.csv"

# The injected edge is the one that leaves the all-zero state, so DIV_OUT rises with it.
WINDOW_STATE = 1

# The plant reads the logic's outputs this long after each REF edge and drives
# nothing earlier than that, so a register's new value always applies.
READ_LAG_S = 1e-12


def johnson_state(state, n):
    """JS[7:0] of the Johnson divider of ratio n in state 0..n-1 (state 0 is all zeros)."""
    half = n // 2
    if state <= half:
        return (1 << state) - 1
    return ((1 << half) - 1) & ~((1 << (state - half)) - 1)


def johnson_div_out(state, n):
    """DIV_OUT is JS0 (both are driven from bit 0 of the divider), high in positions 1 to N/2."""
    return johnson_state(state, n) & 1


# Ring tuning

class RingTable:
    """Free-running ring frequency of each band at VMID, from a tuning table.

    The table's rows are (band, VCTRL, frequency). A band's frequency at VMID is
    interpolated between its two nearest VCTRL points. Away from VMID the plant
    moves the frequency with the loop's own gain (see Plant).
    """

    def __init__(self, rows, vmid=VMID):
        points = {}
        for band, vctrl, freq in rows:
            band, vctrl, freq = int(band), float(vctrl), float(freq)
            if not (math.isfinite(vctrl) and math.isfinite(freq)):
                continue
            if freq <= 0 or not 0 <= band < BANDS:
                raise ValueError(f"bad tuning row: band {band}, VCTRL {vctrl}, {freq} Hz")
            points.setdefault(band, []).append((vctrl, freq))
        missing = sorted(set(range(BANDS)) - set(points))
        if missing:
            raise ValueError(f"tuning table has no usable row for bands {missing}")
        self.vmid = vmid
        self.centres = []
        for band in range(BANDS):
            rows_band = sorted(points[band])
            below = [p for p in rows_band if p[0] <= vmid]
            above = [p for p in rows_band if p[0] >= vmid]
            if not below or not above:
                raise ValueError(f"band {band} has no tuning points on both sides of VMID {vmid} V")
            (v0, f0), (v1, f1) = below[-1], above[0]
            self.centres.append(f0 if v1 == v0 else f0 + (f1 - f0) * (vmid - v0) / (v1 - v0))
        for band in range(1, BANDS):
            if not self.centres[band] < self.centres[band - 1]:
                raise ValueError(f"band {band} is not slower than band {band - 1} at VMID")

    @classmethod
    def from_csv(cls, path=DEFAULT_TABLE, vmid=VMID):
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
        reader = csv.DictReader(lines)
        if reader.fieldnames is None or not {"band", "vctrl_v", "freq_ghz"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected columns band, vctrl_v, freq_ghz")
        return cls(((row["band"], row["vctrl_v"], float(row["freq_ghz"]) * 1e9) for row in reader), vmid)

    @classmethod
    def from_rows(cls, rows, vmid=VMID):
        """From the rows of ring.tuning (dicts with band, vctrl and freq in Hz)."""
        return cls(((row["band"], row["vctrl"], row["freq"]) for row in rows), vmid)

    def centre(self, band):
        return self.centres[band]


# Logic outputs at one REF edge

@dataclass(frozen=True)
class Controls:
    band: int = 8
    trim: int = TRIM_CENTRE
    ofs: int = OFS_CENTRE
    icp: int = 1
    mode: int = 2
    start: int = 1
    track_en: int = 0
    inj_en: int = 0
    rstb: int = 0

    def __post_init__(self):
        limits = {"band": 15, "trim": 31, "ofs": 31, "icp": 3, "mode": 3,
                  "start": 1, "track_en": 1, "inj_en": 1, "rstb": 1}
        for name, top in limits.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
                raise ValueError(f"{name} must be an integer 0..{top}, got {value!r}")

    @property
    def n(self):
        return MODE_N[self.mode]


# Filter while TRACK_EN is low: header_bias pulls VCTRL to VMID

class _HoldFilter:
    """header_bias holding VCTRL at VMID, as one pole of R_hold on the loop filter's C1 + C2.

    A pump pulse of charge q steps the held node by q / C and the step decays on
    R_hold * C. The circuit puts C1 behind R1, which this single pole leaves out.
    """

    def __init__(self, vctrl, params, tau):
        # header_bias's resistance from the plant's hold time constant: 40 ns on 38.5 pF is 1.04 kohm
        self.params = params
        self.capacitance = params.c_total
        self.ohm = tau / self.capacitance
        self.vm = vctrl
        self.d = 0.0

    @property
    def tau(self):
        return self.ohm * self.capacitance

    def vctrl(self, t=0.0):
        return self.vm * math.exp(-t / self.tau)

    def area(self, t):
        return self.vm * self.tau * -math.expm1(-t / self.tau)

    def charge(self, q):
        self.vm += q / self.capacitance

    def advance(self, t):
        self.vm *= math.exp(-t / self.tau)


class Plant:
    """Analog macro stepped by the logic's outputs at each REF edge.

    loops maps N (10, 12, 16) to the (injection off, injection on) LoopParams of
    that divide ratio, measured at the pump code icp_reference_code; each ICP
    code step scales both pump currents by sqrt(2). The ring runs at
    speed * table.centre(band) * (1 - kappa * (VCTRL - VMID)), with
    kappa = Kv / (N f_ref) of the mode, so at the target frequency its gain is
    the loop's Kv.

    While TRACK_EN is low header_bias holds VCTRL at VMID with the time constant
    hold_tau_s, and the PFD is held reset. pfd_enable=False is the circuit before
    the PFD had its enable: the PFD then runs on REF and FB with TRACK_EN low,
    and every UP or DN pulse pushes the held VCTRL with the pump current of the
    mode in use.

    static_offset_s is the injected edge against the REF edge at the PFD
    (a float, or a dict by N). The loop puts the free-running edge where FB
    meets REF, so the sampler sees injected minus free-running =
    static_offset_s + (TRIM - 16) * trim_step_s once the loop has settled, and
    follows a TRIM change with the injection-on loop's lag. With injection
    off the sampler sees replica_offset_s. Its null is
    sampler_null_s + (OFS - 16) * ofs_step_s, and samp_q is 1 when the offset is
    above the null.

    step() returns the events of one period as (time_s, signal, value) with
    signal js, div_out or samp_q. The injected (window) edge takes the divider from position 0
    to 1, where DIV_OUT rises. divider_delay_s runs from a ring edge to JS
    at the logic, counter_delay_s from JS to DIV_OUT at the counters.
    """

    def __init__(self, loops, table=None, *, speed=1.0, static_offset_s=0.0, trim_step_s=0.9e-12,
                 ofs_step_s=0.8e-12, sampler_null_s=0.0, replica_offset_s=0.0,
                 divider_delay_s=20e-12, counter_delay_s=0.0, sampler_delay_s=200e-12,
                 noise_rms_s=0.0, seed=1, icp_reference_code=1, vmid=VMID, vdd=VDD,
                 hold_tau_s=40e-9, stuck_starts=0, pfd_enable=True):
        self.loops = self._check_loops(loops)
        self.f_ref = next(iter(self.loops.values()))[0].f_ref
        self.t_ref = 1 / self.f_ref
        self.table = RingTable.from_csv() if table is None else table
        if not isinstance(self.table, RingTable):
            raise ValueError("table must be a RingTable")
        if isinstance(static_offset_s, dict):
            self.static_offset = {int(n): float(static_offset_s[n]) for n in static_offset_s}
            if set(self.static_offset) != set(self.loops):
                raise ValueError("static_offset_s must give every N of loops")
        else:
            self.static_offset = {n: float(static_offset_s) for n in self.loops}
        finite = dict(speed=speed, trim_step_s=trim_step_s, ofs_step_s=ofs_step_s,
                      sampler_null_s=sampler_null_s, replica_offset_s=replica_offset_s,
                      divider_delay_s=divider_delay_s, counter_delay_s=counter_delay_s,
                      sampler_delay_s=sampler_delay_s, noise_rms_s=noise_rms_s, vmid=vmid, vdd=vdd,
                      hold_tau_s=hold_tau_s, **{f"static_offset_{n}": v for n, v in self.static_offset.items()})
        for name, value in finite.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        for name in ("speed", "trim_step_s", "ofs_step_s", "hold_tau_s", "vdd"):
            if finite[name] <= 0:
                raise ValueError(f"{name} must be positive, got {finite[name]!r}")
        for name in ("divider_delay_s", "counter_delay_s", "sampler_delay_s", "noise_rms_s"):
            if finite[name] < 0:
                raise ValueError(f"{name} must not be negative, got {finite[name]!r}")
        if not 0 < vmid < vdd:
            raise ValueError("vmid must lie between 0 and vdd")
        if icp_reference_code not in range(4):
            raise ValueError(f"icp_reference_code must be 0..3, got {icp_reference_code!r}")
        if int(stuck_starts) != stuck_starts or stuck_starts < 0:
            raise ValueError("stuck_starts must be a non-negative integer")
        if not isinstance(pfd_enable, bool):
            raise ValueError(f"pfd_enable must be True or False, got {pfd_enable!r}")

        self.speed = speed
        self.trim_step = trim_step_s
        self.ofs_step = ofs_step_s
        self.sampler_null = sampler_null_s
        self.replica_offset = replica_offset_s
        self.divider_delay = divider_delay_s
        self.counter_delay = counter_delay_s
        self.sampler_delay = sampler_delay_s
        self.noise_rms = noise_rms_s
        self.random = random.Random(seed)
        self.icp_reference = icp_reference_code
        self.vmid, self.vdd = vmid, vdd
        self.hold_tau = hold_tau_s
        self.stuck_left = int(stuck_starts)
        self.pfd_enable = pfd_enable
        self.drift_rate = 0.0
        self.drift_from = 0.0
        self.reset()

    @staticmethod
    def _check_loops(loops):
        if not isinstance(loops, dict) or not loops:
            raise ValueError("loops must map N to (injection off, injection on) LoopParams")
        checked = {}
        f_refs = set()
        for n, pair in loops.items():
            if n not in (10, 12, 16):
                raise ValueError(f"N must be 10, 12 or 16, got {n!r}")
            if len(pair) != 2 or not all(isinstance(p, model.LoopParams) for p in pair):
                raise ValueError(f"loops[{n}] must be two LoopParams (injection off, on)")
            if any(p.n != n for p in pair):
                raise ValueError(f"loops[{n}] holds LoopParams for another N")
            f_refs.update(p.f_ref for p in pair)
            checked[n] = tuple(pair)
        if len(f_refs) != 1:
            raise ValueError("every LoopParams must have the same f_ref")
        return checked

    # state

    def reset(self):
        """Power-up state: ring stopped, VCTRL at VMID, divider in reset."""
        self.cycle = 0
        self.now = READ_LAG_S
        self.controls = None
        self.filter = _HoldFilter(0.0, next(iter(self.loops.values()))[0], self.hold_tau)
        self.filter_mode = "hold"
        self.running = False
        self.phase = 0.0
        self.edge_index = 1
        self.fb_issued = 0
        self.count = 0
        self.divider_held = True
        self.js_level = 0
        self.div_level = 0
        self.q_level = 0
        self.armed = []
        self.forced = []
        self.fb_pending = []
        self.ref_pending = []
        self.up_since = None
        self.dn_since = None
        self.pump_on = False
        self.last = {"offset_s": math.nan, "residual_s": math.nan, "pfd_error_s": math.nan,
                     "div_rise_s": math.nan, "injected": 0}
        self.trace = {key: [] for key in ("vctrl", "freq", "edges", "offset_s", "residual_s",
                                          "samp_q", "pfd_error_s", "div_rise_s", "injected", "count")}

    def drift(self, rate_s_per_s, start_s=None):
        """Static offset drifts by rate_s_per_s from start_s (now if not given)."""
        if not math.isfinite(rate_s_per_s):
            raise ValueError("drift rate must be finite")
        self.static_offset = {n: self.offset_at(n, self.now) for n in self.static_offset}
        self.drift_rate = rate_s_per_s
        self.drift_from = self.now if start_s is None else start_s

    def offset_at(self, n, t):
        return self.static_offset[n] + self.drift_rate * max(0.0, t - self.drift_from)

    def null(self, ofs):
        return self.sampler_null + (ofs - OFS_CENTRE) * self.ofs_step

    def vctrl(self):
        return self.vmid + self.filter.vctrl(0.0)

    def frequency(self, controls=None):
        c = controls or self.controls
        return self._rate(c) * (1 - self._kappa(c) * self.filter.vctrl(0.0))

    def _rate(self, c):
        return self.speed * self.table.centre(c.band)

    def _kappa(self, c):
        off = self.loops[self._n(c)][0]
        return off.Kv_hz_per_v / off.f_out

    def _n(self, c):
        n = c.n
        if n not in self.loops:
            raise ValueError(f"mode {c.mode} asks for N = {n}, which loops does not give")
        return n

    # one REF period

    def step(self, controls):
        if not isinstance(controls, Controls):
            raise ValueError("step needs the logic's outputs as Controls")
        c = controls
        n = self._n(c)
        t_k = self.cycle * self.t_ref
        t_next = t_k + self.t_ref
        t_end = t_next + READ_LAG_S
        events = []
        self.count_edges = 0
        self._apply(c, t_k, events)

        self.ref_pending.append(t_next)
        if c.start:
            self.forced.append(t_next + self.offset_at(n, t_next))
        elif c.inj_en:
            self.armed.append(t_next)

        trim_shift = (c.trim - TRIM_CENTRE) * self.trim_step
        while True:
            edge = self._next_edge(c, n)
            t_edge = edge[0] if edge else math.inf
            t_fb = math.inf
            if edge and edge[3] and self.fb_issued != self.edge_index:
                t_fb = max(edge[1] + trim_shift, self.now)
            t_other = min(self.fb_pending + self.ref_pending + [t_end])
            first = min(t_edge, t_fb, t_other)
            if first >= t_end:
                break
            if first == t_fb:
                self.fb_issued = self.edge_index
                self._pfd(c, n, "fb", t_fb)
            elif first == t_edge:
                self._ring_edge(c, n, edge, trim_shift, events)
            elif self.fb_pending and first == min(self.fb_pending):
                self.fb_pending.remove(first)
                self._pfd(c, n, "fb", first)
            else:
                self.ref_pending.remove(first)
                self._pfd(c, n, "ref", first)

        self._advance(c, t_end)
        self._pump_partial(c, n, t_end)
        self.armed = [t for t in self.armed if t + self.t_ref > t_end]
        self.cycle += 1
        self._record(c)
        events.sort(key=lambda event: event[0])
        return events

    def _apply(self, c, t_k, events):
        previous = self.controls
        self.controls = c
        if previous is not None and previous.mode != c.mode:
            self.fb_pending.clear()

        # ring start
        if c.start:
            self.running = False
        elif previous is None or previous.start:
            if self.stuck_left > 0:
                self.stuck_left -= 1
                self.running = False
            else:
                self.running = True
                self.forced.clear()
                self.phase = self._rate(c) * (self.now - t_k)
                self.edge_index = 1
                self.fb_issued = 0

        # divider reset is asynchronous
        if not c.rstb:
            self.divider_held = True
            self.count = 0
            self._emit_state(c, 0, t_k + self.divider_delay, events)
        elif self.divider_held:
            self.divider_held = False
            self.count = 0

        # filter mode
        mode = "hold" if not c.track_en else ("on" if c.inj_en else "off")
        params = self._loop(c, "off" if mode == "hold" else mode)
        if mode != self.filter_mode or self.filter.params is not params:
            if mode == "hold":
                self.filter = _HoldFilter(self.filter.vctrl(0.0), params, self.hold_tau)
            elif self.filter_mode == "hold":
                self.filter = model.LoopFilter(params, mode, vm=self.filter.vctrl(0.0))
            else:
                self.filter = model.LoopFilter(params, mode, vm=self.filter.vm, d=self.filter.d)
        self.filter_mode = mode

        # PFD held reset while TRACK_EN is low, unless it has no enable
        pump_on = bool(c.track_en) or not self.pfd_enable
        if not pump_on:
            self.up_since = self.dn_since = None
        self.pump_on = pump_on

    def _loop(self, c, mode):
        off, on = self.loops[self._n(c)]
        return on if mode == "on" else off

    def _icp(self, c):
        mode = "on" if c.inj_en else "off"
        return self._loop(c, mode).icp(mode) * 2 ** ((c.icp - self.icp_reference) / 2)

    def _emit_state(self, c, state, t, events):
        n = self._n(c)
        t = max(t, self.now + 1e-15)
        js = johnson_state(state, n)
        if js != self.js_level:
            events.append((t, "js", js))
            self.js_level = js
        div = johnson_div_out(state, n)
        if div != self.div_level:
            t_div = t + self.counter_delay
            events.append((t_div, "div_out", div))
            if div:
                phase = (t_div + self.t_ref / 2) % self.t_ref - self.t_ref / 2
                self.last["div_rise_s"] = phase
            self.div_level = div

    # ring

    def _advance(self, c, t):
        dt = t - self.now
        if dt <= 0:
            return
        if self.running:
            self.phase += self._rate(c) * (dt - self._kappa(c) * self.filter.area(dt))
        self.filter.advance(dt)
        self.now = t

    def _free_edge(self, c):
        """Time at which the ring's phase reaches its next edge, without injection.

        It lies in the past when an injected edge comes later than the free-running one.
        """
        rate, kappa = self._rate(c), self._kappa(c)
        target = self.edge_index - self.phase
        f = self.filter
        dt = target / (rate * (1 - kappa * f.vctrl(0.0)))
        for _ in range(30):
            error = rate * (dt - kappa * f.area(dt)) - target
            slope = rate * (1 - kappa * f.vctrl(dt))
            if slope <= 0:
                raise RuntimeError(RING_STOPPED)
            move = error / slope
            dt -= move
            if abs(move) < 1e-17:
                break
        return self.now + dt

    def _next_edge(self, c, n):
        """(time, free-running time, injecting REF edge or None, window) of the next ring edge."""
        if self.forced:
            return (max(self.forced[0], self.now), None, None, False)
        if not self.running:
            return None
        t_free = self._free_edge(c)
        window = not self.divider_held and (self.count + 1) % n == WINDOW_STATE
        if window and self.armed:
            period = 1 / self.frequency(c)
            for t_ref in self.armed:
                t_inj = t_ref + self.offset_at(n, t_ref)
                if abs(t_inj - t_free) < period / 2:
                    return (max(t_inj, self.now), t_free, t_ref, True)
        return (max(t_free, self.now), t_free, None, window)

    def _ring_edge(self, c, n, edge, trim_shift, events):
        t_edge, t_free, injected, window = edge
        self._advance(c, t_edge)
        if t_free is None:
            self.forced.pop(0)
        else:
            self.phase = float(self.edge_index)
            self.edge_index += 1
        if injected is not None:
            self.armed.remove(injected)
        self.count_edges += 1
        if self.divider_held:
            return
        self.count += 1
        state = self.count % n
        self._emit_state(c, state, t_edge + self.divider_delay, events)
        if not window:
            return

        # window edge: FB to the PFD, one decision of the sampler
        if self.fb_issued != self.edge_index - 1:
            self.fb_pending.append(max(t_free + trim_shift, self.now))
        self.fb_issued = 0
        offset = (t_edge - t_free) if injected is not None else self.replica_offset
        if self.noise_rms:
            offset += self.random.gauss(0.0, self.noise_rms)
        residual = offset - self.null(c.ofs)
        q = int(residual > 0)
        if q != self.q_level:
            events.append((t_edge + self.sampler_delay, "samp_q", q))
            self.q_level = q
        self.last.update(offset_s=offset, residual_s=residual, injected=int(injected is not None))

    # phase detector and pump

    def _pfd(self, c, n, kind, t):
        self._advance(c, t)
        if not self.pump_on:
            return
        # charge of a pulse = pump current times its width
        icp = self._icp(c)
        if kind == "ref":
            if self.dn_since is not None:
                self._charge(icp * (t - self.dn_since))
                self.last["pfd_error_s"] = self.dn_since - t
                self.dn_since = None
            elif self.up_since is None:
                self.up_since = t
        else:
            if self.up_since is not None:
                self._charge(-icp * (t - self.up_since))
                self.last["pfd_error_s"] = t - self.up_since
                self.up_since = None
            elif self.dn_since is None:
                self.dn_since = t

    def _pump_partial(self, c, n, t):
        # a pulse longer than a period is charged in pieces, one a step
        icp = self._icp(c)
        if self.up_since is not None and t - self.up_since > self.t_ref / 2:
            self._charge(-icp * (t - self.up_since))
            self.up_since = t
        if self.dn_since is not None and t - self.dn_since > self.t_ref / 2:
            self._charge(icp * (t - self.dn_since))
            self.dn_since = t

    def _charge(self, q):
        self.filter.charge(q)
        low, high = -self.vmid, self.vdd - self.vmid
        v = self.filter.vctrl(0.0)
        if not low <= v <= high or not low <= self.filter.vm <= high:
            self.filter.vm = min(max(self.filter.vm, low), high)
            self.filter.d = 0.0

    def _record(self, c):
        trace = self.trace
        trace["vctrl"].append(self.vctrl())
        trace["freq"].append(self.frequency(c) if self.running else 0.0)
        trace["edges"].append(self.count_edges)
        trace["offset_s"].append(self.last["offset_s"])
        trace["residual_s"].append(self.last["residual_s"])
        trace["samp_q"].append(self.q_level)
        trace["pfd_error_s"].append(self.last["pfd_error_s"])
        trace["div_rise_s"].append(self.last["div_rise_s"])
        trace["injected"].append(self.last["injected"])
        trace["count"].append(self.count)
