# Picture of the drawn core for the README, run as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/plot_core.py

import os

import pya

GDS = "build/gds/hemtrip_core.gds"
PICTURE = os.environ.get("PICTURE", "doc/hemtrip_core.png")
WIDTH = int(os.environ.get("PICTURE_WIDTH", "1600"))

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Zoom in with BOX=x1,y1,x2,y2 in um
box = os.environ.get("BOX")
if box:
    bbox = pya.DBox(*[float(v) for v in box.split(",")])
else:
    bbox = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * bbox.height() / bbox.width())
view.resize(WIDTH, height)
view.zoom_box(bbox)
view.save_image(PICTURE, WIDTH, height)
print("wrote %s, %d x %d" % (PICTURE, WIDTH, height))
