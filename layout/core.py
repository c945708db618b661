"""Layout of dobet_core: input buffer and 8/9 prescaler, drawn with gdstk."""

import math
import sys
from pathlib import Path

import gdstk

# GDS layers (sky130A layer map)
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, RPM, POLYRES = (93, 44), (94, 20), (95, 20), (86, 20), (66, 13)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
METAL = {1: M1, 2: M2, 3: M3, 4: M4}

# Dimensions in um, to the rules of sky130A's KLayout and Magic decks
PITCH = 0.48        # contact column pitch at l = 0.15: licon 0.17, 2 x 0.08 to the gate, gate 0.15
TRACK = 0.48        # met2 track pitch in the channel (0.28 wide, 0.2 apart)
FEED = 0.8          # met4 feed pitch at the middle of the channel (0.4 wide)
H_N, H_P = 2.0, 2.1  # tallest finger of the nfet and pfet rows
Y_ND = 0.80         # bottom of the nfet diffusions (vss rail 0..0.48, tap 0.035..0.445)
PAD = 0.46          # gate contact above the diffusion: 0.13 poly end, 0.33 pad
OVER = 0.05         # a stack's pad over its own diffusion sits this much higher
STACK_SPACE = 0.66  # a stack's last pad to the next device's gate pad: npc.2 between their npc


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on the 5 nm grid."""
    x0, x1, y0, y1 = snap(min(x0, x1)), snap(max(x0, x1)), snap(min(y0, y1)), snap(max(y0, y1))
    assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, bottom, top):
    """Cuts and landing pads from metal bottom to metal top (1 = met1 ... 4 = met4) at (x, y)."""
    for level in range(bottom, top):
        cut, size, lower, upper = {1: (VIA1, 0.15, (0.26, 0.32), (0.26, 0.32)),
                                   2: (VIA2, 0.2, (0.28, 0.37), (0.33, 0.33)),
                                   3: (VIA3, 0.2, (0.32, 0.38), (0.33, 0.33))}[level]
        square(cell, cut, x, y, size)
        for layer, (w, h) in ((METAL[level], lower), (METAL[level + 1], upper)):
            box(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)



def cuts(length, size, space, margin):
    """Centres of as many cuts as fit in length, centred, with margin at both ends."""
    count = max(1, int((length - 2 * margin - size) / (size + space) + 1e-9) + 1)
    first = snap((length - (count - 1) * (size + space)) / 2)
    return [first + n * (size + space) for n in range(count)]


# ---------------------------------------------------------------- primitives

_cells = {}


def gate_pad(cell, x, y, poly=True):
    """A gate's contact at (x, y): its poly pad (left out where a poly bar already covers it),
    licon, npc, li, mcon and met1."""
    if poly:
        box(cell, POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    square(cell, LICON, x, y, 0.17)
    square(cell, NPC, x, y, 0.37)
    box(cell, LI, x - 0.085, y - 0.205, x + 0.085, y + 0.205)
    square(cell, MCON, x, y, 0.17)
    box(cell, M1, x - 0.13, y - 0.165, x + 0.13, y + 0.165)


def contact_column(cell, x, spots, low, high):
    """A diffusion contact column at x: licons at spots, li and met1 from low to high, mcons between."""
    for y in spots:
        square(cell, LICON, x, y, 0.17)
    box(cell, LI, x - 0.085, low, x + 0.085, high)
    for y in cuts(high - low, 0.17, 0.19, 0.06):
        square(cell, MCON, x, low + y, 0.17)
    box(cell, M1, x - 0.13, low, x + 0.13, high)


def mos(kind, w, l, nf):
    """A MOSFET of nf fingers of w/nf, drawn as an nfet with its gate contact above the diffusion.

    Local frame: gate column at x = 0, diffusion from y = 0 to y = w/nf, contact columns at
    x = (k+1) * pitch (k = 0 .. nf), sources on even columns. Implants and wells come with the row.
    Returns (cell, finger width, column x list, pad centre y, column y range).
    """
    wf = snap(w / nf)
    # a finger off the 5 nm grid is snapped: the drawn width stays within 0.5 % (LVS allows 1 %)
    assert abs(wf * nf - w) <= 0.005 * w and 0.42 <= wf <= (H_N if kind == "n" else H_P) + 1e-9, (kind, w, nf)
    pitch = max(PITCH, snap(0.33 + l))
    name = f"{kind}fet_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
    columns = [(k + 1) * pitch for k in range(nf + 1)]
    pad_y = wf + 0.13 + 0.165
    li = (cuts(wf, 0.17, 0.17, 0.06)[0] - 0.085 - 0.1, cuts(wf, 0.17, 0.17, 0.06)[-1] + 0.085 + 0.1)
    if name not in _cells:
        cell = _cells[name] = gdstk.Cell(name)
        box(cell, DIFF, columns[0] - 0.145, 0, columns[-1] + 0.145, wf)
        for k in range(nf):
            box(cell, POLY, columns[k] + 0.165, -0.13, columns[k + 1] - 0.165, pad_y + 0.165)
        box(cell, POLY, -0.165, pad_y - 0.165, columns[-1] - 0.165, pad_y + 0.165)   # gate bar and pad
        gate_pad(cell, 0, pad_y, poly=False)
        for x in columns:
            contact_column(cell, x, cuts(wf, 0.17, 0.17, 0.06), li[0], li[1])
    return _cells[name], wf, columns, pad_y, li


def stack(kind, w, l, count, contacted=False):
    """count MOSFETs of width w in series on one diffusion.

    Local frame as mos(): the first gate's pad at x = 0, the end contacts at columns[0] and
    columns[-1]; the last gate's pad lies right of the second end, the gates between have their
    pads straight above them. Without contacts between the gates (the default) they sit 0.54 apart
    and the inner nodes are bare diffusion; contacted (two devices only) the inner node gets a
    contact column. Returns (cell, width, columns, gate pad x list, pad centre y, column y range).
    """
    wf = snap(w)
    assert 0.42 <= wf <= (H_N if kind == "n" else H_P) + 1e-9 and count >= 2 and l == 0.15, (kind, w, count)
    assert not contacted or count == 2, "a contacted stack has two devices"
    first = PITCH
    step = PITCH if contacted else 0.54
    gates = [first + 0.24 + k * step for k in range(count)]
    columns = [first] + ([first + PITCH] if contacted else []) + [snap(gates[-1] + 0.24)]
    pads = [0.0] + gates[1:-1] + [snap(columns[-1] + PITCH)]
    pad_y = wf + 0.13 + 0.165
    li = (cuts(wf, 0.17, 0.17, 0.06)[0] - 0.085 - 0.1, cuts(wf, 0.17, 0.17, 0.06)[-1] + 0.085 + 0.1)
    name = f"{kind}stack{count}{'c' if contacted else ''}_w{w:g}".replace(".", "p")
    if name not in _cells:
        cell = _cells[name] = gdstk.Cell(name)
        box(cell, DIFF, columns[0] - 0.145, 0, columns[-1] + 0.145, wf)
        for x in gates:
            box(cell, POLY, x - 0.075, -0.13, x + 0.075, pad_y + 0.165)
        # the end gates reach their pads by a bar over the end contact
        box(cell, POLY, -0.165, pad_y - 0.165, gates[0] + 0.075, pad_y + 0.165)
        box(cell, POLY, gates[-1] - 0.075, pad_y - 0.165, pads[-1] + 0.165, pad_y + 0.165)
        for x in pads:
            # a pad over the diffusion keeps its contact 0.235 off it (licon.9)
            y = pad_y + (OVER if x in gates else 0)
            if x in gates:
                box(cell, POLY, x - 0.075, pad_y, x + 0.075, y + 0.165)
            gate_pad(cell, x, y)
        for x in columns:
            contact_column(cell, x, cuts(wf, 0.17, 0.17, 0.06), li[0], li[1])
    return _cells[name], wf, columns, pads, pad_y, li


def stack2(kind, w, l, count):
    """Two mirrored copies of a bare count-high stack of width w/2 each, on one diffusion.

    The outer ends (columns[0] and columns[2]) are the stack's first node, the shared middle
    (columns[1]) its last, which must be a rail: the two gates beside it share one pad above it.
    The outer gates reach pads beyond the outer ends, the gates between have pads above them.
    Returns (cell, finger width, columns, [(pad x, gate index)], pad centre y, column y range).
    """
    wf = snap(w / 2)
    assert abs(2 * wf - w) < 1e-6 and 0.42 <= wf <= (H_N if kind == "n" else H_P) + 1e-9 and count >= 2 and l == 0.15, (kind, w, count)
    left = PITCH
    gates_left = [left + 0.24 + k * 0.54 for k in range(count)]
    centre = snap(gates_left[-1] + 0.24)
    gates_right = [centre + 0.24 + (count - 1 - k) * 0.54 for k in range(count)]
    right = snap(gates_right[0] + 0.24)
    columns = [left, centre, right]
    pads = [(0.0, 0), (snap(right + PITCH), 0), (centre, count - 1)]
    pads += [(x, k) for k in range(1, count - 1) for x in (gates_left[k], gates_right[k])]
    pad_y = wf + 0.13 + 0.165
    li = (cuts(wf, 0.17, 0.17, 0.06)[0] - 0.085 - 0.1, cuts(wf, 0.17, 0.17, 0.06)[-1] + 0.085 + 0.1)
    name = f"{kind}stack{count}x2_w{w:g}".replace(".", "p")
    if name not in _cells:
        cell = _cells[name] = gdstk.Cell(name)
        box(cell, DIFF, left - 0.145, 0, right + 0.145, wf)
        for x in gates_left + gates_right:
            box(cell, POLY, x - 0.075, -0.13, x + 0.075, pad_y + 0.165)
        # outer gates reach their pads over the outer ends, the inner two meet over the middle
        box(cell, POLY, -0.165, pad_y - 0.165, gates_left[0] + 0.075, pad_y + 0.165)
        box(cell, POLY, gates_right[0] - 0.075, pad_y - 0.165, right + PITCH + 0.165, pad_y + 0.165)
        box(cell, POLY, gates_left[-1] - 0.075, pad_y - 0.165, gates_right[-1] + 0.075, pad_y + 0.165)
        for x, index in pads:
            # a pad over the diffusion keeps its contact 0.235 off it (licon.9)
            y = pad_y + (OVER if left < x < right else 0)
            if left < x < right:
                box(cell, POLY, x - 0.075, pad_y, x + 0.075, y + 0.165)
            gate_pad(cell, x, y)
        for x in columns:
            # the middle's contacts stop short of the shared pad above them (li.3, m1.2)
            height = wf if x != centre else wf - 0.3
            spots = cuts(height, 0.17, 0.17, 0.06)
            contact_column(cell, x, spots, spots[0] - 0.185, spots[-1] + 0.185)
    return _cells[name], wf, columns, pads, pad_y, li


def mim(w, l):
    """cap_mim_m3_1 of w x l: capm on a met3 bottom plate, met4 top plate through a via3 array.

    Local frame: capm from (0, 0) to (w, l). The bottom plate reaches 0.14 past capm (capm.3), and
    0.74 on the left, where via2 reach it 0.3 from capm (capm.8).
    """
    name = f"mim_{w:g}x{l:g}".replace(".", "p")
    if name not in _cells:
        cell = _cells[name] = gdstk.Cell(name)
        box(cell, CAPM, 0, 0, w, l)
        box(cell, M3, -0.74, -0.14, w + 0.14, l + 0.14)
        box(cell, M4, 0.2, 0.2, w - 0.2, l - 0.2)
        for x in cuts(w, 0.2, 0.2, 0.4):
            for y in cuts(l, 0.2, 0.2, 0.4):
                square(cell, VIA3, x, y, 0.2)
    return _cells[name]


def res_segment(length):
    """One straight res_high_po_0p35 of body length: p+ poly 0.35 wide, 2.08 um heads with a
    0.19 x 2.0 licon slot each, li1 over the heads. Local frame: body from y = 0 to length, x = 0 centre."""
    name = f"rhpo0p35_l{length:g}".replace(".", "p")
    if name not in _cells:
        cell = _cells[name] = gdstk.Cell(name)
        box(cell, POLY, -0.175, -2.08, 0.175, length + 2.08)
        box(cell, POLYRES, -0.175, 0, 0.175, length)
        for y0 in (-2.0, length):
            box(cell, LICON, -0.095, y0, 0.095, y0 + 2.0)
        for y0, y1 in ((-2.08, 0.08), (length - 0.08, length + 2.08)):
            box(cell, LI, -0.175, y0, 0.175, y1)
    return _cells[name]


def resistor(cell, x0, y0, length, segments, pitch=0.6):
    """res_high_po_0p35 of total length in series segments, left to right from x0, bodies from y0.

    Heads are joined alternately at the top and the bottom with li1. rpm, npc and psdm cover all.
    Returns the two ends' head centres: the first segment's bottom and the last segment's free head.
    """
    each = snap(length / segments)
    assert abs(each * segments - length) < 1e-6, "choose segments that divide the length on the grid"
    seg = res_segment(each)
    xs = [x0 + n * pitch for n in range(segments)]
    for x in xs:
        cell.add(gdstk.Reference(seg, (x, y0)))
    for n in range(segments - 1):
        y = y0 + each + 1.6 if n % 2 == 0 else y0 - 2.08
        box(cell, LI, xs[n] - 0.175, y, xs[n + 1] + 0.175, y + 0.48)
    box(cell, RPM, xs[0] - 0.375, y0 - 2.28, xs[-1] + 0.375, y0 + each + 2.28)  # 0.2 past the poly, 1.27 wide at least
    box(cell, NPC, xs[0] - 0.27, y0 - 2.175, xs[-1] + 0.27, y0 + each + 2.175)
    box(cell, PSDM, xs[0] - 0.285, y0 - 2.19, xs[-1] + 0.285, y0 + each + 2.19)
    ends = [(xs[0], y0 - 1.0), (xs[-1], y0 + each + 1.0 if segments % 2 else y0 - 1.0)]
    for x, y in ends:   # mcons and a met1 strip on each free head, and a via stack up to met3
        for dy in (-0.54, -0.18, 0.18, 0.54):
            square(cell, MCON, x, y + dy, 0.17)
        box(cell, M1, x - 0.145, y - 0.7, x + 0.145, y + 0.7)
        via(cell, x, y, 1, 3)
    return ends


# ---------------------------------------------------------------- the row and its channel

class Row:
    """Vertical plan shared by every block: rails, device rows, channel tracks, feeds.

    One row for the whole core: substrate taps and vss on met1 at the bottom, the nfets above them,
    a routing channel, the pfets and the n-well taps with vdd on met1 at the top. In the channel
    each net has a met2 track below the middle for its nfet terminals and one above for its pfet
    terminals, joined by a met3 bridge; met4 feeds join blocks at the middle of the channel.
    """

    def __init__(self, lower, upper, feeds):
        self.lower, self.upper, self.feeds = lower, upper, feeds
        self.y_lo0 = snap(Y_ND + H_N + PAD + 0.3)                 # lowest nfet-side track
        self.y_mid = snap(self.y_lo0 + (lower - 0.5) * TRACK)     # between the two halves
        self.y_up0 = snap(self.y_mid + (upper - 0.5) * TRACK)     # highest pfet-side track
        self.y_pt = snap(self.y_up0 + 0.3 + PAD + H_P)            # top of the pfet diffusions
        self.top = snap(self.y_pt + Y_ND)                         # top of the vdd rail
        band = (feeds - 1) / 2 * FEED + 0.2
        self.band = (self.y_mid - band, self.y_mid + band)
        assert band + 0.2 < min(lower, upper) * TRACK, "more feeds than the channel holds"

    def track(self, half, index):
        assert 0 <= index < (self.lower if half == "n" else self.upper), (half, index)
        return self.y_lo0 + index * TRACK if half == "n" else self.y_up0 - index * TRACK

    def feed(self, index):
        return snap(self.y_mid + (index - (self.feeds - 1) / 2) * FEED)

    def rails(self, cell, x0, x1):
        """Rails, tap strips, implants and n-well from x0 to x1; blocks abut and these merge. The
        implants reach 0.125 um past x0 and x1, so that the row's outer ends enclose the tap strips
        (nsd.5a, psd.5a), and the n-well 0.2 past them."""
        end = 0.125   # n/psdm enclosure of diffusion and tap
        for y0, tap_implant, dev_implant, sign in ((0, PSDM, NSDM, 1), (self.top, NSDM, PSDM, -1)):
            box(cell, M1, x0, y0, x1, y0 + sign * 0.48)
            box(cell, TAP, x0, y0 + sign * 0.035, x1, y0 + sign * 0.445)
            box(cell, LI, x0 + 0.1, y0 + sign * 0.075, x1 - 0.1, y0 + sign * 0.405)
            for x in cuts(x1 - x0, 0.17, 0.31, 0.07):
                square(cell, LICON, x0 + x, y0 + sign * 0.24, 0.17)
                square(cell, MCON, x0 + x, y0 + sign * 0.24, 0.17)
            box(cell, tap_implant, x0 - end, y0 - sign * 0.09, x1 + end, y0 + sign * 0.57)
            edge = Y_ND if sign > 0 else self.top - Y_ND
            height = H_N if sign > 0 else H_P
            box(cell, dev_implant, x0 - end, y0 + sign * 0.57, x1 + end, edge + sign * (height + end))
        box(cell, NWELL, x0 - 0.2, self.y_pt - H_P - 0.3, x1 + 0.2, self.top + 0.2)  # 0.18 past the taps


class Block:
    """One block: its passives at the left, then its devices in two rows, met2 tracks and met3
    bridges, drawn into one cell.

    devices: (name, type, ...) with type
      "n" / "p": w, l, fingers, drain, gate, source[, True to put the drain first]
      "mim": w, l, top plate net, bottom plate net (cap_mim_m3_1)
      "res": length, segments, net of the first end, net of the second (res_high_po_0p35)
    and ("gap", "n" or "p", columns) skips columns in that row before the next device.
    tracks: {net: (nfet-side track, pfet-side track, bridge anchor)}, None where a net has no such
    track or bridge. An anchor is "device.g", ".d" or ".s" (its first such column), or a tuple of
    them (their midpoint). Passives join the nfet-side track of a net where it has one.
    """

    def __init__(self, name, row, tracks):
        self.cell, self.row, self.tracks = gdstk.Cell(name), row, tracks
        self.points = {}      # (net, half) -> [(x, y from, "m1" column / "m3" column / "via2" only)]
        self.anchor = {}      # "device.g" / "device.s" / "device.d" -> x
        self.bridges = {}     # net -> x of its met3 bridge
        self.labels = {}      # port net -> (x, y, layer) for a label in the top cell
        self.track_middle = {}  # net -> (x, y) on its first met2 track, where the top cell may name it
        self.rail_columns = {}  # (rail, half) -> [(x, y)] of the rail's device columns in that half
        self.x_rows = 0.0

    def half(self, net):
        lo, up, _ = self.tracks[net]
        return ("n", lo) if lo is not None else ("p", up)

    def place(self, devices):
        """Passives from the left, then each device (or series stack) on its own diffusion, its gate
        contact on the channel side, with a tied-off dummy at each end of a row."""
        x = 0.0
        for name, kind, *rest in devices:
            if kind == "mim":
                x = self.mim(x, *rest)
            elif kind == "res":
                x = self.res(x, *rest)
        self.x_rows = snap(x)
        self.next = {"n": self.x_rows + PITCH, "p": self.x_rows + PITCH}
        for kind in "np":
            row = [d for d in devices if d[1] == kind and d[0] != "gap"]
            if not row:
                continue
            rail = "vss" if kind == "n" else "vdd"
            first, last = row[0], row[-1]   # dummies at both ends, as wide as their neighbours' fingers
            assert first[4] not in ("stack", "stack2") and last[4] not in ("stack", "stack2"), "a stack must not end a row"
            row = ([("dummy", kind, mos(kind, *first[2:5])[1], first[3], 1, rail, rail, rail)] + row
                   + [("dummy", kind, mos(kind, *last[2:5])[1], last[3], 1, rail, rail, rail)])
            gaps = {devices[n + 1][0]: d[2] for n, d in enumerate(devices[:-1]) if d[0] == "gap" and d[1] == kind}
            for name, _, w, l, nf, *nets in row:
                self.next[kind] += gaps.get(name, 0) * PITCH
                if nf == "stack":
                    self.stack(name, kind, w, l, *nets)
                elif nf == "stack2":
                    self.stack2(name, kind, w, l, *nets)
                else:
                    drain, gate, source, *flip = nets
                    self.device(name, kind, w, l, nf, drain, gate, source, bool(flip and flip[0]))

    def mim(self, x, w, l, top, bottom):
        """A MIM at x: tab and bottom via2 on its left, top plate out on met4 to a via stack on its right.

        The met2 tracks run under its bottom plate."""
        row, x_cap = self.row, x + 0.74
        y_cap = snap(row.y_mid - l / 2)
        self.cell.add(gdstk.Reference(mim(w, l), (x_cap, y_cap)))
        x_pad = x_cap + w + 1.54                 # capm.11: other met3 1.34 from capm
        half, index = self.half(top)
        y = row.track(half, index)
        assert y_cap + 0.4 < y < y_cap + l - 0.4, f"{self.cell.name}: track of {top} misses its MIM's top plate"
        box(self.cell, M4, x_cap + w - 0.6, y - 0.2, x_pad + 0.2, y + 0.2)
        square(self.cell, VIA3, x_pad, y, 0.2)
        self.points.setdefault((top, half), []).append((x_pad, y, "m3"))
        if bottom in self.tracks:
            half, index = self.half(bottom)
            y = row.track(half, index)
            assert y_cap + 0.2 < y < y_cap + l - 0.2, f"{self.cell.name}: track of {bottom} misses its MIM's tab"
            self.points.setdefault((bottom, half), []).append((x_cap - 0.4, y, "via2"))
        self.labels.setdefault(bottom, (x_cap - 0.4, row.y_mid, M3))
        return x_pad + 0.2 + 1.6

    def res(self, x, length, segments, first, second):
        """A resistor at x; met3 stubs join its ends to their nets' tracks."""
        each = snap(length / segments)
        ends = resistor(self.cell, x + 0.375, snap(self.row.y_mid - each / 2), length, segments)
        for (x_end, y_end), net in zip(ends, (first, second)):
            self.points.setdefault((net, self.half(net)[0]), []).append((x_end, y_end, "m3"))
        return x + 0.375 + (segments - 1) * 0.6 + 0.375 + 1.6

    def device(self, name, kind, w, l, nf, drain, gate, source, flip):
        cell, wf, columns, pad_y, li = mos(kind, w, l, nf)
        x = self.next[kind]
        self.next[kind] = x + columns[-1] + PITCH
        if kind == "n":
            self.cell.add(gdstk.Reference(cell, (x, Y_ND)))
            y_of = lambda y: Y_ND + y
        else:
            self.cell.add(gdstk.Reference(cell, (x, self.row.y_pt), x_reflection=True))
            y_of = lambda y: self.row.y_pt - y
        nets = [source if k % 2 == 0 else drain for k in range(nf + 1)]
        if flip:
            nets.reverse()
        self.terminal(kind, x, y_of(pad_y), gate)
        self.anchor.setdefault(f"{name}.g", x)
        for column, net in zip(columns, nets):
            self.terminal(kind, x + column, y_of((li[0] + li[1]) / 2), net)
            self.anchor.setdefault(f"{name}.{'d' if net == drain else 's'}", x + column)

    def stack(self, names, kind, w, l, end, gates, other, inner=None):
        """Devices names in series on one diffusion: end, then a gate each, then other; inner
        names the contacted node between two devices (None leaves it bare)."""
        cell, wf, columns, pads, pad_y, li = stack(kind, w, l, len(gates), inner is not None)
        x = self.next[kind]
        self.next[kind] = snap(x + pads[-1] + STACK_SPACE)
        if kind == "n":
            self.cell.add(gdstk.Reference(cell, (x, Y_ND)))
            y_of = lambda y: Y_ND + y
        else:
            self.cell.add(gdstk.Reference(cell, (x, self.row.y_pt), x_reflection=True))
            y_of = lambda y: self.row.y_pt - y
        for name, gate, pad in zip(names, gates, pads):
            self.terminal(kind, x + pad, y_of(pad_y), gate)
            self.anchor.setdefault(f"{name}.g", x + pad)
        ends = [(columns[0], end, names[0]), (columns[-1], other, names[-1])]
        if inner is not None:
            ends.append((columns[1], inner, names[0]))
        for column, net, name in ends:
            self.terminal(kind, x + column, y_of((li[0] + li[1]) / 2), net)
            self.anchor.setdefault(f"{name}.e", x + column)

    def stack2(self, names, kind, w, l, outer, gates, middle):
        """Devices names in series, outer end first, drawn as two mirrored fingers about middle."""
        assert middle == ("vss" if kind == "n" else "vdd"), "a mirrored stack shares its middle with the rail"
        cell, wf, columns, pads, pad_y, li = stack2(kind, w, l, len(gates))
        x = self.next[kind]
        self.next[kind] = snap(x + pads[1][0] + STACK_SPACE)
        if kind == "n":
            self.cell.add(gdstk.Reference(cell, (x, Y_ND)))
            y_of = lambda y: Y_ND + y
        else:
            self.cell.add(gdstk.Reference(cell, (x, self.row.y_pt), x_reflection=True))
            y_of = lambda y: self.row.y_pt - y
        for pad, index in pads:
            self.terminal(kind, x + pad, y_of(pad_y), gates[index])
            self.anchor.setdefault(f"{names[index]}.g", x + pad)
        for column, net, name in ((columns[0], outer, names[0]), (columns[1], middle, names[-1]), (columns[2], outer, names[0])):
            self.terminal(kind, x + column, y_of((li[0] + li[1]) / 2), net)
            self.anchor.setdefault(f"{name}.e", x + column)

    def terminal(self, kind, x, y, net):
        """A met1 column from a contact to its rail, or to its net's track in this half."""
        rail = {"n": ("vss", 0.0), "p": ("vdd", self.row.top)}[kind]
        if net == rail[0]:
            box(self.cell, M1, x - 0.13, y, x + 0.13, rail[1])
            if net in self.tracks:   # a rail with a track: the column nearest the track's users ties it (wire)
                self.rail_columns.setdefault((net, kind), []).append((x, y))
        elif net in ("vss", "vdd") and (net not in self.tracks or self.tracks[net][0 if kind == "n" else 1] is None):
            raise ValueError(f"{self.cell.name}: a {kind}fet terminal on {net} with no {kind} track for it")
        else:
            self.points.setdefault((net, kind), []).append((x, y, "m1"))

    def wire(self):
        row, met3 = self.row, []
        # a rail's track (a passive's end, or a device of the other half on this rail) meets the
        # rail at its nearest device column
        for (net, half), columns in self.rail_columns.items():
            lo, up, anchor = self.tracks[net]
            if (lo if half == "n" else up) is None:
                continue
            users = [x for x, _, _ in self.points.get((net, half), [])]
            if anchor is not None:
                users.append(sum(self.anchor[one] for one in anchor) / len(anchor) if isinstance(anchor, tuple) else self.anchor[anchor])
            if not users:
                continue
            centre = sum(users) / len(users)
            x, y = min(columns, key=lambda column: abs(column[0] - centre))
            self.points.setdefault((net, half), []).append((x, y, "m1"))
        for (net, half) in self.points:
            assert net in self.tracks and self.tracks[net][0 if half == "n" else 1] is not None, \
                f"{self.cell.name}: no {half} track for {net}"
        for net, (lo, up, anchor) in self.tracks.items():
            if anchor is not None:
                x = snap(sum(self.anchor[one] for one in anchor) / len(anchor)) if isinstance(anchor, tuple) else self.anchor[anchor]
                self.bridges[net] = x
                ys = [row.track("n", lo)] * (lo is not None) + [row.track("p", up)] * (up is not None) + list(row.band)
                met3.append((net, x, min(ys) - 0.165, max(ys) + 0.165))
            for half, index in (("n", lo), ("p", up)):
                if index is None:
                    continue
                y, points = row.track(half, index), self.points.get((net, half), [])
                ends = [x for x, _, _ in points] + ([self.bridges[net]] if net in self.bridges else [])
                assert ends, f"{self.cell.name}: track for {net} ({half}) with nothing on it"
                box(self.cell, M2, min(ends) - 0.19, y - 0.14, max(ends) + 0.19, y + 0.14)
                self.track_middle.setdefault(net, (snap((min(ends) + max(ends)) / 2), y))
                for x, y_from, kind in points:
                    if kind == "m1":
                        square(self.cell, VIA1, x, y, 0.15)
                        box(self.cell, M1, x - 0.13, y_from, x + 0.13, y + (0.16 if half == "n" else -0.16))
                    else:
                        square(self.cell, VIA2, x, y, 0.2)
                    if kind == "m3":
                        low, high = min(y, y_from) - 0.19, max(y, y_from) + 0.19
                        met3.append((net, x, low, max(high, low + 0.8)))   # met3.6: 0.24 um2 at least
                if net in self.bridges:
                    square(self.cell, VIA2, self.bridges[net], y, 0.2)
        for net, x, low, high in met3:
            box(self.cell, M3, x - 0.165, low, x + 0.165, high)
        self.check(met3)

    def check(self, met3):
        """Two nets on one track must not touch, nor met3 columns of two nets come within 0.3 (met3.2)."""
        spans = {}
        for net, (lo, up, _) in self.tracks.items():
            for half, index in (("n", lo), ("p", up)):
                xs = [x for x, _, _ in self.points.get((net, half), [])] + ([self.bridges[net]] if net in self.bridges else [])
                if index is not None:
                    for other, (a, b) in spans.get((half, index), {}).items():
                        assert min(xs) - 0.19 > b + 0.19 + 0.14 or max(xs) + 0.19 < a - 0.19 - 0.14, \
                            f"{self.cell.name}: {net} and {other} share {half} track {index}"
                    spans.setdefault((half, index), {})[net] = (min(xs), max(xs))
        for n, (net, x, low, high) in enumerate(met3):
            for other, x2, low2, high2 in met3[n + 1:]:
                if other != net and abs(x - x2) < 0.63 and low < high2 + 0.3 and low2 < high + 0.3:
                    raise AssertionError(f"{self.cell.name}: met3 of {net} and {other} at x = {x:.2f} and {x2:.2f}")

    def finish(self):
        """Rails under the rows; returns the block's width, on the column grid."""
        width = snap(max(self.next.values()) + PITCH)
        self.row.rails(self.cell, self.x_rows, width)
        return width


