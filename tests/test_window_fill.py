import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def fill():
    spec = importlib.util.spec_from_file_location("window_fill", ROOT / "scripts" / "window_fill.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawn(tmp_path, side=60000, boxes=(), top_cells=1):
    """A well of side nm at (10, 10) um and fill boxes [(layer, db.Box in nm)], written to a GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pixel")
    for index in range(1, top_cells):
        layout.create_cell(f"stray{index}")
    cell.shapes(layout.layer(31, 0)).insert(db.Box(10000, 10000, 10000 + side, 70000))
    for name, box in boxes:
        cell.shapes(layout.layer(name, 22)).insert(box)
    path = tmp_path / "pixel.gds"
    layout.write(str(path))
    return path


def test_share_of_each_layer_and_of_their_union(tmp_path, fill):
    path = drawn(tmp_path, boxes=[(8, db.Box(10000, 10000, 20000, 70000)), (1, db.Box(10000, 10000, 40000, 70000)),
                                  (1, db.Box(0, 0, 5000, 5000))])
    found = fill.shares(path)
    assert found["Metal1"] == pytest.approx(1 / 6) and found["Activ"] == pytest.approx(0.5)
    assert found["any"] == pytest.approx(0.5)
    assert found["Metal2"] == found["TopMetal2"] == 0


def test_fill_beside_the_window_is_not_counted(tmp_path, fill):
    found = fill.shares(drawn(tmp_path, boxes=[(10, db.Box(70000, 10000, 80000, 70000))]))
    assert found["any"] == 0


@pytest.mark.parametrize("side, words", [(60000, None), (59995, "no NWell window of 60 um square")])
def test_well_just_under_the_window_side_fails(tmp_path, fill, side, words):
    path = drawn(tmp_path, side=side)
    if words is None:
        assert fill.shares(path)["any"] == 0
    else:
        with pytest.raises(fill.FillError, match=words):
            fill.shares(path)


def test_missing_garbled_and_two_top_cells_fail(tmp_path, fill):
    with pytest.raises(fill.FillError, match="no such file"):
        fill.shares(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled stream")
    with pytest.raises(fill.FillError, match="unreadable GDS"):
        fill.shares(garbled)
    with pytest.raises(fill.FillError, match="2 top cells"):
        fill.shares(drawn(tmp_path, top_cells=2))


def test_command_fails_on_a_missing_gds(tmp_path, fill, capsys):
    assert fill.main([str(tmp_path / "absent.gds"), "--keep", str(tmp_path / "kept")]) == 1
    assert "window_fill:" in capsys.readouterr().err
