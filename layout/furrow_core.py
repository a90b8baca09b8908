# furrow_core on the kit's PCells: placement and straight wires only
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python"))
import sg13g2_pycell_lib  # noqa: E402, F401 (registers the library SG13_dev)

# Schematic sizes: total w and l in um and total fingers, drawn as equal units of an even finger count
M5 = dict(w=864, l=1, ng=96, units=12)
M1_M2 = dict(w=800, l=2, ng=80, units=8)  # each side of the pair
M1C_M2C = dict(w=80, l=0.45, ng=8, units=2)  # each pair cascode
M3_M4 = dict(w=220, l=4.5, ng=16, units=4)  # each side of the mirror
M3C_M4C = dict(w=80, l=0.45, ng=8, units=2)  # each mirror cascode
CH1 = dict(w=54, l=0.45, ng=6, units=1)  # each switch of the input chopper
CH1_INPUT_DUMMY = dict(w=40, l=0.45, ng=4, units=1)  # each of its dummies on inp and inn
CH1_GATE_DUMMY = dict(w=27, l=0.45, ng=3, units=1)  # each of its dummies on the pair's gates
# its gate drive, each phase alike: PMOS and NMOS of each inverter
BUFFER = (dict(w=4, l=0.45, ng=1, units=1), dict(w=2, l=0.45, ng=1, units=1))
DRIVER = (dict(w=16, l=0.45, ng=2, units=1), dict(w=8, l=0.45, ng=2, units=1))
INVERSE = (dict(w=8.9, l=0.45, ng=1, units=1), dict(w=4.45, l=0.45, ng=1, units=1))
CH2 = dict(w=18, l=0.45, ng=4, units=1)  # each switch of the output chopper
M7 = dict(w=2880, l=1, ng=320, units=40)
M6 = dict(w=480, l=1.25, ng=48, units=6)
CLAMP = dict(w=2, l=0.45, ng=1, units=1)  # n1 to vss in power-down
CC = dict(w=62, l=62)  # each of two
RZ = dict(w=4, l=10)

PAIR_ROWS = 4
M1C_M2C_ROWS = 1
MIRROR_ROWS = 1
M3C_M4C_ROWS = 1
M7_ROWS = 4
GAP = 1.0  # between units in a row
BAND = 0.4  # strap height
STEM = 2.0  # gate stem width
SPINE = 1.0  # spine width, on a 2 um pitch
WELL_GAP = 5.0  # between blocks of different wells
TIE_REACH = 18.0  # longest finger that one tie keeps within the 20 um of LU.a

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("furrow_core")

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
    box = pya.DBox(x1, y1, x2, y2)
    rect(METAL[level], box)
    for other_net, other in wires.get(level - 1, []):
        if other_net == net and other.overlaps(box):
            cuts(level, box & other)
    wires[level].append((net, box))
    return box


def spine(net, x, *extra_y, window=(-1e9, 1e9)):
    """Vertical Metal3 through every Metal2 strap of the net that reaches x within window, and through extra_y."""
    ys = list(extra_y)
    for other_net, other in wires[2]:
        if (other_net == net and other.left <= x and other.right >= x + SPINE
                and other.bottom >= window[0] and other.top <= window[1]):
            ys += [other.bottom, other.top]
    return wire(net, 3, x, min(ys), x + SPINE, max(ys))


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


