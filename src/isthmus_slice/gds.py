from pathlib import Path

import klayout.db as kdb

# A GDS stream opens with its HEADER record: length 6, record type 0x0002.
GDS_HEADER = bytes([0x00, 0x06, 0x00, 0x02])


class LayoutError(ValueError):
    pass


def read(path):
    """A GDS file as a KLayout layout, refusing a file that is missing or not a GDS stream."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"{path}: cannot read ({error.strerror})") from None
    if start != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS stream")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).split(" in Layout.read")[0]
        raise LayoutError(f"{path}: unreadable GDS ({message})") from None
    return layout
