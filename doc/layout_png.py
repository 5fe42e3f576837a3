# renders a GDS to a PNG for the datasheet
# klayout -zz -r doc/layout_png.py -rd gds=FILE -rd png=FILE -rd lyp=FILE
import sys
import pya

for name in ("gds", "png", "lyp"):
    if name not in globals():
        sys.stderr.write("layout_png: give -rd %s=FILE\n" % name)
        sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 800)
