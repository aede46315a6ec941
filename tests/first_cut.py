from pathlib import Path

from dapsim.pixel import cells

FILE = Path(__file__).resolve().parent / "cases" / "first_cut_sizes.json"


def sizes():
    """A fresh copy of the first-cut sizes, read through the same loader as the sizing step's file."""
    return cells.load_sizes(FILE)
