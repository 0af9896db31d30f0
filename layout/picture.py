# doc/core_layout.png from the core's GDS
#
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/gds/core.gds -rd png=doc/core_layout.png -r layout/picture.py

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 480)
