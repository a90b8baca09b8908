# furrow_bias on the kit's PCells: placement and straight wires only
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python"))
import sg13g2_pycell_lib  # noqa: E402, F401 (registers the library SG13_dev)

# Schematic sizes: total w and l in um and total fingers, and the unit that each is drawn in
NMOS_DIODE = dict(w=80, l=4, ng=16)
NMOS_WIDE = dict(w=320, l=4, ng=64)
START_SENSE = dict(w=80, l=4, ng=16)
PAIR_UNIT = dict(w=10, l=4, ng=2)  # two fingers of 5 um, for the pair and the sense
PMOS_DEVICE = dict(w=72, l=1, ng=8)  # each of the diode, the mirror and the cascode source
PMOS_UNIT = dict(w=18, l=1, ng=2)  # two fingers of 9 um, as M5 and M7 in the core
START_PULLUP = dict(w=0.5, l=40, ng=1)
START_INJECT = dict(w=1, l=4, ng=1)
SWITCH = dict(w=4, l=0.45, ng=1)  # each power-down switch and the inverter's NMOS
INVERTER_PMOS = dict(w=8, l=0.45, ng=2)  # drawn as two switch units
CASCODE_DIODE = dict(w=13.4, l=0.45, ng=2)
R_BIAS = dict(w=2, l=27)
CASCODE_UPPER = dict(w=1, l=21)
CASCODE_LOWER = dict(w=1, l=36)

# The pair in eight rows of five units, A the diode and B the wide device in the ratio 1 : 4 in
# every row, the diode's unit alternating between the second and the fourth place so that the
# array is the same turned half a turn, with a shorted dummy D at each end
PAIR_ROWS = ["DBABBBD", "DBBBABD"] * 4
# The PMOS units interdigitated as ABCCBA twice, A the diode, B the mirror, C the cascode source
PMOS_ROW = "DABCCBAABCCBAD"
SENSE_ROWS = 2  # of four units beside the pair

GAP = 1.0  # between units in a row
BAND = 0.4  # strap height
STEM = 2.0  # gate stem width
SPINE = 1.0  # spine width, on a 2 um pitch
WELL_GAP = 5.0  # between blocks of different wells

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("furrow_bias")

ACTIV, POLY, NWELL, PSD, TGO = [layout.layer(*pair) for pair in [(1, 0), (5, 0), (31, 0), (14, 0), (44, 0)]]
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
METAL = {level: layout.layer(*pair) for level, pair in METAL.items()}
LABEL = layout.layer(30, 25)

# cut up to each metal level: layer, size, space, enclosure
CUT = {1: ((6, 0), 0.16, 0.18, 0.07),
       2: ((19, 0), 0.19, 0.29, 0.05),
       3: ((29, 0), 0.19, 0.29, 0.05),
       4: ((49, 0), 0.19, 0.29, 0.05)}

wires = {level: [] for level in METAL}
pcells = {}


def rect(layer, box):
    top.shapes(layer).insert(box)


def cuts(level, box):
    """Fill a box with the cuts from metal level - 1 (or poly) to level."""
    layer, size, space, margin = CUT[level]
    area = box.to_itype(layout.dbu)
    size, pitch, margin = [round(v / layout.dbu) for v in (size, size + space, margin)]
    columns = (area.width() - 2 * margin - size) // pitch + 1
    rows = (area.height() - 2 * margin - size) // pitch + 1
    assert columns > 0 and rows > 0, f"no room for a cut to level {level} in {box}"
    x0 = area.left + (area.width() - (columns - 1) * pitch - size) // 10 * 5
    y0 = area.bottom + (area.height() - (rows - 1) * pitch - size) // 10 * 5
    shapes = top.shapes(layout.layer(*layer))
    for i in range(columns):
        for j in range(rows):
            shapes.insert(pya.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))


