# Input and output terminations
import os
import re

from draw import CUT, M1, M2, M3, M4, M5, METALS, NWELL, ROOT, TM1, Drawing

GDS = os.path.join(ROOT, "build", "gds")

# pad height under a line end, bus height over the far heads, and the gap between line ends
STRAP = 1.0
BUS = 8.0
GAP = 3.0


def netlist_sizes(cell):
    """Instance sizes of one subcircuit, so that the drawing follows its netlist."""
    text = open(os.path.join(ROOT, "design", cell + ".sp")).read()
    sizes = {}
    for line in text.splitlines():
        if line.startswith("x"):
            name = line.split()[0]
            sizes[name] = dict(re.findall(r"(\w+)=([0-9.]+)[a-z]*", line.split(";")[0]))
    return sizes


def um(value):
    return "%gu" % float(value)


def via_count(lower, span, rows):
    """Cuts of metal `lower` that fit in a span, at most `rows` of them."""
    cut, pitch, land = CUT[lower]
    return max(1, min(rows, int((span - 2 * land) / pitch) + 1))


def strap(drawing, x1, y1, x2, y2, low, high):
    """Metal from `low` to `high` over one box, Metal1 and Metal2 joined by rows of Via1 all
    over it and the metals above by arrays of three rows. Rows of Via1 sit 0.48 um apart,
    because an array of more than three rows and columns needs 0.29 um between cuts."""
    for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
        drawing.box(metal, x1, y1, x2, y2)
    for metal in METALS[METALS.index(low):METALS.index(high)]:
        nx = via_count(metal, x2 - x1 - 0.2, 1000)
        if metal == M1:
            rows = max(1, int((y2 - y1 - 0.6) / 0.48) + 1)
            for k in range(rows):
                drawing.via(M1, (x1 + x2) / 2, (y1 + y2) / 2 + (k - (rows - 1) / 2) * 0.48, nx, 1)
        else:
            drawing.via(metal, (x1 + x2) / 2, (y1 + y2) / 2, nx, via_count(metal, y2 - y1 - 0.2, 3))


def line_end(drawing, x, size, port, bus):
    """One 50 ohm rppd with its port pad below and its far head on a shared Metal1 bus.
    The pins sit on Metal1 and the metals above run only in parallel, because each level of
    vias in series would add 9 ohm a cut (the kit's Magic rules) to the termination."""
    width = float(size["w"])
    drawing.place(drawing.pcell("rppd", w=um(size["w"]), l=um(size["l"]), b=size["b"]), x, 0.0)

    # port pad on the lower head, Metal2 over it for the line
    low = -0.13 - STRAP - 0.3
    strap(drawing, x + 0.02, low, x + width - 0.02, -0.13, M1, M2)
    drawing.label(M1, x + width / 2, (low - 0.13) / 2, port)

    # far head on the bus
    top = float(size["l"]) + 0.13
    drawing.box(M1, x + 0.02, top, x + width - 0.02, top + bus)
    return top, top + bus


def mim(drawing, x, y, size):
    drawing.place(drawing.pcell("cmim", w=um(size["w"]), l=um(size["l"])), x, y)


def head_centres(drawing, cell, x, y):
    heads = []
    for shape in cell.begin_shapes_rec(drawing.ly.layer(*M1)):
        box = shape.shape().dbbox().transformed(shape.dtrans())
        heads.append((x + box.center().x, y + box.center().y))
    return sorted(set(heads))


def line_ends(drawing, sizes, ends, bus_net):
    """Equal line-end resistors side by side with their far heads on one strapped bus."""
    width = float(sizes[ends[0][0]]["w"])
    for k, (name, port) in enumerate(ends):
        low, high = line_end(drawing, k * (width + GAP), sizes[name], port, BUS)
    right = (len(ends) - 1) * (width + GAP) + width
    centre = right / 2
    strap(drawing, 0.02, low, right - 0.02, high, M1, TM1)
    drawing.label(M1, centre, (low + high) / 2, bus_net)
    return low, high, right


def term_out():
    drawing = Drawing("term_out")
    box, label = drawing.box, drawing.label
    sizes = netlist_sizes("term_out")

    # resistors side by side, vcc heads on one bus
    low, high, right = line_ends(drawing, sizes, [("xrp", "p"), ("xrn", "n")], "vcc")
    centre = right / 2

    # bypass MIMs above, top plates on the vcc plane
    size = float(sizes["xcb1"]["w"])
    mim_y = high + 4.0
    mims = [centre - 2.0 - size, centre + 2.0]
    for x, name in zip(mims, ("xcb1", "xcb2")):
        mim(drawing, x, mim_y, sizes[name])
    box(TM1, mims[0] + 0.51, low, mims[1] + size - 0.51, mim_y + size - 0.51)

    # bottom plates to the substrate ties along the top
    bar = mim_y + size + 0.6
    box(M5, mims[0] - 0.6, mim_y + size, mims[1] + size + 0.6, bar + 2.4)
    strap(drawing, mims[0], bar + 0.4, mims[1] + size, bar + 2.4, M1, M5)
    ties = int(size / 5)
    for k in range(2 * ties + 1):
        x = round(mims[0] + 2.0 + k * (mims[1] + size - mims[0] - 5.0) / (2 * ties), 1)
        drawing.place(drawing.pcell("ptap1", w="1u", l="1u"), x, bar + 0.9)
    label(M1, centre, bar + 1.4, "vss")

    drawing.write(os.path.join(GDS, "term_out.gds"))


