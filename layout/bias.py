# Bias generator layout
import os

from draw import CONT, M1, M2, M3, M4, M5, NWELL, POLY, ROOT, TM1, VIAS, Drawing

OUT = os.path.join(ROOT, "build", "gds", "bias.gds")
TGO, PSD = (44, 0), (14, 0)

drawing = Drawing("bias")
box, square, label, place, pcell, via, stack = (drawing.box, drawing.square, drawing.label, drawing.place,
                                                drawing.pcell, drawing.via, drawing.stack)
npn = drawing.fixed("npn13G2")

# Channel of horizontal Metal3 tracks, one a net; the rails are wide
# A and B run next to the HBT and PMOS rows with a free track on each side, because the start-up
# margin shrinks with their wiring (bias note, "Start-up with wiring capacitance").
SIGNALS = ["vti_sink", "c4", "inja", "vlow", "sense", "sense_n", "sense_b", "vr", "vrs", "sok", "vlow_mid",
           "fade", "nand_mid", "d7", "c7", "run_n", "pd", "pd_n", "ngate", "pgate", "feed", "", "a", "", "b",
           "", "injb"]
RAIL_WIDTH = 4.0
TRACK_PITCH = 0.8
TRACK = {"vss": RAIL_WIDTH / 2}
for k, net in enumerate(SIGNALS):
    if net:
        TRACK[net] = RAIL_WIDTH + 0.6 + k * TRACK_PITCH
TRACK["vcc"] = RAIL_WIDTH + 0.6 + (len(SIGNALS) - 1) * TRACK_PITCH + 0.6 + RAIL_WIDTH / 2
CHANNEL_TOP = TRACK["vcc"] + RAIL_WIDTH / 2
WIDE = {"vss", "vcc"}
reach = {}


def track_use(net, x):
    low, high = reach.get(net, (x, x))
    reach[net] = (min(low, x), max(high, x))


class Row:
    """Devices on one side of the channel, placed in coordinates v away from it.

    Row A above the channel comes down on Metal4, row B below it goes up on Metal2,
    so the two rows never share a riser layer."""

    def __init__(self, base, sign):
        self.base, self.sign = base, sign
        self.riser = M4 if sign > 0 else M2

    def y(self, v):
        return self.base + self.sign * v

    def box(self, layer, x1, v1, x2, v2):
        box(layer, x1, self.y(v1), x2, self.y(v2))

    def place(self, cell, x, v_low, height):
        place(cell, x, min(self.y(v_low), self.y(v_low + height)))

    def rise(self, net, x, v, layer=M1, width=0.3, ny=1):
        """Connect a pin on `layer` at (x, v) to the track of its net."""
        y = self.y(v)
        if self.riser == M4:
            stack(x, y, layer, M4, ny=ny)
            box(M4, x - width / 2, TRACK[net], x + width / 2, y)
            via(M3, x, TRACK[net], ny=3 if net in WIDE else 1)
        else:
            if layer == M1:
                via(M1, x, y)
            box(M2, x - width / 2, TRACK[net], x + width / 2, y)
            via(M2, x, TRACK[net], ny=3 if net in WIDE else 1)
        track_use(net, x)


ROW_A = Row(CHANNEL_TOP, 1)
ROW_B = Row(0.0, -1)


# MOS transistors with the source out on the left, the gate in the middle and the drain on the right
ACTIVE_V = 2.5
GATE_V = 1.8


