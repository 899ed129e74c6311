import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Picture of the drawn core in the kit's KLayout colours")
    parser.add_argument("gds", nargs="?", default="build/layout/aegeq_core.gds")
    parser.add_argument("png", nargs="?", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        sys.exit(f"{args.gds} is missing; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
