# Layout snapshot

import argparse
import os
import sys
from pathlib import Path

import klayout.lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS file to a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=300)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"snapshot: no layout at {args.gds}")

    # Load with the kit's layer properties
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = klayout.lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(str(properties))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Write the image
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, args.height)
    print(f"snapshot: wrote {args.png}")


if __name__ == "__main__":
    main()