# ---------------------------------------------------------------- blocks
# Each block lists its devices and the tracks of its nets at the top of its function, so a device
# is one more line there.

def dobet_buf(row):
    """Input MIMs, bias resistors, the pfet mirror, INV1 (split gates), INV2 (a replica) and INV3."""
    devices = [
        # name, type, sizes, nets (see Block)
        # left to right so that the fast nets (stage1, stage2) stay short: the bias resistors and
        # the input MIMs first, then Rf, C2 and C3 next to the inverters
        ("xrref", "res", 25.0, 5, "pm", "vss"),          # segments of 9 um
        ("xrbp", "res", 300.0, 30, "pm", "gp"),          # 0p35 poly in segments of 10 um
        ("xccp", "mim", 12.1, 12.1, "gp", "in"),         # about 300 fF each; bottom plates on the 50 ohm side
        ("xccn", "mim", 12.1, 12.1, "gn", "in"),
        ("xrb2", "res", 150.0, 15, "pm", "gp2"),
        ("xrb3", "res", 150.0, 15, "pm", "gp3"),
        ("xrf", "res", 150.0, 15, "gn", "stage1"),
        ("xc2", "mim", 8.6, 8.6, "stage1", "gp2"),       # about 75 fF; bottom plate on the bias node
        ("xc3", "mim", 8.6, 8.6, "stage2", "gp3"),
        ("xn1", "n", 6.0, 0.15, 4, "stage1", "gn", "vss"),
        ("xn2", "n", 4.0, 0.15, 2, "stage2", "stage1", "vss"),
        ("xn3", "n", 7.2, 0.15, 4, "ck", "stage2", "vss"),
        ("xpm", "p", 1.0, 0.15, 1, "pm", "pm", "vdd"),
        ("xp1", "p", 18.0, 0.15, 10, "stage1", "gp", "vdd"),
        ("xp2", "p", 12.0, 0.15, 6, "stage2", "gp2", "vdd"),
        ("xp3", "p", 12.0, 0.15, 6, "ck", "gp3", "vdd"),
    ]
    tracks = {  # net: (nfet-side track, pfet-side track, bridge)
        "in": (0, None, None),
        "gn": (1, None, None),
        "stage1": (2, 4, "xn2.g"),
        "stage2": (3, 5, "xn3.g"),
        "ck": (4, 6, "xn3.d"),
        "vss": (5, None, None),
        "gp": (None, 0, None),
        "pm": (None, 1, None),
        "gp2": (None, 2, None),
        "gp3": (None, 3, None),
    }
    block = Block("dobet_buf", row, tracks)
    block.place(devices)
    block.wire()
    return block, block.finish()


