#!/usr/bin/env python3
"""Draws integrator 1 (OTA, switches, CMFB and its unit capacitor array) into a GDS file."""

import argparse
import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, f"{PDK}/ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, f"{PDK}/ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0),
    "M3pin": (30, 2), "M3text": (30, 25), "M4pin": (50, 2), "M4text": (50, 25),
    "Gat": (5, 0), "Cont": (6, 0), "NW": (31, 0),
}

# Unit array: 50 fF cmim units on a 9.4 x 7.4 um pitch, 6 x 10 inside a ring of dummies.
# Rows of one capacitor half carry their plates on a TopMetal1 strap and bridged Metal5
# bottom plates. The two mixed rows in the middle take each unit to a Metal3 track.
UNIT = "5.72u"
PITCH_X = 9.4
PITCH_Y = 7.4
ROWS, COLS = 8, 12

# top and bottom plate of each capacitor half
PLATES = {
    "S": ("TOPP", "BOTP"), "s": ("TOPN", "BOTN"),      # Cs1
    "I": ("SUMN", "OUTP"), "i": ("SUMP", "OUTN"),      # Ci1
    "C": ("OUTP", "CMC"), "c": ("OUTN", "CMC"),        # CMFB Cc
    "R": ("RTP", "RBP"), "r": ("RTN", "RBN"),          # CMFB Cr, two units each
    "d": ("VSS", "VSS"),                               # dummy
}

# Inner rows from the bottom. Ci1 sits in whole rows ordered I i . . i I, and the mixed rows
# are point mirrors of each other, so every capacitor half has its centroid at the middle.
# The single Cc units can only be mirrored onto each other.
INNER = [
    "IIIIIIIIII",
    "iiiiiiiiii",
    "dRSsCdsSrd",
    "drSsdcsSRd",
    "iiiiiiiiii",
    "IIIIIIIIII",
]

# Metal3 tracks of the lower mixed row; the upper one takes them in reverse, so that the two
# rows meet on like nets. The Cs1 top plates, which join the summing nodes in phase 2, keep
# empty slots beside them.
MIXED_TRACKS = ["TOPP", "", "VSS", "BOTP", "RBP", "RTP", "OUTP", "CMC", "OUTN",
                "RTN", "RBN", "BOTN", "", "", "TOPN"]
TRACK_Y0, TRACK_PITCH, TRACK_W = 0.25, 0.48, 0.22


def unit_map():
    grid = [["d"] * COLS for _ in range(ROWS)]
    for r, row in enumerate(INNER):
        for c, letter in enumerate(row):
            grid[r + 1][c + 1] = letter
    return grid


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer + "text"]).insert(db.DText(text, db.DTrans(x, y)))

    def place(self, device, params, x, y, rotate=0):
        pcell = self.layout.create_cell(device, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, rotate, False, x, y)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return pcell


def draw_array(d, y_base):
    """Unit capacitors and their plate wiring; returns the (net, y, x_left) of each track."""
    grid = unit_map()
    tracks = []
    for row in range(ROWS):
        y0 = y_base + row * PITCH_Y
        yc = y0 + 2.86
        letters = grid[row]
        for col in range(COLS):
            d.place("cmim", {"w": UNIT, "l": UNIT}, col * PITCH_X, y0)
        inner = set(letters[1:-1])
        if len(inner) == 1:
            tracks += strap_row(d, letters, y0, yc)
        else:
            tracks += unit_row(d, letters, y0, yc)
    return tracks


