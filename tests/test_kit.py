import pytest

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
