import os
import sys

import klayout.lay as lay

GDS = "build/layout/rx_fir.gds"
PNG = "doc/rx_fir_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Pixels across; the height follows the block's aspect
WIDTH = 1400


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"{GDS} is missing: run make layout-gds first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(PNG, WIDTH, height)
    print(f"{PNG}: {os.path.getsize(PNG)} bytes, {WIDTH} x {height}")


if __name__ == "__main__":
    main()
