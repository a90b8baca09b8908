# furrow_clockgen on the kit's PCells: placement and straight wires only
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python"))
import sg13g2_pycell_lib  # noqa: E402, F401 (registers the library SG13_dev)

# Schematic sizes: w in um and fingers of each PMOS and NMOS, all at L = 0.45 um
L = 0.45
INVERTER = (dict(w=1, ng=1), dict(w=0.5, ng=1))  # pd, x and the delay inverters
NAND = (dict(w=1, ng=1), dict(w=1.5, ng=1))
NOR = (dict(w=2, ng=1), dict(w=0.5, ng=1))
PRE = (dict(w=4, ng=1), dict(w=2, ng=1))
DRIVE = (dict(w=16, ng=4), dict(w=8, ng=2))
SENSE = (dict(w=4, ng=1), dict(w=16, ng=4))
RDELAY = dict(w=1, l=28)
CDELAY = dict(w=20, l=20)

# Columns left to right, each a PMOS and an NMOS as (gate, source, drain). Phase 1's gates are on
# the left, phase 2's on the right drawn as their mirror image, and the gated clock between them.
# Each NOR stands beside the delay inverter that feeds it, so that the weak inverter drives a short
# line, and the long lines fall to the delay nodes, which carry the cmim anyway.
PHASE1 = [(INVERTER, ("s2", "vdd", "q2"), ("s2", "vss", "q2")),
          (NOR, ("q2", "nor1_mid", "a1"), ("q2", "vss", "a1")),
          (NOR, ("x", "vdd", "nor1_mid"), ("x", "vss", "a1")),
          (PRE, ("a1", "vdd", "b1"), ("a1", "vss", "b1")),
          (DRIVE, ("b1", "vdd", "p1"), ("b1", "vss", "p1")),
          (SENSE, ("p1", "vdd", "s1_top"), ("p1", "vss", "s1"))]
CLOCK = [(INVERTER, ("pd", "vdd", "pd_n"), ("pd", "vss", "pd_n")),
         (NAND, ("clk", "vdd", "xb"), ("clk", "nand_top", "xb")),
         (NAND, ("chop", "vdd", "xb"), ("chop", "nand_bottom", "nand_top")),
         (NAND, ("pd_n", "vdd", "xb"), ("pd_n", "vss", "nand_bottom")),
         (INVERTER, ("xb", "vdd", "x"), ("xb", "vss", "x"))]
SWAP = {"q2": "q1", "nor1_mid": "nor2_mid", "a1": "a2", "x": "xb", "b1": "b2", "p1": "p2", "s1_top": "s2_top",
        "s1": "s2", "s2": "s1", "q1": "q2"}
PHASE2 = [(size, *[tuple(SWAP.get(net, net) for net in nets) for nets in pair]) for size, *pair in PHASE1]
COLUMNS = [(column, False) for column in PHASE1 + CLOCK] + [(column, True) for column in reversed(PHASE2)]

# channel tracks bottom up, the NMOS-only nets low and the PMOS-only nets high
TRACKS = ["nand_top", "nand_bottom", "pd_n", "clk", "chop", "pd", "xb", "x", "q1", "q2", "a1", "a2", "b1", "b2",
          "p1", "p2", "s1", "s2", "s1_top", "s2_top", "nor1_mid", "nor2_mid"]
PORT_EDGES = {"clk": "left", "chop": "left", "pd": "left", "p1": "left", "p2": "right"}  # edge that each port reaches
TRACK_PITCH = 0.6
LINE = 0.3  # drops, tracks and the lines to the resistors
PAD = 0.4  # Metal2 and Metal3 pads of the NMOS, over the minimum area
RING = 1.0  # ptap guard ring width
# The gate's line leaves its strap beside the device, 1.5 um from the drain's line, since the two run
# side by side across the channel and their coupling is Miller capacitance on each gate.
GATE_OUT = 0.62
SPACING = 1.0  # between columns

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("furrow_clockgen")

ACTIV, POLY, NWELL, PSD, TGO = [layout.layer(*pair) for pair in [(1, 0), (5, 0), (31, 0), (14, 0), (44, 0)]]
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
METAL = {level: layout.layer(*pair) for level, pair in METAL.items()}
LABEL = layout.layer(30, 25)

