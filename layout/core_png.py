import os
import pya

CELLS = ["hyst_comp", "replica_sense", "bias"]

# One picture: the comparator above, the sense and bias cells below it
layout = pya.Layout()
for name in CELLS:
    layout.read(os.path.join("build", "layout", f"{name}.gds"))
core = layout.create_cell("core")
places = {"hyst_comp": (0.0, 50.0), "replica_sense": (0.0, 0.0), "bias": (50.0, 0.0)}
for name in CELLS:
    cell = layout.cell(name)
    box = cell.dbbox()
    x, y = places[name]
    core.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, y - box.bottom)))

view = pya.LayoutView()
index = view.load_layout(os.path.join("build", "layout", "hyst_comp.gds"), True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().cell("core")
tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image(os.path.join("doc", "core_layout.png"), 1200, 560)
