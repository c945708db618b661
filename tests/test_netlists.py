"""Static checks of the blocks and benches that the sign-off of kind models does not make."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = sorted((ROOT / "spice").glob("*.spice"))
DECKS = sorted((ROOT / "benches").glob("*.sp"))
OWN = {p.stem for p in BLOCKS}
KIT_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
               "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__cap_mim_m3_1"}


def cards(path):
    """The netlist's cards with continuation lines joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines()[1:] if path.suffix == ".sp" else path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def test_blocks_are_found():
    assert {"dobet_buf", "dobet_div23", "dobet_div2", "dobet_retime", "dobet_obuf",
            "dobet_presc", "dobet_core", "dobet"} <= OWN


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.name)
def test_block_is_transistors(path):
    """Transistors and the kit's passives, kit cells or own blocks; no own block multiplied with m=."""
    for card in cards(path):
        word = card.split()[0].lower()
        if word.startswith("."):
            assert word in (".subckt", ".ends"), card
            continue
        kind = word[0]
        # a wire load is an estimated parasitic, named cw_ or cp_ beside the net it loads
        if kind == "c":
            assert word.startswith(("cw_", "cp_")), card
            continue
        assert kind == "x", f"{path.name}: {card}: only kit devices, kit cells and own blocks"
        model = [w for w in card.split() if "=" not in w][-1]
        assert model in KIT_DEVICES or model in OWN or model.startswith("sky130_fd_sc_hd__"), card
        if model in OWN:
            assert not re.search(r"\bm\s*=", card), f"{card}: repeat the instance instead of m="


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.name)
def test_every_mosfet_has_junctions(path):
    for card in cards(path):
        if "fet_01v8" in card:
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}=\S*[1-9]", card), f"{path.name}: {card}: {key} missing or zero"


@pytest.mark.parametrize("path", DECKS, ids=lambda p: p.name)
def test_bench_leaves_the_corner_to_signoff(path):
    """Models, temperature and supply are the corner's, which signoff applies."""
    text = "\n".join(cards(path)).lower()
    assert not re.search(r"^\.(lib|temp|option[s]?\s+temp)", text, re.M), "models and temperature are signoff's"
    assert not re.search(r"^\.param\s+.*\bvdd\s*=", text, re.M), "the supply is the corner's {vdd}"
    for include in re.findall(r"^\.include\s+(\S+)", text, re.M):
        assert include.startswith("../spice/dobet"), f"{path.name} includes {include}"
    assert "{vdd}" in text


@pytest.mark.parametrize("path", DECKS, ids=lambda p: p.name)
def test_bench_runs_once_on_one_thread(path):
    text = "\n".join(cards(path)).lower()
    assert "set num_threads=1" in text
    # ngspice -b runs the deck's analysis again after a control block that ran it, unless it quits
    if re.search(r"^run\b", text, re.M):
        assert re.search(r"^quit\b", text, re.M)


def test_a_multiplied_block_is_caught(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad a b vdd vss\nxd a b vdd vss dobet_div2 m=2\n.ends bad\n")
    with pytest.raises(AssertionError):
        test_block_is_transistors(bad)


def test_an_ideal_source_is_caught(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad a b vdd vss\ne1 b vss a vss 10\n.ends bad\n")
    with pytest.raises(AssertionError):
        test_block_is_transistors(bad)


def test_missing_junctions_are_caught(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad a b vdd vss\n"
                   "xn b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0 as=0.3 pd=2 ps=2\n.ends bad\n")
    with pytest.raises(AssertionError):
        test_every_mosfet_has_junctions(bad)
