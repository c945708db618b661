"""Counter output delays from the kit's Liberty"""

import os
import re
import sys
from pathlib import Path

import numpy as np

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
PREFIX = "sky130_fd_sc_hd__"

# Liberty corners by supply
# At the low supply the slower temperature is kept (late mc), at the high
# supply the faster one (early mc), so the fit spans the whole mc window.
CORNERS = {
    1.60: ("ss_100C_1v60", "ss_n40C_1v60", max),
    1.80: ("tt_025C_1v80", "tt_025C_1v80", max),
    1.95: ("ff_100C_1v95", "ff_n40C_1v95", min),
}

# Representative slews (ns) and loads (pF)
FP_SLEW = 0.10
FLOPS = 13
CLOCK_WIRE = 0.010
FLOP_WIRE = 0.005
PORT_WIRE = 0.010

# Liberty slews run from 20 % to 80 % of the swing
SLEW_SHARE = 0.6


def cell_text(text, cell):
    """The body of one cell group, found by matching braces."""
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(PREFIX + cell)}"?\s*\)\s*\{{', text)
    if not match:
        raise SystemExit(f"{cell}: not in the library")
    depth, position = 1, match.end()
    while depth:
        brace = re.compile(r"[{}]").search(text, position)
        depth += 1 if brace[0] == "{" else -1
        position = brace.end()
    return text[match.end():position - 1]


