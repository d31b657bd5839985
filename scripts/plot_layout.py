#!/usr/bin/env python3
"""plots/logic_layout.png: the routed logic block (stabaud_logic) from the flow's 6_final.gds, drawn by KLayout.

Runs under $PYTHON_EXE (the EDA tools' Python), whose klayout module draws the layout: the routing metals M2 to
M7, each layer a colour of its own; the PNG stays small (under 300 KB) by its size in pixels and its drawn
layers.

    $PYTHON_EXE scripts/plot_layout.py [--gds FILE] [--out plots/logic_layout.png] [--pixels 800]

--gds defaults to the bench's run (build/flow/work/results/asap7/stabaud_logic/base/6_final.gds). It fails when
the GDS is missing, holds no top cell, or the PNG isn't written or is over 300 KB.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_GDS = ROOT / "build" / "flow" / "work" / "results" / "asap7" / "stabaud_logic" / "base" / "6_final.gds"
MAX_BYTES = 300 * 1024
# Drawn: the router's metals M2 to M7 with the power grid on them (M2 rails, M5 and M6 stripes), each a solid
# colour of its own, the upper drawn over the lower; the cells' own M1, the vias, wells, implants, fins and gates
# are left out, which at this size would only fill the picture. (name, GDS layer and datatype of the asap7
# stream, colour, dither pattern)
LAYERS = (
    ("M2", (20, 0), 0x3070ff, 0),
    ("M3", (30, 0), 0x30d050, 0),
    ("M4", (40, 0), 0xff4040, 0),
    ("M5", (50, 0), 0xffd020, 0),
    ("M6", (60, 0), 0xff40ff, 0),
    ("M7", (70, 0), 0x40ffff, 0),
)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default=str(DEFAULT_GDS))
    ap.add_argument("--out", default=str(ROOT / "plots" / "logic_layout.png"))
    ap.add_argument("--pixels", type=int, default=800)
    args = ap.parse_args(argv)
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        print("plot_layout: no klayout module in this Python; run it with $PYTHON_EXE", file=sys.stderr)
        return 2
    gds = Path(args.gds)
    if not gds.is_file():
        print(f"plot_layout: {gds} is missing (run the flow: make flow)", file=sys.stderr)
        return 2

    layout = db.Layout()
    layout.read(str(gds))
    tops = [c for c in layout.top_cells() if c.name == "stabaud_logic"] or list(layout.top_cells())
    if not tops:
        print(f"plot_layout: {gds} holds no top cell", file=sys.stderr)
        return 2
    top = tops[0]

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.active_cellview().cell_name = top.name
    view.clear_layers()
    for name, (gds_layer, gds_type), color, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{gds_layer}/{gds_type}@1"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = dither
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), args.pixels, args.pixels, 0, 1, 0, db.DBox(), False)
    if not out.is_file():
        print(f"plot_layout: {out} was not written", file=sys.stderr)
        return 2
    size = out.stat().st_size
    bbox = top.dbbox()
    print(f"plot_layout: {out} ({size // 1024} KB) from {gds}: cell {top.name}, "
          f"{bbox.width():.2f} x {bbox.height():.2f} um")
    if size > MAX_BYTES:
        print(f"plot_layout: {out} is {size // 1024} KB, over {MAX_BYTES // 1024} KB: use fewer --pixels",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