# cut up to each metal level: layer, size, space, enclosure
CUT = {1: ((6, 0), 0.16, 0.18, 0.07),
       2: ((19, 0), 0.19, 0.29, 0.05),
       3: ((29, 0), 0.19, 0.29, 0.05),
       4: ((49, 0), 0.19, 0.29, 0.05),
       5: ((66, 0), 0.19, 0.29, 0.05),
       6: ((125, 0), 0.42, 0.42, 0.42)}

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
    """Metal of a net, with cuts wherever it overlaps the same net one level down."""
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    rect(METAL[level], box)
    for other_net, other in wires.get(level - 1, []):
        if other_net == net and other.overlaps(box):
            cuts(level, box & other)
    wires[level].append((net, box))
    return box


def pad(net, levels, x, y, size):
    for level in levels:
        wire(net, level, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def boxes(cell, layer, trans=pya.DTrans()):
    return sorted((trans * shape.dbbox() for shape in cell.each_shape(layer)), key=lambda box: box.left)


def extent(cell, layer):
    area = pya.DBox()
    for box in boxes(cell, layer):
        area += box
    return area


def label(net, box):
    top.shapes(LABEL).insert(pya.DText(net, pya.DTrans(box.center().x, box.center().y)))


def mos(kind, size):
    return pcell(kind, w=f"{size['w']:g}u", l=f"{L:g}u", ng=size["ng"])


def footprint(kind, size):
    """The device's x extent in its own frame, its gate strap included."""
    cell = mos(kind, size)
    return boxes(cell, METAL[1])[0].left - GATE_OUT - LINE / 2 - 0.1, extent(cell, ACTIV).right


# Floorplan, bottom up: the ring's lower side (vss), the NMOS row with its gate straps above it, the
# channel of Metal3 tracks, the PMOS row with its gate straps below it, the ntap (vdd), the two delay
# resistors side by side and the two delay cmim side by side, all in the ring. PMOS terminals drop
# to their tracks on Metal2 and NMOS terminals rise on Metal4, so that the two never meet. The
# resistors' and capacitors' nets leave the channel by lines at both ends, outside the rows.
resistor = pcell("rppd", w=f"{RDELAY['w']:g}u", l=f"{RDELAY['l']:g}u")
capacitor = pcell("cmim", w=f"{CDELAY['w']:g}u", l=f"{CDELAY['l']:g}u")
rows_x = RING + 4.0
widths = []
for (size, _, _), _ in COLUMNS:
    spans = [footprint("pmosHV", size[0]), footprint("nmosHV", size[1])]
    widths.append(round(max(right - left for left, right in spans), 2))
rows_end = round(rows_x + sum(widths) + SPACING * (len(COLUMNS) - 1), 2)
assert rows_end - rows_x > RDELAY["l"] + 2.0, "the resistors overhang the rows"
resistor_x = round((rows_x + rows_end - RDELAY["l"]) / 2, 2)  # centred over the rows
end_lines = {"left": (RING + 1.5, RING + 2.5), "right": (rows_end + 3.0, rows_end + 2.0)}  # outer, inner
total_width = end_lines["right"][0] + 1.5 + RING

n_finger = max(size[1]["w"] / size[1]["ng"] for (size, _, _), _ in COLUMNS)
p_finger = max(size[0]["w"] / size[0]["ng"] for (size, _, _), _ in COLUMNS)
n_top = RING + 1.2 + n_finger  # NMOS actives hang from here
track_y = {net: n_top + 1.3 + TRACK_PITCH * i for i, net in enumerate(TRACKS)}
p_bottom = max(track_y.values()) + LINE + 1.3  # PMOS actives stand on here
ntap_y = p_bottom + p_finger + 1.2
resistor_ys = (ntap_y + 4.5, ntap_y + 6.5)  # phase 1 below, phase 2 above
capacitor_y = resistor_ys[1] + 3.0
total_height = capacitor_y + CDELAY["l"] + 0.6 + 2.5 + RING

# guard ring, its corners joined on Metal1
sides = [(total_width, RING, 0, 0), (total_width, RING, 0, total_height - RING),
         (RING, total_height - 2 * RING, 0, RING), (RING, total_height - 2 * RING, total_width - RING, RING)]
for w, h, x, y in sides:
    tap = pcell("ptap1", w=f"{w:g}u", l=f"{h:g}u")
    wires[1] += [("vss", box) for box in boxes(tap, METAL[1], place(tap, pya.DTrans(x, y)))]
for x in (0, total_width - RING):
    for y in (0, total_height - 2 * RING):
        rect(METAL[1], pya.DBox(x + 0.08, y + 0.08, x + RING - 0.08, y + 2 * RING - 0.08))

# ntap over the PMOS row
ntap = pcell("ntap1", w=f"{rows_end - rows_x:g}u", l="1u")
wires[1] += [("vdd", box) for box in boxes(ntap, METAL[1], place(ntap, pya.DTrans(rows_x, ntap_y)))]


def device(kind, size, nets, left, mirror):
    """One MOS from left, its gate strap towards the channel, each terminal led to its track or rail.

    In the cell's own frame the channel lies below: NMOS are turned upside down, and a mirrored
    device has its gate strap reach out on the right.
    """
    cell = mos(kind, size)
    active, strips, gates = extent(cell, ACTIV), boxes(cell, METAL[1]), boxes(cell, POLY)
    gate, source, drain = nets
    pmos = kind == "pmosHV"
    low = footprint(kind, size)[0]
    shift = left + active.right if mirror else left - low
    base = pya.DTrans(shift, p_bottom) if pmos else pya.DTrans(shift, n_top) * pya.DTrans(pya.DTrans.M0)
    trans = base * pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0)
    place(cell, trans)

    # gate strap below the end caps, its contacts clear of the active
    poly = trans * pya.DBox(gates[0].left, -0.70, gates[-1].right, -0.18)
    rect(POLY, poly)
    cuts(1, poly)
    strap = trans * pya.DBox(low, -0.70, active.right, -0.30)
    wire(gate, 1, strap.left, strap.bottom, strap.right, strap.top)
    ends = [(gate, trans * pya.DPoint(strips[0].left - GATE_OUT, -0.50))]

    # source and drain strips: rails run out to their tap, the others take a pad near the channel
    reach = ntap_y + 0.5 - p_bottom if pmos else n_top - 0.5
    for k, strip in enumerate(strips):
        net = drain if k % 2 else source
        centre = strip.center().x
        if net in ("vdd", "vss"):
            rect(METAL[1], trans * pya.DBox(centre - 0.15, active.height() - 0.1, centre + 0.15, reach))
            continue
        point = trans * pya.DPoint(centre, 0.25)
        wire(net, 1, point.x - 0.15, point.y - 0.15, point.x + 0.15, point.y + 0.15)
        if net in [name for name, _ in ends]:
            # An NMOS join is as wide as the pad that its Metal3 takes, since a narrower one gives a
            # second Via2 off the pad's centre, and the two overlap into a shape that V2.a refuses.
            half = 0.15 if pmos else PAD / 2
            xs = sorted([dict(ends)[net].x, point.x])
            wire(net, 2, xs[0] - half, point.y - half, xs[1] + half, point.y + half)  # fingers joined
        else:
            ends.append((net, point))

    # PMOS drop to the track on Metal2, NMOS pads up to Metal3 for a rise on Metal4
    for net, point in ends:
        if pmos:
            wire(net, 2, point.x - LINE / 2, point.y + 0.15, point.x + LINE / 2, track_y[net])
        else:
            pad(net, (2, 3), point.x, point.y, PAD)
            rises.append((net, point))
    return trans * active


