import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import rect, snap  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "ldo_dac.spice")
PORTS = ["seg1", "seg0", "tap1", "tap0", "hold", "dac_out", "VREF"]
RAILS = ("VSS", "VIN")

# UNIT RESISTOR, drawn as the kit's res_high_po_0p69
POLYRES = (66, 13)
RPM = (86, 20)
UNIT_W = 0.69
UNIT_L = 62.5          # poly.res marker, which Magic extracts as l
HEAD = 2.08            # poly beyond the body at each end
HEAD_LICON = 2.0
RPM_SIDE = 0.29
RPM_END = 0.2
PSDM_MARGIN = 0.11
NPC_MARGIN = 0.095
STRIP_PITCH = 1.2      # 0.51 of poly between strips, over the 0.48 of poly.9
DUMMIES = 2            # at each end of the row

# ROUTING
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.5
TRACK_END = 0.2        # met2 beyond the outer vias of a track
TRACK_GAP = 0.2
STUB = 0.23
VIA1 = 0.15
VIA1_PAD = (0.26, 0.32)
VIA2 = 0.2
DROP = 0.33            # met3 line and via2 pad
DROP_PITCH = 0.9

# SWITCH ROWS
SLOT = 2.7             # an nfet and a pfet, with three met1 columns each
PFET_OFFSET = 1.35
RING_MARGIN = 0.7
GATE_CONTACT = 0.55    # gate contact and its poly pad beyond the diffusion


def marker(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)))


# SCHEMATIC

def read_schematic(path):
    resistors, transistors = {}, {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].startswith("x"):
                continue
            name = fields[0][1:]
            width = float(re.search(r"\bw=([0-9.]+)", line).group(1))
            if "res_high_po" in line:
                resistors[name] = (fields[1], fields[2])
            else:
                drain, gate, source = fields[1:4]
                kind = "nfet" if "nfet" in line else "pfet"
                transistors[name] = {"kind": kind, "d": drain, "g": gate, "s": source, "w": width}
    return resistors, transistors


# COMMON-CENTROID ORDER

def unit_groups():
    """Group of each of the 84 positions, left to right. X takes the middle four and
    the Y quarters A to D are mirrored about it in runs of ABCD and DCBA."""
    inner_out = []
    for run in range(10):
        inner_out += list("ABCD" if run % 2 == 0 else "DCBA")
    return list(reversed(inner_out)) + ["X"] * 4 + inner_out


def unit_names(groups):
    """Each string walks its positions one way and the next quarter walks back, so
    every series link spans a few strips."""
    names = [None] * len(groups)
    for unit, position in enumerate(i for i, group in enumerate(groups) if group == "X"):
        names[position] = f"rx{unit}"
    for quarter, letter in enumerate("ABCD"):
        positions = [i for i, group in enumerate(groups) if group == letter]
        if quarter % 2:
            positions.reverse()
        for unit, position in enumerate(positions):
            names[position] = f"ry{20 * quarter + unit}"
    return names


def unit_index(name):
    return int(name[2:])


def print_order(names, xs):
    for position, name in enumerate(names):
        print(f"{position}: {name}")
    centre = (xs[0] + xs[-1]) / 2
    strings = [("X string", "rx", 0)] + [(f"Y quarter {q}", "ry", 20 * q) for q in range(4)]
    for label, prefix, first in strings:
        size = 4 if prefix == "rx" else 20
        members = [x for x, name in zip(xs, names)
                   if name.startswith(prefix) and first <= unit_index(name) < first + size]
        offset = round(sum(members) / len(members) - centre, 4) + 0.0
        print(f"centroid of {label}: {offset:+.4f} um")


# CHANNELS

