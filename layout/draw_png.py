"""Draw a layout's GDS as a small PNG for the documentation."""

import os
import sys

import klayout.lay as lay

# Only the layers a reader needs; the vias' cut arrays would make the picture noisy and large.
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diff
    (66, 20),  # poly
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (71, 20),  # met4
    (89, 44),  # capm
}


def draw(gds, png, width=960):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    layout = view.cellview(0).layout()
    for item in view.each_layer():
        info = layout.get_info(item.layer_index()) if item.layer_index() >= 0 else None
        item.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.max_hier()
    box = layout.top_cell().dbbox()
    height = max(120, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
