import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def speed():
    spec = importlib.util.spec_from_file_location("model_speed", ROOT / "scripts" / "model_speed.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def outputs(speed, wrong=()):
    """Printed outputs of a read that follows both pages, with the named outputs turned over."""
    values = {}
    for index, lit in enumerate((speed.page(), speed.page(inverse=True))):
        for (row, column), want in lit.items():
            key = f"out{index}_{row}{column}"
            values[key] = 1.0 if want != (key in wrong) else 0.0
    return values


def test_checkerboard_and_its_inverse_differ_by_one_lit_pixel(speed):
    first, second = speed.page(), speed.page(inverse=True)
    assert sum(first.values()) == 13 and sum(second.values()) == 12
    assert all(first[key] != second[key] for key in first)


def test_sources_step_between_the_pages(speed):
    assert speed.source(0, 0).startswith("pwl(0 2e-08 ") and speed.source(0, 0).endswith(" 5e-09)")
    assert speed.source(0, 1).startswith("pwl(0 5e-09 ") and speed.source(0, 1).endswith(" 2e-08)")


@pytest.mark.parametrize("wrong", [(), ("out0_00",), ("out1_44", "out0_01")])
def test_errors_count_each_output_on_the_wrong_side(speed, wrong):
    assert speed.errors(outputs(speed, wrong), 1.0) == len(wrong)


def test_read_without_an_output_fails(speed):
    values = outputs(speed)
    del values["out1_23"]
    with pytest.raises(speed.SpeedError, match="out1_23"):
        speed.errors(values, 1.0)


def test_deck_holds_25_pixels_and_reads_both_pages(speed):
    deck = speed.array_deck("dap_pixel_model", "", 2.667e-13, "/absent.osdi")
    assert deck.count(" dap_pixel_model\n") == 25 and deck.count("meas tran out") == 50
    assert "pre_osdi /absent.osdi" in deck and deck.rstrip().endswith(".end")
