"""The blocks, edges and loop benches: one script, run by signoff at each corner or by make."""

import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

from lemclk import divsel, icp, isf, jitter, logic, loop_bench, plant, ring, sampbuf, spice
from lemclk.operating import MODES, VMID, loop_params, print_model
from lemclk.report import children_cpu, log_run, say, workers
from lemclk.spice import ROOT, SimulationError


def workers_isf():
    return max(2, workers())


# benches

def blocks(setup, folder):
    folder = Path(folder)
    table, figures, gains = ring_figures(setup, folder)
    band, vctrl = buffer_figures(setup, folder, table)
    bands = {n: figures[f"band_{f_out / 1e9:g}".replace(".", "p")] for n, f_out in MODES.items()}
    loops, codes, null_s, transfers = model_figures(setup, folder, gains, band, vctrl, bands)
    lock_figures(folder, loops, codes, null_s, table)
    noise_figures(setup, folder, band, vctrl, loops[16][1], codes[16], transfers[16])
    say("blocks_cpu_s", children_cpu(), "CPU of the whole blocks bench")


def edges(setup, folder):
    """The SEL window against the ring's edges, and the sampler's decision and offset trim."""
    folder = Path(folder)
    select_figures(setup, folder)
    sampler_figures(setup, folder)
    say("edges_cpu_s", children_cpu(), "CPU of the whole edges bench")


def sampler_figures(setup, folder):
    """The sampler's capture case and its null against OFS at 4.2 and 2.4 GHz."""
    figures = sampbuf.sampler_figures(setup, folder / "sampler")
    for fault in figures.pop("faults"):
        print(f"# sampler: {fault}")
    codes = " ".join(map(str, sampbuf.OFS_SWEEP))
    log_run(f"sampler, capture case and OFS codes {codes} at 4.2 and 2.4 GHz", figures["sampler_cpu_s"])
    for name, value in figures.items():
        say(name, float(value), "schematic, bb_sampler bench on out_buf crossings, EN through win_pair and "
                                "out_buf_load, VDDR 0.5 V, 4.2 GHz unless the name gives 2.4")


def select_figures(setup, folder):
    """SEL window margins against the ring's opposite edges at 2.4 and 4.2 GHz, worst of both."""
    figures, report = divsel.select_bench(setup, folder / "select")
    log_run("select window, 2.4 and 4.2 GHz", report["cpu_s"])
    for name, value in figures.items():
        say(name, float(value), "schematic, divider and select_logic on ring_stage clocks, ring_inject load")


def ring_figures(setup, folder):
    """Range and band overlap from the tuning sweep, and the ring gain at each mode's operating point.

    The table returned holds the sweep, every run at the operating points, and one row per band
    at VMID marked estimated.
    """
    table = ring.tuning(setup, folder / "tuning", processes=workers())
    log_run("ring tuning, 16 bands x 2 VCTRL", sum(row["cpu_s"] for row in table),
            sum(row["steps"] for row in table), table[0]["devices"])
    figures = ring.figures(table, vmid=VMID)
    for name in ("fmin_ghz", "fmax_ghz", "band_overlap_pct"):
        say(name, figures[name], "schematic, ring tuning sweep of every band, VCTRL 0.1 and 0.5 V")

    # one run inside the range gives the shape of every band's curve for the first VCTRL estimate
    fast, slow = (next(row["freq"] for row in table if row["band"] == 8 and row["vctrl"] == vctrl)
                  for vctrl in (min(ring.VCTRLS), max(ring.VCTRLS)))
    gains, runs = {}, [ring.short_run(setup, folder / "tuning", 8, VMID, 1 / fast, 1, 1 / slow)]
    for n, f_out in MODES.items():
        key = f"{f_out / 1e9:g}".replace(".", "p")
        if figures.get(f"band_{key}") is None:
            raise SimulationError(f"no band of the tuning table holds {f_out / 1e9:g} GHz")
        point = ring.operating_point(setup, folder / "tuning", table + runs, f_out, VMID,
                                     band=figures[f"band_{key}"])
        runs += point["rows"]
        gains[n] = point["kv"]
        log_run(f"ring at {f_out / 1e9:g} GHz, {len(point['rows'])} runs",
                sum(row["cpu_s"] for row in point["rows"]), sum(row["steps"] for row in point["rows"]),
                point["rows"][0]["devices"])
        say(f"kv_ghz_per_v_{key}", gains[n] / 1e9,
            f"schematic, ring gain at {f_out / 1e9:g} GHz, band {point['band']}, "
            f"VCTRL {point['vctrl']:.4f} V, parabola over +-15 mV")
    # The sweep has no VMID point, so each band's frequency there is estimated from its ends and
    # the common curve shape (0.11 % at most against measured points at tt_25c and ss_125c).
    return table + runs + ring.vmid_rows(table + runs, VMID), figures, gains


