import os
import sys

import klayout.db as db
import klayout.lay as lay

HEIGHT = 1000  # pixels; the width follows the framed area's aspect
COLOURS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"  # the kit's layer colours
STRIP_LAYER = (128, 0)  # rppd marker, one box per unit strip
GUARD_LAYER = (14, 0)   # pSD; the ring is its one shape with a hole
OXIDE_LAYER = (44, 0)   # thick gate oxide over the switch rows
MARGIN_LEFT = 125.0     # um of frame for labels beside the cell
MARGIN_RIGHT = 125.0
SCALE_UM = 50.0


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        raise SystemExit(f"plot_layout: layer {layer[0]}/{layer[1]} is missing from the layout")
    return [polygon for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()]


def boxes(layout, cell, layer):
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in shapes(layout, cell, layer)),
                  key=lambda box: (box.left, box.bottom))


def label(view, text, tip, anchor):
    """An arrow from the frame edge at anchor to the feature at tip, with its text above the arrow."""
    note = lay.Annotation()
    note.p1 = db.DPoint(*anchor)
    note.p2 = db.DPoint(*tip)
    note.style = lay.Annotation.StyleArrowEnd
    note.outline = lay.Annotation.OutlineDiag
    note.fmt = text
    note.main_position = lay.Annotation.PositionP1
    note.main_xalign = lay.Annotation.AlignLeft if anchor[0] < tip[0] else lay.Annotation.AlignRight
    note.main_yalign = lay.Annotation.AlignBottom
    view.insert_annotation(note)


def main(argv):
    if len(argv) != 2:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), COLOURS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("default-font-size", "3")

    # FEATURES FROM THE DRAWN GEOMETRY
    layout = view.active_cellview().layout()
    cell = view.active_cellview().cell
    strips = boxes(layout, cell, STRIP_LAYER)
    if len(strips) != 27:
        raise SystemExit(f"plot_layout: expected 27 unit strips, found {len(strips)}")
    rings = [polygon for polygon in shapes(layout, cell, GUARD_LAYER) if polygon.holes()]
    if len(rings) != 1:
        raise SystemExit(f"plot_layout: expected one guard ring, found {len(rings)}")
    ring = rings[0].bbox().to_dtype(layout.dbu)
    oxide = boxes(layout, cell, OXIDE_LAYER)
    top_rows = [box for box in oxide if box.bottom > ring.top]
    bottom_rows = [box for box in oxide if box.top < ring.bottom]
    if not top_rows or not bottom_rows:
        raise SystemExit("plot_layout: no switch rows found beyond the strip ends")

    # LABELS
    # Strip order (common centroid): D B1 A5 B3 A4 AT A0 A2 B6 A7 S2 S4 S6 S7 S5 S3 S1 B7 A6 B2 B0 BT B4 A3 B5 A1 D
    frame = cell.dbbox()
    left = frame.left - MARGIN_LEFT + 5
    right = frame.right + MARGIN_RIGHT - 5
    middle = (strips[0].bottom + strips[0].top) / 2
    label(view, "VSS dummy", (strips[0].center().x, middle + 60), (left, middle + 60))
    label(view, "VSS dummy", (strips[-1].center().x, middle + 60), (right, middle + 60))
    label(view, "guard ring", (ring.left, middle - 40), (left, middle - 40))
    label(view, "leg 7 (MSB), unit A", (strips[9].center().x, middle + 20), (left, middle + 20))
    label(view, "leg 7 (MSB), unit B", (strips[17].center().x, middle + 20), (right, middle + 20))
    label(view, "series units", (strips[13].center().x, middle - 20), (right, middle - 20))
    label(view, "leg 0 (LSB), unit B", (strips[20].center().x, middle - 60), (right, middle - 60))
    for rows in (top_rows, bottom_rows):
        outer = max(rows, key=lambda box: abs(box.center().y - middle))
        inner = min(rows, key=lambda box: abs(box.center().y - middle))
        label(view, "reference switches", (outer.left, outer.center().y), (left, outer.center().y))
        label(view, "ground switches", (inner.right, inner.center().y), (right, inner.center().y))

    # SCALE BAR
    bar = lay.Annotation()
    bar.p1 = db.DPoint(frame.left, frame.bottom - 10)
    bar.p2 = db.DPoint(frame.left + SCALE_UM, frame.bottom - 10)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = f"{SCALE_UM:g} um"
    view.insert_annotation(bar)

    framed = db.DBox(frame.left - MARGIN_LEFT, frame.bottom - 25, frame.right + MARGIN_RIGHT, frame.top + 5)
    width = round(HEIGHT * framed.width() / framed.height())
    view.zoom_box(framed)
    view.save_image(png, width, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