def unit(kind, size, shorted=False):
    """One unit of a size; a unit with both ends on one net, or a device of one finger, may take an odd count."""
    units = size["units"]
    odd = shorted or size["ng"] == units
    assert size["ng"] % (units if odd else 2 * units) == 0, f"{size} does not split into units of an even finger count"
    return pcell(kind, w=f"{size['w'] / units:g}u", l=f"{size['l']:g}u", ng=size["ng"] // units)


def extent(cell, layer):
    area = pya.DBox()
    for box in boxes(cell, layer):
        area += box
    return area


def row_width(kind, size, count, shorted=False):
    return count * (extent(unit(kind, size, shorted), ACTIV).width() + GAP) - GAP


def row(kind, size, x, bottom, units, tie, reach, gate_order=None):
    """Equal MOS units side by side, each (gate, drain, source); a dummy has all three equal.

    Straps run on Metal2 across the row and on to the spines, at reach[0] for the nets in reach[2]
    and at reach[1] for the others, or at reach[3][net] where it names one: source and drain over
    the active, gates below in gate_order or else in the order met, the tie above. The sources' straps lie between the drains' straps, so
    that no two drains of a row run side by side.
    """
    device = unit(kind, size, all(u[1] == u[2] for u in units))
    active = extent(device, ACTIV)
    strips = boxes(device, METAL[1])
    gates = boxes(device, POLY)
    finger, pitch = active.height(), active.width() + GAP
    end = x + len(units) * pitch - GAP
    dummy = [len(set(nets)) == 1 for nets in units]
    sources = list(dict.fromkeys(u[2] for u in units))
    drains = [net for net in dict.fromkeys(u[1] for u, d in zip(units, dummy) if not d) if net not in sources]
    channel_nets = drains[:len(drains) // 2] + sources + drains[len(drains) // 2:]
    gate_nets = gate_order or list(dict.fromkeys(u[0] for u, d in zip(units, dummy) if not d))
    band = {net: round(finger * (i + 0.5) / len(channel_nets) / 0.005) * 0.005 for i, net in enumerate(channel_nets)}
    assert finger <= 2 * TIE_REACH, f"{size} has fingers too long for a tie on each side"
    tie_ys = [bottom] if finger > TIE_REACH else []
    y = bottom + 2.2 * len(tie_ys) + 1.5 + 2.5 * (len(gate_nets) - 1)

    for i, (gate, drain, source) in enumerate(units):
        ux = x + i * pitch
        place(device, ux, y)

        # source and drain pads, even strips are sources
        for k, strip in enumerate(strips):
            net = drain if k % 2 else source
            cx, cy = ux + strip.center().x, y + band[net]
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
            # The stem down to the gate's own strap is narrow, so that it couples little to the
            # other gate straps that it crosses and to the well.
            j = gate_nets.index(gate)
            cx = ux + active.width() / 2
            wire(gate, 1, cx - STEM / 2, y - 1.2 - BAND / 2 - 2.5 * j, cx + STEM / 2, y - 0.70)

    # straps, each from its spine to the farthest unit that it serves
    def strap(net, y1, y2, served):
        first = x + min(served) * pitch
        last = x + max(served) * pitch + active.width()
        left = net in reach[2]
        wire(net, 2, reach[0] if left else first, y1, last if left else reach[3].get(net, reach[1]), y2)

    for net in channel_nets:
        served = [i for i, u in enumerate(units) if net in u[1:]]
        strap(net, y + band[net] - BAND / 2, y + band[net] + BAND / 2, served)
    for j, net in enumerate(gate_nets):
        served = [i for i, u in enumerate(units) if u[0] == net]
        strap(net, y - 1.2 - BAND / 2 - 2.5 * j, y - 1.2 + BAND / 2 - 2.5 * j, served)

    # ties, above and, for long fingers, below
    tie_ys.append(y + finger + 1.2)
    tap = pcell("ntap1" if kind == "pmosHV" else "ptap1", w=f"{round(end - x, 3):g}u", l="1u")
    for tie_y in tie_ys:
        trans = place(tap, x, tie_y)
        wires[1] += [(tie, box) for box in boxes(tap, METAL[1], trans)]
        strap(tie, tie_y, tie_y + 1.0, range(len(units)))

    if kind == "pmosHV":
        rect(PSD, pya.DBox(x - 0.18, y - 0.9, end + 0.18, y + finger + 0.4))
    return pya.DBox(x, bottom, end, tie_y + 1.0)


def stack(kind, size, x, bottom, patterns, nets, tie, reach):
    """Rows one above the other; patterns are strings of keys into nets."""
    area = pya.DBox()
    for pattern in patterns:
        area += row(kind, size, x, bottom, [nets[key] for key in pattern], tie, reach)
        bottom = area.top + 0.6
    return area


def well(area, nwell):
    margin = 1.0 if nwell else 0.62
    outline = area.enlarged(pya.DVector(margin, margin))
    rect(TGO, outline)
    if nwell:
        rect(NWELL, outline)


def label(net, box):
    top.shapes(LABEL).insert(pya.DText(net, pya.DTrans(box.center().x, box.center().y)))


def interleaved(size, rows):
    """Rows of A and B units in pairs AB and BA, each row begun on the other side, a dummy at each end."""
    per_row = size["units"] // rows
    assert per_row * rows == size["units"], f"{size} does not fill {rows} equal rows"
    pairs = [("AB", "BA"), ("BA", "AB")]
    return ["D" + "".join(pairs[i % 2][k % 2] for k in range(per_row)) + "D" for i in range(rows)]


# Floorplan, left to right: input spines, stage 1, the inner, bias and n1 spines with R_z below,
# stage 2, output spine, C_c. Stage 1 holds, bottom up, the input chopper between its two rows of
# dummies, the output chopper, the mirror and its cascodes, the pair's cascodes and the pair in the
# pair's well, and the tail. The choppers' phase lines and the input chopper's gate lines leave by
# their own spines to the right of the choppers, on to the input chopper's inverters beside them, so
# that they cross no input, g or n1 wire. vcn and vcp leave by spines right of stage 1.
assert M1_M2["units"] % 8 == 0, "the pair's common centroid takes units in multiples of 8"
pair_units = ["D" + ("ABBA" if i % 2 == 0 else "BAAB") * (M1_M2["units"] // 8) + "D" for i in range(PAIR_ROWS)]
pair_cascode_units = interleaved(M1C_M2C, M1C_M2C_ROWS)
mirror_units = interleaved(M3_M4, MIRROR_ROWS)
mirror_cascode_units = interleaved(M3C_M4C, M3C_M4C_ROWS)
assert M7["units"] % M7_ROWS == 0, f"M7's units do not fill {M7_ROWS} equal rows"
m7_per_row = M7["units"] // M7_ROWS
input_spines = {net: 1.0 + 2 * i for i, net in enumerate(
    ["vdd1", "tail", "inp", "inn", "gate_left", "gate_right", "g", "left", "right"])}
stage1_x = max(input_spines.values()) + 3.0
stage1_end = stage1_x + max(row_width("pmosHV", M5, M5["units"]),
                            row_width("pmosHV", M1_M2, len(pair_units[0])),
                            row_width("pmosHV", M1C_M2C, len(pair_cascode_units[0])),
                            row_width("nmosHV", M3_M4, len(mirror_units[0])),
                            row_width("nmosHV", M3C_M4C, len(mirror_cascode_units[0])))
stage1_spines = {net: stage1_end + 1.5 + 2 * i for i, net in enumerate(
    ["pair_left", "mirror_left", "pair_right", "mirror_right", "vcp", "vcn", "n1", "vbp", "vss"])}
stage2_x = stage1_spines["vss"] + 12.0
stage2_end = stage2_x + max(row_width("pmosHV", M7, m7_per_row), row_width("nmosHV", M6, M6["units"]))
stage2_spines = {net: stage2_x - 8.0 + 2 * i for i, net in enumerate(["n1", "vbp", "vss", "vdd2"])}
chopper_end = stage1_x + max(row_width("nmosHV", CH1, 4), row_width("nmosHV", CH2, 4),
                             row_width("nmosHV", CH1_INPUT_DUMMY, 4, True),
                             row_width("nmosHV", CH1_GATE_DUMMY, 4, True))
phase_spines = {net: chopper_end + 4.0 + 2 * i for i, net in enumerate(
    ["switch1", "switch2", "dummy1", "dummy2", "p1", "p2", "vss"])}
strap_ends = {net: x + SPINE + 0.5 for net, x in {**phase_spines, **stage1_spines}.items()
              if net not in ("n1", "vbp", "vss")}
stage1_reach = (0.5, stage1_spines["vss"] + 2.0, set(input_spines), strap_ends)
# The input chopper's rows take vss on a spine of their own, which the output chopper's tie joins.
input_chopper_reach = stage1_reach[:3] + ({**strap_ends, "vss": phase_spines["vss"] + SPINE + 0.5},)
stage2_reach = (stage2_x - 9.0, stage2_end + 4.8, set(stage2_spines), {})
out_spine = stage2_end + 1.8

# R_z, turned to lie under the n1 spines, its first head on stage 1's n1 spine
resistor = pcell("rppd", w=f"{RZ['w']:g}u", l=f"{RZ['l']:g}u")
heads = boxes(resistor, METAL[1], pya.DTrans(1, False, 0, 0))
rz_x = stage1_spines["n1"] + SPINE / 2 - heads[0].center().x
heads = boxes(resistor, METAL[1], place(resistor, rz_x, 0.0, rotation=1))
rz_top = max(head.top for head in heads)
rows_bottom = rz_top + 3.0

# stage 1, bottom up: choppers, mirror, pair, tail
# Each dummy lies in the column of the switch that it serves, those on the pair's gates below. The
# two rows of dummies take their gate straps in opposite orders, and each row stands clear of the tie
# below it, so that the two phases' gate lines see alike surroundings.
gate_dummy_nets = {"A": ("dummy1", "gate_right", "gate_right"), "B": ("dummy1", "gate_left", "gate_left"),
                   "C": ("dummy2", "gate_left", "gate_left"), "D": ("dummy2", "gate_right", "gate_right")}
gate_dummies = row("nmosHV", CH1_GATE_DUMMY, stage1_x, rows_bottom, [gate_dummy_nets[k] for k in "ABCD"], "vss",
                   input_chopper_reach, gate_order=["dummy2", "dummy1"])
input_chopper_nets = {"A": ("switch1", "gate_right", "inp"), "B": ("switch1", "gate_left", "inn"),
                      "C": ("switch2", "gate_left", "inp"), "D": ("switch2", "gate_right", "inn")}
input_chopper = row("nmosHV", CH1, stage1_x, gate_dummies.top + 2.0, [input_chopper_nets[k] for k in "ABCD"],
                    "vss", input_chopper_reach)
input_dummy_nets = {"A": ("dummy1", "inp", "inp"), "B": ("dummy1", "inn", "inn"),
                    "C": ("dummy2", "inp", "inp"), "D": ("dummy2", "inn", "inn")}
input_dummies = row("nmosHV", CH1_INPUT_DUMMY, stage1_x, input_chopper.top + 2.0,
                    [input_dummy_nets[k] for k in "ABCD"], "vss", input_chopper_reach, gate_order=["dummy1", "dummy2"])

# The input chopper's inverters, NMOS below and PMOS above, each in a column with its output, input
# and supply spines on its right. The phases alternate column by column, so that the two are drawn
# alike and their lines to the choppers differ by one column.
inverters = [(DRIVER, "buffer1", "switch1"), (DRIVER, "buffer2", "switch2"),
             (INVERSE, "p1", "dummy1"), (INVERSE, "p2", "dummy2"),
             (BUFFER, "p1", "buffer1"), (BUFFER, "p2", "buffer2")]
nmos_bottom, pmos_bottom = rows_bottom, rows_bottom + 16.0
inverter_n, inverter_p = pya.DBox(), pya.DBox()
columns = []
x = phase_spines["vss"] + 4.0
for (pmos, nmos), gate, output in inverters:
    out_x = x + max(row_width("pmosHV", pmos, 1), row_width("nmosHV", nmos, 1)) + 1.0
    supply_x = out_x + 4.0
    ends = {output: out_x + SPINE + 0.5, gate: out_x + 2.0 + SPINE + 0.5, "vss": supply_x + SPINE + 0.5,
            "vdd1": supply_x + SPINE + 0.5}
    reach = (x, supply_x + SPINE + 0.5, set(), ends)
    inverter_n += row("nmosHV", nmos, x, nmos_bottom, [(gate, output, "vss")], "vss", reach)
    inverter_p += row("pmosHV", pmos, x, pmos_bottom, [(gate, output, "vdd1")], "vdd1", reach)
    columns.append((gate, output, out_x))
    x = supply_x + SPINE + 2.5
vdd1_riser = x + 1.0

output_chopper_nets = {"A": ("p1", "g", "left"), "B": ("p1", "n1", "right"),
                       "C": ("p2", "n1", "left"), "D": ("p2", "g", "right")}
output_chopper = stack("nmosHV", CH2, stage1_x, max(input_dummies.top, inverter_p.top + WELL_GAP) + 0.6, ["ABCD"],
                       output_chopper_nets, "vss", stage1_reach)

# The cascodes' sources take the strips that the row calls drains, the inner ones, which keep
# the capacitance at the pair's and the mirror's drains small.
mirror_nets = {"A": ("g", "mirror_left", "vss"), "B": ("g", "mirror_right", "vss"), "D": ("vss",) * 3}
mirror = stack("nmosHV", M3_M4, stage1_x, output_chopper.top + 0.6, mirror_units, mirror_nets, "vss",
               stage1_reach)
mirror_cascode_nets = {"A": ("vcn", "mirror_left", "left"), "B": ("vcn", "mirror_right", "right"),
                       "D": ("vss",) * 3}
mirror_cascode = stack("nmosHV", M3C_M4C, stage1_x, mirror.top + 0.6, mirror_cascode_units, mirror_cascode_nets,
                       "vss", stage1_reach)
pair_cascode_nets = {"A": ("vcp", "pair_left", "left"), "B": ("vcp", "pair_right", "right"), "D": ("tail",) * 3}
pair_cascode = stack("pmosHV", M1C_M2C, stage1_x, mirror_cascode.top + WELL_GAP, pair_cascode_units,
                     pair_cascode_nets, "tail", stage1_reach)
pair_nets = {"A": ("gate_left", "pair_left", "tail"), "B": ("gate_right", "pair_right", "tail"), "D": ("tail",) * 3}
pair = stack("pmosHV", M1_M2, stage1_x, pair_cascode.top + 0.6, pair_units, pair_nets, "tail", stage1_reach)
tail = stack("pmosHV", M5, stage1_x, pair.top + WELL_GAP, ["T" * M5["units"]], {"T": ("vbp", "tail", "vdd1")},
             "vdd1", stage1_reach)

# stage 2, bottom up: M6, M7
m6 = stack("nmosHV", M6, stage2_x, rows_bottom, ["S" * M6["units"]], {"S": ("n1", "out", "vss")}, "vss", stage2_reach)

# n1 clamp under M6's first unit, its straps short, joined up to M6's gate and source straps on
# Metal3 and its gate down to the core's lower edge as pd
clamp_x = stage2_x + 2.0
clamp_reach = (clamp_x, clamp_x + 9.0, set(), {})
clamp = row("nmosHV", CLAMP, clamp_x, 0.5, [("pd", "n1", "vss")], "vss", clamp_reach)
assert clamp.top + 0.6 < rows_bottom, "the n1 clamp reaches M6's row"
m7 = stack("pmosHV", M7, stage2_x, m6.top + WELL_GAP, ["P" * m7_per_row] * M7_ROWS, {"P": ("vbp", "out", "vdd2")},
           "vdd2", stage2_reach)
for area, nwell in [(gate_dummies + input_chopper + input_dummies + inverter_n + output_chopper + mirror
                     + mirror_cascode, False), (inverter_p, True), (pair_cascode + pair, True),
                    (tail, True), (m6 + clamp, False), (m7, True)]:
    well(area, nwell)

# R_z heads: n1 up to the spine, zero up to Metal5
n1_head, zero_head = heads
wires[1] += [("n1", n1_head), ("zero", zero_head)]
wire("n1", 2, n1_head.center().x - 0.6, n1_head.bottom, n1_head.center().x + 0.6, n1_head.top)
for level in (2, 3, 4):
    wire("zero", level, zero_head.center().x - 0.5, zero_head.bottom, zero_head.center().x + 0.5, zero_head.top)

# C_c, two units abutted so that their bottom plates merge, top plates joined on TopMetal1
cap = pcell("cmim", w=f"{CC['w']:g}u", l=f"{CC['l']:g}u")
cap_x = out_spine + 5.6
plate = extent(cap, METAL[5])
for i in range(2):
    trans = place(cap, cap_x, -plate.bottom + i * plate.height())
    wires[5] += [("zero", box) for box in boxes(cap, METAL[5], trans)]
    wires[6] += [("out", box) for box in boxes(cap, METAL[6], trans)]
top_plates = [box for net, box in wires[6]]
wire("zero", 5, zero_head.center().x - 0.5, zero_head.bottom, cap_x, zero_head.top)
# The join spans the plates' whole width: the kit's PCell sets the top plate in from the bottom one by
# its via grid, 0.13 um at 62 um, and a narrower join leaves notches under TM1.b's 1.64 um.
wire("out", 6, top_plates[0].left, top_plates[0].top - 2, top_plates[0].right, top_plates[1].bottom + 2)

# spines and the bridges between them
n1_bridge = (rz_top + 0.6, rz_top + 1.6)
vss_bridge = (rows_bottom + 2.0, rows_bottom + 3.0)
vbp_bridge = (m7.top - 2.0, m7.top - 1.0)
out_tab = (m6.top + 2.0, m6.top + 12.0)
for net, x in input_spines.items():
    spine(net, x)

# The input chopper's lines, from the spines beside the choppers and in the inverters' columns,
# each joined on Metal4 at a height of its own. The two phases' lines of each kind span the same
# length, with the switches' and the dummies' in the middle each beside its own phase's.
rail_nets = ["buffer1", "dummy1", "switch1", "switch2", "dummy2", "buffer2", "p1", "p2"]
rails = {net: nmos_bottom + 6.0 + 2 * i for i, net in enumerate(rail_nets)}
rails.update(vss=nmos_bottom + 3.0, vdd1=pmos_bottom + 6.0)
rail_xs = {net: [] for net in rails}
for net, x in phase_spines.items():
    if net == "vss":
        spine(net, x, rails[net], rails[net] + 1.0, window=(-1e9, output_chopper.top + 0.01))
    else:
        spine(net, x, rails[net], rails[net] + 1.0)
    rail_xs[net].append(x)
for gate, output, out_x in columns:
    spine(output, out_x, rails[output], rails[output] + 1.0)
    spine(gate, out_x + 2.0, rails[gate], rails[gate] + 1.0)
    spine("vss", out_x + 4.0, window=(nmos_bottom - 5.0, pmos_bottom - 2.0))
    spine("vdd1", out_x + 4.0, window=(pmos_bottom - 2.0, inverter_p.top + 0.01))
    rail_xs[output].append(out_x)
    rail_xs[gate].append(out_x + 2.0)
    rail_xs["vss"].append(out_x + 4.0)
    rail_xs["vdd1"].append(out_x + 4.0)
assert vdd1_riser + SPINE < tail.right, "the inverters' supply rises beside the tail's end"
spine("vdd1", vdd1_riser, rails["vdd1"], rails["vdd1"] + 1.0)
rail_xs["vdd1"].append(vdd1_riser)
for net, y in rails.items():
    kind = [other for other in rails if other.rstrip("12") == net.rstrip("12")]
    xs = [x for other in kind for x in rail_xs[other]]
    wire(net, 4, min(xs), y, max(xs) + SPINE, y + 1.0)
for net in ("pair_left", "pair_right", "mirror_left", "mirror_right"):
    spine(net, stage1_spines[net])
for net in ("vcp", "vcn"):
    spine(net, stage1_spines[net], 0.0)  # down to the core's lower edge
spine("n1", stage1_spines["n1"], *n1_bridge)
spine("vbp", stage1_spines["vbp"], *vbp_bridge)
spine("vss", stage1_spines["vss"], *vss_bridge)
spine("n1", stage2_spines["n1"], *n1_bridge)
spine("vbp", stage2_spines["vbp"], *vbp_bridge)
spine("vss", stage2_spines["vss"], *vss_bridge)
spine("vdd2", stage2_spines["vdd2"])
spine("out", out_spine, *out_tab)
spine("pd", clamp_x + 3.0, 0.0)
spine("n1", clamp_x + 5.0)
spine("vss", clamp_x + 7.0, window=(-1e9, m6.top - 2.0))
for net, bridge in [("n1", n1_bridge), ("vss", vss_bridge), ("vbp", vbp_bridge)]:
    wire(net, 4, stage1_spines[net], bridge[0], stage2_spines[net] + SPINE, bridge[1])

# output tab from the spine to the top plate
wire("out", 4, out_spine, out_tab[0], out_spine + 3.0, out_tab[1])
wire("out", 5, out_spine, out_tab[0], out_spine + 3.0, out_tab[1])
wire("out", 6, out_spine, out_tab[0], top_plates[0].left + 2.0, out_tab[1])

# ports
for net, box in wires[3]:
    if net in ("vdd1", "vdd2", "vss", "vbp", "vcn", "vcp", "pd", "inp", "inn", "out", "p1", "p2"):
        label(net, box)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/furrow_core.gds")
