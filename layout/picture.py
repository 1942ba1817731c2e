# ------------------------------------------------------------------------------
# picture.py   PNG of the drawn core for the documents
# ------------------------------------------------------------------------------

import os
import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"

view = pya.LayoutView()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.load_layout(str(ROOT / "build" / "layout" / "lunagap_core.gds"), True)
view.load_layer_props(str(KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc" / "layout.png"), 1000, 760)
