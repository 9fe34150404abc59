import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# stack levels, the cut above each and the pad drawn around a single cut
LEVELS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": ("mcon", 0.17), "met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
PADS = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}

SD = 0.29       # source or drain strip between gates
CONTACT = 0.17
CONTACT_PITCH = 0.36
HEAD = 2.1      # res_high_po head past the marker
# poly contact of a dummy gate to p-tap needs 0.235 (licon.9 + psdm.5a)
TAP_GAP = 0.65


def nm(value):
    units = round(value * 1000)
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


def rect(cell, layer, x1, y1, x2, y2):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


def label(cell, layer, x, y, text):
    index = cell.layout().layer(*LABELS[layer])
    cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# as many cuts as fit, centred in the box; size and pitch may be (x, y) pairs
def cut_array(cell, layer, x1, y1, x2, y2, size, pitch):
    sizes = size if isinstance(size, tuple) else (size, size)
    pitches = pitch if isinstance(pitch, tuple) else (pitch, pitch)
    starts, counts = [], []
    for low, high, length, step in ((x1, x2, sizes[0], pitches[0]), (y1, y2, sizes[1], pitches[1])):
        count = max(1, int((high - low - length) / step + 1e-6) + 1)
        spare = nm(high - low) - nm(length + (count - 1) * step)
        starts.append((nm(low) + spare // 10 * 5) / 1000)
        counts.append(count)
    centres = []
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = starts[0] + i * pitches[0]
            y = starts[1] + j * pitches[1]
            rect(cell, layer, x, y, x + sizes[0], y + sizes[1])
            centres.append((x + sizes[0] / 2, y + sizes[1] / 2))
    return centres


def via_stack(cell, x, y, bottom, top):
    low, high = LEVELS.index(bottom), LEVELS.index(top)
    for level in LEVELS[low:high + 1]:
        half = PADS[level] / 2
        rect(cell, level, x - half, y - half, x + half, y + half)
    for level in LEVELS[low:high]:
        cut, size = CUTS[level]
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# fingers sharing their strips, every strip contacted up to met1; flavor is nfet, nfet_lvt or pfet_lvt
def mos_row(cell, x0, y0, width, length, gates, flavor):
    pitch = length + SD
    x1 = x0 + gates * pitch + SD
    y1 = y0 + width
    rect(cell, "diff", x0, y0, x1, y1)
    rect(cell, "psdm" if flavor.startswith("p") else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if flavor.endswith("lvt"):
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    gate_edges = []
    for i in range(gates):
        left = x0 + SD + i * pitch
        rect(cell, "poly", left, y0 - 0.13, left + length, y1 + 0.13)
        gate_edges.append((left, left + length))

    strips = [x0 + SD / 2 + i * pitch for i in range(gates + 1)]
    for x in strips:
        centres = cut_array(cell, "licon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, CONTACT, CONTACT_PITCH)
        bottom = min(y for _, y in centres) - 0.085
        top = max(y for _, y in centres) + 0.085
        rect(cell, "li", x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
        for cx, cy in centres:
            rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        rect(cell, "met1", x - 0.115, bottom - 0.06, x + 0.115, top + 0.06)
    return strips, gate_edges


def gate_contact(cell, left, right, y):
    x = (left + right) / 2
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "poly", left, y - 0.165, right, y + 0.165)
    rect(cell, "li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


# dummy gate i and its two strips to the tap TAP_GAP below (side -1) or above (side 1) the row
def dummy_tie(cell, strips, gates, i, edge, side):
    left, right = gates[i]
    rect(cell, "poly", left, edge, right, edge + side * 0.49)
    gate_contact(cell, left, right, edge + side * 0.325)
    rect(cell, "li", strips[i] - 0.085, edge - side * 0.24, strips[i + 1] + 0.085, edge + side * 0.7)


# substrate (p) or n-well (n) tap under a met1 rail of the same size
def tap(cell, x1, y1, x2, y2, kind):
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect(cell, "li", x1, y1, x2, y2)
    rect(cell, "met1", x1, y1, x2, y2)
    for cx, cy in cut_array(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, CONTACT, CONTACT_PITCH):
        rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


# res_high_po segments side by side, bottom heads level at y0; the marker is exactly
# width x length, because the extraction reads the length from it
def resistor_row(cell, x0, y0, width, lengths, pitch):
    heads = []
    for i, length in enumerate(lengths):
        x1 = x0 + i * pitch
        x2 = x1 + width
        top = y0 + 2 * HEAD + length
        rect(cell, "poly", x1, y0, x2, top)
        rect(cell, "polyres", x1, y0 + HEAD, x2, top - HEAD)
        pair = []
        for y1 in (y0, top - HEAD):
            y2 = y1 + HEAD
            cut_array(cell, "licon", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05, (0.19, 2.0), (0.71, 2.0))
            rect(cell, "li", x1, y1 - 0.03, x2, y2 + 0.03)
            cut_array(cell, "mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, CONTACT, CONTACT_PITCH)
            rect(cell, "met1", x1, y1, x2, y2)
            pair.append((x1, y1, x2, y2))
        heads.append(tuple(pair))
    x_end = x0 + (len(lengths) - 1) * pitch + width
    y_end = y0 + 2 * HEAD + max(lengths)
    rect(cell, "rpm", x0 - 0.2, y0 - 0.2, x_end + 0.2, y_end + 0.2)
    rect(cell, "psdm", x0 - 0.11, y0 - 0.11, x_end + 0.11, y_end + 0.11)
    rect(cell, "npc", x0 - 0.095, y0 - 0.095, x_end + 0.095, y_end + 0.095)
    return heads


def mim(cell, x, y, side):
    rect(cell, "capm", x, y, x + side, y + side)
    rect(cell, "met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    rect(cell, "met4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
    cut_array(cell, "via3", x + 0.26, y + 0.26, x + side - 0.26, y + side - 0.26, 0.2, 0.4)


def tia_pair(layout):
    cell = layout.create_cell("tia_pair")
    nmos_y, pmos_y = 0.96, 5.21
    nmos_top, pmos_top = nmos_y + 3.0, pmos_y + 3.3
    # the rin strap runs between the in and out straps, so little wiring adds to cf
    in_y, rin_y = 4.885, 4.285
    strap_y = {"out": 3.585, "in": 5.2, "rin": rin_y, "ref": 6.1}
    strap_end = 22.9
    vdd_y = pmos_top + TAP_GAP + 0.205

    # inverter rows, tia (a) and replica (b) as a a b b b b a a between dummies
    strips, gates = mos_row(cell, 0, nmos_y, 3.0, 0.35, 10, "nfet_lvt")
    mos_row(cell, 0, pmos_y, 3.3, 0.35, 10, "pfet_lvt")
    rect(cell, "nwell", -0.18, 4.7, 6.87, vdd_y + 0.385)
    tap(cell, -0.7, nmos_y - TAP_GAP - 0.41, 6.69, nmos_y - TAP_GAP, "p")
    tap(cell, 0, vdd_y - 0.205, 6.69, vdd_y + 0.205, "n")
    for i in (0, 9):
        dummy_tie(cell, strips, gates, i, nmos_y, -1)
        dummy_tie(cell, strips, gates, i, pmos_top, 1)
    for k in (0, 1, 3, 5, 7, 9, 10):
        rect(cell, "met1", strips[k] - 0.115, nmos_y - TAP_GAP - 0.2, strips[k] + 0.115, nmos_y + 0.2)
        rect(cell, "met1", strips[k] - 0.115, pmos_top - 0.2, strips[k] + 0.115, vdd_y)
    for k in (2, 4, 6, 8):
        rect(cell, "met1", strips[k] - 0.115, nmos_top - 0.2, strips[k] + 0.115, pmos_y + 0.2)

    # gates, tia on in and replica on rin
    for left, right in gates[1:9]:
        rect(cell, "poly", left, nmos_top, right, pmos_y)
    for i in range(1, 9):
        gate_contact(cell, *gates[i], in_y if i in (1, 2, 7, 8) else rin_y)
    rect(cell, "npc", gates[1][0] - 0.1, rin_y - 0.185, gates[8][1] + 0.1, in_y + 0.185)
    rect(cell, "li", sum(gates[1]) / 2 - 0.165, in_y - 0.165, 7.565, in_y + 0.165)
    rect(cell, "li", sum(gates[3]) / 2 - 0.165, rin_y - 0.165, 7.565, rin_y + 0.165)
    via_stack(cell, 7.4, in_y, "li", "met1")
    rect(cell, "met1", 7.24, in_y - 0.16, 7.56, strap_y["in"])
    via_stack(cell, 7.4, strap_y["in"], "met1", "met2")
    via_stack(cell, 7.4, rin_y, "li", "met4")

    # outputs, one bar over each row
    for net, pair in (("out", (2, 8)), ("ref", (4, 6))):
        y = strap_y[net]
        for k in pair:
            via_stack(cell, strips[k], y, "met1", "met2")
        rect(cell, "met2", strips[pair[0]] - 0.185, y - 0.185, strap_end, y + 0.185)
    for net in ("in", "rin"):
        y = strap_y[net]
        rect(cell, "met2", 7.215, y - 0.185, strap_end, y + 0.185)

    # feedback resistors, t r t r r t r t
    heads = resistor_row(cell, 8.0, 6.6, 1.41, [8.33] * 8, 2.0)
    ends = ["in", "rin", "out", "ref", "ref", "out", "rin", "in"]
    for (bottom, _), net in zip(heads, ends):
        x = (bottom[0] + bottom[2]) / 2
        rect(cell, "met1", x - 0.25, strap_y[net] - 0.16, x + 0.25, 7.0)
        via_stack(cell, x, strap_y[net], "met1", "met2")
    for first, second, y in ((0, 2, 17.6), (1, 3, 18.4), (4, 6, 18.4), (5, 7, 17.6)):
        xs = [(heads[p][1][0] + heads[p][1][2]) / 2 for p in (first, second)]
        for x in xs:
            via_stack(cell, x, y, "met1", "met2")
        rect(cell, "met2", xs[0], y - 0.185, xs[1], y + 0.185)

    # cf pair, bottom plates on the outputs
    mim(cell, 11.65, -0.75, 3.15)
    rect(cell, "met3", 12.0, 2.6, 12.5, 3.835)
    via_stack(cell, 12.25, strap_y["out"], "met2", "met3")
    rect(cell, "met4", 13.8, 2.0, 14.3, strap_y["in"] + 0.25)
    via_stack(cell, 14.05, strap_y["in"], "met2", "met4")
    mim(cell, 16.61, -0.75, 3.15)
    rect(cell, "met3", 18.91, 2.6, 19.41, strap_y["ref"] + 0.25)
    via_stack(cell, 19.16, strap_y["ref"], "met2", "met3")
    rect(cell, "met4", 17.11, 2.0, 17.61, rin_y + 0.25)
    via_stack(cell, 17.36, strap_y["rin"], "met2", "met4")

    # output loads, bottom plates on vss
    mim(cell, 11.11, -6.24, 3.69)
    rect(cell, "met4", 9.6, -4.6, 11.5, -4.1)
    rect(cell, "met4", 9.6, -4.6, 10.1, 3.835)
    via_stack(cell, 9.85, strap_y["out"], "met2", "met4")
    mim(cell, 16.61, -6.24, 3.69)
    rect(cell, "met4", 19.9, -4.6, 21.81, -4.1)
    rect(cell, "met4", 21.31, -4.6, 21.81, strap_y["ref"] + 0.25)
    via_stack(cell, 21.56, strap_y["ref"], "met2", "met4")
    tap(cell, -0.7, -7.65, 20.0, -7.24, "p")
    rect(cell, "met1", -0.7, -7.65, -0.2, 0.31)
    for x in (12.25, 19.16):
        rect(cell, "met3", x - 0.25, -7.695, x + 0.25, -6.44)
        via_stack(cell, x, -7.445, "met1", "met3")

    # photodiode dummy on rin, bottom plate on vdd
    mim(cell, 0.2, 10.3, 6.71)
    rect(cell, "met3", 0.5, vdd_y - 0.25, 1.0, 10.1)
    via_stack(cell, 0.75, vdd_y, "met1", "met3")
    rect(cell, "met4", 6.5, 10.8, 7.65, 11.3)
    rect(cell, "met4", 7.15, rin_y - 0.25, 7.65, 11.3)

    for net in ("in", "out", "ref"):
        label(cell, "met2", 22.5, strap_y[net], net)
    label(cell, "met1", 3.0, vdd_y, "vdd")
    label(cell, "met1", 3.0, 0.105, "vss")
    return cell


# a subcell turned a quarter counter-clockwise: its (u, v) lands on (x - v, y + u)
def turned(layout, parent, name, x, y):
    child = layout.create_cell(name)
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(1, False, nm(x), nm(y))))
    return child


# source or drain strip with li over every contact, and mcon and met1 only between low and high
def strip(cell, x, y0, y1, low=None, high=None):
    centres = cut_array(cell, "licon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, CONTACT, CONTACT_PITCH)
    bottom = min(y for _, y in centres) - 0.085
    top = max(y for _, y in centres) + 0.085
    rect(cell, "li", x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
    inside = [y for _, y in centres if low is not None and low <= y <= high]
    for y in inside:
        rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if inside:
        rect(cell, "met1", x - 0.115, min(inside) - 0.145, x + 0.115, max(inside) + 0.145)


# pair device of four fingers between dummies tied to its source, gate bar on the outer side
# (side 1 above the row, -1 below). Drains carry met1 only at the inner end and sources stop
# short of it: full met1 strips put 0.8 fF on each finger edge between output and tail, this 0.4 fF.
def pair_device(cell, x0, y0, side):
    width, pitch = 5, 0.15 + SD
    x1 = x0 + 6 * pitch + SD
    rect(cell, "diff", x0, y0, x1, y0 + width)
    gates = [(x0 + SD + i * pitch, x0 + SD + i * pitch + 0.15) for i in range(6)]
    strips = [x0 + SD / 2 + i * pitch for i in range(7)]
    edge = y0 + width if side > 0 else y0
    inner = y0 if side > 0 else y0 + width
    bar = edge + side * 0.4
    for left, right in gates:
        rect(cell, "poly", left, min(inner - side * 0.13, bar), right, max(inner - side * 0.13, bar))
    for k, x in enumerate(strips):
        if k in (1, 3, 5):
            strip(cell, x, y0, y0 + width, min(inner + side * 0.9, edge), max(inner + side * 0.9, edge))
        elif k in (2, 4):
            strip(cell, x, y0, y0 + width, min(inner, inner + side * 0.7), max(inner, inner + side * 0.7))
        else:
            strip(cell, x, y0, y0 + width)
    rect(cell, "poly", gates[1][0], bar - 0.165, gates[4][1], bar + 0.165)
    for k in (2, 3, 4):
        rect(cell, "licon", strips[k] - 0.085, bar - 0.085, strips[k] + 0.085, bar + 0.085)
    rect(cell, "li", strips[2] - 0.165, bar - 0.165, strips[4] + 0.165, bar + 0.165)

    # dummy gate pads grow outward, clear of the bar
    for i, pad in ((0, (gates[0][0] - 0.18, gates[0][1])), (5, (gates[5][0], gates[5][1] + 0.18))):
        rect(cell, "poly", pad[0], bar - 0.165, pad[1], bar + 0.165)
        centre = (pad[0] + pad[1]) / 2
        rect(cell, "licon", centre - 0.085, bar - 0.085, centre + 0.085, bar + 0.085)
        rect(cell, "li", strips[i] - 0.085, edge - side * 0.24, strips[i + 1] + 0.085, bar + side * 0.2)
    rect(cell, "npc", gates[0][0] - 0.3, bar - 0.185, gates[5][1] + 0.3, bar + 0.185)
    return strips, bar


# gates of a row up to a contact each at y, one li bar across them
def gate_bar(cell, gates, edge, y):
    for left, right in gates:
        rect(cell, "poly", left, min(edge, y), right, max(edge, y))
        gate_contact(cell, left, right, y)
    first, last = sum(gates[0]) / 2, sum(gates[-1]) / 2
    rect(cell, "li", first - 0.165, y - 0.165, last + 0.165, y + 0.165)
    rect(cell, "npc", gates[0][0] - 0.1, y - 0.185, gates[-1][1] + 0.1, y + 0.185)


def wire(cell, layer, x1, y1, x2, y2, width):
    half = width / 2
    rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def pa1(layout):
    cell = layout.create_cell("pa1")
    right_edge = 32.59

    # tail row, ten finger pairs a half about the reference; tailp and tailn alternate by pairs
    # and mirror about the reference, so they share a centroid and each has one pair at a row end
    tail_y, tail_w, tb_y = 1.06, 8, 9.46
    bars = {"tailp": 3.06, "tailn": 7.06}
    tap(cell, 0, 0, right_edge, 0.41, "p")
    rect(cell, "nsdm", -0.125, tail_y - 0.125, right_edge + 0.125, tail_y + tail_w + 0.125)
    drains = {"tailp": [], "tailn": []}
    tail_gates = []
    sources = []
    for x0, first in ((0, "tailp"), (18.22, "tailn")):
        strips, gates = mos_row(cell, x0, tail_y, tail_w, 0.35, 22, "nfet")
        for i in (0, 21):
            dummy_tie(cell, strips, gates, i, tail_y, -1)
        for k in range(1, 22, 2):
            rect(cell, "met1", strips[k] - 0.115, 0.2, strips[k] + 0.115, tail_y + 4)
            sources.append(strips[k])
        other = "tailn" if first == "tailp" else "tailp"
        for unit, k in enumerate(range(2, 21, 2)):
            drains[first if unit % 2 == 0 else other].append(strips[k])
        tail_gates += gates[1:21]
    strips, gates = mos_row(cell, 14.87, tail_y, 4, 0.35, 4, "nfet")
    for i in (0, 3):
        dummy_tie(cell, strips, gates, i, tail_y, -1)
    for k in (1, 3):
        rect(cell, "met1", strips[k] - 0.115, 0.2, strips[k] + 0.115, tail_y + 2)
    rect(cell, "met1", strips[2] - 0.115, tail_y + 3, strips[2] + 0.115, tb_y)
    via_stack(cell, strips[2], tb_y, "li", "met1")
    tail_gates += gates[1:3]
    tail_gates.sort()
    for left, right in tail_gates:
        top = tail_y + (4 if 14.87 < left < 17.72 else tail_w)
        rect(cell, "poly", left, top, right, tb_y)
        gate_contact(cell, left, right, tb_y)
    first, last = sum(tail_gates[0]) / 2, sum(tail_gates[-1]) / 2
    rect(cell, "li", first - 0.165, tb_y - 0.165, last + 0.165, tb_y + 0.165)
    rect(cell, "npc", tail_gates[0][0] - 0.1, tb_y - 0.185, tail_gates[-1][1] + 0.1, tb_y + 0.185)
    for net, y in bars.items():
        for x in drains[net]:
            via_stack(cell, x, y, "met1", "met2")
        rect(cell, "met2", min(drains[net]) - 0.185, y - 0.185, 31.35, y + 0.185)

    # vss bus for the bias and start-up sources
    bus_y = 9.8
    rect(cell, "met1", 0.3, bus_y - 0.16, 12.42, bus_y + 0.16)
    for x in sources:
        if x < 12.5:
            rect(cell, "met1", x - 0.115, 8.9, x + 0.115, bus_y)

    # cross-quad pair, xm1a and xm1b on one diagonal; gates and sources on the outer sides,
    # drains of the top row on the upper strap and of the bottom row on the lower one
    low, high = 10.6, 16.2
    left, right = 21.66, 25.49
    rect(cell, "nsdm", left - 0.125, low - 0.125, right + 3.055, high + 5.125)
    rect(cell, "lvtn", left - 0.18, low - 0.18, right + 3.11, high + 5.18)
    upper, lower = high + 0.3, low + 4.7
    devices = {
        (high, left): ("inp", "tailp"), (high, right): ("inn", "tailn"),
        (low, left): ("inn", "tailn"), (low, right): ("inp", "tailp"),
    }
    risers = {"inp": 20.26, "inn": 21.06}
    near = {"inp": high, "inn": low}
    for (y0, x0), (gate, source) in devices.items():
        side = 1 if y0 == high else -1
        strips, bar = pair_device(cell, x0, y0, side)
        edge = y0 + 5 if side > 0 else y0
        strap = edge + side * 1.0
        for k in (1, 3, 5):
            low_end, high_end = sorted((edge - side, strap))
            rect(cell, "met1", strips[k] - 0.115, low_end, strips[k] + 0.115, high_end)
            via_stack(cell, strips[k], strap, "met1", "met2")
        rect(cell, "met2", strips[1] - 0.185, strap - 0.185, strips[5] + 0.185, strap + 0.185)
        for k in (2, 4):
            via_stack(cell, strips[k], upper if side > 0 else lower, "met1", "met2")

        # sources down to the tail bars on met4
        riser = strips[1] if side > 0 else strips[5]
        via_stack(cell, riser, strap, "met2", "met4")
        wire(cell, "met4", riser, strap, riser, bars[source], 0.3)
        via_stack(cell, riser, bars[source], "met2", "met4")

        # near gate of each input on met2, far one on a met3 branch
        if near[gate] == y0:
            x = strips[2]
            via_stack(cell, x, bar, "li", "met2")
            wire(cell, "met2", risers[gate], bar, x, bar, 0.37)
            via_stack(cell, risers[gate], bar, "met2", "met4")
        else:
            x = strips[2] if side < 0 else strips[4]
            branch = edge + side * 1.9
            via_stack(cell, x, bar, "li", "met3")
            wire(cell, "met3", x, bar, x, branch, 0.3)
            wire(cell, "met3", risers[gate], branch, x, branch, 0.3)
            via_stack(cell, risers[gate], branch, "met3", "met4")

    # outputs cross between the columns, outn down on met1 and outp up on met3
    middle = (left + 2.93 + right) / 2
    wire(cell, "met2", left + 1.025, upper, middle, upper, 0.37)
    wire(cell, "met2", left + 1.025, lower, middle - 0.55, lower, 0.37)
    via_stack(cell, middle, upper, "met1", "met2")
    wire(cell, "met1", middle, upper, middle, lower, 0.32)
    via_stack(cell, middle, lower, "met1", "met2")
    via_stack(cell, middle - 0.55, lower, "met2", "met3")
    wire(cell, "met3", middle - 0.55, lower, middle - 0.55, upper, 0.3)
    wire(cell, "met3", middle - 0.55, upper, middle + 0.55, upper, 0.3)
    via_stack(cell, middle + 0.55, upper, "met2", "met3")
    wire(cell, "met2", middle + 0.55, upper, right_edge - 0.185, upper, 0.37)
    wire(cell, "met2", middle, lower, right_edge - 0.185, lower, 0.37)

    # inputs from the west edge
    for gate, y, top in (("inp", 4.8, high + 5.4), ("inn", 5.6, high + 6.9)):
        wire(cell, "met3", 0.15, y, risers[gate], y, 0.3)
        via_stack(cell, risers[gate], y, "met3", "met4")
        wire(cell, "met4", risers[gate], y, risers[gate], top, 0.3)

    # loads east of the pair, output heads level with the straps; two vias a head, because one
    # via carries only about 0.29 mA
    resistor_row(cell, 29.4, 15.1, 1.0, [4.6, 4.6], 2.0)
    for x in (29.7, 30.1):
        via_stack(cell, x, upper, "met1", "met2")
        via_stack(cell, x + 2, lower, "met1", "met2")
    rect(cell, "met2", 29.4, 22.4, 32.4, 23.3)
    for x in (29.7, 30.1, 31.7, 32.1):
        for y in (22.6, 23.1):
            rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # degeneration under the loads, implants merged with theirs. Magic takes 0.08 of the body at
    # each head and refuses a body under 0.35, so 0.51 is the shortest res_high_po: xrs is drawn
    # 2.14 x 0.51, the 263 Ohm of 2 x 0.4.
    resistor_row(cell, 29.4, 10.15, 2.14, [0.51], 2.0)
    rect(cell, "rpm", 29.2, 10.05, 32.6, 24.1)
    rect(cell, "psdm", 29.29, 10.14, 32.51, 24.01)
    rect(cell, "npc", 29.305, 10.155, 32.495, 23.995)
    for x, y, net in ((29.9, 11.2, "tailp"), (30.9, 13.8, "tailn")):
        via_stack(cell, x, y, "met1", "met3")
        wire(cell, "met3", x, y, x, bars[net], 0.3)
        via_stack(cell, x, bars[net], "met2", "met3")

    # multiplier turned so that xb2's 15 um fingers lie along x, xb2 in halves about xb1
    block_x, block_y = 19.8, 13.1
    block = turned(layout, cell, "pa1_multiplier", block_x, block_y)
    block_gates = []
    for x0, y0, width in ((0, 0, 15), (3.47, 7.5, 7.5), (6.94, 0, 15)):
        strips, gates = mos_row(block, x0, y0, width, 1.1, 2, "nfet_lvt")
        block_gates += gates
        if width < 15:
            rect(block, "met1", strips[1] - 0.115, 14.5, strips[1] + 0.115, 15.4)
            via_stack(block, strips[1], 15.4, "li", "met1")
    gate_bar(block, block_gates, 15, 15.4)
    rect(block, "nsdm", -0.125, -0.125, 10.135, 15.125)
    rect(block, "lvtn", -0.18, -0.18, 10.19, 15.18)

    # multiplier straps
    offsets = {
        "rbs": (0.145, 2.925, 7.085, 9.865), "pg": (1.535, 8.475), "vss": (3.615, 6.395), "nb": (5.005,),
    }
    rows = {net: [block_y + u for u in values] for net, values in offsets.items()}
    rbs_x, pg_x, vss_x, nb_x = 5.3, 17.0, 12.305, 11.3
    for y in rows["rbs"]:
        via_stack(cell, rbs_x, y, "met1", "met2")
    wire(cell, "met2", rbs_x, rows["rbs"][0], rbs_x, rows["rbs"][-1], 0.3)
    for y in rows["pg"]:
        via_stack(cell, pg_x, y, "met1", "met2")
    for y in rows["vss"]:
        via_stack(cell, vss_x, y, "met1", "met3")
    wire(cell, "met3", vss_x, bus_y, vss_x, rows["vss"][-1], 0.3)
    via_stack(cell, vss_x, bus_y, "met1", "met3")
    via_stack(cell, nb_x, rows["nb"][0], "met1", "met2")

    # xrb up the west edge, rbs at its top head
    resistor_row(cell, 0.3, 10.2, 1.0, [17.0], 2.0)
    rect(cell, "met1", 0.3, bus_y - 0.16, 1.3, 10.3)
    via_stack(cell, rbs_x, rows["rbs"][-1], "met2", "met4")
    wire(cell, "met4", 0.8, rows["rbs"][-1], rbs_x, rows["rbs"][-1], 0.3)
    wire(cell, "met4", 0.8, rows["rbs"][-1], 0.8, 30.35, 0.3)
    via_stack(cell, 0.8, 30.35, "met1", "met4")

    # start-up row
    start_y, start_gate = 10.3, 12.7
    starters = {}
    sizes = {
        "xmst": (2.0, 2, 1), "xsenseld": (4.1, 0.5, 2), "xkickld": (7.2, 0.5, 2), "xkick": (10.3, 1, 0.5),
    }
    for name, (x0, width, length) in sizes.items():
        strips, gates = mos_row(cell, x0, start_y, width, length, 1, "nfet")
        rect(cell, "poly", gates[0][0], start_y + width, gates[0][1], start_gate)
        gate_contact(cell, *gates[0], start_gate)
        starters[name] = strips, gates[0]
    # sources to the bus; xkick's drain is its west strip
    for name, k in (("xmst", 0), ("xsenseld", 0), ("xkickld", 0), ("xkick", 1)):
        x = starters[name][0][k]
        rect(cell, "met1", x - 0.115, bus_y, x + 0.115, start_y + 0.3)
    rect(cell, "npc", 2.0, start_gate - 0.185, 11.38, start_gate + 0.185)
    rect(cell, "nsdm", 1.875, start_y - 0.125, 11.505, start_y + 2.125)
    ib_gates = [sum(starters[name][1]) / 2 for name in ("xmst", "xsenseld", "xkickld")]
    rect(cell, "li", ib_gates[0] - 0.165, start_gate - 0.165, ib_gates[-1] + 0.165, start_gate + 0.165)
    mst_drain = starters["xmst"][0][1]
    rect(cell, "met1", mst_drain - 0.115, start_y + 1, mst_drain + 0.115, start_gate)
    via_stack(cell, mst_drain, start_gate, "li", "met1")
    wire(cell, "met2", 0.15, start_gate, ib_gates[0], start_gate, 0.3)
    via_stack(cell, ib_gates[0], start_gate, "li", "met2")

    # sense and kick up the west side
    sense_x, kick_x = 2.3, 3.8
    sense_drain = starters["xsenseld"][0][1]
    rect(cell, "met1", sense_drain - 0.115, start_y + 0.3, sense_drain + 0.115, 11.6)
    via_stack(cell, sense_drain, 11.6, "met1", "met2")
    wire(cell, "met2", sense_x, 11.6, sense_drain, 11.6, 0.3)
    via_stack(cell, sense_x, 11.6, "met2", "met3")
    kick_drain = starters["xkickld"][0][1]
    kick_gate = sum(starters["xkick"][1]) / 2
    rect(cell, "met1", kick_drain - 0.115, start_y + 0.3, kick_drain + 0.115, start_gate)
    via_stack(cell, kick_drain, start_gate, "met1", "met2")
    via_stack(cell, kick_gate, start_gate, "li", "met2")
    via_stack(cell, kick_x, start_gate, "met2", "met3")
    wire(cell, "met2", kick_x, start_gate, kick_gate, start_gate, 0.3)
    pg_drain = starters["xkick"][0][0]
    rect(cell, "met1", pg_drain - 0.115, start_y + 0.3, pg_drain + 0.115, 11.6)
    via_stack(cell, pg_drain, 11.6, "met1", "met2")
    wire(cell, "met2", pg_drain, 11.6, pg_x, 11.6, 0.3)

    # pmos row: xsense, xb4, xb3 and xb5 between dummies, xkickp to the west
    pmos_y, pmos_w, pg_y = 25.2, 10, 24.8
    vdd_y = pmos_y + pmos_w + TAP_GAP + 0.205
    tap(cell, 0.3, vdd_y - 0.205, 32.3, vdd_y + 0.205, "n")
    rect(cell, "nwell", 0.12, vdd_y - 0.44, 32.48, vdd_y + 0.44)
    rect(cell, "nwell", 1.9, pg_y, 27.69, vdd_y)
    strips, gates = mos_row(cell, 4.1, pmos_y, pmos_w, 2, 10, "pfet_lvt")
    for i in (0, 9):
        dummy_tie(cell, strips, gates, i, pmos_y + pmos_w, 1)
    for k in (1, 3, 5, 7, 9):
        rect(cell, "met1", strips[k] - 0.115, pmos_y + pmos_w - 0.2, strips[k] + 0.115, vdd_y)
    gate_bar(cell, gates[1:9], pmos_y, pg_y)
    kickp, kickp_gate = mos_row(cell, 2.3, pmos_y, 1, 0.5, 1, "pfet")
    gate_bar(cell, kickp_gate, pmos_y, pg_y)
    rect(cell, "met1", kickp[0] - 0.115, pmos_y + 0.5, kickp[0] + 0.115, vdd_y)

    # pg: xb3 diode, the multiplier's drains, xkick
    rect(cell, "met1", strips[6] - 0.115, pg_y, strips[6] + 0.115, pmos_y + 0.5)
    via_stack(cell, strips[6], pg_y, "li", "met1")
    via_stack(cell, pg_x, pg_y, "li", "met2")
    wire(cell, "met2", pg_x, 11.6, pg_x, pg_y, 0.3)

    # nb, tb, sense and kick from the row
    for k in (4, 8):
        rect(cell, "met1", strips[k] - 0.115, 24.04, strips[k] + 0.115, pmos_y + 0.5)
        via_stack(cell, strips[k], 24.2, "met1", "met2")
    wire(cell, "met2", nb_x, 24.2, strips[4], 24.2, 0.3)
    wire(cell, "met2", nb_x, rows["nb"][0], nb_x, 24.2, 0.3)
    tb_x = 19.3
    wire(cell, "met2", tb_x, 24.2, strips[8], 24.2, 0.3)
    via_stack(cell, tb_x, 24.2, "met2", "met3")
    wire(cell, "met3", tb_x, tb_y, tb_x, 24.2, 0.3)
    via_stack(cell, tb_x, tb_y, "li", "met3")
    rect(cell, "met1", strips[2] - 0.115, pg_y, strips[2] + 0.115, pmos_y + 0.5)
    via_stack(cell, strips[2], pg_y, "met1", "met3")
    wire(cell, "met3", sense_x, pg_y, strips[2], pg_y, 0.3)
    rect(cell, "li", sense_x - 0.165, pg_y - 0.165, sum(kickp_gate[0]) / 2, pg_y + 0.165)
    via_stack(cell, sense_x, pg_y, "li", "met3")
    wire(cell, "met3", sense_x, 11.6, sense_x, pg_y, 0.3)
    rect(cell, "met1", kickp[1] - 0.115, 23.44, kickp[1] + 0.115, pmos_y + 0.5)
    wire(cell, "met1", kickp[1], 23.6, kick_x, 23.6, 0.32)
    via_stack(cell, kick_x, 23.6, "met1", "met3")
    wire(cell, "met3", kick_x, start_gate, kick_x, 23.6, 0.3)

    # substrate tap above the multiplier and the pair
    tap(cell, 4.6, 23.4, 28.6, 23.81, "p")
    wire(cell, "met3", vss_x, rows["vss"][-1], vss_x, 23.605, 0.3)
    via_stack(cell, vss_x, 23.605, "met1", "met3")

    # vdd from the load heads
    rect(cell, "met2", 30.4, 22.4, 31.4, vdd_y + 0.205)
    for x in (30.55, 30.9, 31.25):
        rect(cell, "via", x - 0.075, vdd_y - 0.075, x + 0.075, vdd_y + 0.075)

    label(cell, "met3", 0.3, 4.8, "inp")
    label(cell, "met3", 0.3, 5.6, "inn")
    label(cell, "met2", 32.3, upper, "outp")
    label(cell, "met2", 32.3, lower, "outn")
    label(cell, "met2", 0.3, start_gate, "ib")
    label(cell, "met1", 16.0, vdd_y, "vdd")
    label(cell, "met1", 16.0, 0.2, "vss")
    cell.flatten(-1, True)
    return cell


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (tia_pair, pa1):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(str(folder / f"{cell.name}.gds"))


if __name__ == "__main__":
    main()
