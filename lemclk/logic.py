"""The logic bench: lemclk_ctrl in Icarus through cocotb, closed around the Python plant."""

import argparse
import json
import math
import os
import sys
import tempfile
import time
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from lemclk import model, plant, pump
from lemclk.spice import ROOT, SimulationError

F_REF = plant.F_REF
T_REF_US = 1e6 / F_REF
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
TOP = "lemclk_ctrl"
MODE_CODE = {10: 0, 12: 1, 16: 2}
LOCK_LIMIT_CYCLES = 750  # 3 us

ADDR = {"mode": 0x00, "ctrl": 0x01, "ofs_ovr": 0x04, "status": 0x06, "band": 0x08, "trim": 0x09,
        "ofs": 0x0A, "icp": 0x0B, "stored_trim": 0x14, "icp_table": 0x20}
CAL_EN, OFS_OVR, RESTART = 0x01, 0x08, 0x80
STATUS_BITS = {"lock": 0, "loss_of_lock": 1, "cal_done": 2, "cal_failed": 3, "ring_restarted": 4}


class LogicBenchError(SimulationError):
    pass


# plant records

def typical_loops(kappa=1.5, on_mhz=None, off_mhz=None):
    """Loops of the three divide ratios from the circuits' pump and filter values.

    The ring's gain is kappa * f_out (1.5/V is 6 GHz/V at 4 GHz), so every N has
    the same injection gain. on_mhz or off_mhz resize the pump currents to that
    crossover instead.
    """
    values = pump.filter_values()
    loops = {}
    for n in MODE_CODE:
        kv = kappa * n * F_REF
        params = model.LoopParams(Kv_hz_per_v=kv, n=n, f_ref=F_REF, icp_off=values["Icp_off"],
                                  icp_on=values["Icp_on"], r1=values["R1"], c1=values["C1"],
                                  c2=values["C2"])
        if on_mhz is not None:
            g = 2 * math.sin(math.pi * on_mhz * 1e6 / F_REF)
            params = replace(params, icp_on=g * params.c_total * params.f_out ** 2 / (n * kv))
        if off_mhz is not None:
            params = replace(params, icp_off=params.icp_off * _off_scale(params, off_mhz))
        loops[n] = (params, params)
    return loops


def _off_scale(params, target_mhz):
    scale = 1.0
    for _ in range(30):
        f_c, _ = model.bandwidth_and_margin(params.scaled(scale), "off")
        scale *= (target_mhz / f_c) ** 1.5
    return scale


def loops_spec(loops):
    return {str(n): {"off": asdict(off), "on": asdict(on)} for n, (off, on) in loops.items()}


def plant_spec(loops, table=None, **kwargs):
    """A JSON-ready record of one plant: loops, tuning rows and Plant keywords."""
    if isinstance(kwargs.get("static_offset_s"), dict):
        kwargs["static_offset_s"] = {str(n): v for n, v in kwargs["static_offset_s"].items()}
    rows = None
    if table is not None:
        rows = [[band, table.vmid, freq] for band, freq in enumerate(table.centres)]
    return {"loops": loops_spec(loops), "table": rows, "kwargs": kwargs}


def build_plant(spec):
    loops = {int(n): (model.LoopParams(**pair["off"]), model.LoopParams(**pair["on"]))
             for n, pair in spec["loops"].items()}
    table = plant.RingTable(spec["table"]) if spec.get("table") else None
    kwargs = dict(spec.get("kwargs", {}))
    if isinstance(kwargs.get("static_offset_s"), dict):
        kwargs["static_offset_s"] = {int(n): v for n, v in kwargs["static_offset_s"].items()}
    return plant.Plant(loops, table, **kwargs)


def speed_for(ratio, n=16, band=8, table=None):
    """Plant speed that puts band's VMID frequency at ratio times N f_ref."""
    table = table or plant.RingTable.from_csv()
    return ratio * n * F_REF / table.centre(band)


# scripts

def reset_ops():
    return [{"op": "reset", "cycles": 4}]


def write(name, data, mark=None, offset=0):
    op = {"op": "write", "addr": ADDR[name] + offset, "data": int(data)}
    if mark:
        op["mark"] = mark
    return op


def read(name, as_name=None, offset=0):
    return {"op": "read", "addr": ADDR[name] + offset, "name": as_name or name}


def lock_ops(mark="lock", cycles=1000, then=150):
    return [{"op": "run", "cycles": cycles, "until": "lock", "mark": mark, "then": then}]


def final_reads():
    return [read("status"), read("band"), read("trim"), read("ofs"), read("icp")]


def startup_ops(mode=2, ctrl=CAL_EN, icp_codes=None):
    """Reset, optional writes, and a restart when the start-up must see them."""
    ops = reset_ops()
    restart = mode != 2 or icp_codes is not None
    if ctrl != CAL_EN and not restart:
        ops.append(write("ctrl", ctrl))
    if mode != 2:
        ops.append(write("mode", mode))
    for address, data in icp_table_writes(icp_codes):
        ops.append({"op": "write", "addr": address, "data": data})
    if restart:
        ops.append(write("ctrl", ctrl | RESTART, mark="start"))
    return ops


def icp_table_writes(icp_codes):
    """ICP_TABLE writes from {N: code} or {N: [16 codes]}; nothing for None."""
    if icp_codes is None:
        return []
    writes = []
    for n, codes in icp_codes.items():
        codes = [codes] * 16 if isinstance(codes, int) else list(codes)
        if len(codes) != 16 or any(c not in range(4) for c in codes):
            raise ValueError(f"icp_codes[{n}] must be one code 0..3 or 16 of them")
        for k in range(4):
            data = sum(codes[4 * k + j] << (2 * j) for j in range(4))
            writes.append((ADDR["icp_table"] + 4 * MODE_CODE[int(n)] + k, data))
    return writes


