# Driver core layout
import os
import re
import sys

from draw import FINGER_PITCH, M1, M2, M3, M4, M5, NWELL, POLY, ROOT, SHEET, TM1, VIA_OHMS, Drawing

OUT = os.path.join(ROOT, "build", "gds", "core.gds")

drawing = Drawing("core")
ly, top = drawing.ly, drawing.top
box, square, label, place, pcell = drawing.box, drawing.square, drawing.label, drawing.place, drawing.pcell
mos, gate_contact, drain_strap = drawing.mos, drawing.gate_contact, drawing.drain_strap
npn = drawing.fixed("npn13G2")


def via1(x, y):
    drawing.via(M1, x, y)


def via2(x, y):
    drawing.via(M2, x, y)


def via3(x, y):
    drawing.via(M3, x, y)


# Keeper size from the gain cell netlist
def keeper_size():
    text = open(os.path.join(ROOT, "design", "gain_cell.sp")).read()
    line = re.search(r"^xrk .*$", text, re.M).group(0)
    return {key: re.search(key + r"=(\S+)", line).group(1) for key in ("w", "l", "b")}


# Unit array, one row, symmetric about its centre
PITCH = 7.4
UNIT = {
    "m": dict(hbts=2, wr=2.2, w=16.8, ng=4),
    "l": dict(hbts=1, wr=1.0, w=8.0, ng=2),
    "r": dict(hbts=1, wr=1.0, w=8.0, ng=2),
    "d": dict(hbts=2, wr=2.2, w=16.8, ng=4),
    "t": dict(hbts=0, wr=1.0, w=8.0, ng=2),
}
GATE_NETS = ["en_m", "g0_m", "g1_m", "g2_m", "g3_m", "en_l", "g0_l", "g1_l", "g2_l", "g3_l", "vcc"]


# The 15 "tap" slots of each half are reserved for the 30 half-size units of the FFE tap DACs.
# Until those are drawn they hold a dummy resistor and switch, so the rails are sized and the
# centroid laid out for the final array. They hold no HBT, because 30 more HBTs with every
# terminal on vss stalled the trim sweep's DC solution at slow_hot.
def centroid_row():
    # spread each segment over one half, then mirror it
    counts = {"en_m": 12, "en_l": 12, "g1_m": 1, "g1_l": 1, "g2_m": 2, "g2_l": 2,
              "g3_m": 4, "g3_l": 4, "vcc": 4, "tap": 15}
    slots = []
    for net, count in counts.items():
        slots += [((k + 0.5) / count, net) for k in range(count)]
    half = [net for _, net in sorted(slots)]
    return ["dummy"] + half[::-1] + ["g0_m", "g0_l"] + half + ["dummy"]


ROW = centroid_row()

# heights in the row
RAIL_VSS = (0.0, 1.2)
SWITCH_Y = 1.8
BAR_Y = 6.7
RES_Y = 8.6
HBT_Y = [17.0, 24.8]
TOP_RAILS = {"vss": 28.0, "vb": 20.5, "tail_l": 33.0, "tail_m": 41.0}

# TopMetal1 straps over the row, (bottom, top) in um
# VB sits low over the units, away from the tails, and the two tails stand 5 um apart, because
# tail swings coupled into VB and the other tail closed the eye by 8% at slow_cold with 1.7 um gaps.
STRAPS = {"vss": (-2.0, 15.0), "vb": (19.0, 22.0), "tail_l": (31.5, 34.5), "tail_m": (39.9, 43.9),
          "vcc": (-26.0, -14.0)}
STITCHES = []
GATE_RAIL = {net: -2.0 - 1.4 * k for k, net in enumerate(GATE_NETS)}


def hbt_column(xc, hbts, base, collector):
    for y in HBT_Y[:hbts]:
        place(npn, xc, y)
        box(M1, xc - 2.35, y - 1.26, xc - 0.9, y - 1.02)
        via1(xc - 2.15, y - 1.14)
        box(M1, xc + 0.9, y + 1.01, xc + 2.35, y + 1.25)
        via1(xc + 2.15, y + 1.13)
    riser_top = max(TOP_RAILS[base], HBT_Y[hbts - 1] - 1.14)
    box(M2, xc - 2.35, HBT_Y[0] - 1.34, xc - 1.95, riser_top + 0.2)
    via2(xc - 2.15, TOP_RAILS[base])
    box(M2, xc + 1.95, HBT_Y[0] + 0.93, xc + 2.35, TOP_RAILS[collector] + 0.2)
    via2(xc + 2.15, TOP_RAILS[collector])
    if base == "vb":
        STITCHES.append((xc - 2.15, base))
    if collector != "vss":
        STITCHES.append((xc + 2.15, collector))


