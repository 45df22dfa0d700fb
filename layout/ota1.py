import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import netlist  # noqa: E402

OUT = "build/layout/ota1.gds"

# SIZES
# Each device's model, nets and size are read from the schematic. A unit is one PCell with the fingers given
# here, and every device of a matched group is built from equal units.
SCHEMATIC = "cells/ota1.sp"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}     # kit PCell of each model

FINGERS_PER_UNIT = {
    "xtail": 5, "xinp": 2, "xinn": 2,
    "xdp": 1, "xdn": 1, "xmp": 1, "xmn": 1, "xcasnp": 2, "xcasnn": 2,
    "xsrcp": 2, "xsrcn": 2, "xcaspp": 2, "xcaspn": 2,
    "xchip": 1, "xchin": 1, "xchxp": 1, "xchxn": 1, "xchmp": 2, "xchmn": 2, "xchmxp": 2, "xchmxn": 2,
    "xchsp": 3, "xchsn": 3, "xchsxp": 3, "xchsxn": 3,
    "xrefmp": 1, "xrefmn": 1, "xrefsw": 1, "xrefnc": 1, "xrefpc": 1, "xrefsrc": 1,
    "xsapn": 1, "xsapp": 1, "xsbpn": 1, "xsbpp": 1, "xrapn": 1, "xrapp": 1, "xrbpn": 1, "xrbpp": 1,
    "xsann": 1, "xsanp": 1, "xsbnn": 1, "xsbnp": 1, "xrann": 1, "xranp": 1, "xrbnn": 1, "xrbnp": 1,
    "xhpn": 10, "xhpp": 10, "xhnn": 10, "xhnp": 10,
    "xprn": 1, "xprp": 1, "xpdp": 1, "xpdn": 1, "xoff": 1,
}

# PLACEMENT
# Groups from the top, each in one guard ring (ntap in a well of its own, or ptap) tied to the net given.
# A matched group of devices is spread point-symmetrically over its rows, with a dummy tied to the net given
# at each end of a row. Switch rows are placed in the order listed, each mirrored about the axis.
#          ring    net     devices, rows, dummy net
GROUPS = [
    ("ntap", "vdd", [
        (("xsrcp", "xsrcn", "xrefsrc"), 2, "vdd"),
        (("xchsp", "xchsxn", "xchsxp", "xchsn"), 1, None),
        (("xcaspp", "xcaspn", "xtail", "xrefpc"), 1, "vdd"),
    ]),
    ("ntap", "tail", [
        (("xinp", "xinn"), 1, "tail"),
    ]),
    ("ptap", "vss", [
        (("xchip", "xchxn", "xchxp", "xchin"), 1, None),
        (("xcasnp", "xcasnn", "xrefnc"), 1, "vss"),
        (("xchmp", "xchmxn", "xchmxp", "xchmn"), 1, None),
        (("xdp", "xdn", "xmp", "xmn", "xrefmp", "xrefmn"), 2, "vss"),
        (("xhpn", "xsapn", "xrapn", "xsbpn", "xrbpn", "xprn", "xpdn", "xrefsw",
          "xrbnn", "xsbnn", "xrann", "xsann", "xhnn"), 1, None),
    ]),
    ("ntap", "vdd", [
        (("xhpp", "xsapp", "xrapp", "xsbpp", "xrbpp", "xprp", "xpdp", "xoff",
          "xrbnp", "xsbnp", "xranp", "xsanp", "xhnp"), 1, None),
    ]),
]
RING_MODELS = {"ntap": "sg13_lv_pmos", "ptap": "sg13_lv_nmos"}     # devices inside each kind of ring

# Side of each capacitor's top and bottom plate exits, -1 for the left and 1 for the right
CAP_SIDES = {"xccp": (-1, -1), "xcsp": (-1, -1), "xccn": (1, 1), "xcsn": (1, 1), "xch": (-1, 1)}

