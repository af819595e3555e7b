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
    # Near the drawn aspect (132 by 221 um), small enough to commit.
    view.save_image(output, 480, 800)
    print(f"{output} written from {gds}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
