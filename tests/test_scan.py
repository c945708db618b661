"""The recorded scan and mismatch record: their readers and searches"""

import pytest

from sweeps import mismatch, scan

LINES = [
    "presc tt fin=2700000000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, err_cycles=0, periods=10",
    "presc tt fin=2781000000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, err_cycles=0, periods=10",
    "presc tt fin=2864400000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, err_cycles=1, periods=10",
    "presc tt fin=2950300000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, err_cycles=0, periods=10",
    "presc tt fin=3038800000.0 mc=1.0 vin_pp=0.4: the post of bench presc exited with 1: measure: error: 6 whole output periods",
    "presc tt fin=150000000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, err_cycles=0, periods=10",
    "presc tt fin=154500000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, err_cycles=2, periods=10",
    "presc tt fin=2781000000.0 mc=0.0 vin_pp=0.4: expect_cycles=8, err_cycles=0, periods=10",
    "presc tt fin=2864400000.0 mc=0.0 vin_pp=0.4: expect_cycles=8, err_cycles=0, periods=10",
    "presc tt fin=2950300000.0 mc=0.0 vin_pp=0.4: the post of bench presc exited with 1: measure: error: 5 whole output periods",
]


def test_grid_steps_are_at_most_3_percent_and_end_at_the_top():
    points = scan.grid_below()
    assert points[0] == 150e6 and points[-1] == 2.7e9
    assert all(1.0 < high / low <= 1.03 + 1e-3 for low, high in zip(points, points[1:]))
    above = scan.grid_above(2.7e9, 3)
    assert above == [2781000000.0, 2864400000.0, 2950300000.0]


def test_runs_are_read_with_their_corner_mc_and_figure():
    runs = scan.parse_runs(LINES)
    assert runs[("tt", 1, 2864400000.0)] == 1.0
    assert runs[("tt", 1, 3038800000.0)] is None
    assert runs[("tt", 0, 2781000000.0)] == 0.0
    assert len(runs) == len(LINES)


def test_first_failure_above_the_top_and_the_failures_below_it():
    runs = scan.parse_runs(LINES)
    # a failure at 2.864 GHz comes before a pass at 2.95 GHz: the scan stops at the first one
    assert scan.first_failure_above(runs, "tt", 1) == (2864400000.0, 2781000000.0)
    # a run without a figure is a failure
    assert scan.first_failure_above(runs, "tt", 0) == (2950300000.0, 2864400000.0)
    assert scan.failures_up_to(runs, "tt", 1, 2864400000.0) == [154500000.0, 2864400000.0]
    assert scan.failures_up_to(runs, "tt", 0, 2864400000.0) == []
    assert scan.first_failure_above(runs, "ss_cold", 1) == (None, None)


def test_a_scan_that_never_fails_above_the_top_reports_none():
    runs = {("tt", 0, 2.8e9): 0.0, ("tt", 0, 2.9e9): 0.0}
    assert scan.first_failure_above(runs, "tt", 0) == (None, 2.9e9)


def test_garbled_or_repeated_lines_fail():
    with pytest.raises(scan.ScanError):
        scan.parse_runs(["presc tt fin=2.7e9 vin_pp=0.4 err_cycles=0"])
    with pytest.raises(scan.ScanError):
        scan.parse_runs(["presc tt fin=2700000000.0 vin_pp=0.4: err_cycles=0"])
    with pytest.raises(scan.ScanError):
        scan.parse_runs(LINES[:1] * 2)
    with pytest.raises(scan.ScanError):
        scan.parse_runs(["presc tt fin=2700000000.0 mc=1.0 vin_pp=0.4 mismatch: err_cycles=0"])


def write_sample(spec, corner, fin, sample, text):
    folder = mismatch.run_folder(spec, corner, fin, sample)
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_mismatch_samples_read_from_their_logs(tmp_path):
    write_sample(tmp_path, "ss_cold", 2.7e9, 1, "measure: error: 7 whole output periods after 2e-08 s\n")
    write_sample(tmp_path, "ss_cold", 2.7e9, 2, "err_cycles = 2\nperiods = 9\n")
    write_sample(tmp_path, "ss_hot", 2.7e9, 1, "err_cycles = 0\nperiods = 9\n")
    write_sample(tmp_path, "ss_hot", 2.7e9, 2, "err_cycles = 0\n")
    results = mismatch.outcomes(tmp_path, corners=("ss_hot", "ss_cold"), fins=(2.7e9,), samples=2)
    assert results == [("ss_hot", 2.7e9, 1, 0.0, None), ("ss_hot", 2.7e9, 2, 0.0, None),
                       ("ss_cold", 2.7e9, 1, None, "7 whole output periods after 2e-08 s"),
                       ("ss_cold", 2.7e9, 2, 2.0, None)]
    assert mismatch.run_folder(tmp_path, "ss_cold", 2.7e9, 2).name == "ss_cold_fin_2700000000.0_mc_1.0_vin_pp_0.3_sample_2"


def test_a_missing_or_garbled_sample_fails(tmp_path):
    write_sample(tmp_path, "ss_hot", 2.5e9, 1, "err_cycles = 0\n")
    write_sample(tmp_path, "ss_hot", 2.7e9, 1, "periods = 9\n")
    with pytest.raises(mismatch.RecordError, match="no post log"):
        mismatch.outcomes(tmp_path, corners=("ss_hot",), fins=(2.5e9,), samples=2)
    with pytest.raises(mismatch.RecordError, match="neither"):
        mismatch.outcomes(tmp_path, corners=("ss_hot",), fins=(2.7e9,), samples=1)
