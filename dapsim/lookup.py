import numpy as np
from scipy.optimize import brentq

NAMES = {"ID": "id", "GM": "gm", "GDS": "gds", "GMB": "gmb", "CGG": "cgg", "CGS": "cgs", "CGD": "cgd",
         "VTH": "vth"}


class QueryError(ValueError):
    pass


# INTERPOLATION
def weights(axis, value):
    """Indices and Lagrange weights of the four grid points nearest each value (three on a short axis)."""
    count = min(4, len(axis))
    first = np.clip(np.searchsorted(axis, value) - count // 2, 0, len(axis) - count)
    indices = first[:, None] + np.arange(count)[None, :]
    nodes = axis[indices]
    same = np.eye(count, dtype=bool)
    above = np.where(same, 1.0, value[:, None, None] - nodes[:, None, :])
    below = np.where(same, 1.0, nodes[:, :, None] - nodes[:, None, :])
    return indices, np.prod(above / below, axis=2)


def fields(table):
    """The interpolated fields of a table, built once per table.

    ID and the capacitances are held per um of width, ID as log ID/W and the conductances as their ratio
    to ID, which are smooth through weak inversion. Widths and lengths are interpolated on their logs,
    where log ID/W is close to linear.
    """
    cached = table.__dict__.get("_fields")
    if cached is None:
        data = table.data
        width = table.widths[:, None, None, None, None]
        cached = {"ln_id_w": np.log(data["id"] / width), "gm_id": data["gm"] / data["id"],
                  "gds_id": data["gds"] / data["id"], "gmb_id": data["gmb"] / data["id"],
                  "cgg_w": data["cgg"] / width, "cgs_w": data["cgs"] / width, "cgd_w": data["cgd"] / width,
                  "vth": data["vth"]}
        table.__dict__["_fields"] = cached
    return cached


def stacked(table):
    """Every field in one array of (field, flat grid index), so one gather serves them all."""
    cached = table.__dict__.get("_stacked")
    if cached is None:
        names = list(fields(table))
        cached = (names, np.stack([fields(table)[name].ravel() for name in names]))
        table.__dict__["_stacked"] = cached
    return cached


def interpolate(table, W, L, VSB, VDS, VGS):
    axes = (np.log(table.widths), np.log(table.lengths), table.vsb, table.vds, table.vgs)
    picks = [weights(axis, value) for axis, value in zip(axes, (np.log(W), np.log(L), VSB, VDS, VGS))]
    count = len(picks)
    flat, weight = 0, 1.0
    for axis, (indices, factors) in enumerate(picks):
        shape = [indices.shape[0]] + [1] * count
        shape[axis + 1] = indices.shape[1]
        flat = flat * len(axes[axis]) + indices.reshape(shape)
        weight = weight * factors.reshape(shape)
    points = flat.shape[0]
    flat, weight = flat.reshape(points, -1), weight.reshape(points, -1)
    names, stack = stacked(table)
    values = np.einsum("fpk,pk->fp", stack[:, flat], weight)
    return dict(zip(names, values))


def check_range(table, W, L, VGS, VDS, VSB):
    for name, value, axis in (("W", W, table.widths), ("L", L, table.lengths), ("VGS", VGS, table.vgs),
                              ("VDS", VDS, table.vds), ("VSB", VSB, table.vsb)):
        value = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(value)):
            raise QueryError(f"{name} is not a finite number: {value}")
        low, high = float(axis[0]), float(axis[-1])
        outside = value[(value < low - 1e-12) | (value > high + 1e-12)]
        if outside.size:
            raise QueryError(f"{name} = {outside.flat[0]:g} is outside the table of {table.device} at "
                             f"{table.corner.name} ({low:g} to {high:g})")


def point(table, W, L, VGS, VDS, VSB):
    """Every quantity at the given bias and size of one finger, broadcast over array arguments."""
    check_range(table, W, L, VGS, VDS, VSB)
    arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (W, L, VGS, VDS, VSB)))
    W, L, VGS, VDS, VSB = arrays
    shape = L.shape
    flat = [np.clip(value.ravel(), axis[0], axis[-1]) for value, axis in
            ((W, table.widths), (L, table.lengths), (VSB, table.vsb), (VDS, table.vds), (VGS, table.vgs))]
    interpolated = {name: value.reshape(shape) for name, value in interpolate(table, *flat).items()}
    density = np.exp(interpolated["ln_id_w"])
    current = density * W
    return {"id": current, "gm": interpolated["gm_id"] * current, "gds": interpolated["gds_id"] * current,
            "gmb": interpolated["gmb_id"] * current, "cgg": interpolated["cgg_w"] * W,
            "cgs": interpolated["cgs_w"] * W, "cgd": interpolated["cgd_w"] * W, "vth": interpolated["vth"],
            "gm/id": interpolated["gm_id"], "gds/id": interpolated["gds_id"], "gmb/id": interpolated["gmb_id"],
            "id/w": density, "vgs": VGS, "w": W}


def evaluate(table, expression, values):
    """A quantity (ID) or a ratio of two (GM/ID, ID/W, GM/CGG) from a point() result."""
    expression = expression.upper().replace(" ", "")
    if expression in ("GM/ID", "GDS/ID", "GMB/ID", "ID/W"):
        return values[expression.lower()]
    parts = expression.split("/")
    if len(parts) > 2:
        raise QueryError(f"{expression!r} is not a quantity or a ratio of two")
    result = []
    for part in parts:
        if part == "W":
            result.append(values["w"])
        elif part == "VGS":
            result.append(values["vgs"])
        elif part in NAMES:
            result.append(values[NAMES[part]])
        else:
            raise QueryError(f"unknown quantity {part!r} in {expression!r}; known are "
                             f"{', '.join(list(NAMES) + ['VGS', 'W'])}")
    if len(result) == 1:
        return result[0]
    return result[0] / result[1]


