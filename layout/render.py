# Renders a GDS to a PNG with KLayout's default layer colours, for the README.
import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: render.py LAYOUT.gds IMAGE.png WIDTH_PX")
gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.add_missing_layers()
box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.zoom_box(box.enlarged(0.5, 0.5))
view.save_image(png, width, height)
