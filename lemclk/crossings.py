"""Each leaf block's shortest bench at the crossings of the specification's ranges, outside CI."""

import argparse
import json
import math
import shutil
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lemclk import divsel, icp, measure, operating, pump, pump_start, ring, sampbuf, spice
from lemclk.report import children_cpu
from lemclk.spice import ROOT, Corner, SimulationError

FOLDER = ROOT / "build" / "crossings"

# Slow and cold keeps the slow corner's +20 % passives, so that the only change from ss_125c is
# the temperature and the ring's range and the filter see the worst of both. Fast and hot at low
# supply keeps the fast corner's -20 %, for the same reason. The other two put each process
# against the passives of the opposite corner.
CROSSINGS = {
    "ss_m40c": {"base": "ss_125c", "vdd": 0.665, "temp": -40, "scale": 1.2},
    "ff_125c_lv": {"base": "ff_m40c", "vdd": 0.665, "temp": 125, "scale": 0.8},
    "ss_rc_low": {"base": "ss_125c", "scale": 0.8},
    "ff_rc_high": {"base": "ff_m40c", "scale": 1.2},
}

F_LOCK = 4.0e9
N_LOCK = 16
OFS_CODES = (0, sampbuf.OFS_CENTRE, sampbuf.OFS_TOP)

# The select bench drives its stages from a fixed VDDR, so its bands are set per corner in
# divsel. For a crossing they come from f (1 + 0.155 band) = 0.927 fmax, fitted to the bench's
# bands at the three locked corners against their band 0 ends (6.60, 4.72 and 8.89 GHz in the
# CI run of commit 1322a63), within 1.2 bands of each. The bench measures its own period and
# stage delay, so the band need only be close.
SELECT_LAW = (0.155, 0.927)


# corners

def crossing(name, locked=None):
    """The crossing corner of that name, built on a locked corner's process, cwire and vt_sigma."""
    if name not in CROSSINGS:
        raise ValueError(f"{name!r} is not a crossing corner; crossings are {', '.join(CROSSINGS)}")
    recipe = CROSSINGS[name]
    base = (spice.corners() if locked is None else locked)[recipe["base"]]
    params = dict(base.params)
    params.update(rscale=recipe["scale"], cscale=recipe["scale"])
    return Corner(name, base.process, float(recipe.get("vdd", base.vdd)), float(recipe.get("temp", base.temp)),
                  params)


def select_band(fmax, freq):
    slope, share = SELECT_LAW
    return int(np.clip(round((share * fmax / freq - 1) / slope), 0, 15))


# rows and judgement

def rows(path=spice.LIMITS):
    """Bounds of each locked row by name, as (min, max) with None for an open side."""
    table = tomllib.loads(Path(path).read_text())
    return {spec["name"]: (spec.get("min"), spec.get("max")) for spec in table["spec"]}


def judge(value, low=None, high=None):
    """pass or miss of a figure against a min and a max; a missing or non-finite figure misses."""
    if low is None and high is None:
        raise ValueError("a judgement needs a min or a max")
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        return "miss"
    if low is not None and value < low:
        return "miss"
    if high is not None and value > high:
        return "miss"
    return "pass"


