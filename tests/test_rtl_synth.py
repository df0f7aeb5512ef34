import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lemclk import logic_reset

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
FAULTS = Path(__file__).parent / "faults"

STAT_LINE = re.compile(r"^\s+(\d+)\s+(cells|\$_\w+)\s*$")


def synthesise(rtl_dir, log, netlist=None):
    """Run rtl/synth.ys on rtl_dir and return the cell and flop counts of the last statistics.

    Yosys stops with an error on a latch, a missing module or a conflicting driver, and any such
    stop raises RuntimeError here. A netlist path also writes the generic netlist.
    """
    tool = shutil.which("yosys")
    if tool is None:
        raise RuntimeError("yosys is needed for the synthesis check")
    Path(log).unlink(missing_ok=True)
    commands = "script synth.ys"
    if netlist is not None:
        commands += f"; write_verilog -noattr {Path(netlist).resolve()}"
    run = subprocess.run([tool, "-q", "-l", str(log), "-p", commands], cwd=rtl_dir,
                         capture_output=True, text=True)
    text = Path(log).read_text() if Path(log).is_file() else ""
    if run.returncode != 0:
        raise RuntimeError(f"synthesis failed:\n{run.stdout}{run.stderr}{text[-3000:]}")
    last = text.rfind("Printing statistics")
    counts = {}
    for line in text[last:].splitlines() if last >= 0 else []:
        match = STAT_LINE.match(line)
        if match:
            counts[match.group(2)] = int(match.group(1))
    if "cells" not in counts:
        raise RuntimeError("synthesis log holds no cell count")
    flops = sum(count for name, count in counts.items() if name.startswith(("$_DFF", "$_SDFF")))
    return counts["cells"], flops


def rtl_copy(tmp_path, patch=None):
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    if patch is not None:
        subprocess.run(["patch", "-p2", "-d", str(copy), "-i", str(FAULTS / patch)],
                       check=True, capture_output=True, text=True)
    return copy


def test_synthesis_is_clean(tmp_path):
    cells, flops = synthesise(rtl_copy(tmp_path), tmp_path / "synth.log")
    print(f"lemclk_ctrl: {cells} generic cells, {flops} flops")
    assert 1000 < cells < 10000
    assert 300 < flops < 1000


def test_netlist_leaves_no_unknown_output(tmp_path):
    netlist = tmp_path / "netlist" / "lemclk_ctrl.sv"
    netlist.parent.mkdir()
    synthesise(rtl_copy(tmp_path), tmp_path / "synth.log", netlist)
    assert logic_reset.unknown_outputs(netlist.parent, tmp_path / "run") == 0


def test_latch_is_caught(tmp_path):
    with pytest.raises(RuntimeError, match="synthesis failed"):
        synthesise(rtl_copy(tmp_path, "ofs_search_latch.patch"), tmp_path / "synth.log")


def test_second_driver_is_caught(tmp_path):
    with pytest.raises(RuntimeError, match="synthesis failed"):
        synthesise(rtl_copy(tmp_path, "band_two_drivers.patch"), tmp_path / "synth.log")


def test_missing_module_is_caught(tmp_path):
    copy = rtl_copy(tmp_path)
    (copy / "lemclk_lock_det.sv").unlink()
    with pytest.raises(RuntimeError, match="synthesis failed"):
        synthesise(copy, tmp_path / "synth.log")