rises = []
n_row, p_row = pya.DBox(), pya.DBox()
x = rows_x
for ((size, p_nets, n_nets), mirror), column in zip(COLUMNS, widths):
    p_row += device("pmosHV", size[0], p_nets, x, mirror)
    n_row += device("nmosHV", size[1], n_nets, x, mirror)
    x = round(x + column + SPACING, 2)

# wells, implant and thick oxide
p_area = pya.DBox(rows_x, p_bottom - 0.9, rows_end, ntap_y + 1.0)
rect(NWELL, p_area.enlarged(pya.DVector(1.0, 1.0)))
rect(TGO, p_area.enlarged(pya.DVector(1.0, 1.0)))
rect(PSD, pya.DBox(p_row.left - 0.18, p_bottom - 0.9, p_row.right + 0.18, p_bottom + p_finger + 0.4))
rect(TGO, pya.DBox(n_row.left, n_top - n_finger, n_row.right, n_top + 0.7).enlarged(pya.DVector(0.62, 0.62)))

# delay resistors side by side, turned to run along the rows, each head led to a line at its end
# Phase 1 has s1 on the right, beside its delay inverter, and s1_top on the left, phase 2 the mirror
# image, and the node that each capacitor takes leaves by the outer line.
heads = {}
for y, (left_net, right_net) in zip(resistor_ys, [("s1_top", "s1"), ("s2", "s2_top")]):
    ends = boxes(resistor, METAL[1], place(resistor, pya.DTrans(pya.DTrans.R270, resistor_x, y)))
    for head, net, side in [(ends[0], left_net, "left"), (ends[-1], right_net, "right")]:
        wires[1].append((net, head))
        line = end_lines[side][0 if net in ("s1", "s2") else 1]
        wire(net, 1, min(line - LINE / 2, head.left), head.bottom, max(line + LINE / 2, head.right), head.top)
        heads[net] = (line, head.center().y)