class Channel:
    """Horizontal met2 tracks packed by the left-edge rule.

    Pins reach their track on a met1 stub from a terminal below or above the
    channel, or on a met3 drop from another channel. No two stubs of a channel
    share an x, so the tracks may be stacked in any order."""

    def __init__(self):
        self.pins = {}

    def add(self, net, x, kind, box=None):
        self.pins.setdefault(net, []).append((x, kind, box))

    def pack(self):
        spans = sorted((min(x for x, _, _ in pins) - TRACK_END,
                        max(x for x, _, _ in pins) + TRACK_END, net)
                       for net, pins in self.pins.items())
        ends = []
        self.track, self.spans = {}, {}
        for left, right, net in spans:
            free = [index for index, end in enumerate(ends) if left >= end + TRACK_GAP]
            if free:
                self.track[net] = free[0]
                ends[free[0]] = right
            else:
                self.track[net] = len(ends)
                ends.append(right)
            self.spans[net] = (left, right)
        self.height = len(ends) * TRACK_PITCH

    def track_y(self, net):
        return self.base + (self.track[net] + 0.5) * TRACK_PITCH

    def draw(self, cell, base, boxes=None):
        self.base = base
        for net, pins in self.pins.items():
            y = self.track_y(net)
            left, right = self.spans[net]
            rect(cell, "met2", db.DBox(left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2))
            for x, kind, box in pins:
                if kind == "drop":
                    rect(cell, "via2", db.DBox(x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2))
                    rect(cell, "met3", db.DBox(x - DROP / 2, y - DROP / 2, x + DROP / 2, y + DROP / 2))
                if kind not in ("below", "above"):
                    continue
                if not isinstance(box, db.DBox):
                    box = boxes[box]
                if kind == "below":
                    low, high = box.top, y
                else:
                    low, high = y, box.bottom
                rect(cell, "met1", db.DBox(x - STUB / 2, low, x + STUB / 2, high))
                rect(cell, "met1", db.DBox(x - VIA1_PAD[0] / 2, y - VIA1_PAD[1] / 2,
                                           x + VIA1_PAD[0] / 2, y + VIA1_PAD[1] / 2))
                rect(cell, "via", db.DBox(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))


# RESISTOR ARRAY

def unit_strip(cell, x):
    """One strip centred on (x, 0). Returns the met1 boxes of its top and bottom heads."""
    half_body = UNIT_L / 2
    half_poly = half_body + HEAD
    rect(cell, "poly", db.DBox(x - UNIT_W / 2, -half_poly, x + UNIT_W / 2, half_poly))
    marker(cell, POLYRES, db.DBox(x - UNIT_W / 2, -half_body, x + UNIT_W / 2, half_body))
    heads = []
    for sign in (1, -1):
        def span(near, far):
            return sorted((sign * near, sign * far))

        low, high = span(half_body, half_body + HEAD_LICON)
        rect(cell, "licon", db.DBox(x - 0.095, low, x + 0.095, high))
        low, high = span(half_body - 0.08, half_poly)
        rect(cell, "li1", db.DBox(x - UNIT_W / 2, low, x + UNIT_W / 2, high))
        for row in range(6):
            low, high = span(half_body + 0.01 + row * 0.36, half_body + 0.18 + row * 0.36)
            for left in (-0.265, 0.095):
                rect(cell, "mcon", db.DBox(x + left, low, x + left + 0.17, high))
        low, high = span(half_body - 0.055, half_poly - 0.03)
        heads.append(rect(cell, "met1", db.DBox(x - 0.295, low, x + 0.295, high)))
    return heads


def draw_array(cell, unit_count):
    """The row centred on the origin, dummies at both ends. Returns the x and head boxes
    of the units and the li1 sides of the guard ring."""
    count = unit_count + 2 * DUMMIES
    xs = [(index - (count - 1) / 2) * STRIP_PITCH for index in range(count)]
    heads = [unit_strip(cell, x) for x in xs]

    # implants over the whole row
    half_poly = UNIT_L / 2 + HEAD
    left, right = xs[0] - UNIT_W / 2, xs[-1] + UNIT_W / 2
    marker(cell, RPM, db.DBox(left - RPM_SIDE, -half_poly - RPM_END, right + RPM_SIDE, half_poly + RPM_END))
    rect(cell, "psdm", db.DBox(left - PSDM_MARGIN, -half_poly - PSDM_MARGIN,
                               right + PSDM_MARGIN, half_poly + PSDM_MARGIN))
    rect(cell, "npc", db.DBox(left - NPC_MARGIN, -half_poly - NPC_MARGIN,
                              right + NPC_MARGIN, half_poly + NPC_MARGIN))

    sides = devices.guard_ring(cell, db.DBox(left - 1.3, -half_poly - 1.2, right + 1.3, half_poly + 1.2), "p")

    # dummies tied to the ring on li1
    bottom, _, top, _ = sides
    for index in list(range(DUMMIES)) + list(range(count - DUMMIES, count)):
        x = xs[index]
        rect(cell, "li1", db.DBox(x - UNIT_W / 2, half_poly - 0.2, x + UNIT_W / 2, top.bottom + 0.1))
        rect(cell, "li1", db.DBox(x - UNIT_W / 2, bottom.top - 0.1, x + UNIT_W / 2, -half_poly + 0.2))
    return xs[DUMMIES:count - DUMMIES], heads[DUMMIES:count - DUMMIES], sides


