import math
from dataclasses import dataclass

import klayout.db as db

DBU = 0.001
GRID = 5                 # nm

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Activ.nofill": (1, 23),
    "GatPoly.nofill": (5, 23),
    "Metal1.nofill": (8, 23),
    "Metal2.nofill": (10, 23),
    "Metal3.nofill": (30, 23),
    "Metal4.nofill": (50, 23),
    "Metal5.nofill": (67, 23),
    "TopMetal1.nofill": (126, 23),
    "TopMetal2.nofill": (134, 23),
}
NOFILL = tuple(name for name in LAYERS if name.endswith(".nofill"))   # fill exclusion, named as in sg13g2.lyp
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
METALS = ("Metal1", "Metal2", "Metal3")   # routing metals; Metal4 carries only the pixel's rails
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2"}

# RULES (nm)
ACTIV_MIN = 150          # Act.a
GATE_MIN = 130           # Gat.a
CONT = 160               # Cnt.a
CONT_SPACE = 180         # Cnt.b
ACTIV_ENCLOSE_CONT = 70  # Cnt.c
POLY_ENCLOSE_CONT = 70   # Cnt.d
POLY_CONT_TO_ACTIV = 140 # Cnt.e
CONT_TO_GATE = 110       # Cnt.f
GATE_ENDCAP = 180        # Gat.c
POLY_TO_ACTIV = 70       # Gat.d
M1_SPACE = 180           # M1.b
M1_ENDCAP = 50           # M1.c1
PSD_ENCLOSE_ACTIV = 180  # pSD.c
PSD_ENCLOSE_GATE = 300   # pSD.i
PSD_TIE_ENCLOSE = 60     # pSD.c1 is 30, doubled so the ring's pSD is 0.42 um wide (pSD.a)
VIA = 190                # V1.a, Vn.a
VIA_ENDCAP = 50          # V1.c1, Mn.c1
METAL_AREA = {"Metal1": 90000, "Metal2": 144000, "Metal3": 144000}   # M1.d, Mn.d in nm2

STRIP = CONT + 2 * ACTIV_ENCLOSE_CONT          # narrowest contacted Activ
SOURCE_DRAIN = ACTIV_ENCLOSE_CONT + CONT + CONT_TO_GATE
FRAME_MARGIN = 150       # half the poly gap between abutted units, above Gat.b

# Gate contacts sit further from the Activ than Cnt.e asks, so the gate Metal1 clears the
# source and drain strips by M1.b whatever the gate length.
GATE_CONT_GAP = max(POLY_CONT_TO_ACTIV, M1_SPACE + M1_ENDCAP)
FRAME_ROW_MARGIN = 200


class LayoutError(ValueError):
    pass


def nm(value_um, what="value"):
    """A length in um as whole nm on the 5 nm grid."""
    try:
        value = float(value_um)
    except (TypeError, ValueError):
        raise LayoutError(f"{what} {value_um!r} is not a number") from None
    count = round(value * 1000)
    if abs(count - value * 1000) > 1e-6 or count % GRID:
        raise LayoutError(f"{what} {value_um!r} um is off the 5 nm grid")
    return count


