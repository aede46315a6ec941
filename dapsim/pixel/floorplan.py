from dataclasses import dataclass

import klayout.db as db

from ..layout import devices
from ..layout.devices import LayoutError

PITCH = 500              # routing grid, nm
WINDOW = 60000           # side of the detector NWell
NWELL_ENCLOSE_TIE = 240  # NW.e
EDGE = 1000              # cell edge to anything but the rails, so abutted wells keep NW.b1 (1.8 um)
GAP = 2000               # between children, above NW.b1
WINDOW_GAP = 3000        # window to the children below it, with room for the PD tab
RAIL_GAP = 2000          # rails to the children above them
RAIL = 800               # width of every rail on Metal3 and Metal4
RAIL_SPACE = 500
RAIL_EDGE = 300          # rail to the cell edge that it runs along
RAILS = ("VREF", "VBP", "VDD", "VSS")   # Metal3 from the bottom edge up, Metal4 from the right edge in
RAILS_TOP = RAIL_EDGE + len(RAILS) * RAIL + (len(RAILS) - 1) * RAIL_SPACE
VIA_SPACE = 220          # Vn.b
TAB = 1500               # PD Metal1 below the window
EDGE_PIN = 1000          # an edge pin's reach into the cell, from the edge to its routing node
EDGE_PIN_WIDTH = 380     # Mn.d

# FLOORPLAN
# Mirror 1's follower comes last, so that it takes the lowest row, next to the channel that carries its G
# and IN nets to mirror 1 and to the PD tab.
BESIDE = ("dap_comp_pair", "dap_comp_load", "dap_load", "dap_comp_bias", "dap_m1_follower")   # rows right of the window, top down
BELOW = ("dap_mirror_p3", "dap_mirror_n2", "dap_mirror_p1", "dap_m2_pair")   # columns under the window
# The pair sits over its mirror load with the X and Y pads of the two cells on one axis, so that the
# router can run the matched nets x and y as two equal straight drops.
MATCHED = ("dap_comp_pair", "dap_comp_load", ("X", "Y"))


