# Layout helpers on the kit's layers and cells
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PYCELLS = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]
VIAS = {M1: (19, 0), M2: (29, 0), M3: (49, 0), M4: (66, 0), M5: (125, 0), TM1: (133, 0)}
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2), TM1: (126, 2), TM2: (134, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25), TM2: (134, 25)}

# via cut, pitch and landing half-width from each metal to the one above
CUT = {M1: (0.19, 0.41, 0.2), M2: (0.19, 0.41, 0.2), M3: (0.19, 0.41, 0.2), M4: (0.19, 0.41, 0.2),
       M5: (0.42, 0.84, 0.42), TM1: (0.9, 1.96, 0.95)}

# sheet resistance in ohm/sq and one via's resistance in ohm, as in the kit's Magic extraction rules
SHEET = {M1: 0.110, M2: 0.103, M3: 0.103, M4: 0.103, M5: 0.103, TM1: 0.021, TM2: 0.011}
VIA_OHMS = {M1: 9.0, M2: 9.0, M3: 9.0, M4: 9.0, M5: 2.2, TM1: 1.1}

FINGER_PITCH = 0.83


class Drawing:
    """One top cell with the kit's PCells and fixed cells placed in it."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.pcells = {}
        self.fixed_cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.ly.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, lower, x, y, nx=1, ny=1):
        """A via array from metal `lower` to the next metal up, centred on (x, y)."""
        upper = METALS[METALS.index(lower) + 1]
        cut, pitch, land = CUT[lower]
        hx = (nx - 1) * pitch / 2
        hy = (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                self.square(VIAS[lower], x - hx + i * pitch, y - hy + j * pitch, cut / 2)
        for metal in (lower, upper):
            self.box(metal, x - hx - land, y - hy - land, x + hx + land, y + hy + land)

    def stack(self, x, y, low, high, nx=1, ny=1):
        """Vias from metal `low` up to metal `high`, landed on every metal between."""
        for metal in METALS[METALS.index(low):METALS.index(high)]:
            self.via(metal, x, y, nx, ny)

    def label(self, layer, x, y, name):
        self.square(PIN[layer], x, y, 0.2)
        self.top.shapes(self.ly.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(x, y)))

    def place(self, cell, x, y, mirror=False):
        trans = db.DCplxTrans(1, 180, True, x, y) if mirror else db.DCplxTrans(x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pcell(self, name, **params):
        """A kit PCell variant, made once and placed as often as needed."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.ly.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def fixed(self, name):
        """A fixed cell of the kit's sg13g2_pr library, such as npn13G2."""
        if name not in self.fixed_cells:
            kit = db.Layout()
            kit.read(os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
            cell = self.ly.create_cell(name)
            cell.copy_tree(kit.cell(name))
            self.fixed_cells[name] = cell
        return self.fixed_cells[name]

    def mos(self, kind, x, y, w, ng):
        """An sg13_hv transistor body with its gate fingers run up to a bar above the active area."""
        finger = w / ng
        self.place(self.pcell(kind + "HV", w="%gu" % w, l="0.45u", ng=str(ng)), x, y)
        stripes = [x + 0.15 + k * FINGER_PITCH for k in range(ng + 1)]
        top_y = y + finger
        for k in range(ng):
            left = x + 0.34 + k * FINGER_PITCH
            self.box(POLY, left, top_y, left + 0.45, top_y + 1.1)
        return {"stripes": stripes, "width": ng * FINGER_PITCH + 0.3,
                "poly_right": x + 0.79 + (ng - 1) * FINGER_PITCH}

    def gate_contact(self, x, y, left, right):
        self.box(POLY, left, y - 0.2, right, y + 0.2)
        self.square(POLY, x, y, 0.2)
        self.square(CONT, x, y, 0.08)
        self.via(M1, x, y)

    def drain_strap(self, stripes, y, vias=1):
        """Via1 up from every drain stripe, `vias` of them along each stripe, joined on Metal2."""
        half = (vias - 1) * 0.41 / 2
        for x in stripes[1::2]:
            self.box(M1, x - 0.145, y - half - 0.2, x + 0.145, y + half + 0.2)
            for k in range(vias):
                self.square(VIAS[M1], x, y - half + k * 0.41, 0.095)
        self.box(M2, stripes[1::2][0] - 0.2, y - half - 0.2, stripes[1::2][-1] + 0.2, y + half + 0.2)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.ly.write(path)
        print("wrote", path)
