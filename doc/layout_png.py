"""Draws doc/core_layout.png from the timer core's GDS (make core-png). The PNG is generated."""
import pya

CELLS = ["cls_array", "vi_conv", "cmp_az"]
GAP = 20.0

# the three cells stacked in one view
merged = pya.Layout()
merged.dbu = 0.001
top = merged.create_cell("timer_core")
y = 0.0
for name in CELLS:
    source = pya.Layout()
    source.read(f"build/gds/{name}.gds")
    cell = merged.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(-box.left, y - box.bottom)))
    y += box.height() + GAP
merged.write("build/gds/timer_core.gds")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout("build/gds/timer_core.gds", True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image("doc/core_layout.png", 800, 800)