def unit(xc, gate, emitter):
    kind = {"dummy": "d", "tap": "t", "vcc": "r"}.get(gate, gate[-1])
    spec = UNIT[kind]
    idle = kind in "dt"
    collector = {"m": "tail_m", "l": "tail_l", "r": "vb"}.get(kind, "vss")
    base = "vss" if idle else "vb"

    # emitter switch
    width = spec["ng"] * FINGER_PITCH + 0.3
    body = mos("nmos", xc - width / 2, SWITCH_Y, spec["w"], spec["ng"])
    for x in body["stripes"][0::2]:
        box(M1, x - 0.08, RAIL_VSS[1] - 0.1, x + 0.08, SWITCH_Y + 0.1)
    mid = SWITCH_Y + spec["w"] / spec["ng"] / 2
    drain_strap(body["stripes"], mid, vias=5)
    gate_contact(xc - 2.6, BAR_Y, xc - 2.8, body["poly_right"])
    if idle:
        box(M2, xc - 2.8, BAR_Y, xc - 2.4, 0.4)
        via1(xc - 2.6, 0.6)
    else:
        box(M2, xc - 2.8, BAR_Y, xc - 2.4, GATE_RAIL[gate] - 0.2)
        via2(xc - 2.6, GATE_RAIL[gate])

    # emitter resistor, its heads and leads wide so that the wiring stays near 1% of it
    place(pcell("rppd", w="%gu" % spec["wr"], l="4u", b="0"), xc - spec["wr"] / 2, RES_Y)
    low, high = RES_Y - 0.28, RES_Y + 4.28
    head_vias = int((spec["wr"] - 0.4) / 0.41) + 1
    drawing.via(M1, xc, low, nx=head_vias)
    drawing.via(M1, xc, high, nx=head_vias)
    if idle:
        box(M2, xc - 0.2, 0.4, xc + 0.2, HBT_Y[spec["hbts"] - 1] if spec["hbts"] else high + 0.2)
        via1(xc, 0.6)
    else:
        box(M2, xc - 0.4, mid, xc + 0.4, low)
        box(M2, xc - 0.4, high, xc + 0.4, HBT_Y[spec["hbts"] - 1])
        if emitter:
            label(M2, xc, high + 1.0, emitter)

    # single-emitter cells, stacked, and their base and collector risers
    if spec["hbts"]:
        hbt_column(xc, spec["hbts"], base, collector)

    # substrate tie under the ground rail
    place(pcell("ptap1", w="1u", l="1u"), xc + 2.6, 0.1)

    # ground stack to the strap, eight vias a level for up to 0.24 mA
    for metal in (M1, M2, M3, M4):
        drawing.via(metal, xc + 1.3, 0.6, nx=4, ny=2)
    drawing.via(M5, xc + 1.3, 0.6, nx=3)


# Emitter names as in the netlists, so that probes and LVS find each unit
def emitter_names():
    names = {}
    for path, suffix in (("xdm", "_m"), ("xdl", "_l")):
        names["en" + suffix] = ["%s/ef%02d" % (path, k + 1) for k in range(24)]
        names["g0" + suffix] = [path + "/es0"]
        for k, count in ((1, 2), (2, 4), (3, 8)):
            names["g%d%s" % (k, suffix)] = ["%s/es%d%s" % (path, k, chr(97 + n)) for n in range(count)]
    names["vcc"] = ["er%d" % (k + 1) for k in range(8)]
    return {gate: iter(names[gate]) for gate in names}


NAMES = emitter_names()
for index, gate in enumerate(ROW):
    unit(index * PITCH, gate, next(NAMES.get(gate, iter(())), None))

LEFT = -PITCH / 2
RIGHT = (len(ROW) - 0.5) * PITCH

# rails along the row
box(M1, LEFT, RAIL_VSS[0], RIGHT, RAIL_VSS[1])
# The straps carry VB and the tails, so their Metal3 stays a pad at each riser, which keeps
# the tails' capacitance down.
box(M3, LEFT, TOP_RAILS["vss"] - 0.5, RIGHT, TOP_RAILS["vss"] + 0.5)
for net, y in GATE_RAIL.items():
    box(M3, LEFT, y - 0.3, RIGHT, y + 0.3)
