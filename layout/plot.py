"""Draws a PNG of a drawn block's layout for the datasheet (KLayout's Python module).

Usage: $PYTHON_EXE layout/plot.py build/layout/BLOCK.gds doc/BLOCK_layout.png [x0 y0 x1 y1]

The picture is 1000 pixels wide for a block wider than 300 um, 600 for a smaller one, and as
high as the block's aspect asks (at least 200).
"""
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
# only the layers that show the structure: active, poly, metals 1 to 4, nwell, poly resistor
keep = {(1, 0): "#2e7d32", (5, 0): "#c62828", (8, 0): "#1565c0", (10, 0): "#8e24aa",
        (30, 0): "#ef6c00", (50, 0): "#00838f", (31, 0): "#9e9e9e", (128, 0): "#5d4037"}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    if key in keep:
        lp.visible = True
        lp.fill_color = lp.frame_color = int(keep[key][1:], 16)
        lp.dither_pattern = 1 if key == (31, 0) else 0
    else:
        lp.visible = False
    view.set_layer_properties(it, lp)
    it.next()
if len(sys.argv) > 6:
    x0, y0, x1, y1 = map(float, sys.argv[3:7])
    view.zoom_box(db.DBox(x0, y0, x1, y1))
    w, h = x1 - x0, y1 - y0
else:
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    w, h = box.width(), box.height()
width = 1000 if w > 300 else 600
view.save_image(png, width, max(200, round(width * h / w * 1.05)))
