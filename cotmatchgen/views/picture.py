"""PNG of a built cell's layout, for the design notes.

Run inside KLayout (it needs pya.LayoutView, which the klayout Python module lacks):
    KLAYOUT_PATH=... klayout -zz -rd gds=build/gds/cnci.gds -rd png=docs/img/cnci.png \
        -r cotmatchgen/views/picture.py
The layer colours are the kit's layer properties (sg13g2.lyp).
"""

import os
import sys

import pya  # type: ignore[import-not-found]

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png or not os.path.isfile(gds):
    sys.stderr.write(f"picture: need -rd gds=FILE (an existing GDS) and -rd png=FILE; got {gds!r}, {png!r}\n")
    sys.exit(2)
lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(lyp):
    sys.stderr.write(f"picture: the kit's layer properties {lyp} are missing\n")
    sys.exit(2)
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
