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


def pa1(layout):
    cell = layout.create_cell("pa1")
    centre = 16.415

    # tail rows, p n n p under n p p n in each half, the reference between the lower halves
    lower_y, upper_y = 1.06, 11.73
    bias_y = 11.4
    tap(cell, -0.7, lower_y - TAP_GAP - 0.41, 32.83, lower_y - TAP_GAP, "p")
    tap(cell, -0.7, upper_y + 10 + TAP_GAP, 32.83, upper_y + 10 + TAP_GAP + 0.41, "p")
    rect(cell, "met1", -0.7, lower_y - TAP_GAP - 0.41, -0.2, upper_y + 10 + TAP_GAP + 0.41)
    drains = {"tailp": [], "tailn": []}
    for x0 in (0, 19.64):
        for y0, order in ((lower_y, "pnnp"), (upper_y, "nppn")):
            strips, gates = mos_row(cell, x0, y0, 10, 1, 10, "nfet")
            lower = y0 == lower_y
            for i in (0, 9):
                dummy_tie(cell, strips, gates, i, y0 if lower else y0 + 10, -1 if lower else 1)
            for k in (1, 3, 5, 7, 9):
                rail = y0 - TAP_GAP - 0.2 if lower else y0 + 10 + TAP_GAP + 0.2
                rect(cell, "met1", strips[k] - 0.115, rail, strips[k] + 0.115, y0 + 5)
            for k, kind in zip((2, 4, 6, 8), order):
                drains["tailp" if kind == "p" else "tailn"].append((strips[k], lower))
            if lower:
                for left, right in gates[1:9]:
                    rect(cell, "poly", left, y0 + 10, right, upper_y)
                    gate_contact(cell, left, right, bias_y)
    strips, gates = mos_row(cell, 13.69, lower_y, 8, 1, 4, "nfet")
    rect(cell, "nsdm", 13.0, lower_y - 0.125, 19.83, lower_y + 10.125)
    for i in (0, 3):
        dummy_tie(cell, strips, gates, i, lower_y, -1)
    for k in (1, 3):
        rect(cell, "met1", strips[k] - 0.115, lower_y - TAP_GAP - 0.2, strips[k] + 0.115, lower_y + 4)
    for left, right in gates[1:3]:
        rect(cell, "poly", left, lower_y + 8, right, bias_y)
        gate_contact(cell, left, right, bias_y)
    rect(cell, "met1", strips[2] - 0.115, lower_y + 7, strips[2] + 0.115, bias_y)
    via_stack(cell, strips[2], bias_y, "li", "met1")
    rect(cell, "li", 1.915, bias_y - 0.165, 30.915, bias_y + 0.165)
    rect(cell, "npc", 1.815, bias_y - 0.185, 31.015, bias_y + 0.185)

    # tail bars, one pair over each row
    bars = {("tailp", True): 4.0, ("tailn", True): 8.0, ("tailp", False): 13.55, ("tailn", False): 17.65}
    for (net, lower), y in bars.items():
        xs = [x for x, row in drains[net] if row == lower]
        for x in xs:
            via_stack(cell, x, y, "met1", "met2")
        rect(cell, "met2", min(xs) - 0.185, y - 0.185, max(xs) + 0.185, y + 0.185)

    # degeneration between the upper halves
    resistor_row(cell, centre - 0.5, 12.5, 1.0, [2.0], 2.0)
    via_stack(cell, centre, bars["tailp", False], "met1", "met2")
    via_stack(cell, centre, bars["tailn", False], "met1", "met2")

    # cross-quad pair, xm1a and xm1b on one diagonal, drains facing the centre
    lower_pair, upper_pair = 23.44, 32.64
    gate_low, gate_high = 31.765, 32.315
    # the gap between the two columns keeps outp and outn apart
    gap = 2.51
    left, right = centre - gap / 2 - 0.93, centre + gap / 2
    dummies = (left - 1.2, right + 1.2)
    tap(cell, dummies[0], upper_pair + 8 + TAP_GAP, dummies[1] + 0.93, upper_pair + 8 + TAP_GAP + 0.41, "p")
    for y0, side, edge in ((lower_pair, -1, lower_pair), (upper_pair, 1, upper_pair + 8)):
        for x0 in dummies:
            strips, gates = mos_row(cell, x0, y0, 8, 0.35, 1, "nfet_lvt")
            dummy_tie(cell, strips, gates, 0, edge, side)
        rect(cell, "nsdm", dummies[0] - 0.125, y0 - 0.125, dummies[1] + 1.055, y0 + 8.125)
    for x in (dummies[0] + 0.145, dummies[1] + 0.785):
        rect(cell, "met1", x - 0.115, lower_pair + 7.5, x + 0.115, upper_pair + 0.5)

    # (row, column): drain, gate and source nets; the left column's source is outside
    devices = {
        (upper_pair, left): ("outn", "inp", "tailp"), (upper_pair, right): ("outp", "inn", "tailn"),
        (lower_pair, left): ("outp", "inn", "tailn"), (lower_pair, right): ("outn", "inp", "tailp"),
    }
    columns = {"outn": centre - gap / 2 + 0.455, "outp": centre + gap / 2 - 0.455}
    outputs = {"outn": 29.6, "outp": 30.6}
    risers = {("tailp", upper_pair): left + 0.145, ("tailn", upper_pair): right + 0.785,
              ("tailn", lower_pair): left - 0.705, ("tailp", lower_pair): right + 1.635}
    gate_y = {upper_pair: gate_high, lower_pair: gate_low}
    for (y0, x0), (drain, gate, source) in devices.items():
        strips, gates = mos_row(cell, x0, y0, 8, 0.35, 1, "nfet_lvt")
        inner, outer = (strips[1], strips[0]) if x0 == left else (strips[0], strips[1])
        g_left, g_right = gates[0]
        rect(cell, "poly", g_left, y0 + 8 if y0 == lower_pair else y0, g_right, gate_y[y0])
        gate_contact(cell, g_left, g_right, gate_y[y0])

        # drain to its output column; the two lower stubs cross, so they sit apart
        stub_y = 33.5 if y0 == upper_pair else outputs[drain]
        rect(cell, "met1", inner, stub_y - 0.16, columns[drain], stub_y + 0.16)
        via_stack(cell, columns[drain], stub_y, "met1", "met2")

        # source down to the tail bars in met3
        riser = risers[source, y0]
        if y0 == upper_pair:
            via_stack(cell, outer, 38.5, "met1", "met3")
            riser_top = 38.75
        else:
            via_stack(cell, outer, 25.0, "met1", "met2")
            rect(cell, "met2", outer, 24.815, riser, 25.185)
            via_stack(cell, riser, 25.0, "met2", "met3")
            riser_top = 25.25
        rect(cell, "met3", riser - 0.25, bars[source, True] - 0.25, riser + 0.25, riser_top)
        for lower in (True, False):
            via_stack(cell, riser, bars[source, lower], "met2", "met3")
    rect(cell, "npc", left + 0.19, gate_low - 0.185, right + 0.74, gate_high + 0.185)
    for net, y in outputs.items():
        rect(cell, "met2", columns[net] - 0.185, y - 0.185, columns[net] + 0.185, 33.685)

    # inputs cross between the gate rows, inp in li and inn in met1
    inp_x, inn_x = left - 0.53, right + 1.46
    gate_left, gate_right = left + 0.465, right + 0.465
    rect(cell, "li", inp_x - 0.165, gate_high - 0.165, centre + 0.165, gate_high + 0.165)
    rect(cell, "li", centre - 0.165, gate_low - 0.165, centre + 0.165, gate_high + 0.165)
    rect(cell, "li", centre - 0.165, gate_low - 0.165, gate_right + 0.165, gate_low + 0.165)
    via_stack(cell, inp_x, gate_high, "li", "met2")
    via_stack(cell, gate_right, gate_high, "li", "met1")
    via_stack(cell, gate_left, gate_low, "li", "met1")
    rect(cell, "met1", centre - 0.16, gate_high - 0.16, inn_x + 0.16, gate_high + 0.16)
    rect(cell, "met1", centre - 0.16, gate_low - 0.16, centre + 0.16, gate_high + 0.16)
    rect(cell, "met1", gate_left - 0.16, gate_low - 0.16, centre + 0.16, gate_low + 0.16)
    via_stack(cell, inn_x, gate_high, "met1", "met2")

    # loads beside the pair, output heads level with the lower stubs and vdd heads joined above
    loads = (dummies[0] - 1.8, dummies[1] + 1.73)
    for x, net in zip(loads, ("outn", "outp")):
        resistor_row(cell, x, 28.95, 1.0, [12.0], 2.0)
        via_stack(cell, x + 0.5, outputs[net], "met1", "met2")
        rect(cell, "met2", x + 0.5, outputs[net] - 0.185, columns[net], outputs[net] + 0.185)
        via_stack(cell, x + 0.5, 44.1, "met1", "met2")
    rect(cell, "met2", loads[0] + 0.5, 43.915, loads[1] + 0.5, 44.285)

    label(cell, "met2", inp_x, gate_high, "inp")
    label(cell, "met2", inn_x, gate_high, "inn")
    label(cell, "met2", columns["outn"], 32.0, "outn")
    label(cell, "met2", columns["outp"], 32.0, "outp")
    label(cell, "met1", centre, bias_y, "ib")
    label(cell, "met2", centre, 44.1, "vdd")
    label(cell, "met1", 5.0, 0.2, "vss")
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
