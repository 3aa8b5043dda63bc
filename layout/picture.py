# Run by KLayout in batch mode: klayout -zz -rd gds=FILE -rd png=FILE -r layout/picture.py
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1200, 900)
