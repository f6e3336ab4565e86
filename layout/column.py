# ------------------------------------------------------------------------------
# column.py  three abutted slices for the column's DRC and LVS
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

COUNT = 3
SHARED = ("VDD", "VSS", "VSENSE", "VBN", "VBP", "VBC", "CLK")


def build_column(source, target):
    layout = db.Layout()
    layout.read(source)
    slice_cell = layout.cell("slice")
    if slice_cell is None:
        raise SystemExit(f"{source}: no cell named slice")
    pitch = slice_cell.bbox().height()

    # Labels of the slice, by name
    labels = {}
    for index in layout.layer_indexes():
        for shape in slice_cell.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (index, shape.text.trans.disp)
    missing = [name for name in SHARED + ("TAP_DN", "TAP", "THERM") if name not in labels]
    if missing:
        raise SystemExit(f"{source}: the slice has no label {', '.join(missing)}")

    column = layout.create_cell("column")
    for row in range(COUNT):
        column.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(0, row * pitch)))
    column.flatten(-1, True)

    # Only the column's own ports stay labelled: each slice's TAP is the
    # next one's TAP_DN, and THERM is one net a slice.
    for index in layout.layer_indexes():
        texts = [shape for shape in column.shapes(index).each() if shape.is_text()]
        for shape in texts:
            column.shapes(index).erase(shape)

    def label(name, source_name, row):
        index, point = labels[source_name]
        column.shapes(index).insert(db.Text(name, db.Trans(point.x, point.y + row * pitch)))

    for name in SHARED:
        label(name, name, 0)
    label("TAP_DN", "TAP_DN", 0)
    for row in range(COUNT):
        label(f"TAP{row}", "TAP", row)
        label(f"THERM{row}", "THERM", row)

    options = db.SaveLayoutOptions()
    options.select_cell(column.cell_index())
    layout.write(target, options)
    print(f"column of {COUNT} slices, pitch {pitch * layout.dbu:.3f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: column.py SLICE.gds COLUMN.gds")
    build_column(sys.argv[1], sys.argv[2])
