# =============================================================================
# torcol_cds_png.py         Picture of the drawn CDS core
# =============================================================================

import os
import sys

import klayout.lay as lay

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS        = os.path.join(ROOT, "build", "gds", "torcol_cds.gds")
PNG        = os.path.join(ROOT, "doc", "torcol_cds_layout.png")
PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(sys.argv[1] if len(sys.argv) > 1 else GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 600, 1100)