def strap_row(d, letters, y0, yc):
    """A row of one capacitor half (dummies at the ends): strapped plates, two tracks out."""
    top, bottom = PLATES[letters[1]]
    first, last = 1, COLS - 2
    x_first, x_last = first * PITCH_X, last * PITCH_X
    d.box("TM1", x_first + 4.0, yc - 1.25, x_last + 7.9, yc + 1.25)
    for col in range(first, last):
        d.box("M5", col * PITCH_X + 6.3, y0 - 0.6, (col + 1) * PITCH_X - 0.58, y0 + 1.0)
    top_y = y0 + 5.5
    bottom_y = y0 + 1.0
    plate_leads(d, x_last, yc, top_y, bottom_y)
    # the end dummies tie to VSS through their own leads
    tracks = [(top, top_y, x_last + 7.12, None), (bottom, bottom_y, x_last - 0.3, None)]
    for col in (0, COLS - 1):
        x0 = col * PITCH_X
        plate_leads(d, x0, yc, y0 + 3.5, y0 + 3.5)
        tracks.append(("VSS", y0 + 3.5, x0 - 0.3, None))
    return tracks


def unit_row(d, letters, y0, yc):
    """A mixed row: each unit's plates down to the track of its net."""
    track_at = {}
    order = MIXED_TRACKS if "R" in letters[:3] else MIXED_TRACKS[::-1]
    for k, net in enumerate(order):
        if net:
            track_at.setdefault(net, []).append(y0 + TRACK_Y0 + TRACK_PITCH * k)
    left = {}
    for col, letter in enumerate(letters):
        x0 = col * PITCH_X
        top, bottom = PLATES[letter]
        plate_leads(d, x0, yc, track_at[top][0], track_at[bottom][-1])
        left[top] = min(left.get(top, x0 + 7.12), x0 + 7.12)
        left[bottom] = min(left.get(bottom, x0 - 0.3), x0 - 0.3)
    tracks = []
    for net, ys in track_at.items():
        for y in ys:
            tracks.append((net, y, left.get(net, -1.0), None))
    return tracks


def plate_leads(d, x0, yc, top_track, bottom_track):
    """Top plate by a TopMetal1 tab to a Metal5 island, both plates down to Metal4 stubs."""
    d.box("TM1", x0 + 4.0, yc - 1.25, x0 + 7.9, yc + 1.25)
    d.box("M5", x0 + 6.62, yc - 0.75, x0 + 7.62, yc + 0.75)
    d.via("TV1", x0 + 7.12, yc, 0.42)
    d.via("V4", x0 + 7.12, yc, 0.19)
    d.box("M4", x0 + 6.97, min(yc, top_track) - 0.2, x0 + 7.27, max(yc, top_track) + 0.2)
    d.via("V3", x0 + 7.12, top_track, 0.19)

    d.via("V4", x0 - 0.3, yc, 0.19)
    d.box("M4", x0 - 0.45, min(yc, bottom_track) - 0.2, x0 - 0.15, max(yc, bottom_track) + 0.2)
    d.via("V3", x0 - 0.3, bottom_track, 0.19)


# Device rows. A device is (name, kind, w, l, fingers, drain, gate, source); bulks are VSS
# and VDD. Each terminal gets a Metal2 bar and a Metal4 stub to the row's channel, where one
# Metal3 track a net runs to the trunks on the right. The amplifier's rows face each other
# across one channel, which keeps its inner nodes off the trunks.
STUB_PITCH = 0.6
# The summing nodes, the Cs1 top plates (summing nodes in phase 2) and the outputs keep an
# empty track or trunk on each side, which keeps their coupling to other nets small.
SPACED = {"SUMP", "SUMN", "TOPP", "TOPN", "OUTP", "OUTN", "CMC", "CMREF"}
# The common-mode control node and its reference are high-impedance, so they get VSS either
# side instead. Next to a Cs1 bottom plate they picked up a kick every phase.
LOCAL = {"FOLDP", "FOLDN", "SINKP", "SINKN", "TAIL", "RTAIL", "RSINK", "XNP", "XNN", "XPP", "XPN"}
FINGER_GAP = 0.38
GATE_BAR = (0.18, 0.62)      # poly bar above the fingers, from the finger top
SOURCE_BAR = (-0.77, -0.44)  # Metal2 below the fingers