for net in ("vss", "vb", "tail_l", "tail_m"):
    box(TM1, LEFT, STRAPS[net][0], RIGHT, STRAPS[net][1])

# Gate logic, one row under the gate rails
TRACKS = ["vcc", "vss", "pd"] + ["%s%d" % (name, k) for name in ("c", "cb", "ga", "g") for k in range(4)] + ["en"]
TRACK = {net: -18.0 - 1.1 * k for k, net in enumerate(TRACKS)}
LOGIC_TOP = -43.0
EXIT = -41.2


def rise(x, y, net):
    box(M2, x - 0.2, y, x + 0.2, TRACK[net] + 0.2)
    via2(x, TRACK[net])


def logic_device(kind, x, w, ng, source, gate, drain):
    finger = w / ng
    y = LOGIC_TOP - finger
    body = mos(kind + "mos", x, y, w, ng)
    width = body["width"]
    stripes = body["stripes"]

    # source strap and exit on the left
    for sx in stripes[0::2]:
        box(M1, sx - 0.08, y - 0.7, sx + 0.08, y + 0.1)
    box(M1, x - 1.15, y - 1.0, stripes[0::2][-1] + 0.08, y - 0.6)
    box(M1, x - 1.15, y - 1.0, x - 0.85, EXIT + 0.2)
    via1(x - 1.0, EXIT)
    rise(x - 1.0, EXIT, source)

    # drain strap and exit on the right
    mid = y + finger / 2
    drain_strap(stripes, mid)
    box(M2, stripes[1], mid - 0.2, x + width + 1.2, mid + 0.2)
    box(M2, x + width + 0.8, mid - 0.2, x + width + 1.2, EXIT)
    rise(x + width + 1.0, EXIT, drain)

    # gate exit in the middle
    gx = x + width / 2
    gate_contact(gx, LOGIC_TOP + 0.9, x + 0.34, body["poly_right"])
    rise(gx, LOGIC_TOP + 0.9, gate)

    # body tie on the left
    tie_y = y + finger / 2
    place(pcell("ntap1" if kind == "p" else "ptap1", w="1u", l="1u"), x - 2.8, tie_y - 0.5)
    via1(x - 2.3, tie_y)
    rise(x - 2.3, tie_y, "vcc" if kind == "p" else "vss")
    if kind == "p":
        box(NWELL, x - 3.1, y - 0.62, x + width + 0.62, LOGIC_TOP + 0.62)
    return x + width + 3.5 + 3.1


def dac_logic(x):
    devices = [("p", 24, 6, "vcc", "pd", "en"), ("n", 8, 2, "vss", "pd", "en")]
    for k in range(4):
        devices += [("p", 4, 1, "vcc", "c%d" % k, "cb%d" % k), ("n", 2, 1, "vss", "c%d" % k, "cb%d" % k),
                    ("p", 16, 4, "vcc", "pd", "ga%d" % k), ("p", 16, 4, "ga%d" % k, "cb%d" % k, "g%d" % k),
                    ("n", 6, 2, "vss", "pd", "g%d" % k), ("n", 6, 2, "vss", "cb%d" % k, "g%d" % k)]
    for kind, w, ng, source, gate, drain in devices:
        x = logic_device(kind, x, w, ng, source, gate, drain)
    return x


msb_end = dac_logic(0.0)
lsb_start = RIGHT - (msb_end - 0.0)
dac_logic(lsb_start)

# jumpers from the logic tracks to the row rails
WEST = [("en", "en_m")] + [("g%d" % k, "g%d_m" % k) for k in range(4)] + [("vcc", "vcc")]
EAST = [("en", "en_l")] + [("g%d" % k, "g%d_l" % k) for k in range(4)]
far_left = LEFT - 1.5 - 1.0 * (len(WEST) + 1)
far_right = RIGHT + 1.5 + 1.0 * len(EAST)
for k, (track, rail) in enumerate(WEST):
    x = LEFT - 1.5 - 1.0 * k
    box(M2, x - 0.2, TRACK[track], x + 0.2, GATE_RAIL[rail])
    via2(x, TRACK[track])
    via2(x, GATE_RAIL[rail])
for k, (track, rail) in enumerate(EAST):
    x = RIGHT + 1.5 + 1.0 * k
    box(M2, x - 0.2, TRACK[track], x + 0.2, GATE_RAIL[rail])
    via2(x, TRACK[track])
    via2(x, GATE_RAIL[rail])
