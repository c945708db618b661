"""The layout script: it draws the core, labels every port and every probed inner net on metal in the
top cell, and its device lists name the schematic's devices (DRC and LVS themselves are signoff's)."""

import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]


def test_core_is_drawn_with_its_ports(tmp_path):
    out = tmp_path / "core.gds"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"dobet_core: [\d.]+ x [\d.]+ um = \d+ um2", done.stdout)
    library = gdstk.read_gds(str(out))
    top = {cell.name: cell for cell in library.top_level()}["dobet_core"]
    metal = {68, 69, 70, 71}
    probes = {"ck", "xpresc_q23", "xpresc_qa", "xbuf_gn"} | {f"xpresc_xdiv23_{net}" for net in ("q1", "b1", "a1", "q2", "b2", "a2", "mode", "xm", "ym", "qk")}
    assert {label.text for label in top.labels if label.layer in metal} == {"in", "mc", "fp", "vdd", "vss"} | probes


def test_device_lists_name_the_schematic_devices():
    text = (ROOT / "layout" / "core.py").read_text()
    for block in ("dobet_buf", "dobet_div23", "dobet_div2"):
        body = text.split(f"def {block}(row):")[1].split("\ndef ")[0]
        drawn = {name.lower() for name in re.findall(r'^\s+(?:dev)?\("(x\w+)", "(?:n|p|mim|res)"', body, re.M)}
        # a stack lists its devices in a tuple; a mirrored one (stack2) is drawn twice, the copy named with b
        for names, kind in re.findall(r'^\s+\(\(((?:"x\w+", )*"x\w+")\), "[np]", [^\n]*"(stack2?)"', body, re.M):
            listed = re.findall(r'"(x\w+)"', names)
            drawn |= set(listed) | ({name + "b" for name in listed} if kind == "stack2" else set())
        spice = (ROOT / "spice" / f"{block}.spice").read_text()
        wanted = {line.split()[0].lower() for line in spice.splitlines() if re.match(r"(?i)x\w+\s", line)}
        assert drawn == wanted, f"{block}: drawn but not in the schematic {drawn - wanted}, missing {wanted - drawn}"
