# klayout -zz -r layout/plot.py -rd out=doc/layout.png build/layout/lahra_detector.gds ...
import os
import pya

files = [f for f in os.environ.get("PLOT_GDS", "").split() if f]
out = globals().get("out", "doc/layout.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# the blocks side by side in one layout, each under its own name
core = pya.Layout()
top = core.create_cell("lahra_core")
x = 0.0
for path in files:
    block = pya.Layout()
    block.read(path)
    source = block.top_cell()
    target = core.create_cell(source.name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20.0

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.show_layout(core, False)
view.active_cellview().cell = top
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1400, 800)
