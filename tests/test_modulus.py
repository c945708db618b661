"""Modulus timing of the 2/3 stage"""

from pathlib import Path

import numpy as np
import pytest

from dobet import modulus
from dobet.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
T = 400e-12            # input period
QK_DELAY = 100e-12    # ck rising edge to qk rising edge
RAMP = 30e-12
STEP = 1e-12
# qk periods of one /9 cycle, in input periods: the /3 one first
LENGTHS = (3, 2, 2, 2)
FLAT = ("v(xdut.ck)", "v(xdut.xpresc_xdiv23_qk)", "v(xdut.xpresc_xdiv23_mode)", "v(xdut.xpresc_xdiv23_xm)")


def ramps(time, events, start, ramp=RAMP):
    """A signal from start through linear ramps centred on each (time, new level) of events."""
    signal = np.full_like(time, start)
    level = start
    for moment, new in events:
        signal += (new - level) * np.clip((time - moment + ramp / 2) / ramp, 0, 1)
        level = new
    return signal


def modulus_wave(path, mode_rise=150e-12, mode_fall=250e-12, xm_rise=300e-12, xm_fall=200e-12, xm_ramp=50e-12,
                 cycles=8, names=modulus.PROBES, mode_moves=True, early_rise=None):
    """ck, qk, mode and xm of a /9 prescaler; returns the settling time (the second cycle's first ck edge).

    mode rises mode_rise after the qk rising edge of each cycle's /3 period and falls mode_fall
    after the next; xm rises xm_rise after the last period's qk edge and falls xm_fall after the
    /3 period's (each time to the mid-point of a ramp of xm_ramp). With early_rise, mode rises
    that long after the last period's qk edge instead, which sampled no change of xm.
    """
    starts = T + T * np.cumsum([0] + [LENGTHS[k % 4] for k in range(4 * cycles)])[:-1]
    total = starts[-1] + 6 * T
    time = np.arange(0, total, STEP)
    ck_events = [event for n in range(int(total / T) + 1) for event in ((n * T, VDD), (n * T + T / 2, 0.0))]
    qk_events, mode_events, xm_events = [], [], []
    for index, start in enumerate(starts):
        edge = start + QK_DELAY
        qk_events += [(edge, VDD), (edge + T, 0.0)]
        place = index % 4
        if place == 0:
            if early_rise is None:
                mode_events.append((edge + mode_rise, VDD))
            xm_events.append((edge + xm_fall, 0.0))
        elif place == 1:
            mode_events.append((edge + mode_fall, 0.0))
        elif place == 3:
            xm_events.append((edge + xm_rise, VDD))
            if early_rise is not None:
                mode_events.append((edge + early_rise, VDD))
    mode_events.sort()
    # xm starts high, as the cycle before the first left it
    columns = [time, ramps(time, ck_events, 0.0), ramps(time, qk_events, 0.0),
               ramps(time, mode_events if mode_moves else [], 0.0), ramps(time, xm_events, VDD, xm_ramp)]
    np.savetxt(path, np.array(columns).T, header=" ".join(["time", *names]), comments="", fmt="%.9e")
    return starts[4]


def test_known_margin_and_delay(tmp_path):
    settle = modulus_wave(tmp_path / "w.dat")
    figures = modulus.judge(tmp_path / "w.dat", VDD, settle)
    # margin: 2 T less the qk delay less the mode delay; the falling edge is the later one
    assert figures["mode_margin_ps"] == pytest.approx(800 - 100 - 250, abs=1)
    assert figures["mode_delay_ps"] == pytest.approx(100 + 250, abs=1)
    assert figures["mode_edges"] == 14
    assert figures["mode_edges_unsampled"] == 0
    assert figures["ck_period_ps"] == pytest.approx(400, abs=0.1)


