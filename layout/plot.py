import os

import klayout.lay as lay

LAYOUT = "build/gds/lna_core.gds"
IMAGE = "doc/lna_core.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 720

view = lay.LayoutView()
view.load_layout(LAYOUT, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(IMAGE, WIDTH, height, 0, 1, 0, box, False)
