#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dapsim import kit  # noqa: E402

WINDOW = 60000           # nm, least side of a detector window
MARGIN = 5.0             # um, pixel edge to the seal ring's inner edge
FILL = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
        "TopMetal1": 126, "TopMetal2": 134}
FILL_DATATYPE = 22
NWELL = (31, 0)


class FillError(Exception):
    pass


def windows(layout, top):
    """The NWell polygons of at least WINDOW square, as one region."""
    index = layout.find_layer(*NWELL)
    wells = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    found = db.Region()
    for polygon in wells.each():
        if polygon.bbox().width() >= WINDOW and polygon.bbox().height() >= WINDOW:
            found.insert(polygon)
    return found


def read(path):
    """The layout in a GDS and its single top cell."""
    path = Path(path)
    if not path.is_file():
        raise FillError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FillError(f"{path}: unreadable GDS: {str(error).splitlines()[0]}") from None
    if len(layout.top_cells()) != 1:
        raise FillError(f"{path}: {len(layout.top_cells())} top cells, expected one")
    return layout, layout.top_cell()


def shares(path):
    """{layer: share of the window area under that layer's fill} and 'any' for their union."""
    layout, top = read(path)
    window = windows(layout, top)
    if window.is_empty():
        raise FillError(f"{path}: no NWell window of {WINDOW / 1000:g} um square")

    found, union = {}, db.Region()
    for name, number in FILL.items():
        index = layout.find_layer(number, FILL_DATATYPE)
        fill = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        over = fill.merged() & window
        found[name] = over.area() / window.area()
        union += over
    found["any"] = union.merged().area() / window.area()
    return found


def klayout(script, arguments, environment, files=()):
    command = ["klayout", "-n", "sg13g2", "-zz", "-r", str(script)]
    for name, value in arguments.items():
        command += ["-rd", f"{name}={value}"]
    command += [str(path) for path in files]
    done = subprocess.run(command, env=environment, capture_output=True, text=True)
    if done.returncode:
        raise FillError(f"{script.name} exited with {done.returncode}: {done.stderr.strip()[-400:]}")


def filled(gds, folder, margin=MARGIN):
    """gds wrapped in the kit's seal ring and run through the kit's filler, written to folder."""
    gds, folder = Path(gds).resolve(), Path(folder)
    layout, top = read(gds)
    box = top.dbbox()
    scripts = kit.pdk_root() / kit.KIT / "libs.tech" / "klayout" / "tech" / "scripts"

    # The seal ring PCell library loads only when KLayout finds the kit's technology folder.
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()),
                       KLAYOUT_PATH=str(kit.pdk_root() / kit.KIT / "libs.tech" / "klayout"))

    # The seal ring's inner edge lies 36.4 um inside its outline.
    reach = 36.4 + margin
    ringed, output = folder / "ringed.gds", folder / "filled.gds"
    klayout(scripts / "sealring.py", {"width": box.right + 2 * reach, "height": box.top + 2 * reach,
                                      "offset_x": box.left - reach, "offset_y": box.bottom - reach,
                                      "input": gds, "output": ringed.resolve()}, environment)
    klayout(scripts / "filler.py", {"output_file": output.resolve()}, environment, [ringed.resolve()])
    if not output.is_file():
        raise FillError(f"the filler wrote no {output}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Share of the detector window under the kit's fill, once the "
                                                 "layout is wrapped in the seal ring and filled.")
    parser.add_argument("gds", nargs="?", default=str(kit.ROOT / "build" / "gds" / "dap_pixel.gds"))
    parser.add_argument("--keep", help="folder for the ringed and filled GDS, kept after the run")
    args = parser.parse_args(argv)
    try:
        kit.check_pdk()
        if args.keep:
            Path(args.keep).mkdir(parents=True, exist_ok=True)
            found = shares(filled(args.gds, args.keep))
        else:
            with tempfile.TemporaryDirectory(prefix="window_fill_") as scratch:
                found = shares(filled(args.gds, scratch))
    except (FillError, kit.KitError) as error:
        print(f"window_fill: {error}", file=sys.stderr)
        return 1
    print(f"fill over the window of {args.gds}")
    for name, share in found.items():
        print(f"{name:10s} {100 * share:5.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
