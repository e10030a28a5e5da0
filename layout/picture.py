import pya

view = pya.LayoutView()
view.load_layout(input, 0)
view.load_layer_props(f"{pya.Technology.technology_by_name('sg13g2').base_path()}/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(output, 900, 900)