def mos(row, kind, x, w, l, ng, drain, gate, source):
    finger = w / ng
    pitch = l + 0.38
    cell = pcell(kind + "HV", w="%gu" % w, l="%gu" % l, ng=str(ng))
    row.place(cell, x, ACTIVE_V, finger)
    stripes = [x + 0.15 + k * pitch for k in range(ng + 1)]
    width = ng * pitch + 0.3
    far = ACTIVE_V + finger

    # gate fingers joined above the active area
    for k in range(ng):
        left = x + 0.34 + k * pitch
        row.box(POLY, left, GATE_V, left + l, ACTIVE_V)
    centre = x + width / 2
    row.box(POLY, x + 0.34, GATE_V - 0.2, x + 0.34 + (ng - 1) * pitch + l, GATE_V + 0.2)
    square(POLY, centre, row.y(GATE_V), 0.2)
    square(CONT, centre, row.y(GATE_V), 0.08)
    square(M1, centre, row.y(GATE_V), 0.2)
    row.rise(gate, centre, GATE_V)

    # source stripes joined beyond the active area, out on the left
    # A wide device carries up to 0.25 mA, so its bar and exit are doubled in Metal2 and
    # its riser is wider, to keep the drop on the source under 1 mV.
    strong = w >= 20
    bar = 1.0 if strong else 0.4
    exit_half = 0.3 if strong else 0.15
    bar_end = stripes[0::2][-1] + (0.3 if strong else 0.08)
    for sx in stripes[0::2]:
        row.box(M1, sx - 0.08, far - 0.1, sx + 0.08, far + 0.6)
    row.box(M1, x - 1.0 - exit_half, far + 0.4, bar_end, far + 0.4 + bar)
    row.box(M1, x - 1.0 - exit_half, 0.8, x - 1.0 + exit_half, far + 0.4 + bar)
    if strong:
        row.box(M2, x - 1.0 - exit_half, 0.8, x - 1.0 + exit_half, far + 0.4 + bar)
        row.box(M2, x - 1.0 - exit_half, far + 0.4, bar_end, far + 0.4 + bar)
        steps = int((far + 0.4 + bar - 1.2) / 0.5)
        for k in range(steps + 1):
            square(VIAS[M1], x - 1.0, row.y(1.0 + 0.5 * k), 0.095)
        for sx in stripes[0::2]:
            square(VIAS[M1], sx, row.y(far + 0.9), 0.095)
    row.rise(source, x - 1.0, 1.0, width=2 * exit_half)

    # drain stripes strapped in Metal2 across the middle, out on the right
    middle = ACTIVE_V + finger / 2
    for dx in stripes[1::2]:
        row.box(M1, dx - 0.145, middle - 0.2, dx + 0.145, middle + 0.2)
        square(VIAS[M1], dx, row.y(middle), 0.095)
    row.box(M2, stripes[1] - 0.2, middle - 0.2, x + width + 1.2, middle + 0.2)
    row.rise(drain, x + width + 1.0, middle, layer=M2)

    # body tie on the left
    tie = "ntap1" if kind == "pmos" else "ptap1"
    body = "vcc" if kind == "pmos" else "vss"
    row.place(pcell(tie, w="1u", l="1u"), x - 2.8, middle - 0.5, 1.0)
    row.rise(body, x - 2.3, middle)
    # and one on the right of a device wider than 16 um, so that no part of its active area lies
    # more than 20 um from a tie (latch-up rules LU.a and LU.b) whatever is drawn beside it; the
    # left tie alone reaches 18.2 um of active, so 16 um keeps 2 um in hand
    if width > 16.0:
        row.place(pcell(tie, w="1u", l="1u"), x + width + 2.0, middle - 0.5, 1.0)
        row.rise(body, x + width + 2.5, middle)
        return x + width + 8.0, finger
    return x + width + 5.0, finger


def mos_block(row, kind, x, devices):
    start, deepest = x, 0.0
    for device in devices:
        if device[0] in DETECTOR_RESISTORS:
            x = resistor(x, *DETECTOR_RESISTORS[device[0]]) + 3.0
            continue
        x, finger = mos(row, kind, x, *device[1:])
        deepest = max(deepest, finger)
    if kind == "pmos":
        row.box(NWELL, start - 3.1, ACTIVE_V - 0.62, x - 5.0 + 0.62, ACTIVE_V + deepest + 0.62)
    return x


