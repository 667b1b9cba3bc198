"""First integrator of kokmod, drawn on SKY130 layers."""

import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, CAPM = (93, 44), (94, 20), (95, 20), (89, 44)
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# PITCHES
COLUMN = 0.46  # vertical met2 drops
TRACK = 0.8  # horizontal met3 tracks
UNIT = 2.4  # cap_mim_m3_1 unit cell side
SHARED = UNIT + 0.84  # units on one bottom plate
SINGLE = UNIT + 1.5  # units on plates of their own, 1.34 um from unrelated met3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("kokmod_int1")


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


# CONTACT STACKS

def via1(x, y):
    square(VIA1, x, y, 0.075)
    rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(MET2, x - 0.14, y - 0.16, x + 0.14, y + 0.16)


def via2(x, y):
    square(VIA2, x, y, 0.1)
    rect(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(x, y):
    square(VIA3, x, y, 0.1)
    rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def poly_contact(x, y):
    square(LICON, x, y, 0.085)
    rect(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    square(NPC, x, y, 0.19)
    rect(LI, x - 0.085, y - 0.185, x + 0.085, y + 0.185)
    square(MCON, x, y, 0.085)
    square(MET1, x, y, 0.16)


# TRANSISTOR

REGION = 0.29  # source or drain length, one contact column


def transistor_width(w, l, fingers):
    return fingers * l + (fingers + 1) * REGION


def transistor(x, kind, w, l, fingers, nets, row_top):
    """One device in its own slot from column x, body tap on top. Returns the terminals and the next slot's column."""
    finger = w / fingers
    xs = x + COLUMN
    left = xs + 0.1
    width = transistor_width(w, l, fingers)
    right = left + width
    xg = round((left + right) / 2 * 200) / 200
    xd = max(right + 0.1, xg + COLUMN)
    slot = (x - 0.23, xd + 0.23)
    ys, yd, ygc = -0.45, finger + 0.45, finger + 1.25

    rect(DIFF, left, 0, right, finger)
    rect(NSDM if kind == "n" else PSDM, left - 0.125, -0.125, right + 0.125, finger + 0.125)
    contacts = max(1, int((finger - 0.29) / 0.34) + 1)
    first = finger / 2 - (contacts - 1) * 0.17
    for region in range(fingers + 1):
        cx = left + region * (l + REGION) + REGION / 2
        for k in range(contacts):
            square(LICON, cx, first + 0.34 * k, 0.085)
        low, high = first - 0.165, first + 0.34 * (contacts - 1) + 0.165
        if region % 2 == 0:
            rect(LI, cx - 0.085, ys - 0.1, cx + 0.085, high)
            square(MCON, cx, ys, 0.085)
        else:
            rect(LI, cx - 0.085, low, cx + 0.085, yd + 0.1)
            square(MCON, cx, yd, 0.085)
    sources = [left + r * (l + REGION) + REGION / 2 for r in range(0, fingers + 1, 2)]
    drains = [left + r * (l + REGION) + REGION / 2 for r in range(1, fingers + 1, 2)]
    rect(MET1, xs - 0.16, ys - 0.16, max(sources) + 0.16, ys + 0.16)
    rect(MET1, min(drains) - 0.16, yd - 0.16, xd + 0.16, yd + 0.16)

    for k in range(fingers):
        gx = left + REGION + k * (l + REGION)
        rect(POLY, gx, -0.13, gx + l, ygc - 0.1)
    rect(POLY, left + REGION, ygc - 0.3, right - REGION, ygc - 0.1)
    poly_contact(xg, ygc)

    tap_low = row_top
    rect(TAP, slot[0], tap_low, slot[1], tap_low + 0.41)
    rect(PSDM if kind == "n" else NSDM, slot[0] - 0.125, tap_low - 0.125, slot[1] + 0.125, tap_low + 0.535)
    for k in range(int((slot[1] - slot[0] - 0.2) / 0.46)):
        square(LICON, slot[0] + 0.2 + 0.46 * k, tap_low + 0.205, 0.085)
    rect(LI, slot[0], tap_low + 0.12, slot[1], tap_low + 0.29)
    square(MCON, x, tap_low + 0.205, 0.085)
    rect(MET1, slot[0], tap_low + 0.045, slot[1], tap_low + 0.365)
    if kind == "p":
        rect(NWELL, slot[0] - 0.18, -0.3, slot[1] + 0.18, tap_low + 0.59)

    drain, gate, source, body = nets
    ends = [(x, tap_low + 0.205, body), (xs, ys, source), (xg, ygc, gate), (xd, yd, drain)]
    for cx, cy, _ in ends:
        via1(cx, cy)
    return ends, xd + COLUMN


def row_top(devices):
    """Tap height of a row, above the tallest gate contact."""
    return max(w / fingers for _, w, _, fingers, _ in devices) + 1.25 + 0.5


# RESISTOR
# res_high_po at w = 0.35 with the kit's 2 um contact heads.

def resistor(x, length, nets):
    """A vertical res_high_po; its lower head drops at x, its upper head at the next column."""
    xr, half = x, length / 2
    yc = half + 2.08 - 1.5
    rect(PSDM, xr - 0.285, yc - half - 2.19, xr + 0.285, yc + half + 2.19)
    rect((86, 20), xr - 0.635, yc - half - 2.28, xr + 0.635, yc + half + 2.28)
    rect(POLY, xr - 0.175, yc - half - 2.08, xr + 0.175, yc + half + 2.08)
    rect(NPC, xr - 0.27, yc - half - 2.175, xr + 0.27, yc + half + 2.175)
    rect((66, 13), xr - 0.175, yc - half, xr + 0.175, yc + half)
    for sign in (1, -1):
        inner, outer = yc + sign * half, yc + sign * (half + 2.0)
        rect(LICON, xr - 0.095, inner, xr + 0.095, outer)
        rect(LI, xr - 0.175, inner - sign * 0.08, xr + 0.175, outer + sign * 0.08)
        for k in range(6):
            square(MCON, xr, inner + sign * (0.095 + 0.36 * k), 0.085)
        rect(MET1, xr - 0.125, inner - sign * 0.055, xr + 0.125, outer + sign * 0.05)
    low, high = yc - half - 1.0, yc + half + 1.0
    via1(xr, low)
    rect(MET1, xr - 0.125, high - 0.16, xr + COLUMN + 0.13, high + 0.16)
    via1(xr + COLUMN, high)
    return [(xr, low, nets[0]), (xr + COLUMN, high, nets[1])], xr + 2 * COLUMN + 0.8


# CAPACITORS

def capacitor(x, y, columns, rows, count, top_net, bottom_net, up, side=UNIT, ring=False, mirrored=False):
    """Units on one bottom plate and one top plate, terminals at y, the array above (up) or below it.
    A ring of dummy units, shorted to the bottom plate, can surround the array. The top plate's
    terminal and strap sit at the right end, or at the left end when mirrored."""
    pitch = side + 0.84
    sign = 1 if up else -1
    edge = 0.84 if ring else 0.14
    near = y + sign * (2.25 + (pitch + 0.7) * ring)
    far = near + sign * (rows * pitch - 0.84)
    x0 = x + (pitch + 0.7) * ring
    x2 = x0 + columns * pitch - 0.84
    rect(MET3, x0 - edge - pitch * ring, near - sign * (edge + pitch * ring), x2 + edge + pitch * ring, far + sign * (edge + pitch * ring))
    placed = 0
    for r in range(rows):
        for c in range(columns):
            if placed == count:
                break
            ux, uy = x0 + c * pitch, near + sign * r * pitch
            rect(CAPM, ux, uy, ux + side, uy + sign * side)
            via3(ux + side / 2, uy + sign * side / 2)
            placed += 1
        middle = near + sign * (r * pitch + side / 2)
        rect(MET4, x0 if mirrored else x0 + side / 2, middle - 0.3, x2 - side / 2 if mirrored else x2, middle + 0.3)
    strap = x0 if mirrored else x2 - 0.6
    rect(MET4, strap, near, strap + 0.6, near + sign * ((count - 1) // columns * pitch + side))

    # DUMMY RING
    for r in range(-1, rows + 1) if ring else ():
        for c in range(-1, columns + 1):
            if 0 <= r < rows and 0 <= c < columns:
                continue
            ux, uy = x0 + c * pitch, near + sign * r * pitch
            cx, cy = ux + side / 2, uy + sign * side / 2
            rect(CAPM, ux, uy, ux + side, uy + sign * side)
            via3(cx, cy)
            if c in (-1, columns):
                lx, ly = (ux - 0.42, cy) if c < 0 else (ux + side + 0.42, cy)
            else:
                lx, ly = (cx, uy - sign * 0.42) if r < 0 else (cx, uy + sign * (side + 0.42))
            rect(MET4, min(cx, lx) - 0.2, min(cy, ly) - 0.2, max(cx, lx) + 0.2, max(cy, ly) + 0.2)
            via3(lx, ly)

    xb, xt = (x2 - 0.2, x0 + 0.2) if mirrored else (x0 + 0.2, x2 - 0.2)
    rect(MET3, xb - 0.2, y, xb + 0.2, near)
    if up:
        via2(xb, y)
        rect(MET4, xt - 0.2, y + sign * 0.5, xt + 0.2, near + sign * 0.3)
        rect(MET3, xt - 0.2, y - sign * 0.25, xt + 0.2, y + sign * 0.75)
        via3(xt, y + sign * 0.5)
        via2(xt, y)
    else:
        via3(xb, y)
        rect(MET4, xt - 0.2, y, xt + 0.2, near + sign * 0.3)
    return [(xb, y, bottom_net), (xt, y, top_net)], x2 + 1.5 + (pitch + 0.7) * ring


# ROUTING

class Channel:
    """Horizontal met3 tracks, one a net, below (or above) the terminals that drop onto them."""

    def __init__(self, nets, first, step):
        self.y = {net: first + step * k for k, net in enumerate(nets) if net}
        self.span = {}

    def drop(self, x, y, net, metal=MET2):
        """A vertical from a terminal to the net's track, on met2, or on met4 from the capacitors below."""
        ty = self.y[net]
        low, high = sorted((y, ty))
        if metal == MET2:
            rect(MET2, x - 0.14, low - 0.185 * (ty == low), x + 0.14, high + 0.185 * (ty == high))
            via2(x, ty)
        else:
            rect(MET4, x - 0.2, low - 0.2 * (ty == low), x + 0.2, high + 0.2 * (ty == high))
            via3(x, ty)
        self.reach(x, net)

    def reach(self, x, net):
        a, b = self.span.get(net, (x, x))
        self.span[net] = (min(a, x), max(b, x))

    def draw(self):
        for net, (a, b) in self.span.items():
            rect(MET3, a - 0.2, self.y[net] - 0.2, max(b, a + 0.6) + 0.2, self.y[net] + 0.2)


def label(net, x, y, layer=MET3):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(net, nm(x), nm(y)))


def place(x, elements, nets, channel, local):
    """Devices and capacitors along the top row, each terminal dropped onto its track."""
    devices = [element for element in elements if element[0] in "np"]
    height = row_top(devices) if devices else 0
    before = None
    starts = []
    for element in elements:
        kind = element[0]
        here = (kind, element[-1][-1]) if kind in "np" else (kind,)
        if before and before != here:
            x += 1.8
        starts.append(x)
        if kind == "c":
            terminals, x = capacitor(x, -0.45, 1, 1, 1, *element[2], up=True, side=element[1])
        elif kind == "r":
            terminals, x = resistor(x + 0.8, element[1], element[2])
        else:
            terminals, x = transistor(x, kind, *element[1:4], element[4], height)
        for cx, cy, net in terminals:
            if net in local.y:
                local.drop(cx, cy, net)
            else:
                channel.drop(cx, cy, nets.get(net, net))
        before = here
    return x, starts


def group(x, elements, nets, channel, internal=()):
    """A run of devices and capacitors on the top row; internal nets go to a channel of their own under it."""
    local = Channel(internal, -1.6, -TRACK)
    x, starts = place(x, elements, nets, channel, local)
    local.draw()
    return x + 1.4, starts


# BOOTSTRAPPED SWITCH
# Ports in, out, on, vdd and vss. The boost capacitor sits over the switch's own row, and the
# internal nets stay on six short tracks under it.

BOOTSW = [
    ("p", 1, 0.15, 1, ("onb", "on", "vdd", "vdd")),
    ("p", 0.5, 0.15, 1, ("pass", "on", "vdd", "vdd")),
    ("p", 4, 0.15, 2, ("top", "gate", "vdd", "top")),
    ("p", 0.42, 0.2, 1, ("gate", "pass", "top", "top")),
    ("n", 0.42, 0.15, 1, ("onb", "on", "vss", "vss")),
    ("n", 0.42, 0.15, 1, ("vdd", "on", "gatex", "vss")),
    ("n", 1, 0.15, 1, ("gatex", "onb", "vss", "vss")),
    ("n", 0.5, 0.15, 1, ("gate", "vdd", "gatex", "vss")),
    ("n", 2, 0.15, 1, ("bot", "onb", "vss", "vss")),
    ("n", 0.42, 0.15, 1, ("pass", "on", "bot", "vss")),
    ("n", 0.5, 0.15, 1, ("pass", "gate", "bot", "vss")),
    ("n", 4, 0.15, 2, ("bot", "gate", "in", "vss")),
    ("n", 2, 0.15, 1, ("out", "gate", "in", "vss")),
]
BOOTSW_INSIDE = ("bot", "top", "gate", "pass", "onb", "gatex")
BOOST = 10  # boost capacitor side, as in the schematic


def boost_capacitor(x0, y0, side, local):
    """One MIM plate over the row. Its met3 bottom plate reaches down to the bot track and its top
    plate drops on met4 to the top track."""
    rect(CAPM, x0, y0, x0 + side, y0 + side)
    rect(MET3, x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    middle = y0 + side / 2
    for k in range(4):
        square(VIA3, x0 + side * (2 * k + 1) / 8, middle, 0.1)
    rect(MET4, x0 + side / 8 - 0.3, middle - 0.3, x0 + side * 7 / 8 + 0.3, middle + 0.3)
    xb = x0 + 0.2
    rect(MET3, xb - 0.2, local.y["bot"] - 0.2, xb + 0.2, y0)
    local.reach(xb, "bot")
    local.drop(x0 + side / 2, middle, "top", metal=MET4)


def bootsw(x, channel, into, out, on):
    local = Channel(BOOTSW_INSIDE, -1.6, -TRACK)
    end, _ = place(x, BOOTSW, {"in": into, "out": out, "on": on}, channel, local)
    boost_capacitor((x + end - BOOST) / 2, 0, BOOST, local)
    local.draw()
    return end + 1.4


# FIRST OTA
# The input pair alternates its units ABBA. The two itest units sit in the middle of the tail
# row, so copy and tail share one centroid; a dummy closes each end of the row.

def pmos(w, l, fingers, d, g, s, b="vdd"):
    return ("p", w, l, fingers, (d, g, s, b))


def nmos(w, l, fingers, d, g, s):
    return ("n", w, l, fingers, (d, g, s, "vss"))


def refresh(first, second, out, outn, ctl):
    """One set of the switched-capacitor common-mode refresh, its switches beside its two capacitors.
    It sits on the outputs in the first phase and takes vcmo and vbref in the second."""
    pairs = ((out, "outp"), (outn, "outn"), (ctl, "ctl"), (out, "vcmo"), (outn, "vcmo"), (ctl, "vbref"))
    return [*[nmos(6, 0.15, 1, d, first if k < 3 else second, s) for k, (d, s) in enumerate(pairs)],
            ("c", 6, (out, ctl)), ("c", 6, (outn, ctl)),
            *[pmos(12, 0.15, 2, d, first + "b" if k < 3 else second + "b", s) for k, (d, s) in enumerate(pairs)]]


PAIR = (60, 0.25, 6)  # input pair unit and its replicas
SOURCE = (40, 2, 4)  # every PMOS unit on ib
DUMMY = pmos(*SOURCE, "vdd", "vdd", "vdd")
TAIL = [pmos(*SOURCE, "com", "ib", "vdd")] * 10
ITEST = [pmos(*SOURCE, "imonr", "ib", "vdd")] * 2

INPUT_PAIR = [pmos(*PAIR, *unit, "com") for unit in [("foldn", "inp", "com"), ("foldp", "inn", "com"),
                                                    ("foldp", "inn", "com"), ("foldn", "inp", "com")] * 10]
OTA1 = [
    pmos(*SOURCE, "ibr", "ib", "vdd"),
    pmos(20, 2, 2, "vbref", "ib", "vdd"),
    pmos(*SOURCE, "vcn", "ib", "vdd"),
    DUMMY, *TAIL, *ITEST, *TAIL, DUMMY,
    pmos(*PAIR, "ib", "inp", "ibr", "ibr"),
    pmos(*PAIR, "ib", "inn", "ibr", "ibr"),
    *[pmos(*PAIR, "imon", gate, "imonr", "imonr") for gate in ("inp", "inn", "inn", "inp")],
    *INPUT_PAIR,
    nmos(64, 3, 10, "foldp", "vbref", "vss"),
    nmos(64, 3, 10, "foldp", "ctl", "vss"),
    nmos(36, 0.75, 4, "outp", "vcn", "foldp"),
    nmos(36, 0.75, 4, "outn", "vcn", "foldn"),
    nmos(64, 3, 10, "foldn", "ctl", "vss"),
    nmos(64, 3, 10, "foldn", "vbref", "vss"),
    nmos(3.76, 3, 1, "vbref", "vbref", "vss"),
    nmos(6, 0.75, 1, "vcn", "vcn", "vcns"),
    nmos(7.5, 3, 1, "vcp", "vbref", "vss"),
    pmos(140, 0.5, 14, "outp", "vcp", "srcp"),
    pmos(280, 2, 28, "srcp", "ib", "vdd"),
    pmos(280, 2, 28, "srcn", "ib", "vdd"),
    pmos(140, 0.5, 14, "outn", "vcp", "srcn"),
    pmos(20, 0.5, 2, "vcpd", "vcpd", "vdd"),
    ("c", 8, ("outp", "ctl")),
    ("c", 8, ("outn", "ctl")),
    *refresh("c1", "c2", "outa", "outna", "ctla"),
    *refresh("c2", "c1", "outb", "outnb", "ctlb"),
    ("r", 26, ("vcns", "vss")),
    ("r", 24, ("vcpd", "vcp")),
]
OTA1_INSIDE = ("outa", "outna", "ctla", "outb", "outnb", "ctlb", "ctl", "vbref", "ibr", "imonr", "com",
               "vcn", "vcns", "vcpd", "vcp", "srcp", "srcn", "foldp", "foldn")
OTA1_PORTS = {"inp": "xp", "inn": "xn", "outp": "v1p", "outn": "v1n"}


# INTEGRATOR

def switch(w, d, g, s):
    return nmos(w, 0.15, 1, d, g, s)


def samplers(x, channel, phase, other, left):
    """Bootstrapped samplers. In the next phase the input plates take the other input, and the
    resonator plates are shorted."""
    positive = "inp" if left[0] == "l" else "v2p"
    negative = positive[:-1] + "n"
    x = bootsw(x, channel, positive, left + "p", phase)
    x = bootsw(x, channel, negative, left + "n", phase)
    if left[0] == "g":
        return bootsw(x, channel, left + "p", left + "n", other)
    x = bootsw(x, channel, negative, left + "p", other)
    return bootsw(x, channel, positive, left + "n", other)


def plate_switches(right, bottom, summing, top_plate, width):
    """Bottom-plate switches to vcm and the switches into the summing nodes."""
    return [switch(width, right + "p", bottom, "vcm"), switch(width, right + "n", bottom, "vcm"),
            switch(width, right + "p", summing, top_plate[0]), switch(width, right + "n", summing, top_plate[1])]


def dac_unit(k):
    """Switches of the kth CA/CB pair. The left-plate switches sit in the middle, so that each long
    drain drop to a plate track runs beside drops of its own kind or of its own capacitor only."""
    return [switch(1, f"dar{k}", "c1e", "xn"), switch(1, f"dar{k}", "c2e", "xp"),
            switch(1, f"dal{k}", f"ap{k}", "vrefp"), switch(1, f"dal{k}", f"an{k}", "vrefn"), switch(1, f"dal{k}", f"az{k}", "vcm"),
            switch(1, f"dbl{k}", f"an{k}", "vrefp"), switch(1, f"dbl{k}", f"ap{k}", "vrefn"), switch(1, f"dbl{k}", f"az{k}", "vcm"),
            switch(1, f"dbr{k}", "c1e", "xp"), switch(1, f"dbr{k}", "c2e", "xn")]


PORTS = ["inp", "inn", "v1p", "v1n", "v2p", "v2n", "vcm", "vrefp", "vrefn", "ib", "vcmo", "imon",
         "ap1", "ap2", "ap3", "ap4", "an1", "an2", "an3", "an4", "az1", "az2", "az3", "az4",
         "c1", "c1b", "c2", "c2b", "c1e", "c1eb", "c2e", "c2eb", "rstph", "vdd", "vss"]
# DAC PLATE TRACKS
# Each plate track of the floating DAC runs between two shield tracks on vss, and all of them span
# the whole group, so that no left plate, switched between the references, runs beside a right
# plate or a summing node, and every plate track sees the same neighbours to the group's ends.
# The left plates lie above the right plates. A vertical that crosses the left plates on its way
# to a right plate then crosses every left plate of both halves, whose swings cancel (the CA and
# CB plates of a unit move in opposite directions about vcm); a left plate's drop from the
# capacitors below crosses every right plate, whose charges go to both summing nodes alike.
# CA's tracks run in unit order and CB's in reverse, so each unit's two tracks lie at the same
# mean depth, and its drops run beside their own capacitor's other drop for the same length.
DAC_PLATES = [f"d{half}{side}{k}" for side in "lr" for half, units in (("a", (1, 2, 3, 4)), ("b", (4, 3, 2, 1))) for k in units]
DAC_TRACKS = [name for k, plate in enumerate(DAC_PLATES) for name in (f"shield{k}", plate)] + [f"shield{len(DAC_PLATES)}"]
DAC_SHIELDS = DAC_TRACKS[::2]

# Clocks and selects sit above the analog nets, with the supplies and references between them.
# Empty tracks keep the summing nodes and outputs off their neighbours.
TRACKS = ["c1", "c1b", "c2", "c2b", "c1e", "c1eb", "c2e", "c2eb", "rstph",
          "ap1", "an1", "az1", "ap2", "an2", "az2", "ap3", "an3", "az3", "ap4", "an4", "az4",
          "vdd", "", "xp", "", "vss", "", "xn", "", "vcm", "", "v1p", "", "vrefn", "", "v1n", "", "vrefp",
          "ib", "vcmo", "imon",
          "inp", "inn", "v2p", "v2n",
          "lap", "lan", "lbp", "lbn", "hap", "han", "hbp", "hbn", "gap", "gan", "gbp", "gbn", "gmap", "gman", "gmbp", "gmbn",
          "rap", "ran", "rbp", "rbn", "grap", "gran", "grbp", "grbn",
          *DAC_TRACKS]
CHANNEL_TOP = -22.0


def dac_order():
    """Units of the eight DAC capacitors in one row, mirrored about the middle, two dummies at each end."""
    half = [f"{plate}{k}" for _ in range(3) for k in range(1, 5) for plate in ("a", "b")]
    return ["dummy"] * 2 + half + half[::-1] + ["dummy"] * 2


RESONATOR = [("grap", "gap"), ("grap", "gmap"), ("gmap", "gap"), ("gran", "gan"), ("gran", "gman"), ("gman", "gan"),
             ("grbp", "gbp"), ("grbp", "gmbp"), ("gmbp", "gbp"), ("grbn", "gbn"), ("grbn", "gmbn"), ("gmbn", "gbn")]
HALVES = [pair for side in ("ap", "an", "bp", "bn") for pair in ((f"r{side}", f"h{side}"), (f"h{side}", f"l{side}"))]
SAMPLING = (5, 3, 15)  # columns, rows and units of each sampling array, beside its half unit in HALVES


def main(path):
    channel = Channel(TRACKS, CHANNEL_TOP, -TRACK)

    # TOP ROW, SWITCHES AND OTA
    x = samplers(0, channel, "c1", "c2", "la")
    x = samplers(x, channel, "c2", "c1", "lb")
    x = samplers(x, channel, "c1", "c2", "ga")
    x = samplers(x, channel, "c2", "c1", "gb")
    x = bootsw(x, channel, "v1p", "v1n", "rstph")
    plates = [*plate_switches("ra", "c1e", "c2e", ("xn", "xp"), 2), *plate_switches("rb", "c2e", "c1e", ("xn", "xp"), 2),
              *plate_switches("gra", "c1e", "c2e", ("xp", "xn"), 0.5), *plate_switches("grb", "c2e", "c1e", ("xp", "xn"), 0.5)]
    dac = [unit for k in range(1, 5) for unit in dac_unit(k)]
    x, starts = group(x, [*plates, *dac, switch(1, "xp", "rstph", "vcm"), switch(1, "xn", "rstph", "vcm")], {}, channel)
    # Where a right-plate drain and a left-plate drain are neighbours, the body drop between them
    # goes on down to the bottom of the left plates' tracks, so the two drains do not face each other.
    sides = [element[-1][0][2] for element in dac]
    dac_bodies = [starts[len(plates) + index] for index in range(1, len(dac)) if sides[index] != sides[index - 1]]
    x, starts = group(x, OTA1, OTA1_PORTS, channel, OTA1_INSIDE)
    ota = starts[OTA1.index(INPUT_PAIR[0])]

    # BOTTOM ROW, CAPACITORS
    # The integrating capacitors are placed under the input pair, the others to their left.
    units = [("vss", "vss")] * 2 + HALVES + RESONATOR + [("vss", "vss")] * 2
    units += [("vss", "vss") if name == "dummy" else (f"d{name[0]}r{name[1]}", f"d{name[0]}l{name[1]}") for name in dac_order()]
    sampling = (("rap", "lap"), ("ran", "lan"), ("rbp", "lbp"), ("rbn", "lbn"))
    y = CHANNEL_TOP - TRACK * len(TRACKS) - 1.0
    x = max(0, ota - len(sampling) * ((SAMPLING[0] + 2) * SHARED + 2.06) - len(units) * (UNIT + SINGLE - SHARED + 1.5))
    ends = []
    for top_net, bottom_net in sampling:
        more, x = capacitor(x, y, *SAMPLING, top_net, bottom_net, up=False, ring=True)
        ends += more
    # In the DAC row every other unit is mirrored, so that each unit's right-plate drop lies beside
    # its neighbour's right-plate drop and its left-plate drop beside its other neighbour's left.
    # A vss drop rises to the top of the right plates' tracks between two right-plate drops and
    # between the two drops of each unit, so that no right-plate drop faces a left-plate drop,
    # whatever the depth of its track.
    dac_row = len(units) - len(dac_order())
    shield_drops, gap_drops = [], []
    for index, (top_net, bottom_net) in enumerate(units):
        mirrored = index >= dac_row and (index - dac_row) % 2 == 1
        more, x = capacitor(x, y, 1, 1, 1, top_net, bottom_net, up=False, mirrored=mirrored)
        ends += more
        x += SINGLE - SHARED
        if index >= dac_row:
            gap_drops.append((more[0][0] + more[1][0]) / 2)
            if mirrored:
                gap_drops.append((right_drop + more[1][0]) / 2)
            if top_net == "vss":
                shield_drops += [end[0] for end in more]
        right_drop = more[1][0]
    for top_net, bottom_net in (("xn", "v1p"), ("xp", "v1n")):
        more, x = capacitor(x, y, 10, 14, 140, top_net, bottom_net, up=False, ring=True)
        ends += more
    for end in ends:
        channel.drop(*end, metal=MET4)

    # DAC PLATE GROUP
    # The plate tracks and shields all span the group. The shields take vss from the drops of the
    # DAC row's end dummies, which cross them on their way up to the vss track.
    for drop in shield_drops:
        channel.reach(drop, DAC_PLATES[0])
    low = min(channel.span[plate][0] for plate in DAC_PLATES)
    high = max(channel.span[plate][1] for plate in DAC_PLATES)
    for name in DAC_TRACKS:
        channel.span[name] = (low, high)
    for drop in shield_drops:
        for shield in DAC_SHIELDS:
            via3(drop, channel.y[shield])
    left_shields = DAC_SHIELDS[:len(DAC_SHIELDS) // 2 + 1]
    for body in dac_bodies:
        rect(MET2, body - 0.14, channel.y[left_shields[-1]] - 0.185, body + 0.14, channel.y["vss"])
        for shield in left_shields:
            via2(body, channel.y[shield])
    right_shields = DAC_SHIELDS[len(DAC_SHIELDS) // 2:]
    for drop in gap_drops:
        rect(MET4, drop - 0.2, y - 0.2, drop + 0.2, channel.y[right_shields[0]] + 0.2)
        for shield in right_shields:
            via3(drop, channel.y[shield])

    # PORTS
    channel.draw()
    for net in PORTS:
        a, b = channel.span.get(net, (-2.0, -2.0))
        if net not in channel.span:
            rect(MET3, a - 0.6, channel.y[net] - 0.2, a + 0.2, channel.y[net] + 0.2)
        label(net, a, channel.y[net])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