def mode_change_ops(sequence, hold=60, label=""):
    ops = []
    for index, mode in enumerate(sequence):
        ops.append(write("mode", mode, mark=f"change{label}{index}"))
        ops.append({"op": "run", "cycles": 6, "until": "unlock", "mark": f"drop{label}{index}"})
        ops.append({"op": "run", "cycles": 1200, "until": "lock", "mark": f"relock{label}{index}",
                    "then": hold})
    return ops


# the cases

TRIM_STEP = 0.9e-12
BENCH_OFFSETS = dict(static_offset_s={10: 2.5e-12, 12: -1.8e-12, 16: 3.4e-12}, trim_step_s=TRIM_STEP,
                     replica_offset_s=1.1e-12, sampler_null_s=-0.4e-12, divider_delay_s=20e-12)
MODE_SEQUENCE = (0, 1, 2, 1, 0, 2)
R27_POSITIONS = (0.5, 0.6)   # of the way from band 8's VMID frequency to band 9's
SEARCH_PROBES = ("win_count", "win_done")
SEARCH_WINDOW = 32
WRITE_PROBES = ("win_start", "win_done", "win_count", "seq_state")
ST_BAND_SETTLE, ST_BAND_COUNT = 2, 3
LOCK_WINDOW_CYCLES = SEARCH_WINDOW + 2   # two cycles to hand the end over and start again
WRITE_PHASES = range(20, 20 + LOCK_WINDOW_CYCLES)
R6_NOISE_STEP = 4e-12
R6_NOISE_HOLD = 25000   # 100 us


def null_at(code, step=TRIM_STEP):
    """Static offset that puts the sampler's null (0 at OFS 16) at a fractional TRIM code."""
    return -(code - plant.TRIM_CENTRE) * step


def case(name, kind, spec, script, **expect):
    return {"name": name, "kind": kind, "plant": spec, "script": script, "expect": expect}