# Vertical Metal3 spines, x in um from the axis. Each joins every track of its net that it spans.
SPINES = {
    "outp": [-24.8], "outn": [24.8], "cmfb": [-24.1, 24.1], "ap": [-23.4], "an": [23.4],
    "bp": [-22.7], "bn": [22.7], "hp": [-11.0], "hn": [11.0],
    "cmref": [-12.0, 12.0], "reftop": [-13.0], "refsink": [13.0], "refcas": [0.0],
    "tail": [-1.0, 1.0], "dp": [-2.0], "dn": [2.0], "sp": [-3.0], "sn": [3.0], "tp": [-4.0], "tn": [4.0],
    "vdd": [-5.0, 5.0], "vss": [-6.0, 6.0], "cmctl": [-7.0, 7.0], "vbp": [-8.0, 8.0],
    "vbpc": [-9.0, 9.0], "vbnc": [-9.0, 9.0], "inp": [-10.0], "inn": [10.0],
    "p1": [-14.0, 14.0], "p2": [-15.0, 15.0], "rst": [-16.0, 16.0], "pd": [-17.0, 17.0], "pdb": [-18.0, 18.0],
    "p1b": [-19.0, 19.0], "p2b": [-20.0, 20.0], "rstb": [-21.0, 21.0], "vcm": [-22.0, 22.0],
    "ch1b": [-14.0, 14.0], "ch2b": [-15.0, 15.0], "tsp": [-16.0], "tsn": [16.0], "gp": [-17.0], "gn": [17.0],
    "ch1": [-18.0, 18.0], "ch2": [-19.0, 19.0], "mp": [-20.0], "mn": [20.0],
}

PORTS = "vdd vss inp inn outp outn vcm vbp vbpc vbnc p1 p1b p2 p2b pd cmfb cmctl rst rstb ch1 ch1b ch2 ch2b".split()

# RULES
UNIT_GAP = 0.6        # Activ to Activ between units
TRACK = 0.3           # Metal2 track width
PITCH = 0.55
SPINE = 0.3
RING = 0.5            # guard ring Activ width
RING_CLEAR = 1.2      # ring to anything inside
GROUP_GAP = 2.0
ROW_GAP = 1.4

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m3text": (30, 25), "m3pin": (30, 2),
}

# SCHEMATIC CHECK
try:
    DEVICES, CAPS = netlist.cell_devices(SCHEMATIC, "ota1")
except netlist.NetlistError as error:
    raise SystemExit(f"layout/ota1.py: {error}")

problems = []
try:
    UNITS = netlist.unit_counts(DEVICES, FINGERS_PER_UNIT, "FINGERS_PER_UNIT")
except netlist.NetlistError as error:
    problems.append(str(error))

placed = {}
for ring, _, group_rows in GROUPS:
    for devices, _, _ in group_rows:
        for device in devices:
            placed.setdefault(device, []).append(ring)
problems += netlist.unmatched(DEVICES, placed, "GROUPS") + netlist.unmatched(CAPS, CAP_SIDES, "CAP_SIDES")
for device, rings in placed.items():
    if len(rings) > 1:
        problems.append(f"{device} is placed {len(rings)} times in GROUPS")
    elif device in DEVICES and DEVICES[device].model != RING_MODELS[rings[0]]:
        problems.append(f"{device} is an {DEVICES[device].model} in a {rings[0]} ring")