def groups(text, kind):
    """Each top-level group of one kind in text, as (argument, body)."""
    found, position = [], 0
    pattern = re.compile(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{")
    while match := pattern.search(text, position):
        depth, end = 1, match.end()
        while depth:
            brace = re.compile(r"[{}]").search(text, end)
            depth += 1 if brace[0] == "{" else -1
            end = brace.end()
        found.append((match[1], text[match.end():end - 1]))
        position = end
    return found


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def table(body, name):
    """A 2-D table as (slew index, load index, values)."""
    (_, group), = [entry for entry in groups(body, name)]
    first = numbers(re.search(r"index_1\s*\(([^)]*)\)", group)[1])
    second = numbers(re.search(r"index_2\s*\(([^)]*)\)", group)[1])
    values = numbers(re.search(r"values\s*\((.*?)\)\s*;", group, re.S)[1])
    return np.array(first), np.array(second), np.array(values).reshape(len(first), len(second))


def lookup(entry, slew, load):
    """Bilinear interpolation, extrapolating linearly past the grid."""
    first, second, values = entry
    row = min(max(np.searchsorted(first, slew) - 1, 0), len(first) - 2)
    column = min(max(np.searchsorted(second, load) - 1, 0), len(second) - 2)
    across = (slew - first[row]) / (first[row + 1] - first[row])
    down = (load - second[column]) / (second[column + 1] - second[column])
    corner = values[row:row + 2, column:column + 2]
    return float((1 - across) * ((1 - down) * corner[0, 0] + down * corner[0, 1])
                 + across * ((1 - down) * corner[1, 0] + down * corner[1, 1]))


def arc(text, cell, output, related, timing_type):
    """The timing group of one arc of one cell."""
    for name, body in groups(cell_text(text, cell), "pin"):
        if name != output:
            continue
        for _, timing in groups(body, "timing"):
            if re.search(rf'related_pin\s*:\s*"{related}"', timing) and \
                    re.search(rf'timing_type\s*:\s*"{timing_type}"', timing):
                return timing
    raise SystemExit(f"{cell}: no arc {related} to {output} ({timing_type})")


def capacitance(text, cell, pin):
    for name, body in groups(cell_text(text, cell), "pin"):
        if name == pin:
            return float(re.search(r"\bcapacitance\s*:\s*([\d.eE+-]+)", body)[1])
    raise SystemExit(f"{cell}: no pin {pin}")


def path_delays(corner):
    """Delay and output slew of clkbuf_4, dfrtp_1 and buf_2, for mc rising and falling."""
    text = (LIBRARY / f"{PREFIX}{corner}.lib").read_text()
    clock = arc(text, "clkbuf_4", "X", "A", "combinational")
    flop = arc(text, "dfrtp_1", "Q", "CLK", "rising_edge")
    buffer = arc(text, "buf_2", "X", "A", "combinational")

    # Load each stage
    clock_load = FLOPS * capacitance(text, "dfrtp_1", "CLK") + CLOCK_WIRE
    flop_load = capacitance(text, "buf_2", "A") + FLOP_WIRE
    port_load = capacitance(text, "buf_2", "A") + PORT_WIRE

    # Chain the slews through the three stages
    clock_delay = lookup(table(clock, "cell_rise"), FP_SLEW, clock_load)
    clock_slew = lookup(table(clock, "rise_transition"), FP_SLEW, clock_load)
    result = {}
    for edge in ("rise", "fall"):
        flop_delay = lookup(table(flop, f"cell_{edge}"), clock_slew, flop_load)
        flop_slew = lookup(table(flop, f"{edge}_transition"), clock_slew, flop_load)
        buffer_delay = lookup(table(buffer, f"cell_{edge}"), flop_slew, port_load)
        buffer_slew = lookup(table(buffer, f"{edge}_transition"), flop_slew, port_load)
        result[edge] = (clock_delay, flop_delay, buffer_delay, buffer_slew)
    return result


def quadratic(points):
    """Coefficients a, b, c of a + b (v - 1.8) + c (v - 1.8)^2 through three points."""
    supplies = np.array(list(points)) - 1.8
    matrix = np.vstack([np.ones(3), supplies, supplies ** 2]).T
    return np.linalg.solve(matrix, np.array(list(points.values())))


def main():
    print(f"fp slew {FP_SLEW} ns, {FLOPS} clock pins + {CLOCK_WIRE * 1e3:g} fF, "
          f"flop load buf_2 A + {FLOP_WIRE * 1e3:g} fF, port load buf_2 A + {PORT_WIRE * 1e3:g} fF")
    print(f"{'corner':14s} {'edge':4s} {'clkbuf_4':>9s} {'dfrtp_1':>8s} {'buf_2':>7s} {'sum':>7s} {'slew':>7s}  (ns)")
    delays, bridges, ramps = {}, {}, {}
    for supply, (first, second, pick) in CORNERS.items():
        sums, parts, slews = {}, {}, {}
        for corner in dict.fromkeys((first, second)):
            for edge, (clock, flop, buffer, slew) in path_delays(corner).items():
                total = clock + flop + buffer
                print(f"{corner:14s} {edge:4s} {clock:9.3f} {flop:8.3f} {buffer:7.3f} {total:7.3f} {slew:7.3f}")
                sums.setdefault(corner, []).append(total)
                parts.setdefault(corner, []).append(flop + buffer)
                slews.setdefault(corner, []).append(slew)
            sys.stdout.flush()

        # Average the two edges, then pick the corner
        chosen = pick(sums, key=lambda corner: np.mean(sums[corner]))
        delays[supply] = float(np.mean(sums[chosen]))
        bridges[supply] = float(np.mean(parts[chosen]))
        ramps[supply] = float(np.mean(slews[chosen])) / SLEW_SHARE
        print(f"  {supply:.2f} V: {chosen}, mean delay {delays[supply]:.3f} ns, "
              f"full-swing ramp {ramps[supply]:.3f} ns")

    # Fit against the supply
    # The benches simulate the root clkbuf_4 as transistors, so the d_cosim
    # bridge carries only the flop and its output buffer (bridge_delay).
    fits = (("counter_delay", delays), ("bridge_delay", bridges), ("counter_ramp", ramps))
    for name, points in fits:
        a, b, c = quadratic(points)
        print(f"{name} = {a:.4f} + {b:.4f}*(vddd-1.8) + {c:.4f}*(vddd-1.8)^2 ns")
        for supply in (1.62, 1.8, 1.98):
            print(f"  at {supply:.2f} V: {a + b * (supply - 1.8) + c * (supply - 1.8) ** 2:.3f} ns")


if __name__ == "__main__":
    main()
