import ast
import json
import math
import os
import shutil
import subprocess
import sys

import pytest

import first_cut
from dapsim import __main__ as command
from dapsim import kit
from dapsim.pixel import benches as netlist
from dapsim.pixel import cells, detector, layout, prediction


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Every step's build paths under an empty tmp folder."""
    root = tmp_path / "build"
    monkeypatch.setattr(cells, "SIZES_FILE", root / "sizing" / "sizes.json")
    monkeypatch.setattr(detector, "DETECTOR_FILE", root / "detector" / "detector.json")
    monkeypatch.setattr(netlist, "BUILT_DIR", root / "netlist")
    monkeypatch.setattr(layout, "GDS_DIR", root / "gds")
    monkeypatch.setattr(prediction, "PREDICTION_FILE", root / "sizing" / "prediction.json")
    monkeypatch.setattr(prediction, "RESULT_FILE", root / "prediction" / "prediction.json")
    return root


def write_sizes(root, sizes=None):
    path = root / "sizing" / "sizes.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generated_by": "tests", "units": sizes or first_cut.sizes()}))
    return path


def write_detector(root, sizes, cdet=2.6e-13):
    """A detector record with the inputs that the given sizes call for and a made-up capacitance, so that the
    steps after it can be run without the detector's ngspice runs."""
    inputs = detector.inputs(kit.read_corners(), sizes)
    result = {"generated_by": "tests", "inputs": inputs, "corners": {}, "bench_corner": "tt",
              "bench_capacitance": cdet}
    return detector.write(result, root / "detector" / "detector.json")


def refused(step, capsys, *names):
    """Runs a step that must refuse, and returns its one line on stderr."""
    assert command.main([step]) != 0
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    for name in names:
        assert name in lines[0]
    return lines[0]


# SIZES FILE

def test_first_cut_file_names_itself():
    text = first_cut.FILE.read_text()
    assert text.splitlines()[0].startswith('{"about": "First-cut unit sizes')
    assert set(first_cut.sizes()) == set(cells.UNITS)


def test_missing_sizes_name_the_step(tmp_path):
    with pytest.raises(cells.SizesError, match="sizes.json does not exist; run 'python3 -m dapsim size'"):
        cells.load_sizes(tmp_path / "sizes.json")


@pytest.mark.parametrize("text, words", [
    ("", "not valid JSON"),
    ('{"units": {"p1": ', "not valid JSON"),
    ("[1, 2]", "no table of units"),
    ('{"generated_by": "dapsim.sizing.pixel"}', "no table of units"),
    ('{"units": [1, 2]}', "no table of units"),
])
def test_garbled_sizes_fail(tmp_path, text, words):
    path = tmp_path / "sizes.json"
    path.write_text(text)
    with pytest.raises(cells.SizesError, match=words):
        cells.load_sizes(path)


@pytest.mark.parametrize("change, words", [
    (lambda units: units.pop("p3"), r"missing units \['p3'\]"),
    (lambda units: units.update(p4={"w": 1.0, "l": 1.0}), r"unknown units \['p4'\]"),
    (lambda units: units.update(p1={"w": 2.0}), "size of p1"),
    (lambda units: units.update(p1={"w": 2.0, "l": 8.0, "m": 4}), "size of p1"),
    (lambda units: units.update(n2={"w": "4", "l": 10.0}), "size of n2"),
    (lambda units: units.update(n2={"w": True, "l": 10.0}), "size of n2"),
    (lambda units: units.update(load={"w": 0.0, "l": 10.0}), "size of load"),
    (lambda units: units.update(load={"w": -4.0, "l": 10.0}), "size of load"),
    (lambda units: units.update(bias=[2.0, 10.0]), "size of bias"),
])
def test_sizes_without_a_good_unit_fail(tmp_path, change, words):
    units = first_cut.sizes()
    change(units)
    path = write_sizes(tmp_path, units)
    with pytest.raises(cells.SizesError, match=words):
        cells.load_sizes(path)


@pytest.mark.parametrize("width, good", [(0.0, False), (1e-9, True)])
def test_least_width_just_past_zero(tmp_path, width, good):
    units = first_cut.sizes()
    units["p3"]["w"] = width
    path = write_sizes(tmp_path, units)
    if good:
        assert cells.load_sizes(path)["p3"] == {"w": width, "l": 4.0}
    else:
        with pytest.raises(cells.SizesError, match="size of p3"):
            cells.load_sizes(path)


def test_cells_need_sizes():
    with pytest.raises(TypeError):
        cells.all_cells()


# REFUSALS

@pytest.mark.parametrize("step", ["detector", "netlist", "layout"])
def test_step_without_sizes_refuses(build, capsys, step):
    refused(step, capsys, "sizes.json does not exist", "python3 -m dapsim size")
    assert not build.exists()


@pytest.mark.parametrize("step", ["detector", "netlist", "layout"])
def test_step_with_garbled_sizes_refuses(build, capsys, step):
    path = write_sizes(build)
    path.write_text('{"units": {"p1": {"w": 2.0, "l": 8.0}}}')
    refused(step, capsys, "missing units", "python3 -m dapsim size")
    assert sorted(path.name for path in build.rglob("*") if path.is_file()) == ["sizes.json"]


