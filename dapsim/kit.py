import argparse
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pixel.limits.toml"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")    # sections of cornerRES.lib and cornerCAP.lib
# The SG13G2 Process Specification (Rev. 1.2, Section 1.2) extracts the models' temperature coefficients
# over -40 C to 125 C, so a corner outside that range would extrapolate the models.
TEMPERATURES = (-40.0, 125.0)    # C


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


# EXTRA TABLE CORNERS
# No limits file holds ff at 85 C, but the LDO's own hot-light rows sit there, so its tables are built by name.
EXTRA_CORNERS = (Corner("ff_hot", "ff", 1.3, 85.0),)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def check_pdk():
    """The kit named by PDK, which must be this kit when it is set."""
    name = os.environ.get("PDK")
    if name is not None and name != KIT:
        raise KitError(f"PDK is {name!r}, but dapsim runs only on the {KIT} kit; set PDK={KIT} or leave it unset")
    return KIT


def kit_dir():
    check_pdk()
    path = pdk_root() / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under {pdk_root()}")
    return path


def models_dir():
    return kit_dir() / "libs.tech" / "ngspice" / "models"


def spiceinit():
    return kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"


def kit_version():
    """A stamp of the model files: the kit has no version file, so sizes and times of the MOS libraries stand in."""
    parts = []
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
        stat = (models_dir() / name).stat()
        parts.append(f"{name}:{stat.st_size}:{int(stat.st_mtime)}")
    return f"{KIT} " + " ".join(parts)


def check_device(device):
    if device not in DEVICES:
        raise KitError(f"device {device!r} is not one of the kit's {', '.join(DEVICES)}")
    return device


def read_corners(limits=LIMITS):
    """The corners of a limits file, checked to be this kit's."""
    limits = Path(limits)
    if not limits.is_file():
        raise KitError(f"limits file {limits} does not exist")
    try:
        data = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"limits file {limits} is not valid TOML: {error}") from error
    if data.get("kit") != KIT:
        raise KitError(f"limits file {limits} names kit {data.get('kit')!r}, not {KIT}")
    rows = data.get("corner")
    if not rows:
        raise KitError(f"limits file {limits} holds no [[corner]]")
    corners = []
    for row in rows:
        try:
            corner = Corner(str(row["name"]), str(row["process"]), float(row["vdd"]), float(row["temp"]),
                            str(row.get("res", "typ")), str(row.get("cap", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"limits file {limits} has a bad corner {row!r}: {error}") from error
        corners.append(check_corner(corner, f"limits file {limits}"))
    return corners


def check_corner(corner, where):
    if corner.process not in PROCESSES:
        raise KitError(f"{where}: corner {corner.name} has process {corner.process!r}, not one of {PROCESSES}")
    for name, value in (("res", corner.res), ("cap", corner.cap)):
        if value not in PASSIVE_CORNERS:
            raise KitError(f"{where}: corner {corner.name} has {name} {value!r}, not one of {PASSIVE_CORNERS}")
    low, high = TEMPERATURES
    if not low <= corner.temp <= high:
        raise KitError(f"{where}: corner {corner.name} is at {corner.temp:g} C, outside the {low:g} C to "
                       f"{high:g} C over which the SG13G2 Process Specification (Rev. 1.2, Section 1.2) extracts "
                       "the models' temperature behaviour")
    return corner


def corner(name, limits=LIMITS):
    for candidate in read_corners(limits):
        if candidate.name == name:
            return candidate
    raise KitError(f"corner {name!r} is not in {limits}")


def table_corners(limits=LIMITS, extra=None):
    """The corners of a limits file, then the extra corners (EXTRA_CORNERS unless given), each name once."""
    corners = read_corners(limits)
    for corner in EXTRA_CORNERS if extra is None else extra:
        check_corner(corner, "extra table corners")
        if corner.name in [known.name for known in corners]:
            raise KitError(f"extra table corner {corner.name} is already a corner of {limits}")
        corners.append(corner)
    return corners


def table_corner(name, limits=LIMITS, extra=None):
    for candidate in table_corners(limits, extra):
        if candidate.name == name:
            return candidate
    raise KitError(f"corner {name!r} is neither in {limits} nor an extra table corner")


def model_lines(corner, mismatch=False):
    """The .lib lines of a corner's MOS models, plain or with mismatch."""
    section = f"mos_{corner.process}" + ("_mismatch" if mismatch else "")
    return [f".lib {models_dir() / 'cornerMOSlv.lib'} {section}"]


def header(corner, mismatch=False):
    """Models, temperature and supply parameter of a corner, for the top of a deck."""
    return "\n".join(model_lines(corner, mismatch)
                     + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]) + "\n"


def main(argv=None):
    argparse.ArgumentParser(prog="dapsim kit", description="The kit that the steps use.").parse_args(argv)
    try:
        path = kit_dir()
    except KitError as error:
        print(f"dapsim kit: {error}", file=sys.stderr)
        return 1
    print(f"{KIT} at {path}")
    return 0
