import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lemclk import logic_reset

BENCH = Path(__file__).parent / "logic" / "ring_count_tb.sv"
FAULTS = Path(__file__).parent / "faults"


def count_run(folder, rtl_dir=logic_reset.RTL, bench=BENCH, **plusargs):
    output = logic_reset.simulate("ring_count_tb", bench, folder, rtl_dir,
                                  [f"{key}={value}" for key, value in plusargs.items()])
    found = {key: re.findall(rf"^{key} = (-?\d+)$", output, re.MULTILINE)
             for key in ("last_count", "worst_error", "unsteady_windows")}
    if any(len(values) != 1 for values in found.values()):
        raise RuntimeError(f"ring count bench gave no result:\n{output}")
    return int(found["last_count"][0]), int(found["worst_error"][0]), int(found["unsteady_windows"][0])


@pytest.mark.parametrize("half", [5, 6, 8])
@pytest.mark.parametrize("ratio", [0.6, 0.97, 1.0, 1.03, 1.4])
def test_window_count_within_one_cycle(tmp_path, half, ratio):
    count, worst, unsteady = count_run(tmp_path, ratio=ratio, half=half, lag=200000, windows=60)
    assert worst <= 1
    assert count == pytest.approx(32 * 2 * half * ratio, abs=1.5)
    # steady means N +-1 ring cycles in every REF period
    assert unsteady == (0 if abs(ratio - 1) < 0.5 / half else 60)


def test_one_counter_alone_is_off_by_n(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(logic_reset.RTL, copy)
    subprocess.run(["patch", "-p2", "-d", str(copy), "-i", str(FAULTS / "count_rise_only.patch")],
                   check=True, capture_output=True, text=True)
    _, worst, _ = count_run(tmp_path / "run", copy, ratio=1.03, half=8, lag=100000, windows=60)
    assert worst >= 15


def test_bench_without_result_raises(tmp_path):
    bench = tmp_path / "ring_count_tb.sv"
    bench.write_text(BENCH.read_text().replace('$display("worst_error = %0d", worst);', ""))
    with pytest.raises(RuntimeError, match="no result"):
        count_run(tmp_path / "run", bench=bench, windows=2)
