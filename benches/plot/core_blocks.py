"""Render each drawn block's GDS at one scale, for core.py to place side by side."""

import json
import os
import sys

import klayout.lay as lay

# wells, diffusion, poly, li and metals, MIM; the vias' cut arrays would only add noise
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
PIXELS_PER_UM = 3


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    layout = view.cellview(0).layout()
    for item in view.each_layer():
        info = layout.get_info(item.layer_index()) if item.layer_index() >= 0 else None
        item.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.max_hier()
    box = layout.top_cell().dbbox()
    width = max(16, round(box.width() * PIXELS_PER_UM))
    height = max(16, round(box.height() * PIXELS_PER_UM))
    view.zoom_box(box)
    view.save_image(png, width, height)
    return [box.left, box.bottom, box.right, box.top]


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: core_blocks.py OUT_DIR GDS [GDS ...]")
    out_dir = sys.argv[1]
    os.makedirs(out_dir, exist_ok=True)
    blocks = {}
    for gds in sys.argv[2:]:
        if not os.path.exists(gds):
            raise SystemExit(f"{gds} is missing: run make layout first")
        name = os.path.splitext(os.path.basename(gds))[0]
        png = os.path.join(out_dir, f"{name}.png")
        blocks[name] = {"png": png, "gds": gds, "box_um": render(gds, png)}
    with open(os.path.join(out_dir, "blocks.json"), "w") as handle:
        json.dump(blocks, handle, indent=1)


if __name__ == "__main__":
    main()