# Logic, detectors, start-up and the sink mirror, from design/bias.sp
PMOS = [
    ("xmija", 4, 0.45, 1, "a", "pd", "inja"),
    ("xmfa", 16, 1, 4, "inja", "fade", "vcc"),
    ("xmijb", 2, 0.45, 1, "b", "pd", "injb"),
    ("xmfb", 8, 1, 2, "injb", "fade", "vcc"),
    ("xmi1p", 12, 0.45, 2, "pd_n", "pd", "vcc"),
    ("xmpu", 12, 0.45, 2, "pgate", "pd_n", "vcc"),
    ("xmd7", 6, 0.5, 1, "d7", "d7", "vcc"),
    ("xmu7", 1, 0.45, 1, "d7", "pd_n", "vcc"),
    ("xmpr", 3, 0.5, 1, "sense", "d7", "vcc"),
    ("xms1p", 1, 0.45, 1, "sense_n", "sense", "vcc"),
    ("xms2p", 4, 0.45, 1, "sense_b", "sense_n", "vcc"),
    ("xmvr", 0.5, 0.5, 1, "vr", "vr", "vcc"),
    ("xmvu", 0.5, 0.45, 1, "vr", "pd_n", "vcc"),
    ("xmvo", 1, 0.5, 1, "sok", "vr", "vcc"),
    ("xmv1p", 4, 0.45, 1, "vlow_mid", "sok", "vcc"),
    ("xmv4p", 4, 0.45, 1, "vlow", "pd", "vlow_mid"),
    ("xma1p", 4, 0.45, 1, "run_n", "sense_b", "vcc"),
    ("xma2p", 4, 0.45, 1, "run_n", "pd_n", "vcc"),
]
# the sink mirror under the right half of the PMOS row, the rest of the core's NMOS under the left
SINK_NMOS = [
    ("xmnd", 22.4, 1, 14, "ngate", "ngate", "vss"),
    ("xmno", 24, 1, 15, "vti_sink", "ngate", "vss"),
]
CORE_NMOS = [
    ("xmng", 4, 0.45, 1, "ngate", "run_n", "vss"),
    ("xmcas", 40, 0.45, 8, "pgate", "pd_n", "c4"),
    ("xmcl", 1, 0.45, 1, "c4", "pd", "vss"),
]
# under the PMOS logic, with the detector resistors among them to keep their nets short
LOGIC_NMOS = [
    ("xmi1n", 6, 0.45, 1, "pd_n", "pd", "vss"),
    ("xmhold", 4, 1, 1, "pgate", "vlow", "vss"),
    ("xmq7", 2, 0.45, 1, "d7", "pd_n", "c7"),
    ("xmcl7", 1, 0.45, 1, "c7", "pd", "vss"),
    ("xrdet",),
    ("xrfade",),
    ("xmfl", 1, 0.45, 1, "fade", "pd", "vss"),
    ("xms1n", 2, 0.45, 1, "sense_n", "sense", "vss"),
    ("xms2n", 2, 0.45, 1, "sense_b", "sense_n", "vss"),
    ("xmvs", 1, 0.45, 1, "vrs", "pd_n", "vss"),
    ("xrvs",),
    ("xrvd",),
    ("xmv1n", 1, 0.45, 1, "vlow", "sok", "vss"),
    ("xmv4n", 1, 0.45, 1, "vlow", "pd", "vss"),
    ("xma1n", 4, 0.45, 1, "run_n", "sense_b", "nand_mid"),
    ("xma2n", 4, 0.45, 1, "nand_mid", "pd_n", "vss"),
]


# HBT block: Q1 in the centre of its eight Q2 units, the replicas in the five columns beside it
# Each emitter reaches its resistor in the slot beside the cell on Metal2 and via arrays, and the
# Q2 emitters a Metal3 strap under each row, because a via stack down to the channel put 70 ohm
# in series with each 0.57 kohm emitter resistor and raised the delta-VBE current by 3.6%.
HBT_PITCH = (10.4, 7.8)
R1_GAP = 3.0
HBT_V = 6.5
HBTS = [
    ["q2", "q2", "q2", "q4_0", "q3_0", "q4_1", "q5_0", "q4_2"],
    ["q2", "q1", "q2", "q6_0", "q4_3", "q5_1", "q4_4", "q7"],
    ["q2", "q2", "q2", "q4_5", "q5_2", "q4_6", "q3_1", "q4_7"],
]
CONNECTIONS = {"q1": ("a", "b", "e1"), "q2": ("b", "b", "e2"), "q6_0": ("ngate", "b", "e6_0"), "q7": ("c7", "b", "e7")}
for k in range(2):
    CONNECTIONS["q3_%d" % k] = ("a", "a", "e3_%d" % k)
for k in range(8):
    CONNECTIONS["q4_%d" % k] = ("c4", "a", "e4_%d" % k)
for k in range(3):
    CONNECTIONS["q5_%d" % k] = ("feed", "b", "e5_%d" % k)
SLOT_X = 4.6
E2_STRAP = (-3.15, -2.25)
VSS_STRAP = (2.1, 3.5)


def column_x(x0, c):
    return x0 + c * HBT_PITCH[0] + (R1_GAP if c >= 3 else 0.0)


