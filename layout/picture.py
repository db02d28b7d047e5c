import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()

# Device and first-metal detail blurs at this scale, so only the upper layers and the wells show
shown = {(31, 0), (1, 0), (5, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 1300)