def grid_up(value):
    return -(-int(value) // PITCH) * PITCH


def grid_down(value):
    return int(value) // PITCH * PITCH


def grid_near(value):
    return round(value / PITCH) * PITCH


@dataclass
class Block:
    """Children that move together: {cell: shift inside the block} and their joint extent (nm)."""
    shifts: dict
    box: db.Box


@dataclass
class Plan:
    shifts: dict             # {cell: db.Vector}
    window: db.Box           # the detector NWell
    width: int
    height: int
    channel: tuple           # bottom and top of the free band between the lower children and the window


def _stacked(children, upper, lower, ports):
    upper_box, upper_ports = children[upper]
    lower_box, lower_ports = children[lower]
    missing = [f"{cell}.{port}" for cell, found in ((upper, upper_ports), (lower, lower_ports))
               for port in ports if found.get(port, (None, None))[1] is None]
    if missing:
        raise LayoutError(f"matched ports {', '.join(missing)} have no labelled shape")

    def middle(found):
        return sum(found[port][1].center().x for port in ports) / len(ports)

    shift = db.Vector(grid_near(middle(lower_ports) - middle(upper_ports)), grid_up(lower_box.top + GAP - upper_box.bottom))
    return Block({lower: db.Vector(0, 0), upper: shift}, lower_box + upper_box.moved(shift))


def _place(block, left, bottom=None, top=None):
    """The block's shift that puts its extent at left and at bottom (or under top), never nearer than asked."""
    x = grid_up(left - block.box.left)
    y = grid_up(bottom - block.box.bottom) if top is None else grid_down(top - block.box.top)
    return db.Vector(x, y)


def floorplan(children):
    """Place the children ({cell: (extent, ports)} in nm, ports as from port_shapes) around the window.
    The cells of BELOW go in columns under the window, widest first, with a narrower one stacked at the
    right end of a wider one, next to the column that follows. Those of BESIDE go in rows to its right."""
    expected = set(BESIDE) | set(BELOW)
    if set(children) != expected:
        raise LayoutError(f"the pixel floorplan places {', '.join(sorted(expected))}, "
                          f"not {', '.join(sorted(children))}")
    upper, lower, ports = MATCHED
    beside = [_stacked(children, upper, lower, ports)]
    beside += [Block({name: db.Vector(0, 0)}, children[name][0]) for name in BESIDE if name not in (upper, lower)]
    below = [Block({name: db.Vector(0, 0)}, children[name][0]) for name in BELOW]
    moves = []

    # columns under the window
    bottom = RAILS_TOP + RAIL_GAP
    height = max(block.box.height() for block in below)
    columns = []                                  # [left, width, top]
    for block in sorted(below, key=lambda item: -item.box.width()):
        for column in columns:
            # A pitch to spare keeps the block inside the column when it drops to the grid.
            if block.box.width() + PITCH <= column[1] and column[2] + GAP + block.box.height() <= bottom + height:
                shift = db.Vector(grid_down(column[0] + column[1] - block.box.right),
                                  grid_up(column[2] + GAP - block.box.bottom))
                column[2] = block.box.moved(shift).top
                break
        else:
            left = max((column[0] + column[1] for column in columns), default=EDGE - GAP) + GAP
            shift = _place(block, left, bottom=bottom)
            placed = block.box.moved(shift)
            columns.append([placed.left, placed.width(), placed.top])
        moves.append((block, shift))
    lower_top = max(block.box.moved(shift).top for block, shift in moves)
    lower_right = max(block.box.moved(shift).right for block, shift in moves)

    # rows right of the window
    window_bottom = lower_top + WINDOW_GAP
    left = EDGE + WINDOW + GAP
    room = max(max(block.box.width() for block in beside), lower_right - left)
    rows = [[]]
    for block in beside:
        used = sum(item.box.width() for item in rows[-1]) + GAP * len(rows[-1])
        if rows[-1] and used + block.box.width() > room:
            rows.append([])
        rows[-1].append(block)
    # Each row may drop by up to a pitch to reach the grid, so the rows get that much room.
    span = sum(max(item.box.height() for item in row) + PITCH for row in rows) + GAP * (len(rows) - 1)
    top = window_bottom + max(WINDOW, span)
    for row in rows:
        cursor, lowest = left, top
        for block in row:
            shift = _place(block, cursor, top=top)
            placed = block.box.moved(shift)
            cursor, lowest = placed.right + GAP, min(lowest, placed.bottom)
            moves.append((block, shift))
        top = lowest - GAP

    shifts = {name: shift + inner for block, shift in moves for name, inner in block.shifts.items()}
    extent = db.Box()
    for block, shift in moves:
        extent += block.box.moved(shift)
    window = db.Box(EDGE, window_bottom, EDGE + WINDOW, window_bottom + WINDOW)
    extent += window
    # The Metal4 rails along the right edge keep off the children, as the Metal3 rails do at the bottom,
    # so that no matched row has a rail over some of its units only.
    width = grid_up(extent.right + RAILS_TOP + RAIL_GAP)
    return Plan(shifts, window, width, grid_up(extent.top + EDGE), (lower_top, window_bottom))


# WINDOW

@dataclass
class Window:
    well: db.Box
    strip: db.Box            # tie Activ along the bottom edge, inside the well
    pin: db.Box              # the PD tab's Metal1 below the well


def window(layout, cell, well, tab_x):
    """The detector NWell with a contacted n+ tie along its bottom edge. Its only metal is the tie's own
    Metal1 and a tab at tab_x that leaves the well downwards, where PD is wired. Every fill-exclusion
    layer covers the well, so that a chip-level filler leaves the photodiode clear."""
    if well.width() != WINDOW or well.height() != WINDOW:
        raise LayoutError(f"window {devices.to_um(well)} is not {WINDOW / 1000:g} um square")
    devices.box(layout, cell, "NWell", well.left, well.bottom, well.right, well.top)
    for name in devices.NOFILL:
        devices.box(layout, cell, name, well.left, well.bottom, well.right, well.top)
    strip = db.Box(well.left + NWELL_ENCLOSE_TIE, well.bottom + NWELL_ENCLOSE_TIE,
                   well.right - NWELL_ENCLOSE_TIE, well.bottom + NWELL_ENCLOSE_TIE + devices.STRIP)
    devices.tie_strip(layout, cell, "ntap", strip)
    half = devices.STRIP // 2
    if not strip.left + half <= tab_x <= strip.right - half:
        raise LayoutError(f"PD tab at x={tab_x / 1000:g} um misses the window's tie")
    devices.box(layout, cell, "Metal1", tab_x - half, well.bottom - TAB, tab_x + half, strip.top)
    return Window(well, strip, db.Box(tab_x - half, well.bottom - TAB, tab_x + half, well.bottom))


def tab_position(well, x):
    """The grid column nearest x on which the PD tab still lands on the tie, a micron in from its ends."""
    inner = NWELL_ENCLOSE_TIE + PITCH + devices.STRIP
    return min(max(grid_near(x), grid_up(well.left + inner)), grid_down(well.right - inner))


# RAILS AND EDGE PINS

def outside(width, height, reach=2 * PITCH):
    """Four boxes around the cell, which keep every route inside its edges."""
    return [db.Box(-reach, -reach, 0, height + reach), db.Box(width, -reach, width + reach, height + reach),
            db.Box(0, -reach, width, 0), db.Box(0, height, width, height + reach)]


def rails(layout, cell, width, height):
    """Full-length rails that abut a neighbour's: Metal3 along the bottom edge and Metal4 along the right
    edge, joined by Via3 where a net meets itself. Returns {net: (Metal3 rail, Metal4 rail)}."""
    found = {}
    for index, net in enumerate(RAILS):
        bottom = RAIL_EDGE + index * (RAIL + RAIL_SPACE)
        rail = devices.box(layout, cell, "Metal3", 0, bottom, width, bottom + RAIL)
        right = width - RAIL_EDGE - index * (RAIL + RAIL_SPACE)
        found[net] = (rail, devices.box(layout, cell, "Metal4", right - RAIL, 0, right, height))
        _via3(layout, cell, db.Box(right - RAIL, bottom, right, bottom + RAIL))
    return found


def _via3(layout, cell, crossing):
    """Two by two Via3 cuts centred in the crossing of two rails."""
    pitch = devices.VIA + VIA_SPACE
    span = 2 * devices.VIA + VIA_SPACE
    left = crossing.left + devices.snap((crossing.width() - span) // 2)
    bottom = crossing.bottom + devices.snap((crossing.height() - span) // 2)
    for dx in (0, pitch):
        for dy in (0, pitch):
            devices.box(layout, cell, "Via3", left + dx, bottom + dy, left + dx + devices.VIA, bottom + dy + devices.VIA)


def edge_pin(layout, cell, width, y):
    """A Metal2 bar from the routing node EDGE_PIN inside the right edge out to the edge, at height y."""
    half = EDGE_PIN_WIDTH // 2
    return devices.box(layout, cell, "Metal2", width - EDGE_PIN - half, y - half, width, y + half)
