# furrow_feedback on the kit's PCells: ten equal rppd units in one row, R_g in the middle
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python"))
import sg13g2_pycell_lib  # noqa: E402, F401 (registers the library SG13_dev)

# Row of slots, each a unit with its heads at the bottom (B) and the top (T). R_f's last five units
# stand left of R_g and its first four right of it, so that its ninth ends beside R_g's top head and
# fb is one short bridge at the top, far from out at the lower right. The link between R_f's fourth
# and fifth units runs below the row, on the side away from fb.
UNIT = dict(w=10, l=33)
GAP = 1.0  # between bodies, equal along the row
SLOTS = ["dummy", "RF5", "RF6", "RF7", "RF8", "RF9", "RG", "RF4", "RF3", "RF2", "RF1", "dummy"]
BRIDGES = {"B": [(2, 3, "f6"), (4, 5, "f8"), (8, 9, "f2")],
           "T": [(1, 2, "f5"), (3, 4, "f7"), (5, 6, "fb"), (7, 8, "f3"), (9, 10, "f1")]}
LINK = (1, 7, "f4")
PORTS = {"out": (10, "B"), "ref": (6, "B"), "fb": ((5, 6), "T")}
EDGE = 1.2  # from the vss strips at the sides to the dummies
PAD = 1.3  # Metal1 on each head, the head's own 0.3 um included
TIE = 1.0  # ptap strip along the bottom
LINK_WIDTH = 3.0

# the string, out through R_f's nine units to fb, then R_g to ref
head_nets = {(slot, end): net for end, bridges in BRIDGES.items() for *slots, net in bridges for slot in slots}
head_nets.update({(LINK[0], "B"): LINK[2], (LINK[1], "B"): LINK[2], PORTS["out"]: "out", PORTS["ref"]: "ref"})
net = "out"
for name in [f"RF{i}" for i in range(1, 10)] + ["RG"]:
    ends = {head_nets[(SLOTS.index(name), end)] for end in "BT"}
    assert net in ends and len(ends) == 2, f"{name} does not go on from {net}"
    net = (ends - {net}).pop()
    assert net == "fb" or name != "RF9", "R_f does not end on fb"
assert net == "ref", "R_g does not end on ref"

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("furrow_feedback")

METAL = {level: layout.layer(*pair) for level, pair in {1: (8, 0), 2: (10, 0), 3: (30, 0)}.items()}
LABEL = layout.layer(30, 25)
# cut up to each metal level: layer, size, space, enclosure
CUT = {2: ((19, 0), 0.19, 0.29, 0.05), 3: ((29, 0), 0.19, 0.29, 0.05)}


def rect(level, box):
    top.shapes(METAL[level]).insert(box)
    return box


def cuts(level, box):
    """Fill a box with the cuts from metal level - 1 to level."""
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


def stack(box):
    """Metal1 to Metal3 over a box."""
    for level in (2, 3):
        rect(level, box)
        cuts(level, box)


def label(net, box):
    top.shapes(LABEL).insert(pya.DText(net, pya.DTrans(box.center().x, box.center().y)))


resistor = layout.create_cell("rppd", "SG13_dev", {"w": f"{UNIT['w']:g}u", "l": f"{UNIT['l']:g}u"})
heads = sorted((shape.dbbox() for shape in resistor.each_shape(METAL[1])), key=lambda box: box.bottom)
pitch = UNIT["w"] + GAP
row_y = TIE + 1.0 + LINK_WIDTH + 1.0 + PAD  # the bodies' lower edge
width = 2 * EDGE + 1.0 + len(SLOTS) * pitch - GAP
slot_x = [1.0 + EDGE + i * pitch for i in range(len(SLOTS))]
for x in slot_x:
    top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(x, row_y)))


def head(slot, end, left=None, right=None):
    """The Metal1 pad on a head, its own 0.3 um and 1.0 um more outward from the row."""
    box = heads[0] if end == "B" else heads[1]
    x1 = slot_x[slot] + box.left if left is None else left
    x2 = slot_x[slot] + box.right if right is None else right
    if end == "B":
        return pya.DBox(x1, row_y + box.top - PAD, x2, row_y + box.top)
    return pya.DBox(x1, row_y + box.bottom, x2, row_y + box.bottom + PAD)


# the heads, each on its bridge, its link, its port or vss
for end, bridges in BRIDGES.items():
    for first, second, _ in bridges:
        rect(1, head(first, end) + head(second, end))
first, second, _ = LINK
link = pya.DBox(slot_x[first], TIE + 1.0, slot_x[second] + UNIT["w"], TIE + 1.0 + LINK_WIDTH)
for slot in (first, second):
    rect(1, head(slot, "B") + pya.DBox(head(slot, "B").left, link.bottom, head(slot, "B").right, link.top))
rect(1, link)

# out and ref go down from their heads to the lower edge on Metal3, over the link and the tie. fb
# stays on its bridge at the upper edge, over the gap between R_f's ninth unit and R_g.
ports = []
for net in ("out", "ref"):
    pad = rect(1, head(*PORTS[net]))
    stack(pad)
    ports.append((net, rect(3, pya.DBox(pad.center().x - 1.0, 0.0, pad.center().x + 1.0, pad.top))))
(left, right), end = PORTS["fb"]
middle = (slot_x[left] + UNIT["w"] + slot_x[right]) / 2
pad = pya.DBox(middle - 1.0, head(left, end).bottom, middle + 1.0, head(left, end).top)
stack(pad)
ports.append(("fb", pad))

# substrate tie along the bottom, and a vss strip at each side that takes both heads of its dummy
tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{width:g}u", "l": f"{TIE:g}u"})
top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(0.0, 0.0)))
upper = head(0, "T").top
for slot, strip in [(0, pya.DBox(0.0, 0.0, 1.0, upper)), (len(SLOTS) - 1, pya.DBox(width - 1.0, 0.0, width, upper))]:
    assert SLOTS[slot] == "dummy"
    rect(1, strip)
    for end in "BT":
        rect(1, head(slot, end, **({"left": strip.left} if slot == 0 else {"right": strip.right})))
    pad = pya.DBox(strip.left, 0.0, strip.right, TIE)
    stack(pad)
    ports.append(("vss", pad))

for net, box in ports:
    label(net, box)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/furrow_feedback.gds")
