#!/usr/bin/env python3
import argparse
import os
import re
import sys
from functools import partial
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
ROWS = 16

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0)
VIA1, METAL2, VIA2, METAL3, NWELL = (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# RULES IN NM
VIA = 190
PAD = 290                 # metal around a via, 50 nm on every side
CONTACT = 160
POLY_PAD = 300
TRACK = 200               # Metal2 track width
PITCH = 470               # Metal2 tracks whose vias may face each other

# COLUMN TRACKS: x of the Metal2 rails that run through the array and the periphery
# BL and BLB lie on either side of the cell rails, which shield one from the other.
RAILS = {"BL": -260, "VSSC": 150, "VSS": 610, "VDDC": 1290, "VDDA": 1700, "BLB": 2110, "VDD": 2580}


def load_kit():
    if "SG13_dev" not in db.Library.library_names():
        sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)


def nm(text):
    scale = {"u": 1000, "n": 1}
    found = re.fullmatch(r"([\d.]+)([un]?)", text.strip().lower())
    return round(float(found[1]) * scale.get(found[2], 1e9)) if found else None


def devices(cell):
    """{instance: (kind, nets, w, l)} from cells/CELL.spice, sizes in nm."""
    found = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            values = dict(word.split("=") for word in words[6:] if "=" in word)
            found[words[0]] = (words[5][8:], words[1:5], nm(values["w"]), nm(values["l"]))
    return found


class Device:
    """A kit PCell turned so that its channel runs up: source at the bottom, then gate, drain, and so on for each finger."""

    def __init__(self, layout, kind, width, length, fingers=1):
        self.kind, self.width, self.length = kind, width, length
        self.cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "ng": str(fingers)})
        shapes = {layer: db.Region(self.cell.begin_shapes_rec(layout.layer(*layer))) for layer in (ACTIV, GATPOLY, CONT)}
        activ = shapes[ACTIV].bbox()
        self.along, self.across = activ.width(), activ.height()
        self.contacts = sorted({box.bbox().center().x for box in shapes[CONT].each()})
        self.rows = sorted({box.bbox().center().y for box in shapes[CONT].each()})  # contacts across the channel
        self.gates = sorted((box.bbox().left, box.bbox().right) for box in shapes[GATPOLY].merged().each())

    def at(self, right, bottom):
        return Placed(self, right, lambda y: bottom + y)

    def place(self, top, right, bottom):
        """Place with the active area's right edge at x = right and its lower end at y = bottom."""
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(1, False, right, bottom)))
        return self.at(right, bottom)


