# Stage 1 layout

import math
import os

import klayout.db as db

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001

NWELL = LAYOUT.layer(64, 20)
DIFF = LAYOUT.layer(65, 20)
TAP = LAYOUT.layer(65, 44)
PSDM = LAYOUT.layer(94, 20)
NSDM = LAYOUT.layer(93, 44)
LVTN = LAYOUT.layer(125, 44)
HVTP = LAYOUT.layer(78, 44)
POLY = LAYOUT.layer(66, 20)
POLYRES = LAYOUT.layer(66, 13)
RPM = LAYOUT.layer(86, 20)
NPC = LAYOUT.layer(95, 20)
LICON = LAYOUT.layer(66, 44)
LI = LAYOUT.layer(67, 20)
MCON = LAYOUT.layer(67, 44)
MET1 = LAYOUT.layer(68, 20)
VIA1 = LAYOUT.layer(68, 44)
MET2 = LAYOUT.layer(69, 20)
VIA2 = LAYOUT.layer(69, 44)
MET3 = LAYOUT.layer(70, 20)
VIA3 = LAYOUT.layer(70, 44)
MET4 = LAYOUT.layer(71, 20)
CAPM = LAYOUT.layer(89, 44)
TEXT = {LI: LAYOUT.layer(67, 5), MET1: LAYOUT.layer(68, 5), MET2: LAYOUT.layer(69, 5),
        MET3: LAYOUT.layer(70, 5), MET4: LAYOUT.layer(71, 5)}

TRACK = 0.26
PITCH = 0.5