box(M2, far_left - 0.2, TRACK["vss"], far_left + 0.2, TOP_RAILS["vss"])
via2(far_left, TRACK["vss"])
via1(far_left, 0.6)
via2(far_left, TOP_RAILS["vss"])
box(M1, far_left - 0.2, RAIL_VSS[0], LEFT, RAIL_VSS[1])

# track and rail extents
for net in ("vcc", "vss", "pd"):
    box(M3, far_left - 0.3, TRACK[net] - 0.25, far_right + 0.3, TRACK[net] + 0.25)
for net in TRACKS[3:]:
    box(M3, far_left - 0.3, TRACK[net] - 0.25, msb_end, TRACK[net] + 0.25)
    box(M3, lsb_start - 3.5, TRACK[net] - 0.25, far_right + 0.3, TRACK[net] + 0.25)
for net, y in GATE_RAIL.items():
    box(M3, far_left - 0.3, y - 0.3, far_right + 0.3, y + 0.3)
box(M3, far_left - 0.3, TOP_RAILS["vss"] - 0.5, RIGHT, TOP_RAILS["vss"] + 0.5)

# Gain cells above the row, one mirrored column a side
PAIR_Y = [49.0 + 7.8 * k for k in range(4)]
PORT_Y = PAIR_Y[-1] + 5.0


DROPS = []


def drop(x, y, rail, wide=False):
    if wide:
        # the whole tail current, so 21 vias a level and a 3 um strip
        box(M2, x - 1.7, y - 2.4, x + 1.7, y)
        drawing.via(M2, x, y - 1.2, nx=7, ny=3)
        drawing.via(M3, x, y - 1.2, nx=7, ny=3)
        box(M4, x - 1.5, y - 1.2, x + 1.5, TOP_RAILS[rail])
        drawing.via(M3, x, TOP_RAILS[rail], nx=7, ny=2)
        drawing.via(M4, x, TOP_RAILS[rail], nx=7, ny=2)
        drawing.via(M5, x, TOP_RAILS[rail], nx=4)
        DROPS.append((x, 1.5))
        return
    via2(x, y)
    via3(x, y)
    box(M4, x - 0.2, y, x + 0.2, TOP_RAILS[rail])
    via3(x, TOP_RAILS[rail])
    if rail in ("vb", "tail_l", "tail_m"):
        drawing.via(M4, x, TOP_RAILS[rail])
        drawing.via(M5, x, TOP_RAILS[rail])
    DROPS.append((x, 0.2))


def pair_column(xc, cells, side, collector, base, tail):
    for y in PAIR_Y[:cells]:
        place(npn, xc, y, mirror=side < 0)
        box(M1, xc - side * 2.35, y - 1.26, xc - side * 0.9, y - 1.02)
        via1(xc - side * 2.15, y - 1.14)
        box(M1, xc + side * 0.9, y + 1.01, xc + side * 2.35, y + 1.25)
        via1(xc + side * 2.15, y + 1.13)
    box(M2, xc - 0.4, PAIR_Y[0] - 2.6, xc + 0.4, PAIR_Y[cells - 1])
    drop(xc, PAIR_Y[0] - 2.6, tail, wide=True)
    bx, cx = xc - side * 2.15, xc + side * 2.15
    box(M2, bx - 0.2, PAIR_Y[0] - 1.34, bx + 0.2, PORT_Y)
    box(M2, cx - 0.2, PAIR_Y[0] + 0.93, cx + 0.2, PORT_Y)
    label(M2, bx, PORT_Y - 0.3, base)
    label(M2, cx, PORT_Y - 0.3, collector)


def keeper(x, tail):
    size = keeper_size()
    cell = pcell("rhigh", w=size["w"], l=size["l"], b=size["b"])
    place(cell, x, PAIR_Y[0] - 1.0)
    heads = []
    for shape in cell.begin_shapes_rec(ly.layer(*M1)):
        heads.append(shape.shape().dbox.transformed(shape.dtrans()).center())
    heads.sort(key=lambda point: point.x)
    for head, rail in zip(heads, (tail, "vss")):
        hx, hy = x + head.x, PAIR_Y[0] - 1.0 + head.y
        via1(hx, hy)
        drop(hx, hy, rail)


def gain_cell(xc, cells, prefix, tail):
    pair_column(xc - PITCH / 2, cells, 1, prefix + "_cn", prefix + "_bp", tail)
    pair_column(xc + PITCH / 2, cells, -1, prefix + "_cp", prefix + "_bn", tail)
    keeper(xc + PITCH + 4.0, tail)