def bench_cases(r8_points=None, c5_points=8):
    loops = typical_loops()
    table = plant.RingTable.from_csv()
    cases = []

    # lock from reset in each mode
    for n, mode in MODE_CODE.items():
        spec = plant_spec(loops, **BENCH_OFFSETS)
        cases.append(case(f"lock_n{n}", "lock", spec, startup_ops(mode) + lock_ops() + final_reads(), n=n))

    # R1: ring speed against the reference, DIV_OUT within 5 ps of REF in lock
    for index, ratio in enumerate((0.6, 0.97, 1.0, 1.03, 1.4)):
        static = 1.5e-12 if index % 2 == 0 else -4e-12
        spec = plant_spec(loops, speed=speed_for(ratio, table=table),
                          **dict(BENCH_OFFSETS, static_offset_s=static, divider_delay_s=2e-12))
        cases.append(case(f"r1_ratio_{ratio:g}", "ratio", spec, reset_ops() + lock_ops() + final_reads(),
                          n=16, ratio=ratio))

    # R6: frozen residual of 0.6 step with OFS held at its centre code, and a three-code drift
    frozen = dict(BENCH_OFFSETS, static_offset_s=null_at(12.4), replica_offset_s=0.0, sampler_null_s=0.0)
    cases.append(case("r6_frozen_residual", "hold", plant_spec(loops, **frozen),
                      startup_ops(ctrl=CAL_EN | OFS_OVR) + lock_ops(then=1000) + final_reads(),
                      n=16, hold=1000))
    drift = dict(frozen, static_offset_s=null_at(16.5))
    rate = 3 * TRIM_STEP / (400 * T_REF_US * 1e-6)
    cases.append(case("r6_drift_three_codes", "drift", plant_spec(loops, **drift),
                      startup_ops(ctrl=CAL_EN | OFS_OVR) + lock_ops(then=100)
                      + [{"op": "plant", "drift": rate, "mark": "drift"}, {"op": "run", "cycles": 400},
                         {"op": "plant", "drift": 0.0, "mark": "drift_end"},
                         {"op": "run", "cycles": 1500, "until": "unlock", "mark": "unlock", "then": 4}]
                      + final_reads(), n=16))

    # R6 with noise: 1.8 ps rms on every decision and a 2 ps residual either side of the
    # null, which a 4 ps trim step leaves, held for 100 us
    noisy = dict(frozen, static_offset_s=null_at(12.5, R6_NOISE_STEP), trim_step_s=R6_NOISE_STEP,
                 noise_rms_s=1.8e-12, seed=6)
    cases.append(case("r6_noise_seeded", "hold", plant_spec(loops, **noisy),
                      startup_ops(ctrl=CAL_EN | OFS_OVR) + lock_ops(then=R6_NOISE_HOLD) + final_reads(),
                      n=16, hold=R6_NOISE_HOLD))

    # R7: tracking bandwidth and the null's position
    for on_mhz, code in ((1.0, 17.5), (2.5, 24.4), (5.0, 29.0)):
        spec = plant_spec(typical_loops(on_mhz=on_mhz),
                          **dict(BENCH_OFFSETS, static_offset_s=null_at(code), replica_offset_s=0.0,
                                 sampler_null_s=0.0))
        cases.append(case(f"r7_{on_mhz:g}mhz_null_{code:g}", "track", spec,
                          startup_ops(ctrl=CAL_EN | OFS_OVR) + lock_ops(cycles=1500, then=300) + final_reads(),
                          n=16, on_mhz=on_mhz, null_code=code, lock_limit=on_mhz >= 2.5))

    # R8: target swept over the boundary of two adjacent bands, bands narrowed to 20 % overlap
    kappa = r8_kappa(table, 8)
    narrow = {n: (p, p) for n, p in ((n, model.size_loop(kappa * n * F_REF, n, F_REF)) for n in MODE_CODE)}
    centre_8, centre_9 = table.centre(8), table.centre(9)
    middle = (centre_8 + centre_9) / 2
    points = r8_points if r8_points is not None else [middle * (1 + 0.001 * k) for k in range(-15, 16)]
    for index, f_centre in enumerate(points):
        spec = plant_spec(narrow, speed=16 * F_REF / f_centre, **BENCH_OFFSETS)
        position = (centre_8 - f_centre) / (centre_8 - centre_9)
        cases.append(case(f"r8_point_{index:02d}", "band", spec, reset_ops() + lock_ops(then=30) + final_reads(),
                          n=16, kappa=kappa, position=position))

    # R27: start-up with the target between bands 8 and 9, once with the pump pushing the held
    # VCTRL (the PFD before it had its enable) and once with the PFD held reset as built
    f_8, f_9 = table.centre(8), table.centre(9)
    for n in (16, 10):
        for position in R27_POSITIONS:
            f_target = f_8 - position * (f_8 - f_9)
            for label, enable in (("push", False), ("held", True)):
                spec = plant_spec(loops, speed=n * F_REF / f_target, **dict(BENCH_OFFSETS, pfd_enable=enable))
                record = case(f"r27_n{n}_pos_{position:g}_{label}", "search", spec,
                              startup_ops(MODE_CODE[n]) + lock_ops() + final_reads(), n=n, position=position,
                              held_case=None if enable else f"r27_n{n}_pos_{position:g}_held")
                record["probe"] = list(SEARCH_PROBES)
                cases.append(record)

    # C5: REF phase against the divider, with a real DIV_OUT-to-counter delay
    t_ring = 1 / (16 * F_REF)
    for index in range(c5_points):
        delay = index * (4e-9 / c5_points) + (index % 4) * t_ring / 4
        spec = plant_spec(loops, **dict(BENCH_OFFSETS, divider_delay_s=delay, counter_delay_s=80e-12))
        cases.append(case(f"c5_phase_{index:02d}", "phase", spec, reset_ops() + lock_ops(then=60) + final_reads(),
                          n=16, delay_s=delay))

    # calibration that cannot succeed
    for sign, label in ((1, "late"), (-1, "early")):
        spec = plant_spec(loops, **dict(BENCH_OFFSETS, static_offset_s=sign * 20e-12))
        cases.append(case(f"cal_fail_{label}", "cal_fail", spec,
                          reset_ops() + [{"op": "run", "cycles": 1500}] + final_reads(), n=16))

    # every mode change
    spec = plant_spec(loops, **BENCH_OFFSETS)
    cases.append(case("mode_changes", "modes", spec,
                      reset_ops() + lock_ops(then=40) + mode_change_ops(MODE_SEQUENCE) + final_reads(),
                      sequence=list(MODE_SEQUENCE)))

    # MODE written at every phase of the lock window, into a new mode and back into a stored one
    spec = plant_spec(loops, **BENCH_OFFSETS)
    for phase in WRITE_PHASES:
        script = (reset_ops() + lock_ops(then=phase) + mode_change_ops([0], hold=phase, label="_new")
                  + mode_change_ops([2], hold=40, label="_stored") + final_reads())
        record = case(f"write_phase_{phase:02d}", "write_phase", spec, script, sequence=[0, 2], phase=phase)
        record["probe"] = list(WRITE_PROBES)
        cases.append(record)

    # R22: relock at ss_125c with the stored TRIM three codes off
    ss_loops, ss_codes = ss_like()
    spec = plant_spec(ss_loops, **BENCH_OFFSETS)
    shifted = {str(n): v for n, v in BENCH_OFFSETS["static_offset_s"].items()}
    shifted["16"] += 3 * TRIM_STEP
    cases.append(case("r22_stored_trim_off", "r22", spec,
                      startup_ops(icp_codes=ss_codes) + lock_ops(then=40)
                      + [read("stored_trim", "trim_before", 2)]
                      + mode_change_ops([0]) + [{"op": "plant", "static_offset": shifted, "mark": "shift"}]
                      + mode_change_ops([2], label="_back") + [read("stored_trim", "trim_after", 2)]
                      + final_reads(), n=16))
    return cases


def r8_kappa(table, band, overlap=0.2, span_v=0.4):
    """Gain per volt that gives adjacent bands the specification's least overlap."""
    f_low, f_high = table.centre(band + 1), table.centre(band)
    return (1 + overlap) * (f_high - f_low) / (span_v / 2 * (f_high + f_low))


def ss_like():
    """Slow-corner loops: 2.0 MHz off and 1.2 MHz on at ICP code 1, as the first loop's
    model gave at ss_125c, with the table raised to code 3 for every band."""
    loops = typical_loops(kappa=1.1, on_mhz=1.2, off_mhz=2.0)
    return loops, {n: 3 for n in MODE_CODE}


# checks

class Checks:
    def __init__(self, name):
        self.name = name
        self.items = []
        self.figures = {}

    def check(self, label, ok, detail=""):
        self.items.append((label, bool(ok), detail))
        return bool(ok)

    @property
    def failures(self):
        return [item for item in self.items if not item[1]]


def status_bits(value):
    if value is None:
        return None
    return {name: (value >> bit) & 1 for name, bit in STATUS_BITS.items()}


def first(values, start, wanted):
    for index in range(start, len(values)):
        if values[index] == wanted:
            return index
    return None


