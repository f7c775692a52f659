# Stage 1 layout plot

import os

import pya

gds = globals().get("gds", "build/layout/stage1.gds")
cell = globals().get("cell", "stage1")
png = globals().get("png", "doc/plots/stage1_layout.png")
width = int(globals().get("width", "1400"))

# open the layout with the kit's colours
print(f"reading {gds}, cell {cell}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.active_cellview().cell_name = cell
view.max_hier()
view.zoom_fit()

# hide implants, markers and labels, which only hide the devices
hidden = {(93, 44), (94, 20), (95, 20), (86, 20), (125, 44), (66, 13), (235, 4)}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if (props.source_layer, props.source_datatype) in hidden or props.source_datatype == 5:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

# fit and save at the cell's own aspect ratio
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = max(1, int(width * box.height() / box.width()))
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"wrote {png} ({width} x {height})")