def emitter_resistor(xc, yc, emitter):
    # resistor in the slot, emitter head down, foot up to the row's vss strap
    sx = xc + SLOT_X
    head, foot = yc - 1.9, yc + 0.6
    place(pcell("rppd", w="1u", l="1.94u", b="0"), sx - 0.5, head + 0.28)
    box(M2, xc + 0.5, yc - 0.5, sx + 0.4, yc - 0.1)
    box(M2, sx - 0.4, head - 0.4, sx + 0.4, yc - 0.1)
    via(M1, sx, head - 0.2, nx=2, ny=2)
    via(M1, sx, foot + 0.2, nx=2, ny=2)
    box(M2, sx - 0.4, foot, sx + 0.4, yc + VSS_STRAP[1])
    via(M2, sx, yc + 2.8, nx=2, ny=2)
    label(M2, sx, yc - 1.0, emitter)


def hbt_block(x0):
    last = column_x(x0, len(HBTS[0]) - 1)
    left, right = x0 - 4.4, last + 6.4
    rows = [ROW_A.y(HBT_V + r * HBT_PITCH[1]) for r in range(len(HBTS))]
    for r, names in enumerate(HBTS):
        yc = rows[r]
        for c, name in enumerate(names):
            xc = column_x(x0, c)
            collector, base, emitter = CONNECTIONS[name]
            place(npn, xc, yc)

            # each row of the block takes its own riser columns for base and collector
            bx, cx = xc - 1.45 - 0.65 * r, xc + 1.45 + 0.65 * r
            box(M1, bx - 0.2, yc - 1.26, xc - 0.9, yc - 1.02)
            ROW_A.rise(base, bx, yc - 1.14 - ROW_A.base)
            if collector == base:
                # diode tied round the emitter in Metal1, so that A and B take one riser a unit
                box(M1, bx - 0.2, yc - 1.26, bx + 0.2, yc + 1.25)
                box(M1, bx - 0.2, yc + 1.01, xc - 0.9, yc + 1.25)
            else:
                box(M1, xc + 0.9, yc + 1.01, cx + 0.2, yc + 1.25)
                ROW_A.rise(collector, cx, yc + 1.13 - ROW_A.base)
            if name == "q2":
                sx = xc + SLOT_X
                box(M2, xc + 0.5, yc - 0.5, sx + 0.4, yc - 0.1)
                box(M2, sx - 0.4, yc - 2.7, sx + 0.4, yc - 0.1)
                via(M2, sx, yc - 2.7, nx=2, ny=2)
            else:
                emitter_resistor(xc, yc, emitter)

        # straps of the row: vss over the whole block, e2 under the Q2 columns
        box(M3, left, yc + VSS_STRAP[0], right, yc + VSS_STRAP[1])
        e2_right = column_x(x0, 2) + (8.5 if r == 1 else 6.9)
        box(M3, x0 - 0.5, yc + E2_STRAP[0], e2_right, yc + E2_STRAP[1])

    # e2 joined across the rows in the gaps of the Q2 columns
    for c in range(3):
        gx = column_x(x0, c) + 6.4
        box(M4, gx - 0.4, rows[0] - 3.1, gx + 0.4, rows[-1] - 2.3)
        for yc in rows:
            via(M3, gx, yc - 2.7, nx=2, ny=2)

    # R1 beside the Q2 block, e2 head on the middle row's strap, foot to the bottom row's vss strap
    rx = column_x(x0, 2) + 7.7
    top_head = rows[1] - 2.7
    place(pcell("rppd", w="1u", l="7.5u", b="0"), rx - 0.5, top_head - 7.78)
    stack(rx, top_head, M1, M3, nx=2, ny=2)
    foot = top_head - 8.06
    stack(rx, foot, M1, M4, nx=2, ny=2)
    box(M4, rx - 0.4, foot, rx + 0.4, rows[0] + 3.2)
    via(M3, rx, rows[0] + 2.8, nx=2, ny=2)

    # vss spines down to the channel, beside the block and in the gaps of the replica columns
    spines = [left + 0.6] + [column_x(x0, c) + 6.4 for c in range(3, len(HBTS[0]))]
    ties = ROW_A.y(1.5)
    for gx in spines:
        box(M4, gx - 0.5, TRACK["vss"], gx + 0.5, rows[-1] + 3.2)
        for yc in rows:
            via(M3, gx, yc + 2.8, nx=2, ny=2)
        via(M3, gx, TRACK["vss"], nx=2, ny=3)
        stack(gx, ties, M1, M4)
        track_use("vss", gx)

    # substrate ties in a strip under the block
    for c in range(len(HBTS[0])):
        ROW_A.place(pcell("ptap1", w="1u", l="1u"), column_x(x0, c) - 0.5, 1.0, 1.0)
    ROW_A.box(M1, left, 1.1, right, 1.9)
    return right


