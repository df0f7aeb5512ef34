"""Wire-load study: the blocks and loop benches at tt_25c with cwire at its nominal value and doubled."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from lemclk import spice
from lemclk.spice import ROOT

CORNER = "tt_25c"
BENCHES = ("blocks", "edges", "loop")
FOLDER = ROOT / "build" / "wire_loads"
NOT_PRINTED = "not printed by this bench version"

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
MODE_WORDS = re.compile(r"N = \d+|injection (?:on|off)")

# figures that every mode prints under one name
PER_MODE = {"bandwidth_mhz", "phase_margin_deg"}


class LogError(RuntimeError):
    pass


@dataclass
class BenchLog:
    bench: str
    figures: dict
    complete: bool
    source: str
    exit_code: int = 0
    cpu_s: float = math.nan
    error: str = ""

    @property
    def failed(self):
        return self.exit_code != 0 or not self.complete


@dataclass
class Run:
    label: str
    cwire: float
    source: str
    logs: dict = field(default_factory=dict)

    def figures(self):
        merged = {}
        for log in self.logs.values():
            merged.update(log.figures)
        return merged


# parsing

def figure_key(bench, name, comment, repeated):
    """bench.name, with the mode taken from the comment above where one name is printed once a mode."""
    key = f"{bench}.{name}"
    if name in PER_MODE or name in repeated:
        words = MODE_WORDS.findall(comment)
        qualifier = ", ".join(words) if words else comment
        key += f" [{qualifier}]"
    return key


def parse_log(text, bench, corner=CORNER, source="", require_complete=True):
    """Figures of one bench's printed output, keyed as figure_key gives them.

    Every line is either a comment or `name = number`; anything else fails, and so does a key
    printed twice. The bench's last figure is its own CPU line, so a log without it was cut
    short; with require_complete=False it is returned marked incomplete.
    """
    lines = text.splitlines()
    first = f"# {bench} bench at {corner}"
    if not lines or lines[0].strip() != first:
        raise LogError(f"{source or bench}: first line is not '{first}'")

    names, rows, comment = [], [], ""
    for number, line in enumerate(lines[1:], start=2):
        line = line.rstrip()
        if not line:
            continue
        if line.startswith("#"):
            comment = line[1:].strip()
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogError(f"{source or bench}, line {number}: not a figure line: {line[:80]!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise LogError(f"{source or bench}, line {number}: {match.group(1)} has no number: "
                           f"{match.group(2)!r}") from None
        names.append(match.group(1))
        rows.append((match.group(1), value, comment, number))
        comment = ""

    repeated = {name for name in names if names.count(name) > 1}
    figures = {}
    for name, value, note, number in rows:
        key = figure_key(bench, name, note, repeated)
        if key in figures:
            raise LogError(f"{source or bench}, line {number}: {key} printed twice")
        figures[key] = value

    end = f"{bench}.{bench}_cpu_s"
    complete = bool(rows) and figure_key(bench, rows[-1][0], "", repeated) == end
    if require_complete and not complete:
        raise LogError(f"{source or bench}: the log ends before {bench}_cpu_s, so the run was cut short")
    return BenchLog(bench, figures, complete, source, cpu_s=figures.get(end, math.nan))


def read_log(path, bench, require_complete=True):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"missing bench log {path}")
    return parse_log(path.read_text(), bench, source=str(path), require_complete=require_complete)


# runs

def run_bench(bench, cwire, folder, env=None):
    """One bench as `make blocks` or `make loop` would run it, with cwire set; its stdout is the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "lemclk.bench", bench, "--corner", CORNER, "--param", f"cwire={cwire:g}"]
    environment = dict(os.environ if env is None else env)
    environment["PYTHONPATH"] = str(ROOT) + os.pathsep + environment.get("PYTHONPATH", "")
    (folder / "command.txt").write_text(" ".join(command[1:]) + "\n")
    print(f"# {bench} at cwire {cwire:g} F: {' '.join(command[1:])}", flush=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    with open(folder / "command.log", "w") as stdout, open(folder / "stderr.log", "w") as stderr:
        proc = subprocess.run(command, cwd=ROOT, env=environment, stdout=stdout, stderr=stderr,
                              stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall_s = time.monotonic() - started

    try:
        log = read_log(folder / "command.log", bench, require_complete=False)
    except LogError as error:
        # a garbled log of a fresh run is a fault of the bench or of this parser, never a result
        raise LogError(f"{bench} at cwire {cwire:g}: {error}") from error
    log.exit_code = proc.returncode
    log.cpu_s = cpu_s
    if proc.returncode != 0 or not log.complete:
        errors = [line for line in (folder / "stderr.log").read_text().splitlines() if line.strip()]
        log.error = errors[-1] if errors else "no message"
    print(f"# {bench} at cwire {cwire:g} F: exit {proc.returncode}, {cpu_s:.0f} CPU s, {wall_s:.0f} s", flush=True)
    return log


def fresh_run(label, cwire, folder):
    try:
        where = folder.relative_to(ROOT)
    except ValueError:
        where = folder
    run = Run(label, cwire, f"run here, {where}")
    for bench in BENCHES:
        run.logs[bench] = run_bench(bench, cwire, folder / bench)
    return run


def baseline_run(folder, cwire):
    """Nominal logs already made, at DIR/BENCH/command.log for blocks, edges and loop.

    DIR/source.txt, when present, says which run they came from.
    """
    folder = Path(folder)
    note = folder / "source.txt"
    source = note.read_text().strip().splitlines()[0] if note.is_file() else ""
    source = f"{source} (logs in {folder})" if source else f"logs in {folder}"
    run = Run("nominal", cwire, f"reused, {source}")
    for bench in BENCHES:
        run.logs[bench] = read_log(folder / bench / "command.log", bench)
    return run


# table

# (label, key) in the order of the report, the injection mux and first stage first
ROWS = [
    ("Injection mux and first stage", [
        ("R2 path match, REF against FB at the select gate (ps)", "review.r2_path_match_ps"),
        ("Replica against stage 1, S1P minus S1R free-running (ps)", "review.s1p_minus_s1r_ps"),
        ("Injected minus free-running edge at equilibrium, code 16 (ps)", "loop.static_offset_ps"),
        ("Injected minus free-running edge, run B (ps)", "loop.run_b_offset_ps"),
        ("Edge offset drift over run B's window (ps)", "loop.run_b_offset_drift_ps"),
        ("Injection follows REF_R, run B", "loop.injection_follows_ref"),
        ("S1P delay spread after REF_R, run B (ps)", "loop.inject_delay_spread_ps"),
    ]),
    ("Select window", [
        ("SEL opens after the previous opposite edge (ps)", "edges.sel_open_margin_ps"),
        ("SEL closes before the next opposite edge (ps)", "edges.sel_close_margin_ps"),
        ("SEL lead on the replaced edge, select bench (ps)", "edges.sel_lead_ps"),
        ("SEL lead on REF_R, run B (ps)", "loop.sel_lead_ps"),
        ("SEL close after the replaced edge (ps)", "edges.sel_close_after_edge_ps"),
        ("Window capture error (ps)", "edges.sel_capture_error_ps"),
        ("Window check", "edges.sel_window_ok"),
    ]),
    ("Sampler and OFS", [
        ("Null at OFS 0 (ps)", "edges.ofs_null_code0_ps"),
        ("Null at OFS 8 (ps)", "edges.ofs_null_code8_ps"),
        ("Null at OFS 16 (ps)", "edges.ofs_null_code16_ps"),
        ("Null at OFS 24 (ps)", "edges.ofs_null_code24_ps"),
        ("Null at OFS 31 (ps)", "edges.ofs_null_code31_ps"),
        ("Least null (ps)", "edges.ofs_null_min_ps"),
        ("Greatest null (ps)", "edges.ofs_null_max_ps"),
        ("Mean OFS step (ps)", "edges.ofs_step_mean_ps"),
        ("Least OFS step (ps)", "edges.ofs_step_min_ps"),
        ("Greatest OFS step (ps)", "edges.ofs_step_max_ps"),
        ("OFS monotonic", "edges.ofs_monotonic"),
        ("Hold between windows", "edges.sampler_hold_ok"),
        ("Wrong decisions in the transistor runs", "loop.sampler_wrong_decisions"),
    ]),
    ("Static offset", [
        ("Pump null, injection on, blocks (ps)", "blocks.pump_null_on_ps"),
        ("Pump null, injection off, blocks (ps)", "blocks.pump_null_off_ps"),
        ("Pump null, injection on, loop (ps)", "loop.pump_null_on_ps"),
        ("Pump null, injection off, loop (ps)", "loop.pump_null_off_ps"),
        ("PFD error at equilibrium, code 16 (ps)", "loop.error_equilibrium_ps"),
        ("TRIM code from calibration", "loop.trim_code"),
        ("Settling run final error (ps)", "loop.settle_final_error_ps"),
        ("Settling run distance from the pump null (ps)", "loop.settle_null_distance_ps"),
    ]),
    ("Range and bands", [
        ("Lowest frequency, band 15 (GHz)", "blocks.fmin_ghz"),
        ("Highest frequency, band 0 (GHz)", "blocks.fmax_ghz"),
        ("Band overlap (% of a step)", "blocks.band_overlap_pct"),
        ("Band at 4.0 GHz, loop", "loop.band"),
        ("Ring gain at 2.5 GHz (GHz/V)", "blocks.kv_ghz_per_v_2p5"),
        ("Ring gain at 3 GHz (GHz/V)", "blocks.kv_ghz_per_v_3"),
        ("Ring gain at 4 GHz (GHz/V)", "blocks.kv_ghz_per_v_4"),
        ("Ring gain at 4.0 GHz, ring bench in the loop bench (GHz/V)", "loop.kv_bench_ghz_per_v"),
        ("Ring gain in the transistor loop (GHz/V)", "loop.kv_ghz_per_v"),
        ("VCTRL at 4.0 GHz in the loop (V)", "loop.vctrl_free_v"),
    ]),
    ("Duty and strobe", [
        ("Duty cycle at 4.0 GHz (%)", "blocks.duty_pct"),
        ("Strobe spacing error, no mismatch (ps)", "blocks.strobe_error_ps"),
    ]),
    ("Spur and its sources", [
        ("Reference spur at 4.0 GHz, run B (dBc)", "loop.spur_dbc"),
        ("CLK_OUT's injected period less its mean, run B (ps)", "loop.spur_source_clk_injected_period_ps"),
        ("S1P to S1R offset at the sampler, run B (ps)", "loop.run_b_offset_ps"),
        ("VCTRL ripple over the reference period, run B (mV)", "loop.spur_source_vctrl_ripple_mv"),
        ("VCTRL ripple as an edge pattern, estimate (ps)", "loop.spur_source_vctrl_ripple_ps"),
        ("VDDR ripple over the reference period, run B (mV)", "loop.spur_source_vddr_ripple_mv"),
        ("VDDR ripple as an edge pattern, estimate (ps)", "loop.spur_source_vddr_ripple_ps"),
    ]),
    ("Lock", [
        ("Lock on transistors", "loop.locked"),
        ("Settling run locked", "loop.settle_locked"),
        ("Right count, runs B and A", "loop.run_ab_right_count"),
        ("Correction sign, run A", "loop.run_a_correction_sign"),
        ("Model against run A (%)", "loop.model_error_pct"),
        ("Lock from reset, worst mode (us)", "blocks.lock_us"),
        ("Relock after a mode change, worst (us)", "blocks.relock_us"),
    ]),
    ("Bandwidth and phase margin", [
        (f"{what}, N = {n}, injection {mode} ({unit})", f"blocks.{name} [N = {n}, injection {mode}]")
        for n in (10, 12, 16) for mode in ("off", "on")
        for what, name, unit in (("Bandwidth", "bandwidth_mhz", "MHz"), ("Phase margin", "phase_margin_deg", "deg"))
    ] + [
        (f"{what}, loop bench, N = 16, injection {mode} ({unit})", f"loop.{name} [N = 16, injection {mode}]")
        for mode in ("off", "on")
        for what, name, unit in (("Bandwidth", "bandwidth_mhz", "MHz"), ("Phase margin", "phase_margin_deg", "deg"))
    ]),
    ("Power", [
        ("Power at 4.0 GHz, run B (mW)", "loop.power_mw"),
        ("Select logic power (uW)", "edges.select_power_uw"),
        ("Sampler power (uW)", "edges.sampler_power_uw"),
    ]),
    ("Jitter", [
        ("Jitter, 10 kHz to 125 MHz (ps)", "blocks.jitter_ps"),
    ]),
]

CPU_KEYS = ("blocks.blocks_cpu_s", "edges.edges_cpu_s", "edges.select_cpu_s", "edges.sampler_cpu_s", "loop.loop_cpu_s")


def fmt(value):
    if value is None:
        return ""
    if math.isnan(value):
        return "nan"
    return f"{value:.4g}"


def cell(figures, key, run):
    if key in figures:
        return fmt(figures[key])
    bench = key.split(".")[0]
    log = run.logs.get(bench)
    if log is not None and log.failed:
        return "missing (run failed)"
    return "missing"


def change(nominal, doubled, key):
    """Doubled minus nominal, or why there is none."""
    if key not in nominal and key not in doubled:
        return ""
    if key not in nominal or key not in doubled:
        return "missing"
    return f"{doubled[key] - nominal[key]:+.4g}"


def table_rows(nominal, doubled):
    """(group, label, nominal cell, doubled cell, change cell) for every figure of either run.

    A listed figure that neither run prints is shown as not printed. Figures that the list
    does not name follow in the order that the benches print them.
    """
    low, high = nominal.figures(), doubled.figures()
    rows, listed = [], set()
    for group, entries in ROWS:
        for label, key in entries:
            listed.add(key)
            if key not in low and key not in high:
                rows.append((group, label, NOT_PRINTED, NOT_PRINTED, ""))
            else:
                rows.append((group, label, cell(low, key, nominal), cell(high, key, doubled),
                             change(low, high, key)))
    others = [key for key in list(low) + [k for k in high if k not in low]
              if key not in listed and key not in CPU_KEYS]
    for key in others:
        rows.append(("Other figures", key, cell(low, key, nominal), cell(high, key, doubled), change(low, high, key)))
    for key in CPU_KEYS:
        rows.append(("CPU (s)", key, cell(low, key, nominal), cell(high, key, doubled), change(low, high, key)))
    return rows


def report(nominal, doubled):
    lines = [f"Wire-load study at {CORNER}, schematic. Every local net carries cwire.", "",
             "| Run | cwire (fF) | Source | Blocks | Edges | Loop |", "|---|---|---|---|---|---|"]
    for run in (nominal, doubled):
        states = []
        for bench in BENCHES:
            log = run.logs[bench]
            state = f"{log.cpu_s:.0f} CPU s" if math.isfinite(log.cpu_s) else "CPU not known"
            if log.failed:
                state += f", FAILED (exit {log.exit_code}{'' if log.complete else ', log cut short'}: {log.error})"
            states.append(state)
        cells = (run.label, f"{run.cwire * 1e15:g}", run.source, *states)
        lines.append("| " + " | ".join(text.replace("|", "\\|") for text in cells) + " |")
    lines += ["", "| Group | Figure | Nominal | Doubled | Change |", "|---|---|---|---|---|"]
    lines += ["| " + " | ".join(text.replace("|", "\\|") for text in row) + " |"
              for row in table_rows(nominal, doubled)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--baseline", type=Path,
                        help="folder with blocks/, edges/ and loop/command.log of a nominal run of the same "
                             "circuits, reused instead of running the nominal benches again")
    parser.add_argument("--output", type=Path, default=FOLDER)
    args = parser.parse_args(argv)

    nominal_cwire = float(spice.corners()[CORNER].params["cwire"])
    output = args.output.resolve()
    try:
        if args.baseline:
            nominal = baseline_run(args.baseline, nominal_cwire)
        else:
            nominal = fresh_run("nominal", nominal_cwire, output / "nominal")
        doubled = fresh_run("doubled", 2 * nominal_cwire, output / "doubled")
    except LogError as error:
        print(f"# wire-load study failed: {error}", file=sys.stderr)
        return 1

    text = report(nominal, doubled)
    output.mkdir(parents=True, exist_ok=True)
    (output / "wire_loads.md").write_text(text)
    print(text, end="")
    failed = [f"{run.label} {bench}" for run in (nominal, doubled) for bench, log in run.logs.items() if log.failed]
    if failed:
        print(f"# wire-load study failed: {', '.join(failed)} did not finish; the table shows what they printed",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
