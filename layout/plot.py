# ==============================================================================
# plot.py    PNG of a drawn block in the kit's colours
# ==============================================================================
# Run as: klayout -zz -r layout/plot.py -rd source=IN.gds -rd target=OUT.png
#         [-rd width=PIXELS -rd height=PIXELS]

import os

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH  = int(globals().get("width", 900))
HEIGHT = int(globals().get("height", 300))

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Marker layers hide the devices under a single fill, so only drawn layers show.
hidden = {"EXTBlock", "SalBlock", "pSD", "HeatRes", "prBoundary"}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if any(props.name.startswith(name) for name in hidden) or props.source_layer in (111, 28, 14, 52, 189):
        props.visible = False
    layer.next()

view.save_image(target, WIDTH, HEIGHT)
print(f"plot: {target}")
