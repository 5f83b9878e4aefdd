# Driver core layout
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PYCELLS = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "core.gds")

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
PIN = {M2: (10, 2), M3: (30, 2)}
TEXT = {M2: (10, 25), M3: (30, 25)}

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("core")


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def via1(x, y):
    square(M1, x, y, 0.2)
    square(V1, x, y, 0.095)
    square(M2, x, y, 0.2)


def via2(x, y):
    square(M2, x, y, 0.2)
    square(V2, x, y, 0.095)
    square(M3, x, y, 0.2)


def via3(x, y):
    square(M3, x, y, 0.2)
    square(V3, x, y, 0.095)
    square(M4, x, y, 0.2)


def label(layer, x, y, name):
    square(PIN[layer], x, y, 0.2)
    top.shapes(ly.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(x, y)))


def place(cell, x, y, mirror=False):
    trans = db.DCplxTrans(1, 0, mirror, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


# Kit cells, one PCell variant at a time
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return pcells[key]


def fixed_npn():
    kit = db.Layout()
    kit.read(os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
    cell = ly.create_cell("npn13G2")
    cell.copy_tree(kit.cell("npn13G2"))
    return cell


npn = fixed_npn()


# Keeper size from the gain cell netlist
def keeper_size():
    text = open(os.path.join(ROOT, "design", "gain_cell.sp")).read()
    line = re.search(r"^xrk .*$", text, re.M).group(0)
    return {key: re.search(key + r"=(\S+)", line).group(1) for key in ("w", "l", "b")}


# Transistor body with contacted gate, drain strap and source strap
FINGER_PITCH = 0.83


def mos(kind, x, y, w, ng, mirror_gate=False):
    """Places a PCell with its left active edge at x and bottom at y."""
    finger = w / ng
    cell = pcell(kind + "HV", w="%gu" % w, l="0.45u", ng=str(ng))
    place(cell, x, y)
    stripes = [x + 0.15 + k * FINGER_PITCH for k in range(ng + 1)]
    width = ng * FINGER_PITCH + 0.3
    top_y = y + finger

    # gate fingers to a contacted bar above the active area
    for k in range(ng):
        left = x + 0.34 + k * FINGER_PITCH
        box(POLY, left, top_y, left + 0.45, top_y + 1.1)
    return {"stripes": stripes, "width": width, "top": top_y, "poly_right": x + 0.79 + (ng - 1) * FINGER_PITCH}


def gate_contact(x, y, left, right):
    box(POLY, left, y - 0.2, right, y + 0.2)
    square(POLY, x, y, 0.2)
    square(CONT, x, y, 0.08)
    via1(x, y)


def drain_strap(stripes, y):
    for x in stripes[1::2]:
        box(M1, x - 0.145, y - 0.2, x + 0.145, y + 0.2)
        square(V1, x, y, 0.095)
    box(M2, stripes[1] - 0.2, y - 0.2, stripes[-2] + 0.2, y + 0.2)


# Unit array, one row, symmetric about its centre
PITCH = 7.4
UNIT = {
    "m": dict(hbts=2, wr=2.2, w=16.8, ng=4),
    "l": dict(hbts=1, wr=1.0, w=8.0, ng=2),
    "r": dict(hbts=1, wr=1.0, w=8.0, ng=2),
    "d": dict(hbts=2, wr=2.2, w=16.8, ng=4),
}
GATE_NETS = ["en_m", "g0_m", "g1_m", "g2_m", "g3_m", "en_l", "g0_l", "g1_l", "g2_l", "g3_l", "vcc"]


def centroid_row():
    # spread each segment over one half, then mirror it
    counts = {"en_m": 12, "en_l": 12, "g1_m": 1, "g1_l": 1, "g2_m": 2, "g2_l": 2,
              "g3_m": 4, "g3_l": 4, "vcc": 4}
    slots = []
    for net, count in counts.items():
        slots += [((k + 0.5) / count, net) for k in range(count)]
    half = [net for _, net in sorted(slots)]
    return ["dummy"] + half[::-1] + ["g0_m", "g0_l"] + half + ["dummy"]


ROW = centroid_row()
if os.environ.get("CORE_SMALL"):
    ROW = ROW[:3] + ROW[-3:]

# heights in the row
RAIL_VSS = (0.0, 1.2)
SWITCH_Y = 1.8
BAR_Y = 6.7
RES_Y = 8.6
HBT_Y = [17.0, 24.8]
TOP_RAILS = {"vss": 30.0, "vb": 32.0, "tail_l": 34.0, "tail_m": 36.0}
GATE_RAIL = {net: -2.0 - 1.4 * k for k, net in enumerate(GATE_NETS)}


def unit(xc, gate):
    kind = "d" if gate == "dummy" else gate[-1] if gate != "vcc" else "r"
    spec = UNIT[kind]
    collector = {"m": "tail_m", "l": "tail_l", "r": "vb", "d": "vss"}[kind]
    base = "vss" if kind == "d" else "vb"

    # emitter switch
    width = spec["ng"] * FINGER_PITCH + 0.3
    body = mos("nmos", xc - width / 2, SWITCH_Y, spec["w"], spec["ng"])
    for x in body["stripes"][0::2]:
        box(M1, x - 0.08, RAIL_VSS[1] - 0.1, x + 0.08, SWITCH_Y + 0.1)
    mid = SWITCH_Y + spec["w"] / spec["ng"] / 2
    drain_strap(body["stripes"], mid)
    gate_contact(xc - 2.6, BAR_Y, xc - 2.8, body["poly_right"])
    if kind == "d":
        box(M2, xc - 2.8, BAR_Y, xc - 2.4, 0.4)
        via1(xc - 2.6, 0.6)
    else:
        box(M2, xc - 2.8, BAR_Y, xc - 2.4, GATE_RAIL[gate] - 0.2)
        via2(xc - 2.6, GATE_RAIL[gate])

    # emitter resistor
    place(pcell("rppd", w="%gu" % spec["wr"], l="4u", b="0"), xc - spec["wr"] / 2, RES_Y)
    low, high = RES_Y - 0.28, RES_Y + 4.28
    via1(xc, low)
    via1(xc, high)
    if kind == "d":
        box(M2, xc - 0.2, 0.4, xc + 0.2, HBT_Y[-1])
        via1(xc, 0.6)
    else:
        box(M2, xc - 0.2, mid, xc + 0.2, low)
        box(M2, xc - 0.2, high, xc + 0.2, HBT_Y[spec["hbts"] - 1])

    # single-emitter cells, stacked
    for y in HBT_Y[:spec["hbts"]]:
        place(npn, xc, y)
        box(M1, xc - 2.35, y - 1.26, xc - 0.9, y - 1.02)
        via1(xc - 2.15, y - 1.14)
        box(M1, xc + 0.9, y + 1.01, xc + 2.35, y + 1.25)
        via1(xc + 2.15, y + 1.13)
    box(M2, xc - 2.35, HBT_Y[0] - 1.34, xc - 1.95, TOP_RAILS[base] + 0.2)
    via2(xc - 2.15, TOP_RAILS[base])
    box(M2, xc + 1.95, HBT_Y[0] + 0.93, xc + 2.35, TOP_RAILS[collector] + 0.2)
    via2(xc + 2.15, TOP_RAILS[collector])

    # substrate tie under the ground rail
    place(pcell("ptap1", w="1u", l="1u"), xc + 2.6, 0.1)


for index, gate in enumerate(ROW):
    unit(index * PITCH, gate)

LEFT = -PITCH / 2
RIGHT = (len(ROW) - 0.5) * PITCH

# rails along the row
box(M1, LEFT, RAIL_VSS[0], RIGHT, RAIL_VSS[1])
for net, y in TOP_RAILS.items():
    box(M3, LEFT, y - 0.5, RIGHT, y + 0.5)
for net, y in GATE_RAIL.items():
    box(M3, LEFT, y - 0.3, RIGHT, y + 0.3)

ly.write(OUT)
print("wrote", OUT)
