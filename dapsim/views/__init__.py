import sys

from .. import kit
from . import lef, symbol

BUILT_DIR = kit.ROOT / "build" / "views"
COMMITTED_DIR = kit.ROOT / "views"


def write(folder):
    folder.mkdir(parents=True, exist_ok=True)
    ports = symbol.read_ports()
    views = {f"{lef.CELL}.sym": symbol.text(ports=ports), f"{lef.CELL}.lef": lef.text(ports=ports)}
    paths = []
    for name, body in views.items():
        path = folder / name
        path.write_text(body)
        paths.append(path)
    return paths


def main(argv=None):
    """Writes under build/views; with --commit, into views/ as well."""
    argv = list(argv or [])
    unknown = [arg for arg in argv if arg != "--commit"]
    if unknown:
        raise SystemExit(f"views: unknown argument {unknown[0]!r}")
    try:
        paths = write(BUILT_DIR)
        if "--commit" in argv:
            paths += write(COMMITTED_DIR)
    except (lef.LefError, symbol.SymbolError, kit.KitError) as error:
        print(f"dapsim views: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path.relative_to(kit.ROOT))
    return 0
