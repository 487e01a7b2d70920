# Picture of the drawn line for the documentation

import os

import pya

# read the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()

# hide the cell outlines, which hatch over everything
for layer in view.each_layer():
    if layer.source_layer == 235:
        layer.visible = False

# show the bias end: mirror, resistor, servo, input, both switching dummies and stages 0 and 1
layout = view.cellview(0).layout()
top = layout.top_cell().dbbox()
view.zoom_box(pya.DBox(top.left - 1, top.bottom - 1, top.left + 200, top.top + 2))
view.save_image(png, 1760, 420)
print(f"wrote {png}")
