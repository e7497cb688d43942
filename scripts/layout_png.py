"""Draw the rejamp layout into a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    roots = os.environ.get("KLAYOUT_PATH", "").split(os.pathsep)
    if os.environ.get("PDK_ROOT"):
        roots.append(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    for root in roots:
        path = os.path.join(root, "tech", "sg13g2.lyp")
        if root and os.path.isfile(path):
            return path
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/rejamp.gds")
    parser.add_argument("--png", default="doc/rejamp_layout.png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"error: {args.gds} not found, run make layout first")

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"error: {args.gds} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"error: {args.gds} draws nothing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    else:
        print("warning: kit layer properties not found, default colours used")
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()

    # Keep the margin of zoom_fit and the cell's own aspect ratio.
    height = max(100, round(args.width * box.height() / box.width()))
    os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
    view.save_image(args.png, args.width, height)
    if not os.path.isfile(args.png) or os.path.getsize(args.png) == 0:
        sys.exit(f"error: {args.png} was not written")
    print(f"{args.png}: {args.width} x {height} px, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
