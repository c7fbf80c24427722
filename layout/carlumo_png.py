# ---------------------------------------------------------------------------
# carlumo_png.py -- PNG view of a drawn cell
# ---------------------------------------------------------------------------
# Runs under the Python that carries KLayout's module ($PYTHON_EXE).

import sys

import pya

LABEL_SPACE = 22.0          # um, least distance between two pin names along an edge
LABEL_GAP   = 14.0          # um, from the cell's edge to the pin names


def spread(positions):
    """Positions along one edge moved apart by LABEL_SPACE, in their own order."""
    placed = sorted(positions)
    for index in range(1, len(placed)):
        placed[index] = max(placed[index], placed[index - 1] + LABEL_SPACE)
    return placed


def main(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")

    # The labels of the inner cells sit on top of each other where their spines meet, so
    # every text is hidden and the top cell's pins are named outside the outline instead.
    view.set_config("text-visible", "false")
    cell = view.cellview(0).cell
    outline = cell.dbbox()
    pins = []
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(pya.Shapes.STexts):
            pins.append((shape.text_string, shape.dtext.position()))
    if not pins:
        print(f"carlumo_png: {gds} has no pin labels in its top cell", file=sys.stderr)
        return 1

    middle = outline.center().y
    for top in (True, False):
        side = sorted((point.x, name, point) for name, point in pins if (point.y > middle) == top)
        edge = outline.top + LABEL_GAP if top else outline.bottom - LABEL_GAP
        for x, (_, name, point) in zip(spread([entry[0] for entry in side]), side):
            marker = pya.Annotation()
            marker.p1 = point
            marker.p2 = pya.DPoint(x, edge)
            marker.style = pya.Annotation.StyleArrowStart
            marker.outline = pya.Annotation.OutlineDiag
            marker.fmt = name
            marker.main_position = pya.Annotation.PositionP2
            marker.main_yalign = pya.Annotation.AlignBottom if top else pya.Annotation.AlignTop
            marker.main_xalign = pya.Annotation.AlignCenter
            view.insert_annotation(marker)

    view.zoom_box(outline.enlarged(pya.DVector(20.0, 2 * LABEL_GAP + 6.0)))
    view.save_image(png, 900, 1000)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