@pytest.mark.parametrize("rise, fall", [(150e-12, 320e-12), (320e-12, 150e-12)])
def test_worst_mode_edge_in_either_order(tmp_path, rise, fall):
    settle = modulus_wave(tmp_path / "w.dat", mode_rise=rise, mode_fall=fall)
    figures = modulus.judge(tmp_path / "w.dat", VDD, settle)
    assert figures["mode_margin_ps"] == pytest.approx(800 - 100 - 320, abs=1)
    assert figures["mode_delay_ps"] == pytest.approx(100 + 320, abs=1)


def test_edge_after_the_decision_is_negative(tmp_path):
    # falls 60 ps after the decision phase ends, before the next qk rising edge
    settle = modulus_wave(tmp_path / "w.dat", mode_fall=760e-12)
    figures = modulus.judge(tmp_path / "w.dat", VDD, settle)
    assert figures["mode_margin_ps"] == pytest.approx(-60, abs=1)
    assert figures["mode_delay_ps"] == pytest.approx(860, abs=1)


@pytest.mark.parametrize("rise, fall, margin", [(150e-12, 900e-12, -200), (1300e-12, 1300e-12, -600)])
def test_edge_later_than_a_period_is_not_wrapped(tmp_path, rise, fall, margin):
    # each such edge comes after the next qk rising edge, which alone would give it a positive margin
    settle = modulus_wave(tmp_path / "w.dat", mode_rise=rise, mode_fall=fall)
    figures = modulus.judge(tmp_path / "w.dat", VDD, settle)
    assert figures["mode_margin_ps"] == pytest.approx(margin, abs=1)
    assert figures["mode_delay_ps"] == pytest.approx(100 + 1e12 * max(rise, fall), abs=1)
    assert figures["mode_edges"] == 14


def test_edge_that_no_sampling_edge_launched(tmp_path):
    # mode rises as the last period's qk pulse ends, with no change of xm sampled: judged against that period
    settle = modulus_wave(tmp_path / "w.dat", early_rise=410e-12)
    figures = modulus.judge(tmp_path / "w.dat", VDD, settle)
    assert figures["mode_edges_unsampled"] == 7
    assert figures["mode_margin_ps"] == pytest.approx(800 - 100 - 410, abs=1)
    assert figures["mode_delay_ps"] == pytest.approx(100 + 410, abs=1)


def test_known_setup_slack(tmp_path):
    # xm enters its band 0.4 of its ramp after its mid-point: 2 T - 300 ps - 20 ps before the /3 period's edge
    settle = modulus_wave(tmp_path / "w.dat")
    figures = modulus.judge(tmp_path / "w.dat", VDD, settle)
    assert figures["ffm_setup_pct"] == pytest.approx(100 * (800 - 300 - 20) / 400, abs=0.3)
    # two sampling edges a cycle take a new xm; at the other two it holds its rail
    assert figures["sampling_edges"] == 14


@pytest.mark.parametrize("rise, fall, slack", [(300e-12, 200e-12, 480), (100e-12, 900e-12, 280)])
def test_worst_setup_in_either_order(tmp_path, rise, fall, slack):
    settle = modulus_wave(tmp_path / "w.dat", xm_rise=rise, xm_fall=fall)
    figures = modulus.judge(tmp_path / "w.dat", VDD, settle)
    assert figures["ffm_setup_pct"] == pytest.approx(100 * slack / 400, abs=0.3)


def test_xm_still_moving_at_the_edge_is_negative(tmp_path):
    # xm crosses vdd/2 10 ps before the edge and enters its band 10 ps after it
    settle = modulus_wave(tmp_path / "w.dat", xm_rise=790e-12)
    figures = modulus.judge(tmp_path / "w.dat", VDD, settle)
    assert figures["ffm_setup_pct"] == pytest.approx(100 * -10 / 400, abs=0.3)


