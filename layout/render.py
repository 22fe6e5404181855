# Layout snapshot

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Hide implants, marks and labels so that the picture shows devices and wiring
HIDDEN = {(93, 44), (94, 20), (95, 20), (75, 20), (125, 20), (81, 4), (83, 44), (67, 5), (68, 5),
          (64, 5), (64, 59), (68, 16), (69, 16), (70, 16), (71, 16), (78, 44), (236, 0)}


def render(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"render: wrote {png}, {width} x {height}")


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