def draw_device(d, device, x, y, flip=False):
    """One transistor with its terminal bars; returns its width and the (x, y, net) of each stub foot.

    A flipped device is mirrored about y, with its gate below and its source above.
    """
    name, kind, w, l, fingers, drain, gate, source = device
    finger_w = w / fingers
    pitch = l + FINGER_GAP
    sign = -1.0 if flip else 1.0
    at = lambda dy: y + sign * dy
    pcell = d.layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": fingers})
    d.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DCplxTrans(1.0, 0, flip, x, y)))
    strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    polys = [x + 0.34 + k * pitch + l / 2 for k in range(fingers)]
    width = strips[-1] + 0.1 - x
    stubs = [x + width + 0.45 + STUB_PITCH * k for k in range(3)]
    top = finger_w

    # gate: poly bar, one contact a finger, Metal1 and Metal2 bars
    half = max(l, 0.3) / 2
    d.box("Gat", min(polys) - half, at(top + GATE_BAR[0]), max(polys) + half, at(top + GATE_BAR[1]))
    for xp in polys:
        d.via("Cont", xp, at(top + 0.44), 0.16)
    d.box("M1", min(polys) - 0.2, at(top + 0.31), max(polys) + 0.2, at(top + 0.57))
    d.via("V1", polys[0], at(top + 0.44), 0.19)
    d.box("M2", polys[0] - 0.15, at(top + 0.30), stubs[0] + 0.15, at(top + 0.60))

    # drain in the middle of the odd strips, source below the even ones
    middle = finger_w / 2
    source_via = (SOURCE_BAR[0] + SOURCE_BAR[1]) / 2
    for k, xs in enumerate(strips):
        if k % 2:
            d.box("M1", xs - 0.145, at(middle - 0.17), xs + 0.145, at(middle + 0.17))
            d.via("V1", xs, at(middle), 0.19)
        else:
            d.box("M1", xs - 0.08, at(SOURCE_BAR[0]), xs + 0.08, at(0))
            d.box("M1", xs - 0.145, at(SOURCE_BAR[0]), xs + 0.145, at(SOURCE_BAR[1] + 0.04))
            d.via("V1", xs, at(source_via + 0.02), 0.19)
    d.box("M2", strips[1] - 0.15, at(middle - 0.15), stubs[1] + 0.15, at(middle + 0.15))
    d.box("M2", strips[0] - 0.15, at(SOURCE_BAR[0]), stubs[2] + 0.15, at(SOURCE_BAR[1]))

    # A flipped row reaches its channel by Metal2 from the bar ends, so that its stubs
    # never meet the Metal4 stubs of the row it faces.
    layer = "M2" if flip else "M4"
    feet = [(stubs[0], at(top + 0.45), gate, layer), (stubs[1], at(middle), drain, layer),
            (stubs[2], at(source_via), source, layer)]
    return stubs[2] + 0.4 - x, feet


def draw_stub(d, x, y_foot, y_track):
    """Metal2 bar end through Metal3 to a Metal4 stub that lands on a Metal3 track."""
    d.via("V2", x, y_foot, 0.19)
    d.box("M3", x - 0.2, y_foot - 0.2, x + 0.2, y_foot + 0.2)
    d.via("V3", x, y_foot, 0.19)
    low, high = min(y_foot, y_track), max(y_foot, y_track)
    d.box("M4", x - 0.15, low - 0.15, x + 0.15, max(high + 0.15, low + 0.4))
    d.via("V3", x, y_track, 0.19)


