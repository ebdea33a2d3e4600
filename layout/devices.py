import math
from dataclasses import dataclass

import klayout.db as db

# LAYERS (sky130A GDS numbers, as in the PDK's KLayout layer map)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
}
LABEL_DATATYPE = 5
PIN_DATATYPE = 16

# RULES (um)
GRID = 0.005
LICON = 0.17
LICON_SPACE = 0.17
LICON_GATE_SPACE = 0.055
LICON_ENCLOSURE = 0.06  # by diff, tap and li1
POLY_LICON_SIDE = 0.05
POLY_LICON_END = 0.08
POLY_LICON_TO_DIFF = 0.235  # 0.11 of poly licon to psdm, which encloses diff by 0.125
NPC_ENCLOSURE = 0.1
POLY_ENDCAP = 0.13
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18
NWELL_WIDTH = 0.84
TAP_WIDTH = 0.41  # 0.12 of tap around its contacts

# CUTS BETWEEN LEVELS: layer, size, space, enclosure
# One enclosure on every side keeps the rules for adjacent sides out of the way.
CUTS = {
    ("li1", "met1"): ("mcon", 0.17, 0.19, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.085),
    ("met2", "met3"): ("via2", 0.2, 0.2, 0.085),
}
STACK = ["li1", "met1", "met2", "met3"]
MIN_AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24}

# Centre of a source or drain contact from the centre of the gate. Wider than
# the rules need, so that the gate and both diffusions each get their own
# vertical met1 stub at a legal pitch.
CONTACT_OFFSET = 0.45


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name, datatype=None):
    number, purpose = LAYERS[name]
    return layout.layer(number, purpose if datatype is None else datatype)


def rect(cell, name, box):
    box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def grown(box, dx, dy=None):
    return box.enlarged(dx, dx if dy is None else dy)