def netlist_sizes(block, key="w"):
    """Width (or with key "l" length, um) of each transistor of a block, as its netlist in spice/ carries it."""
    sizes = {}
    path = Path(__file__).resolve().parent.parent / "spice" / f"{block}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "sky130_fd_pr__" in line and "fet_" in line:
            sizes[words[0].lower()] = float(dict(w.split("=") for w in words if "=" in w)[key])
    return sizes


def dobet_div23(row):
    """E-TSPC divide-by-2/3 and its modulus retiming flip-flop, widths from the netlist.

    The second flip-flop sits at the left, next to the buffer, so that q2 and the ck feed stay
    short; the first flip-flop's output q1 runs only to its inverter, and FFm sits at the right
    end beside the /2 stages whose outputs it decodes."""
    size, length = netlist_sizes("dobet_div23"), netlist_sizes("dobet_div23", "l")

    def dev(name, kind, fingers, drain, gate, source, flip=False):
        # as many fingers as the row's height needs, at least those asked for
        fingers = max(fingers, math.ceil(size[name] / (H_N if kind == "n" else H_P) - 1e-9))
        return (name, kind, size[name], length[name], fingers, drain, gate, source, flip)

    devices = [
        # second flip-flop: input, precharged and output stages
        dev("xna2", "n", 1, "a2", "qn1", "vss"),
        dev("xnb2", "n", 1, "b2", "a2", "f2", True),
        dev("xnf2", "n", 1, "f2", "ck", "vss", True),
        dev("xnc2", "n", 1, "q2", "ck", "vss"),
        dev("xpa2", "p", 1, "a2", "ck", "vdd", True),
        dev("xpb2", "p", 1, "b2", "ck", "vdd"),
        dev("xpq2", "p", 3, "q2", "b2", "vdd"),
        # first flip-flop: the modulus stack with a1 on nmode's shared middle drain
        (("xnq2", "xnmode"), "n", 2 * size["xnq2"], 0.15, "stack2", "a1", ["q2", "mode"], "vss"),
        dev("xnq1", "n", 1, "a1", "q1", "vss"),
        (("xka", "xkb"), "n", size["xka"], 0.15, "stack", "a1", ["b1", "ck"], "vss"),
        dev("xnb1", "n", 1, "b1", "a1", "f1", True),
        dev("xnf1", "n", 2, "f1", "ck", "vss", True),
        dev("xnc1", "n", 1, "q1", "ck", "vss"),
        ("gap", "p", 9),
        dev("xpa1", "p", 1, "a1", "ck", "vdd", True),
        dev("xpb1", "p", 1, "b1", "ck", "vdd"),
        dev("xpq1", "p", 4, "q1", "b1", "vdd"),
        # q1 inverter, then the output inverter that isolates q23's load
        dev("xni1", "n", 1, "qn1", "q1", "vss"),
        dev("xno", "n", 1, "q23", "qn1", "vss"),
        dev("xnk1", "n", 1, "qk1", "q1", "vss"),
        dev("xnk", "n", 1, "qk", "qk1", "vss"),
        ("gap", "p", 2),
        dev("xpi1", "p", 1, "qn1", "q1", "vdd"),
        dev("xpo", "p", 2, "q23", "qn1", "vdd"),
        dev("xpk1", "p", 1, "qk1", "q1", "vdd"),
        dev("xpk", "p", 1, "qk", "qk1", "vdd"),
        # FFm: output stage next to the loop, then the precharged stage and the merged decode
        (("xnmo1", "xnmo2"), "n", size["xnmo1"], 0.15, "stack", "mode", ["ym", "qk"], "vss"),
        (("xny1", "xny2"), "n", size["xny1"], 0.15, "stack", "ym", ["xm", "qk"], "vss"),
        dev("xnx2", "n", 1, "xm", "qa", "vss", True),
        dev("xnx1", "n", 1, "xm", "e", "vss"),
        (("xne1", "xne2"), "n", size["xne1"], 0.15, "stack", "e", ["mc", "qbn"], "vss"),
        dev("xnqb", "n", 1, "qbn", "qb", "vss"),
        dev("xpmo", "p", 2, "mode", "ym", "vdd"),
        dev("xpy", "p", 1, "ym", "qk", "vdd", True),
        (("xpx3", "xpx2", "xpx1"), "p", 2 * size["xpx1"], 0.15, "stack2", "xm", ["qk", "qa", "e"], "vdd"),
        dev("xpe1", "p", 1, "e", "mc", "vdd", True),
        dev("xpe2", "p", 1, "e", "qbn", "vdd"),
        dev("xpqb", "p", 1, "qbn", "qb", "vdd"),
    ]
    tracks = {  # net: (nfet track, pfet track, bridge)
        "a2": (4, 3, "xpa2.d"),
        "b2": (5, 3, "xnb2.d"),
        "f2": (4, None, None),
        "ck": (5, 5, "xnf2.g"),
        "q2": (3, 2, "xpq2.d"),
        "a1": (0, 0, "xnq2.e"),
        "b1": (1, 0, "xka.g"),
        "f1": (3, None, None),
        "q1": (2, 1, "xnq1.g"),
        "qn1": (6, 4, "xpi1.d"),
        "mode": (4, 6, "xnmode.g"),
        "q23": (5, 4, "xpo.d"),
        "qk": (2, 2, "xpk.d"),
        "qk1": (3, 3, "xpk1.d"),
        "ym": (1, 1, "xpmo.g"),
        "xm": (0, 0, "xny1.g"),
        "qa": (3, 1, "xpx2.g"),
        "e": (1, 3, "xpx1.g"),
        "mc": (2, 0, "xpe1.g"),
        "qbn": (0, 0, "xpe2.g"),
        "qb": (1, 1, "xpqb.g"),
    }
    block = Block("dobet_div23", row, tracks)
    block.place(devices)
    block.wire()
    return block, block.finish()


