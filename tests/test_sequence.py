"""Output periods against the model's sequence (dobet/sequence.py)"""

import pytest

from dobet import sequence
from dobet.measure import MeasureError
from model import sdm
from tests.test_measure import FIN, divider_wave

WORD = 0x5A3C7
PORTS = (100, 1, WORD, 3, 0)


def model_periods(count=sequence.WHOLE_PERIODS + 1, frac=WORD):
    # periods 1 to count: the first output edge ends period 0
    return sdm.periods(100, frac, 1, 3, 0, count + 1)[1:]


def write_log(folder, ports=PORTS, release=4 / FIN):
    names = sequence.PORTS + ["release_s", "expect_cycles", "settle_s"]
    values = list(ports) + [release, ports[0], 15 / FIN]
    (folder / "run.log").write_text("".join(f"{name} = {value:.9g}\n" for name, value in zip(names, values)))


def test_model_sequence_is_fractional():
    expected = sequence.expected_periods(*PORTS[:1], WORD, 3, 0, 24)
    assert len(expected) == 24
    assert len(set(expected)) > 1 and min(expected) >= 97 and max(expected) <= 104


def test_known_sequence_passes(tmp_path):
    settle = divider_wave(tmp_path / "wave.dat", model_periods())
    figures = sequence.judge_fractional(tmp_path / "wave.dat", settle - 1 / FIN, PORTS)
    assert figures["err_cycles"] == 0 and figures["periods"] == 24 and figures["periods_wrong"] == 0
    assert figures["mean_cycles"] == pytest.approx(figures["mean_model_cycles"])


def test_sequence_shifted_by_one_period_fails(tmp_path):
    # the same periods one period late (period 0 taken as period 1), then one period early
    late = sdm.periods(100, WORD, 1, 3, 0, 26)[:25]
    settle = divider_wave(tmp_path / "wave.dat", late)
    assert sequence.judge_fractional(tmp_path / "wave.dat", settle - 1 / FIN, PORTS)["err_cycles"] >= 1
    early = sdm.periods(100, WORD, 1, 3, 0, 27)[2:27]
    settle = divider_wave(tmp_path / "wave.dat", early)
    assert sequence.judge_fractional(tmp_path / "wave.dat", settle - 1 / FIN, PORTS)["err_cycles"] >= 1


def test_an_extra_output_edge_before_the_first_fails(tmp_path):
    # an output edge between the release and period 1's start shifts the count
    periods = [50] + model_periods()
    settle = divider_wave(tmp_path / "wave.dat", periods)
    assert sequence.judge_fractional(tmp_path / "wave.dat", settle - 1 / FIN, PORTS)["err_cycles"] >= 1


@pytest.mark.parametrize("slip", [0, 23])
def test_one_wrong_period_in_either_place(tmp_path, slip):
    periods = model_periods()
    periods[slip] += 2
    settle = divider_wave(tmp_path / "wave.dat", periods)
    figures = sequence.judge_fractional(tmp_path / "wave.dat", settle - 1 / FIN, PORTS)
    assert figures["err_cycles"] == 2 and figures["periods_wrong"] == 1


def test_integer_sequence_for_a_fractional_word_fails(tmp_path):
    settle = divider_wave(tmp_path / "wave.dat", [100] * 25)
    assert sequence.judge_fractional(tmp_path / "wave.dat", settle - 1 / FIN, PORTS)["err_cycles"] >= 1


def test_too_few_periods_fail(tmp_path):
    settle = divider_wave(tmp_path / "wave.dat", model_periods()[:20])
    with pytest.raises(MeasureError):
        sequence.judge_fractional(tmp_path / "wave.dat", settle - 1 / FIN, PORTS)


def test_missing_and_garbled_wave_fail(tmp_path):
    with pytest.raises(MeasureError):
        sequence.judge_fractional(tmp_path / "none.dat", 0.0, PORTS)
    (tmp_path / "wave.dat").write_text(" time v(src) v(out)\n0 0 0\n1e-12 0.1 garbled\n")
    with pytest.raises(MeasureError):
        sequence.judge_fractional(tmp_path / "wave.dat", 0.0, PORTS)


def test_main_reads_the_log(tmp_path, capsys):
    settle = divider_wave(tmp_path / "wave.dat", model_periods())
    write_log(tmp_path, release=settle - 1 / FIN)
    assert sequence.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "err_cycles = 0" in printed and "periods = 24" in printed


def test_main_integer_mode_counts_against_n(tmp_path, capsys):
    settle = divider_wave(tmp_path / "wave.dat", [100] * 12)
    write_log(tmp_path, ports=(100, 0, 0, 0, 0), release=settle)
    assert sequence.main(["--folder", str(tmp_path)]) == 0
    assert "err_cycles = 0" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "n_port = 100\n", "n_port = 100\nfrac_en_port = 1\nfrac_port = 0.5\n"
                                  "order_port = 3\ndither_port = 0\nrelease_s = 1e-9\n"])
def test_main_fails_on_a_missing_or_garbled_log(tmp_path, text):
    divider_wave(tmp_path / "wave.dat", model_periods())
    (tmp_path / "run.log").write_text(text)
    assert sequence.main(["--folder", str(tmp_path)]) == 1
