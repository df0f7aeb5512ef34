import copy

import pytest

from lemclk import logic

CASES = {c["name"]: c for c in logic.bench_cases()}


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    names = ["lock_n16", "cal_fail_late", "r8_point_02", "r7_5mhz_null_29", "r27_n16_pos_0.5_push",
             "r27_n16_pos_0.5_held", "r27_n10_pos_0.6_held", "write_phase_26", "write_phase_34"]
    cases = [CASES[name] for name in names]
    results = logic.simulate(cases, tmp_path_factory.mktemp("logic"))
    return {c["name"]: logic.evaluate(c, results.get(c["name"]), results) for c in cases}, results


def test_lock_from_reset(short_run):
    verdicts, _ = short_run
    verdict = verdicts["lock_n16"]
    assert not verdict.failures, verdict.failures
    assert 1.0 < verdict.figures["lock_us"] < 3.0


def test_failing_calibration_never_locks(short_run):
    verdicts, _ = short_run
    assert not verdicts["cal_fail_late"].failures, verdicts["cal_fail_late"].failures


def test_r8_band_boundary(short_run):
    verdicts, _ = short_run
    assert not verdicts["r8_point_02"].failures, verdicts["r8_point_02"].failures


def test_r7_null_on_a_code(short_run):
    verdicts, _ = short_run
    assert not verdicts["r7_5mhz_null_29"].failures, verdicts["r7_5mhz_null_29"].failures


def test_r27_push_moves_the_band_at_the_tie(short_run):
    verdicts, _ = short_run
    held, push = verdicts["r27_n16_pos_0.5_held"], verdicts["r27_n16_pos_0.5_push"]
    assert not held.failures, held.failures
    assert {label for label, _, _ in push.failures} == {"band counts within 1 of the ring's own at VMID",
                                                        "same band as with the PFD held reset"}
    assert push.figures["search_bias_pct"] > 0.3 > abs(held.figures["search_bias_pct"])


def test_divider_is_held_as_tracking_starts(short_run):
    _, results = short_run
    for name in ("lock_n16", "r27_n10_pos_0.6_held"):
        trace = results[name]["trace"]
        rises = [k for k in range(1, len(trace["track_en"]))
                 if trace["track_en"][k] == 1 and trace["track_en"][k - 1] == 0]
        assert rises, name
        for k in rises:
            assert (trace["rstb"][k - 1], trace["rstb"][k], trace["rstb"][k + 1]) == (1, 0, 1), (name, k)


def test_r27_held_start_between_bands_at_n10(short_run):
    verdicts, _ = short_run
    verdict = verdicts["r27_n10_pos_0.6_held"]
    assert not verdict.failures, verdict.failures
    assert verdict.figures["lock_us"] < 2.85


def test_mode_write_as_a_lock_window_ends(short_run):
    # the two phases whose first band window or band check once read the lock's last window
    verdicts, _ = short_run
    for name in ("write_phase_26", "write_phase_34"):
        assert not verdicts[name].failures, (name, verdicts[name].failures)
        assert verdicts[name].figures["relock_us"] < 3.0


# the checks themselves

def test_checks_catch_a_lock_that_never_comes(short_run):
    _, results = short_run
    result = copy.deepcopy(results["lock_n16"])
    result["marks"].pop("lock")
    result["trace"]["lock"] = [0] * len(result["trace"]["lock"])
    assert logic.evaluate(CASES["lock_n16"], result).failures


def test_checks_catch_a_wrong_count_and_offset(short_run):
    _, results = short_run
    result = copy.deepcopy(results["lock_n16"])
    result["plant"]["edges"][-5] = 17
    result["plant"]["residual_s"][-1] = 2.5e-12
    labels = {label for label, _, _ in logic.evaluate(CASES["lock_n16"], result).failures}
    assert labels == {"right count with injection", "offset within one trim step"}


def test_checks_catch_status_and_unknowns(short_run):
    _, results = short_run
    result = copy.deepcopy(results["lock_n16"])
    result["reads"]["status"] = 0b01011
    result["trace"]["unknown"][-3] = 1
    labels = {label for label, _, _ in logic.evaluate(CASES["lock_n16"], result).failures}
    assert {"no cal_failed", "no unknown outputs after reset", "no loss_of_lock", "cal_done"} <= labels
    result["reads"]["status"] = None
    assert "STATUS read" in {label for label, _, _ in logic.evaluate(CASES["lock_n16"], result).failures}


def test_cal_fail_check_catches_a_lock(short_run):
    _, results = short_run
    result = copy.deepcopy(results["cal_fail_late"])
    result["trace"]["lock"][-10] = 1
    result["reads"]["status"] = 0b00100
    labels = {label for label, _, _ in logic.evaluate(CASES["cal_fail_late"], result).failures}
    assert labels == {"LOCK never asserts", "cal_failed set"}


