"""Writes one study variant of the LDO's core and divider, edited from the committed cells, into a copy of the tree."""
import re
import sys
from pathlib import Path

END = ".ends dap_ldo_core"


def string(prefix, start, end, count, length, first=1):
    nets = [start] + [f"{prefix}_{index}" for index in range(first, first + count - 1)] + [end]
    return "\n".join(f"X{prefix}{first + index} {nets[index]} {nets[index + 1]} VSS rppd w=0.5u l={length}u b=0 m=1"
                     for index in range(count))


def standing_load(core):
    return core.replace(END, string("rmin", "VOUT", "VSS", 2, 245.3) + "\n" + END)


def wider_feed_forward(divider):
    return re.sub(r"Xcff VOUT FB cap_cmim w=\S+ l=\S+", "Xcff VOUT FB cap_cmim w=36.5u l=36.5u", divider)


def doublet(core, segments):
    # each load string grows on its cm side, and a cmim bypasses the growth above about 20 kHz
    for side in ("a", "b"):
        core = core.replace(f"Xrc{side}12 rc{side}_11 cm VSS", f"Xrc{side}12 rc{side}_11 rc{side}_12 VSS")
        extra = string(f"rc{side}", f"rc{side}_12", "cm", segments, 245.88, first=13)
        core = core.replace(END, f"{extra}\nXcd{side} rc{side}_12 cm cap_cmim w=42u l=42u m=1\n{END}")
    return core


def adaptive(core, length):
    # a PMOS beside the pass device feeds the tail in proportion to the load
    return core.replace(END, f"Xmsense1 tail GATE VIN VIN sg13_lv_pmos w=0.5u l={length}u ng=1\n{END}")


VARIANTS = {
    "standing_load": (standing_load, None),
    "feed_forward": (None, wider_feed_forward),
    "standing_load_feed_forward": (standing_load, wider_feed_forward),
    "adaptive_short": (lambda core: adaptive(core, 0.26), None),
    "adaptive_long": (lambda core: adaptive(core, 0.5), None),
    "doublet_3m": (lambda core: doublet(core, 24), None),
    "doublet_6m": (lambda core: doublet(core, 48), None),
}


def main(argv):
    name, tree = argv[1], Path(argv[2])
    core_edit, divider_edit = VARIANTS[name]
    for cell, edit in (("dap_ldo_core", core_edit), ("dap_ldo_divider", divider_edit)):
        path = tree / "cells" / f"{cell}.spice"
        if edit is not None:
            path.write_text(edit(path.read_text()))


if __name__ == "__main__":
    main(sys.argv)