def common_checks(checks, result, spec):
    trace, marks = result["trace"], result["marks"]
    release = marks.get("reset_release", 0)
    unknown = sum(trace["unknown"][release + 1:])
    checks.check("no unknown outputs after reset", unknown == 0, f"{unknown} unknown output samples")
    return release


def lock_checks(checks, result, spec, n, start_mark=None, lock_limit=True, hold_cycles=None, final=True):
    trace, marks, reads, plant_trace = result["trace"], result["marks"], result["reads"], result["plant"]
    release = common_checks(checks, result, spec)
    start = marks.get(start_mark or "start", release)
    lock = marks.get("lock")
    if not checks.check("LOCK asserts", lock is not None, "LOCK never asserted"):
        return None
    cycles = lock - start
    checks.figures["lock_us"] = cycles * T_REF_US
    if lock_limit:
        checks.check("lock within 3 us", cycles <= LOCK_LIMIT_CYCLES, f"{cycles * T_REF_US:.2f} us")
    end = len(trace["lock"]) if hold_cycles is None else min(len(trace["lock"]), lock + hold_cycles)
    drops = [k for k in range(lock, end) if trace["lock"][k] != 1]
    checks.check("LOCK held", not drops, f"dropped at cycle {drops[0] - lock} after lock" if drops else "")
    if not final:
        return lock
    status = status_bits(reads.get("status"))
    checks.check("STATUS read", status is not None)
    if status:
        checks.check("cal_done", status["cal_done"] == 1)
        checks.check("no cal_failed", status["cal_failed"] == 0)
        checks.check("no loss_of_lock", status["loss_of_lock"] == 0)
    edges = plant_trace["edges"][-32:]
    checks.check("right count with injection", all(e == n for e in edges) and all(plant_trace["injected"][-32:]),
                 f"ring cycles per period {sorted(set(edges))}")
    kwargs = spec["kwargs"]
    step = kwargs.get("trim_step_s", TRIM_STEP)
    residual = plant_trace["residual_s"][-1]
    checks.figures["residual_steps"] = residual / step
    checks.check("offset within one trim step", abs(residual) <= step, f"{residual / step:+.2f} steps")
    vctrl = plant_trace["vctrl"][-1]
    checks.figures["vctrl_v"] = vctrl
    checks.check("VCTRL inside 0.1 to 0.5 V", 0.1 <= vctrl <= 0.5, f"{vctrl:.3f} V")
    ofs = reads.get("ofs")
    if ofs is not None and not (kwargs.get("replica_offset_s", 0.0) == 0.0 and kwargs.get("sampler_null_s", 0.0) == 0.0):
        null = kwargs.get("sampler_null_s", 0.0) + (ofs - plant.OFS_CENTRE) * kwargs.get("ofs_step_s", 0.8e-12)
        error = null - kwargs.get("replica_offset_s", 0.0)
        checks.check("OFS within one step of the injection-off offset", abs(error) <= kwargs.get("ofs_step_s", 0.8e-12),
                     f"OFS {ofs}, null minus offset {error * 1e12:+.2f} ps")
    return lock


def own_count(ring, band):
    """Ring cycles a count window gives band at VMID on an unbiased counter."""
    return SEARCH_WINDOW * ring.speed * ring.table.centre(band) / ring.f_ref


def search_windows(result, spec):
    """(band, count, the ring's own count at VMID) of every band window, from the probed counter.

    A band window is one that ends while RSTB is high and START and TRACK_EN are low.
    """
    trace = result["trace"]
    missing = [name for name in SEARCH_PROBES + ("band", "start", "rstb", "track_en") if name not in trace]
    if missing:
        raise ValueError(f"trace holds no {', '.join(missing)}")
    ring = build_plant(spec)
    windows = []
    for k, done in enumerate(trace["win_done"]):
        if done is None:
            raise ValueError(f"win_done unknown at cycle {k}")
        if done != 1 or trace["start"][k] != 0 or trace["rstb"][k] != 1 or trace["track_en"][k] != 0:
            continue
        band, count = trace["band"][k], trace["win_count"][k]
        if band is None or count is None:
            raise ValueError(f"band or window count unknown at cycle {k}")
        windows.append((band, count, own_count(ring, band)))
    return windows


def taken_windows(result, spec, begin, end):
    """Band windows that the sequencer acted on in cycles [begin, end), as dicts.

    The sequencer stays in its band window state until it takes a window's end, so a window is
    taken at the last cycle of that state. The window began at the REF edge after the last
    win_start before it, and its settle at the first cycle of the band settle just before.
    """
    trace = result["trace"]
    missing = [name for name in WRITE_PROBES + ("band",) if name not in trace]
    if missing:
        raise ValueError(f"trace holds no {', '.join(missing)}")
    state, done, start = trace["seq_state"], trace["win_done"], trace["win_start"]
    end = min(end, len(state) - 1)
    unknown = [k for k in range(end + 1) if start[k] is None]
    unknown += [k for k in range(begin, end + 1) if state[k] is None or done[k] is None]
    if unknown:
        raise ValueError(f"sequencer state or window handshake unknown at cycle {min(unknown)}")
    ring = build_plant(spec)
    windows = []
    for k in range(begin, end):
        if state[k] != ST_BAND_COUNT or state[k + 1] == ST_BAND_COUNT or done[k] != 1:
            continue
        last_start = next((j for j in range(k - 1, -1, -1) if start[j] == 1), None)
        settle = k
        while settle > 0 and state[settle] == ST_BAND_COUNT:
            settle -= 1
        while settle > 0 and state[settle - 1] == ST_BAND_SETTLE:
            settle -= 1
        band, count = trace["band"][k], trace["win_count"][k]
        if last_start is None or state[settle] != ST_BAND_SETTLE or band is None or count is None:
            raise ValueError(f"band window at cycle {k} has no start, settle, band or count")
        windows.append({"cycle": k, "start": last_start + 1, "settle": settle, "band": band, "count": count,
                        "own": own_count(ring, band)})
    return windows


