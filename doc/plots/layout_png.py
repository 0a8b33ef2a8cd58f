# the drawn core as a picture: klayout -zz -r doc/plots/layout_png.py -rd gds=GDS -rd lyp=LYP -rd png=PNG
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 1000)
