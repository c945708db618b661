"""The timing model: known parameters give known limits; slips and garbled input are caught."""

import math

import numpy as np
import pytest

from dobet import fmin
from model import bench, characterise
from model.dobet import Divider, ModelError, check_n, output_frequency

GHZ = 1e9
PS = 1e-12
# FFm's delays (ps): mode's later edge 150 + 100 ps, plus t_a 50 ps: f_mode = 2 / 300 ps = 6.67 GHz;
# f_setup = 2 / (150 + 80 ps) = 8.70 GHz; f_open = 1 / (160 - 150 + 80 ps) = 11.1 GHz
MODULUS = {"t_ck_qk": 150, "t_ck_qk_fall": 160, "t_qk_mode_rise": 100, "t_qk_mode_fall": 60, "t_a": 50,
           "t_ck_q23": 150,
           "t_q23_qa": 150, "t_xm": 80}


def point(vdd=1.8, scale=1.0, hold_period_s=math.inf):
    """Block-bench figures with round numbers; scale multiplies every time."""
    frequency = list(np.logspace(2, 10.5, 86))
    # one pole at 100 kHz on the input side (coupling), two at 1 GHz above, 1000 in mid-band
    gain = [1000 * (f / 1e5) / math.sqrt(1 + (f / 1e5) ** 2) / (1 + (f / (1e9 / scale)) ** 2) for f in frequency]
    delays = {f: {"buffer": (100 + 1e11 / f) * PS * scale, "div23_by2": 150 * PS * scale,
                  "div23_by3": 160 * PS * scale, "div2a": 200 * PS * scale, "div2b": 250 * PS * scale}
              for f in (1.0e9, 2.7e9)}
    return {"vdd": vdd, "ck_dc": 0.9 * vdd / 1.8, "ac_frequency": frequency, "ac_gain": gain,
            "delays": {f"{f:.6g}": d for f, d in delays.items()}, "high_share": 0.5,
            "phases": {"q1_fall": (100 * PS * scale, "high"), "a1_rise": (80 * PS * scale, "low"),
                       "a1_fall": (150 * PS * scale, "period")},
            "phases_loop": {"q1_fall": (100 * PS * scale, "high"), "a1_rise": (80 * PS * scale, "low"),
                            "a1_fall": (150 * PS * scale, "period")},
            "modulus": {name: t * PS * scale for name, t in MODULUS.items()}, "hold_period_s": hold_period_s}


def divider(**kwargs):
    return Divider.from_points("tt", [point(**kwargs)])


def test_known_loop_limit():
    # q1 must fall within the high half: 0.5 / 100 ps = 5 GHz; a1 rise 0.5 / 80 ps = 6.25 GHz;
    assert divider().loop_limit(1.8) == pytest.approx(5.0 * GHZ)


@pytest.mark.parametrize("loop_ps, quarter_ps", [(100, 200), (200, 100)])
def test_loop_limit_reads_the_loop_level_not_the_quarter(loop_ps, quarter_ps):
    p = point()
    p["phases"]["q1_fall"] = (quarter_ps * PS, "high")
    p["phases_loop"]["q1_fall"] = (loop_ps * PS, "high")
    model = Divider.from_points("tt", [p])
    assert model.loop_limit(1.8) == pytest.approx(min(0.5 / (loop_ps * PS), 0.5 / (80 * PS)))


def test_known_modulus_limit():
    model = divider()
    # 2 / 200 ps = 10 GHz, 4 / 250 ps = 16 GHz, and FFm's terms as in MODULUS
    parts = model.modulus_parts(1.8)
    assert parts == {"div2a": pytest.approx(10.0 * GHZ), "div2b": pytest.approx(16.0 * GHZ),
                     "mode": pytest.approx(2 / 300e-12), "setup": pytest.approx(2 / 230e-12),
                     "open": pytest.approx(1 / 90e-12)}
    assert model.modulus_limit(1.8) == pytest.approx(2 / 300e-12)
    assert model.modulus_binding(1.8) == "mode"


def with_modulus(**delays_ps):
    p = point()
    p["modulus"].update({name: t * PS for name, t in delays_ps.items()})
    return Divider.from_points("tt", [p])