class Placed:
    def __init__(self, device, right, at):
        self.device, self.right, self.left = device, right, right - device.across
        self.contacts = [at(y) for y in device.contacts]
        self.source, self.drain = self.contacts[0], self.contacts[1]
        self.gates = [tuple(sorted(map(at, gate))) for gate in device.gates]
        self.gate = self.gates[0]
        self.bottom, self.top = sorted((at(0), at(device.along)))

    @property
    def gate_y(self):
        return (self.gate[0] + self.gate[1]) // 2


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y, metal1=(PAD // 2, 105)):
        """Via1 on a Metal2 track, with Metal1 around it (half widths)."""
        self.square(VIA1, x, y, VIA // 2)
        self.box(METAL1, x - metal1[0], y - metal1[1], x + metal1[0], y + metal1[1])

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA // 2)

    def poly_contact(self, x, y):
        self.square(CONT, x, y, CONTACT // 2)
        self.square(GATPOLY, x, y, POLY_PAD // 2)
        self.square(METAL1, x, y, 155)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, x, y))


def grid(value):
    return 5 * round(value / 5)


# BIT CELL
STACK_X = -740           # poly contact and via stack of the three wordlines
CELL_LEFT, CELL_RIGHT = STACK_X - 460, RAILS["BLB"] + 205
PMOS_X = 1140             # left edge of the cell's p-channel strip
WELL = (830, 1750)        # n-well of the array, on VDDA


def bitcell(layout, parts):
    """The 7T cell between its BL contact (y = 0) and its BLB contact (y = pitch), both shared with the next row."""
    cell, sizes = layout.create_cell("bitcell"), devices("bitcell")
    draw = Drawing(layout, cell)

    def device(name):
        kind, _, width, length = sizes[name]
        return parts.get(kind, width, length)

    # N-CHANNEL STRIP: BL, WWL, Q, QB, NF, WLB, VSSC, Q, QB, WL, BLB
    strip, bottom = {}, -150
    for name in ("XAL", "XNL", "XNI", "XNR", "XAR"):
        strip[name] = device(name).place(cell, 300, bottom)
        bottom += device(name).along - 300
    pitch = strip["XAR"].drain
    q, nf, vssc, qb = strip["XAL"].drain, strip["XNL"].drain, strip["XNI"].drain, strip["XNR"].drain

    # P-CHANNEL STRIP: Q, QB, VDDC, Q, QB, centred on the two inverter gates
    left, right = device("XPL"), device("XPR")
    middle = (strip["XNL"].gate_y + strip["XNR"].gate_y) // 2
    span = sum(left.gates[0]) // 2 + left.along - 300 + sum(right.gates[0]) // 2
    start = grid(middle - span / 2)
    pull_left = left.place(cell, PMOS_X + left.across, start)
    pull_right = right.place(cell, PMOS_X + right.across, start + left.along - 300)
    for n, p in ((strip["XNL"], pull_left), (strip["XNR"], pull_right)):
        assert p.gate[0] <= n.gate[0] and n.gate[1] <= p.gate[1], "the inverter gates do not line up"
    vddc = pull_left.drain

    # CROSS COUPLING
    # Across the gap each strap keeps only its outer 160 nm, so the gate contacts fit between the straps.
    q_high = min(q, pull_left.source) + 80
    qb_low = max(qb, pull_right.drain) - 80
    draw.box(METAL1, 300, q_high - 160, PMOS_X + 300, q_high)
    draw.box(METAL1, 300, qb_low, PMOS_X + 300, qb_low + 160)
    for x, pad in ((0, q), (PMOS_X, pull_left.source)):
        draw.box(METAL1, x, min(q_high - 160, pad - 80), x + 300, max(q_high, pad + 80))
    for x, pad in ((0, qb), (PMOS_X, pull_right.drain)):
        draw.box(METAL1, x, min(qb_low, pad - 80), x + 300, max(qb_low + 160, pad + 80))
    for gate in (strip["XNL"].gate, strip["XNR"].gate):
        draw.box(GATPOLY, 300, gate[0], PMOS_X, gate[1])
    # The gate contacts lie 140 nm from the strips and their Metal1 180 nm apart.
    q_contact = qb_low - 180 - 50 - CONTACT // 2
    qb_contact = q_high + 180 + 50 + CONTACT // 2
    for x, y, gate in ((560, q_contact, strip["XNR"].gate), (900, qb_contact, strip["XNL"].gate)):
        draw.square(CONT, x, y, CONTACT // 2)
        draw.box(GATPOLY, x - 150, min(y - 150, gate[0]), x + 150, max(y + 150, gate[1]))
    draw.box(METAL1, 480, q_high - 160, 640, q_contact + 130)
    draw.box(METAL1, 820, qb_contact - 130, 980, qb_low + 160)

    # BITLINES, CELL RAILS AND THE UNUSED NODE
    draw.box(METAL1, RAILS["BL"] - PAD // 2, -80, 300, 80)
    draw.via1(RAILS["BL"], 0)
    draw.box(METAL1, 0, pitch - 80, RAILS["BLB"] + PAD // 2, pitch + 80)
    draw.via1(RAILS["BLB"], pitch)
    draw.box(METAL1, -300, nf - 80, 300, nf + 80)
    draw.via1(RAILS["VSSC"], vssc, (150, 160))
    draw.via1(RAILS["VDDC"], vddc, (130, 180))
    for x in RAILS.values():
        if x < CELL_RIGHT:
            draw.box(METAL2, x - TRACK // 2, 0, x + TRACK // 2, pitch)

    # WORDLINES
    lines = {}
    for net, name in (("WWL", "XAL"), ("WLB", "XNI"), ("WL", "XAR")):
        low, high = strip[name].gate
        y = strip[name].gate_y
        draw.box(GATPOLY, STACK_X - 150, low, 0, high)
        draw.poly_contact(STACK_X, y)
        draw.via1(STACK_X, y, (155, 155))
        draw.box(METAL2, STACK_X - 355, y - PAD // 2, STACK_X + PAD // 2, y + PAD // 2)
        draw.via2(STACK_X, y)
        draw.box(METAL3, CELL_LEFT, y - 100, CELL_RIGHT, y + 100)
        lines[net] = y
    return cell, pitch, lines, (pull_left.bottom, pull_right.top)


class Parts:
    """One PCell for each kind and size."""

    def __init__(self, layout):
        self.layout, self.made = layout, {}

    def get(self, kind, width, length, fingers=1):
        key = (kind, width, length, fingers)
        if key not in self.made:
            self.made[key] = Device(self.layout, kind, width, length, fingers)
        return self.made[key]


def contacts(draw, left, right, y):
    """A row of contacts on an active area from left to right."""
    count = max(1, (right - left - 140 + 180) // 340)
    start = (left + right) // 2 - (count * 340 - 180) // 2
    for n in range(count):
        draw.box(CONT, start + n * 340, y - 80, start + n * 340 + 160, y + 80)
    return start, start + count * 340 - 180


# STRAP ROW
STRAP = 1300


def strap(layout):
    """Substrate tie on VSS and well tie on VDDA between two BL contacts."""
    cell = layout.create_cell("strap")
    draw, middle = Drawing(layout, cell), STRAP // 2
    draw.box(ACTIV, -1000, middle - 150, 300, middle + 150)
    draw.box(PSD, -1100, middle - 250, 400, middle + 250)
    first, _ = contacts(draw, -1000, 300, middle)
    draw.box(METAL1, first - 50, middle - 105, RAILS["VSS"] + PAD // 2, middle + 105)
    draw.via1(RAILS["VSS"], middle)
    draw.box(ACTIV, PMOS_X, middle - 205, PMOS_X + 300, middle + 205)
    contacts(draw, PMOS_X, PMOS_X + 300, middle)
    draw.box(METAL1, PMOS_X + 20, middle - 105, RAILS["VDDA"] + PAD // 2, middle + 105)
    draw.via1(RAILS["VDDA"], middle)
    for x in RAILS.values():
        if x < CELL_RIGHT:
            draw.box(METAL2, x - TRACK // 2, 0, x + TRACK // 2, STRAP)
    return cell


# ARRAY
def array(layout, top, parts):
    """Straps below, between rows 7 and 8, and above, so that no device is more than 12 um from a tie.
    Returns the height and the y of every wordline."""
    cell, pitch, lines, pmos = bitcell(layout, parts)
    tie = strap(layout)
    draw, y, wordlines, stripes = Drawing(layout, top), 0, {}, []
    for row in range(ROWS):
        if row % 8 == 0:
            top.insert(db.CellInstArray(tie.cell_index(), db.Trans(0, y)))
            y += STRAP
            stripes.append([])
        mirrored = row % 2 == 1
        base = y + 2 * pitch if mirrored else y
        trans = db.Trans(db.Trans.M0, 0, base) if mirrored else db.Trans(0, base)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        for net, at in lines.items():
            wordlines[f"{net}{row}"] = base - at if mirrored else base + at
        stripes[-1] += [base - pmos[1], base - pmos[0]] if mirrored else [base + pmos[0], base + pmos[1]]
        if mirrored:
            y += 2 * pitch
    top.insert(db.CellInstArray(tie.cell_index(), db.Trans(0, y)))
    y += STRAP
    draw.box(NWELL, WELL[0], 0, WELL[1], y)
    for stripe in stripes:
        draw.box(PSD, PMOS_X - 225, min(stripe) - 180, PMOS_X + 525, max(stripe) + 180)
    return y, wordlines


# PERIPHERY
GAP, TIE_GAP, WELL_GAP = 250, 300, 700
FINGER = 1000             # widest finger
TIE = 600                 # length of a tie's active area


def mos(cell, name, width=None):
    """A slot for one transistor of cells/CELL.spice, optionally one part of it."""
    kind, nets, total, length = devices(cell)[name]
    return {"kind": kind, "nets": nets, "width": width or total, "length": length}


def tap(net):
    return {"kind": "ntap" if net.startswith("VDD") else "ptap", "nets": [net] * 4}


class Stack:
    """Slots one above the other, right-aligned. Gates go to Metal2 tracks on their left; sources, drains and ties go
    right, to the block's own tracks and then to the column's rails. A Metal3 bar joins the two sides of a net."""

    def __init__(self, layout, top, parts):
        self.layout, self.top, self.parts, self.draw = layout, top, parts, Drawing(layout, top)

    def device(self, slot):
        return None if "tap" in slot["kind"] else \
            self.parts.get(slot["kind"], slot["width"], slot["length"], -(-slot["width"] // FINGER))

    @staticmethod
    def ends(slot, device):
        """The nets on the lower and the upper contact."""
        drain, _, source, _ = slot["nets"]
        return source, source if len(device.contacts) % 2 else drain

    def face(self, slot, device, net, upward):
        """Turn the device so that net lies on its end towards the previous slot."""
        lower, upper = self.ends(slot, device)
        if (upper if upward else lower) == net and lower != upper:
            slot["nets"][0], slot["nets"][2] = slot["nets"][2], slot["nets"][0]

    @staticmethod
    def region(slot):
        return slot["nets"][3] if slot["kind"] in ("pmos", "ntap") else "substrate"

    def build(self, slots, start, upward):
        """Lay the slots out from y = start. Returns the far end."""
        # HEIGHTS, WITH THE DEVICES' OWN GEOMETRY
        # A device that has the neighbour's kind and contact rows, and a net on the end that faces it, shares that
        # contact. It is turned, by exchanging source and drain, so that its other end may be shared with the next.
        slots = [dict(slot, nets=list(slot["nets"])) for slot in slots]
        made = [self.device(slot) for slot in slots]
        y, placed, exposed = start, [], None
        for n, (slot, device) in enumerate(zip(slots, made)):
            previous = slots[n - 1] if n else None
            if device and previous and exposed and shares(made[n - 1], device) and exposed in self.ends(slot, device):
                self.face(slot, device, exposed, upward)
                bottom = placed[-1][3] - 300 if upward else placed[-1][2] + 300 - device.along
            else:
                gap = GAP if previous is None else WELL_GAP if self.region(previous) != self.region(slot) else \
                    TIE_GAP if "tap" in slot["kind"] + previous["kind"] else GAP
                y += gap if upward else -gap
                following = n + 1 < len(slots) and made[n + 1] and device and shares(device, made[n + 1])
                common = following and [net for net in self.ends(slot, device) if net in self.ends(slots[n + 1], made[n + 1])]
                if common:
                    self.face(slot, device, next((net for net in self.ends(slot, device) if net not in common), common[0]), upward)
                length = device.along if device else 300
                bottom = y if upward else y - length
            if device:
                placed.append((slot, (device, device.at(0, bottom)), bottom, bottom + device.along))
                exposed = self.ends(slot, device)[1 if upward else 0]
            else:
                placed.append((slot, None, bottom, bottom + 300))
                exposed = None
            y = placed[-1][3] if upward else placed[-1][2]

        # TERMINALS
        left, right = {}, {}
        for slot, one, bottom, _ in placed:
            drain, gate, source, _ = slot["nets"]
            if one is None:
                right.setdefault(source, []).append(bottom + 150)
                continue
            for n, at in enumerate(one[1].contacts):
                ys = right.setdefault(source if n % 2 == 0 else drain, [])
                ys += [] if at in ys else [at]
            for low, high in one[1].gates:
                left.setdefault(gate, []).append((low + high) // 2)
        bars = {}
        for net in sorted(set(left) & set(right)):
            middle = sum(right[net]) / len(right[net])
            bars[net] = min(left[net], key=lambda at: abs(at - middle))
            right[net].append(bars[net])

        # TRACKS: each net takes the track nearest the devices that is free over its span
        left_spans = {net: span(ys) for net, ys in left.items()}
        right_spans = {net: span(ys) for net, ys in right.items()}
        own = pack({net: ends for net, ends in right_spans.items() if net not in RAILS})
        self.right = RAILS["BL"] - 300 - (max(own.values(), default=-1) + 1) * PITCH
        widest = max([one[0].across for _, one, _, _ in placed if one] + [TIE])
        right_x = {net: RAILS[net] for net in right if net in RAILS} | {net: self.right + 300 + n * PITCH for net, n in own.items()}
        left_x = {net: self.right - widest - 340 - n * PITCH for net, n in pack(left_spans).items()}
        self.tracks = (left_x, right_x, left_spans, right_spans)

        # DEVICES AND TIES
        draw = self.draw
        for slot, one, bottom, top in placed:
            if one is None:
                self.tie(slot, bottom)
                continue
            device, _ = one
            one = device.place(self.top, self.right, bottom)
            for low, high in one.gates:
                x = left_x[slot["nets"][1]]
                draw.box(GATPOLY, x - 150, low, one.left, high)
                draw.poly_contact(x, (low + high) // 2)
                draw.via1(x, (low + high) // 2, (155, 155))
        self.wells(placed)

        # WIRES
        for net, ys in right.items():
            for at in ys:
                if at != bars.get(net):
                    draw.box(METAL1, self.right - 150, at - 80, right_x[net] + PAD // 2, at + 80)
                    draw.via1(right_x[net], at)
        for net, (low, high) in left_spans.items():
            draw.box(METAL2, left_x[net] - TRACK // 2, low, left_x[net] + TRACK // 2, high)
        for net, (low, high) in right_spans.items():
            if net not in RAILS:
                draw.box(METAL2, right_x[net] - TRACK // 2, low, right_x[net] + TRACK // 2, high)
        for net, at in bars.items():
            draw.via2(left_x[net], at)
            draw.via2(right_x[net], at)
            draw.box(METAL3, left_x[net] - PAD // 2, at - 100, right_x[net] + PAD // 2, at + 100)
        return y

    def tie(self, slot, bottom):
        draw, middle = self.draw, bottom + 150
        left = self.right - TIE
        draw.box(ACTIV, left, bottom, self.right, bottom + 300)
        if slot["kind"] == "ptap":
            draw.box(PSD, left - 100, bottom - 100, self.right + 100, bottom + 400)
        first, _ = contacts(draw, left, self.right, middle)
        draw.box(METAL1, first - 50, middle - 80, self.right, middle + 80)

    def wells(self, placed):
        """One n-well over each run of p-channel devices and their tie."""
        runs, last = [], None
        for slot, one, bottom, top in placed:
            region = self.region(slot)
            if region != "substrate":
                left = self.right - (one[0].across if one else TIE)
                if region == last:
                    runs[-1] = [min(runs[-1][0], left), min(runs[-1][1], bottom), max(runs[-1][2], top)]
                else:
                    runs.append([left, bottom, top])
            last = region
        for left, bottom, top in runs:
            self.draw.box(NWELL, left - 310, bottom - 310, self.right + 310, top + 310)


def shares(one, other):
    return one.kind == other.kind and one.across == other.across and one.rows == other.rows


def span(ys):
    """A track's extent over its vias, at least 720 nm so that it meets the minimum area."""
    low, high = min(ys) - 145, max(ys) + 145
    grow = max(0, 720 - (high - low)) // 2
    return grid(low - grow), grid(high + grow)


def pack(spans):
    """{net: track index}, each net on the lowest track that is free over its span. The two nets of a pair in
    APART never lie on neighbouring tracks where their spans overlap, so that no wire couples them."""
    ends, place = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        partner = next((one for pair in APART for one in pair if net in pair and one != net), None)
        near = set()
        if partner in place and spans[partner][1] + 260 > low and spans[partner][0] < high + 260:
            near = {place[partner] - 1, place[partner], place[partner] + 1}
        free = [n for n, end in enumerate(ends) if end + 260 <= low and n not in near]
        place[net] = free[0] if free else max([len(ends), *(n + 1 for n in near)])
        ends += [-10 ** 9] * (place[net] + 1 - len(ends))
        ends[place[net]] = high
    return place


APART = [("BL", "BLB"), ("SET_N", "RESET_N"), ("LATCH", "LATCH_N"), ("MID_SET", "MID_RESET")]


def bottom_slots():
    """Precharge, write drivers, read reference, data gating, sense amplifier, lower switch, from the array down."""
    pw, sa, lo = (partial(mos, cell) for cell in ("precharge_write", "sense_amp", "svl_lower"))
    ref, cell_in = devices("sense_amp")["XIN_REF"], devices("sense_amp")["XIN_CELL"]
    return [tap("VDDA"), pw("XPBL"), pw("XPEQ"), pw("XPBLB"),
            pw("XNWBLB"), pw("XNWBL"), pw("XR1"), pw("XR2"), pw("XR3"), pw("XR4"), tap("VSS"),
            pw("XNDI"), pw("XNWI"), pw("XNG1"), pw("XNG2"), pw("XNG3"), pw("XNG4"),
            pw("XPDI"), pw("XPWI"), pw("XPG2"), pw("XPG1"), pw("XPG3"), pw("XPG4"), tap("VDD"),
            sa("XPRE_MID_SET"), sa("XPRE_MID_RESET"), sa("XPRE_SET"), sa("XPRE_RESET"), sa("XPL_SET"), sa("XPL_RESET"),
            sa("XSP_SET"), sa("XSP_HOLD"), sa("XRP_HOLD"), sa("XRP_RESET"), sa("XDP"),
            sa("XNL_SET"), sa("XNL_RESET"),
            # common centroid: the reference and cell halves in the order A B B A, sharing TAIL and their drains
            sa("XIN_REF", ref[2] // 2), sa("XIN_CELL", cell_in[2] // 2), sa("XIN_CELL", cell_in[2] // 2), sa("XIN_REF", ref[2] // 2),
            sa("XTAIL"), tap("VSS"), sa("XSN_HOLD"), sa("XSN_SET"), sa("XRN_RESET"), sa("XRN_HOLD"), sa("XDN"),
            lo("XMAIN"), lo("XWEAK"), tap("VDDA")]


def top_slots():
    return [mos("svl_upper", "XWEAK"), mos("svl_upper", "XMAIN"), tap("VDDA")]


# COLUMN
PORTS = [*(f"{net}{row}" for net in ("WL", "WWL", "WLB") for row in range(ROWS)),
         "PRE_N", "WEN", "D", "RREF", "SAE", "SLP", "SLP_N", "Q", "VDD", "VDDA", "VSS"]


def column(path):
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top, parts = layout.create_cell("column"), Parts(layout)
    draw = Drawing(layout, top)

    height, wordlines = array(layout, top, parts)
    below, above = Stack(layout, top, parts), Stack(layout, top, parts)
    below.build(bottom_slots(), -WELL_GAP, False)
    above.build(top_slots(), height + WELL_GAP, True)
    left_x, right_x, left_spans, right_spans = below.tracks
    up_left, up_right, up_left_spans, up_right_spans = above.tracks

    # RAILS, EACH FROM ITS LOWEST TO ITS HIGHEST VIA
    rails = {}
    for net, x in RAILS.items():
        ends = [*right_spans.get(net, ()), *up_right_spans.get(net, ())] + ([0, height] if x < CELL_RIGHT else [])
        rails[net] = (min(ends), max(ends))
        draw.box(METAL2, x - TRACK // 2, rails[net][0], x + TRACK // 2, rails[net][1])

    # PORT LABELS
    for net, y in wordlines.items():
        draw.label(METAL3, net, CELL_LEFT + 100, y)
    for net, x in {**left_x, **right_x}.items():
        if net in PORTS and net not in RAILS:
            spans = left_spans if left_x.get(net) == x else right_spans
            draw.label(METAL2, net, x, sum(spans[net]) // 2)
    draw.label(METAL2, "SLP", up_left["SLP"], sum(up_left_spans["SLP"]) // 2)
    for net in ("VDD", "VDDA", "VSS"):
        draw.label(METAL2, net, RAILS[net], rails[net][0] + 200)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout, top


def main():
    parser = argparse.ArgumentParser(description="Draw the SRAM column with the kit's PCells.")
    parser.add_argument("--out", type=Path, default=ROOT / "build/layout/column.gds")
    args = parser.parse_args()
    layout, top = column(args.out)
    box = top.dbbox()
    print(f"{args.out}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