def snap(value):
    return (int(value) // GRID) * GRID


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def insert(layout, cell, name, shape):
    cell.shapes(layer(layout, name)).insert(shape)
    return shape


def box(layout, cell, name, left, bottom, right, top):
    return insert(layout, cell, name, db.Box(int(left), int(bottom), int(right), int(top)))


def to_um(shape):
    return db.DBox(shape.left * DBU, shape.bottom * DBU, shape.right * DBU, shape.top * DBU)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


# CONTACTS AND VIAS

def cut_positions(start, stop, cut, space, inset):
    """Lower edges of as many cuts as fit in [start, stop], kept inset from both ends and centred."""
    room = stop - start - 2 * inset
    if room < cut:
        return []
    count = (room - cut) // (cut + space) + 1
    used = count * cut + (count - 1) * space
    first = start + inset + snap((room - used) // 2)
    return [first + index * (cut + space) for index in range(count)]


def contact_row(layout, cell, area, inset=ACTIV_ENCLOSE_CONT):
    """Contacts along the long side of the Activ box area."""
    horizontal = area.width() >= area.height()
    if horizontal:
        along = cut_positions(area.left, area.right, CONT, CONT_SPACE, inset)
        across = cut_positions(area.bottom, area.top, CONT, CONT_SPACE, ACTIV_ENCLOSE_CONT)
    else:
        along = cut_positions(area.bottom, area.top, CONT, CONT_SPACE, inset)
        across = cut_positions(area.left, area.right, CONT, CONT_SPACE, ACTIV_ENCLOSE_CONT)
    if not along or not across:
        raise LayoutError(f"no contact fits in {to_um(area)}")
    for position in along:
        for offset in across:
            x, y = (position, offset) if horizontal else (offset, position)
            box(layout, cell, "Cont", x, y, x + CONT, y + CONT)
    return along, across


def via_stack(layout, cell, center, bottom="Metal1", top="Metal2"):
    """One cut on each level from bottom to top, centred on center (um), with pads that meet the area rules."""
    order = METALS.index(bottom), METALS.index(top)
    if order[0] >= order[1]:
        raise LayoutError(f"via stack from {bottom} to {top} goes nowhere")
    x, y = snap(round(center.x / DBU)), snap(round(center.y / DBU))
    half_cut = VIA // 2
    for index in range(order[0], order[1] + 1):
        metal = METALS[index]
        half = max(VIA // 2 + VIA_ENDCAP, math.ceil(METAL_AREA[metal] ** 0.5 / (2 * GRID)) * GRID)
        box(layout, cell, metal, x - half, y - half, x + half, y + half)
        if index < order[1]:
            cut = VIAS[(metal, METALS[index + 1])]
            box(layout, cell, cut, x - half_cut, y - half_cut, x - half_cut + VIA, y - half_cut + VIA)
    return db.DPoint(x * DBU, y * DBU)


def tie_strip(layout, cell, kind, area, inset=ACTIV_ENCLOSE_CONT):
    """A contacted tie over the Activ box area: ptap (pSD, to the substrate) or ntap (no pSD, to the n-well)."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"tie kind {kind!r} is neither ptap nor ntap")
    if min(area.width(), area.height()) < STRIP:
        raise LayoutError(f"tie {to_um(area)} is narrower than {STRIP * DBU:.2f} um")
    box(layout, cell, "Activ", area.left, area.bottom, area.right, area.top)
    contact_row(layout, cell, area, inset)
    box(layout, cell, "Metal1", area.left, area.bottom, area.right, area.top)
    if kind == "ptap":
        implant = area.enlarged(PSD_TIE_ENCLOSE, PSD_TIE_ENCLOSE)
        box(layout, cell, "pSD", implant.left, implant.bottom, implant.right, implant.top)
    return area


# MOS UNIT

@dataclass
class Unit:
    """One drawn transistor: its cell, Metal1 pins s, d and g, and the frame that abuts its neighbours (nm)."""
    cell: db.Cell
    kind: str
    w: float
    l: float
    pins: dict
    frame: db.Box


def check_unit(kind, w, l):
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"kind {kind!r} is neither nmos nor pmos")
    width, length = nm(w, "w"), nm(l, "l")
    if width < STRIP:
        raise LayoutError(f"w={w} um is below {STRIP * DBU:.2f} um, the narrowest Activ that holds a contact "
                          f"(kit minimum {ACTIV_MIN * DBU:.2f} um, Cnt.a with Cnt.c)")
    if length < GATE_MIN:
        raise LayoutError(f"l={l} um is below the kit minimum of {GATE_MIN * DBU:.2f} um (Gat.a)")
    return width, length


def unit_name(kind, width, length):
    return f"dap_{kind}_w{width / 1000:g}_l{length / 1000:g}".replace(".", "p")


def _plan(width, length):
    """The unit's boxes in nm, with the Activ corner at the origin."""
    height = length + 2 * SOURCE_DRAIN
    poly_left = -(GATE_CONT_GAP + CONT + POLY_ENCLOSE_CONT)

    # Short gates get a taller poly pad off the Activ so one contact fits (Cnt.d, Gat.d).
    pad_height = CONT + 2 * POLY_ENCLOSE_CONT
    pad_bottom = min(SOURCE_DRAIN, snap(SOURCE_DRAIN + length // 2 - pad_height // 2))
    pad_top = max(SOURCE_DRAIN + length, pad_bottom + pad_height)

    cont_left = -(GATE_CONT_GAP + CONT)
    rows = cut_positions(pad_bottom, pad_top, CONT, CONT_SPACE, POLY_ENCLOSE_CONT)
    gate_metal = db.Box(cont_left - M1_ENDCAP, rows[0] - M1_ENDCAP, cont_left + CONT + M1_ENDCAP, rows[-1] + CONT + M1_ENDCAP)
    short = math.ceil(METAL_AREA["Metal1"] / gate_metal.width() / (2 * GRID)) * 2 * GRID - gate_metal.height()
    if short > 0:
        gate_metal = gate_metal.enlarged(0, short // 2)
    return {
        "activ": db.Box(0, 0, width, height),
        "gate": db.Box(poly_left, SOURCE_DRAIN, width + GATE_ENDCAP, SOURCE_DRAIN + length),
        "pad": db.Box(poly_left, pad_bottom, -POLY_TO_ACTIV, pad_top),
        "gate_cuts": [db.Box(cont_left, y, cont_left + CONT, y + CONT) for y in rows],
        "g": gate_metal,
        "s": db.Box(0, 0, width, STRIP),
        "d": db.Box(0, height - STRIP, width, height),
        "frame": db.Box(poly_left - FRAME_MARGIN, -FRAME_ROW_MARGIN,
                        width + GATE_ENDCAP + FRAME_MARGIN, height + FRAME_ROW_MARGIN),
    }


def mos_unit(layout, kind, w, l):
    """A single-finger transistor with its gate running horizontally, source below and drain above."""
    width, length = check_unit(kind, w, l)
    plan = _plan(width, length)
    name = unit_name(kind, width, length)
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        _draw(layout, cell, kind, plan)
    return Unit(cell, kind, float(w), float(l), {terminal: plan[terminal] for terminal in "sdg"}, plan["frame"])


def _draw(layout, cell, kind, plan):
    # diffusion and gate
    insert(layout, cell, "Activ", plan["activ"])
    insert(layout, cell, "GatPoly", plan["gate"])
    insert(layout, cell, "GatPoly", plan["pad"])
    for cut in plan["gate_cuts"]:
        insert(layout, cell, "Cont", cut)
    insert(layout, cell, "Metal1", plan["g"])

    # source and drain strips
    for terminal in "sd":
        contact_row(layout, cell, plan[terminal])
        insert(layout, cell, "Metal1", plan[terminal])

    # The implant covers the whole frame, so that the rows of a PMOS cell with two rows share one pSD
    # instead of leaving a 40 nm gap between them (pSD.b).
    if kind == "pmos":
        activ, frame = plan["activ"], plan["frame"]
        reach = max(PSD_ENCLOSE_ACTIV, PSD_ENCLOSE_GATE - SOURCE_DRAIN)
        insert(layout, cell, "pSD", db.Box(frame.left, min(frame.bottom, -reach), frame.right,
                                           max(frame.top, activ.top + reach)))