@pytest.mark.parametrize("rise, fall", [(100, 140), (140, 100)])
def test_the_later_edge_of_mode_binds(rise, fall):
    # 2 / (150 + 140 + 50 ps), whichever edge is the later
    model = with_modulus(t_qk_mode_rise=rise, t_qk_mode_fall=fall)
    assert model.modulus_parts(1.8)["mode"] == pytest.approx(2 / 340e-12)


@pytest.mark.parametrize("delays, binding, limit", [
    ({"t_a": 250}, "mode", 2 / 500e-12),                      # 2 / (250 + 250 ps)
    ({"t_ck_qk": 300, "t_ck_qk_fall": 310}, "mode", 2 / 450e-12),
    ({"t_q23_qa": 400}, "setup", 2 / 480e-12),                # 2 / (150 - 150 + 400 + 80 ps)
    ({"t_ck_q23": 400}, "setup", 2 / 480e-12),                # 2 / (400 - 150 + 150 + 80 ps): q23 late on qk
    ({"t_xm": 200, "t_ck_qk_fall": 300}, "open", 1 / 350e-12),  # 1 / (300 - 150 + 200 ps)
])
def test_the_binding_term_follows_its_delay(delays, binding, limit):
    model = with_modulus(**delays)
    assert model.modulus_binding(1.8) == binding
    assert model.modulus_limit(1.8) == pytest.approx(limit)


def test_a_slow_first_divider_binds():
    p = point()
    for stages in p["delays"].values():
        stages["div2a"] = 500 * PS
    model = Divider.from_points("tt", [p])
    assert model.modulus_binding(1.8) == "div2a"
    assert model.modulus_limit(1.8) == pytest.approx(4.0 * GHZ)


def test_fmax_binds_at_the_modulus_when_it_is_lowest():
    # t_a of 1 ns: 2 / (250 ps + 1 ns) = 1.6 GHz, under the 5 GHz loop limit
    fmax, name = with_modulus(t_a=1000).fmax(1.8)
    assert (fmax, name) == (pytest.approx(1.6 * GHZ), "modulus")


def test_an_opening_before_q23_falls_is_garbled():
    # xm settling before q23 has fallen is no reading of this circuit
    with pytest.raises(ModelError, match="garbled"):
        with_modulus(t_ck_qk_fall=10).modulus_limit(1.8)


def test_known_buffer_limit():
    # need 0.8 V from 0.2 V: gain 4 = 1000 / (1 + x^2) at x = sqrt(249) GHz
    _low, high = divider().buffer_limits(1.8, 0.4)
    assert high == pytest.approx(math.sqrt(249) * GHZ, rel=0.02)


def test_fmax_is_the_lowest_limit():
    model = divider()
    fmax, name = model.fmax(1.8)
    assert (fmax, name) == (pytest.approx(5.0 * GHZ), "loop")


def test_factor_of_two_in_a_delay_moves_fmax():
    assert divider(scale=2.0).fmax(1.8)[0] == pytest.approx(2.5 * GHZ)


def test_known_fmin_from_hold():
    # the held nodes keep their level through input periods up to 2 ns: fin >= 0.5 GHz
    assert divider(hold_period_s=2e-9).fmin(1.8) == (pytest.approx(0.5 * GHZ), "hold")


def test_fmin_from_highpass_without_droop():
    low, name = divider().fmin(1.8)
    assert name == "highpass"
    # 1000 f / sqrt(1 + f^2) (f in units of 100 kHz) = 4 at f = 0.004
    assert low == pytest.approx(400.0, rel=0.05)


def test_delay_fit_reads_back_and_falls_with_frequency():
    model = divider()
    assert model.delay("buffer", 1.0e9, 1.8) == pytest.approx(200 * PS)
    assert model.delay("buffer", 2.0e9, 1.8) == pytest.approx(150 * PS)


def test_modulus_picks_the_right_stage_delay():
    model = divider()
    by2 = model.input_to_fp(2.0e9, 1.8, mc=0)
    by3 = model.input_to_fp(2.0e9, 1.8, mc=1)
    assert by3 - by2 == pytest.approx(10 * PS)


def test_supply_interpolation_between_two_points():
    model = Divider.from_points("tt", [point(vdd=1.8), point(vdd=1.62, scale=2.0)])
    assert model.loop_limit(1.62) == pytest.approx(2.5 * GHZ)
    assert model.loop_limit(1.8) == pytest.approx(5.0 * GHZ)
    middle = model.loop_limit(1.71)
    assert 2.5 * GHZ < middle < 5.0 * GHZ