# Order of tracks and trunks, in groups that VSS separates: supplies and bias, common-mode
# control, the driven nets (clocks, decision, references), then the two signal halves
# mirrored about a VSS, so that each net of one half has the same neighbours as its twin.
# A Cs1 top plate only ever sees VSS and its summing node, because coupling to a net that
# moves between the phases adds to Cs1, and the summing node is kept off the output, whose
# coupling adds to Ci1. RSTX gets a group of its own, so VSS runs either side of it. Beside
# PD and P1X it was kicked below VSS when PD fell, which overstressed the booster.
TRACK_GROUPS = [
    ["VDD", "VBP", "VBPC", "VBN", "VBNC", "VCM"],
    ["CMREF", "RFOLD", "RTAIL", "RSINK", "CMC"],
    ["PD"],
    ["RSTX"],
    ["P1X", "P2X", "P1D", "P1DB", "P2D", "P2DB", "XPP", "XPN", "XNP", "XNN",
     "VREFP", "D", "DB", "VREFN"],
    ["VINP", "GATEP", "BOTP"],
    ["TOPP", "SUMN"],
    ["OUTP", "RTP", "RBP"],
    ["RBN", "RTN", "OUTN"],
    ["SUMP", "TOPN"],
    ["BOTN", "GATEN", "VINN"],
    ["FOLDP", "FOLDN", "SINKP", "SINKN", "TAIL"],
]


def spaced_order(nets):
    """The nets present, in track order: VSS between groups, an empty slot ("") each side of a spaced net."""
    present = set(nets)
    known = {net for group in TRACK_GROUPS for net in group}
    unknown = present - known - {"VSS"}
    if unknown:
        raise ValueError(f"no track group for {', '.join(sorted(unknown))}")
    order = []
    for group in TRACK_GROUPS:
        members = [net for net in group if net in present]
        if not members:
            continue
        if order and order[-1] != "VSS":
            order.append("VSS")
        for net in members:
            if net in SPACED:
                if order and order[-1] != "":
                    order.append("")
                order += [net, ""]
            else:
                order.append(net)
    if order and order[-1] == "":
        order.pop()
    if "VSS" in present and "VSS" not in order:
        order.append("VSS")
    return order


def draw_devices(d, devices, x0, y0, kind, flip=False):
    """A row of one device kind with its tap strip; returns the stub feet and the row's height."""
    feet = []
    x = x0
    height = max(w / f for _, _, w, _, f, *_ in devices)
    for device in devices:
        width, device_feet = draw_device(d, device, x, y0, flip)
        feet += device_feet
        x += width + 0.6
    length = x - x0

    # tap strip on the far side of the sources
    sign = -1.0 if flip else 1.0
    at = lambda dy: y0 + sign * dy
    if kind == "nmos":
        d.place("ptap1", {"w": f"{length:.2f}u", "l": "0.3u"}, x0, min(at(-2.2), at(-1.9)))
        tap_net, tap_mid = "VSS", at(-2.05)
    else:
        d.place("ntap1", {"w": f"{length:.2f}u", "l": "1u"}, x0, min(at(-2.9), at(-1.9)))
        tap_net, tap_mid = "VDD", at(-2.4)
        d.box("NW", x0 - 0.6, at(-3.4), x0 + length + 0.6, at(height + 0.9))
    d.via("V1", x0 + 0.5, tap_mid, 0.19)
    if flip:
        d.box("M2", x0 - 0.65, tap_mid - 0.15, x0 + 0.65, tap_mid + 0.15)
        feet.append((x0 - 0.5, tap_mid, tap_net, "M2"))
    else:
        foot = at(SOURCE_BAR[0] - 0.65)
        d.box("M2", x0 + 0.35, tap_mid - 0.15, x0 + 0.65, foot + 0.15)
        feet.append((x0 + 0.5, foot, tap_net, "M4"))
    return feet, height