# SWITCHES

def slots():
    """(nfet, pfet) by slot, left to right."""
    order = [("hold_in_n", "hold_in_p"), ("foot", None)]
    for signal in ("seg1", "seg0", "tap1", "tap0"):
        order += [(f"{signal}_in_n", f"{signal}_in_p"), (f"{signal}_buf_n", f"{signal}_buf_p")]
    order += [("adv_n1", "adv_p1"), ("adv_n2", "adv_p2"), ("adv_inv_n", "adv_inv_p")]
    order += [(f"y1_n{i}", f"y1_p{i}") for i in (1, 2, 3)] + [("y1_inv_n", "y1_inv_p")]
    order += [(f"y0_n{i}", f"y0_p{i}") for i in (1, 2, 3, 4)] + [("y0_inv_n", "y0_inv_p")]
    for tree in ("yb", "yt", "ys", "tp"):
        order += [(f"{tree}_{gate}n", f"{tree}_{gate}p") for gate in ("00", "01", "lo", "10", "11", "hi")]
    return order


def device_row(cell, transistors, placed, kind, y_edge):
    """nfets hang from y_edge with their gates up, pfets stand on it with their gates
    down. Returns the terminal boxes and the row's extent."""
    boxes, area = {}, None
    for name, x in placed:
        w = transistors[name]["w"]
        if kind == "nfet":
            drawn = devices.nfet(cell, x, y_edge - w, w)
        else:
            drawn = devices.pfet(cell, x, y_edge, w)
        boxes.update({(name, "s"): drawn.source, (name, "g"): drawn.gate, (name, "d"): drawn.drain})
        area = drawn.bbox if area is None else area + drawn.bbox
    return boxes, area