def nm(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    cell.shapes(TEXT[layer]).insert(db.Text(text, nm(x), nm(y)))


def wire(cell, layer, points, width):
    """Manhattan wire through points, ends extended by half its width."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# Contacts and vias

def mcon(cell, x, y):
    square(cell, MCON, x, y, 0.085)
    square(cell, LI, x, y, 0.085)
    rect(cell, MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.075)
    rect(cell, MET1, x - 0.13, y - 0.175, x + 0.13, y + 0.175)
    rect(cell, MET2, x - 0.175, y - 0.13, x + 0.175, y + 0.13)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.1)
    square(cell, MET2, x, y, 0.185)
    square(cell, MET3, x, y, 0.25)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.1)
    square(cell, MET3, x, y, 0.25)
    square(cell, MET4, x, y, 0.25)


def stack(cell, x, y, low, high):
    """Vias from metal low up to metal high (0 is li)."""
    for level in range(low, high):
        (mcon, via1, via2, via3)[level](cell, x, y)


# Devices

def mos(cell, x, y, w, l, kind, lvt=False, gate_side=-1):
    """One-finger MOSFET, gate vertical at x, diffusion from y up (NMOS) or down (PMOS) by w.

    The gate contact sits beyond the far end of the diffusion and is brought in li to its own met1
    column, 0.5 um outside the terminal on gate_side, so that all three pins leave in met1 side by
    side. Returns the (x, y) of terminals a (left), b (right) and g.
    """
    sign = 1 if kind == "n" else -1
    edge = y + sign * w
    centre = y + sign * w / 2
    left, right = x - l / 2 - 0.145, x + l / 2 + 0.145
    rect(cell, DIFF, x - l / 2 - 0.29, y, x + l / 2 + 0.29, edge)
    if lvt:
        implant = HVTP if lvt == "hvt" else LVTN
        rect(cell, implant, x - l / 2 - 0.47, y - sign * 0.18, x + l / 2 + 0.47, edge + sign * 0.18)

    # contact source and drain
    count = max(1, int((w - 0.25) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34 + 0.17
    strip = max(span + 0.16, 0.42)
    vias = max(1, int((strip - 0.17) / 0.36 + 1e-6) + 1)
    for column in (left, right):
        for n in range(count):
            square(cell, LICON, column, centre + (n - (count - 1) / 2) * 0.34, 0.085)
        rect(cell, LI, column - 0.085, centre - strip / 2, column + 0.085, centre + strip / 2)
        for n in range(vias):
            mcon(cell, column, centre + (n - (vias - 1) / 2) * 0.36)
        reach = (vias - 1) * 0.18 + 0.145
        rect(cell, MET1, column - 0.13, centre - reach, column + 0.13, centre + reach)

    # draw the gate and its contact
    pad = edge + sign * 0.335
    rect(cell, POLY, x - l / 2, y - sign * 0.13, x + l / 2, pad + sign * 0.135)
    rect(cell, POLY, x - 0.165, pad - 0.135, x + 0.165, pad + 0.135)
    square(cell, LICON, x, pad, 0.085)
    square(cell, NPC, x, pad, 0.185)
    column = left - 0.5 if gate_side < 0 else right + 0.5
    rect(cell, LI, min(column, x) - 0.165, pad - 0.085, max(column, x) + 0.165, pad + 0.085)
    mcon(cell, column, pad)
    rect(cell, MET1, column - 0.13, pad - 0.145, column + 0.13, pad + 0.145)
    return {"a": (left, centre), "b": (right, centre), "g": (column, pad)}


def tap(cell, x1, y1, x2, y2, kind):
    """Contacted tap strip with its implant; a met1 rail is drawn over it."""
    rect(cell, TAP, x1, y1, x2, y2)
    rect(cell, PSDM if kind == "p" else NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = x2 - x1 >= y2 - y1
    length, (cx, cy) = (x2 - x1 if horizontal else y2 - y1), ((x1 + x2) / 2, (y1 + y2) / 2)
    count = max(1, int((length - 0.41) / 0.34 + 1e-6) + 1)
    vias = max(1, int((length - 0.41) / 0.36 + 1e-6) + 1)
    for n in range(count):
        offset = (n - (count - 1) / 2) * 0.34
        square(cell, LICON, cx + offset if horizontal else cx, cy if horizontal else cy + offset, 0.085)
    reach = (count - 1) * 0.17 + 0.165
    if horizontal:
        rect(cell, LI, cx - reach, cy - 0.085, cx + reach, cy + 0.085)
    else:
        rect(cell, LI, cx - 0.085, cy - reach, cx + 0.085, cy + reach)
    for n in range(vias):
        offset = (n - (vias - 1) / 2) * 0.36
        mcon(cell, cx + offset if horizontal else cx, cy if horizontal else cy + offset)
    rect(cell, MET1, x1, y1, x2, y2)


def res_high_po(cell, x, y, length):
    """0.35 um high-resistance poly, horizontal, its body from x to x + length; 2 um heads."""
    head = 2.08
    x1, x2 = x - head, x + length + head
    rect(cell, POLY, x1, y, x2, y + 0.35)
    rect(cell, POLYRES, x, y, x + length, y + 0.35)
    rect(cell, PSDM, x1 - 0.11, y - 0.11, x2 + 0.11, y + 0.46)
    rect(cell, NPC, x1 - 0.095, y - 0.095, x2 + 0.095, y + 0.445)
    rect(cell, RPM, x1 - 0.2, y - 0.46, x2 + 0.2, y + 0.81)
    ends = []
    for left, right in ((x1, x + 0.08), (x + length - 0.08, x2)):
        rect(cell, LICON, left + 0.08, y + 0.08, right - 0.08, y + 0.27)
        rect(cell, LI, left, y, right, y + 0.35)
        first = left + 0.18 if left == x1 else left + 0.175
        for n in range(6):
            square(cell, MCON, first + n * 0.36, y + 0.175, 0.085)
        rect(cell, MET1, left + 0.03, y + 0.05, right - 0.03, y + 0.3)
        ends.append(((left + right) / 2, y + 0.175))
    return ends


def mim(cell, x, y, w, l, tab="right", cover=True):
    """cap_mim_m3_1 from (x, y): met3 plate, with a via2 column on a tab to the left or right.

    With cover, met4 covers the top over a via3 array; without it the caller reaches the top.
    Returns the centre line of the tab's via2 column, or None without a tab.
    """
    rect(cell, CAPM, x, y, x + w, y + l)
    if cover:
        count = [int((size - 0.8) / 0.4 + 1e-6) + 1 for size in (w, l)]
        offset = [(size - (n - 1) * 0.4 - 0.2) / 2 for size, n in zip((w, l), count)]
        for i in range(count[0]):
            for j in range(count[1]):
                rect(cell, VIA3, x + offset[0] + i * 0.4, y + offset[1] + j * 0.4,
                     x + offset[0] + i * 0.4 + 0.2, y + offset[1] + j * 0.4 + 0.2)
        rect(cell, MET4, x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    if tab is None:
        rect(cell, MET3, x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
        return None
    if tab == "right":
        rect(cell, MET3, x - 0.2, y - 0.2, x + w + 0.75, y + l + 0.2)
        column = x + w + 0.45
    else:
        rect(cell, MET3, x - 0.75, y - 0.2, x + w + 0.2, y + l + 0.2)
        column = x - 0.45
    vias = int((l - 0.6) / 0.5 + 1e-6) + 1
    for n in range(vias):
        via2(cell, column, y + l / 2 + (n - (vias - 1) / 2) * 0.5)
    rect(cell, MET2, column - 0.185, y + l / 2 - (vias - 1) * 0.25 - 0.185,
         column + 0.185, y + l / 2 + (vias - 1) * 0.25 + 0.185)
    return column


def top_via(cell, x, y):
    """One via3 from a MIM top to a met4 pad."""
    square(cell, VIA3, x, y, 0.1)
    square(cell, MET4, x, y, 0.2)


# Rows and channels

def half_row(cell, kind, y, start, devices, side, spacing=0.6):
    """Place devices outward from start, to the right (side 1) or mirrored to the left (side -1).

    Each device is (name, w, l, lvt, inner net, outer net, gate net[, gap after it]); its gate
    column is outward. Returns {name: [(x, y, net) of each pin]} and the x past the last device.
    """
    pins, cursor = {}, start
    for name, w, l, lvt, inner, outer, gate, *more in devices:
        gap = more[0] if more else spacing
        centre = cursor + l / 2 + 0.29
        found = mos(cell, side * centre, y, w, l, kind, lvt, gate_side=side)
        a, b = (inner, outer) if side > 0 else (outer, inner)
        pins.setdefault(name, []).extend([(*found["a"], a), (*found["b"], b), (*found["g"], gate)])
        cursor = centre + l / 2 + 0.29 + 0.485 + gap
    return pins, cursor


def nframe(cell, x1, x2, bottom, tall):
    """Substrate tap and n+ implant of an NMOS row whose diffusions start at bottom."""
    rail = bottom - 0.505
    tap(cell, x1, rail - 0.205, x2, rail + 0.205, "p")
    rect(cell, NSDM, x1 - 0.125, rail + 0.33, x2 + 0.125, bottom + tall + 0.125)
    return rail


def pframe(cell, x1, x2, top, tall):
    """Well, well tap and p+ implant of a PMOS row whose diffusions end at top."""
    well = top + 0.505
    tap(cell, x1, well - 0.205, x2, well + 0.205, "n")
    rect(cell, PSDM, x1 - 0.125, top - tall - 0.125, x2 + 0.125, well - 0.33)
    rect(cell, NWELL, x1 - 0.33, top - tall - 0.2, x2 + 0.33, well + 0.4)
    return well


def frame(cell, x1, x2, bottom, ntall, top, ptall):
    return {"vss": nframe(cell, x1, x2, bottom, ntall), "vdd": pframe(cell, x1, x2, top, ptall)}


def connect(cell, pins, tracks, rails, reach=()):
    """Run each pin in met1 to its rail, or to its net's track with a via; reach stretches tracks."""
    spans = {}
    for x, y, net in pins:
        if net in rails:
            wire(cell, MET1, [(x, y), (x, rails[net])], TRACK)
        else:
            near = [other for other in spans.get(net, []) if abs(other - x) < 0.5]
            wire(cell, MET1, [(x, y), (x, tracks[net])] + [(other, tracks[net]) for other in near[:1]], TRACK)
            if not near:
                via1(cell, x, tracks[net])
                spans.setdefault(net, []).append(x)
    for net, x in reach:
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        wire(cell, MET2, [(min(xs), tracks[net]), (max(xs), tracks[net])], TRACK)
    return spans


# StrongARM comparator

def strongarm():
    cell = LAYOUT.create_cell("strongarm")
    bottom = 0.505
    left_n = [("inp", 3.5, 0.4, True, "tail", "drain_p", "inp"),
              ("latch_np", 1.4, 0.3, True, "drain_p", "latch_p", "latch_n"),
              ("cancel_p", 1.5, 0.93, True, "clk_slow", "clk_slow", "inp"),
              ("out_pn", 0.5, 0.15, False, "outp", "vss", "latch_p")]
    right_n = [("inn", 3.5, 0.4, True, "tail", "drain_n", "inn"),
               ("latch_nn", 1.4, 0.3, True, "drain_n", "latch_n", "latch_p"),
               ("cancel_n", 1.5, 0.93, True, "clk_slow", "clk_slow", "inn"),
               ("out_nn", 0.5, 0.15, False, "outn", "vss", "latch_n")]
    left_p = [("latch_pp", 0.6, 0.15, False, "latch_p", "vdd", "latch_n"),
              ("reset_lp", 0.42, 0.15, False, "latch_p", "vdd", "clk"),
              ("reset_dp", 0.42, 0.15, False, "drain_p", "vdd", "clk"),
              ("out_pp", 1.0, 0.15, False, "outp", "vdd", "latch_p")]
    right_p = [("latch_pn", 0.6, 0.15, False, "latch_n", "vdd", "latch_p"),
               ("reset_ln", 0.42, 0.15, False, "latch_n", "vdd", "clk"),
               ("reset_dn", 0.42, 0.15, False, "drain_n", "vdd", "clk"),
               ("out_np", 1.0, 0.15, False, "outn", "vdd", "latch_n")]
    order = ["clk_tail", "tail", "clk_slow", "inp", "inn", "latch_p", "latch_n", "drain_p", "drain_n",
             "outp", "outn", "clk"]

    # place the NMOS row around the tail
    tail = mos(cell, 0, bottom, 4, 0.15, "n", gate_side=-1)
    npins = [(*tail["a"], "vss"), (*tail["b"], "tail"), (*tail["g"], "clk_tail")]
    for devices, side in ((left_n, -1), (right_n, 1)):
        found, edge = half_row(cell, "n", bottom, 1.265, devices, side)
        npins += [pin for pins in found.values() for pin in pins]
    half = edge

    # place the channel and PMOS row
    first = bottom + 4 + 0.335 + 0.145 + 0.35
    tracks = {net: first + n * PITCH for n, net in enumerate(order)}
    top = first + (len(order) - 1) * PITCH + 0.45 + 0.335 + 1.0
    ppins = []
    for devices, side in ((left_p, -1), (right_p, 1)):
        found, edge = half_row(cell, "p", top, 0.45, devices, side, 0.8)
        ppins += [pin for pins in found.values() for pin in pins]
    half = max(half, edge)

    rails = frame(cell, -half, half, bottom, 4.0, top, 1.0)

    # put the kickback delay resistor under the vss rail
    clock_end, slow_end = res_high_po(cell, -3.0, -1.3, 6.0)

    # wire the resistor ends up to their tracks in met3
    reach = []
    for (x, y), nets in ((clock_end, ("clk_tail", "clk")), (slow_end, ("clk_slow",))):
        riser = x + 0.4 if x < 0 else x - 0.4
        via1(cell, x - 0.5 if x < 0 else x + 0.5, y)
        wire(cell, MET2, [(x - 0.5 if x < 0 else x + 0.5, y), (riser, y)], TRACK)
        via2(cell, riser, y)
        wire(cell, MET3, [(riser, y), (riser, max(tracks[net] for net in nets))], 0.3)
        for net in nets:
            via2(cell, riser, tracks[net])
            reach.append((net, riser))
    ports = {"inp": -half + 0.5, "inn": half - 0.5, "outp": -half + 0.5, "outn": half - 0.5, "clk": -half + 0.5}
    connect(cell, npins + ppins, tracks, rails, reach + list(ports.items()))

    # label the ports
    for net, x in ports.items():
        label(cell, MET2, net, x, tracks[net])
    label(cell, MET1, "vss", 0, rails["vss"])
    label(cell, MET1, "vdd", 0, rails["vdd"])
    return cell, {net: (x, tracks[net]) for net, x in ports.items()}, half, rails


# DAC reference selection

def dac_switch():
    cell = LAYOUT.create_cell("dac_switch")
    nmos = [("xnp2", 0.42, 0.15, False, "vss", "n1", "hi"),
            ("xnp", 0.42, 0.15, False, "n1", "selp_n", "pa"),
            ("xip", 0.42, 0.15, False, "vss", "selp", "selp_n"),
            ("xnn2", 0.42, 0.15, False, "vss", "n2", "lo"),
            ("xnn", 0.42, 0.15, False, "n2", "seln_n", "pa"),
            ("xin", 0.42, 0.15, False, "vss", "seln", "seln_n"),
            ("xnm1", 0.42, 0.15, False, "vss", "mid", "hi"),
            ("xnm2", 0.42, 0.15, False, "vss", "mid", "lo"),
            ("xnm4", 0.42, 0.15, False, "vss", "n4", "mid"),
            ("xnm3", 0.42, 0.15, False, "n4", "selm_n", "pa"),
            ("xim", 0.42, 0.15, False, "vss", "selm", "selm_n", 0.9),
            ("xtpn", 2, 0.15, True, "vrefp", "bot", "selp"),
            ("xtmn", 2, 0.15, True, "vcm", "bot", "selm"),
            ("xtnn", 2, 0.15, True, "vrefn", "bot", "seln")]
    pmos = [("xpp2", 0.42, 0.15, False, "vdd", "selp_n", "hi"),
            ("xpp", 0.42, 0.15, False, "vdd", "selp_n", "pa"),
            ("xipp", 0.84, 0.15, False, "vdd", "selp", "selp_n"),
            ("xpn2", 0.42, 0.15, False, "vdd", "seln_n", "lo"),
            ("xpn", 0.42, 0.15, False, "vdd", "seln_n", "pa"),
            ("xinp", 0.84, 0.15, False, "vdd", "seln", "seln_n"),
            ("xpm1", 0.84, 0.15, False, "vdd", "n3", "hi"),
            ("xpm2", 0.84, 0.15, False, "n3", "mid", "lo"),
            ("xpm4", 0.42, 0.15, False, "vdd", "selm_n", "mid"),
            ("xpm3", 0.42, 0.15, False, "vdd", "selm_n", "pa"),
            ("ximp", 0.84, 0.15, False, "vdd", "selm", "selm_n", 0.9),
            ("xtpp", 4, 0.35, True, "vrefp", "bot", "selp_n"),
            ("xtmp", 4, 0.35, True, "vcm", "bot", "selm_n"),
            ("xtnp", 4, 0.35, True, "vrefn", "bot", "seln_n")]
    order = ["hi", "lo", "pa", "selp", "n1", "seln", "n2", "mid", "selm", "n4", "vrefp", "selp_n", "seln_n", "n3",
             "bot", "selm_n", "vrefn", "vcm"]
    sides = {"hi": -1, "lo": -1, "pa": -1, "bot": 1, "vrefp": -1, "vcm": -1, "vrefn": -1}
    return two_rows(cell, nmos, pmos, order, sides)


def two_rows(cell, nmos, pmos, order, ports, shift=0.0):
    """An NMOS row, a channel with one met2 track per net in order (from the bottom), and a PMOS row.

    Every pin runs straight across the channel in met1 to its track. The order is chosen for each
    block so that an NMOS pin always stops below a PMOS pin of another net in the same column, and
    it must be checked again after a device moves. ports gives each port's side (-1 left, 1 right).
    """
    bottom, ntall, ptall = 0.505, max(one[1] for one in nmos), max(one[1] for one in pmos)
    found, right = half_row(cell, "n", bottom, 0.0, nmos, 1)
    npins = [pin for pins in found.values() for pin in pins]
    first = bottom + ntall + 0.335 + 0.145 + 0.35
    tracks = {net: first + n * PITCH for n, net in enumerate(order)}
    top = first + (len(order) - 1) * PITCH + 0.45 + 0.335 + ptall
    found, edge = half_row(cell, "p", top, shift, pmos, 1)
    ppins = [pin for pins in found.values() for pin in pins]
    # round the frame edge to 10 nm, which keeps the centred tap contacts on the 5 nm grid
    right = math.ceil(max(right, edge) * 100 - 1e-6) / 100
    rails = frame(cell, -0.6, right, bottom, ntall, top, ptall)
    ends = {net: (-0.3 if side < 0 else right - 0.3) for net, side in ports.items()}
    connect(cell, npins + ppins, tracks, rails, list(ends.items()))
    for net, x in ends.items():
        label(cell, MET2, net, x, tracks[net])
    label(cell, MET1, "vss", 0, rails["vss"])
    label(cell, MET1, "vdd", 0, rails["vdd"])
    return cell, {net: (x, tracks[net]) for net, x in ends.items()}, right, rails


# MDAC switches and comparator clock

def switches():
    cell = LAYOUT.create_cell("switches")
    nmos = [("xjn", 2, 0.15, True, "bs", "bf", "ps"),
            ("xfn", 2, 0.15, True, "bf", "out", "pa"),
            ("xrn", 0.42, 0.15, True, "out", "vcm", "ps")]
    pmos = [("xjp", 4, 0.35, True, "bs", "bf", "ps_n"),
            ("xfp", 4, 0.35, True, "bf", "out", "pa_n"),
            ("xrp", 0.84, 0.35, True, "out", "vcm", "ps_n")]
    order = ["ps", "pa", "pa_n", "ps_n", "vcm", "out", "bs", "bf"]
    return two_rows(cell, nmos, pmos, order, {net: -1 for net in order})


def sum_switch():
    """The summing-node switch pair, stacked so that sum is one short met1 column on the right.

    Both gates leave on the left, beyond the vcm terminals, so vcm lies between sum and the
    phase lines. The pse and pse_n tracks sit one pitch below and above the sum stub.
    """
    cell = LAYOUT.create_cell("sum_switch")
    bottom, tall, centre = 0.505, 0.42, 1.3
    tracks = {net: bottom + tall + 0.83 + n * PITCH for n, net in enumerate(("pse", "vcm", "pse_n"))}
    top = tracks["pse_n"] + 0.45 + 0.335 + tall
    lower = mos(cell, centre, bottom, tall, 0.15, "n", lvt=True, gate_side=-1)
    upper = mos(cell, centre - 0.1, top, tall, 0.35, "p", lvt=True, gate_side=-1)
    rails = frame(cell, -0.6, 2.0, bottom, tall, top, tall)

    # run sum straight from drain to drain and out on the vcm level
    x = lower["b"][0]
    wire(cell, MET1, [lower["b"], upper["b"]], TRACK)
    via1(cell, x, tracks["vcm"])
    wire(cell, MET2, [(x, tracks["vcm"]), (2.3, tracks["vcm"])], TRACK)

    # wire the rest, with the vcm via on the PMOS column to keep it clear of the sum via
    pins = [(*upper["a"], "vcm"), (*lower["a"], "vcm"), (*lower["g"], "pse"), (*upper["g"], "pse_n")]
    connect(cell, pins, tracks, rails, [(net, -0.3) for net in tracks])
    for net in tracks:
        label(cell, MET2, net, -0.3, tracks[net])
    label(cell, MET2, "sum", 2.3, tracks["vcm"])
    label(cell, MET1, "vss", 0, rails["vss"])
    label(cell, MET1, "vdd", 0, rails["vdd"])
    ports = {net: (-0.3, y) for net, y in tracks.items()}
    ports["sum"] = (2.3, tracks["vcm"])
    return cell, ports, 2.0, rails


def clock_inverters():
    cell = LAYOUT.create_cell("clock_inverters")
    nmos = [("xck1n", 0.42, 0.15, False, "vss", "ck1", "pse_n"),
            ("xck2n", 1, 0.15, False, "vss", "ckc", "ck1")]
    pmos = [("xck1p", 0.84, 0.15, False, "vdd", "ck1", "pse_n"),
            ("xck2p", 2, 0.15, False, "vdd", "ckc", "ck1")]
    return two_rows(cell, nmos, pmos, ["pse_n", "ck1", "ckc"], {"pse_n": -1, "ckc": 1})


# Bootstrapped input switch

def bootstrap_switch():
    cell = LAYOUT.create_cell("bootstrap_switch")
    nmos = [("pulldown", 2, 0.15, False, "vss", "pulldown", "clk_n"),
            ("cascode", 2, 0.15, False, "pulldown", "gate", "vdd_n"),
            ("switch", 5, 0.15, False, "vin", "vout", "gate"),
            ("input", 2, 0.15, False, "vin", "bottom", "gate"),
            ("clamp", 2, 0.15, False, "vss", "bottom", "clamp"),
            ("clamp_n", 0.42, 0.8, False, "vss", "clamp", "clk"),
            ("follow", 1, 0.15, False, "bottom", "top_gate", "gate"),
            ("start", 1, 0.15, False, "bottom", "top_gate", "clk"),
            ("charge", 2, 0.15, False, "vdd_n", "top", "pump_b"),
            ("pump_a", 1, 0.15, False, "vdd_n", "pump_a", "pump_b"),
            ("pump_b", 1, 0.15, False, "vdd_n", "pump_b", "pump_a")]
    pmos = [("clamp_p", 1, 0.15, False, "vdd", "clamp", "clk"),
            ("release", 1, 0.15, False, "vdd", "top_gate", "clk")]
    order = ["clk_n", "pulldown", "vin", "vout", "bottom", "pump_a", "pump_b", "vdd_n", "clamp", "top", "gate",
             "clk", "top_gate"]
    bottom = 0.505
    found, right = half_row(cell, "n", bottom, 0.0, nmos, 1)
    npins = [pin for pins in found.values() for pin in pins]
    first = bottom + 5 + 0.335 + 0.145 + 0.35
    tracks = {net: first + n * PITCH for n, net in enumerate(order)}
    top = first + (len(order) - 1) * PITCH + 0.45 + 0.335 + 4.0
    found, middle = half_row(cell, "p", top, 0.0, pmos, 1)
    ppins = [pin for pins in found.values() for pin in pins]
    rails = {"vss": nframe(cell, -0.6, right, bottom, 5.0), "vdd": pframe(cell, -0.6, middle - 0.1, top, 1.0)}

    # NMOS pins on vdd share a track (vdd_n), which is tied to the well rail beside the last PMOS
    ppins.append((middle - 0.3, rails["vdd"], "vdd_n"))

    # put the top-plate switch in its own well
    found, edge = half_row(cell, "p", top, middle + 2.1, [("top", 4, 0.15, False, "top", "gate", "top_gate")], 1)
    ppins += found["top"]
    right = max(edge, right)
    well = pframe(cell, middle + 1.9, right, top, 4.0)
    ppins.append((right - 0.3, well, "top"))

    # stack the capacitors above, each with met3 risers from its plate and its top
    base = well + 2.5
    risers = []
    for x, size, plate, cover in ((0.0, 10.0, "bottom", "top"), (12.0, 3.5, "clk", "pump_a"), (17.5, 3.5, "clk_n", "pump_b")):
        mim(cell, x, base, size, size, tab=None)
        rect(cell, MET3, x + 0.5, tracks[plate], x + 1.0, base)
        via2(cell, x + 0.75, tracks[plate])
        island = x + 2.75
        rect(cell, MET4, island - 0.25, base - 1.7, island + 0.25, base + 0.5)
        via3(cell, island, base - 1.7)
        wire(cell, MET3, [(island, base - 1.7), (island, tracks[cover])], 0.5)
        via2(cell, island, tracks[cover])
        risers += [(plate, x + 0.75), (cover, island)]

    # wire the channel and label the ports
    ports = {"vin": -0.3, "vout": right - 0.3, "clk": -0.3, "clk_n": -0.3}
    connect(cell, npins + ppins, tracks, rails, risers + list(ports.items()))
    for net, x in ports.items():
        label(cell, MET2, net, x, tracks[net])
    label(cell, MET1, "vss", 0, rails["vss"])
    label(cell, MET1, "vdd", 0, rails["vdd"])
    return cell, {net: (x, tracks[net]) for net, x in ports.items()}, right, rails


# MDAC capacitors

def mdac_array():
    """Cs (plates on bs) and Cf (plates on bf) in a common-centroid 2 x 4 block, ringed by dummies.

    Plates of one net that touch across a column gap are merged in met3, and diagonal neighbours
    are joined in met2 where the lower one's right tab meets the upper one's left tab. Each net
    then drops in met2 through the dummy row to its own met3 line below the array (bf at -1.7,
    bs at -3.0), which the stage draws. Every top plate is reached by a single via3 near its edge,
    because the extraction counts met4 over a plate as about 0.1 fF/um2 to its bottom plate.
    """
    cell = LAYOUT.create_cell("mdac_array")
    unit, across, up = 4.85, 7.0, 6.45
    gap = across - unit
    middle = up + unit + (up - unit) / 2
    lines = {"bf": -1.7, "bs": -3.0}
    pattern = {(1, 1): "bf", (2, 1): "bs", (3, 1): "bs", (4, 1): "bf",
               (1, 2): "bs", (2, 2): "bf", (3, 2): "bf", (4, 2): "bs"}
    tabs = {(1, 1): "right", (3, 1): "right", (4, 1): "right", (1, 2): "left", (2, 2): "left", (4, 2): "left"}
    ring = [(c, 0) for c in range(6)] + [(c, 3) for c in range(6)] + [(0, 1), (0, 2), (5, 1), (5, 2)]

    # draw the units and reach each real top from the row gap
    columns = {}
    for column in range(6):
        for row in range(4):
            x, y = column * across, row * up
            columns[column, row] = mim(cell, x, y, unit, unit, tab=tabs.get((column, row)), cover=False)
            if (column, row) in pattern:
                edge = y + unit - 0.425 if row == 1 else y + 0.425
                top_via(cell, x + unit / 2, edge)
                wire(cell, MET4, [(x + unit / 2, edge), (x + unit / 2, middle)], 0.4)

    # merge same-net neighbours across the middle column gap
    for row in (1, 2):
        rect(cell, MET3, 2 * across + unit, row * up - 0.2, 3 * across, row * up + unit + 0.2)

    # join diagonal neighbours and drop each net to its line
    jog, shelf = middle - 0.45, up - (up - unit) / 2
    paths = [("bf", [(columns[2, 2], 2 * up + unit / 2), (columns[2, 2], jog), (columns[1, 1], jog),
                     (columns[1, 1], up + unit / 2), (columns[1, 1], shelf), (across + unit + gap / 2, shelf),
                     (across + unit + gap / 2, lines["bf"])]),
             ("bs", [(columns[4, 2], 2 * up + unit / 2), (columns[4, 2], jog), (columns[3, 1], jog),
                     (columns[3, 1], up + unit / 2)]),
             ("bf", [(columns[4, 1], up + unit / 2), (columns[4, 1], shelf), (4 * across + unit + gap / 2, shelf),
                     (4 * across + unit + gap / 2, lines["bf"])]),
             ("bs", [(columns[1, 2], 2 * up + unit / 2), (columns[1, 2], middle), (unit + gap / 2, middle),
                     (unit + gap / 2, lines["bs"])]),
             ("bs", [(2 * across + unit + gap / 2, up + unit / 2), (2 * across + unit + gap / 2, lines["bs"])])]
    for n in (-1, 0, 1):
        via2(cell, 2 * across + unit + gap / 2, up + unit / 2 + n * 0.5)
    rect(cell, MET2, 2 * across + unit + gap / 2 - 0.185, up + unit / 2 - 0.685,
         2 * across + unit + gap / 2 + 0.185, up + unit / 2 + 0.685)
    drops = {"bs": [], "bf": []}
    for net, points in paths:
        wire(cell, MET2, points, 0.3)
        if points[-1][1] == lines[net]:
            via2(cell, *points[-1])
            drops[net].append(points[-1][0])

    # merge the dummy plates, with narrow bridges over the drops in the bottom row
    tie = (3 * across + unit + gap / 2, 0.9)
    for column, row in ring:
        x, y = column * across, row * up
        if (column + 1, row) in ring and row == 3 or (column, row) == (3, 0):
            rect(cell, MET3, x + unit, y - 0.2, x + across, y + unit + 0.2)
        elif (column + 1, row) in ring:
            rect(cell, MET3, x + unit, y + unit / 2 - 0.25, x + across, y + unit / 2 + 0.25)
        if (column, row + 1) in ring and column in (0, 5) and (column, row) != (5, 1):
            rect(cell, MET3, x - 0.2, y + unit, x + unit + 0.2, y + up)

    # tie each dummy top to the ring in the nearest gap
    for column, row in ring:
        x, y = column * across, row * up
        if row in (0, 3):
            side = 1 if column < 5 else -1
            pad = (x + unit / 2 + side * (unit / 2 - 0.425), y + unit / 2)
            spot = (x + unit / 2 + side * (unit + gap) / 2, y + unit / 2)
        else:
            side = -1 if row == 1 else 1
            pad = (x + unit / 2, y + unit / 2 + side * (unit / 2 - 0.425))
            spot = (x + unit / 2, y + unit / 2 + side * (unit + (up - unit)) / 2)
        top_via(cell, *pad)
        wire(cell, MET4, [pad, spot], 0.4)
        via3(cell, *spot)

    # join the top plates in the row gap and leave on the right
    wire(cell, MET4, [(across + unit / 2, middle), (6 * across, middle)], 0.4)
    via2(cell, *tie)
    return cell, {"sum": (6 * across, middle), "vss": tie}, drops, lines


# Ring amplifier

def ringamp():
    """Ring amplifier with C_AZ on its left; every size comes from the table below."""
    sizes = {"m1n": (4, 0.15), "m1p": (8, 0.15), "sazn": (0.7, 0.15), "sazp": (0.42, 0.35),
             "m2p": (2.25, 0.15), "m2n": (1.125, 0.15), "mbp": (0.63, 0.35), "mbn": (1.26, 1.0),
             "svcp": (0.42, 0.15), "svcn": (0.42, 0.15), "m3p": (4, 0.15), "m3n": (2, 0.15)}
    lvt = {"sazn", "sazp", "mbp"}
    hvt = {"m3p"}
    finger, unit, units = 4.0, 4.85, 4
    nmos = [("m1n", "vss", "v1", "g"), ("sazn", "g", "v1", "az"), ("m2n", "vss", "vcn", "v1"),
            ("mbn", "x", "vcn", "vdd_n"), ("svcn", "vss", "vcn", "en_n"), ("m3n", "vss", "out", "vcn")]
    pmos = [("m1p", "vdd", "v1", "g"), ("sazp", "g", "v1", "az_n"), ("m2p", "vdd", "vcp", "v1"),
            ("svcp", "vdd", "vcp", "en"), ("m3p", "vdd", "out", "vcp")]
    bias = ("mbp", "vcp", "x", "vss_p")
    order = ["vcn", "x", "az", "en", "en_n", "vss_p", "g", "out", "v1", "vdd_n", "az_n", "vcp"]
    cell = LAYOUT.create_cell("ringamp")

    # split wide devices into equal fingers and keep 0.9 um around implanted ones
    def row(devices):
        placed = []
        for name, left, right, gate in devices:
            w, l = sizes[name]
            count = max(1, -int(-w // finger))
            for n in range(count):
                implant = "hvt" if name in hvt else name in lvt
                placed.append([name, w / count, l, implant, left, right, gate, 0.6])
        for one, other in zip(placed, placed[1:]):
            if one[3] or other[3]:
                one[7] = 0.9
        return [tuple(one) for one in placed]

    nrow, prow = row(nmos), row(pmos)
    ntall, ptall = max(one[1] for one in nrow), max(one[1] for one in prow + row([bias]))
    bottom = 0.505
    found, right = half_row(cell, "n", bottom, 0.0, nrow, 1)
    npins = [pin for pins in found.values() for pin in pins]
    first = bottom + ntall + 0.335 + 0.145 + 0.35
    tracks = {net: first + n * PITCH for n, net in enumerate(order)}
    top = first + (len(order) - 1) * PITCH + 0.45 + 0.335 + ptall
    found, middle = half_row(cell, "p", top, 0.2, prow, 1)
    ppins = [pin for pins in found.values() for pin in pins]
    rails = {"vdd": pframe(cell, -0.6, middle - 0.1, top, ptall)}

    # tie gates on the far supply through tracks of their own (vdd_n, vss_p)
    ppins.append((middle - 0.3, rails["vdd"], "vdd_n"))

    # put the bias PMOS in its own well on vcp
    found, edge = half_row(cell, "p", top, middle + 2.1, row([bias]), 1)
    ppins += found["mbp"]
    right = max(right, edge) + 0.6
    well = pframe(cell, middle + 1.9, right, top, ptall)
    ppins.append((right - 0.3, well, "vcp"))
    rails["vss"] = nframe(cell, -0.6, right, bottom, ntall)
    npins.append((right - 0.3, rails["vss"], "vss_p"))

    # draw C_AZ, plates merged on sum and tops joined on g
    pitch = unit + 1.0
    x0, y0 = -2.7 - 2 * unit - 1.0, first - 1.0
    for n in range(units):
        mim(cell, x0 + (n % 2) * pitch, y0 + (n // 2) * pitch, unit, unit, tab=None)
    span = unit + pitch
    rect(cell, MET3, x0 - 1.4, y0 - 0.2, x0 + span + 0.2, y0 + span + 0.2)
    rect(cell, MET4, x0 + 0.2, y0 + unit / 2 - 0.5, x0 + span - 0.2, y0 + unit / 2 + 0.5)
    rect(cell, MET4, x0 + 0.2, y0 + pitch + unit / 2 - 0.5, x0 + span - 0.2, y0 + pitch + unit / 2 + 0.5)
    rect(cell, MET4, x0 + unit / 2 - 0.5, y0 + 0.2, x0 + unit / 2 + 0.5, y0 + span - 0.2)
    rect(cell, MET4, x0 + pitch + unit / 2 - 0.5, y0 + 0.2, x0 + pitch + unit / 2 + 0.5, y0 + span - 0.2)
    island = x0 + span + 1.7
    rect(cell, MET4, x0 + span - 1.0, tracks["g"] - 0.5, island + 0.25, tracks["g"] + 0.5)
    via3(cell, island, tracks["g"])
    via2(cell, island, tracks["g"])
    sum_at = (x0 - 0.8, y0 + span / 2)
    for dy in (-0.5, 0.0, 0.5):
        via3(cell, sum_at[0], sum_at[1] + dy)

    # wire the channel and label the ports
    ports = {net: right - 0.3 for net in ("out", "az", "az_n", "en", "en_n")}
    spans = connect(cell, npins + ppins, tracks, rails, list(ports.items()) + [("g", island)])
    for net, x in ports.items():
        label(cell, MET2, net, x, tracks[net])
    for net in ("g", "v1", "vcp", "vcn", "x"):
        label(cell, MET2, net, min(spans[net]), tracks[net])
    label(cell, MET3, "sum", *sum_at)
    label(cell, MET1, "vss", 0, rails["vss"])
    label(cell, MET1, "vdd", 0, rails["vdd"])
    ends = {net: (x, tracks[net]) for net, x in ports.items()}
    ends.update({"sum": sum_at, "plate": (sum_at[0], y0 - 0.2), "g": (island, tracks["g"]),
                 "vdd": (middle - 0.4, rails["vdd"])})
    return cell, ends, right, rails


# Stage assembly

BUS = ["out", "vrefp", "vrefn", "vin", "th_hi", "th_lo", "vcm", "hi", "lo", "pa", "pa_n", "pse", "pse_n", "ps", "ps_n"]
PORTS = ["vin", "out", "vrefp", "vcm", "vrefn", "th_hi", "th_lo", "ps", "ps_n", "pse", "pse_n", "pa", "pa_n",
         "hi", "lo"]
STEP = 0.85


class Placed:
    """A block placed in the top cell, optionally mirrored about its own y axis."""

    def __init__(self, top, made, x, y, mirror=False):
        self.cell, self.ports, *more = made
        self.right, self.rails = more if more else (0.0, {})
        self.x, self.y, self.mirror = x, y, mirror
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))
        top.insert(db.CellInstArray(self.cell.cell_index(), trans))

    def at(self, x, y=None):
        if y is None:
            x, y = self.ports[x]
        return (self.x - x if self.mirror else self.x + x), self.y + y


def drop(top, start, column, bottom, net, spans):
    """Port track end to a met3 riser at x = column, then down to its bus line."""
    x, y = start
    wire(top, MET2, [(x, y), (column, y)], TRACK)
    via2(top, column, y)
    wire(top, MET3, [(column, y), (column, bottom)], 0.3)
    via2(top, column, bottom)
    spans.setdefault(net, []).append(column)


def riser(top, starts, x, end):
    """Port track ends to one met3 riser at x that runs to y = end."""
    for start in starts:
        wire(top, MET2, [start, (x, start[1])], TRACK)
        via2(top, x, start[1])
    ys = [start[1] for start in starts] + [end]
    wire(top, MET3, [(x, min(ys)), (x, max(ys))], 0.3)


def main():
    top = LAYOUT.create_cell("stage1")
    upper, floor = 24.0, 31.0
    bus = {net: -3.0 - 0.7 * n for n, net in enumerate(BUS)}
    spans = {}

    # place the comparators and their clock from the left, leaving riser gaps between them
    comparator = strongarm()
    high = Placed(top, comparator, 0.6 + comparator[2] + 0.33, 0.0, mirror=True)
    gap_a = high.x + comparator[2] + 0.33 + 0.6
    clock = Placed(top, clock_inverters(), gap_a + 2 * STEP + 1.53, 0.0)
    gap_b = clock.at(clock.right + 0.33, 0.0)[0] + 0.6
    low = Placed(top, comparator, gap_b + 5 * STEP + 0.93 + comparator[2], 0.0)
    gap_c = low.x + comparator[2] + 0.33 + 0.6

    # place the DAC, then the MDAC switches with the bs and bf risers apart between them
    dac = Placed(top, dac_switch(), gap_c + 6 * STEP + 1.53, 0.0)
    bs_riser = dac.at(dac.right + 0.93, 0.0)[0]
    switch = Placed(top, switches(), bs_riser + 7 * STEP + 1.53, 0.0)

    # place the upper tier: bootstrap, capacitor array, ring amplifier and the sum switch beside C_AZ
    # The bootstrap's ports drop through the gap beside the clock, which sets how far left it sits.
    # The array sits 3.5 um right of the DAC, so that the bs riser lies past the array's middle bs drop.
    boot = Placed(top, bootstrap_switch(), gap_b + 3 * STEP + 2.3, upper)
    made = mdac_array()
    array = Placed(top, made[:2], dac.x + 3.5, floor)
    drops, lines = made[2:]
    amp = Placed(top, ringamp(), array.x + 42.0 + 1.4 + 14.8, upper)
    plate_x, plate_y = amp.at("plate")
    reset = Placed(top, sum_switch(), plate_x - 2.6, upper)
    print("placed", ", ".join(cell.name for cell in LAYOUT.each_cell() if cell.name != "stage1"))

    # drop the ports to the bus below the lower tier
    for block, port, net, x in (
            (high, "inn", "th_hi", high.x - comparator[2] - 0.93),
            (high, "inp", "vin", gap_a), (high, "outp", "hi", gap_a + STEP),
            (clock, "pse_n", "pse_n", gap_a + 2 * STEP),
            (boot, "clk", "ps", gap_b + STEP), (boot, "vin", "vin", gap_b + 2 * STEP),
            (boot, "clk_n", "ps_n", gap_b + 3 * STEP), (low, "outp", "lo", gap_b + 4 * STEP),
            (low, "inp", "th_lo", gap_b + 5 * STEP),
            (low, "inn", "vin", gap_c), *((dac, port, port, gap_c + n * STEP) for n, port in enumerate(
                ("vcm", "vrefn", "vrefp", "pa", "lo", "hi"), 1)),
            *((switch, port, port, bs_riser + n * STEP) for n, port in enumerate(
                ("out", "vcm", "ps_n", "pa_n", "pa", "ps"), 1)),
            *((reset, port, port, reset.at(-1.53 - n * STEP, 0.0)[0])
              for n, port in enumerate(("pse", "vcm", "pse_n"))),
            *((amp, port, net, amp.at(amp.right, 0.0)[0] + 1.4 + STEP * n) for n, (port, net) in enumerate(
                (("out", "out"), ("az", "pse"), ("az_n", "pse_n"), ("en", "pa"), ("en_n", "pa_n"))))):
        drop(top, block.at(port), x, bus[net], net, spans)
    for net, xs in spans.items():
        wire(top, MET2, [(min(xs) - 0.3, bus[net]), (max(xs) + 0.3, bus[net])], TRACK)

    # run the comparator clock over the clock inverters
    clock_line = high.at("clk")[1]
    wire(top, MET2, [high.at("clk"), low.at("clk")], TRACK)
    riser(top, [clock.at("ckc")], gap_b, clock_line)
    via2(top, gap_b, clock_line)

    # run bs and bf to their lines under the array, bs from the bootstrap, the DAC and the switches
    line_y = {net: floor + y for net, y in lines.items()}
    vout_riser = boot.at(boot.right, 0.0)[0] + 1.1
    riser(top, [boot.at("vout")], vout_riser, line_y["bs"])
    riser(top, [dac.at("bot"), switch.at("bs")], bs_riser, line_y["bs"])
    riser(top, [switch.at("bf")], bs_riser + 7 * STEP, line_y["bf"])
    wire(top, MET3, [(vout_riser, line_y["bs"]), (bs_riser, line_y["bs"])], 0.3)
    ends = [array.x + x for x in drops["bf"]] + [bs_riser + 7 * STEP]
    wire(top, MET3, [(min(ends), line_y["bf"]), (max(ends), line_y["bf"])], 0.3)

    # run sum from the array to the C_AZ plate in met4, and from the plate down to the reset switch
    x, y = array.at("sum")
    wire(top, MET4, [(x, y), (plate_x, y), amp.at("sum")], 0.5)
    riser(top, [reset.at("sum")], plate_x, plate_y)

    # strap vss under each tier and join the straps on the left
    left = high.x - comparator[2] - 1.8
    for y, x2 in ((0.0, switch.at(switch.right + 0.6, 0.0)[0]), (upper, amp.x)):
        wire(top, MET1, [(left, y), (x2, y)], 0.41)
        stack(top, left, y, 1, 3)
    wire(top, MET3, [(left, 0.0), (left, upper)], 0.5)
    x, y = array.at("vss")
    wire(top, MET2, [(x, y), (x, upper)], TRACK)
    via1(top, x, upper)

    # run one vdd line between the tiers and feed it from every well rail
    supply = 20.0
    wire(top, MET2, [(left, supply), (amp.at("vdd")[0] + 0.3, supply)], 0.5)
    wire(top, MET1, [boot.at(-0.6, boot.rails["vdd"]), boot.at(-1.85, boot.rails["vdd"])], 0.41)
    wire(top, MET1, [reset.at(-0.6, reset.rails["vdd"]), reset.at(-0.85, reset.rails["vdd"])], 0.41)
    feeds = [block.at(local, block.rails["vdd"]) for block, local in (
        (dac, -0.3), (high, 0.0), (clock, 2.0), (low, 0.0), (switch, 4.0), (boot, -1.45), (reset, -0.6))]
    for x, y in feeds + [amp.at("vdd")]:
        stack(top, x, y, 1, 3)
        wire(top, MET3, [(x, y), (x, supply)], 0.3)
        via2(top, x, supply)

    # label the ports, and sum, g, bs and bf for probing
    for net in PORTS:
        label(top, MET2, net, min(spans[net]), bus[net])
    label(top, MET2, "vdd", left + 1.0, supply)
    label(top, MET1, "vss", left + 1.0, 0.0)
    label(top, MET3, "sum", plate_x, (reset.at("sum")[1] + plate_y) / 2)
    label(top, MET3, "g", *amp.at("g"))
    label(top, MET3, "bs", vout_riser + 1.0, line_y["bs"])
    label(top, MET3, "bf", min(ends) + 1.0, line_y["bf"])
    print("wired", len(spans), "bus lines")

    os.makedirs("build/layout", exist_ok=True)
    LAYOUT.write("build/layout/stage1.gds")
    print("wrote build/layout/stage1.gds")


if __name__ == "__main__":
    main()
