"""GDS file opening for the layout checks"""

from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


def read_layout(path, error):
    """The layout of a GDS file, raising `error` with the reason when it is missing, empty or not GDS."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} does not exist")
    with path.open("rb") as stream:
        head = stream.read(4)
    if not head:
        raise error(f"{path} is empty")
    if head != GDS_HEADER:
        raise error(f"{path} is not a GDS file (it does not begin with a HEADER record)")

    # read quietly and keep the first line of a reader error
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as problem:
        first = str(problem).splitlines()[0].split(", in file:")[0] if str(problem) else type(problem).__name__
        raise error(f"{path} cannot be read as GDS: {first}") from None
    return layout
