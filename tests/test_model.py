import math
import random
import re

import numpy as np
import pytest

from dapsim import lookup, spice, tables
from dapsim.pixel import benches as netlist
from dapsim.pixel import cells, model

LOAD = {"vt0": 0.21, "n": 1.24, "i_s": 2.4e-7}
POLE_TOLERANCE = 0.3       # relative, fitted first pole against gm / (2 pi C) of mirror 1


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """The fit of the extracted pixel, run in a folder of its own."""
    runs = tmp_path_factory.mktemp("model_runs")
    sizes = cells.load_sizes()
    cdet = netlist.detector_cap(sizes)
    jobs = model.fit_jobs(model.read_extracted(), model.LOAD_CELL.read_text(), cdet)
    results = spice.run(jobs, root=runs, processes=2)
    parameters, _ = model.fit(results, runs)
    return sizes, cdet, parameters


def node_currents(gain, currents, scale=1.0):
    """Node A currents read back through the EKV relation from the voltages of a gain of gain x scale."""
    va = model.ekv_voltage(gain * scale * np.asarray(currents), **LOAD)
    return model.ekv_current(va, **LOAD)


# EKV RELATION

def test_ekv_voltage_and_current_invert_each_other():
    currents = np.geomspace(1e-9, 1e-5, 9)
    assert model.ekv_current(model.ekv_voltage(currents, **LOAD), **LOAD) == pytest.approx(currents, rel=1e-9)


def test_ekv_fit_recovers_its_parameters():
    currents = np.geomspace(5e-8, 1e-5, 40)
    fit = model.fit_ekv(currents, model.ekv_voltage(currents, **LOAD))
    assert fit["vt0"] == pytest.approx(LOAD["vt0"], abs=1e-4)
    assert fit["n"] == pytest.approx(LOAD["n"], rel=1e-3)
    assert fit["is"] == pytest.approx(LOAD["i_s"], rel=1e-2)


# LIMIT

@pytest.mark.parametrize("scale, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_gain_changed_across_the_limit(scale, passes):
    currents = model.BENCH_CURRENTS
    error = model.worst_error(node_currents(64, currents, scale), node_currents(64, currents))
    assert model.meets(error) is passes


@pytest.mark.parametrize("model_values", [(1.0, 1.0, 1.2), (1.2, 1.0, 1.0)])
def test_worst_error_is_the_greatest_in_either_order(model_values):
    assert model.worst_error(model_values, (1.0, 1.0, 1.0)) == pytest.approx(0.2)


@pytest.mark.parametrize("values", [(1.0, float("nan"), 1.0), (1.0, 1.0)])
def test_bad_model_values_fail(values):
    with pytest.raises(model.ModelError):
        model.worst_error(values, (1.0, 1.0, 1.0))


# EXTRACTED RUNS

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_extracted(tmp_path)


def test_truncated_extracted_netlist_fails(tmp_path):
    for cell in model.EXTRACTED:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} A B\nX0 A B\n")
    with pytest.raises(model.ModelError, match="no whole subcircuit"):
        model.read_extracted(tmp_path)


def renamed_extraction(source, folder, seed):
    """Copies of the extracted netlists as another extraction run may write them: every piece of an rc net
    renamed, each coupling capacitor hung on a piece of its net drawn at random, and the lines shuffled."""
    generator = random.Random(seed)
    folder.mkdir()
    for cell in model.EXTRACTED:
        lines = (source / f"{cell}.spice").read_text().splitlines()
        pieces = sorted({word for line in lines for word in line.split() if "__" in word})
        names = {piece: f"{piece.split('__')[0]}__n{generator.randrange(10 ** 6)}x{index}"
                 for index, piece in enumerate(pieces)}
        siblings = {}
        for piece in pieces:
            siblings.setdefault(piece.split("__")[0], []).append(piece)
        body = []
        for line in lines:
            if not re.match(r"[XRC]", line):
                continue
            words = line.split()
            if words[0].startswith("C"):
                words[1:3] = [generator.choice(siblings[word.split("__")[0]]) if "__" in word else word
                              for word in words[1:3]]
            body.append(" ".join(names.get(word, word) for word in words))
        generator.shuffle(body)
        head = [line for line in lines if not re.match(r"[XRC]", line) and not line.startswith(".ends")]
        (folder / f"{cell}.spice").write_text("\n".join(head + body + [f".ends {cell}"]) + "\n")
    return folder


