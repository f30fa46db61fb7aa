"""PNG of a built cell's layout, for the design notes.

Run inside KLayout (it needs pya.LayoutView, which the klayout Python module lacks):
    KLAYOUT_PATH=... klayout -zz -rd gds=build/gds/cnci.gds -rd png=docs/img/cnci.png \
        -r cotmatchgen/views/picture.py
The layer colours are the kit's layer properties (sg13g2.lyp). The picture is 900 x 900 pixels,
or as given by -rd size=WxH (such as 1800x450 for a long, low cell). With -rd
layers=Metal3,Metal4 only the named layers of tech.LAYERS are shown (the wiring of a composed
cell under its capacitor array, for instance).
"""

import os
import sys

import pya  # type: ignore[import-not-found]

gds = globals().get("gds")
png = globals().get("png")
size = globals().get("size") or "900x900"
try:
    px_w, px_h = (int(v) for v in size.lower().split("x"))
    if not (16 <= px_w <= 8000 and 16 <= px_h <= 8000):
        raise ValueError
except ValueError:
    sys.stderr.write(f"picture: size {size!r} is not WxH in pixels, each 16 to 8000\n")
    sys.exit(2)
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
only = globals().get("layers")
if only:
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
    from cotmatchgen import tech  # noqa: E402
    names = [n.strip() for n in only.split(",") if n.strip()]
    bad = [n for n in names if n not in tech.LAYERS]
    if bad:
        sys.stderr.write(f"picture: layers {bad} are not layers of tech.LAYERS\n")
        sys.exit(2)
    keep = {tech.LAYERS[n] for n in names}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in keep
        it.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, px_w, px_h)
