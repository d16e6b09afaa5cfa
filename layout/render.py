# Layout picture with the floorplan

import argparse
import json
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches
import matplotlib.pyplot as pyplot

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Routing layers are hidden: their thin tracks alias into wedges at this size and hide the devices
HIDDEN = ("Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3")
MARGIN = 2.0
PIXELS_PER_UM = 4
OVERSAMPLING = 3


def progress(text):
    print(f"render: {text}", flush=True)


def read_floorplan(path):
    try:
        with open(path) as handle:
            plan = json.load(handle)
        size = [float(value) for value in plan["size"]]
        shapes = [(entry["name"], [float(value) for value in entry["box"]], kind)
                  for kind in ("blocks", "capacitors") for entry in plan[kind]]
    except (OSError, ValueError, KeyError, TypeError) as failure:
        raise SystemExit(f"render: cannot read the floorplan {path}: {failure}")
    for name, box, _ in shapes:
        if len(box) != 4 or box[0] >= box[2] or box[1] >= box[3]:
            raise SystemExit(f"render: the outline of {name} in {path} is not a box: {box}")
    return size, shapes


def draw_layout(gds, size, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LYP)
    if not os.path.exists(lyp):
        raise SystemExit(f"render: the kit's layer properties {lyp} are missing")
    view.load_layer_props(lyp)
    view.max_hier()

    # hide the routing
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if node.name.split(".")[0] in HIDDEN and not node.name.endswith(".pin"):
            node.visible = False
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("no-stipple", "true")

    # draw the macro with a margin, oversampled so that thin shapes average out
    target = db.DBox(-MARGIN, -MARGIN, size[0] + MARGIN, size[1] + MARGIN)
    width, height = int(target.width() * PIXELS_PER_UM), int(target.height() * PIXELS_PER_UM)
    view.save_image_with_options(png, width, height, 0, OVERSAMPLING, 0, target, False)
    return target


def draw_floorplan(layout_png, target, shapes, png):
    image = pyplot.imread(layout_png)
    figure, axes = pyplot.subplots(figsize=(6.0, 6.0 * target.height() / target.width()), dpi=100)
    axes.imshow(image, extent=(target.left, target.right, target.bottom, target.top), alpha=0.55)

    # outline and name every block and capacitor
    for name, (x1, y1, x2, y2), kind in shapes:
        colour = "#1f3a93" if kind == "blocks" else "#a0522d"
        style = "-" if kind == "blocks" else "--"
        axes.add_patch(patches.Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor=colour, linewidth=1.2,
                                         linestyle=style))
        label = name if kind == "blocks" else f"MIM {name}"
        # name a block in its upper left corner, a capacitor at its centre
        if kind == "blocks":
            where, align = (x1 + 1.0, y2 - 1.0), dict(ha="left", va="top")
        else:
            where, align = ((x1 + x2) / 2, (y1 + y2) / 2), dict(ha="center", va="center")
        axes.text(*where, label, fontsize=6, color=colour, bbox=dict(facecolor="white", edgecolor="none", alpha=0.85, pad=0.8),
                  **align)
    axes.set_xlim(target.left, target.right)
    axes.set_ylim(target.bottom, target.top)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("nair_core floorplan over the drawn layout (pins at the top edge)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/render.py", description="Draw the layout with its floorplan.")
    parser.add_argument("--gds", default="build/gds/nair_core.gds")
    parser.add_argument("--floorplan", help="outlines written by the layout script (default: beside the GDS)")
    parser.add_argument("--png", default="doc/layout.png")
    args = parser.parse_args(argv)
    floorplan = args.floorplan or os.path.splitext(args.gds)[0] + ".floorplan.json"
    if not os.path.exists(args.gds):
        raise SystemExit(f"render: {args.gds} does not exist; run make layout first")

    size, shapes = read_floorplan(floorplan)
    progress(f"drawing {args.gds} ({size[0]:g} x {size[1]:g} um) with {len(shapes)} outlines")
    with tempfile.TemporaryDirectory() as scratch:
        layout_png = os.path.join(scratch, "layout.png")
        target = draw_layout(args.gds, size, layout_png)
        draw_floorplan(layout_png, target, shapes, args.png)
    progress(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
