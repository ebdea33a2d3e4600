import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dv  # noqa: E402

COLUMN_PITCH = 1.6
RING_CLEARANCE = 0.4  # device outline to the inner edge of its guard ring
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.32
CHANNEL_MARGIN = 0.6  # guard ring to the nearest track
PORT_LENGTH = 0.8

# DEVICES
# name, width, left diffusion, gate, right diffusion, column
NMOS = [
    ("xnor_n1", 0.42, "VSS", "hold", "dac_on", 0),
    ("xnor_n2", 0.42, "VSS", "ref_sel", "dac_on", 1),
    ("xdac_inv_n", 0.42, "VSS", "dac_on", "dac_on_b", 2),
    ("xref_inv_n", 0.42, "VSS", "ref_sel", "ref_on_b", 3),
    ("xdac_n", 1.0, "dac_out", "dac_on", "ref_ea", 4),
    ("xhold", 1.0, "ref_ea", "hold", "VSS", 5),
    ("xref_n", 1.0, "ref_ea", "ref_sel", "VREF", 6),
]
PMOS = [
    ("xnor_p1", 1.68, "VIN", "hold", "nor_mid", 0),
    ("xnor_p2", 1.68, "nor_mid", "ref_sel", "dac_on", 1),
    ("xdac_inv_p", 0.84, "VIN", "dac_on", "dac_on_b", 2),
    ("xref_inv_p", 0.84, "VIN", "ref_sel", "ref_on_b", 3),
    ("xdac_p", 1.0, "dac_out", "dac_on_b", "ref_ea", 4),
    ("xref_p", 1.0, "ref_ea", "ref_on_b", "VREF", 6),
]

# CHANNEL TRACKS, BOTTOM UP
# Where an NMOS and a PMOS stub share a column on different nets, the NMOS
# net's track must lie lower (dac_on under nor_mid and dac_on_b, ref_sel
# under ref_on_b), so the two stubs never overlap.
TRACKS = ["hold", "ref_sel", "dac_on", "dac_out", "ref_ea", "VREF", "dac_on_b", "ref_on_b", "nor_mid"]
LEFT_PORTS = ["hold", "ref_sel"]
RIGHT_PORTS = ["dac_out", "ref_ea", "VREF"]


def pfet_drop(width):
    """Distance from a PMOS's lowest shape to the bottom of its diffusion."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    return -dv.pfet(scratch.create_cell("scratch"), 0, 0, width).bbox.bottom


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_mux")
    stubs = {}  # net -> list of (x, terminal box, row)

    # NMOS ROW
    nmos_outline = db.DBox()
    nmos_diff = db.DBox()
    for name, width, left, gate, right, column in NMOS:
        device = dv.nfet(top, column * COLUMN_PITCH, 0, width, gate_side="top")
        nmos_outline += device.bbox
        nmos_diff += device.diff
        for net, box in ((left, device.source), (gate, device.gate), (right, device.drain)):
            stubs.setdefault(net, []).append((box.center().x, box, "n"))
    # One implant over the row, because neighbouring devices' own implants are closer than 0.38 um.
    dv.rect(top, "nsdm", dv.grown(nmos_diff, dv.IMPLANT_ENCLOSURE))
    nmos_inner = nmos_outline.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    nmos_ring = dv.guard_ring(top, nmos_inner, "p")

    # CHANNEL
    track_y = {}
    y = nmos_ring[2].top + CHANNEL_MARGIN + TRACK_WIDTH / 2
    for net in TRACKS:
        track_y[net] = y
        y += TRACK_PITCH
    channel_top = y - TRACK_PITCH + TRACK_WIDTH / 2 + CHANNEL_MARGIN

    # PMOS ROW
    pmos_inner_bottom = channel_top + dv.TAP_WIDTH
    pmos_y = pmos_inner_bottom + RING_CLEARANCE + max(pfet_drop(row[1]) for row in PMOS)
    pmos_outline = db.DBox()
    pmos_diff = db.DBox()
    for name, width, left, gate, right, column in PMOS:
        device = dv.pfet(top, column * COLUMN_PITCH, pmos_y, width, gate_side="bottom")
        pmos_outline += device.bbox
        pmos_diff += device.diff
        for net, box in ((left, device.source), (gate, device.gate), (right, device.drain)):
            stubs.setdefault(net, []).append((box.center().x, box, "p"))
    dv.rect(top, "psdm", dv.grown(pmos_diff, dv.IMPLANT_ENCLOSURE))
    pmos_inner = pmos_outline.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    pmos_inner = db.DBox(min(pmos_inner.left, nmos_inner.left), pmos_inner_bottom,
                      max(pmos_inner.right, nmos_inner.right), pmos_inner.top)
    pmos_ring = dv.guard_ring(top, pmos_inner, "n")

    # SUPPLIES
    # Sources on VSS and VIN reach their rings on li1, so the channel carries signals only.
    for net, ring_side in (("VSS", nmos_ring[0]), ("VIN", pmos_ring[2])):
        for x, box, row in stubs.pop(net):
            low, high = sorted((box.center().y, ring_side.center().y))
            dv.rect(top, "li1", db.DBox(x - dv.LICON / 2, low, x + dv.LICON / 2, high))
        dv.via_stack(top, ring_side, "li1", "met1")
        dv.port(top, net, ring_side, "met1")

    # SIGNAL STUBS AND TRACKS
    left_edge = min(nmos_ring[3].left, pmos_ring[3].left)
    right_edge = max(nmos_ring[1].right, pmos_ring[1].right)
    for net, terminals in stubs.items():
        y = track_y[net]
        xs = []
        for x, box, row in terminals:
            if row == "n":
                stub = db.DBox(box.left, box.bottom, box.right, y + 0.16)
            else:
                stub = db.DBox(box.left, y - 0.16, box.right, box.top)
            dv.rect(top, "met1", stub)
            dv.via_stack(top, db.DBox(x - 0.13, y - 0.16, x + 0.13, y + 0.16), "met1", "met2")
            xs.append(x)
        low, high = min(xs) - 0.13, max(xs) + 0.13
        if net in LEFT_PORTS:
            low = left_edge
            dv.port(top, net, db.DBox(low, y - TRACK_WIDTH / 2, low + PORT_LENGTH, y + TRACK_WIDTH / 2), "met2")
        if net in RIGHT_PORTS:
            high = right_edge
            dv.port(top, net, db.DBox(high - PORT_LENGTH, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2), "met2")
        dv.rect(top, "met2", db.DBox(low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2))

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ldo_mux.py OUT.gds")
    draw(sys.argv[1])