def test_search_direction_check_both_ways():
    trace = {"band": [8, 8, 4, 6, 5], "lock": [0] * 5, "unknown": [0] * 5}
    for ratio, wanted_fail in ((0.97, False), (1.03, True)):
        record = dict(CASES["r1_ratio_0.97"], expect={"n": 16, "ratio": ratio})
        result = {"trace": trace, "marks": {"reset_release": 0}, "reads": {},
                  "plant": {"div_rise_s": [0.0], "edges": [16], "injected": [1], "residual_s": [0.0],
                            "vctrl": [0.3]}}
        labels = {label for label, _, _ in logic.evaluate(record, result).failures}
        assert ("search steps the right way" in labels) == wanted_fail


def test_missing_or_crashed_results_fail():
    assert logic.evaluate(CASES["lock_n16"], None).failures
    assert logic.evaluate(CASES["lock_n16"], {"name": "lock_n16", "error": "Traceback\nValueError: x"}).failures
    assert logic.evaluate(dict(CASES["lock_n16"], kind="nokind"), {"trace": {}, "marks": {}, "reads": {},
                                                                   "plant": {}}).failures


def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", tmp_path)
    with pytest.raises(logic.LogicBenchError):
        logic.simulate([CASES["lock_n16"]], tmp_path / "run")


def test_compile_error_fails(tmp_path, monkeypatch):
    (tmp_path / "lemclk_ctrl.sv").write_text("module lemclk_ctrl(input logic clk_ref; endmodule\n")
    monkeypatch.setattr(logic, "RTL", tmp_path)
    with pytest.raises(logic.LogicBenchError):
        logic.simulate([CASES["lock_n16"]], tmp_path / "run")


