# ============================================================================
# png.py  a small picture of a drawn core, for the documentation
# ============================================================================
# klayout -zz -rd gds=build/layout/bit45_core.gds -rd png=doc/bit45_core.png \
#         -rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/png.py
import pya

# layers shown (GDS layer, datatype): wells and taps are left out so that
# the devices and the wiring read at a glance
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (72, 20), (89, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44),
         (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5), (68, 16), (69, 16),
         (70, 16), (71, 16), (72, 16)}
SIZE = 480                      # pixels along the longer side

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_layer >= 0:
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
scale = SIZE / max(box.width(), box.height())
width, height = round(box.width() * scale), round(box.height() * scale)
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
