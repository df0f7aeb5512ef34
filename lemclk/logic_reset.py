"""Icarus reset test of lemclk_ctrl: output bits left unknown after reset."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
BUILD = (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build") / "logic_reset"

RESULT = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
DONE = "reset test done"


def rtl_sources(rtl_dir=RTL):
    """The synthesised sources of rtl_dir, top first."""
    rtl_dir = Path(rtl_dir)
    top = rtl_dir / "lemclk_ctrl.sv"
    if not top.is_file():
        raise FileNotFoundError(f"no lemclk_ctrl.sv in {rtl_dir}")
    return [top] + sorted(path for path in rtl_dir.glob("*.sv") if path != top)


def simulate(top, bench, folder, rtl_dir=RTL, plusargs=()):
    """Compile bench with the RTL in Icarus, run it in folder and return its output.

    A failed compile or a failed run raises RuntimeError.
    """
    tool = shutil.which("iverilog")
    runner = shutil.which("vvp")
    if tool is None or runner is None:
        raise RuntimeError("iverilog and vvp are needed for the logic tests")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = [tool, "-g2012", "-I", str(rtl_dir), "-s", top, "-o", str(image),
               str(bench), *map(str, rtl_sources(rtl_dir))]
    build = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise RuntimeError(f"{top} did not compile:\n{build.stderr}")
    run = subprocess.run([runner, "-n", str(image), *[f"+{arg}" for arg in plusargs]],
                         capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"{top} failed:\n{run.stdout}{run.stderr}")
    return run.stdout


def unknown_outputs(rtl_dir=RTL, folder=BUILD, bench=BENCH):
    """Build and run the reset testbench in folder and return the count of X or Z output bits.

    A failed compile, a failed run or a log without the result raises RuntimeError.
    """
    output = simulate("reset_tb", bench, folder, rtl_dir)
    found = RESULT.findall(output)
    if len(found) != 1 or DONE not in output:
        raise RuntimeError(f"reset testbench gave no result:\n{output}")
    return int(found[0])


if __name__ == "__main__":
    count = unknown_outputs()
    print(f"logic_reset_unknown_bits = {count}")
    sys.exit(1 if count else 0)
