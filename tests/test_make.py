import importlib.util
import os
import shutil
import subprocess
import sys
import time
import tomllib
import zipfile
from pathlib import Path

import pytest

import dapsim
from dapsim import kit as dapsim_kit

ROOT = Path(__file__).resolve().parent.parent
KIT_FILES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OUTPUT_DIRECTORIES = ("tables", "pelgrom", "sizing", "detector", "prediction", "doc", "netlist/cells",
                      "netlist/benches", "gds", "views", "extracted", "model", "va")


# PACKAGE UNDER TEST
def test_package_comes_from_this_tree():
    assert Path(dapsim.__file__).resolve().is_relative_to(ROOT)


def copy_tree(target):
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", "*.egg-info"))
    return target


def test_bare_pytest_in_a_copy_tests_the_copy(tmp_path):
    copy = copy_tree(tmp_path / "clone")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.pop("PYTHONPATH", None)
    # -P keeps the working folder off the path, as the pytest launcher does.
    done = subprocess.run([sys.executable, "-P", "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_make.py::test_package_comes_from_this_tree"], cwd=copy, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "1 passed" in done.stdout


# MAKE GRAPH
OUTPUT_STEPS = {"build/.packages": "packages", "build/tables/": "tables", "build/pelgrom/": "pelgrom",
                "build/sizing/": "size", "build/detector/": "detector", "build/prediction/": "prediction",
                "build/doc/": "report", "build/netlist/": "netlist", "build/gds/": "layout",
                "build/views/": "views", "build/extracted/": "extract", "build/model/": "model",
                "build/netlist/benches/model": "model", "build/views/dap_pixel_model": "model", "build/va/": "osdi"}
STEPS = set(OUTPUT_STEPS.values()) - {"packages"}
AFTER_LAYOUT = {"layout", "views", "extract", "model"}
AFTER_SIZING = {"size", "detector", "prediction", "report", "netlist"} | AFTER_LAYOUT
AFTER_DETECTOR = {"detector", "prediction", "report", "netlist", "views", "model"}
# The model is compiled from its committed Verilog-A source alone.
BUT_OSDI = STEPS - {"osdi"}


def make(folder, *arguments, kit=None, path=None):
    # The tests also run under make test, whose MAKELEVEL would turn make's own messages into make[1]'s.
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKELEVEL", "MFLAGS")}
    environment["MAKEFLAGS"] = ""
    if kit:
        environment["PDK_ROOT"] = str(kit)
    if path:
        environment["PATH"] = f"{path}:{environment['PATH']}"
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)


def set_time(paths, stamp):
    for path in paths:
        if path.is_file():
            os.utime(path, (stamp, stamp))


def remade(folder, kit):
    """The steps that make would run, found by letting make touch every target that is out of date.

    make -n prints only the first step after a change, because it does not carry a grouped target's
    pretended update on to the targets that depend on it. Touching does, like a real build."""
    done = make(folder, "-t", "all", kit=kit)
    assert done.returncode == 0, done.stderr
    found = set()
    for line in done.stdout.splitlines():
        touched = line.removeprefix("touch ")
        prefixes = [prefix for prefix in OUTPUT_STEPS if touched.startswith(prefix)]
        if prefixes:
            found.add(OUTPUT_STEPS[max(prefixes, key=len)])
    return found


@pytest.fixture
def built(tmp_path):
    """A copy of the tree whose every make target is touched as if built, over an empty stand-in kit."""
    copy = copy_tree(tmp_path / "tree")
    kit = tmp_path / "pdk"
    models = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for entry in (KIT_FILES / "models").iterdir():
        (models / entry.name).touch()
    (models.parent / ".spiceinit").touch()
    now = time.time()
    set_time([*copy.rglob("*"), *kit.rglob("*")], now - 2000)
    for name in OUTPUT_DIRECTORIES:
        (copy / "build" / name).mkdir(parents=True)
    assert remade(copy, kit) == STEPS | {"packages"}
    # make reads every table's archive, so the touched files are replaced by small sound ones
    for table in (copy / "build" / "tables").glob("*.npz"):
        with zipfile.ZipFile(table, "w") as archive:
            archive.writestr("meta.npy", b"stand-in table")
    set_time((copy / "build").rglob("*"), now - 1000)
    return copy, kit