def draw_channel(d, feet, y_channel, x_min):
    """Metal3 tracks from y_channel up, one a net, with every foot's stub; returns the tracks.

    A track is (net, y, x_left, x_right), with x_right None where it runs on to a trunk.
    Nets that stay in the channel end at their last foot.
    """
    nets = spaced_order({net for _, _, net, _ in feet})
    track_at = {}
    for k, net in enumerate(nets):
        if net:
            track_at.setdefault(net, []).append(y_channel + TRACK_PITCH * k)
    for xf, yf, net, layer in feet:
        yt = track_at[net][0]
        if layer == "M4":
            draw_stub(d, xf, yf, yt)
        else:
            d.box("M2", xf - 0.15, min(yf, yt) - 0.15, xf + 0.15, max(yf, yt) + 0.15)
            d.via("V2", xf, yt, 0.19)
    tracks = []
    for net, ys in track_at.items():
        xs = [xf for xf, _, n, _ in feet if n == net] or [x_min]
        local = net in LOCAL and net not in PORTS
        tracks.append((net, ys[0], min(xs), max(xs) if local else None))
        # further VSS tracks are shields between groups and run the width of the channel
        tracks += [(net, y, x_min, None) for y in ys[1:]]
    return tracks, y_channel + TRACK_PITCH * len(nets)


def draw_row(d, devices, x0, y0, kind):
    """A device row with its channel above; returns the tracks and the channel's top."""
    feet, height = draw_devices(d, devices, x0, y0, kind)
    return draw_channel(d, feet, y0 + height + 1.4, x0)


def draw_facing_rows(d, lower, upper, x0, y0):
    """An NMOS row and a flipped PMOS row above it, sharing the channel between them."""
    feet, height = draw_devices(d, lower, x0, y0, "nmos")
    y_channel = y0 + height + 1.4
    # the upper row's feet are known only after it is placed, so place it first at a guess
    # of the channel height and lay the channel out between
    upper_nets = {n for device in upper for n in device[5:]} | {"VDD"}
    count = len(spaced_order({net for _, _, net, _ in feet} | upper_nets))
    y_upper = y_channel + TRACK_PITCH * count + 1.0 + max(w / f for _, _, w, _, f, *_ in upper)
    upper_feet, upper_height = draw_devices(d, upper, x0, y_upper, "pmos", flip=True)
    tracks, _ = draw_channel(d, feet + upper_feet, y_channel, x0)
    return tracks, y_upper + 3.4


