import re
from pathlib import Path

import pytest

from lemclk import logic_reset

BENCH = Path(__file__).parent / "logic" / "ofs_cal_tb.sv"


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    output = logic_reset.simulate("ofs_cal_tb", BENCH, tmp_path_factory.mktemp("ofs_cal"))
    assert "ofs search test done" in output
    rows = {int(below): (int(code), int(cycles)) for below, code, cycles in
            re.findall(r"^search below_edge = (\d+) code = (\d+) cycles = (\d+)$", output, re.MULTILINE)}
    assert sorted(rows) == list(range(33))
    return output, rows


def test_search_starts_from_the_centre_code(searches):
    output, _ = searches
    assert re.search(r"^reset_code = 16$", output, re.MULTILINE)


@pytest.mark.parametrize("below_edge", range(33))
def test_search_ends_on_the_highest_code_below_the_edge(searches, below_edge):
    _, rows = searches
    code, _ = rows[below_edge]
    assert code == max(below_edge - 1, 0)


def test_search_takes_five_bits_of_wait_and_vote(searches):
    _, rows = searches
    assert {cycles for _, cycles in rows.values()} == {5 * (3 + 8)}


def test_a_load_ends_on_the_stored_code(searches):
    output, _ = searches
    assert re.search(r"^loaded_code = 27 busy = 0$", output, re.MULTILINE)
