"""Datasheet from a signoff run folder: python3 -m lemclk.datasheet RUN_FOLDER "RUN NAME"."""

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lemclk.spice import ROOT

CONFIG = ROOT / "signoff" / "lemclk.toml"
PENDING = ROOT / "signoff" / "pending"
OUTPUT = ROOT / "doc" / "datasheet.md"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS = ("configured", "schematic", "layout")
STATUS_WORDS = {"met": "met", "missed": "not met", "measured": "recorded", "not measured": "not measured"}
NOT_MET = ("not met", "not measured")
JITTER_SOURCE = "model estimate from simulated sensitivities and device noise"


@dataclass(frozen=True)
class Source:
    kind: str
    bench: str
    run: str

    def text(self):
        return f"{self.kind}, {self.bench} bench, {self.run}"


RING_SWEEP = "ring tuning sweep of every band at VCTRL 0.1 and 0.5 V"
RING_BUFFERS = "ring and out_buf at 4.0 GHz into 20 fF"
LOOP_MODEL = "loop model from the ring gain, pump current and filter measured at the corner"
RTL_AROUND_MODEL = "lemclk_ctrl in Icarus around the loop model"
FLOW_TIMING = "OpenROAD flow of lemclk_ctrl, routed, slow and fast with a 5 % derate"

# Keyed by row name first, then by figure. A row found in neither stops the generator.
SOURCES = {
    "blocks.fmin_ghz": Source("schematic", "blocks", RING_SWEEP),
    "blocks.fmax_ghz": Source("schematic", "blocks", RING_SWEEP),
    "blocks.band_overlap_pct": Source("schematic", "blocks", RING_SWEEP),
    "blocks.jitter_ps": Source(JITTER_SOURCE, "blocks",
                               "ISF of the kicked ring and .noise at the cycle's bias points"),
    "blocks.duty_pct": Source("schematic", "blocks", RING_BUFFERS),
    "blocks.strobe_error_ps": Source("schematic", "blocks", RING_BUFFERS + ", no mismatch"),
    "blocks.lock_us": Source("model", "blocks", RTL_AROUND_MODEL + ", worst mode from reset"),
    "blocks.relock_us": Source("model", "blocks", RTL_AROUND_MODEL + ", worst mode change"),
    "blocks.bandwidth_mhz": Source("model", "blocks", LOOP_MODEL + ", both modes and every N"),
    "blocks.phase_margin_deg": Source("model", "blocks", LOOP_MODEL + ", both modes and every N"),
    "edges.sel_window_ok": Source("schematic", "edges", "divider and select_logic on ring_stage clocks "
                                                        "with the ring_inject load, 2.4 and 4.2 GHz"),
    "edges.sel_close_skew_ps": Source("schematic", "edges", "SEL and SELB crossing VDD/2 at the window's close, "
                                                          "same runs as the window check"),
    "edges.sampler_hold_ok": Source("schematic", "edges", "bb_sampler behind out_buf on each VDDR pair, EN through win_pair and out_buf_load, capture at 4.2 and 2.4 GHz"),
    "edges.ofs_monotonic": Source("schematic", "edges", "bb_sampler null at OFS codes 0, 8, 16, 24 and 31"),
    "mismatch.strobe_error_ps": Source("schematic", "mismatch",
                                       "30 fixed seeds, delvtrand at vt_sigma on every device, untrimmed"),
    "mismatch.s1p_s1r_offset_after_ps": Source("schematic", "mismatch",
                                               "sampler null over the OFS codes with injection off, 30 fixed seeds"),
    "mismatch.ofs_spare_ps": Source("schematic", "mismatch",
                                    "each seed's null offset against the nulls of OFS codes 0 and 31, 30 fixed seeds"),
    "loop.spur_dbc": Source("schematic", "loop", "transistor run B, last 20 reference cycles at the calibrated TRIM"),
    "loop.power_mw": Source("schematic", "loop", "transistor run B, last 20 reference cycles"),
    "loop.locked": Source("schematic", "loop", "settling run with behavioural ring and divider, "
                                               "and transistor runs B and A side by side"),
    "loop.run_a_bandwidth_mhz": Source("schematic", "loop", "decay a cycle fitted to transistor run A's TRIM step less run B, "
                                                        "as the crossover of the model's injection-on loop"),
    "loop.model_gain_error_pct": Source("model and schematic", "loop", "model's g on the held pair's injection-on gain "
                                                                         "against transistor run A's decay"),
    "loop.model_error_pct": Source("model and schematic", "loop", "model against transistor run A less run B, TRIM step"),
    "logic.failures": Source("model", "logic", RTL_AROUND_MODEL),
    "logic.cases": Source("model", "logic", RTL_AROUND_MODEL),
    "logic.unknown_outputs": Source("RTL", "logic", "reset test in Icarus"),
    "flow.setup_slack_ns": Source("layout", "flow", FLOW_TIMING),
    "flow.hold_slack_ns": Source("layout", "flow", FLOW_TIMING),
    "flow.route_violations": Source("layout", "flow", "detailed router of the OpenROAD flow"),
}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    corners: tuple = ()
    reason: str = ""
    own: bool = False

    @property
    def limit(self):
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}"
        if self.min is not None:
            return f"at least {self.min:g}"
        if self.max is not None:
            return f"at most {self.max:g}"
        return ""


