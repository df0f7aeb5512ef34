"""ICP code table: the pump current code for each divide mode and band, from the loop model."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from lemclk import model, pump, ring, spice
from lemclk.spice import ROOT

F_REF = 250e6
MODES = (10, 12, 16)
CODES = range(4)
BANDS = range(16)
VMID = 0.3
GAIN_STEP = 0.015

# the specification's 1 to 6 MHz less 15 %, and the injection-on floor for calibration
BANDWIDTH_MHZ = (1.15, 5.1)
BANDWIDTH_ON_MIN_MHZ = 2.5
MARGIN_MIN_DEG = 55.0

FIGURES = ROOT / "tests" / "cases" / "icp_figures.json"
TABLE = ROOT / "rtl" / "lemclk_icp_table.svh"
COMMAND = "python3 -m lemclk.icp generate tests/cases/icp_figures.json rtl/lemclk_icp_table.svh"


# measurements

def band_gains(setup, folder, vmid=VMID, step=GAIN_STEP, bands=BANDS):
    """Frequency at vmid and oscillator gain (Hz/V, negative) of each band, from vmid +- step."""
    rows = []
    for band in bands:
        low = ring.point(setup, Path(folder) / "gain", band, vmid - step)
        high = ring.point(setup, Path(folder) / "gain", band, vmid + step)
        rows.append({"band": band, "freq": (low["freq"] + high["freq"]) / 2,
                     "kv": (high["freq"] - low["freq"]) / (2 * step),
                     "cpu_s": low["cpu_s"] + high["cpu_s"]})
    return rows


def measure_corner(setup, folder, gains=None, vctrl=VMID, offsets_ps=(-10, 10)):
    """Figures of one corner for the table: band gains, pump transfer of every code, bypass.

    gains reuses band_gains rows already measured at this corner.
    """
    folder = Path(folder)
    rows = gains if gains is not None else searched_gains(setup, folder / "ring")
    figures = {"rscale": setup.corner.params.get("rscale", 1.0),
               "cscale": setup.corner.params.get("cscale", 1.0),
               "bypass_ohm": pump.switch_resistance(setup, folder / "pump", vctrl),
               "bands": [{key: row[key] for key in ("band", "freq", "kv")} for row in rows],
               "pump": {}}
    cpu = sum(row.get("cpu_s", 0.0) for row in rows)
    for code in CODES:
        entry = {}
        for inj_en, mode in ((False, "off"), (True, "on")):
            transfer = pump.pfd_transfer(setup, folder / "pump", inj_en, offsets_ps, vctrl, code)
            static = pump.pump_currents(setup, folder / "pump", inj_en, (0.1, 0.3, 0.5), code)
            sweep, up, down = static["sweep"]
            inside = (sweep > 0.1 - 1e-6) & (sweep < 0.5 + 1e-6)
            mismatch = 200 * (up[inside] - down[inside]) / (up[inside] + down[inside])
            entry[f"icp_{mode}"] = transfer["icp"]
            entry[f"null_{mode}_ps"] = transfer["null_ps"]
            entry[f"first_null_{mode}_ps"] = transfer["first_null_ps"]
            entry[f"static_{mode}_ua"] = static["rows"][1]["up"] * 1e6
            entry[f"mismatch_{mode}_pct"] = float(mismatch[np.argmax(np.abs(mismatch))])
            cpu += transfer["cpu_s"] + static["cpu_s"]
        figures["pump"][str(code)] = entry
    figures["cpu_s"] = cpu
    return figures


def searched_gains(setup, folder, vmid=VMID, step=GAIN_STEP, targets=tuple(n * F_REF for n in MODES)):
    """band_gains rows of only the bands that the band search visits for each target, and
    their slower neighbours; enough for the table, at about half the runs of every band."""
    rows = {}

    def row(band):
        if band not in rows:
            rows[band] = band_gains(setup, folder, vmid, step, bands=[band])[0]
        return rows[band]

    for f_out in targets:
        band = 0
        for bit in (8, 4, 2, 1):
            if row(band + bit)["freq"] >= f_out:
                band += bit
        for neighbour in (band, band + 1):
            if neighbour in BANDS:
                row(neighbour)
    return [rows[band] for band in sorted(rows)]


# figures file

def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a finite positive number, got {value!r}")
    return float(value)


def check_figures(figures):
    """The figures of the table generator, checked: filter, and per corner passives, bands and pump."""
    try:
        filter_values = {key: _positive(figures["filter"][key], f"filter {key}") for key in ("R1", "C1", "C2")}
        corners = figures["corners"]
        if not isinstance(corners, dict) or not corners:
            raise ValueError("no corners in the figures")
        checked = {}
        for name, corner in corners.items():
            bands = sorted(corner["bands"], key=lambda row: row["band"])
            numbers = [row["band"] for row in bands]
            if not numbers or len(set(numbers)) != len(numbers) or not set(numbers) <= set(BANDS):
                raise ValueError(f"{name}: bands must be distinct codes of 0 to 15")
            rows = []
            for row in bands:
                freq = _positive(row["freq"], f"{name} band {row['band']} freq")
                kv = -_positive(-row["kv"], f"{name} band {row['band']} kv (negated)")
                rows.append({"band": row["band"], "freq": freq, "kv": kv})
            pump = {}
            for code in CODES:
                entry = corner["pump"][str(code)]
                pump[code] = {mode: _positive(entry[mode], f"{name} code {code} {mode}")
                              for mode in ("icp_off", "icp_on")}
            checked[name] = {"rscale": _positive(corner["rscale"], f"{name} rscale"),
                             "cscale": _positive(corner["cscale"], f"{name} cscale"),
                             "bypass_ohm": _positive(corner["bypass_ohm"], f"{name} bypass_ohm"),
                             "bands": rows, "pump": pump}
    except (KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"garbled ICP figures: {error!r}") from error
    return {"filter": filter_values, "corners": checked}


def load_figures(path=FIGURES):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing ICP figures {path}")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from error
    return check_figures(figures)


# model

def found_band(bands, f_out):
    """Band the start-up sequencer settles on at VMID: four binary steps, then the nearer of
    the band and its slower neighbour. A higher band is slower."""
    speed = {row["band"]: row["freq"] for row in bands}

    def at(band):
        if band not in speed:
            raise ValueError(f"band {band} was not measured, and the search for {f_out / 1e9:g} GHz needs it")
        return speed[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if at(band + bit) >= f_out:
            band += bit
    neighbours = [b for b in (band, band + 1) if b in BANDS]
    return min(neighbours, key=lambda b: abs(at(b) - f_out))


def loop_pair(filter_values, kv, n, icp_off, icp_on, rscale, cscale, bypass_ohm):
    """LoopParams of the injection-off and injection-on loops."""
    common = dict(Kv_hz_per_v=abs(kv), n=n, f_ref=F_REF, icp_off=icp_off, icp_on=icp_on,
                  c1=filter_values["C1"] * cscale, c2=filter_values["C2"] * cscale)
    return (model.LoopParams(r1=filter_values["R1"] * rscale, **common),
            model.LoopParams(r1=bypass_ohm, r1_switched=False, **common))


def loop_figures(params_off, params_on):
    """Bandwidth (MHz) and margin (degrees) of both modes; a loop with no crossover gets NaN."""
    result = {}
    for mode, params in (("off", params_off), ("on", params_on)):
        try:
            bandwidth, margin = model.bandwidth_and_margin(params, mode)
        except ValueError:
            bandwidth, margin = float("nan"), float("nan")
        result[f"bandwidth_{mode}_mhz"] = bandwidth
        result[f"margin_{mode}_deg"] = margin
    return result


def slack(figures):
    """Least distance to a limit over both modes, as a log ratio of bandwidth (a margin 10
    degrees over its floor counts as 0.1). Negative when a limit is missed, -inf for NaN."""
    low, high = BANDWIDTH_MHZ
    terms = []
    for mode in ("off", "on"):
        bandwidth, margin = figures[f"bandwidth_{mode}_mhz"], figures[f"margin_{mode}_deg"]
        if not (math.isfinite(bandwidth) and math.isfinite(margin)):
            return -math.inf
        floor = max(low, BANDWIDTH_ON_MIN_MHZ) if mode == "on" else low
        terms += [math.log(bandwidth / floor), math.log(high / bandwidth), (margin - MARGIN_MIN_DEG) / 100]
    return min(terms)


def choose_code(loops_by_code):
    """Code whose worst loop has the most slack; ties go to the lower current.

    loops_by_code maps each code to a list of (params_off, params_on) that must all hold.
    """
    if not loops_by_code:
        raise ValueError("no codes to choose from")
    best = None
    for code in sorted(loops_by_code):
        loops = loops_by_code[code]
        if not loops:
            raise ValueError(f"no loops for code {code}")
        worst = min(slack(loop_figures(*pair)) for pair in loops)
        if best is None or worst > best[1] + 1e-9:
            best = (code, worst)
    return best[0]


def corner_loops(figures, corner, n, band, weight=None):
    """(params_off, params_on) for every code at one corner and band.

    weight=(other_corner, other_band, w) blends the two conditions geometrically, w = 0 being
    this one; it stands for a process and temperature between two corners.
    """
    filter_values = figures["filter"]
    here = figures["corners"][corner]

    def terms(data, b, code):
        kv = {row["band"]: row["kv"] for row in data["bands"]}
        if b not in kv:
            raise ValueError(f"band {b} was not measured")
        return {"kv": abs(kv[b]), "icp_off": data["pump"][code]["icp_off"],
                "icp_on": data["pump"][code]["icp_on"], "rscale": data["rscale"],
                "cscale": data["cscale"], "bypass_ohm": data["bypass_ohm"]}

    loops = {}
    for code in CODES:
        values = terms(here, band, code)
        if weight is not None:
            other_corner, other_band, w = weight
            there = terms(figures["corners"][other_corner], other_band, code)
            values = {key: values[key] ** (1 - w) * there[key] ** w for key in values}
        loops[code] = loop_pair(filter_values, n=n, **values)
    return loops


def found_bands(figures, n):
    """Band found at each corner for divide ratio n."""
    return {corner: found_band(data["bands"], n * F_REF) for corner, data in figures["corners"].items()}


def build_table(figures):
    """ICP code for each mode (N = 10, 12, 16) and band 0..15.

    A band found at a corner takes the code that suits every corner finding it. A band between
    two found bands takes the code for a blend of their two corners, no further out than the codes
    on either side of it, and a band beyond them the code of the nearest one.
    """
    table = []
    for n in MODES:
        found = found_bands(figures, n)
        by_band = {}
        for corner, band in found.items():
            by_band.setdefault(band, []).append(corner)
        codes = {}
        for band, corners in by_band.items():
            loops = {code: [] for code in CODES}
            for corner in corners:
                for code, pair in corner_loops(figures, corner, n, band).items():
                    loops[code].append(pair)
            codes[band] = choose_code(loops)
        anchors = sorted(by_band)
        row = []
        for band in BANDS:
            if band in codes:
                row.append(codes[band])
            elif band < anchors[0]:
                row.append(codes[anchors[0]])
            elif band > anchors[-1]:
                row.append(codes[anchors[-1]])
            else:
                low = max(b for b in anchors if b < band)
                high = min(b for b in anchors if b > band)
                w = (band - low) / (high - low)
                loops = corner_loops(figures, by_band[low][0], n, low, (by_band[high][0], high, w))
                # kept between the neighbours' codes, so that a near tie cannot turn the row back
                bottom, top = sorted((codes[high], row[-1]))
                allowed = {code: [pair] for code, pair in loops.items() if bottom <= code <= top}
                row.append(choose_code(allowed))
        table.append(row)
    return table


def corner_report(figures, table):
    """Band, code and both modes' figures at every corner and N, from the figures and the table."""
    rows = []
    for n_index, n in enumerate(MODES):
        for corner, band in found_bands(figures, n).items():
            code = table[n_index][band]
            result = loop_figures(*corner_loops(figures, corner, n, band)[code])
            rows.append({"corner": corner, "n": n, "band": band, "code": code, **result,
                         "slack": slack(result)})
    return rows


