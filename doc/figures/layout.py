# =============================================================================
# layout.py   Counter core layout picture for the datasheet
# =============================================================================
# Run as: klayout -zz -r doc/figures/layout.py -rd gds=GDS -rd png=PNG

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1000)
