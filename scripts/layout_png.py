# ------------------------------------------------------------------
# layout_png.py  Picture of the drawn core for the documents
# ------------------------------------------------------------------
# Run as: klayout -zz -r scripts/layout_png.py -rd out=PNG -rd cells="a b c"
#         [-rd size=WIDTHxHEIGHT]
# Reads build/layout/CELL.gds for each cell, places them side by side
# under one top cell and writes a PNG on a white background.

import pya

out = globals().get("out", "doc/plots/core_layout.png")
names = globals().get("cells", "level_shifter booster transfer").split()
width, height = (int(value) for value in globals().get("size", "1200x500").split("x"))

layout = pya.Layout()
top = layout.create_cell("core")
x = 0
gap = 10000
for name in names:
    part = pya.Layout()
    part.read("build/layout/%s.gds" % name)
    source = part.cell(name)
    if source is None:
        raise RuntimeError("build/layout/%s.gds holds no cell %s" % (name, name))
    target = layout.create_cell(name)
    target.copy_tree(source)
    box = target.bbox()
    top.insert(pya.CellInstArray(target.cell_index(),
                                 pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + gap

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview_index = index
view.select_cell(top.cell_index(), 0)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(out, width, height)
print("wrote %s" % out)
