"""Implant enclosure of diffusion and tap (sky130 nsd.5a, psd.5a): every diffusion or tap under
nsdm (psdm) lies 0.125 um inside that implant, except across a butting junction, where the other
implant's diffusion or tap meets it.

The kit's KLayout deck and Magic's rules, as the sign-off runs them, do not report a tap strip
whose implant ends flush with it; this check stands in for that rule on the drawn layouts.

    python3 layout/implants.py GDS [CELL]      prints each miss; exit 1 on a miss, 2 on bad input
"""

import sys
from pathlib import Path

import gdstk

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
ENCLOSURE = 0.125   # um, nsd.5a and psd.5a
SLIVER = 0.001      # um, a fifth of the 5 nm grid: thinner slivers are the boolean's rounding


def _layer(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def _union(polygons):
    return gdstk.boolean(polygons, [], "or", precision=1e-4) if polygons else []


def misses(cell):
    """[(rule, x, y)] of every place where an implant encloses diffusion or tap by less than
    ENCLOSURE; x, y is the middle of the missing implant, in um, sorted by rule, x and y."""
    difftap = _union(_layer(cell, DIFF) + _layer(cell, TAP))
    if not difftap:
        raise ValueError(f"{cell.name}: no diffusion or tap to check")
    implants = {"nsd.5a": _union(_layer(cell, NSDM)), "psd.5a": _union(_layer(cell, PSDM))}
    found = []
    for rule, implant in implants.items():
        other = implants["psd.5a" if rule == "nsd.5a" else "nsd.5a"]
        inside = gdstk.boolean(difftap, implant, "and", precision=1e-4)
        if not inside:
            continue
        # the rule's reach around this implant's diffusion and tap, round at the corners (euclidean)
        reach = gdstk.offset(inside, ENCLOSURE, join="round", tolerance=1e-3, precision=1e-4)
        bare = gdstk.boolean(reach, implant, "not", precision=1e-4)
        # a butting junction: the other implant's diffusion or tap, and its own reach, are exempt
        butted = gdstk.boolean(difftap, other, "and", precision=1e-4)
        if butted:
            bare = gdstk.boolean(bare, gdstk.offset(butted, ENCLOSURE, join="miter", precision=1e-4), "not", precision=1e-4)
        for polygon in bare:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if min(x1 - x0, y1 - y0) < SLIVER:
                continue
            found.append((rule, round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
    return sorted(found)


def read_cell(path, name=None):
    """The cell name (default: the library's only top cell) of the GDS at path; misses() reads
    the shapes of its subcells through it."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(path)
    library = gdstk.read_gds(str(path))
    cells = library.top_level() if name is None else [c for c in library.cells if c.name == name]
    if len(cells) != 1:
        raise ValueError(f"{path}: " + (f"{len(cells)} top cells, name one" if name is None else f"no cell {name}"))
    return cells[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        cell = read_cell(*argv)
        found = misses(cell)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"implants: {error}", file=sys.stderr)
        return 2
    for rule, x, y in found:
        print(f"{cell.name}: {rule}: implant encloses diffusion or tap by less than {ENCLOSURE} um at ({x}, {y})")
    print(f"{cell.name}: {len(found)} implant enclosure misses")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