# PMOS mirror: single fingers of one unit in a common-centroid row, split by the HBT block
MIRROR_FINGERS = {"f": 42, "s": 14, "d": 12, "a": 9, "b": 6}
MIRROR_DRAIN = {"f": "feed", "s": "ngate", "d": "pgate", "a": "a", "b": "b", "dummy": "vcc"}
SLOT = 1.6
FINGER = 1.9
MIRROR_ACTIVE = 2.7
MIRROR_GATE = 2.0


def mirror_order():
    # spread each device over one half, A and B over its inner part, mirror it, and put the odd
    # finger in the middle
    slots = []
    middle = []
    for device, count in MIRROR_FINGERS.items():
        half = count // 2
        spread = 0.4 if device in "ab" else 1.0
        slots += [(spread * (k + 0.5) / half, device) for k in range(half)]
        if count % 2:
            middle.append(device)
    half = [device for _, device in sorted(slots)]
    dummies = ["dummy", "dummy"]
    return dummies + half[::-1] + middle + half + dummies


def mirror_halves():
    # the HBT block sits in the middle of the row, with two more dummies at each side of it
    order = mirror_order()
    split = len(order) // 2 + 1
    return order[:split] + ["dummy", "dummy"], ["dummy", "dummy"] + order[split:]


def mirror_row(x0, order):
    cell = pcell("pmosHV", w="%gu" % FINGER, l="0.5u", ng="1")
    rail = MIRROR_ACTIVE + FINGER + 0.6
    right = x0 + (len(order) - 1) * SLOT
    for k, device in enumerate(order):
        x = x0 + k * SLOT
        ROW_A.place(cell, x, MIRROR_ACTIVE, FINGER)

        # gate finger down to its bar, a dummy's tied to its own drain
        ROW_A.box(POLY, x + 0.34, MIRROR_GATE - 0.2, x + 0.84, MIRROR_ACTIVE)
        square(CONT, x + 0.59, ROW_A.y(MIRROR_GATE), 0.08)
        if device == "dummy":
            ROW_A.box(M1, x + 0.93, MIRROR_GATE, x + 1.13, MIRROR_ACTIVE + 0.2)

        # source up to the rail, drain down to its track
        ROW_A.box(M1, x + 0.07, MIRROR_ACTIVE + FINGER - 0.1, x + 0.23, rail + 0.1)
        ROW_A.rise(MIRROR_DRAIN[device], x + 1.03, MIRROR_ACTIVE + 0.2)

        # gate line to pgate and the rail to the vcc track, in the gaps between drain risers
        if k % 10 == 5 and device != "dummy" and order[k + 1] != "dummy":
            ROW_A.rise("pgate", x + 1.83, MIRROR_GATE)
        elif k % 10 in (0, 3, 7) and k < len(order) - 1:
            ROW_A.rise("vcc", x + 1.83, rail + 1.5, layer=M3, width=0.6, ny=3)

    # gate bars and straps, one for each run of dummies or mirror fingers
    first = 0
    for k in range(1, len(order) + 1):
        if k == len(order) or (order[k] == "dummy") != (order[first] == "dummy"):
            left, last = x0 + first * SLOT, x0 + (k - 1) * SLOT
            ROW_A.box(POLY, left + 0.34, MIRROR_GATE - 0.2, last + 0.84, MIRROR_GATE + 0.2)
            ROW_A.box(M1, left + 0.34, MIRROR_GATE - 0.2, last + 1.13, MIRROR_GATE + 0.2)
            first = k

    # source rail, Metal1 to Metal3, over a row of well ties
    ROW_A.box(M1, x0 - 0.5, rail, right + 1.7, rail + 3.0)
    for x in [x0 - 0.3 + k * 0.82 for k in range(int((right + 1.5 - x0) / 0.82) + 1)]:
        for v in (rail + 0.5, rail + 1.5, rail + 2.5):
            square(VIAS[M1], x, ROW_A.y(v), 0.095)
            square(VIAS[M2], x, ROW_A.y(v), 0.095)
    ROW_A.box(M2, x0 - 0.5, rail, right + 1.7, rail + 3.0)
    ROW_A.box(M3, x0 - 0.5, rail, right + 1.7, rail + 3.0)
    for x in [x0 + 2.0 + k * 8.0 for k in range(int((right - x0 - 3.0) / 8.0) + 1)]:
        ROW_A.place(pcell("ntap1", w="1u", l="1u"), x, rail + 1.0, 1.0)
    ROW_A.box(NWELL, x0 - 0.62, MIRROR_ACTIVE - 0.62, right + 1.8, rail + 3.3)
    ROW_A.box(TGO, x0 - 0.62, MIRROR_ACTIVE - 0.62, right + 1.8, MIRROR_ACTIVE + FINGER + 0.62)
    ROW_A.box(PSD, x0 - 0.18, MIRROR_ACTIVE - 0.4, right + 1.36, MIRROR_ACTIVE + FINGER + 0.4)
    return right + 1.8


