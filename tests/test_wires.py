"""Wire capacitance per net from an extraction"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from gp import stage_model, wires

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "wires_known.spice"
FF = 1e-15


def test_known_netlist_gives_known_sums():
    document = wires.table_for(KNOWN)
    nets = document["nets_f"]
    # a1: 2 fF and 1.5 fF to vss (both orders of the card's nets), 0.25 fF to q1
    assert nets["a1"] == pytest.approx(3.75 * FF, rel=1e-12)
    assert nets["q1"] == pytest.approx(4.25 * FF, rel=1e-12)
    # a continued card, in attofarads
    assert nets["ck"] == pytest.approx(10.5 * FF, rel=1e-12)
    assert nets["b1"] == pytest.approx(0.5 * FF, rel=1e-12)
    # ports under the stage's own names
    assert nets["q23"] == pytest.approx(3 * FF) and nets["qb"] == pytest.approx(FF) and nets["qa"] == pytest.approx(FF)
    # DIV2a's inner nets under div2a_, DIV2a's qn port as qan; rails and DIV2b's nets are not the stage's
    assert nets["div2a_x"] == pytest.approx(7 * FF) and nets["qan"] == pytest.approx(0.5 * FF)
    assert not {"vss", "vdd", "fp", "xpresc_xdiv2a_x", "x", "xpresc_xdiv2b_y", "div2b_y", "y"} & set(nets)
    assert document["capacitor_cards"] == 18


def test_values_in_every_form():
    assert wires.farads("1.18942e-15") == pytest.approx(1.18942e-15)
    assert wires.farads("1.5f") == pytest.approx(1.5e-15)
    assert wires.farads("1.5fF") == pytest.approx(1.5e-15)
    assert wires.farads("2p") == pytest.approx(2e-12)
    assert wires.farads("500a") == pytest.approx(5e-16)
    for word in ["abc", "1.5x", "-1f", "0", "1.5 f", "nan"]:
        with pytest.raises(wires.WireError):
            wires.farads(word)


def write(tmp_path, text):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change", [
    lambda t: t.replace("C3 xpresc_xdiv23_q1 vdd 4e-15", "C3 xpresc_xdiv23_q1 vdd four"),
    lambda t: t.replace("C3 xpresc_xdiv23_q1 vdd 4e-15", "C3 xpresc_xdiv23_q1 4e-15"),
    lambda t: t.replace("C3 xpresc_xdiv23_q1 vdd 4e-15", "C3 xpresc_xdiv23_q1 vdd -4e-15"),
    lambda t: t.replace("C3 xpresc_xdiv23_q1 vdd 4e-15", "C3 xpresc_xdiv23_q1 xpresc_xdiv23_q1 4e-15"),
    lambda t: "\n".join(line for line in t.splitlines() if "xpresc_xdiv23_q2 " not in line + " "),
    lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("C")),
    lambda t: "+ 1f\n" + t,
    lambda t: t.replace("xpresc_xdiv23_", "xcore_xdiv23_"),
], ids=["text", "short", "negative", "one_net", "missing_net", "no_cards", "stray_continuation", "other_prefix"])
def test_garbled_extraction_fails(tmp_path, change):
    with pytest.raises(wires.WireError):
        wires.table_for(write(tmp_path, change(KNOWN.read_text())))


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(wires.WireError):
        wires.table_for(tmp_path / "absent.spice")
    assert wires.main([str(tmp_path / "absent.spice"), "--out", str(tmp_path / "w.json")]) != 0
    assert not (tmp_path / "w.json").exists()


def test_command_writes_a_table_that_loads(tmp_path):
    out = tmp_path / "w.json"
    run = subprocess.run([sys.executable, "-m", "gp.wires", str(KNOWN), "--out", str(out)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert stage_model.load_wire_table(out)["q1"] == pytest.approx(4.25 * FF)
    bad = write(tmp_path, KNOWN.read_text().replace("0.25fF", "0.25qF"))
    run = subprocess.run([sys.executable, "-m", "gp.wires", str(bad), "--out", str(tmp_path / "bad.json")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and not (tmp_path / "bad.json").exists()


@pytest.mark.parametrize("change", [
    lambda d: d.update(generated="by hand"),
    lambda d: d.pop("nets_f"),
    lambda d: d["nets_f"].pop("q23"),
    lambda d: d["nets_f"].update(a1=-1e-15),
    lambda d: d["nets_f"].update(a1="5e-15"),
    lambda d: d["nets_f"].update(a1=float("nan")),
], ids=["not_generated", "no_nets", "missing", "negative", "text", "nan"])
def test_garbled_table_fails(tmp_path, change):
    document = json.loads(wires.TABLE.read_text())
    change(document)
    path = tmp_path / "w.json"
    path.write_text(json.dumps(document))
    with pytest.raises(wires.WireError):
        stage_model.load_wire_table(path)
    with pytest.raises(wires.WireError):
        stage_model.load_wire_table(tmp_path / "absent.json")
    truncated = tmp_path / "truncated.json"
    truncated.write_text(wires.TABLE.read_text()[:200])
    with pytest.raises(wires.WireError):
        stage_model.load_wire_table(truncated)


def test_committed_table_holds_the_drawn_cores_figures():
    # the drawn core's extraction (fF per net, summed over its capacitor cards); the bare stacks'
    # inner nets carry almost no wire
    # the drawn core's wires: a few fF on each driven net, none on a bare stack's inner nodes
    table = stage_model.load_wire_table()
    for net in ("q1", "a1", "q2", "mode", "qn1", "b1", "q23", "qa", "ck", "qk", "xm", "ym"):
        assert 1 * FF < table[net] < 30 * FF, net
    for net in ("m1", "se", "sx1", "sx2", "fy", "fm", "ak"):
        assert table[net] < 0.1 * FF, net
    assert json.loads(wires.TABLE.read_text())["source"] == "build/extracted/dobet_core.spice"