def write_window_checks(checks, result, spec, label):
    """A relock's band windows after the MODE write of label: each its own, and each counting the band."""
    marks = result["marks"]
    change, relock = marks.get(f"change{label}"), marks.get(f"relock{label}")
    if change is None:
        checks.check(f"band windows after write {label} read", False, "no write mark")
        return
    end = relock if relock is not None else len(result["trace"]["lock"]) - 1
    try:
        windows = taken_windows(result, spec, change, end)
    except ValueError as error:
        checks.check(f"band windows after write {label} read", False, str(error))
        return
    if not checks.check(f"band windows after write {label} read", bool(windows), "no band window taken"):
        return
    stale = [w for w in windows if w["start"] <= w["settle"]]
    checks.check(f"no band window after write {label} began before its settle", not stale,
                 ", ".join(f"cycle {w['cycle'] - change} began at {w['start'] - change}, settle at "
                           f"{w['settle'] - change}" for w in stale))
    worst = max(windows, key=lambda w: abs(w["count"] - w["own"]))
    checks.figures[f"band_count_error{label}"] = worst["count"] - worst["own"]
    checks.check(f"band counts after write {label} within 1 of the ring's own at VMID",
                 abs(worst["count"] - worst["own"]) <= 1,
                 f"band {worst['band']} counted {worst['count']} against {worst['own']:.2f}")


def search_checks(checks, result, spec, expect, results_by_name):
    try:
        windows = search_windows(result, spec)
    except ValueError as error:
        checks.check("band windows read", False, str(error))
        return
    if not checks.check("band windows read", len(windows) >= 4, f"{len(windows)} band windows"):
        return
    band, count, own = max(windows, key=lambda window: abs(window[1] - window[2]))
    checks.figures["search_bias_counts"] = count - own
    checks.figures["search_bias_pct"] = 100 * (count / own - 1)
    checks.check("band counts within 1 of the ring's own at VMID", abs(count - own) <= 1,
                 f"band {band} counted {count} against {own:.2f}")
    band_found = result["reads"].get("band")
    if band_found is not None:
        checks.figures["band"] = band_found
    held = expect.get("held_case")
    if held:
        other = (results_by_name or {}).get(held)
        if not checks.check("case with the PFD held reset ran", bool(other) and not other.get("error")):
            return
        held_band = other["reads"].get("band")
        checks.check("same band as with the PFD held reset", band_found is not None and band_found == held_band,
                     f"band {band_found} against {held_band}")


def evaluate(case_record, result, results_by_name=None):
    checks = Checks(case_record["name"])
    if result is None:
        checks.check("case ran", False, "no result")
        return checks
    if result.get("error"):
        checks.check("case ran", False, result["error"].strip().splitlines()[-1])
        return checks
    kind, spec, expect = case_record["kind"], case_record["plant"], case_record["expect"]
    trace, marks, reads = result["trace"], result["marks"], result["reads"]
    n = expect.get("n", 16)

    if kind in ("lock", "ratio", "band", "phase", "track", "search"):
        lock = lock_checks(checks, result, spec, n, lock_limit=expect.get("lock_limit", True))
        if kind == "search":
            search_checks(checks, result, spec, expect, results_by_name)
        if kind == "ratio":
            release = marks.get("reset_release", 0)
            bands = [b for b in trace["band"][release:] if b is not None]
            moves = [b - a for a, b in zip(bands, bands[1:]) if b != a]
            ratio = expect["ratio"]
            if ratio != 1.0:
                wanted = -1 if ratio < 1 else 1
                checks.check("search steps the right way", bool(moves) and moves[0] * wanted > 0,
                             f"first band move {moves[0] if moves else 'none'}")
            fall = result["plant"]["div_rise_s"][-1]
            checks.check("DIV_OUT within 5 ps of REF", abs(fall) <= 5e-12, f"{fall * 1e12:+.1f} ps")
        if kind == "phase" and results_by_name and "lock_n16" in results_by_name:
            reference = results_by_name["lock_n16"]
            if reference and not reference.get("error"):
                checks.check("same band as at the reference phase",
                             reads.get("band") == reference["reads"].get("band"),
                             f"band {reads.get('band')} against {reference['reads'].get('band')}")
    elif kind == "hold":
        lock = lock_checks(checks, result, spec, n)
        if lock is not None:
            held = trace["lock"][lock:lock + expect["hold"]]
            checks.check(f"LOCK held {expect['hold']} cycles", len(held) == expect["hold"] and all(v == 1 for v in held))
            trims = [t for t in trace["trim"][lock:] if t is not None]
            checks.check("TRIM stays within a code of the frozen one", max(trims) - min(trims) <= 1,
                         f"TRIM {min(trims)}..{max(trims)}")
    elif kind == "drift":
        lock = lock_checks(checks, result, spec, n, hold_cycles=100, final=False)
        unlock = marks.get("unlock")
        checks.check("three-code drift drops LOCK", unlock is not None)
        status = status_bits(reads.get("status"))
        checks.check("loss_of_lock set", bool(status) and status["loss_of_lock"] == 1)
        if unlock is not None:
            checks.figures["drop_us"] = (unlock - marks["drift"]) * T_REF_US
    elif kind == "cal_fail":
        release = common_checks(checks, result, spec)
        checks.check("LOCK never asserts", all(v == 0 for v in trace["lock"][release:]))
        status = status_bits(reads.get("status"))
        checks.check("cal_failed set", bool(status) and status["cal_failed"] == 1, f"STATUS {reads.get('status')}")
    elif kind in ("modes", "r22", "write_phase"):
        lock = lock_checks(checks, result, spec, n=plant.MODE_N[expect.get("sequence", [2])[-1]],
                           hold_cycles=min(40, expect.get("phase", 40)))
        relocks = []
        labels = sorted(k[len("change"):] for k in marks if k.startswith("change"))
        for label in labels:
            change, drop, relock = marks[f"change{label}"], marks.get(f"drop{label}"), marks.get(f"relock{label}")
            checks.check(f"LOCK drops after mode write {label}", drop is not None)
            if checks.check(f"relock {label}", relock is not None, "no relock"):
                cycles = relock - change
                relocks.append(cycles)
                checks.check(f"relock {label} within 3 us", cycles <= LOCK_LIMIT_CYCLES, f"{cycles * T_REF_US:.2f} us")
        if relocks:
            checks.figures["relock_us"] = max(relocks) * T_REF_US
        if kind == "write_phase":
            for label in labels:
                write_window_checks(checks, result, spec, label)
        if kind == "r22":
            before, after = reads.get("trim_before"), reads.get("trim_after")
            if before is not None and after is not None:
                before, after = before & 0x1F, after & 0x1F
            checks.check("stored TRIM moves by three codes", before is not None and after is not None
                         and abs((before - after) - 3) <= 1, f"stored TRIM {before} then {after}")
    else:
        checks.check("known case kind", False, kind)
    return checks


