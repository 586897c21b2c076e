import os

import pya

gds = globals().get("gds", "build/layout/dll_vcdl.gds")
png = globals().get("png", "doc/dll_vcdl_layout.png")
width = int(globals().get("width", "1400"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
