#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dapsim import kit, tables  # noqa: E402

# One table of the 1 um grid (14 lengths, 29 VDS, 121 VGS) took 4.1 s on one core of this machine.
EARLIER = 4.1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time one corner's gm/ID table build for both devices on one core.")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    corner = kit.corner(args.corner)

    # pin this process and its ngspice children to one core
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})

    with tempfile.TemporaryDirectory(prefix="bench_tables_") as scratch:
        start = time.perf_counter()
        paths = tables.build([corner.name], kit.DEVICES, directory=Path(scratch) / "tables",
                             runs=Path(scratch) / "runs", processes=1)
        elapsed = time.perf_counter() - start
    each = elapsed / len(paths)
    grid = (f"{len(tables.WIDTHS)} widths, {len(tables.LENGTHS)} lengths, {len(tables.VSB)} VSB, "
            f"{len(tables.VDS)} VDS, {len(tables.VGS)} VGS")
    print(f"corner {corner.name}: {len(paths)} tables ({', '.join(kit.DEVICES)}) in {elapsed:.1f} s on core {core}")
    print(f"{each:.1f} s per device and corner on the grid of {grid}, {each / EARLIER:.2f} times the "
          f"{EARLIER:g} s of the 1 um tables")
    return 0


if __name__ == "__main__":
    sys.exit(main())
