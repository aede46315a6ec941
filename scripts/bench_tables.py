#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dapsim import kit, tables  # noqa: E402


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
    print(f"corner {corner.name}: {len(paths)} tables ({', '.join(kit.DEVICES)}) in {elapsed:.1f} s on core {core}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
