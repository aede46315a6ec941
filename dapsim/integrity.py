import os
import sys
import zipfile
import zlib
from pathlib import Path

# Standard library only, because make runs this while it reads the Makefile, before the packages are installed.
ROOT = Path(__file__).resolve().parent.parent
MEMBER = "meta.npy"


def shown(path):
    path = Path(path).absolute()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def damage(path):
    """Why a table archive is cut short or overwritten, or None when every member reads back with its CRC."""
    try:
        with zipfile.ZipFile(path) as archive:
            names = archive.namelist()
            if MEMBER not in names:
                return f"it holds no {MEMBER}"
            bad = archive.testzip()
    except (OSError, EOFError, zipfile.BadZipFile, zlib.error, ValueError) as error:
        return str(error) or type(error).__name__
    if bad is not None:
        return f"member {bad} fails its CRC"
    return None


def age(paths):
    """Sets every damaged table that exists back to 1970, so that make rebuilds it, and names it on stderr."""
    aged = []
    for path in map(Path, paths):
        if not path.is_file():
            continue
        reason = damage(path)
        if reason is not None:
            os.utime(path, (0, 0))
            print(f"{shown(path)} is truncated or garbled ({reason}); make rebuilds it", file=sys.stderr)
            aged.append(path)
    return aged


if __name__ == "__main__":
    age(sys.argv[1:])
