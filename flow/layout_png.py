# klayout -zz -r flow/layout_png.py -rd gds=GDS -rd lyp=LYP -rd png=PNG
import pya

SIZE = 700

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cellview = view.cellview(view.load_layout(gds, 0))
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, SIZE, SIZE)
print(f"{png}: {cellview.layout().top_cell().name}, {cellview.layout().top_cell().dbbox()}")
