"""Design-review runs (R2, R5, R11, C3, C1 with R19) at every corner, outside CI; results go in doc/design_review.rst."""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from lemclk import bench, divsel, ring, sampbuf, spice
from lemclk.report import children_cpu
from lemclk.spice import ROOT

CASES = ("r2", "r5", "r11", "c3", "c1r19")
FOLDER = ROOT / "build" / "review"


def sweep(setup, corner):
    """The blocks bench's ring sweep, operating points and 4.0 GHz buffer run (it prints their figures).

    Returns the table and each mode's band and VCTRL, read back from the gain runs in the table.
    """
    folder = FOLDER / "sweep" / corner
    print(f"# blocks ring figures at {corner}")
    started = children_cpu()
    table, figures, gains = bench.ring_figures(setup, folder)
    bench.buffer_figures(setup, folder, table)
    print(f"# ring sweep and buffer run at {corner}: {children_cpu() - started:.1f} CPU s", flush=True)
    points = {}
    for freq in ring.TARGETS_GHZ:
        key = f"{freq:g}".replace(".", "p")
        band = figures[f"band_{key}"]
        vctrl = ring.vctrl_between(table, band, freq * 1e9, width=0.031)
        if vctrl is None:
            raise spice.SimulationError(f"no gain runs around {freq:g} GHz in band {band}")
        points[freq] = {"band": band, "vctrl": vctrl}
    return table, points


def c3_offsets(setup, folder, points):
    """Free-running S1P minus S1R (ps) at each mode's operating point, injection off after the kick."""
    offsets = {}
    for freq, point in points.items():
        row = ring.point(setup, folder, point["band"], point["vctrl"])
        offset = row.get("s1p_minus_s1r_ps", float("nan"))
        if not math.isfinite(offset):
            raise spice.SimulationError(f"{freq:g} GHz, band {point['band']}: no S1P to S1R offset")
        offsets[f"{freq:g}"] = {"band": point["band"], "vctrl": round(point["vctrl"], 5),
                                "freq_ghz": row["freq"] / 1e9, "s1p_minus_s1r_ps": offset,
                                "cpu_s": row["cpu_s"]}
    return offsets


def run_corner(cases, corner):
    setup = spice.Setup.local(corner, FOLDER / "setup" / corner)
    results, table, points = {}, None, None
    for case in cases:
        folder = FOLDER / case / corner
        try:
            if case == "r2":
                results[case] = divsel.r2_offsets(setup, folder)
            elif case == "r5":
                results[case] = ring.start_up(setup, folder)
            elif case == "c1r19":
                results[case] = divsel.ring_select(setup, folder)
            else:
                if table is None:
                    table, points = sweep(setup, corner)
                if case == "r11":
                    band, runs = sampbuf.duty_strobe_4ghz(setup, folder, table, middle=False)
                    results[case] = {"band": band, "runs": {f"{v:.4f}": run for v, run in runs.items()}}
                else:
                    results[case] = c3_offsets(setup, folder, points)
        except (spice.SimulationError, ValueError) as error:
            results[case] = {"failed": str(error)}

    # the TRIM null in each mode, from R2's gate paths and the injected crossing's excess delay
    r2, c1r19 = results.get("r2", {}), results.get("c1r19", {})
    if "offset_ps" in r2 and "failed" not in c1r19:
        for n in divsel.RING_BANDS[corner]:
            excess = float(np.median(c1r19[f"n{n}_r19_ref_path_excess_ps"]))
            try:
                r2[f"n{n}_null_code"] = divsel.r2_null(r2["offset_ps"], excess)
            except ValueError as error:
                r2[f"n{n}_null_code"] = float("nan")
                r2["failed"] = f"N = {n}: {error}"
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", nargs="+", default=list(CASES), choices=CASES)
    parser.add_argument("--corners", nargs="+", default=list(spice.corners()))
    parser.add_argument("--jobs", type=int, default=1, help="corners run side by side")
    args = parser.parse_args(argv)
    # one ngspice per corner job: the blocks sweep would otherwise run its two VCTRL chains side by side
    os.environ.setdefault("LEMCLK_JOBS", "1")
    failed = False
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {corner: pool.submit(run_corner, args.cases, corner) for corner in args.corners}
        for corner, future in futures.items():
            results = future.result()
            (FOLDER / f"results_{corner}_{'_'.join(args.cases)}.json").write_text(json.dumps(results, indent=1, default=float))
            for case, result in results.items():
                if "failed" in result:
                    failed = True
                    print(f"{case} {corner}: FAILED {result['failed']}")
                else:
                    print(f"{case} {corner}: {json.dumps(result, default=float)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