def scalar(result, *arguments):
    if all(np.ndim(argument) == 0 for argument in arguments):
        return float(np.asarray(result).reshape(-1)[0])
    return result


# ENTRY POINT
def lookup(table, out, over=None, values=None, *, W, L, VDS, VSB=0.0, VGS=None):
    """gm/ID lookup in one table, for one finger of width W (W and L in um, ID/W in A/um).

    lookup(t, "ID", W=, L=, VGS=, VDS=, VSB=)            a quantity at a bias point
    lookup(t, "GM/ID", W=, L=, VGS=, VDS=, VSB=)         a ratio at a bias point
    lookup(t, "ID/W", "GM/ID", 20, W=, L=, VDS=, VSB=)   one ratio against another, VGS solved for
    """
    if over is None:
        if VGS is None:
            raise QueryError("a bias point needs VGS")
        if values is not None:
            raise QueryError("values are given only with a quantity to solve over")
        return scalar(evaluate(table, out, point(table, W, L, VGS, VDS, VSB)), W, L, VGS, VDS, VSB)

    if VGS is not None:
        raise QueryError(f"VGS is solved for from {over}, so it cannot be given as well")
    if values is None:
        raise QueryError(f"no values of {over} to solve for")
    targets = np.atleast_1d(np.asarray(values, dtype=float))
    gate = np.array([solve(table, over, target, W, L, VDS, VSB) for target in targets])
    result = evaluate(table, out, point(table, W, L, gate, VDS, VSB))
    return scalar(result, values) if np.ndim(values) == 0 else np.asarray(result)


def curve(table, expression, W, L, VDS, VSB):
    grid = table.vgs
    return grid, evaluate(table, expression, point(table, W, L, grid, VDS, VSB))


def solve(table, over, target, W, L, VDS, VSB):
    """The VGS at which a quantity or ratio equals the target.

    For gm/ID only the strong-inversion side of its maximum is searched. A target with no crossing or
    with more than one is refused.
    """
    check_range(table, W, L, table.vgs[0], VDS, VSB)
    grid, values = curve(table, over, W, L, VDS, VSB)
    label = f"{over} = {target:g} at W = {W:g} um, L = {L:g} um, VDS = {VDS:g} V, VSB = {VSB:g} V " \
            f"({table.device}, {table.corner.name})"
    if over.upper().replace(" ", "") == "GM/ID":
        peak = int(np.argmax(values))
        if target > values[peak]:
            raise QueryError(f"{label} is above the greatest gm/ID of {values[peak]:.4g} at VGS = {grid[peak]:g} V")
        grid, values = grid[peak:], values[peak:]
    difference = values - target
    crossings = [index for index in range(len(grid) - 1)
                 if difference[index] == 0 or difference[index] * difference[index + 1] < 0]
    if difference[-1] == 0:
        crossings.append(len(grid) - 1)
    if not crossings:
        raise QueryError(f"{label} is not reached on the table ({values.min():.4g} to {values.max():.4g})")
    if len(crossings) > 1:
        found = ", ".join(f"{grid[index]:g}" for index in crossings)
        raise QueryError(f"{label} is crossed {len(crossings)} times (near VGS = {found} V); no single answer")
    index = crossings[0]
    if difference[index] == 0:
        return float(grid[index])
    return float(brentq(lambda gate: evaluate(table, over, point(table, W, L, gate, VDS, VSB)) - target,
                        grid[index], grid[index + 1], xtol=1e-9))


# EXTREMES AND DIODES
def extremes(table, W, L, VDS, VSB=0.0, VGS=None):
    """The table rows of greatest and of least gm/ID over a VGS range (the whole sweep by default).

    Each row is a dict of every quantity at that VGS, at the given W, L, VDS and VSB.
    """
    low, high = (float(table.vgs[0]), float(table.vgs[-1])) if VGS is None else map(float, VGS)
    if low > high:
        raise QueryError(f"VGS range {low:g} to {high:g} is empty")
    check_range(table, W, L, [low, high], VDS, VSB)
    grid = table.vgs[(table.vgs >= low - 1e-12) & (table.vgs <= high + 1e-12)]
    if grid.size == 0:
        raise QueryError(f"VGS range {low:g} to {high:g} holds no row of the table")
    values = point(table, W, L, grid, VDS, VSB)
    ratio = values["gm/id"]

    def row(index):
        return {name: float(np.asarray(value)[index]) for name, value in values.items()}

    return row(int(np.argmax(ratio))), row(int(np.argmin(ratio)))


def diode_vgs(table, current, width, L, VSB=0.0):
    """The VGS of a diode-connected device (VDS = VGS) of the given width carrying the given current."""
    low = max(float(table.vgs[0]), float(table.vds[0]))
    high = min(float(table.vgs[-1]), float(table.vds[-1]))
    check_range(table, width, L, low, low, VSB)

    def error(gate):
        return np.log(lookup(table, "ID", W=width, L=L, VGS=gate, VDS=gate, VSB=VSB) / current)

    if error(low) > 0 or error(high) < 0:
        raise QueryError(f"a diode of {table.device} (W = {width:g} um, L = {L:g} um) cannot carry {current:g} A "
                         f"between VGS = {low:g} V and {high:g} V")
    return float(brentq(error, low, high, xtol=1e-9))