# simulation

def simulate(cases, folder):
    """Run cases in one Icarus simulation; results by case name, or LogicBenchError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(RTL.glob("*.sv"))
    if not (RTL / f"{TOP}.sv").exists():
        raise LogicBenchError(f"no {TOP}.sv in {RTL}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        try:
            from cocotb.runner import get_runner
        except ImportError as error:
            raise LogicBenchError(f"cocotb is not installed: {error}") from error
    job = folder / "job.json"
    results_path = folder / "results.json"
    if results_path.exists():
        results_path.unlink()
    job.write_text(json.dumps({"cases": cases, "results": str(results_path)}))
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, includes=[RTL], hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ps", "1fs"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
        env = {"LEMCLK_LOGIC_JOB": str(job),
               "PYTHONPATH": os.pathsep.join([str(ROOT), str(TESTS), os.environ.get("PYTHONPATH", "")])}
        runner.test(test_module="test_lemclk_ctrl", hdl_toplevel=TOP, test_dir=TESTS,
                    build_dir=folder / "sim_build", extra_env=env, results_xml=str(folder / "results.xml"),
                    log_file=folder / "sim.log")
    except (Exception, SystemExit) as error:
        raise LogicBenchError(f"Icarus or cocotb failed ({type(error).__name__}: {error}); "
                              f"see {folder}/build.log and sim.log") from error
    if not results_path.exists():
        raise LogicBenchError(f"the simulation wrote no results; see {folder}/sim.log")
    record = json.loads(results_path.read_text())
    if not record.get("complete"):
        raise LogicBenchError(f"the simulation stopped after {len(record['results'])} of {len(cases)} cases")
    return {result["name"]: result for result in record["results"]}


def unknown_outputs():
    try:
        from lemclk import logic_reset
    except ImportError as error:
        raise LogicBenchError(f"the reset test lemclk.logic_reset is missing: {error}") from error
    value = logic_reset.unknown_outputs()
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise LogicBenchError(f"logic_reset.unknown_outputs() gave {value!r}, not a count")
    return value


def run_bench(folder, cases=None):
    cases = bench_cases() if cases is None else cases
    results = simulate(cases, folder)
    return [evaluate(record, results.get(record["name"]), results) for record in cases]


# Cases that fail on the present design and stay in the bench, each with its reason. Their failed
# checks are printed and counted as listed_misses, not as failures.
LISTED_MISSES = {
    "r7_1mhz_null_17.5": "the injection-on loop at 1 MHz is outside the design, whose ICP table holds it "
                         "at 2.5 MHz or more; the 48-cycle calibration wait is then 1.2 time constants, the "
                         "search freezes off the null and the background vote later drops LOCK",
}

# The PFD before it had its enable, kept beside its held twin to show what the enable removes
R27_PUSH_MISS = ("the PFD without its enable (R27), which the design no longer has. Its pulses push the VCTRL "
                 "that header_bias holds and pull every band count towards 32·N")
LISTED_MISSES.update({f"r27_n{n}_pos_{position:g}_push": R27_PUSH_MISS
                      for n in (16, 10) for position in R27_POSITIONS})


def report(verdicts, out=print):
    """Print every case; return (failures, listed misses) as counts of failed checks."""
    failures = misses = 0
    for verdict in verdicts:
        failed = verdict.failures
        listed = verdict.name in LISTED_MISSES
        if listed:
            misses += len(failed)
        else:
            failures += len(failed)
        figures = " ".join(f"{k}={v:.3g}" for k, v in verdict.figures.items())
        state = "pass" if not failed else ("listed miss" if listed else "FAIL")
        out(f"# case {verdict.name}: {state} ({len(verdict.items)} checks) {figures}")
        for label, _, detail in failed:
            out(f"#   failed: {label}{': ' + detail if detail else ''}")
        if failed and listed:
            out(f"#   listed miss: {LISTED_MISSES[verdict.name]}")
    return failures, misses


# figures for the blocks and loop benches

def _table(table):
    if table is None or isinstance(table, plant.RingTable):
        return table
    return plant.RingTable.from_rows(table)


def _folder(folder, prefix):
    if folder is not None:
        return Path(folder)
    base = ROOT / "build" / "logic"
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=prefix, dir=base))


# phases of the sequence, from the output trace

STARTUP_EVENTS = {
    "start": "START falls",
    "divider": "RSTB rises, the divider reset ends",
    "track": "TRACK_EN rises, the band search ends",
    "ofs": "OFS takes the code it holds at LOCK",
    "inject": "INJ_EN rises",
    "trim": "TRIM takes the code it holds at LOCK",
    "lock": "LOCK rises",
}
RELOCK_EVENTS = {
    "track": "TRACK_EN rises, the band check ends",
    "inject": "INJ_EN rises",
    "lock": "LOCK rises",
}


@dataclass
class Phases:
    """REF cycles from a sequence's origin to each of its events; None for an event that never came."""

    kind: str
    label: str
    cycles: dict
    problems: list = field(default_factory=list)

    @property
    def events(self):
        return STARTUP_EVENTS if self.kind == "startup" else RELOCK_EVENTS

    def figure(self, event):
        return f"{self.kind}_{event}_us_{self.label}"

    def us(self, event):
        cycles = self.cycles[event]
        return None if cycles is None else cycles * T_REF_US


