# KLayout PCell tiles

import os
import sys

import pya

LIBRARY = "SG13_dev"
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
# ws is a display value the kit never derives from w and ng, so pass it too
PARAMETERS = {"w": "2u", "ws": "1u", "l": "0.5u", "ng": "2"}
SIZES = range(1, 5)
SPACE_UM = 1.0
CHECKED_LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0)}


def fail(message):
    print(f"pcell_tiles: {message}", file=sys.stderr)
    sys.exit(1)


def count_shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return 0
    shapes = cell.begin_shapes_rec(index)
    count = 0
    while not shapes.at_end():
        count += 1
        shapes.next()
    return count


def draw_tile(kind, rows, columns):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(f"{kind}_{rows}x{columns}")

    # draw one device variant
    device = layout.create_cell(PCELLS[kind], LIBRARY, PARAMETERS)
    if device is None:
        fail(f"cannot load PCell {PCELLS[kind]} from {LIBRARY}")
    box = device.bbox()
    if box.empty():
        fail(f"PCell {PCELLS[kind]} drew nothing for {PARAMETERS}")

    # place units between two dummies per row
    space = round(SPACE_UM / layout.dbu)
    pitch_x = box.width() + space
    pitch_y = box.height() + space
    for row in range(rows):
        for column in range(columns + 2):
            shift = pya.Trans(column * pitch_x - box.left, row * pitch_y - box.bottom)
            top.insert(pya.CellInstArray(device.cell_index(), shift))

    # check the geometry is really there
    placed = rows * (columns + 2)
    for name, (layer, datatype) in CHECKED_LAYERS.items():
        found = count_shapes(layout, top, layer, datatype)
        if found < placed:
            fail(f"{top.name} has {found} shapes on {name} {layer}/{datatype}, expected at least {placed}")
    return layout, top


def write_tile(layout, top, folder):
    path = os.path.join(folder, f"{top.name}.gds")
    if os.path.exists(path):
        os.remove(path)

    # write static cells so the file reads back without the kit
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(path, options)

    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        fail(f"{path} was not written")
    return path


def main():
    folder = globals().get("out", "/tmp/ammlay-pcell-tiles")
    os.makedirs(folder, exist_ok=True)

    if pya.Library.library_by_name(LIBRARY) is None:
        fail(f"library {LIBRARY} is not loaded, set KLAYOUT_PATH to the kit's libs.tech/klayout")

    count = 0
    for kind in PCELLS:
        for rows in SIZES:
            for columns in SIZES:
                layout, top = draw_tile(kind, rows, columns)
                path = write_tile(layout, top, folder)
                count += 1
                print(f"pcell_tiles: {count:2d}/32 {top.name} {rows * (columns + 2)} devices -> {path}", flush=True)

    print(f"pcell_tiles: wrote {count} tiles into {folder}")


main()