def wire(net, level, x1, y1, x2, y2):
    """Metal of a net, with cuts wherever it overlaps the same net one level down or up."""
    box = pya.DBox(x1, y1, x2, y2)
    rect(METAL[level], box)
    for other_net, other in wires.get(level - 1, []):
        if other_net == net and other.overlaps(box):
            cuts(level, box & other)
    for other_net, other in wires.get(level + 1, []):
        if other_net == net and other.overlaps(box):
            cuts(level + 1, box & other)
    wires[level].append((net, box))
    return box


def spine(net, x):
    """Vertical Metal3 through every Metal2 or Metal4 strap of the net that reaches x."""
    ys = []
    for other_net, other in wires[2] + wires[4]:
        if other_net == net and other.left <= x and other.right >= x + SPINE:
            ys += [other.bottom, other.top]
    return wire(net, 3, x, min(ys), x + SPINE, max(ys))


def haul(net, y1, y2, far):
    """A strap of the devices right of the spines: Metal2 from the hop to far, Metal4 from the
    net's spine to the hop, so that it crosses the matched side's Metal2 straps."""
    wire(net, 2, hop_x, y1, far, y2)
    wire(net, 3, hop_x, y1, hop_x + 0.6, y2)
    wire(net, 4, spines[net], y1, hop_x + 0.6, y2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def place(cell, x, y, rotation=0):
    trans = pya.DTrans(rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def boxes(cell, layer, trans=pya.DTrans()):
    return sorted((trans * shape.dbbox() for shape in cell.each_shape(layer)), key=lambda box: box.left)


def extent(cell, layer):
    area = pya.DBox()
    for box in boxes(cell, layer):
        area += box
    return area


def check(size, unit, count):
    """A schematic device drawn as count equal units keeps its total w and fingers."""
    assert (abs(size["w"] - count * unit["w"]) < 1e-9 and size["l"] == unit["l"]
            and size["ng"] == count * unit["ng"]), f"{count} units of {unit} do not make {size}"


def row(kind, unit, x, bottom, units, tie):
    """Equal MOS units side by side, each (gate, drain, source); a dummy has all three equal.

    Straps run from each net's spine to the farthest unit that the net serves: source and drain
    across the fingers, or above them where the fingers are too short to take every strap, gates
    below, the tie above. The sources' straps lie between the drains'.
    """
    device = pcell(kind, w=f"{unit['w']:g}u", l=f"{unit['l']:g}u", ng=unit["ng"])
    active = extent(device, ACTIV)
    strips = boxes(device, METAL[1])
    gates = boxes(device, POLY)
    finger, pitch = active.height(), active.width() + GAP
    end = x + len(units) * pitch - GAP
    dummy = [len(set(nets)) == 1 for nets in units]
    sources = list(dict.fromkeys(u[2] for u in units))
    drains = [net for net in dict.fromkeys(u[1] for u, d in zip(units, dummy) if not d) if net not in sources]
    channel_nets = drains[:len(drains) // 2] + sources + drains[len(drains) // 2:]
    gate_nets = list(dict.fromkeys(u[0] for u, d in zip(units, dummy) if not d))
    across = finger >= 0.8 * len(channel_nets)
    if across:
        band = {net: round(finger * (i + 0.5) / len(channel_nets) / 0.005) * 0.005 for i, net in enumerate(channel_nets)}
        height = finger
    else:
        band = {net: finger + 0.6 + 0.8 * i for i, net in enumerate(channel_nets)}
        height = max(band.values()) + BAND / 2
    y = bottom + 1.5 + 2.5 * (len(gate_nets) - 1)

    for i, (gate, drain, source) in enumerate(units):
        ux = x + i * pitch
        place(device, ux, y)

        # source and drain pads, even strips are sources, raised on Metal1 above short fingers
        for k, strip in enumerate(strips):
            net = drain if k % 2 else source
            cx, cy = ux + strip.center().x, y + band[net]
            if not across:
                rect(METAL[1], pya.DBox(ux + strip.left, y + strip.top - 0.1, ux + strip.right, cy))
            wire(net, 1, cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)

        # gate strap below the end caps, its contacts clear of the active
        poly = pya.DBox(ux + gates[0].left, y - 0.70, ux + gates[-1].right, y - 0.18)
        rect(POLY, poly)
        cuts(1, poly)
        wire(gate, 1, ux, y - 0.70, ux + active.width(), y - 0.30)
        if dummy[i]:
            for strip in strips:
                wire(gate, 1, ux + strip.left, y - 0.30, ux + strip.right, y)
        else:
            # The stem stays within its unit, clear of the next unit's stem and gate strap.
            j = gate_nets.index(gate)
            cx, stem = ux + active.width() / 2, min(STEM, active.width())
            wire(gate, 1, cx - stem / 2, y - 1.2 - BAND / 2 - 2.5 * j, cx + stem / 2, y - 0.70)

    # straps, each from its spine to the farthest unit that it serves
    def strap(net, y1, y2, served):
        if x < spines[net]:
            wire(net, 2, x + min(served) * pitch, y1, spines[net] + SPINE + 0.5, y2)
        else:
            haul(net, y1, y2, x + max(served) * pitch + active.width())

    for net in channel_nets:
        served = [i for i, u in enumerate(units) if net in u[1:]]
        strap(net, y + band[net] - BAND / 2, y + band[net] + BAND / 2, served)
    for j, net in enumerate(gate_nets):
        served = [i for i, u in enumerate(units) if u[0] == net]
        strap(net, y - 1.2 - BAND / 2 - 2.5 * j, y - 1.2 + BAND / 2 - 2.5 * j, served)

    # tie above
    tie_y = y + height + 1.2
    tap = pcell("ntap1" if kind == "pmosHV" else "ptap1", w=f"{round(end - x, 3):g}u", l="1u")
    trans = place(tap, x, tie_y)
    wires[1] += [(tie, box) for box in boxes(tap, METAL[1], trans)]
    strap(tie, tie_y, tie_y + 1.0, range(len(units)))

    if kind == "pmosHV":
        rect(PSD, pya.DBox(x - 0.18, y - 0.9, end + 0.18, y + finger + 0.4))
    return pya.DBox(x, bottom, end, tie_y + 1.0)


def resistor(size, x, bottom, near, far):
    """One rppd body lying along x right of the spines, its near head strapped at the head, its far
    head raised on Metal1 and strapped back above the body."""
    cell = pcell("rppd", w=f"{size['w']:g}u", l=f"{size['l']:g}u")
    turned = pya.DTrans(1, False, 0, 0) * extent(cell, PSD)
    dx, dy = x - turned.left, bottom - turned.bottom
    trans = place(cell, dx, dy, rotation=1)
    area = turned.moved(dx, dy)
    heads = boxes(cell, METAL[1], trans)
    for net, head in zip((near, far), heads):
        wires[1].append((net, head))
    near_head, far_head = heads
    cy = near_head.center().y
    haul(near, cy - BAND / 2, cy + BAND / 2, near_head.right)
    body_top = area.top
    wire(far, 1, far_head.left, far_head.bottom, far_head.right, body_top + 1.0)
    haul(far, body_top + 0.6, body_top + 1.0, far_head.right)
    return pya.DBox(x, bottom, area.right, body_top + 1.0)


def well(area, nwell):
    margin = 1.0 if nwell else 0.62
    outline = area.enlarged(pya.DVector(margin, margin))
    rect(TGO, outline)
    if nwell:
        rect(NWELL, outline)


def label(net, box):
    top.shapes(LABEL).insert(pya.DText(net, pya.DTrans(box.center().x, box.center().y)))


# units drawn against the schematic's totals
check(NMOS_DIODE, PAIR_UNIT, "".join(PAIR_ROWS).count("A"))
check(NMOS_WIDE, PAIR_UNIT, "".join(PAIR_ROWS).count("B"))
check(START_SENSE, PAIR_UNIT, 4 * SENSE_ROWS)
for key in "ABC":
    check(PMOS_DEVICE, PMOS_UNIT, PMOS_ROW.count(key))
check(INVERTER_PMOS, SWITCH, 2)
for rows in (PAIR_ROWS, [PMOS_ROW]):
    assert rows == [text[::-1] for text in reversed(rows)], f"{rows} is not the same turned half a turn"

# Floorplan, left to right: the matched devices (the pair, and above it the PMOS row in its well),
# one spine a net, then the devices beside them, bottom up: the resistors, the sense, the NMOS
# power-down switches with the inverter's NMOS, the injection and the cascode diode, then in their
# own well the inverter's PMOS with the vbp pull-up and the start-up's pull-up.
pair_unit_width = extent(pcell("nmosHV", w=f"{PAIR_UNIT['w']:g}u", l=f"{PAIR_UNIT['l']:g}u", ng=PAIR_UNIT["ng"]),
                         ACTIV).width()
pair_width = len(PAIR_ROWS[0]) * (pair_unit_width + GAP) - GAP
spines = {net: pair_width + 2.0 + 2 * i for i, net in enumerate(
    ["vss", "source", "vn", "vbp", "start", "vcn", "cascode_tap", "vcp", "pd", "en", "vdd"])}
hop_x = max(spines.values()) + SPINE + 1.0
side_x = hop_x + 2.0

# the pair, then the PMOS row
pair_nets = {"A": ("vn", "vn", "vss"), "B": ("vn", "vbp", "source"), "D": ("vss",) * 3}
pair = pya.DBox()
bottom = 0.5
for pattern in PAIR_ROWS:
    pair += row("nmosHV", PAIR_UNIT, 0.5, bottom, [pair_nets[k] for k in pattern], "vss")
    bottom = pair.top + 0.6
pmos_nets = {"A": ("vbp", "vbp", "vdd"), "B": ("vbp", "vn", "vdd"), "C": ("vbp", "vcn", "vdd"), "D": ("vdd",) * 3}
pmos = row("pmosHV", PMOS_UNIT, 0.5, pair.top + WELL_GAP, [pmos_nets[k] for k in PMOS_ROW], "vdd")

# beside them
bias_resistor = resistor(R_BIAS, side_x, 0.5, "source", "vss")
cascode_upper = resistor(CASCODE_UPPER, side_x, bias_resistor.top + 1.0, "cascode_tap", "vcp")
cascode_lower = resistor(CASCODE_LOWER, side_x, cascode_upper.top + 1.0, "vcp", "vss")
sense = pya.DBox()
bottom = cascode_lower.top + 2.0
for _ in range(SENSE_ROWS):
    sense += row("nmosHV", PAIR_UNIT, side_x, bottom, [("vn", "start", "vss")] * 4, "vss")
    bottom = sense.top + 0.6
switches = row("nmosHV", SWITCH, side_x, bottom,
               [("pd", "vn", "vss"), ("pd", "start", "vss"), ("pd", "vcn", "vss"), ("en", "pd", "vss")], "vss")
inject = row("nmosHV", START_INJECT, side_x, switches.top + 0.6, [("start", "vbp", "vss")], "vss")
cascode_diode = row("nmosHV", CASCODE_DIODE, side_x, inject.top + 0.6, [("vcn", "vcn", "cascode_tap")], "vss")
pmos_switches = row("pmosHV", SWITCH, side_x, cascode_diode.top + WELL_GAP,
                    [("en", "pd", "vdd"), ("en", "pd", "vdd"), ("en", "vbp", "vdd")], "vdd")
pullup = row("pmosHV", START_PULLUP, side_x, pmos_switches.top + 0.6, [("pd", "start", "vdd")], "vdd")
for area, nwell in [(pair, False), (pmos, True), (sense + switches + inject + cascode_diode, False),
                    (pmos_switches + pullup, True)]:
    well(area, nwell)

# spines, the ports labelled on theirs
for net, x in spines.items():
    box = spine(net, x)
    if net in ("vdd", "vss", "en", "vbp", "vcn", "vcp", "pd"):
        label(net, box)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/furrow_bias.gds")
