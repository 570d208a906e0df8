"""Writes doc/zls.png and doc/zcmp.png, the plots of the drawn zero-current core, from build/gds (make plots)."""
import os
import sys

import klayout.lay as lay

for name in sys.argv[1:] or ["zls", "zcmp"]:
    view = lay.LayoutView()
    view.load_layout(f"build/gds/merrin_{name}.gds", True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/{name}.png", 1200, 900)
