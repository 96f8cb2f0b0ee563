"""Draws a PNG of a drawn block's layout for the README (KLayout's Python module).

Usage: $PYTHON_EXE layout/plot.py build/layout/ptd_core.gds doc/ptd_core_layout.png [WxH] [x0 y0 x1 y1]
WxH is the picture's size in pixels (default 1000x440).
"""
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
args = sys.argv[3:]
width, height = 1000, 440
if args and "x" in args[0]:
    width, height = map(int, args[0].split("x"))
    args = args[1:]
if len(args) not in (0, 4):
    sys.exit("usage: plot.py IN.gds OUT.png [WxH] [x0 y0 x1 y1]")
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
if args:
    x0, y0, x1, y1 = map(float, args)
    view.zoom_box(db.DBox(x0, y0, x1, y1))
else:
    view.zoom_fit()
view.save_image(png, width, height)