def test_xm_stuck_between_rails_is_negative():
    # xm rises to 0.7 vdd and stays there: the edge at 3 ns samples it unsettled up to the next edge at 5 ns
    time = np.arange(0, 6e-9, STEP)
    qk = ramps(time, [(1e-9, VDD), (2e-9, 0.0), (3e-9, VDD), (4e-9, 0.0), (5e-9, VDD), (5.5e-9, 0.0)], 0.0)
    xm = ramps(time, [(2.5e-9, 0.7 * VDD)], 0.0)
    slacks = modulus.setup_slacks(time, qk, xm, VDD, 0)
    assert slacks[0] == pytest.approx(-2e-9, abs=2e-12)
    assert np.all(slacks < 0)


def test_flat_names_of_a_drawn_core(tmp_path):
    settle = modulus_wave(tmp_path / "w.dat", names=FLAT)
    netlist = ".subckt dobet_core in mc fp vdd vss\nX1 xpresc_xdiv23_qk xpresc_xdiv23_mode xpresc_xdiv23_xm vss nfet\n.ends\n"
    figures = modulus.judge(tmp_path / "w.dat", VDD, settle, netlist)
    assert figures["mode_margin_ps"] == pytest.approx(450, abs=1)
    # flat names without the netlist that makes them
    with pytest.raises(MeasureError, match="column 3"):
        modulus.judge(tmp_path / "w.dat", VDD, settle)


def test_mode_that_never_moves_fails(tmp_path):
    settle = modulus_wave(tmp_path / "w.dat", mode_moves=False)
    with pytest.raises(MeasureError, match="never moves"):
        modulus.judge(tmp_path / "w.dat", VDD, settle)


def test_too_few_mode_edges_fail(tmp_path):
    # two cycles, the second judged: two mode edges
    settle = modulus_wave(tmp_path / "w.dat", cycles=2)
    with pytest.raises(MeasureError, match="2 mode edges"):
        modulus.judge(tmp_path / "w.dat", VDD, settle)


def test_missing_wrong_or_garbled_columns_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        modulus.judge(tmp_path / "none.dat", VDD, 0)
    # xm left out
    settle = modulus_wave(tmp_path / "w.dat", names=modulus.PROBES)
    data = np.loadtxt(tmp_path / "w.dat", skiprows=1)[:, :4]
    np.savetxt(tmp_path / "four.dat", data, header=" ".join(["time", *modulus.PROBES[:3]]), comments="")
    with pytest.raises(MeasureError, match="column 5"):
        modulus.judge(tmp_path / "four.dat", VDD, settle)
    # qk and mode swapped
    swapped = (modulus.PROBES[0], modulus.PROBES[2], modulus.PROBES[1], modulus.PROBES[3])
    np.savetxt(tmp_path / "swapped.dat", np.loadtxt(tmp_path / "w.dat", skiprows=1), header=" ".join(["time", *swapped]), comments="")
    with pytest.raises(MeasureError, match="column 3"):
        modulus.judge(tmp_path / "swapped.dat", VDD, settle)
    with pytest.raises(MeasureError, match="unreadable"):
        modulus.judge(CASES / "modulus_garbled.dat", VDD, 0)
    with pytest.raises(MeasureError, match="unequal length"):
        modulus.judge(CASES / "modulus_short_row.dat", VDD, 0)


def test_main_prints_figures_and_fails_without_them(tmp_path, monkeypatch, capsys):
    settle = modulus_wave(tmp_path / "wave.dat")
    (tmp_path / "run.log").write_text(f"vdd_v               =  1.80000e+00\nsettle_s            =  {settle:.6e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert modulus.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["mode_margin_ps"]) == pytest.approx(450, abs=1)
    assert float(printed["ffm_setup_pct"]) == pytest.approx(120, abs=0.3)
    assert {"mode_delay_ps", "mode_edges", "mode_edges_unsampled", "sampling_edges"} <= set(printed)
    # the log without the supply
    (tmp_path / "run.log").write_text(f"settle_s            =  {settle:.6e}\n")
    assert modulus.main([]) == 1
    assert "vdd_v" in capsys.readouterr().err
