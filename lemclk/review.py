"""Design-review runs (R2, R5, R11) at every corner, outside CI; results go in doc/design_review.rst."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor

from lemclk import divsel, ring, sampbuf, spice
from lemclk.spice import ROOT

CASES = ("r2", "r5", "r11")


def run_case(case, corner):
    folder = ROOT / "build" / "review" / case / corner
    setup = spice.Setup.local(corner, folder)
    if case == "r2":
        return divsel.r2_offsets(setup, folder)
    if case == "r5":
        return ring.start_up(setup, folder)
    table = ring.tuning(setup, folder / "tuning", vctrls=(0.1, 0.5))
    band, runs = sampbuf.duty_strobe_4ghz(setup, folder, table)
    return {"band": band, "runs": {f"{vctrl:.4f}": run for vctrl, run in runs.items()}}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", nargs="+", default=list(CASES), choices=CASES)
    parser.add_argument("--corners", nargs="+", default=list(spice.corners()))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    jobs = [(case, corner) for case in args.cases for corner in args.corners]
    failed = False
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run_case, *job) for job in jobs}
        for (case, corner), future in futures.items():
            try:
                result = future.result()
            except (spice.SimulationError, ValueError) as error:
                failed = True
                print(f"{case} {corner}: FAILED {error}")
                continue
            print(f"{case} {corner}: {json.dumps(result, default=float)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
