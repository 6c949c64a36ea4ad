#!/usr/bin/env python3
"""Render a GDS layout's top cell to a PNG with the klayout module, coloured by the kit's
layer properties (sky130A.lyp). `make layout-png` runs it on the drawn slice:

    $PYTHON_EXE tools/layout_png.py build/gds/otp_slice.gds doc/otp_slice_layout.png

Options: --cell NAME (default: the only top cell), --width PIXELS (default 900; the height
follows the cell's aspect), --lyp FILE (default $PDK_ROOT/sky130A/libs.tech/klayout/tech/
sky130A.lyp). Exits non-zero when the GDS is missing or unreadable, when the cell is not there,
or when no image is written.
"""
import argparse
import os
import sys


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--cell")
    ap.add_argument("--width", type=int, default=900)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    ap.add_argument("--lyp", default=os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    a = ap.parse_args(argv)

    import klayout.db as db
    import klayout.lay as lay

    if not os.path.isfile(a.gds):
        sys.exit(f"layout_png: no GDS at {a.gds}")
    layout = db.Layout()
    try:
        layout.read(a.gds)
    except RuntimeError as e:
        sys.exit(f"layout_png: cannot read {a.gds}: {e}")
    tops = layout.top_cells()
    if a.cell:
        cell = layout.cell(a.cell)
        if cell is None:
            sys.exit(f"layout_png: no cell {a.cell} in {a.gds}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        sys.exit(f"layout_png: {len(tops)} top cells in {a.gds}; name one with --cell")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"layout_png: cell {cell.name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(a.gds, False)
    if os.path.isfile(a.lyp):
        view.load_layer_props(a.lyp)
    view.active_cellview().cell = cell
    view.max_hier()
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    height = int(round(a.width * (box.height() + 2 * margin) / (box.width() + 2 * margin)))
    os.makedirs(os.path.dirname(os.path.abspath(a.png)), exist_ok=True)
    view.save_image(a.png, a.width, height)
    if not os.path.isfile(a.png) or os.path.getsize(a.png) == 0:
        sys.exit(f"layout_png: no image written to {a.png}")
    print(f"{a.png}: {cell.name}, {box.width():.2f} x {box.height():.2f} um, {a.width} x {height} px")


if __name__ == "__main__":
    main()
