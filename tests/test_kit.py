import os
import subprocess
import sys

import pytest

from dapsim import __main__ as command
from dapsim import kit


def test_corners_follow_the_limits_file():
    corners = {corner.name: corner for corner in kit.read_corners()}
    assert set(corners) == {"tt", "ss", "ff"}
    assert (corners["ss"].vdd, corners["ss"].temp) == (0.95, 85)
    assert (corners["ff"].vdd, corners["ff"].temp) == (1.05, -40)


def test_model_lines_pick_the_section():
    corner = kit.corner("ss")
    assert kit.model_lines(corner)[0].endswith("cornerMOSlv.lib mos_ss")
    assert kit.model_lines(corner, mismatch=True)[0].endswith("mos_ss_mismatch")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.read_corners(tmp_path / "absent.limits.toml")


def test_wrong_kit_fails(tmp_path):
    limits = tmp_path / "other.limits.toml"
    limits.write_text(kit.LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(kit.KitError, match="nokit"):
        kit.read_corners(limits)


def test_garbled_limits_file_fails(tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text(kit.LIMITS.read_text()[:300] + "\n[[corner\n")
    with pytest.raises(kit.KitError, match="not valid TOML"):
        kit.read_corners(limits)


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="slow_cold"):
        kit.corner("slow_cold")


def test_unknown_device_fails():
    with pytest.raises(kit.KitError, match="nokit_nmos"):
        kit.check_device("nokit_nmos")


# KIT NAME
@pytest.mark.parametrize("name", ["nokit", ""])
def test_other_kit_name_fails(monkeypatch, name):
    monkeypatch.setenv("PDK", name)
    with pytest.raises(kit.KitError, match=f"PDK is '{name}'.*ihp-sg13g2"):
        kit.kit_dir()


def test_unset_kit_name_means_sg13g2(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    assert kit.check_pdk() == "ihp-sg13g2"
    assert kit.kit_dir() == kit.pdk_root() / "ihp-sg13g2"


def test_step_names_the_wrong_kit(tmp_path):
    environment = dict(os.environ, PDK="nokit", DAPSIM_RUNS=str(tmp_path / "runs"))
    done = subprocess.run([sys.executable, "-m", "dapsim", "tables", "--corner", "tt", "--directory",
                           str(tmp_path / "tables")], cwd=kit.ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 1, done.stderr
    assert "PDK is 'nokit'" in done.stderr and "ihp-sg13g2" in done.stderr
    assert not (tmp_path / "tables").exists() and not (tmp_path / "runs").exists()


@pytest.mark.parametrize("step", ["netlist", "layout", "report", "deck"])
def test_every_step_names_the_wrong_kit_before_it_reads_anything(tmp_path, step):
    environment = dict(os.environ, PDK="nokit", PYTHONPATH=str(kit.ROOT))
    done = subprocess.run([sys.executable, "-m", "dapsim", step], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1, done.stderr
    assert done.stderr.splitlines() == [f"dapsim {step}: PDK is 'nokit', but dapsim runs only on the ihp-sg13g2 "
                                        "kit; set PDK=ihp-sg13g2 or leave it unset"]


# CORNER TEMPERATURE
def one_corner(tmp_path, temp):
    limits = tmp_path / "edge.limits.toml"
    limits.write_text(f'kit = "ihp-sg13g2"\n\n[[corner]]\nname = "edge"\nprocess = "ss"\nvdd = 0.95\ntemp = {temp}\n')
    return limits


@pytest.mark.parametrize("temp", [-40, 125])
def test_temperature_at_the_model_range_ends_passes(tmp_path, temp):
    assert kit.read_corners(one_corner(tmp_path, temp))[0].temp == temp


@pytest.mark.parametrize("temp", [-40.1, 125.1, "nan"])
def test_temperature_past_the_model_range_fails(tmp_path, temp):
    limits = one_corner(tmp_path, temp)
    with pytest.raises(kit.KitError, match=rf"{limits}: corner edge .*-40 C to 125 C .*Process Specification"):
        kit.read_corners(limits)


# EXTRA TABLE CORNERS
def test_table_corners_are_the_limits_and_then_the_extra_ones():
    corners = kit.table_corners()
    assert [corner.name for corner in corners] == ["tt", "ss", "ff", "ff_hot"]
    assert kit.table_corner("ff_hot") == kit.Corner("ff_hot", "ff", 1.3, 85.0)
    assert kit.table_corner("ss") == kit.corner("ss")


def test_extra_corner_is_no_corner_of_the_limits():
    with pytest.raises(kit.KitError, match="ff_hot"):
        kit.corner("ff_hot")


def test_unknown_table_corner_fails():
    with pytest.raises(kit.KitError, match="slow_cold"):
        kit.table_corner("slow_cold")


def test_extra_corner_with_a_limits_name_fails():
    with pytest.raises(kit.KitError, match="extra table corner ss is already a corner"):
        kit.table_corners(extra=(kit.Corner("ss", "ss", 1.2, 85.0),))


@pytest.mark.parametrize("temp", [-40.1, 125.1])
def test_extra_corner_past_the_model_range_fails(temp):
    with pytest.raises(kit.KitError, match="extra table corners: corner edge .*-40 C to 125 C"):
        kit.table_corners(extra=(kit.Corner("edge", "ff", 1.3, temp),))


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_extra_corner_at_the_model_range_ends_passes(temp):
    assert kit.table_corners(extra=(kit.Corner("edge", "ff", 1.3, temp),))[-1].temp == temp


def test_extra_corner_of_an_unknown_process_fails():
    with pytest.raises(kit.KitError, match="process 'sf'"):
        kit.table_corners(extra=(kit.Corner("skewed", "sf", 1.3, 27.0),))


# PASSIVE CORNERS
def test_ldo_corners_carry_their_passive_sections():
    corners = {corner.name: corner for corner in kit.read_corners(kit.ROOT / "signoff" / "ldo.limits.toml")}
    assert [(corners[name].res, corners[name].cap) for name in ("tt", "ss", "ff")] == [
        ("typ", "typ"), ("wcs", "wcs"), ("bcs", "bcs")]
    assert all((corner.res, corner.cap) == ("typ", "typ") for corner in kit.read_corners())


@pytest.mark.parametrize("field, value", [("res", "nominal"), ("cap", "worst"), ("res", "")])
def test_unknown_passive_section_fails(tmp_path, field, value):
    limits = tmp_path / "passives.limits.toml"
    limits.write_text(kit.LIMITS.read_text().replace('name = "ss"', f'name = "ss"\n{field} = "{value}"'))
    with pytest.raises(kit.KitError, match=f"corner ss has {field} '{value}'"):
        kit.read_corners(limits)


# KIT STEP
def test_kit_step_names_the_kit(capsys):
    assert command.main(["kit"]) == 0
    assert capsys.readouterr().out.strip() == f"ihp-sg13g2 at {kit.pdk_root() / 'ihp-sg13g2'}"


def test_kit_step_refuses_another_kit(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert command.main(["kit"]) == 1
    assert capsys.readouterr().err.strip().splitlines() == [
        "dapsim kit: PDK is 'nokit', but dapsim runs only on the ihp-sg13g2 kit; set PDK=ihp-sg13g2 or leave it unset"]
