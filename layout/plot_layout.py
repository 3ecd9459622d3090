import os

import klayout.lay as lay

# GDS, picture and its size in pixels; a height of None keeps the cell's aspect
PICTURES = [
    ("build/gds/ota_core.gds", "doc/layout.png", 1400, 740),
    ("build/gds/adc_driver.gds", "doc/adc_driver_layout.png", 1100, 780),
    ("build/gds/hv/ota_core.gds", "doc/hv_core_layout.png", 1100, None),
    ("build/gds/hv/bias.gds", "doc/hv_bias_layout.png", 900, None),
]
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0)}  # device text and marker layers

for gds, png, width, height in PICTURES:
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    if height is None:
        box = view.active_cellview().cell.dbbox()
        height = round(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")
