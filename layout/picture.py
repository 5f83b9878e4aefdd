# Layout picture of the drawn blocks
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
BLOCKS = ["core", "bias", "term_in", "term_out"]
PNG = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "layout.png")
GAP = 20.0

# stack the blocks' GDS in one layout, the core on top and the rest in a row below it
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("drawn_blocks")
x = 0.0
for name in BLOCKS:
    path = os.path.join(ROOT, "build", "gds", name + ".gds")
    if not os.path.exists(path):
        sys.exit("picture: %s is missing; build the layouts first" % path)
    block = db.Layout()
    block.read(path)
    cell = combined.create_cell(name + "_block")
    cell.copy_tree(block.top_cell())
    box = cell.dbbox()
    if name == "core":
        trans = db.DTrans(-box.left, -box.bottom)
    else:
        trans = db.DTrans(x - box.left, -GAP - box.top)
        x += box.width() + GAP
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    print("placed", name, "%.1f x %.1f um" % (box.width(), box.height()))

# draw it with the kit's layer colours
scratch = os.path.join(ROOT, "build", "gds", "drawn_blocks.gds")
combined.write(scratch)
view = lay.LayoutView()
view.load_layout(scratch, True)
view.load_layer_props(os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.max_hier()
view.zoom_fit()

print("drawing", PNG)
view.save_image(PNG, 1400, 520)
print("wrote", PNG, os.path.getsize(PNG), "bytes")
