import json

from dapsim import kit

LANDED = kit.ROOT / "build" / "sizing" / "sizes.json"

# UNIT CHANGES (W, L in um) against the landed sizes
VARIANTS = {
    "landed": {},
    "moderate": {"p1": (2.0, 6.0), "p3": (8.0, 4.0)},
    "limit": {"p1": (3.0, 4.0), "p3": (8.0, 4.0)},
    "narrow": {"p1": (1.0, 8.0), "p3": (8.0, 4.0)},
}


def sizes_of(variant):
    sizes = json.loads(LANDED.read_text())["units"]
    for key, (width, length) in VARIANTS[variant].items():
        sizes[key] = {"w": width, "l": length}
    return sizes