# R2 and the detector resistors, standing below the channel with the near head up
RESISTORS = [
    ("xr2a", "rppd", 1, 39, "a", "vss"),
    ("xr2b", "rppd", 1, 39, "b", "vss"),
]
DETECTOR_RESISTORS = {
    "xrdet": ("rhigh", 0.5, 55, "sense", "vss"),
    "xrfade": ("rhigh", 0.5, 7.5, "sense", "fade"),
    "xrvs": ("rppd", 0.5, 75, "vr", "vrs"),
    "xrvd": ("rppd", 0.5, 135, "sok", "vss"),
}
NEAR_HEAD = 3.0


def resistor(x, kind, w, l, near, far):
    cell = pcell(kind, w="%gu" % w, l="%gu" % l, b="0")
    centre = x + w / 2
    ROW_B.place(cell, x, NEAR_HEAD - 0.28, l + 0.56)
    far_v = NEAR_HEAD + l + 0.56
    ROW_B.rise(near, centre, NEAR_HEAD)
    via(M1, centre, ROW_B.y(far_v))
    side = x + w + 0.6
    ROW_B.box(M2, centre - 0.2, far_v - 0.2, side + 0.2, far_v + 0.2)
    ROW_B.rise(far, side, far_v, layer=M2)
    return x + w + 2.2


def resistor_block(x):
    for name, kind, w, l, near, far in RESISTORS:
        x = resistor(x, kind, w, l, near, far)
    return x


# MIMs with the top plate on the gate line: xcg to vcc, xck to pd and xcs to vss
def mim(x, size, bottom):
    cell = pcell("cmim", w="%gu" % size, l="%gu" % size)
    ROW_B.place(cell, x, 4.0, size)
    ROW_B.box(M5, x + 2.0, 1.6, x + 6.0, 3.4 + 0.2)
    stack(x + 4.0, ROW_B.y(2.3), M2, M5)
    ROW_B.rise(bottom, x + 4.0, 2.3, layer=M2)
    ROW_B.box(TM1, x + size - 1.0, 10.0, x + size + 5.0, 14.0)
    via(M5, x + size + 3.5, ROW_B.y(12.0))
    stack(x + size + 3.5, ROW_B.y(12.0), M2, M5)
    ROW_B.rise("pgate", x + size + 3.5, 12.0, layer=M2)
    return x + size + 8.0


# Rows
left_order, right_order = mirror_halves()
left_end = mirror_row(3.7, left_order)
hbt_x0 = left_end + 8.0
hbt_end = hbt_block(hbt_x0)
right_start = hbt_end + 4.0
mirror_end = mirror_row(right_start, right_order)
logic_start = mirror_end + 6.0
mos_block(ROW_A, "pmos", logic_start, PMOS)
assert mos_block(ROW_B, "nmos", 5.0, CORE_NMOS) < hbt_x0 - 6.0
resistor_block(hbt_x0 + 20.0)
assert mos_block(ROW_B, "nmos", right_start + 3.0, SINK_NMOS) < logic_start
mim(mim(mim(mos_block(ROW_B, "nmos", logic_start, LOGIC_NMOS), 16, "vcc"), 26, "pd"), 22, "vss")

# Tracks, each as long as its pins, labelled with its net
PORTS = {"vss", "pd", "feed", "vti_sink", "run_n"}
for net, (low, high) in reach.items():
    half = RAIL_WIDTH / 2 if net in WIDE else 0.2
    box(M3, low - 0.6, TRACK[net] - half, high + 0.6, TRACK[net] + half)
    if net == "vcc":
        # the pin between the two halves of the PMOS row, so that both see the same drop
        label(M3, round((hbt_x0 + hbt_end) / 2, 2), TRACK[net], net)
    else:
        label(M3, low - 0.2 if net not in PORTS else round((low + high) / 2, 2), TRACK[net], net)

drawing.write(OUT)