def main(argv):
    if len(argv) != 2:
        print("usage: ldo_dac.py OUTPUT.gds", file=sys.stderr)
        return 2
    resistors, transistors = read_schematic(SCHEMATIC)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ldo_dac")

    # ARRAY
    names = unit_names(unit_groups())
    assert sorted(names) == sorted(resistors), "array and schematic units differ"
    unit_xs, unit_heads, array_ring = draw_array(cell, len(names))
    print_order(names, unit_xs)

    # Odd units are turned over, so each series link joins two heads on the same side.
    top_channel, bottom_channel, mos_channel = Channel(), Channel(), Channel()
    for name, x, (top_head, bottom_head) in zip(names, unit_xs, unit_heads):
        high, low = resistors[name]
        top_net, bottom_net = (low, high) if unit_index(name) % 2 else (high, low)
        top_channel.add(top_net, x, "below", top_head)
        bottom_channel.add(bottom_net, x, "above", bottom_head)

    # SWITCH PINS
    order = slots()
    assert sorted(n for pair in order for n in pair if n) == sorted(transistors), \
        "slots and schematic transistors differ"
    first = -(len(order) - 1) * SLOT / 2
    nfets = [(pair[0], first + i * SLOT) for i, pair in enumerate(order)]
    pfets = [(pair[1], first + i * SLOT + PFET_OFFSET) for i, pair in enumerate(order) if pair[1]]
    pin_xs = {}
    for name, x in nfets + pfets:
        device = transistors[name]
        kind = "below" if device["kind"] == "nfet" else "above"
        offset = devices.CONTACT_OFFSET
        for terminal, column in (("s", x - offset), ("g", x), ("d", x + offset)):
            if device[terminal] not in RAILS:
                mos_channel.add(device[terminal], column, kind, (name, terminal))
                pin_xs.setdefault(device[terminal], []).append(column)

    # Array nets that the switches use drop to the switch channel on met3, from the
    # top channel down the right of the array, from the bottom one near their switches.
    drops, taken = {}, []
    side_x = array_ring[1].right + 2.0
    for net in sorted(set(top_channel.pins) & set(pin_xs)):
        drops[net] = (top_channel, snap(side_x))
        taken.append(side_x)
        side_x += DROP_PITCH
    for net in sorted(set(bottom_channel.pins) & set(pin_xs)):
        target = sorted(pin_xs[net])[len(pin_xs[net]) // 2]
        step = 0
        while net not in drops:
            for x in (target + step * DROP_PITCH, target - step * DROP_PITCH):
                if net not in drops and all(abs(x - other) > DROP_PITCH - 1e-6 for other in taken):
                    drops[net] = (bottom_channel, snap(x))
                    taken.append(x)
            step += 1
    for net, (channel, x) in drops.items():
        channel.add(net, x, "drop")
        mos_channel.add(net, x, "drop")

    # port pins sit left of the VSS spine
    ring_left = min(array_ring[3].left, first - 2.5)
    spine_right = ring_left - 1.0
    port_x = spine_right - 2.5
    for net in PORTS:
        mos_channel.add(net, port_x, "port")
    for channel in (top_channel, bottom_channel, mos_channel):
        channel.pack()
    top_channel.draw(cell, array_ring[2].top + 0.6)
    bottom_channel.draw(cell, array_ring[0].bottom - 0.6 - bottom_channel.height)

    # PFET ROW, in an n-well ring to VIN
    pfet_ring_top = bottom_channel.base - 1.0
    tallest = max(transistors[name]["w"] for name, _ in pfets)
    pfet_bottom = pfet_ring_top - devices.TAP_WIDTH - RING_MARGIN - devices.NWELL_ENCLOSURE - tallest
    boxes, pfet_area = device_row(cell, transistors, pfets, "pfet", pfet_bottom)
    pfet_ring = devices.guard_ring(cell, db.DBox(pfet_area.left - RING_MARGIN, pfet_area.bottom - RING_MARGIN,
                                                 pfet_area.right + RING_MARGIN,
                                                 pfet_ring_top - devices.TAP_WIDTH), "n")
    vin_rail = devices.via_stack(cell, pfet_ring[2], "li1", "met1")

    # SWITCH CHANNEL
    mos_base = pfet_ring[0].bottom - devices.NWELL_ENCLOSURE - 0.6 - mos_channel.height

    # NFET ROW, in a p+ ring to VSS
    nfet_ring_top = mos_base - 0.6
    nfet_top = nfet_ring_top - devices.TAP_WIDTH - RING_MARGIN - GATE_CONTACT
    nfet_boxes, nfet_area = device_row(cell, transistors, nfets, "nfet", nfet_top)
    boxes.update(nfet_boxes)
    nfet_ring = devices.guard_ring(cell, db.DBox(nfet_area.left - RING_MARGIN, nfet_area.bottom - RING_MARGIN,
                                                 nfet_area.right + RING_MARGIN,
                                                 nfet_ring_top - devices.TAP_WIDTH), "p")
    assert nfet_ring[2].bottom > nfet_area.top + 0.5
    vss_rail = devices.via_stack(cell, nfet_ring[0], "li1", "met1")

    # ROUTES
    for name, _ in nfets + pfets:
        for terminal in "sd":
            box = boxes[(name, terminal)]
            x = box.center().x
            if transistors[name][terminal] == "VSS":
                rect(cell, "met1", db.DBox(x - STUB / 2, vss_rail.bottom, x + STUB / 2, box.bottom))
            elif transistors[name][terminal] == "VIN":
                rect(cell, "met1", db.DBox(x - STUB / 2, box.top, x + STUB / 2, vin_rail.top))
    mos_channel.draw(cell, mos_base, boxes)
    for net, (channel, x) in drops.items():
        low, high = sorted((channel.track_y(net), mos_channel.track_y(net)))
        rect(cell, "met3", db.DBox(x - DROP / 2, low - DROP / 2, x + DROP / 2, high + DROP / 2))

    # VSS SPINE, joining the array ring to the switch ring
    spine = db.DBox(spine_right - 1.0, vss_rail.bottom, spine_right, array_ring[2].top)
    assert spine.right < min(nfet_ring[3].left, pfet_ring[3].left - devices.NWELL_ENCLOSURE) - 0.5
    rect(cell, "met1", spine)
    for side in (nfet_ring[3], array_ring[3]):
        devices.via_stack(cell, side.enlarged(0, -0.2), "li1", "met1")
        middle = side.center().y
        rect(cell, "met1", db.DBox(spine.left, middle - 0.5, side.right, middle + 0.5))
    rect(cell, "met1", db.DBox(spine.left, vss_rail.bottom, nfet_ring[3].right, vss_rail.top))

    # PORTS
    for net in PORTS:
        y = mos_channel.track_y(net)
        devices.port(cell, net, db.DBox(port_x - 0.5, y - TRACK_WIDTH / 2, port_x + 0.2, y + TRACK_WIDTH / 2),
                     "met2")
    middle = spine.center().y
    devices.port(cell, "VSS", db.DBox(spine.left, middle - 1.0, spine.right, middle + 1.0))
    devices.port(cell, "VIN", db.DBox(vin_rail.left, vin_rail.bottom, vin_rail.left + 2.0, vin_rail.top))

    layout.write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