def buffer_figures(setup, folder, table):
    """Duty cycle and strobe spacing of the ring and buffers at 4.0 GHz; the band and VCTRL used."""
    band = ring.band_for(table, 4.0e9)
    if band is None:
        raise SimulationError("no band of the tuning table holds 4.0 GHz")
    vctrl = ring.vctrl_between(table, band, 4.0e9, width=0.031)
    if vctrl is None:
        point = ring.operating_point(setup, folder / "tuning", table, 4.0e9, VMID, band=band)
        vctrl = point["vctrl"]
    buffered = sampbuf.ring_duty_strobe(setup, folder / "buffer", band, vctrl)
    for index, run in enumerate(buffered["run_log"]):
        log_run(f"ring and buffers at 4.0 GHz, {index + 1} of {buffered['runs']}, VDDR started at "
                f"{run['vddr_start']:.4f} V and ran at {run['vddr']:.4f} V"
                f"{', settled' if run['settled'] else ''}", run["cpu_s"], run["steps"], run["devices"])
    say("duty_pct", buffered["duty_pct"],
        f"schematic, ring and out_buf, band {band}, VCTRL {vctrl:.4f} V, {buffered['freq_ghz']:.3f} GHz, "
        f"VDDR {buffered['vddr']:.4f} V moving {buffered['vddr_drift_mv']:+.3f} mV a cycle")
    say("strobe_error_ps", buffered["strobe_error_ps"], "schematic, ring and out_buf, no mismatch")
    return band, vctrl


def model_figures(setup, folder, gains, band, vctrl, bands):
    """Both loop modes' bandwidth and phase margin for every N, from the measured gain and the
    pump measured at the ICP code that the committed table gives for the band found (bands
    maps N to it)."""
    folder = Path(folder)
    codes = {n: icp.table_code(n, bands[n]) for n in MODES}
    for n in MODES:
        say(f"icp_code_n{n}", codes[n], f"committed ICP table, N = {n}, band {bands[n]} found at this corner")

    # one pump transfer per code in use
    records, bypass = {}, None
    for code in sorted(set(codes.values())):
        records[code] = loop_params(setup, folder / "pump" / f"icp{code}", gains[16], 16, vctrl, code, bypass)
        bypass = records[code][1].r1
    loops = {}
    for n in MODES:
        params_off, params_on, _ = records[codes[n]]
        loops[n] = (replace(params_off, Kv_hz_per_v=abs(gains[n]), n=n),
                    replace(params_on, Kv_hz_per_v=abs(gains[n]), n=n))
        print_model(*loops[n], f"N = {n}, band {bands[n]}, ICP code {codes[n]}")
    null_s = {n: records[codes[n]][2]["zero_offset"] for n in MODES}
    transfers = {n: records[codes[n]][2] for n in MODES}
    return loops, codes, null_s, transfers


def noise_figures(setup, folder, band, vctrl, loop_on, code, transfer_on):
    """The ring's ISF from charge kicks, then the jitter estimate at 4.0 GHz with injection on.

    The ring and buffers run at the band and VCTRL that buffer_figures used, and the loop at
    N = 16 with the pump measured at its ICP code.
    """
    folder = Path(folder)
    kicked = isf.measure(setup, folder / "isf", band, vctrl, processes=workers_isf())
    log_run(f"ring ISF, {len(kicked['runs'])} runs (probe, reference and a kicked run a node)", kicked["cpu_s"],
            kicked["steps"], kicked["runs"][0]["devices"])
    source = f"schematic, ring alone, band {band}, VCTRL {vctrl:.4f} V, {kicked['freq_hz'] / 1e9:.3f} GHz"
    for name, value in isf.figures(kicked).items():
        say(f"isf_{name}", float(value), source)
        source = ""
    result = jitter.corner(setup, folder / "noise", band, vctrl, loop_on, code, isf=kicked,
                           pump_on_s=jitter.pump_on_time(transfer_on))
    log_run("noise at the cycle's bias points (ring, edge paths, tracking path)",
            sum(result["cpu_s"].values()))
    run = (f"{setup.corner.name}, band {band}, VCTRL {vctrl:.4f} V, ICP code {code}, injection on, "
           f"kit default noise parameters")
    print("\n".join(jitter.lines(result, run)), flush=True)
    say("ring_1f3_corner_khz", result["coefficients"]["corner_hz"] / 1e3,
        "model, phase noise 1/f^3 corner of the ring from its ISF and device noise")


