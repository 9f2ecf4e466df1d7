import os
import sys

import klayout.lay as lay

# The layout plot in doc/plots is written by this script from the built GDS (make layout-plot).
view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.zoom_fit()
view.save_image(sys.argv[2], 480, 1000)
