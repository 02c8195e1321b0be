# PNG of the drawn comparator core for the README, from build/gds/epc.gds
#
# Only the layers that show the matched groups are drawn: diffusion and poly of the devices, the lvt
# implant over the pull-up limiters, the met2 links of the ring, the met3 lines and lim buses and the
# met4 start tree.
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(65, 20): "diff", (66, 20): "poly", (125, 44): "lvtn", (69, 20): "met2", (70, 20): "met3",
         (71, 20): "met4", (89, 44): "capm"}

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "epc.gds")
out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "doc", "epc_layout.png")
if not os.path.exists(gds):
    sys.exit(f"missing {gds}: run python3 layout/epc.py first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                                   "tech", "sky130A.lyp"))
for props in view.each_layer():
    info = db.LayerInfo(props.source_layer, props.source_datatype)
    props.visible = (info.layer, info.datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(out, 1000, 700)
print(out)