def change(path):
    # A time after the build but before now, because make warns about a file from the future.
    set_time([path], time.time() - 500)


def test_nothing_built_is_out_of_date(tmp_path):
    copy = copy_tree(tmp_path / "tree")
    assert make(copy, "-q", "all").returncode == 1
    assert "scripts/install_packages.py" in make(copy, "-n", "all").stdout


@pytest.mark.parametrize("goal", ["all", "tables", "pelgrom", "size", "detector", "prediction", "report", "netlist",
                                  "layout"])
def test_second_make_does_nothing(built, goal):
    copy, kit = built
    assert make(copy, "-q", goal, kit=kit).returncode == 0
    assert "Nothing to be done" in make(copy, goal, kit=kit).stdout


@pytest.mark.parametrize("changed, expected", [
    ("signoff/pixel.limits.toml", BUT_OSDI),
    ("dapsim/kit.py", BUT_OSDI),
    ("dapsim/spice.py", BUT_OSDI),
    ("dapsim/tables.py", {"tables"} | AFTER_SIZING),
    ("dapsim/pelgrom.py", {"pelgrom"} | AFTER_SIZING),
    ("dapsim/pixel/sizing.py", AFTER_SIZING),
    ("dapsim/ldo/sizing.py", {"size", "netlist"}),
    ("dapsim/ldo/benches.py", {"size", "netlist"}),
    ("signoff/ldo.limits.toml", {"size", "netlist"}),
    ("dapsim/lookup.py", AFTER_SIZING),
    ("dapsim/pixel/cells.py", AFTER_SIZING - {"size"}),
    ("dapsim/pixel/detector.py", AFTER_DETECTOR),
    ("dapsim/pixel/benches.py", AFTER_DETECTOR - {"detector"}),
    ("dapsim/pixel/prediction.py", {"prediction", "report"}),
    ("dapsim/pixel/report.py", {"report"}),
    ("dapsim/layout/router.py", AFTER_LAYOUT),
    ("dapsim/pixel/model.py", {"model"}),
    ("views/dap_pixel.va", {"osdi"}),
    ("dapsim/views/lef.py", {"views"}),
    ("build/tables/sg13_lv_pmos_ff.npz", AFTER_SIZING),
    ("build/sizing/sizes.json", AFTER_SIZING - {"size"}),
    ("pyproject.toml", {"packages"}),
])
def test_change_rebuilds_what_depends_on_it(built, changed, expected):
    copy, kit = built
    change(copy / changed)
    assert make(copy, "-q", "all", kit=kit).returncode == 1
    assert remade(copy, kit) == expected
    assert make(copy, "-q", "all", kit=kit).returncode == 0


@pytest.mark.parametrize("changed, expected", [
    ("models/cornerMOSlv.lib", {"tables", "pelgrom"} | AFTER_SIZING),
    ("models/sg13g2_moslv_mismatch.lib", {"tables", "pelgrom"} | AFTER_SIZING),
    ("models/cornerDIO.lib", AFTER_DETECTOR),
    (".spiceinit", BUT_OSDI),
])
def test_kit_change_rebuilds_what_depends_on_it(built, changed, expected):
    copy, kit = built
    change(kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / changed)
    assert remade(copy, kit) == expected


def test_new_pyproject_runs_the_package_check(built):
    copy, kit = built
    change(copy / "pyproject.toml")
    assert "scripts/install_packages.py --extra test --stamp build/.packages" in make(copy, "-n", "all", kit=kit).stdout


@pytest.mark.parametrize("missing", ["dapsim/lookup.py", "signoff/pixel.limits.toml", "pyproject.toml"])
def test_missing_input_fails(built, missing):
    copy, kit = built
    (copy / missing).unlink()
    done = make(copy, "-n", "all", kit=kit)
    assert done.returncode == 2
    assert f"No rule to make target '{missing}'" in done.stderr


# DAMAGED TABLES
def cut_short(path):
    path.write_bytes(path.read_bytes()[:30])


def junk(path):
    path.write_bytes(b"junk" * 40)