def relock_labels():
    """The mode changes of the lock-time runs, from N = 16 through MODE_SEQUENCE, as "16to10"."""
    modes = [MODE_CODE[16], *MODE_SEQUENCE]
    return [f"{plant.MODE_N[before]}to{plant.MODE_N[after]}" for before, after in zip(modes, modes[1:])]


def phase_figure_names():
    """Every phase figure that lock_figures prints, startup first."""
    names = [f"startup_{event}_us_n{n}" for n in MODE_CODE for event in STARTUP_EVENTS]
    return names + [f"relock_{event}_us_{label}" for label in relock_labels() for event in RELOCK_EVENTS]


def _edge(values, begin, end, kind, last=True):
    """The last (or first) sample in (begin, end] where the trace rises, falls or changes."""
    end = min(end, len(values) - 1)
    indices = range(end, begin, -1) if last else range(begin + 1, end + 1)
    for k in indices:
        before, now = values[k - 1], values[k]
        if before is None or now is None or before == now:
            continue
        if kind == "change" or (kind == "rise") == (now > before):
            return k
    return None


def order_problems(cycles, events):
    """Events that came no later than the latest of those before them in the sequence."""
    problems, latest = [], None
    for event in events:
        if cycles.get(event) is None:
            continue
        if latest is not None and cycles[event] <= cycles[latest]:
            problems.append(f"{event} ({cycles[event]:g}) is not after {latest} ({cycles[latest]:g})")
        else:
            latest = event
    return problems


def startup_phases(trace, origin, label):
    """Lock from reset, counted from origin (reset release, or the restart write).

    Each event is the last edge of its output before LOCK's first rise, so a band search or
    an injection-off settling that had to be repeated is timed by its last run. The divider
    event is the first RSTB rise after START falls, because the sequencer also holds the
    divider for one cycle as tracking starts.
    """
    end = len(trace["lock"]) - 1
    lock = _edge(trace["lock"], origin, end, "rise", last=False)
    stop = end if lock is None else lock
    start = _edge(trace["start"], origin, stop, "fall")
    found = {"start": start,
             "divider": _edge(trace["rstb"], origin if start is None else start, stop, "rise", last=False),
             "track": _edge(trace["track_en"], origin, stop, "rise"),
             "ofs": _edge(trace["ofs"], origin, stop, "change"),
             "inject": _edge(trace["inj_en"], origin, stop, "rise"),
             "trim": _edge(trace["trim"], origin, stop, "change"),
             "lock": lock}
    cycles = {event: None if k is None else k - origin for event, k in found.items()}
    return Phases("startup", label, cycles, order_problems(cycles, STARTUP_EVENTS))


def relock_phases(trace, change, end, label):
    """A mode change, counted from the mode write up to end (the next write or the trace's end)."""
    lock = _edge(trace["lock"], change, end, "rise", last=False)
    stop = end if lock is None else lock
    found = {"track": _edge(trace["track_en"], change, stop, "rise"),
             "inject": _edge(trace["inj_en"], change, stop, "rise"),
             "lock": lock}
    cycles = {event: None if k is None else k - change for event, k in found.items()}
    return Phases("relock", label, cycles, order_problems(cycles, RELOCK_EVENTS))


def sequence_phases(result, n, modes=()):
    """Phases of one lock-time case: its lock from reset in mode N, then each write of modes."""
    trace, marks = result["trace"], result["marks"]
    startup = startup_phases(trace, marks.get("start", marks.get("reset_release", 0)), f"n{n}")
    changes = sorted((int(k[len("change"):]), v) for k, v in marks.items()
                     if k.startswith("change") and k[len("change"):].isdigit())
    relocks = []
    before = n
    for index, (number, change) in enumerate(changes):
        after = plant.MODE_N[modes[number]]
        end = changes[index + 1][1] if index + 1 < len(changes) else len(trace["lock"]) - 1
        relocks.append(relock_phases(trace, change, end, f"{before}to{after}"))
        before = after
    return startup, relocks


@dataclass
class LockSequence:
    lock_us: float
    relock_us: float
    startup: list
    relocks: list
    results: dict


