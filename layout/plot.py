import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/core.gds"
target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.load_layout(str(source), True)
view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("text-visible", "false")
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
view.save_image_with_options(str(target), width, round(width * box.height() / box.width()), 0, 0, 0, box, False)