def dobet_div2(row):
    """TSPC divide-by-2 with its output inverter, widths from the netlist."""
    size, length = netlist_sizes("dobet_div2"), netlist_sizes("dobet_div2", "l")

    def dev(name, kind, fingers, drain, gate, source, flip=False):
        return (name, kind, size[name], length[name], fingers, drain, gate, source, flip)

    devices = [
        dev("xn1", "n", 1, "x", "qn", "vss"),
        (("xn3", "xn2"), "n", size["xn2"], 0.15, "stack", "vss", ["ck", "x"], "y"),
        (("xn5", "xn4"), "n", size["xn4"], 0.15, "stack", "vss", ["ck", "y"], "qn"),
        dev("xn6", "n", 1, "q", "qn", "vss"),
        dev("xp3", "p", 1, "y", "ck", "vdd", True),
        (("xp1", "xp2"), "p", size["xp1"], 0.15, "stack", "vdd", ["qn", "ck"], "x"),
        dev("xp4", "p", 1, "qn", "y", "vdd"),
        dev("xp6", "p", 2, "q", "qn", "vdd"),
    ]
    tracks = {  # net: (nfet track, pfet track, bridge)
        "qn": (0, 0, "xp4.d"),
        "x": (3, 3, "xn1.d"),
        "ck": (1, 2, "xp3.g"),
        "y": (2, 1, "xn2.e"),
        "q": (1, 0, "xp6.d"),
    }
    block = Block("dobet_div2", row, tracks)
    block.place(devices)
    block.wire()
    return block, block.finish()