@dataclass
class Entry:
    row: Row
    source: Source
    values: dict = field(default_factory=dict)
    status: str = "not in this run"
    worst_at: str = ""
    worst: str = ""


# configuration

def load_config(path=CONFIG):
    """Corners and rows of a configuration and the files it includes, the included ones first."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = config.get("include", [])
    parts = []
    for name in [included] if isinstance(included, str) else included:
        try:
            parts.append((tomllib.loads((ROOT / name).read_text()), False))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{ROOT / name}: {error}") from None
    parts.append((config, True))

    corners, rows = [], []
    for part, own in parts:
        corners += part.get("corner", [])
        for spec in part.get("spec", []):
            rows.append(Row(name=spec["name"], figure=spec["figure"], about=spec.get("about", spec["name"]),
                            unit=spec.get("unit", ""), min=spec.get("min"), max=spec.get("max"),
                            stretch=bool(spec.get("stretch", False)), corners=tuple(spec.get("corners", ())),
                            reason=spec.get("reason", ""), own=own))
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    return corners, rows


def source_of(row):
    source = SOURCES.get(row.name) or SOURCES.get(row.figure)
    if source is None:
        raise DatasheetError(f"row {row.name} (figure {row.figure}) has no source in lemclk.datasheet.SOURCES")
    return source


def read_pending(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no pending list")
    items = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number}: a pending item without a reason: {line.strip()!r}")
        items[parts[0]] = parts[1].strip()
    return items


def pending_reason(pending, config_name, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config_name, parts[0].split("-")[0]):
            continue
        if len(parts) == 2 or any(fnmatch.fnmatchcase(name, parts[2]) for name in (row.name, row.name + "/schematic")):
            return key, reason
    return None, ""


# run folder

def read_values(folder):
    """values.csv of a run as {row: [(where, value, unit, netlist)]}."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no values file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER) or not all(fields[index].strip() for index in (0, 1, 2, 4)):
            raise DatasheetError(f"{path}:{number}: garbled line {fields!r}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        values.setdefault(name, []).append((where, value, unit, netlist))
    return values


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(folder):
    """table.md of a run as {about: {column: text}}."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path}: no table file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or set(lines[1].replace("|", "")) != {"-"}:
        raise DatasheetError(f"{path}: header is not the table that signoff writes")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: garbled line {line!r}")
        if cells[0] in table:
            raise DatasheetError(f"{path}:{number}: row {cells[0]!r} is given twice")
        table[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return table


def status_words(text, row, path):
    stretch = text.endswith(" (stretch)")
    base = text.removesuffix(" (stretch)").removesuffix(" on the schematic")
    if base not in STATUS_WORDS:
        raise DatasheetError(f"{path}: row {row.name} has status {text!r}")
    if stretch != row.stretch:
        raise DatasheetError(f"{path}: row {row.name} is {'' if row.stretch else 'not '}a stretch row, "
                             f"but the run's table says {text!r}")
    return STATUS_WORDS[base]


def read_flow_power(folder):
    """(logic power in mW or None, why not) from the flow bench's log in the run folder."""
    logs = sorted((Path(folder) / "spec" / "flow").glob("*/command.log"))
    if not logs:
        return None, "the run has no flow bench"
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(r"\s*power_mw\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    value = float(match.group(1))
                except ValueError:
                    raise DatasheetError(f"{log}: power_mw {match.group(1)!r} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{log}: power_mw is not finite")
                return value, ""
    return None, "the flow bench of the run printed no power_mw"


def read_verdict(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        return ""
    try:
        verdict = json.loads(path.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable report ({error})") from None
    return f"SIGNOFF {verdict}"


def collect(folder, config=CONFIG):
    """Every row of the configuration with its source and the run's figures and status."""
    corners, rows = load_config(config)
    corner_names = [corner["name"] for corner in corners]
    entries = {row.name: Entry(row, source_of(row)) for row in rows}
    by_about = {}
    for row in rows:
        if row.about in by_about:
            raise DatasheetError(f"rows {by_about[row.about].name} and {row.name} share their about text")
        by_about[row.about] = row
    values = read_values(folder)
    table = read_table(folder)
    table_path = Path(folder) / "spec" / "table.md"
    values_path = Path(folder) / "spec" / "values.csv"

    for about, cells in table.items():
        if about not in by_about:
            raise DatasheetError(f"{table_path}: row {about!r} is in no configured row")
        entry = entries[by_about[about].name]
        entry.status = status_words(cells["Status"], entry.row, table_path)
        entry.worst, entry.worst_at = cells["Worst"], cells["Where"]

    for name, found in values.items():
        if name not in entries:
            raise DatasheetError(f"{values_path}: row {name!r} is in no configured row")
        entry = entries[name]
        if entry.status == "not in this run":
            raise DatasheetError(f"{values_path}: row {name} has values but no line in {table_path.name}")
        for where, value, unit, netlist in found:
            corner = re.split(r"[\s,]", where, maxsplit=1)[0]
            if corner not in corner_names:
                raise DatasheetError(f"{values_path}: row {name} at {where!r}, which is no configured corner")
            if unit != entry.row.unit:
                raise DatasheetError(f"{values_path}: row {name} in {unit!r}, configured in {entry.row.unit!r}")
            if netlist == "layout" and entry.source.kind != "layout":
                raise DatasheetError(f"{values_path}: row {name} comes from a layout, "
                                     f"but its source is {entry.source.kind}")
            entry.values.setdefault(corner, []).append(value)
    return corner_names, corners, list(entries.values())


# document

HEAD = """\
# lemclk datasheet

lemclk is a multiplying DLL on the ASAP7 predictive kit that makes the LPDDR write clock (CLK_OUT) and \
its 90° strobe (DQS_OUT) at 2.5, 3.0 and 4.0 GHz from a 250 MHz reference. A four-stage \
pseudo-differential ring, starved by a PMOS header and banded by a 4-bit capacitor bank, runs N = 10, \
12 or 16 cycles, and the mux in its first stage then replaces the ring's Nth edge with the reference \
edge. A charge-pump loop keeps N ring periods equal to one reference period, and a bang-bang sampler \
with the control logic sets a 5-bit trim until the static offset between the injected and the \
free-running edge is gone. The analog blocks are hand-written transistors with ideal resistors and \
capacitors, and no analog layout is drawn, so every analog figure below comes from the schematic or \
from the loop model. The register map, pins and start-up procedure are in `doc/integration.md`.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 0.7 V ±5 % |
| Temperature | -40 to 125 °C |
| Reference REF_IN | 250 MHz |
| Outputs CLK_OUT and DQS_OUT | 2.5, 3.0 and 4.0 GHz (MODE 00, 01, 10), 20 fF load each |
| Resistors and capacitors | ideal, ±20 % over corners |
| Wire load | 0.15 fF on every local net |
| Mismatch | threshold offset of 15 mV sigma on every device |

The corners of every run are these.

"""

BUDGET = """\
The plan's power budget at 4.0 GHz and the typical corner, against which the figures above are read, \
is this. It is a budget, not a measurement.

| Block | Budget (mW) |
|---|---|
| ring, replica, header and capacitor banks | 2.5 |
| divider, select logic and trim delays | 1.0 |
| two output buffers into 20 fF | 1.2 |
| refbuf, PFD, charge pump, sampler and bias | 0.3 |
| total on transistors | 5.0 |
| logic, from the flow's power report | 0.3 |
"""


def number(value):
    return f"{value:.4g}"


def corner_text(values):
    if not values:
        return ""
    if len(values) == 1 or min(values) == max(values):
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def cell(text):
    return str(text).replace("|", r"\|")


MERGED_FIGURES = ("strobe_error_ps", "strobe_error_sigma_ps", "duty_min_pct", "duty_max_pct",
                  "s1p_s1r_offset_after_ps")
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def read_merged(path):
    """Figures of a mismatch bench log run with --merged, by name; a log that is not one fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no mismatch log {path}")
    text = path.read_text()
    if "# every group of parallel fingers is drawn as one device" not in text:
        raise DatasheetError(f"{path} is not a mismatch run with the fingers merged")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise DatasheetError(f"{path}: garbled figure line {line!r}") from error
    missing = [name for name in MERGED_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    return figures


def merged_lines(figures, source):
    strobe = number(figures["strobe_error_ps"])
    return ["## Mismatch with the fingers drawn as one device", "",
            "The ring's edge devices and the output buffers' devices are drawn as fingers, each its own "
            "device, so each finger takes its own 15 mV draw in the mismatch bench. With every group of "
            f"fingers drawn as one device instead ({source}, schematic, the same 30 seeds), the strobe "
            f"spacing error reaches {strobe} ps on the worst seed (sigma "
            f"{number(figures['strobe_error_sigma_ps'])} ps), the duty cycle spans "
            f"{number(figures['duty_min_pct'])} to {number(figures['duty_max_pct'])} %, and the S1P to S1R "
            f"offset after OFS plus one trim step is {number(figures['s1p_s1r_offset_after_ps'])} ps. "
            f"The row `strobe_spacing` is judged on the netlist as drawn, with its fingers.", ""]


# (figure of the loop bench, label, unit, the plan's budget at 4.0 GHz)
SPUR_ROWS = (
    ("spur_dbc", "Reference spur at 4.0 GHz", "dBc", "-39"),
    ("spur_source_clk_injected_period_ps", "CLK_OUT's injected period less its mean period", "ps", "1.0"),
    ("run_b_offset_ps", "S1P to S1R offset at the sampler", "ps", "1.3"),
    ("spur_source_vctrl_ripple_mv", "VCTRL ripple over the reference period", "mV", ""),
    ("spur_source_vctrl_ripple_ps", "VCTRL ripple as an edge pattern (estimate)", "ps", "0.3"),
    ("spur_source_vddr_ripple_mv", "VDDR ripple over the reference period", "mV", ""),
    ("spur_source_vddr_ripple_ps", "VDDR ripple as an edge pattern (estimate)", "ps", "0.2"),
    ("run_b_offset_drift_ps", "Edge offset drift over run B's window (at most 0.3)", "ps", ""),
)


def read_loop_figures(folder, corner):
    """name = value figures of the loop bench's log at a corner; a garbled figure line fails."""
    path = Path(folder) / "spec" / "loop" / corner / "command.log"
    if not path.is_file():
        raise DatasheetError(f"no loop bench log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or " = " not in line:
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}: garbled figure line {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise DatasheetError(f"{path}: garbled figure line {line!r}") from error
    if "loop_cpu_s" not in figures:
        raise DatasheetError(f"{path} ends before loop_cpu_s, so the bench was cut short")
    return figures


def spur_lines(folder, corner_names, run_name):
    by_corner = {name: read_loop_figures(folder, name) for name in corner_names}
    lines = ["## Reference spur by source", "",
             f"Run B of the loop bench ({run_name}, schematic, transistors) gives the spur from CLK_OUT's "
             "edges over its last 20 reference cycles, and beside it the sources of the plan's spur budget, "
             "read from the same waveforms. The ripple's edge pattern is an estimate, the running integral "
             "of the ripple's mean profile through the ring's gain to VCTRL or VDDR. VDDR's ripple holds "
             "what VCTRL passes through the header as well. The spur is given only when the edge offset "
             "moved by at most 0.3 ps over the window.", "",
             "| Source | Unit | Budget | " + " | ".join(corner_names) + " |", "|---" * (3 + len(corner_names)) + "|"]
    for name, label, unit, budget in SPUR_ROWS:
        cells = [label, unit, budget] + [number(by_corner[corner][name]) if name in by_corner[corner]
                                         else "not given" for corner in corner_names]
        lines.append("| " + " | ".join(cell(text) for text in cells) + " |")
    return lines + [""]


def render(folder, run_name, config=CONFIG, pending_path=PENDING, command=None, merged=None):
    """The datasheet text; merged is (figures of read_merged, the run's name), or None."""
    corner_names, corners, entries = collect(folder, config)
    pending = read_pending(pending_path)
    config_name = Path(config).stem
    power_mw, power_missing = read_flow_power(folder)
    verdict = read_verdict(folder)
    folder_text = display_path(folder)
    command = command or f'python3 -m lemclk.datasheet {folder_text} "{run_name}"'

    lines = [f"<!-- generated from a signoff run by {command}; edit lemclk/datasheet.py, not this file -->",
             HEAD.rstrip("\n"), ""]
    lines += ["| Corner | Process | VDD (V) | Temperature (°C) | R scale | C scale |", "|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                     f"| {params.get('rscale', 1):g} | {params.get('cscale', 1):g} |")

    lines += ["", "## Results", ""]
    opening = f"Every figure comes from {run_name} (run folder `{folder_text}`)"
    lines.append(opening + (f", whose verdict was {verdict}." if verdict else "."))
    lines.append("A row held at fewer corners leaves the others blank, and where a bench gives several values "
                 "at a corner (both loop modes and every N, for example) the cell spans them. Status is the "
                 "verdict of `signoff` for the whole row, and a stretch row gates nothing.")
    lines += ["", "| Row | Name | Limit | " + " | ".join(corner_names) + " | Unit | Source | Status |",
              "|---" * (6 + len(corner_names)) + "|"]
    for entry in entries:
        row = entry.row
        about = row.about + " (stretch)" * row.stretch + " (project row)" * row.own
        status = entry.status + (f" at {entry.worst_at}" if entry.status == "not met" and entry.worst_at else "")
        cells = [about, f"`{row.name}`", row.limit, *(corner_text(entry.values.get(name, [])) for name in corner_names),
                 row.unit, entry.source.text(), status]
        lines.append("| " + " | ".join(cell(text) for text in cells) + " |")

    lines += ["", "## Power", ""]
    analog = next((entry for entry in entries if entry.row.figure == "loop.power_mw" and entry.values), None)
    if analog:
        figures = ", ".join(f"{corner_text(analog.values[name])} mW at {name}"
                            for name in corner_names if name in analog.values)
        lines.append(f"The analog loop draws {figures} at 4.0 GHz ({analog.source.text()}).")
    else:
        lines.append("This run has no figure for the analog power (loop.power_mw).")
    if power_mw is not None:
        lines.append(f"The logic draws {number(power_mw)} mW by the flow's power report (flow.power_mw, layout, "
                     "flow bench), at the higher of its slow and fast corners and with OpenSTA's default "
                     "activity rather than a simulated workload. The 12 mW row is judged on the transistors "
                     "alone.")
    else:
        lines.append(f"The logic's power (flow.power_mw) is not given, because {power_missing}.")
    lines += ["", BUDGET.rstrip("\n"), ""]
    lines += spur_lines(folder, corner_names, run_name)
    if merged is not None:
        lines += merged_lines(*merged)

    lines += ["## Rows not met and open items", ""]
    unmet = [entry for entry in entries if entry.status in NOT_MET]
    cited = set()
    if unmet:
        lines += ["| Row | Status | Worst | Reason |", "|---|---|---|---|"]
        for entry in unmet:
            key, reason = pending_reason(pending, config_name, entry.row)
            if key:
                cited.add(key)
            worst = f"{entry.worst} {entry.row.unit} at {entry.worst_at}".strip() if entry.worst else ""
            lines.append("| " + " | ".join(cell(text) for text in (
                f"`{entry.row.name}`" + " (stretch)" * entry.row.stretch, entry.status, worst,
                reason or "not on the pending list")) + " |")
    else:
        lines.append("Every row that this run holds is met.")
    absent = [entry.row.name for entry in entries if entry.status == "not in this run"]
    if absent:
        lines += ["", "This run did not hold these rows: " + ", ".join(f"`{name}`" for name in absent) + "."]
    others = {key: reason for key, reason in pending.items() if key not in cited}
    if others:
        lines += ["", "The pending list (`signoff/pending`) also holds these items.", "",
                  "| Item | Reason |", "|---|---|"]
        lines += [f"| `{key}` | {cell(reason)} |" for key, reason in others.items()]
    return "\n".join(lines) + "\n"


def display_path(folder):
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff run folder, build/signoff/NAME")
    parser.add_argument("run_name", help="the run, as the datasheet names it")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--merged", nargs=2, metavar=("LOG", "RUN"),
                        help="log of a mismatch run with --merged, and that run as the datasheet names it")
    args = parser.parse_args(argv)
    try:
        merged = (read_merged(args.merged[0]), args.merged[1]) if args.merged else None
        command = f'python3 -m lemclk.datasheet {display_path(args.folder)} "{args.run_name}"'
        if args.merged:
            command += f' --merged {display_path(args.merged[0])} "{args.merged[1]}"'
        text = render(args.folder, args.run_name, command=command, merged=merged)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"wrote {display_path(args.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
