#!/usr/bin/env python3
"""Draws the ring oscillator with its banks, bias and line drivers as one flat cell."""

import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout" / "ring.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
TEXTS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# contact row between gates and at the ends of a stripe
ROW = 0.29
# half size of a metal's pad at each cut, and the cut above each metal. A lone met3 pad is 0.5 um square, since
# met3's minimum area is 0.24 um2.
PAD = {("li", "mcon"): 0.165, ("m1", "mcon"): 0.145, ("m1", "via"): 0.16, ("m2", "via"): 0.16,
       ("m2", "via2"): 0.14, ("m3", "via2"): 0.25, ("m3", "via3"): 0.25, ("m4", "via3"): 0.19}
CUT = {"li": ("mcon", 0.085), "m1": ("via", 0.075), "m2": ("via2", 0.1), "m3": ("via3", 0.1)}
METALS = ["li", "m1", "m2", "m3", "m4"]
WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}


def snap(value):
    return round(value / 0.005) * 0.005


class Cell:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.text_index = {name: self.layout.layer(*pair) for name, pair in TEXTS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, x, y, text):
        self.top.shapes(self.text_index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    # wires and vias

    def hwire(self, layer, x1, x2, y, width=None):
        half = (width or WIDTH[layer]) / 2
        self.box(layer, x1, y - half, x2, y + half)

    def vwire(self, layer, x, y1, y2, width=None):
        half = (width or WIDTH[layer]) / 2
        self.box(layer, x - half, y1, x + half, y2)

    def via(self, x, y, low, high):
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            low_metal, high_metal = METALS[level], METALS[level + 1]
            cut, half = CUT[low_metal]
            self.square(cut, x, y, half)
            for metal in (low_metal, high_metal):
                half = PAD[metal, cut]
                wide = 0.185 if (metal, cut) == ("m2", "via2") else half
                self.box(metal, x - wide, y - half, x + wide, y + half)

    def poly_contact(self, x, y, high="li"):
        self.square("poly", x, y, 0.165)
        self.square("licon", x, y, 0.085)
        self.square("npc", x, y, 0.185)
        self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
        if high != "li":
            self.via(x, y, "li", high)

    def contacts(self, x1, x2, y, mcon=True):
        """licons across a contact row centred on y, with li over them and mcons up to a met1 bar"""
        count = int((x2 - x1 - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        start = snap((x1 + x2) / 2 - (count - 1) * 0.17)
        for number in range(count):
            self.square("licon", start + number * 0.34, y, 0.085)
        self.box("li", start - 0.165, y - 0.085, start + (count - 1) * 0.34 + 0.165, y + 0.085)
        low, high = start - 0.165, start + (count - 1) * 0.34 + 0.165
        if not mcon:
            return low, high
        count = int((high - low - 0.17) / 0.36 + 1e-6) + 1
        start = snap((low + high) / 2 - (count - 1) * 0.18)
        for number in range(count):
            self.square("mcon", start + number * 0.36, y, 0.085)
        return start - 0.145, start + (count - 1) * 0.36 + 0.145

    # taps

    def tap(self, kind, x1, x2, y):
        """a tap strip 0.41 high from y, strapped on li and met1"""
        self.box("tap", x1, y, x2, y + 0.41)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
        left, right = self.contacts(x1, x2, y + 0.205)
        self.box("m1", left, y + 0.205 - 0.115, right, y + 0.205 + 0.115)
        return left, right

    # multi-finger device

    def stack(self, x, y, width, fingers, length, kind, lvt=False):
        """vertical stripe of fingers from y upwards: rows S g D g S ...

        Gates join on a poly spine on the left with their contact below the stripe. Even rows (sources) join
        on a met1 spine on the right, odd rows (drains) on a met1 spine further left. Returns the gate pad,
        the source and drain spine centres and the top of the stripe."""
        height = (fingers + 1) * ROW + fingers * length
        self.box("diff", x, y, x + width, y + height)
        self.box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + width + 0.125, y + height + 0.125)
        if lvt:
            self.box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + height + 0.18)
        rows = []
        for row in range(fingers + 1):
            centre = y + row * (ROW + length) + ROW / 2
            left, right = self.contacts(x, x + width, centre)
            rows.append(centre)
            if row % 2 == 0:
                self.box("m1", left, centre - 0.115, x + width + 0.5, centre + 0.115)
            else:
                self.box("m1", x - 0.85, centre - 0.115, right, centre + 0.115)
        for finger in range(fingers):
            bottom = y + ROW + finger * (ROW + length)
            self.box("poly", x - 0.405, bottom, x + width + 0.13, bottom + length)
        self.box("poly", x - 0.405, y - 0.47, x - 0.075, y + height - ROW)
        gate = (x - 0.24, y - 0.335)
        self.poly_contact(*gate, high="m1")
        self.box("m1", x + width + 0.2, rows[0] - 0.115, x + width + 0.5, rows[-1 - (fingers % 2)] + 0.115)
        if fingers > 0:
            self.box("m1", x - 0.85, rows[1] - 0.115, x - 0.55, rows[-1 - ((fingers + 1) % 2)] + 0.115)
        return {"gate": gate, "source": x + width + 0.35, "drain": x - 0.7, "top": y + height, "rows": rows}


# bank columns: one 0.42 um stripe per unit, 0.69 um apart, with horizontal gate bars. Each block (a bit or half
# a bit) has a gap on its left holding the contact of its code line (slot a) and of the stage node (slot b).
PITCH = 0.69
STRIPE = 0.42
GAP = 1.45
SLOT_A = 0.52
SLOT_B = 1.02
TRACK = 0.26

# rows of a mid and a fine column from the bottom of the n stripe: contact rows and gate bars
MID = {"sw": (0.29, 0.44), "cap": (0.94, 2.94), "hold": (4.04, 4.19), "ndiff": 3.23, "pdiff": (3.75, 4.48),
       "vss": 0.145, "b1": 0.69, "b2": 3.085, "b3": 3.895, "vdd": 4.335, "ntap": 4.75, "lvtn": (0.76, 3.12),
       "nwell": (3.57, 5.34), "sw_tab": (0.29, 0.67, 0.535), "hold_tab": (3.80, 4.19, 3.935),
       "top_rail": (4.25, 5.04), "stage_track": 1.94, "tracks": [1.06, 1.50, 2.38, 2.82, 3.26, 3.70]}
FINE = {"sw": (0.29, 0.44), "cap": (0.94, 2.44), "pass": (3.04, 3.19), "cext": (3.48, 3.86),
        "hext": (4.96, 5.11), "hold": (5.61, 5.76), "ndiff": 4.15, "pdiff": (4.67, 6.05),
        "vss": 0.145, "b1": 0.69, "b2": 2.74, "e1": 3.335, "e2": 4.005, "e3": 4.815, "vdd": 5.36, "b3": 5.905,
        "ntap": 6.32, "lvtn": (0.76, 2.62), "nwell": (4.49, 6.91), "sw_tab": (0.29, 0.67, 0.535),
        "hold_tab": (5.61, 6.04, 5.905), "vdd_rail": (5.15, 5.57), "top_rail": (6.44, 6.61),
        "stage_track": 2.38, "tracks": [0.62, 1.06, 1.50, 1.94, 2.82, 3.26, 3.70, 4.14, 4.58, 5.02, 5.46]}


def bank_width(blocks):
    return sum(count * PITCH - 0.27 for _, count in blocks) + GAP * (len(blocks) + 1)


def bank(cell, x0, y0, blocks, rows, fine):
    """draws a bank from x0 with the bottom of its n stripes at y0; blocks are (line, units) from the left.

    Returns the x of each line's leftmost slot a, the bank's right end and the slot b positions."""
    y = lambda value: y0 + value
    x_end = x0 + bank_width(blocks)
    left = x0 - (0.8 if fine else 0.3)

    # rails, taps and implant bands
    cell.box("tap", left, y(-0.68), x_end, y(-0.27))
    cell.box("psdm", left - 0.125, y(-0.805), x_end + 0.125, y(-0.145))
    cell.box("nsdm", left - 0.125, y(-0.125), x_end + 0.125, y(rows["ndiff"] + 0.125))
    cell.box("li", left, y(-0.56), x_end, y(0.23))
    cell.box("m1", left, y(-0.59), x_end, y(0.26))
    ntap = rows["ntap"]
    cell.box("tap", left, y(ntap), x_end, y(ntap + 0.41))
    cell.box("nsdm", left - 0.125, y(ntap - 0.125), x_end + 0.125, y(ntap + 0.535))
    cell.box("psdm", left - 0.125, y(rows["pdiff"][0] - 0.125), x_end + 0.125, y(rows["pdiff"][1] + 0.125))
    cell.box("nwell", left - 0.2, y(rows["nwell"][0]), x_end + 0.2, y(rows["nwell"][1]))
    cell.box("lvtn", left, y(rows["lvtn"][0]), x_end, y(rows["lvtn"][1]))
    if fine:
        cell.box("li", left, y(ntap + 0.12), x_end, y(ntap + 0.29))
        cell.box("m1", left, y(ntap + 0.09), x_end, y(ntap + 0.32))
        cell.box("li", left, y(rows["vdd_rail"][0]), x_end - 0.2, y(rows["vdd_rail"][1]))
    else:
        cell.box("li", left, y(rows["top_rail"][0]), x_end, y(rows["top_rail"][1]))
        cell.box("m1", left, y(rows["top_rail"][0] - 0.03), x_end, y(rows["top_rail"][1] + 0.03))
    taps = [left + 0.3 + 0.36 * number for number in range(int((x_end - left - 0.6) / 0.36) + 1)]
    for tx in taps:
        cell.square("licon", tx, y(-0.475), 0.085)
        cell.square("mcon", tx, y(-0.475), 0.085)
        cell.square("licon", tx, y(ntap + 0.205), 0.085)
        cell.square("mcon", tx, y(ntap + 0.205), 0.085)

    # continuous gate bars: the stage node, and on the fine bank the mim1 extension
    cell.box("poly", x0 + 0.8, y(rows["cap"][0]), x_end - 0.2, y(rows["cap"][1]))
    if fine:
        cell.box("poly", x0 + 0.8, y(rows["cext"][0]), x_end - 0.2, y(rows["cext"][1]))
        cell.box("poly", x0 + 0.8, y(rows["pass"][0]), x_end + 0.5, y(rows["pass"][1]))
        cell.box("poly", x0 + 0.8, y(rows["hext"][0]), x_end + 0.5, y(rows["hext"][1]))
        mx = x_end + 0.2
        for bar, centre in (("pass", 3.06), ("hext", 5.035)):
            cell.box("poly", mx - 0.165, y(min(rows[bar][0], centre - 0.165)), mx + 0.165,
                     y(max(rows[bar][1], centre + 0.165)))
            cell.poly_contact(mx, y(centre), high="m1")
        cell.vwire("m1", mx, y(rows["stage_track"] - 0.16), y(5.035 + 0.16), 0.32)
        cell.via(mx, y(rows["stage_track"]), "m1", "m2")

    slots_a, slots_b = {}, []
    x = x0
    for line, count in blocks:
        ax, bx, xb = x + SLOT_A, x + SLOT_B, x + GAP
        xe = xb + count * PITCH - 0.27
        slots_a.setdefault(line, ax)
        slots_b.append(bx)

        # code line: tabs on the switch and hold bars, joined on met1 and dropped to its track
        for bar, tab in (("sw", "sw_tab"), ("hold", "hold_tab")):
            cell.box("poly", ax - 0.165, y(rows[bar][0]), xe + 0.13, y(rows[bar][1]))
            low, high, centre = rows[tab]
            cell.box("poly", ax - 0.165, y(low), ax + 0.165, y(high))
            cell.square("licon", ax, y(centre), 0.085)
            cell.square("npc", ax, y(centre), 0.185)
            cell.box("li", ax - 0.165, y(centre - 0.085), ax + 0.165, y(centre + 0.085))
            cell.square("mcon", ax, y(centre), 0.085)
        cell.box("m1", ax - 0.145, y(rows["sw_tab"][2] - 0.115), ax + 0.145, y(rows["hold_tab"][2] + 0.115))
        track = rows["tracks"][block_line_index(blocks, line)]
        cell.via(ax, y(track), "m1", "m2")

        # stage node
        if fine:
            cell.poly_contact(bx, y(1.69), high="m1")
            cell.poly_contact(bx, y(3.67), high="m1")
            cell.box("m1", bx - 0.16, y(1.69 - 0.16), bx + 0.16, y(3.67 + 0.16))
            cell.via(bx, y(rows["stage_track"]), "m1", "m2")
            cell.square("mcon", bx, y(rows["vdd"]), 0.085)
            cell.box("m1", bx - 0.16, y(rows["vdd"] - 0.16), bx + 0.16, y(rows["top_rail"][1] + 0.03))
        else:
            cell.poly_contact(bx, y(rows["stage_track"]), high="m2")

        # unit stripes
        for unit in range(count):
            sx = xb + unit * PITCH
            cx = sx + STRIPE / 2
            cell.box("diff", sx, y(0), sx + STRIPE, y(rows["ndiff"]))
            cell.box("diff", sx, y(rows["pdiff"][0]), sx + STRIPE, y(rows["pdiff"][1]))
            names = ["vss", "b1", "b2", "b3", "vdd"] + (["e1", "e2", "e3"] if fine else [])
            for name in names:
                cell.square("licon", cx, y(rows[name]), 0.085)
            cell.square("mcon", cx, y(rows["vss"]), 0.085)
            if fine:
                cell.box("li", cx - 0.165, y(rows["b1"] - 0.085), cx + 0.165, y(rows["b2"] + 0.085))
                cell.box("li", cx - 0.165, y(rows["e1"] - 0.085), cx + 0.165, y(rows["e3"] + 0.085))
                cell.box("li", cx - 0.165, y(rows["b3"] - 0.085), cx + 0.165, y(rows["b3"] + 0.085))
                cell.square("mcon", cx, y(rows["b2"]), 0.085)
                cell.square("mcon", cx, y(rows["b3"]), 0.085)
                cell.box("m1", cx - 0.145, y(rows["b2"] - 0.145), cx + 0.145, y(rows["b3"] + 0.145))
            else:
                cell.box("li", cx - 0.165, y(rows["b1"] - 0.085), cx + 0.165, y(rows["b3"] + 0.085))
                cell.square("mcon", cx, y(rows["vdd"]), 0.085)
        first, last = xb + STRIPE / 2, xe - STRIPE / 2
        cell.box("li", first - 0.085, y(rows["b1"] - 0.085), last + 0.085, y(rows["b1"] + 0.085))
        if fine:
            cell.box("li", first - 0.085, y(rows["e2"] - 0.085), last + 0.085, y(rows["e2"] + 0.085))
        x = xe

    # stage contact after the last block
    bx = x + SLOT_B
    slots_b.append(bx)
    if fine:
        cell.poly_contact(bx, y(1.69), high="m1")
        cell.poly_contact(bx, y(3.67), high="m1")
        cell.box("m1", bx - 0.16, y(1.69 - 0.16), bx + 0.16, y(3.67 + 0.16))
        cell.via(bx, y(rows["stage_track"]), "m1", "m2")
        cell.square("mcon", bx, y(rows["vdd"]), 0.085)
        cell.box("m1", bx - 0.16, y(rows["vdd"] - 0.16), bx + 0.16, y(rows["top_rail"][1] + 0.03))
    else:
        cell.poly_contact(bx, y(rows["stage_track"]), high="m2")
    cell.hwire("m2", slots_b[0] - 0.185, bx + 0.185, y(rows["stage_track"]), TRACK)
    return slots_a, x_end


def halves(bits, centre):
    """bank order: the upper half of each bit from the left edge inwards, the centre cells, then the other halves"""
    left = [(line, units // 2) for line, units in bits]
    return left + centre + left[::-1]


def block_line_index(blocks, line):
    order = []
    for name, _ in blocks:
        if name not in order:
            order.append(name)
    return order.index(line)


def resistor(cell, x, y, length, segments, ends="bottom"):
    """res_high_po of width 0.35 as vertical segments 1 um apart joined on li; returns both terminal heads,
    which sit at the bottom or, for an even count, at the top"""
    body = [snap(length / segments)] * (segments - 1)
    body.append(round(length - sum(body), 3))
    top = y + 4.16 + max(body)
    cell.box("rpm", x - 0.635, y - 0.2, x + (segments - 1) + 0.635, top + 0.2)
    cell.box("psdm", x - 0.285, y - 0.11, x + (segments - 1) + 0.285, top + 0.11)
    heads = []
    for number, size in enumerate(body):
        cx = x + number
        upper = y + 4.16 + size
        cell.box("poly", cx - 0.175, y, cx + 0.175, upper)
        cell.box("npc", cx - 0.27, y - 0.095, cx + 0.27, upper + 0.095)
        cell.box("polyres", cx - 0.175, y + 2.08, cx + 0.175, y + 2.08 + size)
        # each head is Magic's poly resistor contact: 2.16 um of poly with the 2.0 um cut 0.08 in from its ends,
        # and nitride cut 0.095 beyond the poly, 0.175 around the cut (licon.15 asks 0.1)
        for low in (y, upper - 2.16):
            cell.box("licon", cx - 0.095, low + 0.08, cx + 0.095, low + 2.08)
            cell.box("li", cx - 0.175, low, cx + 0.175, low + 2.16)
        heads.append(((cx, y + 1.08), (cx, upper - 1.08)))
    start = 0 if ends == "bottom" else 1
    for number in range(segments - 1):
        end = (1 - start) if number % 2 == 0 else start
        low = heads[number][end][1] - 1.08
        cell.box("li", x + number, low, x + number + 1, low + 2.16)
    first = heads[0][start]
    last = heads[-1][start if segments % 2 == 0 else 1 - start]
    for cx, cy in (first, last):
        for number in range(5):
            cell.square("mcon", cx, cy - 0.72 + number * 0.36, 0.085)
        cell.box("m1", cx - 0.145, cy - 0.95, cx + 0.145, cy + 0.95)
    return first, last


def mim(cell, x, y):
    """a 7.4 um cap_mim_m3_1 from (x, y): met3 bottom plate reaching right to its via2 column, met4 top plate"""
    cell.box("capm", x, y, x + 7.4, y + 7.4)
    cell.box("m3", x - 0.2, y - 0.2, x + 8.6, y + 7.6)
    cell.box("m4", x + 0.1, y + 0.1, x + 7.3, y + 7.3)
    for column in range(17):
        for row in range(17):
            cell.square("via3", x + 0.5 + column * 0.4, y + 0.5 + row * 0.4, 0.1)
    for row in range(6):
        cell.via(x + 8.2, y + 0.6 + row * 1.2, "m2", "m3")
    cell.box("m2", x + 8.015, y + 0.415, x + 8.385, y + 6.785)
    return x + 8.2


def stage(cell, x, y):
    """one starved inverter from (x, y): nstarve, ninv, pinv and pstarve side by side, sharing their spines"""
    x_nstarve = x
    x_ninv = x_nstarve + 10.25 + 1.05
    x_pinv = x_ninv + 7.65 + 1.05
    x_pstarve = x_pinv + 9 + 1.05
    nstarve = cell.stack(x_nstarve, y, 10.25, 20, 0.25, "n")
    ninv = cell.stack(x_ninv, y, 7.65, 2, 0.15, "n", lvt=True)
    pinv = cell.stack(x_pinv, y, 9, 8, 0.15, "p")
    pstarve = cell.stack(x_pstarve, y, 10.25, 28, 0.35, "p", lvt=True)
    right = x_pstarve + 10.25 + 0.5
    cell.box("nwell", x_pinv - 0.18 - 0.5, y - 1.58, right + 0.3, pstarve["top"] + 0.86)
    cell.tap("p", x_nstarve - 0.85, x_ninv + 7.65, y - 1.2)
    cell.tap("n", x_pinv - 0.5, right, y - 1.2)
    cell.tap("p", x_nstarve - 0.85, x_nstarve + 10.75, nstarve["top"] + 0.27)
    cell.tap("n", x_pinv - 0.5, right, pstarve["top"] + 0.27)
    return {"nstarve": nstarve, "ninv": ninv, "pinv": pinv, "pstarve": pstarve, "right": right}


XF = 14.0
XS = 5.0
XB = 50.0
ROWS = [12.0, 34.0, 56.0]
# vertical trunks at the left edge
VSS_X, VDD_X = 0.8, 2.0
# stage nodes climb between rows on met3 just left of the banks
STAGE_X = {"s1": 46.45, "s2": 47.25, "s3": 48.05}
PLATE_X = 48.85
# lanes above each mid bank, relative to its row
LANES = {"nbias": 5.6, "pbias": 6.1, "mim1": 6.6, "mim0": 7.1}
DUMMIES = {"lf7": 0, "lf6": 64, "lf5": 96, "lf4": 112, "lf3": 120, "lf2": 124, "lf1": 126, "lf0": 127,
           "ld2": 127, "ld1": 127, "ld0": 127}
INPUTS = {"lf7": "fine7", "lf6": "fine6", "lf5": "fine5", "lf4": "fine4", "lf3": "fine3", "lf2": "fine2",
          "lf1": "fine1", "lf0": "fine0", "ld2": "dith2", "ld1": "dith1", "ld0": "dith0"}


def stage_row(cell, y, input_net, output_net, mid_blocks):
    parts = stage(cell, XS, y)
    ninv, pinv, nstarve, pstarve = parts["ninv"], parts["pinv"], parts["nstarve"], parts["pstarve"]

    # supplies: starve spines run down and up to their taps, then climb to the row straps
    cell.box("m1", XS - 0.85, y - 1.1, XS - 0.55, nstarve["top"] + 0.5)
    vdd_spine = pstarve["source"]
    cell.box("m1", vdd_spine - 0.15, y - 1.1, vdd_spine + 0.15, pstarve["top"] + 0.5)
    cell.via(XS - 0.7, y - 1.0, "m1", "m4")
    cell.via(vdd_spine, y + 4.65, "m1", "m4")

    # input: both inverter gates, joined below the stripes and reached from the stage node's climb
    gate_n, gate_p = ninv["gate"], pinv["gate"]
    cell.via(*gate_n, "m1", "m2")
    cell.via(*gate_p, "m1", "m2")
    cell.hwire("m2", gate_n[0], gate_p[0], gate_n[1], 0.32)
    cell.vwire("m2", gate_n[0], gate_n[1], y + 3.0, 0.26)
    cell.hwire("m2", gate_n[0] - 0.13, STAGE_X[input_net] + 0.185, y + 3.0, 0.26)
    cell.via(STAGE_X[input_net], y + 3.0, "m2", "m3")

    # output: the shared inverter drain spine out to the bank's stage track
    out_x = ninv["source"]
    cell.via(out_x, y + 1.465, "m1", "m2")
    cell.vwire("m2", out_x, y + 1.465, y + 1.94, 0.32)
    cell.hwire("m2", out_x, XB + SLOT_B, y + 1.94, TRACK)
    cell.via(STAGE_X[output_net], y + 1.94, "m2", "m3")

    # bias gates: nbias on met2, pbias dropped on met3 past the stage's own met2
    cell.via(*nstarve["gate"], "m1", "m2")
    cell.vwire("m2", nstarve["gate"][0], nstarve["gate"][1], y + LANES["nbias"] + 0.13, 0.26)
    gate = pstarve["gate"]
    cell.via(*gate, "m1", "m3")
    cell.vwire("m3", gate[0], gate[1], y + LANES["pbias"])
    cell.via(gate[0], y + LANES["pbias"], "m2", "m3")

    # bank and its supply straps
    slots, x_end = bank(cell, XB, y, mid_blocks, MID, False)
    for x in (XB + 3.0, XB + 22.0, XB + 40.0, x_end - 3.0):
        cell.via(x, y - 0.45, "m1", "m4")
        cell.via(x, y + 4.65, "m1", "m4")
    cell.hwire("m4", VSS_X - 0.2, x_end + 12.0, y - 0.8, 1.0)
    cell.hwire("m4", VDD_X - 0.2, x_end + 12.0, y + 4.65, 0.8)
    cell.via(VSS_X, y - 0.8, "m3", "m4")
    cell.via(VDD_X, y + 4.65, "m3", "m4")

    # mim units: switch below, cap, and the hold resistor beside it; top plates joined on met4
    lines = ["mim1", "mim0", "mim1"]
    tops = []
    for number, line in enumerate(lines):
        xm = XB + 0.5 + 18.4 * number
        switch = cell.stack(xm, y + 8.0, 4.0, 2, 0.15, "n")
        cell.tap("p", xm - 0.85, xm + 4.5, y + 9.44)
        cell.box("m1", xm + 4.2, y + 8.03, xm + 4.5, y + 9.75)
        cell.via(xm + 4.35, y + 8.145, "m1", "m3")
        cell.vwire("m3", xm + 4.35, y - 0.8, y + 8.145)
        cell.via(xm + 4.35, y - 0.8, "m3", "m4")
        mim(cell, xm, y + 10.5)
        first, last = resistor(cell, xm + 9.5, y + 7.6, 50.0, 8)
        # bottom: switch drain, plate and resistor
        cell.via(xm - 0.7, y + 8.585, "m1", "m2")
        cell.vwire("m2", xm - 0.7, y + 8.585, y + 9.93, 0.26)
        cell.hwire("m2", xm - 0.83, xm + 9.63, y + 9.8, 0.26)
        cell.vwire("m2", xm + 8.2, y + 9.67, y + 11.0, 0.37)
        cell.via(first[0], y + 9.3, "m1", "m2")
        cell.vwire("m2", first[0], y + 9.3, y + 9.93, 0.26)
        # stage end of the resistor
        cell.via(last[0], y + 9.0, "m1", "m3")
        cell.vwire("m3", last[0], y + 9.0, y + 14.0)
        cell.via(last[0], y + 14.0, "m3", "m4")
        tops.append(last[0])
        # code line
        gate = switch["gate"]
        lane = y + LANES[line]
        cell.vwire("m1", gate[0], lane - 0.16, gate[1], 0.29)
        cell.via(gate[0], lane, "m1", "m2")
    cell.hwire("m4", PLATE_X - 0.19, tops[-1] + 0.19, y + 14.0, 0.4)
    cell.via(PLATE_X, y + 14.0, "m3", "m4")
    cell.vwire("m3", PLATE_X, y + 1.94, y + 14.0)
    cell.via(PLATE_X, y + 1.94, "m2", "m3")

    # lanes to the verticals at the bank's right end
    right = {}
    for number, line in enumerate([f"mid{bit}" for bit in range(5, -1, -1)] + ["mim1", "mim0", "nbias", "pbias"]):
        right[line] = x_end + 0.6 + 0.8 * number
    for line in [f"mid{bit}" for bit in range(5, -1, -1)]:
        track = y + MID["tracks"][block_line_index(mid_blocks, line)]
        cell.hwire("m2", slots[line] - 0.16, right[line] + 0.185, track, TRACK)
        cell.via(right[line], track, "m2", "m3")
    starts = {"nbias": nstarve["gate"][0], "pbias": pstarve["gate"][0], "mim1": XB + 0.5 - 0.24,
              "mim0": XB + 0.5 + 18.4 - 0.24}
    for line, start in starts.items():
        cell.hwire("m2", start - 0.13, right[line] + 0.185, y + LANES[line], 0.26)
        cell.via(right[line], y + LANES[line], "m2", "m3")
    return right


def line_cell(cell, x, y, dummies):
    """driver of one fine or dither line with its dummy switch pairs"""
    total = 0.42 * dummies
    fingers = math.ceil(total / 6.0)
    width = snap(total / fingers) if fingers else 6.0
    x_dn = x + 1.0
    x_n2 = x_dn + 6.0 + 1.6
    x_n1 = x_n2 + 4.0 + 1.6
    x_p1 = x_n1 + 0.84 + 1.6
    x_p2 = x_p1 + 1.68 + 1.6
    x_dp = x_p2 + 9.0 + 1.6
    n2 = cell.stack(x_n2, y, 4.0, 1, 0.15, "n")
    n1 = cell.stack(x_n1, y, 0.84, 1, 0.15, "n")
    p1 = cell.stack(x_p1, y, 1.68, 1, 0.15, "p")
    p2 = cell.stack(x_p2, y, 9.0, 1, 0.15, "p")
    stacks = [n2, n1, p1, p2]
    if fingers:
        dn = cell.stack(x_dn, y, width, fingers, 0.15, "n")
        dp = cell.stack(x_dp, y, width, fingers, 0.15, "p")
        stacks += [dn, dp]
    right = x_dp + 6.0 + 0.5
    cell.tap("p", x, x_n1 + 0.84 + 0.5, y - 1.2)
    cell.tap("n", x_p1 - 0.5, right + 0.5, y - 1.2)
    for stack in stacks:
        cell.box("m1", stack["source"] - 0.15, y - 1.1, stack["source"] + 0.15, y + 0.2)

    # input, mid node, line and the dummy drains
    cell.via(*n1["gate"], "m1", "m2")
    cell.via(*p1["gate"], "m1", "m2")
    cell.hwire("m2", n1["gate"][0], p1["gate"][0], n1["gate"][1], 0.32)
    drains = [(n1, 1.0), (p1, 1.0), (n2, 1.5), (p2, 1.5)]
    gates = [(n2, 1.0), (p2, 1.0)]
    if fingers:
        drains += [(dn, 2.345), (dp, 2.345)]
        gates += [(dn, 1.5), (dp, 1.5)]
    for stack, lane in drains:
        if lane < 2.0:
            cell.box("m1", stack["drain"] - 0.15, y + 0.44, stack["drain"] + 0.15, y + lane + 0.16)
        cell.via(stack["drain"], y + lane, "m1", "m2")
    for stack, lane in gates:
        cell.via(*stack["gate"], "m1", "m2")
        cell.vwire("m2", stack["gate"][0], stack["gate"][1], y + lane + 0.13, 0.26)
    cell.hwire("m2", n2["gate"][0] - 0.13, p2["gate"][0] + 0.13, y + 1.0, 0.26)
    line_left = dn["gate"][0] if fingers else n2["drain"]
    line_right = dp["gate"][0] if fingers else p2["drain"]
    cell.hwire("m2", x - 0.5, line_right + 0.13, y + 1.5, 0.26)
    if fingers:
        cell.hwire("m2", dn["drain"] - 0.13, dp["drain"] + 0.13, y + 2.345, 0.26)
    return {"input": n1["gate"], "line": (x - 0.5, y + 1.5), "right": right}


# lanes of the bias block: the resistors' heads rise to the lower set and the devices drop to the upper set, so
# the two never meet in one column. Nets on both sets are joined over the middle of the vdd-vref resistor.
RESISTOR_LANES = {"vss": 33.15, "vref": 33.65, "vfol": 34.15, "vrefs": 34.65, "vdd": 35.15}
BIAS_LANES = {"vss": 35.65, "vref": 36.15, "vfol": 36.65, "vrefs": 37.15, "nbias": 37.65, "iring": 38.15,
              "vdd": 38.65, "pbias": 39.15, "vctrl": 39.65}
BIAS_BASE = 41.5
JOINS = {"vss": 122.5, "vref": 123.5, "vfol": 124.5, "vrefs": 125.5, "vdd": 126.5}


def drop(cell, x, y, lane, width=0.3):
    """a met1 run from a device pin down to its met2 lane"""
    cell.box("m1", x - width / 2, lane - 0.16, x + width / 2, y)
    cell.via(x, lane, "m1", "m2")


def bias(cell, verticals):
    """mirrors, the control pair and its resistors"""
    heads = {name: [] for name in RESISTOR_LANES}
    pins = {name: [] for name in BIAS_LANES}

    # resistors with both heads at the top, parallel strings side by side
    for x, length, segments, strings, top_net, other_net in ((121.0, 213.79, 12, 1, "vdd", "vref"),
                                                              (134.5, 213.79, 12, 1, "vref", "vss"),
                                                              (148.0, 135.0, 8, 4, "vfol", "vrefs"),
                                                              (181.5, 39.29, 4, 4, "vdd", "vrefs"),
                                                              (199.0, 9.76, 2, 4, "vdd", "vfol")):
        for string in range(strings):
            first, last = resistor(cell, x + string * segments, 12.0, length, segments, ends="top")
            for (hx, hy), net in ((first, top_net), (last, other_net)):
                cell.box("m1", hx - 0.145, hy, hx + 0.145, RESISTOR_LANES[net] + 0.16)
                cell.via(hx, RESISTOR_LANES[net], "m1", "m2")
                heads[net].append(hx)
        if strings > 1:
            unit = snap(length / segments)
            longest = max(unit, round(length - unit * (segments - 1), 3))
            cell.box("psdm", x - 0.285, 11.89, x + strings * segments - 0.715, 12.11 + 4.16 + longest)

    # devices: the vdd mirrors share a well, the control pair has one well per device on its source
    base = BIAS_BASE
    devices = [("pdiode", 168.0, 2.0, 1, 0.5, "p", "iring", "iring", "vdd"),
               ("pmirror", 172.0, 2.0, 8, 0.5, "p", "iring", "nbias", "vdd"),
               ("pdiode2", 176.0, 1.4, 8, 0.35, "p", "pbias", "pbias", "vdd"),
               ("ndiode", 181.0, 1.0, 8, 0.25, "n", "nbias", "nbias", "vss"),
               ("nmirror", 184.0, 1.0, 8, 0.25, "n", "nbias", "pbias", "vss"),
               ("vsteer", 189.0, 10.0, 4, 0.35, "p", "vref", "nbias", "vrefs"),
               ("vfollow", 202.5, 10.0, 4, 0.35, "p", "vctrl", "vss", "vfol")]
    wells = [(["pdiode", "pmirror", "pdiode2"], "n", 167.0, 177.8),
             (["ndiode", "nmirror"], "p", 179.5, 185.9),
             (["vsteer"], "n", 188.0, 199.7),
             (["vfollow"], "n", 201.5, 213.2)]
    stacks = {}
    for name, x, width, fingers, length, kind, gate_net, drain_net, source_net in devices:
        stack = cell.stack(x, base, width, fingers, length, kind, lvt=kind == "p")
        stacks[name] = stack
        gx, gy = stack["gate"]
        if gate_net == drain_net:
            cell.box("m1", stack["drain"] - 0.15, gy - 0.145, gx, stack["rows"][1])
        else:
            drop(cell, gx, gy, BIAS_LANES[gate_net], 0.29)
            pins[gate_net].append(gx)
        drop(cell, stack["drain"], stack["rows"][1], BIAS_LANES[drain_net])
        pins[drain_net].append(stack["drain"])
        drop(cell, stack["source"], base + 0.2, BIAS_LANES[source_net])
        pins[source_net].append(stack["source"])

    # taps above the tallest stack of each well, reached by the source spines
    for names, kind, left, right in wells:
        tap = max(stacks[name]["top"] for name in names) + 0.33
        for name in names:
            source = stacks[name]["source"]
            cell.box("m1", source - 0.15, base, source + 0.15, tap + 0.32)
            cell.box("m1", source - 1.0, tap + 0.09, source + 0.15, tap + 0.32)
        if kind == "n":
            cell.box("nwell", left, base - 0.8, right, tap + 0.75)
        cell.tap(kind, left + 0.5, right - 0.5, tap)

    # lanes, the joins between the two sets, the bias lines out to their verticals and the supplies to the row
    # straps
    for net, x in JOINS.items():
        cell.box("m1", x - 0.15, RESISTOR_LANES[net] - 0.16, x + 0.15, BIAS_LANES[net] + 0.16)
        cell.via(x, RESISTOR_LANES[net], "m1", "m2")
        cell.via(x, BIAS_LANES[net], "m1", "m2")
        heads[net].append(x)
        pins[net].append(x)
    pins["nbias"].append(verticals["nbias"])
    pins["pbias"].append(verticals["pbias"])
    cell.via(verticals["nbias"], BIAS_LANES["nbias"], "m2", "m3")
    cell.via(verticals["pbias"], BIAS_LANES["pbias"], "m2", "m3")
    heads["vss"].append(117.0)
    cell.via(117.0, RESISTOR_LANES["vss"], "m2", "m4")
    pins["vdd"].append(117.0)
    cell.via(117.0, BIAS_LANES["vdd"], "m2", "m4")
    for lanes, nets in ((RESISTOR_LANES, heads), (BIAS_LANES, pins)):
        for net, xs in nets.items():
            if xs:
                cell.hwire("m2", min(xs) - 0.16, max(xs) + 0.16, lanes[net], 0.26)
    cell.label("m2", pins["iring"][0], BIAS_LANES["iring"], "iring")
    cell.label("m2", pins["vctrl"][0], BIAS_LANES["vctrl"], "vctrl")


def output_buffer(cell, climb):
    """two inverters on s2 above the third stage row, driving osc"""
    base = ROWS[-1] + 23.0
    lanes = {"vdd": base - 3.2, "vss": base - 2.7, "osc": base - 2.2, "oscb": base - 1.7, "s2": base - 1.2}
    pins = {name: [] for name in lanes}
    devices = [(41.0, 1.0, "n", "s2", "oscb", "vss"), (44.0, 2.0, "n", "oscb", "osc", "vss"),
               (50.0, 2.0, "p", "s2", "oscb", "vdd"), (54.0, 4.0, "p", "oscb", "osc", "vdd")]
    for x, width, kind, gate_net, drain_net, source_net in devices:
        stack = cell.stack(x, base, width, 1, 0.15, kind)
        gx, gy = stack["gate"]
        drop(cell, gx, gy, lanes[gate_net], 0.29)
        drop(cell, stack["drain"], stack["rows"][1], lanes[drain_net])
        drop(cell, stack["source"], base + 0.2, lanes[source_net])
        cell.box("m1", stack["source"] - 0.15, base, stack["source"] + 0.15, base + 1.2)
        for net, px in ((gate_net, gx), (drain_net, stack["drain"]), (source_net, stack["source"])):
            pins[net].append(px)
    cell.tap("p", 40.0, 46.5, base + 1.0)
    cell.box("nwell", 48.8, base - 0.8, 59.2, base + 1.75)
    cell.tap("n", 49.3, 58.7, base + 1.0)
    pins["s2"].append(climb)
    cell.via(climb, lanes["s2"], "m2", "m3")
    cell.vwire("m3", climb, ROWS[-1], lanes["s2"])
    for net, trunk in (("vss", VSS_X), ("vdd", VDD_X)):
        pins[net].append(trunk)
        cell.via(trunk, lanes[net], "m2", "m3")
    for net, xs in pins.items():
        cell.hwire("m2", min(xs) - 0.16, max(xs) + 0.16, lanes[net], 0.26)
    cell.label("m2", pins["osc"][0], lanes["osc"], "osc")
    return lanes["vdd"]


def main(out=OUT):
    cell = Cell()
    fine_blocks = halves([("lf7", 128), ("lf6", 64), ("lf5", 32), ("lf4", 16), ("lf3", 8), ("lf2", 4), ("lf1", 2)],
                         [("ld2", 1), ("ld1", 1), ("lf0", 1), ("ld0", 1)])
    mid_blocks = halves([(f"mid{bit}", 2 ** bit) for bit in range(5, 0, -1)], [("mid0", 1)])

    # fine bank on stage node s1, with its supply straps
    fine_slots, fine_end = bank(cell, XF, 0.0, fine_blocks, FINE, True)
    cell.hwire("m4", VSS_X - 0.2, fine_end + 52.0, -0.3, 0.8)
    cell.hwire("m4", VDD_X - 0.2, fine_end + 52.0, 6.5, 0.6)
    cell.via(VSS_X, -0.3, "m3", "m4")
    cell.via(VDD_X, 6.5, "m3", "m4")
    for number in range(10):
        x = XF + 3.0 + 20.5 * number
        cell.via(x, -0.3, "m1", "m4")
        cell.via(x, 6.525, "m1", "m4")

    # stage rows, each with its own mid bank and mim units
    nets = ["s1", "s2", "s3"]
    for number, y in enumerate(ROWS):
        verticals = stage_row(cell, y, nets[number - 1], nets[number], mid_blocks)
    top = ROWS[-1] + 20.0
    for line, x in verticals.items():
        low = ROWS[0] + (LANES[line] if line in LANES else MID["tracks"][block_line_index(mid_blocks, line)])
        if line == "mim1":
            low = 8.8
        high = ROWS[-1] + (LANES[line] if line in LANES else MID["tracks"][block_line_index(mid_blocks, line)])
        if line in ("nbias", "pbias"):
            low = min(low, BIAS_LANES[line])
        cell.vwire("m3", x, low - 0.185, high + 0.185)
        if not line.endswith("bias"):
            cell.label("m3", x, high, line)
    top = output_buffer(cell, STAGE_X["s2"])
    cell.vwire("m3", VSS_X, -1.0, top + 1.0, 0.6)
    cell.vwire("m3", VDD_X, -1.0, top + 0.5, 0.6)
    cell.label("m3", VSS_X, 5.0, "vss")
    cell.label("m3", VDD_X, 5.0, "vdd")
    bias(cell, verticals)

    # stage node climbs: s1 also drops to the fine bank, s3 returns to stage 1
    cell.vwire("m3", STAGE_X["s1"], FINE["stage_track"] - 0.185, ROWS[1] + 3.185)
    cell.via(STAGE_X["s1"], FINE["stage_track"], "m2", "m3")
    cell.vwire("m3", STAGE_X["s2"], ROWS[1] + 1.755, ROWS[2] + 3.185)
    cell.vwire("m3", STAGE_X["s3"], ROWS[0] + 2.815, ROWS[2] + 2.125)

    # mim1 from the right end of the fine bank to its vertical
    mx = fine_end + 0.2
    turn = fine_end + 9.8
    cell.hwire("m2", mx, turn + 0.185, FINE["stage_track"], 0.26)
    cell.via(turn, FINE["stage_track"], "m2", "m3")
    cell.vwire("m3", turn, FINE["stage_track"], 8.8)
    cell.via(turn, 8.8, "m2", "m3")
    cell.hwire("m2", verticals["mim1"] - 0.185, turn + 0.185, 8.8, 0.26)
    cell.via(verticals["mim1"], 8.8, "m2", "m3")

    # line drivers right of the fine bank, one row each, lines climbing on met3
    x_cells = fine_end + 11.0
    x_well = x_cells + 1.0 + 6.0 + 1.6 + 4.0 + 1.6 + 0.84 + 1.6 - 0.68
    cell.box("nwell", x_well, 6.1, x_cells + 38.5, 7.9 + 6.4 * 10 + 5.0)
    order = []
    for line, _ in fine_blocks:
        if line not in order:
            order.append(line)
    for number, line in enumerate(order):
        y = 7.9 + 6.4 * number
        parts = line_cell(cell, x_cells, y, DUMMIES[line])
        climb = fine_end + 0.8 + 0.8 * number
        track = FINE["tracks"][number]
        cell.hwire("m2", fine_slots[line] - 0.16, climb + 0.185, track, TRACK)
        cell.via(climb, track, "m2", "m3")
        cell.vwire("m3", climb, track, parts["line"][1])
        cell.via(climb, parts["line"][1], "m2", "m3")
        cell.hwire("m2", climb, parts["line"][0], parts["line"][1], 0.26)
        cell.label("m2", parts["input"][0] + 1.0, parts["input"][1], INPUTS[line])
        cell.via(x_cells + 0.4, y - 0.995, "m1", "m3")
        cell.via(parts["right"] + 0.4, y - 0.995, "m1", "m3")
        last = y
    cell.vwire("m3", x_cells + 0.4, -0.3, last - 0.995)
    cell.vwire("m3", parts["right"] + 0.4, -0.995, max(last - 0.995, 6.5))
    cell.via(x_cells + 0.4, -0.3, "m3", "m4")
    cell.via(parts["right"] + 0.4, 6.5, "m3", "m4")

    out.parent.mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(out))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else OUT)