@pytest.mark.parametrize("garble", [cut_short, junk])
def test_damaged_table_is_rebuilt(built, garble):
    copy, kit = built
    table = copy / "build" / "tables" / "sg13_lv_pmos_ff.npz"
    stamp = table.stat().st_mtime
    garble(table)
    set_time([table], stamp)
    done = make(copy, "-q", "all", kit=kit)
    assert done.returncode == 1
    assert done.stderr.startswith("build/tables/sg13_lv_pmos_ff.npz is truncated or garbled (")
    assert remade(copy, kit) == {"tables"} | AFTER_SIZING


def test_sound_tables_leave_make_quiet(built):
    copy, kit = built
    done = make(copy, "-q", "all", kit=kit)
    assert (done.returncode, done.stderr) == (0, "")
    stamps = [path.stat().st_mtime for path in (copy / "build" / "tables").glob("*.npz")]
    assert make(copy, "all", kit=kit).stdout.strip() == "make: Nothing to be done for 'all'."
    assert [path.stat().st_mtime for path in (copy / "build" / "tables").glob("*.npz")] == stamps


def test_table_check_that_cannot_run_fails(built):
    copy, kit = built
    done = make(copy, "PYTHON=false", "-q", "all", kit=kit)
    assert done.returncode == 2
    assert "the table check (false -m dapsim.integrity) could not run" in done.stderr


# ANOTHER KIT
def refusal(monkeypatch, name):
    with monkeypatch.context() as context:
        context.setenv("PDK", name)
        with pytest.raises(dapsim_kit.KitError) as raised:
            dapsim_kit.check_pdk()
    return str(raised.value)


@pytest.mark.parametrize("arguments", [[], ["all"], ["-q", "all"], ["-n", "tables"], ["test"], ["views"]])
def test_other_kit_gets_the_steps_refusal(tmp_path, monkeypatch, arguments):
    copy = copy_tree(tmp_path / "tree")
    done = make(copy, "PDK=nokit", *arguments)
    assert done.returncode == 2
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and refusal(monkeypatch, "nokit") in lines[0]
    assert "No rule to make target" not in done.stderr
    assert not (copy / "build").exists()


def test_make_and_the_steps_give_the_same_refusal(tmp_path, monkeypatch):
    copy = copy_tree(tmp_path / "tree")
    step = subprocess.run([sys.executable, "-m", "dapsim", "tables"], cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PDK="nokit"), timeout=60)
    assert step.returncode == 1
    message = step.stderr.strip().removeprefix("dapsim tables: ")
    assert message == refusal(monkeypatch, "nokit")
    assert message in make(copy, "PDK=nokit").stderr
    assert refusal(monkeypatch, "") in make(copy, "PDK=").stderr


def test_missing_kit_model_fails(built):
    copy, kit = built
    model = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    model.unlink()
    done = make(copy, "-n", "all", kit=kit)
    assert done.returncode == 2
    assert f"No rule to make target '{model}'" in done.stderr


# TEST AND SIGNOFF
def fake_signoff(folder, failing=""):
    """A signoff command that logs its arguments and fails on the named configuration."""
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f'#!/bin/sh\necho "$@" >> {folder}/log\n[ "$2" != "{failing}" ]\n')
    script.chmod(0o755)
    return folder


def test_make_test_runs_pytest_then_every_configuration(built):
    copy, kit = built
    (copy / "signoff" / "ldo.toml").write_text('include = "signoff/ldo.limits.toml"\n')
    output = make(copy, "-n", "test", kit=kit).stdout
    assert "python3 -m pytest -q" in output
    assert output.index("python3 -m pytest -q") < output.index("signoff run")
    loop = next(line for line in output.splitlines() if line.startswith("for config in"))
    assert loop.split(";")[0].split()[3:] == ["signoff/ldo.toml", "signoff/pixel.toml"]


