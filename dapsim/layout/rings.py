from dataclasses import dataclass

import klayout.db as db

from . import devices
from .devices import LayoutError

CLEARANCE = 400          # ring Activ to the units' frames, nm
NWELL_ENCLOSE_TIE = 240  # NW.e


@dataclass
class Ring:
    kind: str                # nmos group (ptap ring) or pmos group (ntap ring in an n-well)
    sides: dict              # bottom, top, left, right: Metal1 boxes, nm
    outline: db.Box          # outer edge of everything the ring draws

    def pins(self, *names):
        names = names or ("bottom", "top", "left", "right")
        return [("Metal1", devices.to_um(self.sides[name])) for name in names]


def guard_ring(layout, cell, kind, inner, clearance=CLEARANCE, width=devices.STRIP):
    """Draw a ring of ties around the box inner (nm) and, for a PMOS group, the n-well under all of it."""
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"ring for kind {kind!r}: expected nmos or pmos")
    if inner.empty():
        raise LayoutError("ring around an empty group")
    if width < devices.STRIP:
        raise LayoutError(f"ring width {width} nm is below {devices.STRIP} nm")
    hole = inner.enlarged(clearance, clearance)
    outer = hole.enlarged(width, width)
    tie = "ntap" if kind == "pmos" else "ptap"

    # Side strips abut the full-length top and bottom strips. Their contacts start a contact space
    # further in, so they keep Cnt.b to the corner contacts.
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        "top": db.Box(outer.left, hole.top, outer.right, outer.top),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }
    if not is_closed(sides.values()):
        raise LayoutError(f"ring around {devices.to_um(inner)} does not close")
    for name, area in sides.items():
        inset = devices.ACTIV_ENCLOSE_CONT if name in ("bottom", "top") else devices.CONT_SPACE
        devices.tie_strip(layout, cell, tie, area, inset)

    outline = outer.enlarged(devices.PSD_TIE_ENCLOSE, devices.PSD_TIE_ENCLOSE)
    if kind == "pmos":
        well = outer.enlarged(NWELL_ENCLOSE_TIE, NWELL_ENCLOSE_TIE)
        devices.box(layout, cell, "NWell", well.left, well.bottom, well.right, well.top)
        outline = well
    return Ring(kind, sides, outline)


def is_closed(boxes):
    """True where the boxes merge into exactly one polygon with exactly one hole."""
    region = db.Region()
    for item in boxes:
        region.insert(item)
    polygons = list(region.merged().each())
    return len(polygons) == 1 and polygons[0].holes() == 1