def test_out_of_range_inputs_fail():
    model = Divider.from_points("tt", [point(vdd=1.8), point(vdd=1.62)])
    with pytest.raises(ModelError, match="supply"):
        model.fmax(1.98)
    with pytest.raises(ModelError, match="fitted on"):
        model.delay("buffer", 3.0e9, 1.8)
    with pytest.raises(ModelError):
        model.divides(63, 2.0e9, 1.8)
    with pytest.raises(ModelError):
        model.divides(512, 2.0e9, 1.8)
    with pytest.raises(ModelError):
        model.delay("div4", 2.0e9, 1.8)


def test_divides_inside_the_limits_only():
    model = divider(hold_period_s=2e-9)
    assert model.divides(71, 2.7e9, 1.8)
    assert not model.divides(71, 6.0e9, 1.8)
    assert not model.divides(71, 0.3e9, 1.8)


def test_n_fields_and_output_frequency():
    assert check_n(71) == (8, 7)
    assert check_n(64) == (8, 0)
    assert output_frequency(100, 2.5e9) == pytest.approx(25e6)
    for bad in (63, 512, 71.0, "71", True):
        with pytest.raises(ModelError):
            check_n(bad)


@pytest.mark.parametrize("garble", [
    lambda p: p.pop("phases"),
    lambda p: p.pop("phases_loop"),
    lambda p: p.update(phases_loop={"q1_rise": (-1e-10, "high")}),
    lambda p: p.update(high_share="half"),
    lambda p: p.update(ac_gain=p["ac_gain"][:5]),
    lambda p: p.update(ac_gain=[-g for g in p["ac_gain"]]),
    lambda p: p["delays"]["1e+09"].pop("div2b"),
    lambda p: p.pop("modulus"),
    lambda p: p["modulus"].pop("t_a"),
    lambda p: p["modulus"].update(t_extra=1e-10),
    lambda p: p["modulus"].update(t_a=0.0),
    lambda p: p["modulus"].update(t_xm=-1e-10),
    lambda p: p["modulus"].update(t_q23_qa="fast"),
    lambda p: p["modulus"].update(t_ck_qk=float("nan")),
    lambda p: p["modulus"].update(t_qk_mode_rise=float("inf")),
    lambda p: p.update(modulus=[1e-10] * 7),
    lambda p: p.update(ck_dc=2.5),
    lambda p: p.update(phases={"q1_fall": (1e-10, "sideways")}),
])
def test_garbled_parameters_fail(garble):
    p = point()
    garble(p)
    with pytest.raises(ModelError):
        Divider.from_points("tt", [p])


# ---- the transistor search


def passing(*bands, top):
    """passes(f): True below top except inside the failing bands [low, high); records each call."""
    calls = []

    def passes(f):
        calls.append(f)
        return f < top and not any(low <= f < high for low, high in bands)

    passes.calls = calls
    return passes


def test_search_stops_below_a_failing_band():
    # coarse 2.7, 2.97, 3.267 pass, 3.594 fails inside the band; fine 3.332, 3.399 pass, 3.467 fails;
    # a bisection to the top (5 GHz) would have reported a figure above the band
    passes = passing((3.4e9, 3.6e9), top=5.0e9)
    fmax, steps = bench.search(passes)
    assert fmax == pytest.approx(2.7e9 * 1.1 ** 2 * 1.02 ** 2)
    assert [f for f, _ in steps] == pytest.approx([2.7e9, 2.97e9, 3.267e9, 3.267e9 * 1.1,
                                                   3.267e9 * 1.02, 3.267e9 * 1.02 ** 2, 3.267e9 * 1.02 ** 3])
    assert [ok for _, ok in steps] == [True, True, True, False, True, True, False]
    assert passes.calls == [f for f, _ in steps]


def test_fine_steps_stop_short_of_the_failing_coarse_step():
    # top 3.57 GHz: every fine step under 3.594 passes, and 3.594 is not simulated again
    fmax, steps = bench.search(passing(top=3.57e9))
    assert fmax == pytest.approx(3.267e9 * 1.02 ** 4)
    assert len(steps) == 4 + 4
    assert max(f for f, _ in steps) == pytest.approx(3.267e9 * 1.1)