def lock_time_cases(params_by_mode, offsets, icp_codes=None, table=None, icp_reference_code=1):
    loops = {int(n): tuple(pair) for n, pair in params_by_mode.items()}
    if set(loops) != set(MODE_CODE):
        raise ValueError("params_by_mode must give N = 10, 12 and 16")
    spec = plant_spec(loops, _table(table), icp_reference_code=icp_reference_code, **dict(offsets))
    cases = []
    for n, mode in MODE_CODE.items():
        script = startup_ops(mode, icp_codes=icp_codes) + lock_ops(then=20)
        if n == 16:
            script += mode_change_ops(MODE_SEQUENCE, hold=20)
        cases.append(case(f"lock_times_n{n}", "modes" if n == 16 else "lock", spec, script, n=n,
                          sequence=list(MODE_SEQUENCE) if n == 16 else [mode]))
    return cases


def lock_sequence(params_by_mode, offsets, icp_codes=None, table=None, icp_reference_code=1, folder=None):
    """lock_times' simulation with the phases of every lock and relock; the arguments are lock_times'."""
    cases = lock_time_cases(params_by_mode, offsets, icp_codes, table, icp_reference_code)
    results = simulate(cases, _folder(folder, "lock_times_"))
    lock_cycles, relock_cycles = [], []
    startup, relocks = [], []
    for record in cases:
        result = results[record["name"]]
        if result.get("error"):
            raise LogicBenchError(f"{record['name']}: {result['error'].strip().splitlines()[-1]}")
        marks = result["marks"]
        start = marks.get("start", marks.get("reset_release", 0))
        lock_cycles.append(math.inf if marks.get("lock") is None else marks["lock"] - start)
        for label in [k[len("change"):] for k in marks if k.startswith("change")]:
            relock = marks.get(f"relock{label}")
            relock_cycles.append(math.inf if relock is None else relock - marks[f"change{label}"])
        first, changes = sequence_phases(result, record["expect"]["n"], MODE_SEQUENCE)
        startup.append(first)
        relocks += changes
    return LockSequence(max(lock_cycles) * T_REF_US, max(relock_cycles) * T_REF_US, startup, relocks, results)


def lock_times(params_by_mode, offsets, icp_codes=None, table=None, icp_reference_code=1, folder=None):
    """Lock from reset (worst of the three modes) and the worst relock over every mode change, in us.

    params_by_mode maps N (10, 12, 16) to the (injection off, injection on) LoopParams measured at
    ICP code icp_reference_code. offsets holds Plant keywords such as static_offset_s (a float or
    a dict by N), trim_step_s, replica_offset_s and sampler_null_s. icp_codes, when given, is
    written to ICP_TABLE before a restart ({N: code} or {N: [16 codes]}). table is a RingTable or
    the rows of ring.tuning at the corner (the tt_25c table of tests/cases when None). A lock
    that never comes gives inf. Raises LogicBenchError when the simulation cannot run.
    """
    sequence = lock_sequence(params_by_mode, offsets, icp_codes, table, icp_reference_code, folder)
    return sequence.lock_us, sequence.relock_us


def calibrated_trim(params_on, static_offset_s, trim_step_s, params_off=None, table=None,
                    icp_reference_code=1, folder=None, **plant_kwargs):
    """TRIM code that the RTL's calibration freezes at N = 16 on the plant.

    static_offset_s is the injected minus free-running edge at code 16 once the loop has settled,
    and trim_step_s the delay of one code. OFS is held at code 16, where the sampler's null is
    sampler_null_s (0 unless given), so the code reflects the static offset alone. Without params_off the injection-off loop is
    params_on with the circuit's R1 back in series with C1. Raises LogicBenchError when the
    calibration fails or LOCK never asserts.
    """
    if params_off is None:
        params_off = replace(params_on, r1=pump.filter_values()["R1"], r1_switched=True)
    kwargs = dict(replica_offset_s=0.0, sampler_null_s=0.0)
    kwargs.update(plant_kwargs)
    spec = plant_spec({16: (params_off, params_on)}, _table(table), static_offset_s=static_offset_s,
                      trim_step_s=trim_step_s, icp_reference_code=icp_reference_code, **kwargs)
    # The plant's own band search may end on a band whose table code differs from the one the
    # pump was measured at, so the table is written with that code for every band of N = 16.
    script = (startup_ops(ctrl=CAL_EN | OFS_OVR, icp_codes={16: icp_reference_code}) + lock_ops(then=4)
              + [read("trim"), read("status")])
    record = case("calibrated_trim", "lock", spec, script, n=16)
    result = simulate([record], _folder(folder, "calibrated_trim_"))["calibrated_trim"]
    if result.get("error"):
        raise LogicBenchError(f"calibrated_trim: {result['error'].strip().splitlines()[-1]}")
    status = status_bits(result["reads"].get("status"))
    if result["marks"].get("lock") is None or not status or status["cal_failed"]:
        raise LogicBenchError(f"the TRIM calibration did not finish (STATUS {result['reads'].get('status')})")
    return int(result["reads"]["trim"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic" / "bench"
    parser.add_argument("--folder", default=str(default))
    parser.add_argument("--only", help="run only the cases whose name starts with this")
    args = parser.parse_args(argv)
    start = time.process_time()
    cases = bench_cases()
    if args.only:
        cases = [c for c in cases if c["name"].startswith(args.only)]
    try:
        verdicts = run_bench(args.folder, cases)
        failures, misses = report(verdicts)
        unknown = unknown_outputs()
    except LogicBenchError as error:
        print(f"# logic bench failed: {error}", file=sys.stderr)
        return 1
    print("# RTL simulation of lemclk_ctrl in Icarus around the Python plant (model)")
    print(f"cases = {len(verdicts)}")
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print("# Icarus reset test of lemclk_ctrl")
    print(f"unknown_outputs = {unknown}")
    cpu = time.process_time() - start + _children_cpu()
    print(f"# logic bench CPU {cpu:.1f} s")
    return 0


def _children_cpu():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    sys.exit(main())