@dataclass
class Figure:
    block: str
    name: str
    value: object
    unit: str = ""
    low: float = None
    high: float = None
    against: str = ""

    @property
    def status(self):
        if self.low is None and self.high is None:
            return "no bound" if self.value is not None else "not run"
        return judge(self.value, self.low, self.high)

    def bound(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return ""


@dataclass
class Sheet:
    """Figures, runs and CPU of one crossing."""
    corner: str
    figures: list = field(default_factory=list)
    blocks: list = field(default_factory=list)
    runs: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def add(self, block, name, value, unit="", low=None, high=None, against=""):
        if isinstance(value, (np.floating, np.integer)):
            value = value.item()
        self.figures.append(Figure(block, name, value, unit, low, high, against))

    def row(self, block, name, value, row_name, unit=""):
        low, high = ROWS[row_name]
        self.add(block, name, value, unit, low, high, f"row {row_name}")


ROWS = rows()


# runs

RECORDED = []
_plain_run = spice.run


def _recorded_run(*args, **kwargs):
    result = _plain_run(*args, **kwargs)
    RECORDED.append({"folder": str(result.folder.relative_to(FOLDER)), "devices": result.devices,
                     "steps": result.steps, "cpu_s": round(result.cpu_s, 2)})
    return result


def block(sheet, name, work):
    """Run one block's bench, keeping its CPU and runs; a failure is kept as a note, not raised."""
    started, first = children_cpu(), len(RECORDED)
    error = None
    try:
        work()
    except (SimulationError, measure.MeasureError, ValueError, KeyError) as failure:
        error = f"{type(failure).__name__}: {failure}"
        sheet.notes.append(f"{name}: {error}")
    runs = RECORDED[first:]
    sheet.blocks.append({"block": name, "cpu_s": round(children_cpu() - started, 1), "runs": len(runs),
                         "steps": sum(run["steps"] for run in runs),
                         "devices": max((run["devices"] for run in runs), default=0), "error": error})
    sheet.runs += runs
    print(f"# {sheet.corner} {name}: {len(runs)} runs, {sheet.blocks[-1]['cpu_s']} CPU s"
          + (f", failed: {error}" if error else ""), flush=True)


def run_crossing(name):
    spice.run = _recorded_run
    corner = crossing(name)
    folder = FOLDER / name
    shutil.rmtree(folder, ignore_errors=True)
    setup = spice.Setup.for_corner(corner, folder / "setup")
    sheet = Sheet(name)
    lock = {}

    # ring range ends, then the 4.0 GHz band and VCTRL
    def ring_ends():
        fast = ring.point(setup, folder / "ring_ends", 0, ring.VCTRLS[0])
        if not math.isfinite(fast["freq"]):
            raise SimulationError("no frequency at band 0, VCTRL 0.1 V")
        lock["fmax"] = fast["freq"]
        sheet.row("ring", "fmax_ghz (band 0, VCTRL 0.1 V)", fast["freq"] / 1e9, "range_high", "GHz")
        sheet.add("header and ref_supply", "VDDR at band 0, VCTRL 0.1 V", fast["vddr"], "V")
        slow = ring.short_run(setup, folder / "ring_ends", 15, ring.VCTRLS[-1], 3 / fast["freq"], 2,
                              longest=8 / fast["freq"])
        sheet.row("ring", "fmin_ghz (band 15, VCTRL 0.5 V)", slow["freq"] / 1e9, "range_low", "GHz")
        sheet.add("header and ref_supply", "VDDR at band 15, VCTRL 0.5 V", slow["vddr"], "V")

    def ring_lock():
        band, vctrl, kv, points = operating.ring_at(setup, folder / "ring_lock", F_LOCK)
        lock.update(band=band, vctrl=vctrl, kv=kv)
        sheet.add("ring", "4.0 GHz band", band)
        sheet.add("ring", "4.0 GHz VCTRL", vctrl, "V", ring.VCTRLS[0], ring.VCTRLS[-1], "VCTRL range in use")
        sheet.add("ring", "gain at 4.0 GHz", kv / 1e9, "GHz/V")
        sheet.add("header and ref_supply", "VDDR at 4.0 GHz", points[1][2], "V")

    def needs_lock():
        if "vctrl" not in lock:
            raise SimulationError("not run, no 4.0 GHz band and VCTRL")

    block(sheet, "ring ends", ring_ends)
    block(sheet, "ring at 4.0 GHz", ring_lock)

    # ring and buffers at the lock point
    def buffers():
        needs_lock()
        result = sampbuf.ring_duty_strobe(setup, folder / "buffer", lock["band"], lock["vctrl"])
        sheet.row("out_buf", "duty_pct", result["duty_pct"], "duty_cycle", "%")
        sheet.row("out_buf", "strobe_error_ps", result["strobe_error_ps"], "strobe_spacing_corners", "ps")
        sheet.add("out_buf", "frequency with buffers", result["freq_ghz"], "GHz")
        sheet.add("out_buf", "VDDR with buffers", result["vddr"], "V")
        sheet.add("out_buf", "runs until VDDR settled", result["runs"])

    block(sheet, "ring and out_buf", buffers)

    # pump, switch and the model at the lock point
    def pump_and_filter():
        needs_lock()
        code = icp.table_code(N_LOCK, lock["band"])
        lock["code"] = code
        sheet.add("charge_pump", "ICP code (committed table, N = 16)", code)
        transfers = {}
        for inj, label in ((True, "on"), (False, "off")):
            transfers[label] = pump.pfd_transfer(setup, folder / f"pump_{label}", inj, (-10, 10),
                                                 lock["vctrl"], code)
            sheet.add("charge_pump", f"pump gain, injection {label}", transfers[label]["icp"] * 1e6, "uA")
            sheet.add("pfd", f"pump null, injection {label}", transfers[label]["null_ps"], "ps")
        lock["null_on_ps"] = transfers["on"]["null_ps"]
        bypass = pump.switch_resistance(setup, folder / "switch", lock["vctrl"])
        sheet.add("loop_filter", "R1 bypass resistance", bypass, "ohm")
        params = icp.loop_pair(pump.filter_values(), lock["kv"], N_LOCK, transfers["off"]["icp"],
                               transfers["on"]["icp"], corner.params["rscale"], corner.params["cscale"], bypass)
        loop = icp.loop_figures(*params)
        for mode in ("off", "on"):
            sheet.row("model", f"bandwidth, injection {mode}", loop[f"bandwidth_{mode}_mhz"], "bandwidth", "MHz")
            sheet.row("model", f"phase margin, injection {mode}", loop[f"margin_{mode}_deg"], "phase_margin", "deg")

    block(sheet, "pfd, charge_pump and loop_filter", pump_and_filter)

    # trim curve against the injection-on null
    def trim():
        report = divsel.trim_curve(setup, folder / "trim")
        sheet.add("trim_delay", "monotonic", int(report["monotonic"]), "", 1, None, "trim curve")
        sheet.add("trim_delay", "largest step", report["step_max_ps"], "ps")
        sheet.add("trim_delay", "range below code 16", report["range_minus_ps"], "ps")
        sheet.add("trim_delay", "range above code 16", report["range_plus_ps"], "ps")
        if "null_on_ps" in lock:
            # the loop's static offset is minus the null, and TRIM cancels it when the null lies
            # between the shifts of codes 0 and 31 about code 16
            null = lock["null_on_ps"]
            headroom = min(null + report["range_minus_ps"], report["range_plus_ps"] - null)
            sheet.add("trim_delay", "headroom of the range over the injection-on null", headroom, "ps", 0, None,
                      "trim range covers the static offset")
        else:
            sheet.add("trim_delay", "headroom of the range over the injection-on null", None, "ps", 0, None,
                      "trim range covers the static offset")

    block(sheet, "trim_delay", trim)

    # sampler null at the OFS ends and centre
    def sampler():
        nulls, info = sampbuf.sampler_nulls(setup, folder / "sampler", OFS_CODES)
        sheet.add("bb_sampler", "null at OFS 0", nulls[0], "ps", None, 0, "OFS range holds zero lag")
        sheet.add("bb_sampler", f"null at OFS {sampbuf.OFS_CENTRE}", nulls[sampbuf.OFS_CENTRE], "ps")
        sheet.add("bb_sampler", f"null at OFS {sampbuf.OFS_TOP}", nulls[sampbuf.OFS_TOP], "ps", 0, None,
                  "OFS range holds zero lag")
        ordered = [nulls[code] for code in OFS_CODES]
        sheet.add("bb_sampler", "monotonic over " + ", ".join(map(str, OFS_CODES)),
                  int(ordered[0] < ordered[1] < ordered[2]), "", 1, None,
                  "sampler figures")
        sheet.add("bb_sampler", "hold faults", len(info["faults"]), "", None, 0, "sampler figures")

    block(sheet, "bb_sampler", sampler)

    # select window with the divider
    def select():
        if "fmax" not in lock:
            raise SimulationError("not run, no band 0 end to set the select bench's bands")
        divsel.SELECT_BANDS[name] = {freq: select_band(lock["fmax"], freq) for freq in (4.2e9, 2.4e9)}
        sheet.add("select_logic and divider", "bench bands at 4.2 and 2.4 GHz",
                  "/".join(str(divsel.SELECT_BANDS[name][freq]) for freq in (4.2e9, 2.4e9)))
        figures, report = divsel.select_bench(setup, folder / "select")
        spare = divsel.EDGE_SPARE_PS
        sheet.add("select_logic and divider", "open after the opposite edge", figures["sel_open_margin_ps"], "ps",
                  spare, None, "select bench edge spare")
        sheet.add("select_logic and divider", "close before the opposite edge", figures["sel_close_margin_ps"],
                  "ps", spare, None, "select bench edge spare")
        sheet.add("select_logic and divider", "open ahead of the replaced edge", figures["sel_lead_ps"], "ps")
        sheet.add("select_logic and divider", "capture error", abs(figures["sel_capture_error_ps"]), "ps", None,
                  divsel.CAPTURE_TOLERANCE_PS, "select bench capture tolerance")
        sheet.add("select_logic and divider", "window verdict", figures["sel_window_ok"], "", 1, None,
                  "select bench verdict")
        sheet.add("select_logic and divider", "window opens after S1P's fall, 4.2 / 2.4 GHz",
                  "/".join(f"{report[f'{tag}_open_after_s1p_fall_ps']:.1f}" for tag in ("4.2ghz", "2.4ghz")), "ps")
        sheet.add("select_logic and divider", "S1P rebound while SEL switches, 4.2 / 2.4 GHz",
                  "/".join(f"{report[f'{tag}_s1p_rebound_mv']:.1f}" for tag in ("4.2ghz", "2.4ghz")), "mV")
        sheet.add("select_logic and divider", "INJ_EN fall keeps the window whole",
                  int(report["4.2ghz_inj_en_fall_in_window"]), "", 1, None, "select bench")

    block(sheet, "select_logic and divider", select)

    def reference_buffer():
        result = pump.refbuf_skew(setup, folder / "refbuf")
        sheet.add("refbuf", "REFB fall after REF rise", result["skew_rise_ps"], "ps")
        sheet.add("refbuf", "REFB rise after REF fall", result["skew_fall_ps"], "ps")
        sheet.add("refbuf", "slowest 10 to 90 % edge", max(result["edges_ps"].values()), "ps")

    block(sheet, "refbuf", reference_buffer)

    # header_bias and the pump bias from the supply ramp, at the code in use
    def bias_start():
        code = lock.get("code")
        if code is None:
            raise SimulationError("not run, no ICP code without the 4.0 GHz band")
        start_setup = spice.Setup.for_corner(corner, folder / "setup_pump_start", cells=pump_start.CELLS, levels=[])
        figures = pump_start.bias_start(start_setup, folder / f"pump_start_icp{code}", code)
        for node in ("vbn", "vbp"):
            sheet.add("header_bias and pump bias", f"{node.upper()} settling to 0.2 mV",
                      figures[f"{node}_settle_ns"], "ns", None, 8, "pump bias start (pending list)")

    block(sheet, "pump bias start", bias_start)

    return sheet


# report

def fmt(value):
    if value is None:
        return "none"
    if isinstance(value, str):
        return value
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    return f"{value:.4g}"


def print_sheets(sheets, names):
    print("\n# crossing figures (schematic)")
    keys = []
    for sheet in sheets.values():
        for figure in sheet.figures:
            if (figure.block, figure.name) not in keys:
                keys.append((figure.block, figure.name))
    for block_name, figure_name in keys:
        cells = []
        for name in names:
            found = [f for f in sheets[name].figures if (f.block, f.name) == (block_name, figure_name)]
            figure = found[0] if found else None
            cells.append("not run" if figure is None else f"{fmt(figure.value)} {figure.status}")
        bound = next((f.bound() for s in sheets.values() for f in s.figures
                      if (f.block, f.name) == (block_name, figure_name)), "")
        print(f"{block_name} | {figure_name} | {bound} | " + " | ".join(cells))
    for name in names:
        for note in sheets[name].notes:
            print(f"# {name}: {note}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", nargs="+", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2, help="crossings side by side, one ngspice each")
    args = parser.parse_args(argv)
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name in args.crossings:
        corner = crossing(name)
        print(f"# {name}: {corner.process}, {corner.vdd} V, {corner.temp} C, {corner.params}")
    sheets = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {name: pool.submit(run_crossing, name) for name in args.crossings}
        for name, future in futures.items():
            sheets[name] = future.result()
    total = 0.0
    for name in args.crossings:
        for run in sheets[name].runs:
            print(f"# run {run['folder']}: {run['devices']} transistors, {run['steps']} time steps, "
                  f"{run['cpu_s']} CPU s")
        cpu = sum(item["cpu_s"] for item in sheets[name].blocks)
        total += cpu
        print(f"# {name}: {len(sheets[name].runs)} runs, {cpu:.1f} CPU s")
    print(f"# all crossings: {total:.1f} CPU s ({total / 60:.1f} CPU minutes)")
    print_sheets(sheets, args.crossings)
    results = {name: {"figures": [dict(vars(f), status=f.status, bound=f.bound()) for f in sheet.figures],
                      "blocks": sheet.blocks, "runs": sheet.runs, "notes": sheet.notes}
               for name, sheet in sheets.items()}
    (FOLDER / "results.json").write_text(json.dumps(results, indent=1, default=float))
    missed = [(name, f) for name, sheet in sheets.items() for f in sheet.figures if f.status in ("miss", "not run")]
    return 1 if missed or any(sheet.notes for sheet in sheets.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
