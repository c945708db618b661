"""layout/implants.py: implant enclosure of diffusion and tap (nsd.5a, psd.5a) on small drawn
cases with known answers, on bad input, and on the drawn core."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("implants", ROOT / "layout" / "implants.py")
implants = importlib.util.module_from_spec(spec)
spec.loader.exec_module(implants)

DIFF, TAP, NSDM, PSDM = implants.DIFF, implants.TAP, implants.NSDM, implants.PSDM


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def strip(cell, implant, left, right, x0=0.0, x1=10.0, y0=0.0):
    """A tap strip 0.41 um high from x0 to x1 under implant, which reaches left and right past its
    ends and 0.125 um above and below it."""
    rect(cell, TAP, x0, y0, x1, y0 + 0.41)
    rect(cell, implant, x0 - left, y0 - 0.125, x1 + right, y0 + 0.535)


def test_full_enclosure_has_no_miss():
    cell = gdstk.Cell("c")
    strip(cell, NSDM, 0.125, 0.125)
    assert implants.misses(cell) == []


def test_flush_end_is_found_at_that_end_only():
    cell = gdstk.Cell("c")
    strip(cell, NSDM, 0.125, 0.0)
    found = implants.misses(cell)
    assert [rule for rule, _, _ in found] == ["nsd.5a"]
    _, x, y = found[0]
    assert 10.0 < x < 10.125 and y == pytest.approx(0.205, abs=0.01)


def test_threshold_is_the_rule_value():
    # one grid step under the rule is a miss, one over is not (a factor of 2 either way fails one)
    short, enough = gdstk.Cell("short"), gdstk.Cell("enough")
    strip(short, PSDM, 0.12, 0.125)
    strip(enough, PSDM, 0.13, 0.125)
    assert [(rule, x < 0) for rule, x, _ in implants.misses(short)] == [("psd.5a", True)]
    assert implants.misses(enough) == []


@pytest.mark.parametrize("flush_n_at_left", [True, False])
def test_rule_and_place_follow_the_implant(flush_n_at_left):
    # an n tap strip and a p tap strip apart, each flush at one end, in both orders
    cell = gdstk.Cell("c")
    strip(cell, NSDM, 0.0 if flush_n_at_left else 0.125, 0.125 if flush_n_at_left else 0.0)
    strip(cell, PSDM, 0.125 if flush_n_at_left else 0.0, 0.0 if flush_n_at_left else 0.125, y0=3.0)
    found = {rule: x for rule, x, _ in implants.misses(cell)}
    assert set(found) == {"nsd.5a", "psd.5a"}
    assert (found["nsd.5a"] < 5) == flush_n_at_left
    assert (found["psd.5a"] < 5) != flush_n_at_left


def test_butting_junction_is_exempt():
    # an n diffusion under nsdm butts a p tap under psdm; the implants meet at the shared edge
    cell = gdstk.Cell("c")
    rect(cell, DIFF, 0.0, 0.0, 2.0, 0.65)
    rect(cell, TAP, 2.0, 0.0, 2.5, 0.65)
    rect(cell, NSDM, -0.125, -0.125, 2.0, 0.775)
    rect(cell, PSDM, 2.0, -0.125, 2.625, 0.775)
    assert implants.misses(cell) == []


def test_a_butting_junction_does_not_hide_a_far_end():
    cell = gdstk.Cell("c")
    rect(cell, DIFF, 0.0, 0.0, 2.0, 0.65)
    rect(cell, TAP, 2.0, 0.0, 2.5, 0.65)
    rect(cell, NSDM, 0.0, -0.125, 2.0, 0.775)      # flush at the diffusion's far end, x = 0
    rect(cell, PSDM, 2.0, -0.125, 2.625, 0.775)
    found = implants.misses(cell)
    assert [rule for rule, _, _ in found] == ["nsd.5a"] and found[0][1] < 0


def test_shapes_in_subcells_are_checked():
    sub, top = gdstk.Cell("sub"), gdstk.Cell("top")
    rect(sub, TAP, 0.0, 0.0, 4.0, 0.41)
    top.add(gdstk.Reference(sub, (1.0, 0.0)))
    rect(top, NSDM, 0.875, -0.125, 5.0, 0.535)     # flush with the placed strip's right end
    found = implants.misses(top)
    assert [rule for rule, _, _ in found] == ["nsd.5a"] and 5.0 < found[0][1] < 5.125


def test_bad_input_fails(tmp_path):
    assert implants.main([str(tmp_path / "missing.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS file\n")
    assert implants.main([str(garbled)]) == 2
    empty = gdstk.Cell("empty")
    rect(empty, NSDM, 0.0, 0.0, 1.0, 1.0)
    lib = gdstk.Library()
    lib.add(empty)
    lib.write_gds(tmp_path / "empty.gds")
    assert implants.main([str(tmp_path / "empty.gds")]) == 2             # nothing to check
    assert implants.main([str(tmp_path / "empty.gds"), "no_such_cell"]) == 2   # no such cell
    assert implants.main([]) == 2


def test_the_drawn_core_has_no_miss(tmp_path):
    out = tmp_path / "core.gds"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    checked = subprocess.run([sys.executable, str(ROOT / "layout" / "implants.py"), str(out), "dobet_core"],
                             capture_output=True, text=True)
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert checked.stdout.strip().endswith("dobet_core: 0 implant enclosure misses")
