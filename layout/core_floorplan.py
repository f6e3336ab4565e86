# ------------------------------------------------------------------------------
# core_floorplan.py  slice column and drawn leaves, placed for the picture
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

SLICES = 15

# Offsets in um of each leaf's own origin. The leaves are drawn in the
# slice's x and below y = 0, except the mirror, which sits under the column's
# bottom edge, and the divider, whose VSS, VDD and VSENSE lines at its own
# x = 0.6, 1.8 and 3.0 meet the column's at 26.2, 27.4 and 28.6 below the
# mirror.
OFFSETS = {
    "ladder_foot":   (0.0, 0.0),
    "bias_mirror":   (0.0, -21.26),
    "sense_divider": (25.6, -21.26 - 45.5),
}


def copy_top(target, path, name):
    source = db.Layout()
    source.read(path)
    top = source.cell(name)
    if top is None:
        raise SystemExit(f"{path}: no cell named {name}")
    cell = target.create_cell(name)
    cell.copy_tree(top)
    return cell


def build(paths, target_path):
    layout = db.Layout()
    layout.dbu = 0.001
    core = layout.create_cell("core_floorplan")
    cells = {name: copy_top(layout, path, name) for name, path in paths.items()}

    pitch = cells["slice"].bbox().height()
    for row in range(SLICES):
        core.insert(db.CellInstArray(cells["slice"].cell_index(), db.Trans(0, row * pitch)))

    for name, (dx, dy) in OFFSETS.items():
        core.insert(db.CellInstArray(cells[name].cell_index(),
                                     db.Trans(int(round(dx / layout.dbu)), int(round(dy / layout.dbu)))))

    options = db.SaveLayoutOptions()
    options.select_cell(core.cell_index())
    layout.write(target_path, options)
    box = core.dbbox()
    print(f"core floorplan {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        raise SystemExit("usage: core_floorplan.py SLICE FOOT MIRROR DIVIDER OUT.gds")
    build({"slice": sys.argv[1], "ladder_foot": sys.argv[2], "bias_mirror": sys.argv[3],
           "sense_divider": sys.argv[4]}, sys.argv[5])
