# Run by KLayout: klayout -zz -r scripts/plot_layout.py [-rd gds=...] [-rd png=...], with
# KLAYOUT_PATH set to the kit's libs.tech/klayout so that the sg13g2 technology is known.

import os

import pya

gds = globals().get("gds", "build/layout/demod.gds")
png = globals().get("png", "doc/demod_layout.png")
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, "sg13g2", False)
view.load_layer_props(colours)
view.max_hier()

# Implants, markers and fill blocks cover whole devices and hide the wiring
hidden = {(7, 0), (14, 0), (28, 0), (44, 0), (111, 0), (189, 0), (189, 4), (52, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 560)