def test_fit_does_not_depend_on_the_numbering_of_the_extraction(tmp_path):
    cdet = netlist.detector_cap(cells.load_sizes())
    load = model.LOAD_CELL.read_text()
    written, measured = [], []
    for name, folder in (("first", model.EXTRACTED_DIR),
                         ("second", renamed_extraction(model.EXTRACTED_DIR, tmp_path / "renamed", 15))):
        runs = tmp_path / f"runs_{name}"
        results = spice.run(model.fit_jobs(model.read_extracted(folder), load, cdet), root=runs, processes=2)
        parameters, _ = model.fit(results, runs)
        written.append(model.write_bench(parameters, cdet, tmp_path / name).read_bytes())
        # The sweeps themselves must agree to the last digit, well beneath the written precision.
        measured.append((results, [(runs / table).read_bytes() for table in ("model_pixel/pixel.txt",
                                                                            "model_ac/ac.txt")]))
    original = (model.EXTRACTED_DIR / "dap_pixel.spice").read_text()
    assert (tmp_path / "renamed" / "dap_pixel.spice").read_text() != original
    assert measured[0] == measured[1]
    assert written[0] == written[1]


def test_missing_sweep_table_fails(tmp_path):
    with pytest.raises(model.ModelError, match="was not written"):
        model.read_table(tmp_path / "pixel.txt", 2)


@pytest.mark.parametrize("text", ["1e-9 0.5 1e-9\n" * 8, "1e-9 0.5 1e-9 volts\n" * 8, "1e-9 0.5 1e-9 nan\n" * 8])
def test_garbled_sweep_table_fails(tmp_path, text):
    path = tmp_path / "pixel.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_table(path, 2)


def test_fit_without_its_threshold_runs_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.fit({}, tmp_path)


# BENCH TEXT

def test_bench_prints_both_figures_and_holds_both_sides():
    parameters = {"gain": 64, "f1": 7e4, "f2": 2e5, "vt0": 0.21, "n": 1.24, "is": 2.4e-7, "npd": 2.0,
                  "isd": 1.5e-11, "vos": 1.5e-4, "vs": 1e-4, "rout": 1e5}
    text = model.model_bench(parameters, 2.667e-13)
    assert "Xpix VDD 0 PD VREF VBP OUT dap_pixel" in text
    assert f"dap_pixel_fit {model.MODULE} gain=64 " in text
    assert "print gain_error" in text and "print threshold_error" in text
    for current in model.BENCH_CURRENTS:
        assert f"alter Irefm dc = {256 * current:g}" in text
    assert text.rstrip().endswith(".end")


# FIT AGAINST A HAND CALCULATION

def test_first_pole_agrees_with_mirror_one(fitted):
    sizes, cdet, parameters = fitted
    unit = sizes["p1"]
    table = tables.load("sg13_lv_pmos", "tt")
    gate = lookup.diode_vgs(table, netlist.INPUT_CURRENT, unit["w"], unit["l"])
    gm = lookup.lookup(table, "GM", W=unit["w"], L=unit["l"], VGS=gate, VDS=gate)
    cgg = lookup.lookup(table, "CGG", W=unit["w"], L=unit["l"], VGS=gate, VDS=gate)
    pole = gm / (2 * math.pi * (cdet + (cells.RATIO + 1) * cgg))
    print(f"fitted f1 {parameters['f1'] / 1e3:.2f} kHz, gm / 2 pi C {pole / 1e3:.2f} kHz")
    assert parameters["f1"] == pytest.approx(pole, rel=POLE_TOLERANCE)
    assert parameters["gain"] == pytest.approx(64, rel=0.08)
