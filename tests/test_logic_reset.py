import shutil
import subprocess
from pathlib import Path

import pytest

from lemclk import logic_reset

FAULTS = Path(__file__).parent / "faults"


def rtl_copy(tmp_path, patch=None):
    copy = tmp_path / "rtl"
    shutil.copytree(logic_reset.RTL, copy)
    if patch is not None:
        subprocess.run(["patch", "-p2", "-d", str(copy), "-i", str(FAULTS / patch)],
                       check=True, capture_output=True, text=True)
    return copy


def test_reset_leaves_no_unknown_output(tmp_path):
    assert logic_reset.unknown_outputs(folder=tmp_path / "run") == 0


def test_missing_reset_is_caught(tmp_path):
    copy = rtl_copy(tmp_path, "lock_without_reset.patch")
    assert "lock <= 1'b0;\n      lost <= 1'b0;\n    end else" not in (copy / "lemclk_lock_det.sv").read_text()
    assert logic_reset.unknown_outputs(copy, tmp_path / "run") > 0


def test_garbled_rtl_raises(tmp_path):
    copy = rtl_copy(tmp_path)
    path = copy / "lemclk_seq.sv"
    path.write_text(path.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(RuntimeError, match="did not compile"):
        logic_reset.unknown_outputs(copy, tmp_path / "run")


def test_missing_rtl_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_reset.unknown_outputs(tmp_path / "empty", tmp_path / "run")


def test_bench_without_result_raises(tmp_path):
    bench = tmp_path / "reset_tb.sv"
    bench.write_text(logic_reset.BENCH.read_text().replace('$display("unknown_outputs = %0d", unknown_total);', ""))
    with pytest.raises(RuntimeError, match="no result"):
        logic_reset.unknown_outputs(folder=tmp_path / "run", bench=bench)