@pytest.mark.parametrize("failing, status", [("", 0), ("signoff/ldo.toml", 2), ("signoff/pixel.toml", 2)])
def test_signoff_fails_on_a_failing_configuration(built, tmp_path, failing, status):
    copy, kit = built
    (copy / "signoff" / "ldo.toml").write_text('include = "signoff/ldo.limits.toml"\n')
    bin_folder = fake_signoff(tmp_path / "bin", failing)
    done = make(copy, "signoff", kit=kit, path=bin_folder)
    assert done.returncode == status, done.stdout + done.stderr
    ran = (bin_folder / "log").read_text().splitlines()
    assert ran == ["run signoff/ldo.toml", "run signoff/pixel.toml"][:1 if failing == "signoff/ldo.toml" else 2]


def test_signoff_without_configurations_fails(built, tmp_path):
    copy, kit = built
    for config in (copy / "signoff").glob("*.toml"):
        if not config.name.endswith(".limits.toml"):
            config.unlink()
    done = make(copy, "signoff", kit=kit, path=fake_signoff(tmp_path / "bin"))
    assert done.returncode == 2
    assert "no signoff configuration" in done.stderr


# PACKAGE SET-UP
@pytest.fixture(scope="module")
def installer():
    spec = importlib.util.spec_from_file_location("install_packages", ROOT / "scripts" / "install_packages.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_pip(folder, status=0, creates=None):
    """An install command that logs its arguments, and writes a module where creates names one."""
    script = folder / "pip"
    create = f"touch {creates}\n" if creates else ""
    script.write_text(f'#!/bin/sh\necho "$@" >> {folder}/pip.log\n{create}exit {status}\n')
    script.chmod(0o755)
    return str(script)


def test_present_packages_are_not_installed(installer, tmp_path):
    stamp = tmp_path / "build" / ".packages"
    assert installer.main(["--extra", "test", "--stamp", str(stamp), "--pip", fake_pip(tmp_path)]) == 0
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    assert stamp.read_text().split() == project["dependencies"] + project["optional-dependencies"]["test"]
    assert not (tmp_path / "pip.log").exists()


def pyproject(folder, text):
    path = folder / "pyproject.toml"
    path.write_text(text)
    return str(path)


ABSENT = '[project]\nname = "x"\ndependencies = ["numpy", "dapsim-absent-package>=1"]\n'


def test_absent_package_is_installed(installer, tmp_path, monkeypatch):
    site = tmp_path / "site"
    site.mkdir()
    monkeypatch.setenv("PYTHONPATH", str(site))
    stamp = tmp_path / ".packages"
    pip = fake_pip(tmp_path, creates=site / "dapsim_absent_package.py")
    assert installer.main(["--pyproject", pyproject(tmp_path, ABSENT), "--stamp", str(stamp), "--pip", pip]) == 0
    assert (tmp_path / "pip.log").read_text().split() == ["dapsim-absent-package>=1"]
    assert stamp.read_text().split() == ["numpy", "dapsim-absent-package>=1"]


@pytest.mark.parametrize("status, message", [(0, "cannot be imported after installing"), (1, "failed")])
def test_absent_package_that_stays_absent_fails(installer, tmp_path, capsys, status, message):
    stamp = tmp_path / ".packages"
    arguments = ["--pyproject", pyproject(tmp_path, ABSENT), "--stamp", str(stamp), "--pip", fake_pip(tmp_path, status)]
    assert installer.main(arguments) == 1
    assert (tmp_path / "pip.log").read_text().split() == ["dapsim-absent-package>=1"]
    assert message in capsys.readouterr().err
    assert not stamp.exists()


@pytest.mark.parametrize("text, extra, message", [
    (None, [], "does not exist"),
    ('[project\ndependencies = ["numpy"]\n', [], "not valid TOML"),
    ('[project]\nname = "x"\n', [], "lists no"),
    ('[project]\ndependencies = ["numpy"]\n', ["--extra", "test"], "no optional dependencies named 'test'"),
    ('[project]\ndependencies = ["==1"]\n', [], "cannot read a package name"),
])
def test_bad_pyproject_fails(installer, tmp_path, capsys, text, extra, message):
    path = pyproject(tmp_path, text) if text is not None else str(tmp_path / "pyproject.toml")
    stamp = tmp_path / ".packages"
    assert installer.main(["--pyproject", path, *extra, "--stamp", str(stamp), "--pip", fake_pip(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not stamp.exists()
