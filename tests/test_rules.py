import json
import math
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from dapsim import __main__ as command
from dapsim import rules
from dapsim.layout import devices

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
RULES = {rule.name: rule for rule in rules.WIDE_RULES}
NARROW = {"Metal1": 0.16, "Metal2": 0.20, "Metal5": 0.20, "TopMetal2": 2.0}    # M1.a, Mn.a, TM2.a
STEP = 0.01


def new_layout(top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell(top)
    return layout


def draw(layout, name, left, bottom, right, top, cell="top"):
    layout.cell(cell).shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(left, bottom, right, top))


def counts(layout):
    return {name: len(found) for name, found in rules.check_cell(layout, "top").items() if found}


def write(layout, path):
    layout.write(str(path))
    return path


# KIT NUMBERS

def test_layers_match_the_kit_layer_table():
    text = (KLAYOUT_TECH / "sg13g2.lyp").read_text()
    table = dict(re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+/\d+)</source>", text))
    for name, (number, datatype) in rules.LAYERS.items():
        assert table[name] == f"{number}/{datatype}", name


def test_layers_match_the_device_drawings():
    for name, pair in devices.LAYERS.items():
        if name in rules.LAYERS:
            assert rules.LAYERS[name] == pair, name


def test_rule_values_match_the_kit_drc_deck():
    values = json.loads((KLAYOUT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert values["LU_b"] == rules.LATCHUP_DISTANCE
    for rule in rules.WIDE_RULES:
        prefix, suffix = rule.name.split(".")
        if rule.metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            prefix = "Mn"
        key = f"{prefix}_{suffix}"
        assert (values[key], values[f"{key}_w"], values[f"{key}_cr"]) == (rule.space, rule.width, rule.run), rule.name


# LU.b

def tie(layout, left, right):
    draw(layout, "Activ", left, 0, right, 1)
    draw(layout, "pSD", left - 0.3, -0.3, right + 0.3, 1.3)


@pytest.mark.parametrize("distance, failing", [(19.9, False), (20.1, True)])
def test_latchup_straight(distance, failing):
    layout = new_layout()
    tie(layout, 0, 1)
    draw(layout, "Activ", 10, 0, 1 + distance, 1)
    found = rules.latchup_ties(layout, "top")
    assert bool(found) == failing
    if failing:
        assert len(found) == 1 and found[0].value == pytest.approx(distance, abs=0.002)
        assert found[0].box == pytest.approx((21, 0, 21.1, 1), abs=0.002)


@pytest.mark.parametrize("offset, failing", [(14.1, False), (14.2, True)])    # 19.94 um and 20.08 um
def test_latchup_diagonal_is_euclidean(offset, failing):
    layout = new_layout()
    tie(layout, 0, 1)
    draw(layout, "Activ", 10, 10, 1 + offset, 1 + offset)
    found = rules.latchup_ties(layout, "top")
    assert bool(found) == failing
    if failing:
        assert found[0].value == pytest.approx(offset * math.sqrt(2), abs=0.003)


@pytest.mark.parametrize("near_side", ["left", "right"])
@pytest.mark.parametrize("distance, failing", [(19.9, False), (20.1, True)])
def test_latchup_takes_the_nearer_tie(near_side, distance, failing):
    layout = new_layout()
    draw(layout, "Activ", 0, 0, 1, 1)
    near, far = (distance, 30.0)
    left, right = (near, far) if near_side == "left" else (far, near)
    tie(layout, 1 - left - 1, 1 - left)
    tie(layout, right, right + 1)
    found = rules.latchup_ties(layout, "top")
    assert bool(found) == failing
    if failing:
        assert found[0].value == pytest.approx(distance, abs=0.002)


def test_latchup_ignores_n_activ_in_nwell():
    layout = new_layout()
    tie(layout, 0, 1)
    draw(layout, "Activ", 30, 0, 31, 1)
    draw(layout, "NWell", 29, -1, 32, 2)
    assert rules.latchup_ties(layout, "top") == []


def test_latchup_tie_in_nwell_is_no_tie():
    layout = new_layout()
    tie(layout, 0, 1)
    draw(layout, "NWell", -1, -1, 2, 2)
    draw(layout, "Activ", 5, 0, 6, 1)
    found = rules.latchup_ties(layout, "top")
    assert len(found) == 1 and math.isinf(found[0].value)
    assert "no substrate tie" in str(found[0])


def test_latchup_flags_only_the_far_part_of_a_long_activ():
    layout = new_layout()
    tie(layout, 0, 1)
    draw(layout, "Activ", 2, 0, 40, 1)
    found = rules.latchup_ties(layout, "top")
    assert len(found) == 1
    assert found[0].box[0] == pytest.approx(21, abs=0.002) and found[0].value == pytest.approx(39, abs=0.002)


# WIDE METAL

def lines(name, width, run, space, wide_below=True, narrow=None):
    """A wide line and a second line beside it, overlapping over run."""
    rule = RULES[name]
    layout = new_layout()
    narrow = NARROW[rule.metal] if narrow is None else narrow
    draw(layout, rule.metal, 0, 0, rule.run + 4, width)
    bottom = width + space if wide_below else -space - narrow
    draw(layout, rule.metal, 1, bottom, 1 + run, bottom + narrow)
    return layout


CASES = [
    ("too close", +STEP, +STEP, -STEP, 1),
    ("narrower", -STEP, +STEP, -STEP, 0),
    ("exactly the width", 0, +STEP, -STEP, 0),
    ("shorter run", +STEP, -STEP, -STEP, 0),
    ("exactly the run", +STEP, 0, -STEP, 0),
    ("exactly the space", +STEP, +STEP, 0, 0),
    ("wider space", +STEP, +STEP, +STEP, 0),
]


@pytest.mark.parametrize("name", ["M1.e", "M1.f", "M2.e", "M2.f", "M5.e", "M5.f", "TM2.bR"])
@pytest.mark.parametrize("case, width, run, space, expected", CASES, ids=[case[0] for case in CASES])
@pytest.mark.parametrize("wide_below", [True, False], ids=["wide below", "wide above"])
def test_wide_metal_limits(name, case, width, run, space, expected, wide_below):
    rule = RULES[name]
    layout = lines(name, rule.width + width, rule.run + run, rule.space + space, wide_below)
    assert counts(layout) == ({name: 1} if expected else {})


@pytest.mark.parametrize("name", ["M1.e", "M2.f", "TM2.bR"])
def test_wide_metal_reports_space_and_run(name):
    rule = RULES[name]
    width, run, space = rule.width + STEP, rule.run + STEP, rule.space - STEP
    [violation] = rules.wide_metal(lines(name, width, run, space), "top", rule)
    assert violation.rule == name and violation.value == pytest.approx(space, abs=1e-6)
    assert violation.box == pytest.approx((1, width, 1 + run, width + space), abs=1e-6)


@pytest.mark.parametrize("name", ["M1.e", "M2.e", "M5.f", "TM2.bR"])
def test_two_wide_lines_are_one_violation(name):
    rule = RULES[name]
    layout = lines(name, rule.width + STEP, rule.run + STEP, rule.space - STEP, narrow=rule.width + STEP)
    assert counts(layout) == {name: 1}


def test_topmetal2_is_not_checked_in_ind():
    rule = RULES["TM2.bR"]
    layout = lines("TM2.bR", rule.width + STEP, rule.run + STEP, rule.space - STEP)
    draw(layout, "IND", -1, -5, rule.run + 5, 20)
    assert counts(layout) == {}


def test_ind_leaves_metal1_checked():
    rule = RULES["M1.e"]
    layout = lines("M1.e", rule.width + STEP, rule.run + STEP, rule.space - STEP)
    draw(layout, "IND", -1, -5, rule.run + 5, 20)
    assert counts(layout) == {"M1.e": 1}


def test_coarse_database_unit_fails():
    layout = new_layout()
    layout.dbu = 0.01
    draw(layout, "Metal2", 0, 0, 5, 1)
    with pytest.raises(rules.RulesError, match="database units"):
        rules.check_cell(layout, "top")


def test_empty_cell_fails():
    with pytest.raises(rules.RulesError, match="no shapes"):
        rules.check_cell(new_layout(), "top")


def test_unknown_cell_fails():
    with pytest.raises(rules.RulesError, match="no cell"):
        rules.check_cell(new_layout(), "other")


# COMMAND

def passing(path):
    layout = new_layout()
    tie(layout, 0, 1)
    draw(layout, "Activ", 5, 0, 6, 1)
    draw(layout, "Metal1", 0, 0, 5, 0.5)
    return write(layout, path)


def run(tmp_path, *paths):
    report = tmp_path / "report.txt"
    code = rules.main(["--report", str(report), *map(str, paths)])
    return code, report.read_text() if report.exists() else ""


def test_command_passes_a_clean_layout(tmp_path, capsys):
    code, report = run(tmp_path, passing(tmp_path / "good.gds"))
    assert code == 0
    assert report.splitlines() == ["top: " + ", ".join(f"{name} 0" for name in rules.RULE_NAMES), "RULES PASS"]
    assert report.splitlines()[0] in capsys.readouterr().out


def test_command_fails_on_a_violation(tmp_path):
    rule = RULES["M2.e"]
    path = write(lines("M2.e", rule.width + STEP, rule.run + STEP, rule.space - STEP), tmp_path / "bad.gds")
    code, report = run(tmp_path, path)
    assert code == 1
    assert "M2.e 1" in report and "M2.e at (1.000, 0.400, 2.010, 0.630) um: 0.230 um" in report
    assert report.splitlines()[-1] == "RULES FAIL"


def garbled(path):
    path.write_text("this is not a GDS file\n")
    return path


def truncated(path):
    data = passing(path).read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def two_tops(path):
    layout = new_layout()
    layout.create_cell("other")
    draw(layout, "Metal1", 0, 0, 1, 1)
    draw(layout, "Metal1", 0, 0, 1, 1, cell="other")
    return write(layout, path)


def no_top(path):
    return write(db.Layout(), path)


@pytest.mark.parametrize("make, words", [
    (lambda path: path, "does not exist"),
    (garbled, "cannot be read"),
    (truncated, "cannot be read"),
    (two_tops, "2 top cells (other, top), not one"),
    (no_top, "0 top cells"),
], ids=["missing", "garbled", "truncated", "two top cells", "no top cell"])
def test_command_fails_on_a_bad_file(tmp_path, capsys, make, words):
    bad = make(tmp_path / "bad.gds")
    code, report = run(tmp_path, passing(tmp_path / "good.gds"), bad)
    assert code == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and words in error[0] and "bad.gds" in error[0]
    assert report.splitlines()[0].startswith("top: LU.b 0")
    assert report.splitlines()[-1] == "RULES FAIL"


def test_command_without_gds_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rules, "GDS_DIR", tmp_path / "gds")
    assert rules.main(["--report", str(tmp_path / "report.txt")]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "no GDS" in error[0] and "make layout" in error[0]
    assert not (tmp_path / "report.txt").exists()


def test_command_reads_the_gds_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(rules, "GDS_DIR", tmp_path / "gds")
    (tmp_path / "gds").mkdir()
    passing(tmp_path / "gds" / "good.gds")
    assert run(tmp_path)[0] == 0


def test_command_refuses_an_unknown_argument(tmp_path):
    with pytest.raises(SystemExit, match="unknown argument '--fast'"):
        rules.main(["--fast", str(tmp_path / "good.gds")])


def test_command_refuses_another_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert command.main(["rules", "--report", str(tmp_path / "report.txt"), str(passing(tmp_path / "a.gds"))]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()
