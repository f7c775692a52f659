# Stage 1 layout plot
#
# Run with: klayout -zz -r scripts/layout_plot.py [-rd gds=...] [-rd cell=...] [-rd png=...]

import os

import pya

gds = globals().get("gds", "build/layout/stage1.gds")
cell = globals().get("cell", "stage1")
png = globals().get("png", "doc/plots/stage1_layout.png")
width = int(globals().get("width", "1400"))

# open the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.active_cellview().cell_name = cell
view.max_hier()

# hide implants, markers and labels, which only hide the devices
hidden = {(93, 44), (94, 20), (95, 20), (86, 20), (125, 44), (66, 13), (235, 4)}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if (props.source_layer, props.source_datatype) in hidden or props.source_datatype == 5:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

# fit and save
view.zoom_fit()
box = view.box()
height = max(1, int(width * box.height() / box.width()))
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