def term_in():
    drawing = Drawing("term_in")
    box, label, via, place, pcell = drawing.box, drawing.label, drawing.via, drawing.place, drawing.pcell
    sizes = netlist_sizes("term_in")

    # line ends side by side, VTI heads on one bus
    ends = [("xrmp", "msb_p"), ("xrmn", "msb_n"), ("xrlp", "lsb_p"), ("xrln", "lsb_n")]
    low, high, right = line_ends(drawing, sizes, ends, "vti")
    centre = right / 2

    # VTI bypass MIM, top plate on the VTI plane
    size = float(sizes["xcvti"]["w"])
    mim_y = high + 4.0
    mim_x = centre - size / 2
    mim(drawing, mim_x, mim_y, sizes["xcvti"])
    box(TM1, 0.02, low, right - 0.02, mim_y + size - 0.51)

    # VTI rail on Metal3 to the generator and the divider
    rail_y = (low + high) / 2
    box(M3, right - 1.0, rail_y - 1.0, 85.0, rail_y + 1.0)

    # vcc rail of the switch and the divider, and the substrate ties under it
    vcc_y, vss_y = -16.1, -18.5
    box(M1, 53.0, vcc_y - 0.4, 72.0, vcc_y + 0.4)
    box(M2, 53.0, vcc_y - 1.0, 72.0, vcc_y + 1.0)
    box(M3, 42.8, vcc_y - 1.0, 90.0, vcc_y + 1.0)
    via(M1, 62.5, vcc_y, 46, 1)
    via(M2, 62.5, vcc_y, 46, 3)
    label(M3, 62.5, vcc_y, "vcc")
    box(M1, 46.0, vss_y - 0.5, 90.0, vss_y + 0.5)
    for x in (46.5, 52.0, 58.0, 64.0, 70.0, 75.0, 88.5):
        place(pcell("ptap1", w="1u", l="1u"), x, vss_y - 0.5)
    label(M1, 89.0, vss_y, "vss")

    # MIM bottom plate to the vcc rail on Metal4, four by three cuts at each end
    tab_x = 44.0
    box(M5, mim_x + size, mim_y + 1.0, tab_x + 1.6, mim_y + 5.0)
    via(M4, tab_x, mim_y + 3.0, 4, 3)
    box(M4, tab_x - 1.0, vcc_y, tab_x + 1.0, mim_y + 3.0)
    via(M3, tab_x, vcc_y, 4, 3)

    # VTI resistor, 2 um rppd from the switch drain, four cuts on each head
    rx, ry = 48.0, -14.0
    vti_size = sizes["xrvti"]
    resistor = pcell("rppd", w=um(vti_size["w"]), l=um(vti_size["l"]), b=vti_size["b"])
    place(resistor, rx, ry)
    (bx, by), (tx, ty) = sorted(head_centres(drawing, resistor, rx, ry), key=lambda point: point[1])
    via(M1, bx, by, 4, 1)
    via(M1, tx, ty, 4, 1)
    box(M2, tx - 0.8, ty, tx + 0.8, rail_y)
    via(M2, tx, rail_y, 4, 3)

    # VTI switch, gate on run_n, drains strapped on Metal2 at three heights
    px, py = 54.0, -14.0
    switch = sizes["xpsw"]
    body = drawing.mos("pmos", px, py, float(switch["w"]), int(switch["ng"]))
    for x in body["stripes"][0::2]:
        box(M1, x - 0.08, vcc_y + 0.3, x + 0.08, py + 0.1)
    drains = [py + 1.2, py + 2.5, py + 3.8]
    for drain_y in drains:
        drawing.drain_strap(body["stripes"], drain_y)
        box(M2, bx - 0.8, drain_y - 0.2, body["stripes"][1], drain_y + 0.2)
    box(M2, bx - 0.8, by, bx + 0.8, drains[-1] + 0.2)
    gate_x, gate_y = px + body["width"] / 2, py + 5.0 + 0.7
    drawing.gate_contact(gate_x, gate_y, px + 0.34, body["poly_right"])
    box(M2, gate_x - 0.2, gate_y, gate_x + 0.2, gate_y + 2.5)
    label(M2, gate_x, gate_y + 2.2, "run_n")

    # switch well and its tie
    tie_x = px + body["width"] + 1.2
    place(pcell("ntap1", w="1u", l="1u"), tie_x, py + 2.0)
    box(M1, tie_x + 0.08, vcc_y + 0.3, tie_x + 0.92, py + 2.5)
    box(NWELL, px - 0.62, py - 0.62, tie_x + 1.5, py + 5.62)

    # keeper divider, rhigh from vcc to VTI and from VTI to vss
    for x, name, nets in ((76.0, "xrtop", ("vcc", "vti")), (80.0, "xrbot", ("vti", "vss"))):
        keeper = sizes[name]
        cell = pcell("rhigh", w=um(keeper["w"]), l=um(keeper["l"]), b=keeper["b"])
        place(cell, x, ry + 2.0)
        for (hx, hy), net in zip(head_centres(drawing, cell, x, ry + 2.0), nets):
            via(M1, hx, hy)
            if net == "vti":
                box(M2, hx - 0.2, hy, hx + 0.2, rail_y)
                via(M2, hx, rail_y)
            elif net == "vcc":
                box(M2, hx - 0.2, vcc_y, hx + 0.2, hy)
                via(M2, hx, vcc_y)
            else:
                box(M2, hx - 0.2, vss_y, hx + 0.2, hy)
                via(M1, hx, vss_y)

    drawing.write(os.path.join(GDS, "term_in.gds"))


term_in()
term_out()
