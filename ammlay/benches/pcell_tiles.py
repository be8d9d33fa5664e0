# KLayout PCell tiles

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))

from gen_tiles_dc import parse  # noqa: E402

LIBRARY = "SG13_dev"
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
SPACE_UM = 1.0


def fail(message):
    print(f"pcell_tiles: {message}", file=sys.stderr)
    sys.exit(1)


def parameters(size):
    fingers = int(size["nf"])

    # ws is a display value the kit never derives from w and ng, so pass it too
    width = float(size["w"]) / fingers
    return {"w": f"{size['w']}u", "ws": f"{width:g}u", "l": f"{size['l']}u", "ng": str(fingers)}


def device_cell(layout, device, values):
    cell = layout.create_cell(PCELLS[device], LIBRARY, values)
    if cell is None:
        fail(f"cannot load PCell {PCELLS[device]} from {LIBRARY}")
    return cell


def draw_tile(name):
    device, rows, columns, size = parse(name)
    values = parameters(size)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)

    # size the pitch from the first device
    box = device_cell(layout, device, values).bbox()
    if box.empty():
        fail(f"PCell {PCELLS[device]} drew nothing for {values}")
    space = round(SPACE_UM / layout.dbu)
    pitch_x = box.width() + space
    pitch_y = box.height() + space

    # place units between two dummies per row
    # Ask the library for each device instead of reusing the first cell, so KLayout does its own
    # variant look-up for every device as a script placing them one by one would.
    for row in range(rows):
        for column in range(columns + 2):
            cell = device_cell(layout, device, values)
            shift = pya.Trans(column * pitch_x - box.left, row * pitch_y - box.bottom)
            top.insert(pya.CellInstArray(cell.cell_index(), shift))
    return layout, top, rows * (columns + 2)


def write_tile(layout, top, folder):
    path = os.path.join(folder, f"{top.name}.gds")

    # write static cells so the file reads back without the kit
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(path, options)
    return path


def main():
    folder = globals().get("out")
    names = globals().get("names", "").split()
    if not folder or not names:
        fail("give the folder and the tiles with -rd out=FOLDER -rd names='NAME ...'")
    os.makedirs(folder, exist_ok=True)

    if pya.Library.library_by_name(LIBRARY) is None:
        fail(f"library {LIBRARY} is not loaded, set KLAYOUT_PATH to the kit's libs.tech/klayout")

    for count, name in enumerate(names, 1):
        try:
            layout, top, devices = draw_tile(name)
        except ValueError as error:
            fail(str(error))
        path = write_tile(layout, top, folder)
        print(f"pcell_tiles: {count}/{len(names)} {name} {devices} devices -> {path}", flush=True)

    print(f"pcell_tiles: wrote {len(names)} tiles into {folder}")


main()
