# Generates doc/kengro_core.png, the picture of the drawn core in doc/layout.rst,
# from the GDS that layout/kengro_core.py writes (make layout-png).
import pya

gds = globals().get("gds", "build/gds/kengro_core.gds")
png = globals().get("png", "doc/kengro_core.png")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 900)