# Switches, CMFB and reference replica, and the amplifier, from cells/integrator1.spice and
# cells/ota1.spice (amplifier inputs INP = SUMP, INN = SUMN)
SWITCHES = [
    ("XMIP", "nmos", 10, 0.13, 2, "BOTP", "GATEP", "VINP"),
    ("XMIN", "nmos", 10, 0.13, 2, "BOTN", "GATEN", "VINN"),
    ("XMDP1", "nmos", 10, 0.13, 2, "BOTP", "P2D", "XNP"),
    ("XMDP2", "nmos", 10, 0.13, 2, "XNP", "DB", "VREFN"),
    ("XMDN1", "nmos", 10, 0.13, 2, "BOTN", "P2D", "XNN"),
    ("XMDN2", "nmos", 10, 0.13, 2, "XNN", "D", "VREFN"),
    ("XMQP", "nmos", 1, 0.13, 1, "OUTP", "PD", "VSS"),
    ("XMQN", "nmos", 1, 0.13, 1, "OUTN", "PD", "VSS"),
    ("XMQC", "nmos", 1, 0.13, 1, "CMC", "PD", "VSS"),
    ("XMRP1", "nmos", 4, 0.13, 2, "RTP", "P1D", "OUTP"),
    ("XMRN1", "nmos", 4, 0.13, 2, "RTN", "P1D", "OUTN"),
    ("XMRP3", "nmos", 1.5, 0.13, 1, "RBP", "P1D", "CMC"),
    ("XMRN3", "nmos", 1.5, 0.13, 1, "RBN", "P1D", "CMC"),
    ("XMRP4", "nmos", 2, 0.13, 1, "RTP", "P2X", "VCM"),
    ("XMRN4", "nmos", 2, 0.13, 1, "RTN", "P2X", "VCM"),
    ("XMRP5", "nmos", 1.5, 0.13, 1, "RBP", "P2D", "CMREF"),
    ("XMRN5", "nmos", 1.5, 0.13, 1, "RBN", "P2D", "CMREF"),
    ("XMC3", "nmos", 5, 0.5, 1, "RFOLD", "VCM", "RTAIL"),
    ("XMC4", "nmos", 5, 1, 1, "RTAIL", "VBN", "VSS"),
    ("XMC6", "nmos", 5, 1.5, 1, "CMREF", "VBNC", "RSINK"),
    ("XMC5", "nmos", 2.5, 2, 1, "RSINK", "CMREF", "VSS"),
]
# the switches on the summing nodes and Cs1 top plates, next to the array
SUMMING = [
    ("XMTP1", "nmos", 5, 0.13, 1, "TOPP", "P1X", "VCM"),
    ("XMTN1", "nmos", 5, 0.13, 1, "TOPN", "P1X", "VCM"),
    ("XMTP2", "nmos", 10, 0.13, 2, "TOPP", "P2X", "SUMN"),
    ("XMTN2", "nmos", 10, 0.13, 2, "TOPN", "P2X", "SUMP"),
    ("XMZP", "nmos", 4, 0.13, 1, "SUMN", "RSTX", "OUTP"),
    ("XMZN", "nmos", 4, 0.13, 1, "SUMP", "RSTX", "OUTN"),
    ("XMZQP", "nmos", 0.5, 0.13, 1, "SUMN", "PD", "OUTP"),
    ("XMZQN", "nmos", 0.5, 0.13, 1, "SUMP", "PD", "OUTN"),
]
PMOS_SWITCHES = [
    ("XMDP3", "pmos", 20, 0.13, 4, "BOTP", "P2DB", "XPP"),
    ("XMDP4", "pmos", 20, 0.13, 4, "XPP", "DB", "VREFP"),
    ("XMDN3", "pmos", 20, 0.13, 4, "BOTN", "P2DB", "XPN"),
    ("XMDN4", "pmos", 20, 0.13, 4, "XPN", "D", "VREFP"),
    ("XMRP2", "pmos", 4, 0.13, 2, "RTP", "P1DB", "OUTP"),
    ("XMRN2", "pmos", 4, 0.13, 2, "RTN", "P1DB", "OUTN"),
    ("XMC1", "pmos", 10, 1, 1, "RFOLD", "VBP", "VDD"),      # one 10 um finger, as XM4
    ("XMC2", "pmos", 5, 0.3, 1, "CMREF", "VBPC", "RFOLD"),
]
# Every extracted finger is one more MOS in each macro run, so the amplifier's PMOS and its
# cascodes use 10 um fingers. The kit's PMOS model collapses above about 15 um a finger, and
# its NMOS carries about 16% more current a micron at 10 um than at 5 um, so NMOS that mirror
# the bias reference or the replica keep the finger width of those.

