"""The modulus-control window of a recorded sweep"""

import pytest

from sweeps import record

LINES = [
    "top ss_cold fin=2700000000.0 mc_delay=4e-10 n=71.0 vin_pp=0.4: expect_cycles=71, err_cycles=1, periods=8",
    "top ss_cold fin=2700000000.0 mc_delay=1e-10 n=71.0 vin_pp=0.4: expect_cycles=71, err_cycles=2, periods=8",
    "top ss_cold fin=2700000000.0 mc_delay=7e-10 n=71.0 vin_pp=0.4: expect_cycles=71, err_cycles=0, periods=8",
    "top ss_cold fin=2700000000.0 mc_delay=1.03e-09 n=71.0 vin_pp=0.4: expect_cycles=71, err_cycles=0, periods=8",
    "top ss_cold fin=2700000000.0 mc_delay=1.3e-09 n=71.0 vin_pp=0.4: expect_cycles=71, err_cycles=0, periods=8",
    "top ss_cold fin=2700000000.0 mc_delay=2.5e-09 n=71.0 vin_pp=0.4: measure: error: the output swings 1e-06 V",
    "top ss_cold fin=2700000000.0 mc_delay=3e-09 n=71.0 vin_pp=0.4: expect_cycles=71, err_cycles=0, periods=8",
]


def test_points_are_sorted_and_a_run_without_figure_fails():
    points = record.sweep_points(LINES, "mc_delay")
    assert [value for value, _ in points] == [1e-10, 4e-10, 7e-10, 1.03e-09, 1.3e-09, 2.5e-09, 3e-09]
    assert points[5] == (2.5e-09, None)


def test_window_around_the_bench_value():
    points = record.sweep_points(LINES, "mc_delay")
    # the pass at 3 ns lies beyond a failure: it is not part of the window
    assert record.window(points, 1.03e-9) == (7e-10, 1.3e-09, 4e-10, 2.5e-09)


def test_window_at_the_sweep_ends():
    points = [(1.0, 0), (2.0, 0), (3.0, 1)]
    assert record.window(points, 1.0) == (1.0, 2.0, None, 3.0)
    assert record.window([(1.0, 1), (2.0, 0), (3.0, 0)], 3.0) == (2.0, 3.0, 1.0, None)


def test_no_window_where_the_bench_value_fails_or_is_missing():
    points = record.sweep_points(LINES, "mc_delay")
    with pytest.raises(ValueError, match="fails"):
        record.window(points, 4e-10)
    with pytest.raises(ValueError, match="not among"):
        record.window(points, 5e-9)


def test_a_line_without_the_swept_name_fails():
    with pytest.raises(SystemExit):
        record.sweep_points(["top tt n=71.0: err_cycles=0"], "mc_delay")


def test_passing_from_the_top_down():
    points = [(40e6, 4.0), (45e6, 0.0), (47.5e6, 4.0), (50e6, 0.0), (52.5e6, 0.0)]
    # a pass at 45 MHz below a failure does not count
    assert record.passing_from(points) == 50e6
    assert record.passing_from(list(reversed(points))) == 50e6
    assert record.passing_from([(50e6, None), (40e6, 0.0)]) is None
    assert record.passing_from([(50e6, 0.0), (40e6, 0.0)]) == 40e6
