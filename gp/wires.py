"""Wire capacitance of the 2/3 stage's nets"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the committed wire table; gp.stage_model reads it (read_wires)
TABLE = Path(__file__).with_name("wires.json")
GENERATOR = "gp/wires.py"
SOURCE = "build/signoff/dobet.sim.presc/netlists/dobet_core.spice"

# flat names of the stage's nets in the extraction of dobet_core; DIV2a's inner nets (its delay
# from q23 to qa is on FFm's setup path) under "div2a_"
PREFIX = "xpresc_xdiv23_"
DIV2A = ("xdiv23_", "xdiv2a_")
PORTS = {"ck": "ck", "mc": "mc", "fp": "qb", "xpresc_qa": "qa", "xpresc_qan": "qan", "xpresc_q23": "q23"}
# nets that every drawing of the stage has; an extraction without one is not of this stage
REQUIRED = ["ck", "q23", "a1", "b1", "f1", "q1", "qn1", "a2", "b2", "f2", "q2"]
# nodes between the gates of a bare stack: one diffusion, no contact, no wire, so Magic names them
# after their position; absent from the extraction they carry no wire capacitance
BARE = ["m1", "m1b", "se", "sx1", "sx2", "sx1b", "sx2b", "fy", "fm", "ak"]

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([afpnum]?)f?", re.IGNORECASE)


class WireError(ValueError):
    """An extraction or a wire table that is missing, garbled or not of this stage."""


def farads(word):
    """A SPICE capacitance value (1.2e-15, 1.2f, 1.2fF) in farads."""
    found = VALUE.fullmatch(word)
    if not found:
        raise WireError(f"capacitance {word!r} is not a number")
    value = float(found.group(1)) * SCALE[found.group(2).lower()]
    if not (math.isfinite(value) and value > 0):
        raise WireError(f"capacitance {word!r} is not positive")
    return value


def card_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WireError("a continuation line before any card")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def net_sums(text):
    """{net: capacitance to every other net} from the capacitor cards of a flat netlist."""
    sums, count = {}, 0
    for line in card_lines(text):
        words = line.split()
        if words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise WireError(f"capacitor card not 'name net net value': {line!r}")
        _name, first, second, value = words
        if first == second:
            raise WireError(f"capacitor card on one net: {line!r}")
        value = farads(value)
        for net in (first, second):
            sums[net] = sums.get(net, 0.0) + value
        count += 1
    if not count:
        raise WireError("no capacitor cards: not a capacitance extraction")
    return sums, count


def stage_nets(sums, prefix=PREFIX, ports=PORTS):
    """The stage's nets under their own names: inner nets by prefix, DIV2a's with div2a_ before
    them, ports by the map."""
    nets = {}
    div2a = prefix.replace(*DIV2A)
    for flat, value in sums.items():
        if flat in ports:
            nets[ports[flat]] = value
        elif flat.startswith(prefix):
            nets[flat[len(prefix):]] = value
        elif div2a != prefix and flat.startswith(div2a):
            nets["div2a_" + flat[len(div2a):]] = value
    missing = [net for net in REQUIRED if net not in nets]
    if missing:
        raise WireError(f"nets {', '.join(missing)} of the 2/3 stage not in the extraction "
                        f"(prefix {prefix!r})")
    for net in BARE:
        nets.setdefault(net, 0.0)
    return dict(sorted(nets.items()))


def table_for(path, prefix=PREFIX):
    """The wire table document of one extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WireError(f"{path}: cannot read the extraction ({error})") from error
    try:
        sums, count = net_sums(text)
        nets = stage_nets(sums, prefix)
    except WireError as error:
        raise WireError(f"{path}: {error}") from error
    try:
        source = str(path.resolve().relative_to(ROOT))
    except ValueError:
        source = str(path)
    return {"generated": f"by {GENERATOR} (python3 -m gp.wires {source}); regenerate when the core is "
                         "redrawn; do not edit",
            "source": source, "prefix": prefix, "capacitor_cards": count, "nets_f": nets}


def check(document):
    """{net: farads} of a wire table; raise WireError where it is garbled or incomplete."""
    if not isinstance(document, dict) or GENERATOR not in str(document.get("generated", "")):
        raise WireError(f"not a wire table written by {GENERATOR}")
    nets = document.get("nets_f")
    if not isinstance(nets, dict):
        raise WireError("no nets_f table")
    for net, value in nets.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not (value > 0 or (net in BARE and value == 0)):
            raise WireError(f"net {net}: capacitance {value!r}")
    missing = [net for net in REQUIRED if net not in nets]
    if missing:
        raise WireError(f"nets {', '.join(missing)} missing")
    return {net: float(value) for net, value in nets.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the 2/3 stage's wire capacitance per net from a "
                                     "C extraction (Magic's flat SPICE).")
    parser.add_argument("extraction", nargs="?", default=SOURCE, help="extracted netlist of dobet_core")
    parser.add_argument("--prefix", default=PREFIX, help="flat name prefix of the stage's inner nets")
    parser.add_argument("--out", default=str(TABLE), help="wire table to write")
    args = parser.parse_args(argv)
    try:
        document = table_for(args.extraction, args.prefix)
        check(document)
    except WireError as error:
        print(f"wires: error: {error}", file=sys.stderr)
        return 1
    for net, value in document["nets_f"].items():
        print(f"wires: {net:6s} {value * 1e15:7.2f} fF")
    Path(args.out).write_text(json.dumps(document, indent=1) + "\n")
    print(f"wires: {len(document['nets_f'])} nets from {document['capacitor_cards']} capacitor cards; "
          f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