def test_netlist_without_detector_refuses(build, capsys):
    write_sizes(build)
    refused("netlist", capsys, "detector.json does not exist", "python3 -m dapsim detector")
    assert not (build / "netlist").exists()


def test_netlist_with_garbled_detector_refuses(build, capsys):
    write_sizes(build)
    path = write_detector(build, first_cut.sizes())
    path.write_text(path.read_text()[:-20])
    refused("netlist", capsys, "garbled", "python3 -m dapsim detector")
    assert not (build / "netlist").exists()


@pytest.mark.parametrize("unit, size, key", [("p1", {"w": 3.0, "l": 8.0}, "unit"),
                                             ("m1_follower", {"w": 8.0, "l": 0.5}, "follower"),
                                             ("m2_load", {"w": 1.0, "l": 10.0}, "sink"),
                                             ("load", {"w": 2.0, "l": 6.0}, "reference")])
def test_netlist_with_detector_of_other_sizes_refuses(build, capsys, unit, size, key):
    sizes = first_cut.sizes()
    write_detector(build, sizes)
    sizes[unit] = size
    write_sizes(build, sizes)
    refused("netlist", capsys, f"other inputs ({key})", "python3 -m dapsim detector")
    assert not (build / "netlist").exists()


def test_netlist_does_not_compute_the_detector(build, capsys, monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("the netlist step ran the detector step")

    monkeypatch.setattr(detector, "compute", refuse)
    write_sizes(build)
    refused("netlist", capsys, "python3 -m dapsim detector")


def test_netlist_writes_with_its_inputs(build, capsys):
    write_sizes(build)
    write_detector(build, first_cut.sizes(), cdet=2.61e-13)
    assert command.main(["netlist"]) == 0
    assert capsys.readouterr().err == ""
    assert "Cdet IN 0 2.61e-13" in (build / "netlist" / "benches" / "gain.sp").read_text()
    sizes = first_cut.sizes()
    for cell in (cells.mirror_p1(sizes), cells.follower(sizes), cells.mirror_n2(sizes), cells.amp(sizes)):
        assert (build / "netlist" / "cells" / f"{cell.name}.spice").read_text() == netlist.cell_file(cell)


def test_prediction_without_its_input_refuses(build, capsys):
    refused("prediction", capsys, "prediction.json does not exist", "dapsim size")
    assert not (build / "prediction").exists()


def test_prediction_without_detector_refuses(build, capsys):
    sizes = first_cut.sizes()
    corners = {name: {"e": 0.02, "sigma": 0.03, "rms": math.hypot(0.02, 0.03), "threshold_sigma": 0.045}
               for name in prediction.CORNERS}
    source = build / "sizing" / "prediction.json"
    source.parent.mkdir(parents=True)
    source.write_text(json.dumps({"sizes": sizes, "corners": corners}))
    refused("prediction", capsys, "detector.json does not exist", "python3 -m dapsim detector")

    sizes["p1"] = {"w": 3.0, "l": 8.0}
    write_detector(build, sizes)
    refused("prediction", capsys, "other inputs (unit)", "python3 -m dapsim detector")
    assert not (build / "prediction").exists()


def run_in_copy(tmp_path, step):
    """Runs 'python3 -m dapsim STEP' in a copy of the package, so that its build folder is an empty one in tmp."""
    shutil.copytree(kit.ROOT / "dapsim", tmp_path / "dapsim", ignore=shutil.ignore_patterns("__pycache__"))
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()))
    environment.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, "-m", "dapsim", step], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_command_line_refusal_is_one_line(tmp_path):
    done = run_in_copy(tmp_path, "netlist")
    assert done.returncode == 1
    assert done.stderr.splitlines() == ["dapsim netlist: build/sizing/sizes.json does not exist; "
                                        "run 'python3 -m dapsim size' (make size) first"]
    assert not (tmp_path / "build").exists()


def test_report_without_inputs_refuses(tmp_path):
    done = run_in_copy(tmp_path, "report")
    assert done.returncode != 0
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and "make size" in lines[0], lines
    assert not (tmp_path / "build").exists()


def test_size_without_tables_refuses(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(kit.LIMITS, tmp_path / "signoff")
    done = run_in_copy(tmp_path, "size")
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and "python3 -m dapsim tables" in lines[0], lines
    assert not (tmp_path / "build").exists()


# IMPORT ORDER

def package_imports(module):
    """The dapsim modules that a module's source imports."""
    names = set()
    for node in ast.walk(ast.parse(open(module.__file__).read())):
        if isinstance(node, ast.ImportFrom) and node.level:
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("dapsim"):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            names.update(alias.name.removeprefix("dapsim.") for alias in node.names)
    return names


def test_data_flows_from_sizes_to_detector_to_netlist():
    assert "netlist" not in package_imports(detector)
    assert "detector" not in package_imports(cells) and "netlist" not in package_imports(cells)
    assert "detector" in package_imports(netlist)
