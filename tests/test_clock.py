"""Clock levels and high time"""

import numpy as np
import pytest

from dobet import clock
from dobet.measure import MeasureError

F = 1e9
STEP = 1 / F / 200


def clock_wave(path, duties, low=0.05, high=1.75, periods=12, edge=10e-12, rises=None, falls=None, step=STEP):
    """A clock with linear edges, high for duties[k % len] of period k, between low and high.

    Period k's rising edge lasts rises[k % len] and its falling edge falls[k % len] (default: edge).
    """
    time = np.arange(0, periods / F, step)
    signal = np.full_like(time, low)
    for k in range(periods):
        rise = k / F
        fall = rise + duties[k % len(duties)] / F
        ramp_up = np.clip((time - rise) / (rises[k % len(rises)] if rises else edge), 0, 1)
        ramp_down = np.clip((time - fall) / (falls[k % len(falls)] if falls else edge), 0, 1)
        piece = (time >= rise) & (time < (k + 1) / F)
        signal[piece] = low + (high - low) * (ramp_up[piece] - ramp_down[piece])
    np.savetxt(path, np.array([time, signal]).T, header=" time v(ck)", comments="", fmt="%.9e")


def test_known_levels_and_duty(tmp_path):
    clock_wave(tmp_path / "w.dat", [0.5])
    figures = clock.judge(tmp_path / "w.dat", 1.8, 0)
    assert figures["ck_low_v"] == pytest.approx(0.05, abs=1e-6)
    assert figures["ck_high_drop_v"] == pytest.approx(0.05, abs=1e-6)
    assert figures["ck_high_min_pct"] == pytest.approx(50, abs=0.5)
    assert figures["ck_high_max_pct"] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("duties", [[0.3, 0.7], [0.7, 0.3]])
def test_worst_duty_in_either_order(tmp_path, duties):
    clock_wave(tmp_path / "w.dat", duties)
    figures = clock.judge(tmp_path / "w.dat", 1.8, 0)
    assert figures["ck_high_min_pct"] == pytest.approx(30, abs=0.5)
    assert figures["ck_high_max_pct"] == pytest.approx(70, abs=0.5)


def test_a_low_high_level_and_a_high_low_level(tmp_path):
    # a clock from 0.3 V to 1.5 V on a 1.8 V supply: both levels fail by 0.3 V, not 0.6 V
    clock_wave(tmp_path / "w.dat", [0.5], low=0.3, high=1.5)
    figures = clock.judge(tmp_path / "w.dat", 1.8, 0)
    assert figures["ck_low_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["ck_high_drop_v"] == pytest.approx(0.3, abs=1e-6)


def test_known_edge_times(tmp_path):
    # rail to rail linear edges: 20-80 % is 0.6 of the ramp; rise and fall unequal, so a swap shows
    clock_wave(tmp_path / "w.dat", [0.5], low=0, high=1.8, rises=[50e-12], falls=[120e-12], step=0.5e-12)
    figures = clock.judge(tmp_path / "w.dat", 1.8, 0)
    assert figures["ck_rise_ps"] == pytest.approx(30, abs=0.2)
    assert figures["ck_fall_ps"] == pytest.approx(72, abs=0.2)


def test_edge_times_are_shares_of_vdd(tmp_path):
    # from 0.05 V to 1.75 V on 1.8 V: 0.36 V to 1.44 V is 1.08 / 1.70 of the ramp
    clock_wave(tmp_path / "w.dat", [0.5], rises=[100e-12], falls=[100e-12], step=0.5e-12)
    figures = clock.judge(tmp_path / "w.dat", 1.8, 0)
    assert figures["ck_rise_ps"] == pytest.approx(100 * 1.08 / 1.70, abs=0.2)
    assert figures["ck_fall_ps"] == pytest.approx(100 * 1.08 / 1.70, abs=0.2)


@pytest.mark.parametrize("rises, falls", [([40e-12, 90e-12], [150e-12, 60e-12]), ([90e-12, 40e-12], [60e-12, 150e-12])])
def test_slowest_edges_in_either_order(tmp_path, rises, falls):
    clock_wave(tmp_path / "w.dat", [0.5], low=0, high=1.8, rises=rises, falls=falls, step=0.5e-12)
    figures = clock.judge(tmp_path / "w.dat", 1.8, 0)
    assert figures["ck_rise_ps"] == pytest.approx(54, abs=0.2)
    assert figures["ck_fall_ps"] == pytest.approx(90, abs=0.2)


def test_edges_before_the_settling_time_are_left_out(tmp_path):
    # slow edges in the first periods only
    clock_wave(tmp_path / "w.dat", [0.5], low=0, high=1.8, periods=16, rises=[200e-12] * 3 + [50e-12] * 13,
               falls=[200e-12] * 3 + [50e-12] * 13, step=0.5e-12)
    figures = clock.judge(tmp_path / "w.dat", 1.8, 3.5 / F)
    assert figures["ck_rise_ps"] == pytest.approx(30, abs=0.2)
    assert figures["ck_fall_ps"] == pytest.approx(30, abs=0.2)
    assert clock.judge(tmp_path / "w.dat", 1.8, 0)["ck_rise_ps"] == pytest.approx(120, abs=0.2)


@pytest.mark.parametrize("low, high", [(0, 1.3), (0.5, 1.8)])
def test_an_edge_short_of_20_or_80_pct_fails(tmp_path, low, high):
    # on 1.8 V the edges must span 0.36 V to 1.44 V
    clock_wave(tmp_path / "w.dat", [0.5], low=low, high=high)
    with pytest.raises(MeasureError, match="does not span"):
        clock.judge(tmp_path / "w.dat", 1.8, 0)


def test_high_time_counts_the_high_part():
    time = np.array([0.0, 1, 2, 3, 4])
    signal = np.array([0.0, 2, 2, 0, 0])
    # above 1 from t = 0.5 to t = 2.5
    assert clock.high_time(time, signal, 1.0, 0, 4) == pytest.approx(2.0)


def test_dead_or_missing_clock_fails(tmp_path):
    clock_wave(tmp_path / "w.dat", [0.5], periods=5)
    with pytest.raises(MeasureError, match="whole clock periods"):
        clock.judge(tmp_path / "w.dat", 1.8, 0)
    time = np.arange(0, 20 / F, STEP)
    np.savetxt(tmp_path / "flat.dat", np.array([time, 0 * time + 0.9]).T, header=" time v(ck)", comments="")
    with pytest.raises(MeasureError):
        clock.judge(tmp_path / "flat.dat", 1.8, 0)
    with pytest.raises(MeasureError):
        clock.judge(tmp_path / "none.dat", 1.8, 0)


def test_garbled_or_wrong_columns_fail(tmp_path):
    cases = __import__("pathlib").Path(__file__).parent / "cases"
    with pytest.raises(MeasureError):
        clock.judge(cases / "garbled_wave.dat", 1.8, 0)
    with pytest.raises(MeasureError):
        clock.judge(cases / "short_rows.dat", 1.8, 0)
    # a divider's wave (time, source, output) is not a clock's
    with pytest.raises(MeasureError, match="two columns"):
        np.savetxt(tmp_path / "three.dat", np.ones((40, 3)) * np.arange(40)[:, None], header=" a b c", comments="")
        clock.judge(tmp_path / "three.dat", 1.8, 0)
