# OTA layout picture

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / 'build/gds/ota.gds'
PNG = ROOT / 'doc/figures/ota_layout.png'
PROPS = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (14, 0), (30, 25)}

if not GDS.exists():
    sys.exit(f'render: {GDS.relative_to(ROOT)} is missing, run make layout first')

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPS))
view.max_hier()

# show the drawn layers only
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(PNG), 900, 800, 0, 0, 0, db.DBox(), False)
print(f'render: wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB')
