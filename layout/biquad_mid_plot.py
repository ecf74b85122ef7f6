import os

import pya

# Run as: klayout -zz -r layout/biquad_mid_plot.py -rd gds=IN.gds -rd png=OUT.png
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 900

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)  # noqa: F821  set by -rd
view.load_layer_props(PROPERTIES)
view.max_hier()
bounds = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = int(WIDTH * bounds.height() / bounds.width())
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, bounds, False)  # noqa: F821
print(f"Wrote {png} ({WIDTH} x {height})")  # noqa: F821