# delay capacitors side by side above the resistors, each at the end of its delay node
plates = {}
for net, x in [("s2", end_lines["left"][0] + 3.0), ("s1", end_lines["right"][0] - 3.0 - CDELAY["w"])]:
    trans = place(capacitor, pya.DTrans(x, capacitor_y))
    plates[net] = (boxes(capacitor, METAL[5], trans)[0], boxes(capacitor, METAL[6], trans)[0])
    wires[5].append(("vss", plates[net][0]))
    wires[6].append((net, plates[net][1]))

# lines at both ends, from the channel up to the heads and, for s1 and s2, on to the capacitors
stack_y = capacitor_y + CDELAY["l"] / 2
for net, (line, head_y) in heads.items():
    upper = stack_y + 0.8 if net in ("s1", "s2") else head_y + 0.23
    wire(net, 2, line - LINE / 2, track_y[net], line + LINE / 2, upper)

# tracks, each from its leftmost to its rightmost drop, the ports on to the ring's outer edge
for net, y in track_y.items():
    xs = [box.center().x for name, box in wires[2] if name == net and box.height() > 1.0]
    xs += [point.x for name, point in rises if name == net]
    left, right = min(xs) - LINE / 2, max(xs) + LINE / 2
    if PORT_EDGES.get(net) == "left":
        left = 0.0
    if PORT_EDGES.get(net) == "right":
        right = total_width
    wire(net, 3, left, y, right, y + LINE)

# NMOS rises on Metal4
for net, point in rises:
    wire(net, 4, point.x - LINE / 2, point.y - 0.15, point.x + LINE / 2, track_y[net] + LINE)

# capacitor top plates down to their lines, on TopMetal1 out to the line and a stack at it
for net, (bottom_plate, top_plate) in plates.items():
    line = heads[net][0]
    for level in (3, 4, 5):
        wire(net, level, line - 0.8, stack_y - 0.8, line + 0.8, stack_y + 0.8)
    wire(net, 6, min(line - 1.0, top_plate.left), stack_y - 1.0, max(line + 1.0, top_plate.right), stack_y + 1.0)

# capacitor bottom plates up to the ring's upper side
ring_top = total_height - RING / 2
for net, (bottom_plate, top_plate) in plates.items():
    centre = bottom_plate.center().x
    for level in (2, 3, 4):
        wire("vss", level, centre - 1.0, ring_top - 0.4, centre + 1.0, ring_top + 0.4)
    wire("vss", 5, centre - 1.0, bottom_plate.top - 0.5, centre + 1.0, ring_top + 0.4)

# supply rails on Metal3 over the ntap and the ring's lower side
vdd_rail = pya.DBox(rows_x + 0.2, ntap_y + 0.1, rows_end - 0.2, ntap_y + 0.9)
vss_rail = pya.DBox(RING, 0.1, total_width - RING, 0.9)
for net, rail in [("vdd", vdd_rail), ("vss", vss_rail)]:
    for level in (2, 3):
        wire(net, level, rail.left, rail.bottom, rail.right, rail.top)
    label(net, rail)

# ports on their tracks
for net, box in wires[3]:
    if net in PORT_EDGES:
        label(net, box)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/furrow_clockgen.gds")