# Input pair as eight units a side in common centroid (ABBA four times), with a dummy at each end
PAIR_A = ("XM1", "nmos", 10, 0.5, 2, "FOLDN", "SUMP", "TAIL")      # 5 um as the replica input XMC3
PAIR_B = ("XM2", "nmos", 10, 0.5, 2, "FOLDP", "SUMN", "TAIL")
PAIR_DUMMY = ("XMDUM", "nmos", 10, 0.5, 2, "VSS", "VSS", "VSS")
OTA_LOWER = [PAIR_DUMMY] + [PAIR_A, PAIR_B, PAIR_B, PAIR_A] * 4 + [PAIR_DUMMY] + [
    ("XM3", "nmos", 160, 1, 32, "TAIL", "VBN", "VSS"),     # 5 um as the bias reference
]
OTA_UPPER = [
    ("XM4", "pmos", 160, 1, 16, "FOLDP", "VBP", "VDD"),     # 10 um, 3% less current than the reference, as XMC1
    ("XM6", "pmos", 80, 0.3, 8, "OUTP", "VBPC", "FOLDP"),   # 10 um, Vsg within 2 mV of 5 um
    ("XM7", "pmos", 80, 0.3, 8, "OUTN", "VBPC", "FOLDN"),
    ("XM5", "pmos", 160, 1, 16, "FOLDN", "VBP", "VDD"),
]
SINKS = [
    ("XM8", "nmos", 80, 1.5, 8, "OUTP", "VBNC", "SINKP"),   # 10 um, lifts the sinks' drains by 15 mV
    ("XM10", "nmos", 40, 2, 16, "SINKP", "CMC", "VSS"),     # 2.5 um as the replica sink XMC5
    ("XM11", "nmos", 40, 2, 16, "SINKN", "CMC", "VSS"),
    ("XM9", "nmos", 80, 1.5, 8, "OUTN", "VBNC", "SINKN"),
]
PORTS = ["VINP", "VINN", "GATEP", "GATEN", "VREFP", "VREFN", "OUTP", "OUTN", "P1X", "P2X",
         "P1D", "P1DB", "P2D", "P2DB", "D", "DB", "RSTX", "PD", "VBN", "VBNC", "VBP", "VBPC",
         "VCM", "VDD", "VSS"]
TRUNK_PITCH = 0.6
ROW_GAP = 4.0


def draw_trunks(d, tracks):
    """Metal4 trunks right of the rows and the array, and every track out to its trunk."""
    trunked = [t for t in tracks if t[3] is None]
    for net, y, x_left, x_right in tracks:
        if x_right is not None:
            d.box("M3", x_left - 0.3, y - TRACK_W / 2, x_right + 0.3, y + TRACK_W / 2)
    tracks = [(net, y, x_left) for net, y, x_left, _ in trunked]
    order = spaced_order({net for net, _, _ in tracks})
    x_start = d.cell.dbbox().right + 1.0
    x_of = {}
    for k, net in enumerate(order):
        if net:
            x_of.setdefault(net, []).append(x_start + 0.3 + TRUNK_PITCH * k)

    # a VSS track runs to the last VSS trunk and ties to each one on its way
    for net, y, x_left in tracks:
        d.box("M3", x_left - 0.3, y - TRACK_W / 2, x_of[net][-1] + 0.2, y + TRACK_W / 2)
        for x in x_of[net]:
            d.via("V3", x, y, 0.19)
    for net, xs in x_of.items():
        ys = [y for n, y, _ in tracks if n == net]
        for x in xs:
            d.box("M4", x - 0.15, min(ys) - 0.2, x + 0.15, max(max(ys) + 0.2, min(ys) + 0.5))
        if net in PORTS:
            x, y = xs[0], min(ys)
            d.cell.shapes(d.index["M4pin"]).insert(db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
            d.label("M4", x, y, net)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/gds/integrator1.gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("integrator1")
    d = Drawing(layout, top)

    tracks = []
    y = 3.0
    for devices, kind in ((SWITCHES, "nmos"), (PMOS_SWITCHES, "pmos"), (SINKS, "nmos")):
        row_tracks, y_top = draw_row(d, devices, 0.0, y, kind)
        tracks += row_tracks
        y = y_top + ROW_GAP + (1.0 if kind == "nmos" else 0.0)
    row_tracks, y = draw_facing_rows(d, OTA_LOWER, OTA_UPPER, 0.0, y + 1.0)
    tracks += row_tracks
    row_tracks, y = draw_row(d, SUMMING, 0.0, y + ROW_GAP, "nmos")
    tracks += row_tracks
    tracks += draw_array(d, y + 1.0)
    draw_trunks(d, tracks)

    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    layout.write(args.output)


if __name__ == "__main__":
    main()
