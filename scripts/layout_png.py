"""Writes doc/catsy_core.png, a small picture of the drawn mixer core, from its GDS.

Run from the project root as `$PYTHON_EXE scripts/layout_png.py GDS PNG` (make layout-png).
$PYTHON_EXE is the Python that has the klayout module. The kit's layer colours are used
where the kit has them; device layers under the metals are dimmed.
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1000
SHOWN = {
    (64, 20): "nwell", (65, 20): "diff", (66, 20): "poly", (67, 20): "li1",
    (68, 20): "met1", (69, 20): "met2", (70, 20): "met3", (71, 20): "met4",
    (72, 20): "met5", (89, 44): "capm", (83, 44): "text",
}


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    else:
        view.add_missing_layers()
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = bool(info) and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, int(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
