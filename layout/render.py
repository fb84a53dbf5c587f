import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE = (900, 680)  # pixels
# the layers that show the floorplan; implants, markers and cuts would hide it
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44)}


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(layer, node)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *SIZE)


if __name__ == "__main__":
    render(Path(sys.argv[1]), Path(sys.argv[2]))
