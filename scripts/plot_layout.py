import os
import sys

import klayout.lay as lay


def main(gds, output):
    if not os.path.isfile(gds):
        print(f"{gds}: no such GDS; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    # The drawn aspect, 800 pixels on the long side, small enough to commit.
    box = view.cellview(0).cell.dbbox()
    scale = 800 / max(box.width(), box.height())
    view.save_image(output, round(box.width() * scale), round(box.height() * scale))
    print(f"{output} written from {gds}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
