import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/layout/int1.gds")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
view.save_image("doc/int1_layout.png", 800, round(800 * box.height() / box.width()))