MSB_X = LEFT + (RIGHT - LEFT) * 0.25
LSB_X = LEFT + (RIGHT - LEFT) * 0.75
gain_cell(MSB_X, 4, "msb", "tail_m")
gain_cell(LSB_X, 2, "lsb", "tail_l")

# stitches from the rails up to their straps, clear of the gain cells' drops
# A riser under a drop joins the nearest stitch on Metal3 instead.
def clear(x):
    return all(abs(x - dx) >= half + 0.9 for dx, half in DROPS)


for x, rail in STITCHES:
    y = TOP_RAILS[rail]
    if clear(x):
        drawing.via(M3, x, y, ny=2)
        drawing.via(M4, x, y, ny=2)
        drawing.via(M5, x, y)
        continue
    landings = [sx for sx, other in STITCHES if other == rail and clear(sx)]
    target = min(landings, key=lambda sx: abs(sx - x))
    box(M3, min(x, target) - 0.2, y - 0.5, max(x, target) + 0.2, y + 0.5)

# Logic supplies, vcc on its own strap and vss down to the row's stacks
box(TM1, far_left - 0.3, STRAPS["vcc"][0], far_right + 0.3, STRAPS["vcc"][1])
for index in range(0, len(ROW), 2):
    x = index * PITCH
    box(M4, x + 1.0, TRACK["vss"], x + 1.6, 0.6)
    drawing.via(M3, x + 1.3, TRACK["vss"], nx=2)
    drawing.via(M3, x - 1.0, TRACK["vcc"], nx=2)
    drawing.via(M4, x - 1.0, TRACK["vcc"], nx=2)
    drawing.via(M5, x - 1.0, TRACK["vcc"])

# port labels, the supplies and vb at the middle of their straps
MIDDLE = (LEFT + RIGHT) / 2
label(TM1, MIDDLE, 6.0, "vss")
label(TM1, MIDDLE, (STRAPS["vcc"][0] + STRAPS["vcc"][1]) / 2, "vcc")
label(TM1, MIDDLE, TOP_RAILS["vb"], "vb")
for net in ("tail_m", "tail_l"):
    label(TM1, LEFT + 1.0, (STRAPS[net][0] + STRAPS[net][1]) / 2, net)
label(M3, far_left + 0.5, TRACK["pd"], "pd")
for k in range(4):
    label(M3, far_left + 0.5, TRACK["c%d" % k], "msb_code%d" % k)
    label(M3, far_right - 0.5, TRACK["c%d" % k], "lsb_code%d" % k)

# Rail drops at code 15, fast_hot and the FFE tap at its largest code, against the rail table
# The resistance extraction gives the npn13G2 terminals no wire resistance, so VB and the
# tails are checked here from the drawn straps.
WORST_MA = {"vss": 17.0, "vb": 0.75, "tail_m": 9.0, "tail_l": 4.5, "vcc": 1.0}
LIMIT_MV = {"vss": 5.0, "vb": 1.0, "tail_m": 20.0, "tail_l": 20.0, "vcc": 10.0}
UNIT_MA = 0.24


def strap_ohms(net, length):
    bottom, top_edge = STRAPS[net]
    return length * SHEET[TM1] / (top_edge - bottom)


def rail_drops():
    length = RIGHT - LEFT
    stack = sum(VIA_OHMS[metal] / 8 for metal in (M1, M2, M3, M4)) + VIA_OHMS[M5] / 3
    stitch = VIA_OHMS[M3] / 2 + VIA_OHMS[M4] / 2 + VIA_OHMS[M5]
    drops = {
        "vss": WORST_MA["vss"] * strap_ohms("vss", length) / 8 + UNIT_MA * stack,
        "vb": WORST_MA["vb"] * strap_ohms("vb", length) / 8,
        "vcc": WORST_MA["vcc"] * strap_ohms("vcc", far_right - far_left) / 2,
    }
    for net, feed in (("tail_m", MSB_X), ("tail_l", LSB_X)):
        far = max(feed - LEFT, RIGHT - feed) / length
        drops[net] = WORST_MA[net] * strap_ohms(net, length) * far ** 2 / 2 + UNIT_MA * stitch
    return drops


print("rail     worst mA  drop mV  limit mV")
excess = []
for net, drop_mv in rail_drops().items():
    print("%-8s %8.2f %8.2f %9.1f" % (net, WORST_MA[net], drop_mv, LIMIT_MV[net]))
    if drop_mv > LIMIT_MV[net]:
        excess.append(net)
if excess:
    sys.exit("rails over the drop table: " + ", ".join(excess))

drawing.write(OUT)