def test_main_exits_non_zero_without_rtl(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "RTL", tmp_path)
    assert logic.main(["--folder", str(tmp_path / "run"), "--only", "lock_n16"]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_icp_table_writes():
    writes = logic.icp_table_writes({16: 3, 10: [0, 1, 2, 3] * 4})
    assert (0x28, 0xFF) in writes and (0x20, 0b11100100) in writes
    with pytest.raises(ValueError):
        logic.icp_table_writes({16: 4})
    with pytest.raises(ValueError):
        logic.icp_table_writes({16: [1] * 15})


# band windows of the search

def search_trace(windows):
    """A trace with one band window per (band, count), each ending after two idle cycles."""
    trace = {name: [] for name in ("win_done", "win_count", "band", "start", "rstb", "track_en", "lock", "unknown")}
    for band, count in windows:
        for done in (0, 0, 1):
            trace["win_done"].append(done)
            trace["win_count"].append(count if done else 0)
            trace["band"].append(band)
            trace["start"].append(0)
            trace["rstb"].append(1)
            trace["track_en"].append(0)
            trace["lock"].append(0)
            trace["unknown"].append(0)
    return {"trace": trace, "marks": {}, "reads": {"band": windows[-1][0]}, "plant": {}}


def own_counts():
    table = logic.plant.RingTable.from_csv()
    f_target = (table.centre(8) + table.centre(9)) / 2
    return {band: 512 * table.centre(band) / f_target for band in (8, 9, 10, 12)}


def search_verdict(windows, name="r27_n16_pos_0.5_held", results=None):
    checks = logic.Checks(name)
    record = CASES[name]
    logic.search_checks(checks, search_trace(windows), record["plant"], record["expect"], results)
    return checks


def test_search_bias_known_answer():
    own = own_counts()
    assert own[9] == pytest.approx(493.79, abs=0.01)
    checks = search_verdict([(8, 530), (12, 410), (10, 462), (9, 497)])
    assert checks.figures["search_bias_counts"] == pytest.approx(497 - own[9])
    assert checks.figures["search_bias_pct"] == pytest.approx(100 * (497 / own[9] - 1))
    assert {label for label, _, _ in checks.failures} == {"band counts within 1 of the ring's own at VMID"}
    assert not search_verdict([(8, 530), (12, 410), (10, 462), (9, 493)]).failures


def test_search_bias_worst_in_either_order():
    own = own_counts()
    high = [(8, round(own[8]) - 2), (12, 410), (10, 462), (9, round(own[9]) + 3)]
    low = [(8, round(own[8]) - 3), (12, 410), (10, 462), (9, round(own[9]) + 2)]
    assert search_verdict(high).figures["search_bias_counts"] == pytest.approx(round(own[9]) + 3 - own[9])
    assert search_verdict(low).figures["search_bias_counts"] == pytest.approx(round(own[8]) - 3 - own[8])


def test_search_checks_fail_on_missing_or_unknown_windows():
    windows = [(8, 530), (12, 410), (10, 462), (9, 493)]
    for name in ("win_count", "win_done"):
        result = search_trace(windows)
        del result["trace"][name]
        checks = logic.Checks("x")
        logic.search_checks(checks, result, CASES["r27_n16_pos_0.5_held"]["plant"], {}, None)
        assert "band windows read" in {label for label, _, _ in checks.failures}
    result = search_trace(windows)
    result["trace"]["win_count"][-1] = None
    checks = logic.Checks("x")
    logic.search_checks(checks, result, CASES["r27_n16_pos_0.5_held"]["plant"], {}, None)
    assert "band windows read" in {label for label, _, _ in checks.failures}
    assert "band windows read" in {label for label, _, _ in search_verdict(windows[:3]).failures}


def test_push_case_needs_its_held_twin():
    windows = [(8, 530), (12, 410), (10, 462), (9, 493)]
    labels = {label for label, _, _ in search_verdict(windows, "r27_n16_pos_0.5_push").failures}
    assert "case with the PFD held reset ran" in labels
    held = dict(search_trace(windows), reads={"band": 8})
    labels = {label for label, _, _ in search_verdict(windows, "r27_n16_pos_0.5_push",
                                                      {"r27_n16_pos_0.5_held": held}).failures}
    assert labels == {"same band as with the PFD held reset"}


# band windows after a MODE write

def write_trace(windows, length=None):
    """Lock, a MODE write at cycle 2, then each (settle, win_start, taken, band, count) in turn.

    The lock window's win_start is at cycle 0. A band settle runs from settle to win_start - 1 and
    the band window state from win_start to taken, where win_done is high with the count.
    """
    length = length or max(w[2] for w in windows) + 3
    trace = {name: [0] * length for name in ("win_start", "win_done", "win_count", "band", "lock", "unknown")}
    trace["seq_state"] = [7, 7] + [9] * (length - 2)
    trace["win_start"][0] = 1
    for settle, start, taken, band, count in windows:
        for k in range(settle, start):
            trace["seq_state"][k] = logic.ST_BAND_SETTLE
        for k in range(start, taken + 1):
            trace["seq_state"][k] = logic.ST_BAND_COUNT
            trace["band"][k] = band
        trace["seq_state"][taken + 1] = 4
        trace["win_start"][start] = 1
        trace["win_done"][taken] = 1
        trace["win_count"][taken] = count
    return {"trace": trace, "marks": {"change_new0": 2, "relock_new0": length - 1}, "reads": {}, "plant": {}}


def write_verdict(result):
    checks = logic.Checks("write_phase_26")
    logic.write_window_checks(checks, result, CASES["write_phase_26"]["plant"], "_new0")
    return checks


def write_own(band):
    spec = CASES["write_phase_26"]["plant"]
    ring = logic.build_plant(spec)
    return 32 * ring.speed * ring.table.centre(band) / ring.f_ref


def test_write_windows_known_answer():
    own = write_own(8)
    assert own == pytest.approx(283.26, abs=0.01)
    fresh = write_verdict(write_trace([(3, 7, 39, 8, 284)]))
    assert not fresh.failures, fresh.failures
    assert fresh.figures["band_count_error_new0"] == pytest.approx(284 - own)
    stale = write_verdict(write_trace([(3, 7, 7, 8, 487)]))
    assert {label for label, _, _ in stale.failures} == {
        "no band window after write _new0 began before its settle",
        "band counts after write _new0 within 1 of the ring's own at VMID"}
    assert stale.figures["band_count_error_new0"] == pytest.approx(487 - own)
    off_by_two = write_verdict(write_trace([(3, 7, 39, 8, 285)]))
    assert {label for label, _, _ in off_by_two.failures} == {
        "band counts after write _new0 within 1 of the ring's own at VMID"}


def test_write_window_that_began_on_the_settle_edge_is_stale():
    result = write_trace([(3, 7, 39, 8, 284)])
    result["trace"]["win_start"][7] = 0
    result["trace"]["win_start"][2] = 1
    labels = {label for label, _, _ in write_verdict(result).failures}
    assert labels == {"no band window after write _new0 began before its settle"}


def test_write_windows_worst_in_either_order():
    own_8, own_4 = write_own(8), write_own(4)
    first = [(3, 7, 39, 8, round(own_8) + 1), (41, 45, 77, 4, round(own_4) - 3)]
    second = [(3, 7, 39, 4, round(own_4) - 3), (41, 45, 77, 8, round(own_8) + 1)]
    for windows in (first, second):
        verdict = write_verdict(write_trace(windows))
        assert verdict.figures["band_count_error_new0"] == pytest.approx(round(own_4) - 3 - own_4)


def test_write_windows_fail_on_missing_or_unknown_input():
    label = "band windows after write _new0 read"
    for name in ("seq_state", "win_start", "win_done"):
        result = write_trace([(3, 7, 39, 8, 284)])
        del result["trace"][name]
        assert label in {item[0] for item in write_verdict(result).failures}
    result = write_trace([(3, 7, 39, 8, 284)])
    result["trace"]["seq_state"][20] = None
    assert label in {item[0] for item in write_verdict(result).failures}
    for name, cycle in (("win_done", 20), ("win_start", 1)):
        result = write_trace([(3, 7, 39, 8, 284)])
        result["trace"][name][cycle] = None
        assert label in {item[0] for item in write_verdict(result).failures}
    result = write_trace([(3, 7, 39, 8, 284)])
    result["trace"]["win_done"][39] = 0
    assert label in {item[0] for item in write_verdict(result).failures}
    result = write_trace([(3, 7, 39, 8, 284)])
    del result["marks"]["change_new0"]
    assert label in {item[0] for item in write_verdict(result).failures}
