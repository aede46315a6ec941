from pathlib import Path

import klayout.db as db

from . import kit


class GdsError(Exception):
    pass


def shown(path):
    path = Path(path)
    whole = path.resolve()
    return whole.relative_to(kit.ROOT) if whole.is_relative_to(kit.ROOT) else path


def read(path):
    """The layout of a GDS file, refused when the file is missing or is no GDS stream."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"no such file: {shown(path)} does not exist, so the layout {path.name} is missing; run make "
                       "layout first (python3 -m dapsim layout)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{shown(path)} cannot be read, unreadable GDS: {str(error).splitlines()[0]}") from None
    return layout


def single_top(layout, path):
    """The one top cell of a layout read from path."""
    tops = sorted(layout.top_cells(), key=lambda cell: cell.name)
    if len(tops) != 1:
        names = f" ({', '.join(cell.name for cell in tops)})" if tops else ""
        raise GdsError(f"{shown(path)} has {len(tops)} top cells{names}, not one")
    return tops[0]