def test_search_steps_down_from_a_failing_start():
    # 2.7 GHz fails: 2.646, 2.593, 2.541 fail, 2.490 divides
    fmax, steps = bench.search(passing(top=2.5e9))
    assert fmax == pytest.approx(2.7e9 * 0.98 ** 4)
    assert [ok for _, ok in steps] == [False, False, False, False, True]


def test_a_band_at_the_start_steps_down_below_it():
    # 2.7 and 2.646 GHz fail inside the band, 2.593 divides
    fmax, _ = bench.search(passing((2.6e9, 2.8e9), top=5.0e9))
    assert fmax == pytest.approx(2.7e9 * 0.98 ** 2)


def test_search_fails_at_its_ceiling_and_floor():
    never_fails = passing(top=1e12)
    with pytest.raises(bench.SearchError, match="ceiling"):
        bench.search(never_fails)
    assert len(never_fails.calls) == 1 + bench.MAX_COARSE_STEPS
    never_passes = passing(top=0.0)
    with pytest.raises(bench.SearchError, match="floor"):
        bench.search(never_passes)
    assert len(never_passes.calls) == 1 + bench.MAX_DOWN_STEPS


def test_a_failed_simulation_fails_the_search():
    def run(fin_mhz, mc):
        raise fmin.SearchError(f"ngspice failed at {fin_mhz:.1f} MHz, mc = {mc}")
    with pytest.raises(fmin.SearchError, match="ngspice failed"):
        bench.search(lambda f: bench.divides(run, f))


def test_divides_runs_mc_1_first_and_needs_both():
    calls = []

    def run(errors):
        def counted(fin_mhz, mc):
            calls.append(mc)
            return errors[mc]
        return counted

    assert bench.divides(run({0: 0, 1: 0}), 2.7e9) and calls == [1, 0]
    calls.clear()
    assert not bench.divides(run({0: 0, 1: 1}), 2.7e9) and calls == [1]
    assert not bench.divides(run({0: None, 1: 0}), 2.7e9)
    assert not bench.divides(run({0: 0, 1: None}), 2.7e9)


