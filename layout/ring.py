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
# half pad of each metal at a via, by layer, and the cut between it and the next layer up
PAD = {("li", "mcon"): 0.165, ("m1", "mcon"): 0.145, ("m1", "via"): 0.16, ("m2", "via"): 0.16,
       ("m2", "via2"): 0.185, ("m3", "via2"): 0.185, ("m3", "via3"): 0.19, ("m4", "via3"): 0.19}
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
            self.square(low_metal, x, y, PAD[low_metal, cut])
            self.square(high_metal, x, y, PAD[high_metal, cut])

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
        start = (x1 + x2) / 2 - (count - 1) * 0.17
        for number in range(count):
            self.square("licon", start + number * 0.34, y, 0.085)
        self.box("li", start - 0.165, y - 0.085, start + (count - 1) * 0.34 + 0.165, y + 0.085)
        if not mcon:
            return start - 0.165, start + (count - 1) * 0.34 + 0.165
        count = int((x2 - x1 - 0.12 - 0.17) / 0.36 + 1e-6) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.18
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
        cell.box("li", x0 + 0.2, y(rows["vdd_rail"][0]), x_end, y(rows["vdd_rail"][1]))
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
        cell.box("poly", x0 - 0.5, y(rows["pass"][0]), x_end - 0.2, y(rows["pass"][1]))
        cell.box("poly", x0 - 0.5, y(rows["hext"][0]), x_end - 0.2, y(rows["hext"][1]))
        mx = x0 - 0.2
        for bar, centre in (("pass", 3.06), ("hext", 5.035)):
            cell.box("poly", mx - 0.165, y(min(rows[bar][0], centre - 0.165)), mx + 0.165,
                     y(max(rows[bar][1], centre + 0.165)))
            cell.poly_contact(mx, y(centre), high="m1")
        cell.vwire("m1", mx, y(3.06 - 0.16), y(5.035 + 0.16), 0.32)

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


def resistor(cell, x, y, length, segments):
    """res_high_po of width 0.35 as vertical segments 1 um apart joined on li; returns both terminal heads"""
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
        for low in (y, upper - 2.08):
            cell.box("licon", cx - 0.095, low + 0.08, cx + 0.095, low + 2.08)
            cell.box("li", cx - 0.175, low, cx + 0.175, low + 2.16)
        heads.append(((cx, y + 1.08), (cx, upper - 1.08)))
    for number in range(segments - 1):
        end = 1 if number % 2 == 0 else 0
        low = heads[number][end][1] - 1.08
        cell.box("li", x + number, low, x + number + 1, low + 2.16)
    first = heads[0][0]
    last = heads[-1][1 if segments % 2 == 1 else 0]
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
    cell.box("nwell", x_pinv - 0.18 - 0.5, y - 1.58, right + 0.3, pstarve["top"] + 1.0)
    cell.tap("p", x_nstarve - 0.85, x_ninv + 7.65, y - 1.2)
    cell.tap("n", x_pinv - 0.5, right, y - 1.2)
    cell.tap("p", x_nstarve - 0.85, x_nstarve + 10.75, nstarve["top"] + 0.27)
    cell.tap("n", x_pinv - 0.5, right, pstarve["top"] + 0.27)
    return {"nstarve": nstarve, "ninv": ninv, "pinv": pinv, "pstarve": pstarve, "right": right}


def main():
    cell = Cell()
    fine_blocks = halves([("lf7", 128), ("lf6", 64), ("lf5", 32), ("lf4", 16), ("lf3", 8), ("lf2", 4), ("lf1", 2)],
                         [("ld2", 1), ("ld1", 1), ("lf0", 1), ("ld0", 1)])
    bank(cell, 2.0, 0.0, fine_blocks, FINE, True)
    mid_blocks = halves([(f"mid{bit}", 2 ** bit) for bit in range(5, 0, -1)], [("mid0", 1)])
    bank(cell, 50.0, 12.0, mid_blocks, MID, False)
    stage(cell, 3.0, 14.0)
    mim(cell, 50, 22)
    resistor(cell, 60, 20, 50, 8)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(OUT))


if __name__ == "__main__":
    main()
