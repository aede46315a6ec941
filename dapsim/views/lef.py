from pathlib import Path

import klayout.db as db

from .. import gds as gds_file
from .. import kit

GDS = kit.ROOT / "build" / "gds" / "dap_pixel.gds"
CELL = "dap_pixel"
PORTS = ("VDD", "VSS", "PD", "VREF", "VBP", "OUT")

# Drawing and text layers, under the names of sg13g2_tech.lef
METALS = {
    "Metal1": ((8, 0), (8, 25)),
    "Metal2": ((10, 0), (10, 25)),
    "Metal3": ((30, 0), (30, 25)),
    "Metal4": ((50, 0), (50, 25)),
    "Metal5": ((67, 0), (67, 25)),
    "TopMetal1": ((126, 0), (126, 25)),
    "TopMetal2": ((134, 0), (134, 25)),
}
USES = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "OUT": ("OUTPUT", "SIGNAL")}

# DETECTOR WINDOW
NWELL = (31, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
WINDOW = 60.0            # um, least side of a detector NWell, as the layout check takes it
# The window's Metal1 obstruction keeps M1.b from the PD pin, so the pin is never under an obstruction.
PIN_GAP = 0.18           # um


class LefError(Exception):
    pass


def read_top(gds, cell):
    try:
        layout = gds_file.read(gds)
    except gds_file.GdsError as error:
        raise LefError(str(error)) from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{gds} holds no cell {cell}")
    return layout, top


def rectangles(region, layer, gds):
    boxes = []
    for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise LefError(f"{gds} has a non-Manhattan shape on {layer} at {piece.bbox()}")
        boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def detector_windows(layout, top):
    """NWell shapes of at least WINDOW square that hold no gate, each as a region."""
    def drawn(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    side = round(WINDOW / layout.dbu)
    centres = db.Region()
    for gate in (drawn(ACTIV) & drawn(GATPOLY)).each():
        centres.insert(db.Box(gate.bbox().center(), gate.bbox().center()).enlarged(1, 1))
    found = []
    for polygon in drawn(NWELL).merged().each():
        box = polygon.bbox()
        if box.width() >= side and box.height() >= side and db.Region(polygon).interacting(centres).is_empty():
            found.append(db.Region(polygon))
    return sorted(found, key=lambda region: (region.bbox().bottom, region.bbox().left))


def abstract(gds=GDS, cell=CELL, ports=PORTS, windows=1):
    """Pins, obstructions and size of one cell, in database units, with the lower left corner at 0, 0.
    Every detector window is an obstruction on every metal, less the Metal1 pins and their gap."""
    layout, top = read_top(gds, cell)
    bbox = top.bbox()
    if bbox.empty():
        raise LefError(f"{gds}: cell {cell} is empty")
    shift = db.Trans(-bbox.left, -bbox.bottom)
    pins = {port: [] for port in ports}
    obstructions = []

    # A pixel abstract without its window would let a router cross the detector, and make does not run
    # the layout check, so a wrong count stops here.
    found = [region.transformed(shift) for region in detector_windows(layout, top)]
    if len(found) != windows:
        raise LefError(f"{gds}: {cell} holds {len(found)} detector windows (NWell of at least {WINDOW:g} um "
                       f"square with no device), not {windows}")
    cover = db.Region()
    for region in found:
        cover += region

    for layer, (drawing, text) in METALS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*drawing))).merged().transformed(shift)
        labelled = {}
        for shape in top.shapes(layout.layer(*text)).each():
            if not shape.is_text():
                continue
            name = shape.text_string
            if name not in pins:
                raise LefError(f"{gds}: label {name!r} on {layer} is not a port of {cell} ({' '.join(ports)})")
            point = shift * shape.text_pos
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            under = metal.interacting(probe)
            if under.is_empty():
                raise LefError(f"{gds}: label {name} on {layer} at {point.to_dtype(layout.dbu)} um lies on no {layer}")
            labelled[name] = labelled.get(name, db.Region()) + under

        pinned = db.Region()
        for name, region in labelled.items():
            region.merge()
            if not (pinned & region).is_empty():
                raise LefError(f"{gds}: label {name} shares a {layer} shape with another port")
            pins[name].append((layer, rectangles(region, layer, gds)))
            pinned += region
        rest = metal - pinned
        blocked = cover - pinned.sized(round(PIN_GAP / layout.dbu)) if layer == "Metal1" else cover
        if not (rest.is_empty() and blocked.is_empty()):
            obstructions.append((layer, rectangles(blocked, layer, gds) + rectangles(rest, layer, gds)))

    missing = [port for port in ports if not pins[port]]
    if missing:
        raise LefError(f"{gds}: no label on metal for port {', '.join(missing)} of {cell}")
    return {"cell": cell, "dbu": layout.dbu, "origin": (-bbox.left, -bbox.bottom),
            "size": (bbox.width(), bbox.height()), "pins": pins, "obstructions": obstructions,
            "windows": [region.bbox() for region in found]}


def rect_lines(boxes, dbu, indent):
    return [f"{indent}RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"
            for box in boxes]


def text(gds=GDS, cell=CELL, ports=PORTS, windows=1):
    cut = abstract(gds, cell, ports, windows)
    dbu = cut["dbu"]
    name = cut["cell"]
    lines = [
        f"# {name}, generated by dapsim.views from {Path(gds).name}; edit the generator, not this file",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  ORIGIN {cut['origin'][0] * dbu:.3f} {cut['origin'][1] * dbu:.3f} ;",
        f"  SIZE {cut['size'][0] * dbu:.3f} BY {cut['size'][1] * dbu:.3f} ;",
        "  SYMMETRY X Y ;",
    ]

    for port in ports:
        direction, use = USES.get(port, ("INPUT", "SIGNAL"))
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        lines.append("    PORT")
        for layer, boxes in cut["pins"][port]:
            lines.append(f"      LAYER {layer} ;")
            lines += rect_lines(boxes, dbu, "        ")
        lines += ["    END", f"  END {port}"]

    if cut["obstructions"]:
        lines.append("  OBS")
        for layer, boxes in cut["obstructions"]:
            lines.append(f"    LAYER {layer} ;")
            lines += rect_lines(boxes, dbu, "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