def bench_main(monkeypatch, tmp_path, points, run):
    """model.bench.main with the block benches and the prescaler runs replaced."""
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt dobet_core in mc fp vdd vss\n.ends\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_SEARCH", raising=False)
    monkeypatch.setattr(bench.characterise, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(bench.characterise, "collect", lambda *args: points)
    monkeypatch.setattr(bench.fmin, "ngspice_runner", lambda *args, **kwargs: run)
    return bench.main()


def test_bench_scan_ignores_the_model(monkeypatch, tmp_path, capsys):
    tried = []

    def run(fin_mhz, mc):
        tried.append(fin_mhz)
        return 0 if fin_mhz < 3500 else 1

    # coarse 2.7, 2.97, 3.267 divide, 3.594 fails; fine 3.332, 3.399, 3.467 divide, 3.536 fails

    for scale in (1.0, 2.0):
        tried.clear()
        assert bench_main(monkeypatch, tmp_path, [point(scale=scale)], run) == 0
        out = capsys.readouterr().out
        assert "fmax: step 1: 2.7000 GHz divides" in out and "fmax_steps = 8" in out
        assert f"fmax_tran_ghz = {2.7 * 1.1 ** 2 * 1.02 ** 3:.4g}" in out
        assert f"fmax_model_ghz = {5.0 / scale:.4g}" in out
        if scale == 1.0:
            first = list(tried)
    assert tried == first


def test_bench_fails_on_a_failed_simulation(monkeypatch, tmp_path, capsys):
    def run(fin_mhz, mc):
        raise fmin.SearchError(f"ngspice failed at {fin_mhz:.1f} MHz, mc = {mc}")

    assert bench_main(monkeypatch, tmp_path, [point()], run) == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err and "fmax_tran_ghz" not in captured.out


def test_bench_prints_the_modulus_parts(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_SEARCH", "0")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "h", "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(bench.characterise, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(bench.characterise, "collect", lambda *args: [point()])
    assert bench.main() == 0
    out = capsys.readouterr().out
    assert f"limit_modulus_ghz = {2 / 300e-12 / 1e9:.4g}" in out
    assert f"limit_modulus_mode_ghz = {2 / 300e-12 / 1e9:.4g}" in out
    assert f"limit_modulus_setup_ghz = {2 / 230e-12 / 1e9:.4g}" in out
    assert "modulus_t_a_ps = 50" in out
    assert "model: fmax binds at the loop limit" in out and "fmax_tran_ghz" not in out


def test_error_pct_both_ways():
    assert bench.error_pct(4.4e9, 4.0e9) == pytest.approx(10.0)
    assert bench.error_pct(3.6e9, 4.0e9) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        bench.error_pct(4.0e9, 0.0)


# ---- reading the block benches


def square(time, period, delay=0.0, vdd=1.8, edge=10e-12):
    """A clock of the given period, rising at delay, with linear edges."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_lags_and_high_share_of_a_known_clock():
    time = np.arange(0, 20e-9, 1e-12)
    ck = square(time, 1e-9)
    node = square(time, 1e-9, delay=120e-12)
    rise, fall = characterise.clock_edges(time, {"ck": ck}, 1.8)
    assert characterise.high_share(rise, fall, 1e-9) == pytest.approx(0.5, abs=0.01)
    late = characterise.crossings(time, node, 0.9, "rise")
    assert characterise.median_lag(late, rise, "node") == pytest.approx(120e-12, abs=2e-12)
    # swapped: the clock measured after the node is the rest of the period
    assert characterise.median_lag(rise, late, "clock") == pytest.approx(880e-12, abs=2e-12)


def test_too_few_events_fail():
    with pytest.raises(characterise.CharacteriseError):
        characterise.median_lag(np.array([1e-9]), np.array([0.5e-9]), "node")


def test_garbled_or_missing_waves_fail(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_tran(tmp_path / "missing.dat", 0, 1.8)
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(src)\n0 0\n1e-12 oops\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_tran(bad, 0, 1.8)


def test_clock_dc_counts_operating_points():
    log = "v(xdut.ck) = 1.17e+00\nv(xdut.ck) = 1.16e+00\n"
    assert characterise.clock_dc(log, 2) == [1.17, 1.16]
    with pytest.raises(characterise.CharacteriseError):
        characterise.clock_dc(log, 3)


def held_waves(time, clock, drifting, vdd=1.8):
    """Every held node and clock steady at vdd, then the clock given and one node replaced."""
    waves = {name: np.full_like(time, vdd) for pair in characterise.HELD_NODES for name in pair}
    waves["ck"] = waves["qk"] = waves["q23"] = waves["qa"] = clock
    waves.update(drifting)
    return waves


def test_hold_period_of_a_drifting_node():
    time = np.arange(0, 200e-9, 20e-12)
    fin = 50e6
    ck = square(time, 1 / fin)
    # q1 held high through each 10 ns phase loses 10 mV each ns: 0.1 V at the phase's end; 30 % of
    # 1.8 V (0.54 V) is reached in phases 5.4 times as long, at periods of 108 ns
    assert characterise.HOLD_SHARE == 0.3
    drift = 1.8 - 0.01e9 * np.mod(time, 0.5 / fin)
    hold = characterise.hold_times(time, held_waves(time, ck, {"q1": drift}), 1.8, fin)
    assert hold == pytest.approx(108e-9, rel=0.02)
    # twice the drift halves the period; a node held low that rises does the same
    assert characterise.hold_times(time, held_waves(time, ck, {"q1": 1.8 - 2 * (1.8 - drift)}), 1.8, fin) == \
        pytest.approx(54e-9, rel=0.02)
    assert characterise.hold_times(time, held_waves(time, ck, {"a2": 1.8 - drift}), 1.8, fin) == \
        pytest.approx(108e-9, rel=0.02)
    assert characterise.hold_times(time, held_waves(time, ck, {}), 1.8, fin) == math.inf


def test_hold_takes_the_worst_node_and_its_own_clock():
    time = np.arange(0, 400e-9, 20e-12)
    fin = 50e6
    ck, qa = square(time, 1 / fin), square(time, 4 / fin)
    # fpn, held through qa's 40 ns phases, rises 5 mV/ns: 0.2 V at a phase's end, the worse of the
    # two against q1's 0.1 V in ck's 10 ns phases
    slow = 0.005e9 * np.mod(time, 2 / fin)
    fast = 1.8 - 0.01e9 * np.mod(time, 0.5 / fin)
    waves = held_waves(time, ck, {"q1": fast, "fpn": slow})
    waves["qa"] = qa
    assert characterise.hold_times(time, waves, 1.8, fin) == pytest.approx(54e-9, rel=0.02)
    waves["fpn"] = 0.5 * slow
    assert characterise.hold_times(time, waves, 1.8, fin) == pytest.approx(108e-9, rel=0.02)


def test_a_node_coupled_past_its_rail_is_not_leaking():
    time = np.arange(0, 200e-9, 20e-12)
    fin = 50e6
    ck = square(time, 1 / fin)
    # q2 pushed 0.3 V above vdd relaxes toward it: no sample of it lies inside the rails
    relax = 1.8 + 0.3 * np.exp(-np.mod(time, 0.5 / fin) / 5e-9) + 0.05
    assert characterise.hold_times(time, held_waves(time, ck, {"q2": relax}), 1.8, fin) == math.inf


def test_hold_needs_its_clocks():
    time = np.arange(0, 200e-9, 20e-12)
    waves = held_waves(time, np.full_like(time, 1.8), {})
    with pytest.raises(characterise.CharacteriseError):
        characterise.hold_times(time, waves, 1.8, 50e6)


# ---- the recorded sweeps on the model


def test_sweep_rows_follow_the_limits():
    from sweeps import model_runs
    model = Divider.from_points("tt", [point(vdd=1.8, hold_period_s=2e-9), point(vdd=1.62, scale=2.0, hold_period_s=2e-9)])
    rows = model_runs.sweep_rows({"tt": model})
    assert len(rows) == model_runs.SUPPLY_POINTS * len(set(model_runs.FREQUENCIES_GHZ))
    for row in rows:
        fmax, fmin = float(row["fmax_ghz"]), float(row["fmin_mhz"]) / 1e3
        assert row["divides"] == int(fmin <= row["fin_ghz"] <= fmax)
    top = [r for r in rows if r["vdd_v"] == 1.8]
    assert float(top[0]["fmax_ghz"]) == pytest.approx(5.0, rel=1e-3)
    assert any(r["divides"] == 0 for r in rows) and any(r["divides"] == 1 for r in rows)


def test_all_n_rows_cover_every_n_with_its_period():
    from sweeps import model_runs
    model = Divider.from_points("tt", [point(vdd=1.8), point(vdd=1.62)])
    rows = model_runs.all_n_rows({"tt": model})
    assert [r["n"] for r in rows] == list(range(64, 512))
    assert all(r["cycles_per_period"] == r["n"] == 8 * r["p"] + r["s"] for r in rows)
    assert all(r["divides_2.7ghz"] == 1 for r in rows)
    slow = Divider.from_points("tt", [point(vdd=1.8, scale=2.0), point(vdd=1.62, scale=2.0)])
    assert all(r["divides_2.7ghz"] == 0 and r["divides_2.4ghz"] == 1 for r in model_runs.all_n_rows({"tt": slow}))


# ---- FFm's delays and the stack bench


def digital(time, toggles, start=0.0, vdd=1.8, edge=10e-12):
    """A logic wave that starts at start and toggles at each time (its vdd/2 crossing), linear edges."""
    points_t, points_v, level = [time[0]], [start], start
    for t in sorted(toggles):
        points_t += [t - edge / 2, t + edge / 2]
        points_v += [level, vdd - level]
        level = vdd - level
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def prescaler_waves(period, t_q23_qa, cycles=10, due=(3, 2, 2, 2)):
    """ck, qk, q23, qa, fp, mode and xm of the 2/3 stage with mc = 1, with known delays (FFM below)."""
    time = np.arange(0, cycles * sum(due) * period, 1e-12)
    ck_rise = np.arange(0, time[-1], period)
    waves = {"ck": digital(time, np.sort(np.concatenate([ck_rise, ck_rise + period / 2])))}
    qk, q23, qa, fp, mode, xm = [], [], [], [], [], []
    state, start = (1, 1), 0
    for index in range(cycles * len(due)):
        if start >= len(ck_rise) - 3:
            break
        rise = ck_rise[start] + FFM["t_ck_qk"]
        qk += [rise, ck_rise[start + 1] + FFM["t_ck_qk_fall"]]
        q23_rise = ck_rise[start] + FFM["t_ck_q23"]
        q23 += [q23_rise, ck_rise[start + 1] + FFM["t_ck_q23"]]
        kind = index % len(due)
        if kind == 0:
            mode.append(rise + FFM["t_qk_mode_rise"])
        elif kind == 1:
            mode.append(rise + FFM["t_qk_mode_fall"])
        if index:
            # qa toggles on each q23 rise, qb (fp) on each qa rise
            qa_edge = q23_rise + (t_q23_qa if state[0] else FFM["t_qa_rise"])
            qa.append(qa_edge)
            state = (1 - state[0], state[1] if state[0] else 1 - state[1])
            if state[0]:
                fp.append(qa_edge + 95e-12)
            if state == (1, 1) and xm:
                # qa's rise ends (0, 0): xm falls
                xm.append(qa_edge + 20e-12)
            if state == (0, 0):
                # xm settles at 3/4 vdd t_xm after the later of qa's fall and qk's fall
                xm.append(max(qa_edge, qk[-1]) + FFM["t_xm"] - 10e-12 / 4)
        start += due[kind]
    waves.update(qk=digital(time, qk), q23=digital(time, q23), qa=digital(time, qa, 1.8),
                 fp=digital(time, fp, 1.8), mode=digital(time, mode), xm=digital(time, sorted(xm)))
    return time, waves


FFM = {"t_ck_qk": 120e-12, "t_ck_qk_fall": 130e-12, "t_qk_mode_rise": 70e-12, "t_qk_mode_fall": 30e-12,
       "t_ck_q23": 140e-12, "t_qa_rise": 90e-12, "t_xm": 50e-12}


@pytest.mark.parametrize("period, t_q23_qa", [(400e-12, 100e-12), (250e-12, 300e-12)])
def test_modulus_delays_of_known_waves(period, t_q23_qa):
    # with T = 400 ps qk's fall (at 530 ps) opens xm after qa's fall (240 ps); with T = 250 ps
    # and qa 300 ps late, qa's fall (440 ps) comes after qk's (380 ps); q23 runs 20 ps behind qk
    time, waves = prescaler_waves(period, t_q23_qa)
    characterise.check_division(time, waves, 1.8, 1 / period)
    figures = characterise.modulus_delays(time, waves, 1.8, 1 / period)
    expected = {name: t for name, t in FFM.items() if name != "t_qa_rise"}
    expected["t_q23_qa"] = t_q23_qa
    assert set(figures) == set(expected)
    for name, t in expected.items():
        assert figures[name] == pytest.approx(t, abs=1.5e-12), name


def test_a_wrong_division_fails_the_block_benches():
    period = 400e-12
    time, waves = prescaler_waves(period, 100e-12, due=(3, 2, 2, 3))
    with pytest.raises(characterise.CharacteriseError, match="not 9"):
        characterise.check_division(time, waves, 1.8, 1 / period)
    waves["fp"] = np.zeros_like(time)
    with pytest.raises(characterise.CharacteriseError, match="does not run"):
        characterise.check_division(time, waves, 1.8, 1 / period)


def test_modulus_delays_need_mode_and_xm_edges():
    period = 400e-12
    time, waves = prescaler_waves(period, 100e-12)
    for node in ("mode", "xm"):
        broken = dict(waves, **{node: np.zeros_like(time)})
        with pytest.raises(characterise.CharacteriseError):
            characterise.modulus_delays(time, broken, 1.8, 1 / period)


def write_stack(path, time, waves):
    names = characterise.STACK_PROBES
    lines = [" ".join(["time"] + [f"v({name})" for name in names])]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(time, *(waves[name] for name in names))]
    path.write_text("\n".join(lines) + "\n")


def stack_waves():
    time = np.arange(0, 300e-12, 1e-12)
    # a1 falls linearly from 1.8 V at 0 to 0 at 100 ps: a quarter supply at 75 ps
    return time, {"ck": np.full_like(time, 0.07), "a1": np.clip(1.8 * (1 - time / 100e-12), 0, 1.8),
                  "q1": np.zeros_like(time), "q2": np.full_like(time, 1.7), "mode": np.full_like(time, 1.4)}


def test_stack_fall_of_a_known_wave(tmp_path):
    time, waves = stack_waves()
    write_stack(tmp_path / "stack.dat", time, waves)
    assert characterise.stack_fall(tmp_path / "stack.dat", 1.8) == pytest.approx(75e-12, abs=0.5e-12)


@pytest.mark.parametrize("spoil", [
    lambda t, w: w.update(a1=np.full_like(t, 1.8)),                     # never falls
    lambda t, w: w.update(a1=w["a1"] * 0.6),                             # starts below its precharge
    lambda t, w: w.update(ck=np.where(t > 20e-12, 1.8, 0.07)),           # clock rises before a1 has fallen
    lambda t, w: w.update(mode=np.where(t > 50e-12, 0.5, 1.4)),          # stack turns off
    lambda t, w: w.update(q1=np.where(t > 50e-12, 1.8, 0.0)),            # nq1 joins the fall
])
def test_stack_fall_fails_outside_its_start_state(tmp_path, spoil):
    time, waves = stack_waves()
    spoil(time, waves)
    write_stack(tmp_path / "stack.dat", time, waves)
    with pytest.raises(characterise.CharacteriseError):
        characterise.stack_fall(tmp_path / "stack.dat", 1.8)


def test_stack_fall_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.stack_fall(tmp_path / "missing.dat", 1.8)
    (tmp_path / "bad.dat").write_text("time v(ck)\n0 0\n1e-12 oops\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.stack_fall(tmp_path / "bad.dat", 1.8)


@pytest.mark.parametrize("slow, fast", [(140e-12, 80e-12), (60e-12, 90e-12)])
def test_a1_rise_keeps_its_slowest_beside_the_median(slow, fast):
    # a1 rises after each ck fall, by slow in every fourth cycle and fast elsewhere
    period = 1e-9
    time = np.arange(0, 40e-9, 1e-12)
    ck = square(time, period)
    waves = {name: square(time, period, delay=200e-12) for name in characterise.PROBES}
    waves["ck"] = ck
    # the square clock crosses vdd/2 5 ps into each edge
    falls = np.arange(0.5e-9 + 5e-12, time[-1] - period, period)
    odd = np.arange(len(falls)) % 4 == 0
    a1 = []
    for fall, late in zip(falls, odd):
        a1 += [fall + (slow if late else fast) - 10e-12 / 4, fall + 0.6e-9]
    waves["a1"] = digital(time, a1)
    phases = characterise.phase_times(time, waves, 1.8)
    assert phases["a1_rise_slowest"] == (pytest.approx(max(slow, fast), abs=1.5e-12), "low")
    assert phases["a1_rise"] == (pytest.approx(fast, abs=1.5e-12), "low")
    # a linear 10 ps edge reaches 70 % of the supply 0.5 ps before 75 %
    loop = characterise.phase_times(time, waves, 1.8, settle=0.3)
    assert "a1_rise_slowest" not in loop
    assert loop["a1_rise"][0] == pytest.approx(phases["a1_rise"][0] - 0.5e-12, abs=0.2e-12)


def test_stack_deck_starts_from_the_decision_phase_on_either_netlist():
    text = characterise.stack_deck("header.spice", "netlist.spice", 1.62)
    assert "set num_threads=1" in text and "vsrc src 0 dc 0" in text
    ic = next(line for line in text.split("\n") if line.startswith(".ic"))
    for net, share in characterise.STACK_START.items():
        assert f"v(xdut.{net})={{{share}*vrun}}" in ic
    assert "alterparam vrun=1.62\n" in text and "alterparam vrun=1.8\n" in text
    assert "wrdata stack_1.62v.dat" in text and "wrdata stack_1.80v.dat" in text
    # on a flat extraction the nets are the top cell's labels
    flat = fmin.flat_probes(text, " xbuf_gn xpresc_xdiv23_a1 xpresc_xdiv23_mode \n")
    assert "v(xdut.xbuf_gn)=" in flat and "v(xdut.xpresc_xdiv23_a1)=" in flat and "v(xdut.xpresc.xdiv23.q1)=" in flat


def test_block_transients_cap_their_step():
    text = characterise.deck("header.spice", "netlist.spice", 1.8)
    steps = [float(line.split()[4]) for line in text.split("\n") if line.startswith("tran ")]
    assert len(steps) == len(characterise.run_plan(1.8))
    assert max(steps) <= characterise.MAX_STEP_S
