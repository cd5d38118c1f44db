import pya

GDS = "build/gds/core.gds"
PNG = "doc/core_layout.png"
HEIGHT = 900

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

box = view.cellview(0).cell.dbbox()
view.save_image(PNG, round(HEIGHT * box.width() / box.height()) + 40, HEIGHT)