def lock_figures(folder, loops, codes, null_s, table):
    """Lock from reset and the worst relock over every mode change, from the RTL around the model,
    then the time of each phase of those sequences.

    The static offset of each mode is the pump's injection-on null at its code: REF leading FB
    at zero charge leaves the injected edge that much ahead of the free-running one.
    """
    reference = codes[16]
    if len(set(codes.values())) != 1:
        print(f"# lock times: ICP codes differ by mode {codes}, every loop is taken at code {reference}")
    offsets = {"static_offset_s": {n: -null_s[n] for n in MODES}, "trim_step_s": logic.TRIM_STEP}
    try:
        sequence = logic.lock_sequence(loops, offsets, icp_codes=codes, table=table,
                                       icp_reference_code=reference, folder=Path(folder) / "lock_times")
    except logic.LogicBenchError as error:
        # A loop that drives the plant's VCTRL out of its tuning has no lock time, which is a
        # result of the model, so the rows fail as not measured while the other figures stand.
        if plant.RING_STOPPED not in str(error):
            raise
        print(f"# model: no lock or relock time, the loop ran the plant out of its tuning ({error})")
        return
    source = "model, lemclk_ctrl in Icarus around the plant with this corner's ring table, gain, pump and filter"
    say("lock_us", sequence.lock_us, f"{source}, worst mode from reset, trim step {logic.TRIM_STEP * 1e12:.2f} ps")
    say("relock_us", sequence.relock_us, f"{source}, worst of every mode change")

    # phases, from the restart write for lock from reset and from the MODE write for a relock
    print(f"# lock phases: {source}, read from lemclk_ctrl's outputs each REF cycle")
    for phases in sequence.startup + sequence.relocks:
        if phases.kind == "startup":
            where = f"lock from reset at N = {phases.label[1:]}"
        else:
            where = "mode change from N = {} to N = {}".format(*phases.label.split("to"))
        if phases.problems:
            print(f"# model, {where}: no phase figures, events out of order: {'; '.join(phases.problems)}")
            continue
        for event, meaning in phases.events.items():
            if phases.cycles[event] is None:
                print(f"# model, {where}: {phases.figure(event)} missing, {meaning} never happened")
            else:
                say(phases.figure(event), phases.us(event), f"model, {where}, {meaning}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["blocks", "edges", "loop", "settle-full"])
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked limits")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="set a corner parameter for a run with --corner (cwire=0.3e-15)")
    args = parser.parse_args(argv)
    overrides = {}
    for item in args.param:
        name, equals, value = item.partition("=")
        try:
            overrides[name.strip()] = float(value)
        except ValueError:
            parser.error(f"--param takes NAME=VALUE with a number, not {item!r}")
        if not (equals and name.strip()):
            parser.error(f"--param takes NAME=VALUE, not {item!r}")
    if overrides and not args.corner:
        parser.error("--param needs --corner")
    if overrides:
        known = spice.corners()[args.corner].params
        unknown = sorted(set(overrides) - set(known))
        if unknown:
            parser.error(f"no corner parameter {', '.join(unknown)} (the corner has {', '.join(known)})")
    if args.corner:
        run_name = args.corner + "".join(f"_{name}{value:g}" for name, value in overrides.items())
        folder = ROOT / "build" / "bench" / args.bench / run_name
        setup = spice.Setup.local(args.corner, folder, overrides=overrides)
    else:
        setup = spice.Setup.from_env()
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"# {args.bench} bench at {setup.corner.name}")
    try:
        if args.bench == "blocks":
            blocks(setup, folder)
        elif args.bench == "edges":
            edges(setup, folder)
        elif args.bench == "loop":
            loop_bench.loop_bench(setup, folder)
        else:
            loop_bench.settle_full(setup, folder)
    except (SimulationError, ValueError) as error:
        print(f"# {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