if problems:
    raise SystemExit(f"layout/ota1.py does not match {SCHEMATIC}:\n" + "\n".join(problems))

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota1")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, lower, upper):
    for level in range(lower, upper):
        box(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(lower, upper + 1):
        half = 0.2 if lower < level < upper else 0.15
        box(f"m{level}", x - half, y - half, x + half, y + half)


def contacts(x1, y1, x2, y2):
    """Contacts at 0.36 um pitch centred in a box."""
    columns = max(1, int((x2 - x1 - 0.16) / 0.36) + 1)
    rows = max(1, int((y2 - y1 - 0.16) / 0.36) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * 0.18
    y0 = (y1 + y2) / 2 - (rows - 1) * 0.18
    for i in range(columns):
        for j in range(rows):
            box("cont", x0 + 0.36 * i - 0.08, y0 + 0.36 * j - 0.08, x0 + 0.36 * i + 0.08, y0 + 0.36 * j + 0.08)


# DEVICE UNITS
pcells = {}


def pcell(kind, finger, length, fingers):
    """The kit's transistor and the x extents of its poly fingers and source-drain strips."""
    key = (kind, finger, length, fingers)
    if key not in pcells:
        params = {"w": f"{round(finger * fingers, 3):g}u", "l": f"{length:g}u", "ng": fingers}
        cell = layout.create_cell(kind, "SG13_dev", params)
        extents = {}
        for name in ("poly", "m1"):
            spans = {(round(s.dbox.left, 3), round(s.dbox.right, 3)) for s in cell.shapes(layer[name]).each()}
            extents[name] = sorted(spans)
        pcells[key] = (cell, extents["poly"], extents["m1"])
    return pcells[key]


class Unit:
    def __init__(self, device, dummy=None, mirrored=False):
        found, per_unit = DEVICES[device], FINGERS_PER_UNIT[device]
        self.kind, self.finger = MODELS[found.model], found.width / found.fingers
        self.cell, self.poly, self.strips = pcell(self.kind, self.finger, found.length, per_unit)
        self.width = self.strips[-1][1] + 0.07
        self.centres = [(left + right) / 2 for left, right in self.strips]
        first, last = self.poly[0], self.poly[-1]
        if last[1] - first[0] < 0.3:
            middle = (first[0] + last[1]) / 2
            self.bar = (middle - 0.15, middle + 0.15)
        else:
            self.bar = (first[0], last[1])
        self.riser = (self.bar[0] + self.bar[1]) / 2
        if dummy:
            self.gate, self.nets = None, [dummy] * (per_unit + 1)
        else:
            self.gate = found.gate
            self.nets = [found.source if i % 2 == 0 else found.drain for i in range(per_unit + 1)]
            if mirrored and per_unit % 2:
                self.nets.reverse()          # source and drain mirrored about the axis
        self.tie = dummy


def partner(name):
    return name[:-1] + {"p": "n", "n": "p"}.get(name[-1], name[-1])


def centroid(devices, rows):
    """Units in raster order over the first half of the rows, point-reflected into the second half.

    With an odd count of units a device can't be common-centroid, and the reflection then swaps each device
    for its partner of the other side, which keeps the pair mirror-symmetric and interdigitated. A device
    alone in its rows keeps its odd unit in the middle.
    """
    counts = {name: UNITS[name] for name in devices}
    swap = any(count % 2 for count in counts.values())
    half_counts, spare = {}, 0
    for name, count in counts.items():
        other = partner(name)
        if name in half_counts:
            continue
        if swap and other != name:
            assert counts[other] == count, f"{name} and {other} differ"
            half_counts[name] = (count + spare) // 2
            half_counts[other] = count - half_counts[name]
            spare = 1 - spare
        else:
            assert count % 2 == 0 or len(counts) == 1, f"{name} needs an even number of units"
            half_counts[name] = count // 2
    left = dict(half_counts)
    half = []
    while len(half) < sum(half_counts.values()):
        name = max(left, key=lambda n: (left[n] / max(half_counts[n], 1), -list(left).index(n)))
        half.append(name)
        left[name] -= 1
    middle = [name for name, count in counts.items() if count % 2 and partner(name) == name]
    cells = half + middle + [partner(name) if swap else name for name in half[::-1]]

    # rows of one length, or one unit longer in pairs of rows placed symmetrically about the middle
    short, extra = divmod(len(cells), rows)
    assert extra % 2 == 0 or rows % 2, f"{len(cells)} units can't be spread symmetrically over {rows} rows"
    lengths = [short] * rows
    if extra % 2:
        lengths[rows // 2] += 1
    for r in range(extra // 2):
        lengths[r] += 1
        lengths[rows - 1 - r] += 1
    starts = [sum(lengths[:r]) for r in range(rows + 1)]
    return [cells[starts[r]:starts[r + 1]] for r in range(rows)]


# ROWS
rows = []
for kind, ring_net, group_rows in GROUPS:
    group = []
    for devices, count, dummy in group_rows:
        lines = centroid(devices, count) if dummy else [devices]
        for line in lines:
            units = [Unit(device, mirrored=i >= len(line) / 2) for i, device in enumerate(line)]
            if dummy:
                units = [Unit(line[0], dummy=dummy)] + units + [Unit(line[-1], dummy=dummy)]
            group.append(units)
    rows.append((kind, ring_net, group))

tracks = {}          # (net, y): x of every via on the track


def slots(spots):
    """Track slots for a row's nets, mirrored about the common nets in the middle.

    A net shares its partner's slot where their spans leave room.
    """
    nets = list(spots)
    first = [net for net in nets if net.endswith("p") and partner(net) in nets]
    middle = [net for net in nets if net not in first and partner(net) not in first]
    slot, spans = {}, []
    for net in first + middle + [partner(net) for net in reversed(first)]:
        xs = spots[net]
        low, high = min(xs), max(xs)
        other = partner(net)
        if other != net and other in slot and len(spans[slot[other]]) == 1:
            other_low, other_high = spans[slot[other]][0]
            if high + 1.0 < other_low or other_high + 1.0 < low:
                slot[net] = slot[other]
                spans[slot[net]].append((low, high))
                continue
        slot[net] = len(spans)
        spans.append([(low, high)])
    return slot, len(spans)


def draw_row(units, top_edge):
    """Units left to right about x = 0, source-drain tracks below and gate tracks above."""
    height = max(unit.finger for unit in units)
    total = sum(unit.width for unit in units) + UNIT_GAP * (len(units) - 1)
    lefts = [-total / 2 + sum(unit.width + UNIT_GAP for unit in units[:i]) for i in range(len(units))]
    sd_spots, gate_spots = {}, {}
    for unit, x in zip(units, lefts):
        if unit.gate:
            gate_spots.setdefault(unit.gate, []).append(x + unit.riser)
        for centre, net in zip(unit.centres, unit.nets):
            sd_spots.setdefault(net, []).append(x + centre)
    for spots in (sd_spots, gate_spots):
        for net in spots:
            spots[net] += SPINES.get(net, [])
    sd_slot, sd_count = slots(sd_spots)
    gate_slot, gate_count = slots(gate_spots)
    base = top_edge - (height + 1.0 + PITCH * (gate_count - 1) + TRACK / 2)
    sd_y = {net: base - 0.6 - PITCH * slot for net, slot in sd_slot.items()}
    gate_y = {net: base + height + 1.0 + PITCH * slot for net, slot in gate_slot.items()}
    for net, y in list(sd_y.items()) + list(gate_y.items()):
        tracks[net, y] = []

    for unit, x in zip(units, lefts):
        top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(x, base)))
        h = base + unit.finger

        # gate bar
        bar = (x + unit.bar[0], x + unit.bar[1])
        box("poly", bar[0], h + 0.14, bar[1], h + 0.5)
        for p in unit.poly:
            box("poly", x + p[0], h, x + p[1], h + 0.5)
        contacts(bar[0] + 0.07, h + 0.24, bar[1] - 0.07, h + 0.40)
        m1_left = bar[0] + 0.02
        if unit.tie:
            m1_left = x + unit.strips[0][0]
            box("m1", x + unit.strips[0][0], h - 0.1, x + unit.strips[0][1], h + 0.45)
        box("m1", m1_left, h + 0.19, bar[1] - 0.02, h + 0.45)
        if unit.gate:
            riser, y = x + unit.riser, gate_y[unit.gate]
            box("m1", riser - 0.13, h + 0.19, riser + 0.13, y + 0.15)
            via(riser, y, 1, 2)
            tracks[unit.gate, y].append(riser)

        # source and drain strips
        # A strip runs on to its partner's track where that lies deeper, so that both sides of a pair
        # cross the same tracks.
        for centre, net in zip(unit.centres, unit.nets):
            centre, y = x + centre, sd_y[net]
            end = min(y, sd_y.get(partner(net), y))
            box("m1", centre - 0.13, end - 0.15, centre + 0.13, base + 0.1)
            via(centre, y, 1, 2)
            tracks[net, y].append(centre)
    if units[0].kind == "pmos":
        box("psd", -total / 2 - 0.18, base - 0.3, total / 2 + 0.18, base + height + 0.3)
    bottom = base - 0.6 - PITCH * (sd_count - 1) - TRACK / 2
    return total, bottom, sd_y


def draw_ring(kind, x1, y1, x2, y2, lines):
    """A tap ring inside the box, with tap lines across it at the heights given."""
    outer = (x1 - RING, y1 - RING, x2 + RING, y2 + RING)
    sides = [(outer[0], outer[1], x1, outer[3]), (x2, outer[1], outer[2], outer[3]),
             (x1, outer[1], x2, y1), (x1, y2, x2, outer[3])]
    sides += [(x1, t - RING / 2, x2, t + RING / 2) for t in lines]
    for i, side in enumerate(sides):
        box("activ", *side)
        box("m1", *side)
        inset = (0.17, 0.27) if i < 2 else (0.37, 0.17)
        contacts(side[0] + inset[0], side[1] + inset[1], side[2] - inset[0], side[3] - inset[1])
        if kind == "ptap":
            box("psd", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    if kind == "ntap":
        box("nwell", outer[0] - 0.4, outer[1] - 0.4, outer[2] + 0.4, outer[3] + 0.4)
    return outer


# DRAW
# A tap line between rows keeps every device within the latch-up distance of a tie.
y = 0.0
for kind, ring_net, group in rows:
    y -= RING_CLEAR + RING
    group_top = y
    extents, lines, ties = [], [], []
    for units in group:
        total, bottom, sd_y = draw_row(units, y)
        extents.append(total)
        y = bottom - ROW_GAP
        lines.append(y + ROW_GAP / 2)
        ties += [t for net, t in sd_y.items() if net == ring_net]
    half = max(extents) / 2 + RING_CLEAR
    outer = draw_ring(kind, -half, y + ROW_GAP - RING_CLEAR, half, group_top + RING_CLEAR, lines[:-1])

    # ring ties where a track of the ring's net crosses the sides
    for t in ties:
        for x in (outer[0] + RING / 2, outer[2] - RING / 2):
            box("via1", x - 0.095, t - 0.095, x + 0.095, t + 0.095)
            tracks[ring_net, t].append(x)
    y = outer[1] - GROUP_GAP

# CAPACITORS
# Left column ccp over csp, right column ccn over csn, the holding capacitor below them. Each top plate
# leaves on TopMetal1 for a landing beside the capacitor, and each bottom plate on a Metal5 tab.
landings = []        # (net, x, y) on Metal4
cap_top = y - 1.0


def draw_cap(name, x0, y0):
    found, (top_side, bottom_side) = CAPS[name], CAP_SIDES[name]
    top_net, bottom_net, w, l = found.top, found.bottom, found.width, found.length
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))

    # top plate
    edge = x0 if top_side < 0 else x0 + w
    landing = edge + top_side * 2.4
    yt = y0 + l - 2.5
    box("tm1", landing + top_side * 0.9, yt - 0.82, edge - top_side * 1.5, yt + 0.82)
    box("m5", landing - 0.6, yt - 0.6, landing + 0.6, yt + 1.6)
    box("topvia1", landing - 0.21, yt - 0.21, landing + 0.21, yt + 0.21)
    via(landing, yt + 1.1, 4, 5)
    landings.append((top_net, landing, yt + 1.1))

    # bottom plate
    edge = x0 if bottom_side < 0 else x0 + w
    landing = edge + bottom_side * 2.4
    yb = y0 + 2.0
    box("m5", landing + bottom_side * 0.3, yb - 0.4, edge - bottom_side * 0.2, yb + 0.4)
    via(landing, yb, 4, 5)
    landings.append((bottom_net, landing, yb))


sense = [CAPS["xccp"], CAPS["xccn"]]
switched = [CAPS["xcsp"], CAPS["xcsn"]]
outer = 1.5 + max(cap.width for cap in sense + switched)
lower = cap_top - max(cap.length for cap in sense) - 3 - max(cap.length for cap in switched)
draw_cap("xccp", -outer, cap_top - CAPS["xccp"].length)
draw_cap("xcsp", -outer, lower)
draw_cap("xccn", outer - CAPS["xccn"].width, cap_top - CAPS["xccn"].length)
draw_cap("xcsn", outer - CAPS["xcsn"].width, lower)
draw_cap("xch", -CAPS["xch"].width / 2, lower - 3 - CAPS["xch"].length)

# SPINES
columns = []
for net, xs in SPINES.items():
    ys = [t for n, t in tracks if n == net]
    for x in xs:
        stubs = [(lx, ly) for n, lx, ly in landings if n == net and (lx < 0) == (x < 0)]
        points = ys + [ly for _, ly in stubs]
        assert points, net
        low, high = min(points), max(points)
        if high - low < 1.0:
            high = low + 1.0
        for other_x, other_low, other_high, other in columns:
            if abs(other_x - x) < 0.6 and other_low < high + 0.5 and low < other_high + 0.5:
                raise SystemExit(f"spines {net} and {other} overlap at x = {x}")
        columns.append((x, low, high, net))
        box("m3", x - SPINE / 2, low - 0.2, x + SPINE / 2, high + 0.2)
        for t in ys:
            via(x, t, 2, 3)
            tracks[net, t].append(x)
        for lx, ly in stubs:
            box("m4", lx, ly - 0.2, x, ly + 0.2)
            via(x, ly, 3, 4)
        if net in PORTS:
            top.shapes(layer["m3text"]).insert(db.DText(net, db.DTrans(db.DVector(x, low))))
            box("m3pin", x - SPINE / 2, low - 0.2, x + SPINE / 2, low + 0.4)

# TRACKS
for (net, y_track), xs in tracks.items():
    box("m2", min(xs) - 0.3, y_track - TRACK / 2, max(xs) + 0.3, y_track + TRACK / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"{OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
