# Generated picture: doc/ristrim_core_layout.png is drawn from build/gds/ristrim_core.gds by this
# script (`make layout-png`), with the kit's KLayout layer colours; met2, met3 and their vias hidden.
import os
import sys
import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 1400

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
# devices and first metal only: the wiring above would hide the matching
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if props.source_layer in (68, 69, 70) and not (props.source_layer == 68 and props.source_datatype in (5, 20)):
        props.visible = False
    if props.source_layer in (69, 70) or (props.source_layer == 68 and props.source_datatype == 44):
        props.visible = False
    view.set_layer_properties(it, props)
    it.next()
view.zoom_fit()
box = view.box()
view.save_image_with_options(PNG, WIDTH, int(WIDTH * box.height() / box.width()), 0, 0, 0, box, False)