# table file

def table_text(table):
    if len(table) != len(MODES) or any(len(row) != len(BANDS) for row in table):
        raise ValueError("table must be 3 modes by 16 bands")
    if any(code not in CODES for row in table for code in row):
        raise ValueError("codes must be 0 to 3")
    lines = [f"// generated by lemclk/icp.py: {COMMAND}",
             "// ICP code at reset for each MODE (N = 10, 12, 16) and BAND (0 fastest to 15),",
             "// mode m and band b in bits [94 - 32*m - 2*b +: 2]",
             DECLARATION]
    for index, (n, row) in enumerate(zip(MODES, table)):
        codes = ", ".join(f"2'd{code}" for code in row)
        comma = "," if index < len(MODES) - 1 else ""
        lines.append(f"  {{{codes}}}{comma}  // N = {n}")
    lines.append("};")
    return "\n".join(lines) + "\n"


# Icarus takes no array parameters, so the table is one flat vector of rows
DECLARATION = "localparam logic [95:0] ICP_TABLE_RESET = {"
ROW = re.compile(r"^\s*\{((?:\s*2'd[0-3]\s*,){15}\s*2'd[0-3]\s*)\},?\s*(?://.*)?$")


def read_table(path=TABLE):
    """The 3 by 16 codes of a generated table file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing ICP table {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("// generated by lemclk/icp.py"):
        raise ValueError(f"{path} is not generated by lemclk/icp.py")
    if not any(line.strip() == DECLARATION for line in lines):
        raise ValueError(f"{path} defines no ICP_TABLE_RESET")
    rows = []
    for line in lines:
        match = ROW.match(line)
        if match:
            rows.append([int(code.strip()[3:]) for code in match.group(1).split(",")])
    if len(rows) != len(MODES):
        raise ValueError(f"{path}: {len(rows)} table rows, expected {len(MODES)}")
    return rows


def table_code(n, band, path=TABLE):
    """ICP code of the committed table for divide ratio n at the band found."""
    if n not in MODES:
        raise ValueError(f"n must be one of {MODES}, got {n!r}")
    if int(band) != band or not 0 <= band <= 15:
        raise ValueError(f"band must be 0 to 15, got {band!r}")
    return read_table(path)[MODES.index(n)][int(band)]


def generate(figures_path=FIGURES, table_path=TABLE):
    figures = load_figures(figures_path)
    table = build_table(figures)
    Path(table_path).parent.mkdir(parents=True, exist_ok=True)
    Path(table_path).write_text(table_text(table))
    return figures, table


def measure(corner, figures_path=FIGURES, gains_path=None):
    """Measure one corner and merge it into the figures file."""
    folder = ROOT / "build" / "icp" / corner
    setup = spice.Setup.local(corner, folder / "setup")
    gains = json.loads(Path(gains_path).read_text()) if gains_path else None
    result = measure_corner(setup, folder, gains)
    path = Path(figures_path)
    figures = json.loads(path.read_text()) if path.is_file() else {}
    figures["filter"] = {key: value for key, value in pump.filter_values().items() if key in ("R1", "C1", "C2")}
    figures["vmid"], figures["gain_step"] = VMID, GAIN_STEP
    figures.setdefault("corners", {})[corner] = result
    path.write_text(json.dumps(figures, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    gen = sub.add_parser("generate", help="write the table file from the figures file")
    gen.add_argument("figures", nargs="?", default=str(FIGURES))
    gen.add_argument("table", nargs="?", default=str(TABLE))
    run = sub.add_parser("measure", help="run one corner's figures into the figures file")
    run.add_argument("--corner", required=True)
    run.add_argument("--figures", default=str(FIGURES))
    run.add_argument("--gains", help="band_gains rows of this corner as JSON, to reuse")
    args = parser.parse_args(argv)
    if args.command == "measure":
        result = measure(args.corner, args.figures, args.gains)
        print(json.dumps(result["pump"], indent=1))
        print(f"CPU {result['cpu_s']:.1f} s")
        return 0
    try:
        figures, table = generate(args.figures, args.table)
    except ValueError as error:
        print(f"icp: {error}", file=sys.stderr)
        return 1
    for row in corner_report(figures, table):
        print(f"{row['corner']:8s} N = {row['n']:2d} band {row['band']:2d} code {row['code']}: "
              f"off {row['bandwidth_off_mhz']:.2f} MHz {row['margin_off_deg']:.1f} deg, "
              f"on {row['bandwidth_on_mhz']:.2f} MHz {row['margin_on_deg']:.1f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