# ---------------------------------------------------------------- the core

def dobet_core():
    row = Row(lower=8, upper=7, feeds=5)
    top = gdstk.Cell("dobet_core")
    buf, w_buf = dobet_buf(row)
    div23, w23 = dobet_div23(row)
    div2, w2 = dobet_div2(row)
    places = {"buf": (buf, 0.0), "div23": (div23, w_buf), "div2a": (div2, w_buf + w23), "div2b": (div2, w_buf + w23 + w2)}
    for block, x in places.values():
        top.add(gdstk.Reference(block.cell, (x, 0)))
    right = w_buf + w23 + 2 * w2

    def at(place, net):
        block, x = places[place]
        return block.bridges[net] + x

    # feeds between blocks: met4 at one height of the channel's middle, a via3 onto each bridge
    feeds = [  # net, feed index, bridges joined, port label at the right edge
        ("q23", 0, [at("div23", "q23"), at("div2a", "ck")], False),
        ("qa", 1, [at("div2a", "q"), at("div23", "qa"), at("div2b", "ck")], False),
        ("ck", 2, [at("buf", "ck"), at("div23", "ck")], False),   # into the middle of the clocked gates
        ("fp", 3, [at("div2b", "q"), at("div23", "qb")], True),
        ("mc", 4, [at("div23", "mc")], True),
    ]
    for net, index, xs, port in feeds:
        y = row.feed(index)
        box(top, M4, min(xs) - 0.2, y - 0.2, (right if port else max(xs)) + 0.2, y + 0.2)
        for x in xs:
            square(top, VIA3, x, y, 0.2)
        if port:
            top.add(gdstk.Label(net, (right - 0.1, y), layer=LABEL[M4][0], texttype=LABEL[M4][1]))
    for net, (x, y, layer) in buf.labels.items():
        if net not in ("in",):
            continue   # the only port that a block labels: the rest are labelled here
        top.add(gdstk.Label(net, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    for net, y in (("vss", 0.24), ("vdd", row.top - 0.24)):
        top.add(gdstk.Label(net, (right - 0.3, y), layer=LABEL[M1][0], texttype=LABEL[M1][1]))
    # Inner nets that the benches probe, named in the top cell as the flat extraction names them
    # (x1/n as x1_n), so that a probe still finds its net in a copy whose layout does not match.
    for net, index, xs, port in feeds:
        if not port:
            name = net if net == "ck" else f"xpresc_{net}"
            top.add(gdstk.Label(name, (min(xs), row.feed(index)), layer=LABEL[M4][0], texttype=LABEL[M4][1]))
    for place, prefix, nets in (("div23", "xpresc_xdiv23_", ("q1", "b1", "a1", "q2", "b2", "a2", "mode", "xm", "ym", "qk")),
                                ("buf", "xbuf_", ("gn",))):
        block, x0 = places[place]
        for net in nets:
            x, y = block.track_middle[net]
            top.add(gdstk.Label(prefix + net, (x0 + x, y), layer=LABEL[M2][0], texttype=LABEL[M2][1]))
    ck = [x for x, _, _ in div23.points[("ck", "n")] + div23.points[("ck", "p")]]
    print(f"ck: buffer to the 2/3 stage {at('div23', 'ck') - at('buf', 'ck'):.2f} um of met4, then branches of "
          f"{div23.bridges['ck'] - min(ck):.2f} um to the left and {max(ck) - div23.bridges['ck']:.2f} um to the right")
    return top


def main():
    """python3 layout/core.py [out.gds], by default build/layout/dobet_core.gds."""
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dobet_core.gds")
    top = dobet_core()
    lib = gdstk.Library("dobet", unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"dobet_core: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2 (bounding box), written to {out}")


if __name__ == "__main__":
    main()
