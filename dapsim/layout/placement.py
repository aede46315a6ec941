from dataclasses import dataclass

import klayout.db as db

from . import devices
from .devices import DBU, LayoutError

TERMINALS = ("s", "d", "g")


@dataclass
class Placed:
    device: object
    unit: devices.Unit
    origin: db.Point         # the unit's Activ corner in the parent, nm

    def pin(self, terminal):
        return self.unit.pins[terminal].moved(db.Vector(self.origin.x, self.origin.y))

    def frame(self):
        return self.unit.frame.moved(db.Vector(self.origin.x, self.origin.y))

    def gate_centre(self):
        width, length = round(self.unit.w * 1000), round(self.unit.l * 1000)
        return db.DPoint((self.origin.x + width / 2) * DBU,
                         (self.origin.y + devices.SOURCE_DRAIN + length / 2) * DBU)


def check_row(name, row):
    """A row is symmetric in its roles (A a diode or one side, B and C outputs or the other side, D a dummy)
    and ends in dummies. A row of series stacks may hold no A."""
    roles = "".join(device.role for device in row)
    if roles != roles[::-1] or set(roles) - set("ABCD") or roles[0] != "D" or set(roles) == {"D"}:
        raise LayoutError(f"row {name} has roles {roles}, not a symmetric pattern such as DBBABBD")
    first = row[0]
    for device in row:
        if (device.kind, device.w, device.l) != (first.kind, first.w, first.l):
            raise LayoutError(f"row {name}: {device.name} is {device.kind} {device.w}/{device.l}, "
                              f"unlike {first.name} {first.kind} {first.w}/{first.l}")
        if device.role == "D" and len({device.d, device.g, device.s, device.b}) != 1:
            raise LayoutError(f"dummy {device.name} is not tied to one rail: "
                              f"d={device.d} g={device.g} s={device.s} b={device.b}")


def place_rows(layout, cell, rows, offset=(0, 0), beside=()):
    """Place rows ({name: [devices]}) bottom to top from offset (x, y in nm), each centred on the first,
    frames abutting. A row named in beside goes on the line of the row before it, right of its last frame."""
    placed, bottom, centre, line = [], offset[1], None, None
    for name, row in rows.items():
        check_row(name, row)
        unit = devices.mos_unit(layout, row[0].kind, row[0].w, row[0].l)
        pitch = unit.frame.width()
        width = pitch * len(row)
        if name in beside:
            if line is None:
                raise LayoutError(f"row {name} is to go beside the row before it, but it comes first")
            left, base = line
        else:
            if centre is None:
                centre = offset[0] + width // 2
            left, base = devices.snap(centre - width // 2), bottom
        y = base - unit.frame.bottom
        for index, device in enumerate(row):
            origin = db.Point(left + index * pitch - unit.frame.left, y)
            cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(db.Vector(origin.x, origin.y))))
            placed.append(Placed(device, unit, origin))
        line = (left + width, base)
        bottom = max(bottom, base + unit.frame.height())
    return placed


def extent(placed):
    frame = db.Box()
    for item in placed:
        frame += item.frame()
    return frame


def centroid(placed, role):
    """Mean gate centre (um) of the units with a role, over every row."""
    points = [item.gate_centre() for item in placed if item.device.role == role]
    if not points:
        raise LayoutError(f"no unit has role {role}")
    return db.DPoint(sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))


def nets(placed):
    """Metal1 pins of every terminal, by net: {net: [("Metal1", DBox)]}."""
    found = {}
    for item in placed:
        for terminal in TERMINALS:
            net = getattr(item.device, terminal)
            found.setdefault(net, []).append(("Metal1", devices.to_um(item.pin(terminal))))
    return found