def cut_array(cell, name, box, size, space, enclosure):
    """Fill box with square cuts, at least one, kept enclosure inside its edges."""
    centres = []
    for low, high in ((box.left, box.right), (box.bottom, box.top)):
        span = high - low - 2 * enclosure
        count = max(1, int(math.floor((span - size) / (size + space) + 1e-9)) + 1)
        pitch = size + space
        first = snap((low + high) / 2 - (count - 1) * pitch / 2)
        centres.append([first + i * pitch for i in range(count)])
    for x in centres[0]:
        for y in centres[1]:
            rect(cell, name, db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def via_stack(cell, box, bottom="li1", top="met2"):
    """Metal on every level from bottom to top over box, joined by cut arrays."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for name in levels:
        rect(cell, name, box)
    for lower, upper in zip(levels, levels[1:]):
        cut, size, space, enclosure = CUTS[(lower, upper)]
        cut_array(cell, cut, box, size, space, enclosure)
    return box


def contact_column(cell, box):
    """Licons down a diffusion column, li1 over them, then mcons and met1. Returns the met1 box."""
    cut_array(cell, "licon", box, LICON, LICON_SPACE, LICON_ENCLOSURE)
    x, y = box.center().x, box.center().y
    span = box.height() - 2 * LICON_ENCLOSURE
    count = max(1, int(math.floor((span - LICON) / (LICON + LICON_SPACE) + 1e-9)) + 1)
    li_half = max((count * LICON + (count - 1) * LICON_SPACE) / 2 + 0.08, MIN_AREA["li1"] / LICON / 2)
    rect(cell, "li1", db.DBox(x - LICON / 2, y - li_half, x + LICON / 2, y + li_half))
    metal_half = math.ceil(max(li_half, MIN_AREA["met1"] / 0.23 / 2) / GRID) * GRID
    metal = db.DBox(x - 0.115, y - metal_half, x + 0.115, y + metal_half)
    rect(cell, "li1", metal.enlarged(-0.03, 0))
    cut_array(cell, "mcon", metal, 0.17, 0.19, 0.06)
    rect(cell, "met1", metal)
    return metal


@dataclass
class Mos:
    """A drawn MOS. Terminal boxes are on met1, in the coordinates of the cell."""

    kind: str
    w: float
    l: float
    source: db.DBox
    drain: db.DBox
    gate: db.DBox
    diff: db.DBox
    bbox: db.DBox
    poly: list


def mos(cell, kind, x, y, w, l=0.15, gate_side="top"):
    """One-finger nfet_01v8 or pfet_01v8 with its gate centred on x.

    The diffusion spans y to y + w, the source is on the left and the drain on
    the right, and the gate contact sits above (gate_side "top") or below the
    diffusion. A pfet gets its own n-well, which a guard ring's well may cover.
    """
    assert kind in ("nfet", "pfet")
    w, l = snap(w), snap(l)
    offset = max(CONTACT_OFFSET, snap(l / 2 + LICON_GATE_SPACE + LICON / 2))
    half = offset + LICON / 2 + LICON_ENCLOSURE
    diff = rect(cell, "diff", db.DBox(x - half, y, x + half, y + w))
    implant = "nsdm" if kind == "nfet" else "psdm"
    rect(cell, implant, grown(diff, IMPLANT_ENCLOSURE))
    if kind == "pfet":
        rect(cell, "nwell", grown(diff, NWELL_ENCLOSURE))

    # SOURCE AND DRAIN
    terminals = []
    for side in (-1, 1):
        column = db.DBox(x + side * offset - LICON / 2 - LICON_ENCLOSURE, y,
                         x + side * offset + LICON / 2 + LICON_ENCLOSURE, y + w)
        terminals.append(contact_column(cell, column))
    source, drain = terminals

    # GATE AND ITS CONTACT
    sign = 1 if gate_side == "top" else -1
    edge = y + w if sign > 0 else y
    licon_near = edge + sign * POLY_LICON_TO_DIFF
    licon_far = licon_near + sign * LICON
    pad_near = licon_near - sign * POLY_LICON_END
    pad_far = licon_far + sign * POLY_LICON_END
    far_end = (y - POLY_ENDCAP) if sign > 0 else (y + w + POLY_ENDCAP)
    gate_low, gate_high = sorted((far_end, pad_near))
    poly = [rect(cell, "poly", db.DBox(x - l / 2, gate_low, x + l / 2, gate_high))]
    pad_half = max(l / 2, LICON / 2 + POLY_LICON_SIDE)
    pad = db.DBox(x - pad_half, min(pad_near, pad_far), x + pad_half, max(pad_near, pad_far))
    poly.append(rect(cell, "poly", pad))
    licon = db.DBox(x - LICON / 2, min(licon_near, licon_far), x + LICON / 2, max(licon_near, licon_far))
    rect(cell, "licon", licon)
    rect(cell, "npc", grown(licon, NPC_ENCLOSURE))
    centre = licon.center()
    li_half = MIN_AREA["li1"] / LICON / 2 + GRID
    rect(cell, "li1", db.DBox(centre.x - LICON / 2, snap(centre.y - li_half),
                              centre.x + LICON / 2, snap(centre.y + li_half)))
    gate = db.DBox(centre.x - 0.115, snap(centre.y - 0.185), centre.x + 0.115, snap(centre.y + 0.185))
    cut_array(cell, "mcon", gate, 0.17, 0.19, 0.06)
    rect(cell, "met1", gate)

    bbox = db.DBox(diff)
    for box in (grown(diff, IMPLANT_ENCLOSURE), source, drain, gate, pad):
        bbox += box
    if kind == "pfet":
        bbox += grown(diff, NWELL_ENCLOSURE)
    return Mos(kind, w, l, source, drain, gate, diff, bbox, poly)


def nfet(cell, x, y, w, l=0.15, gate_side="top"):
    return mos(cell, "nfet", x, y, w, l, gate_side)


def pfet(cell, x, y, w, l=0.15, gate_side="bottom"):
    return mos(cell, "pfet", x, y, w, l, gate_side)


def tap(cell, box, kind):
    """Substrate ("p") or well ("n") tap strip with contacts and li1 over it."""
    rect(cell, "tap", box)
    rect(cell, "psdm" if kind == "p" else "nsdm", grown(box, IMPLANT_ENCLOSURE))
    if kind == "n":
        well = grown(box, NWELL_ENCLOSURE)
        rect(cell, "nwell", grown(well, max(0, (NWELL_WIDTH - well.width()) / 2),
                                  max(0, (NWELL_WIDTH - well.height()) / 2)))
    cut_array(cell, "licon", box, LICON, LICON_SPACE, 0.12)
    rect(cell, "li1", box)
    return box


def guard_ring(cell, inner, kind, width=TAP_WIDTH):
    """Closed tap ring of the given width around box inner, with li1 all round.

    A "p" ring is p+ substrate tap for the VSS side. An "n" ring is n+ tap in an
    n-well that covers the ring and everything inside it. Returns the four
    sides (bottom, right, top, left) as li1 boxes, for straps to met1.
    """
    outer = grown(inner, width)
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
    ]
    implant = "psdm" if kind == "p" else "nsdm"
    for side in sides:
        rect(cell, "tap", side)
        rect(cell, "li1", side)
    for index, side in enumerate(sides):
        # the vertical sides stop short of the corners, which the horizontal sides contact
        if index % 2:
            side = side.enlarged(0, -0.12)
        cut_array(cell, "licon", side, LICON, LICON_SPACE, 0.12)
    # implant and well as frames, so that the implant of the devices inside is not overlapped
    rect(cell, implant, db.DBox(outer.left - IMPLANT_ENCLOSURE, outer.bottom - IMPLANT_ENCLOSURE,
                                outer.right + IMPLANT_ENCLOSURE, inner.bottom + IMPLANT_ENCLOSURE))
    rect(cell, implant, db.DBox(outer.left - IMPLANT_ENCLOSURE, inner.top - IMPLANT_ENCLOSURE,
                                outer.right + IMPLANT_ENCLOSURE, outer.top + IMPLANT_ENCLOSURE))
    rect(cell, implant, db.DBox(outer.left - IMPLANT_ENCLOSURE, inner.bottom,
                                inner.left + IMPLANT_ENCLOSURE, inner.top))
    rect(cell, implant, db.DBox(inner.right - IMPLANT_ENCLOSURE, inner.bottom,
                                outer.right + IMPLANT_ENCLOSURE, inner.top))
    if kind == "n":
        rect(cell, "nwell", grown(outer, NWELL_ENCLOSURE))
    return sides


def port(cell, name, box, metal="met1"):
    """Metal box labelled as a port: the pin shape and its text on the pin purpose, text on the label purpose too."""
    layout = cell.layout()
    rect(cell, metal, box)
    number, purpose = LAYERS[metal]
    box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(box)
    centre = box.center()
    for datatype in (PIN_DATATYPE, LABEL_DATATYPE):
        text = db.DText(name, db.DTrans(centre.x, centre.y))
        cell.shapes(layout.layer(number, datatype)).insert(text)
