import json
import math
import shutil

import numpy as np
import pytest

from dapsim import kit, pelgrom, spice
from dapsim.pelgrom import AreaResult, Geometry, PelgromError

TOLERANCE = 0.15
BIAS = pelgrom.BIAS["sg13_lv_nmos"]


# SYNTHETIC DATA

def synthetic_pairs(a_vt, a_beta, shape, pairs, generator, id_over_gm=(0.13, 0.28)):
    """Gate voltages of pairs drawn with known sigmas, obeying V = V0 + VT - (ID/gm) beta exactly."""
    nominal = np.array([0.5, 0.8])
    slope = np.array(id_over_gm)
    device_vt = generator.normal(0, 1e-3 * a_vt / math.sqrt(2 * shape.area), (2, pairs))
    device_beta = generator.normal(0, 1e-2 * a_beta / math.sqrt(2 * shape.area), (2, pairs))
    first, second = (nominal + vt[:, None] - slope * beta[:, None] for vt, beta in zip(device_vt, device_beta))
    reference = np.array([nominal, nominal + slope * math.log1p(pelgrom.STEP)])
    return first, second, reference, device_vt[0] - device_vt[1], device_beta[0] - device_beta[1]


def exact_results(a_vt, a_beta, areas):
    return [AreaResult(pelgrom.geometry(area), 200, a_vt / math.sqrt(pelgrom.geometry(area).area),
                       a_beta / math.sqrt(pelgrom.geometry(area).area), 0.0, (0.13, 0.28)) for area in areas]


def test_fit_returns_exact_coefficient():
    areas = [0.5, 2.0, 7.0, 50.0]
    assert pelgrom.fit(areas, [4.2 / math.sqrt(area) for area in areas]) == pytest.approx(4.2, rel=1e-12)


def test_separation_recovers_every_pair():
    generator = np.random.default_rng(7)
    first, second, reference, threshold, beta = synthetic_pairs(5.0, 1.0, Geometry(1, 1), 50, generator)
    found_threshold, found_beta, _, id_over_gm = pelgrom.separate(first, second, reference)
    assert np.allclose(found_threshold, threshold, rtol=0, atol=1e-9)
    assert np.allclose(found_beta, beta, rtol=0, atol=1e-9)
    assert np.allclose(id_over_gm, (0.13, 0.28))


def test_synthetic_data_set_gives_its_coefficients():
    generator = np.random.default_rng(11)
    results = []
    for area in pelgrom.AREAS:
        shape = pelgrom.geometry(area)
        first, second, reference, _, _ = synthetic_pairs(5.5, 0.9, shape, 4000, generator)
        results.append(pelgrom.area_result(shape, first, second, reference))
    a_vt, a_beta = pelgrom.fit_device(results)
    assert a_vt == pytest.approx(5.5, rel=0.03)
    assert a_beta == pytest.approx(0.9, rel=0.03)


def test_three_areas_fit_and_two_fail():
    areas = (1.0, 5.0, 20.0)
    a_vt, a_beta = pelgrom.fit_device(exact_results(3.0, 0.8, areas), areas)
    assert (a_vt, a_beta) == (pytest.approx(3.0), pytest.approx(0.8))
    with pytest.raises(PelgromError, match="3 areas or more"):
        pelgrom.fit_device(exact_results(3.0, 0.8, areas[:2]), areas[:2])


def test_missing_area_fails():
    results = exact_results(3.0, 0.8, pelgrom.AREAS)
    del results[3]
    with pytest.raises(PelgromError, match="no result at 5 um2"):
        pelgrom.fit_device(results)


@pytest.mark.parametrize("bad", [math.nan, 0.0, -1.0])
def test_missing_or_bad_sigma_fails(bad):
    with pytest.raises(PelgromError):
        pelgrom.fit([1.0, 2.0, 5.0], [3.0, bad, 1.3])


def test_repeated_area_fails():
    with pytest.raises(PelgromError, match="twice"):
        pelgrom.fit([1.0, 2.0, 2.0], [3.0, 2.1, 2.1])


def test_bias_points_just_apart_enough():
    generator = np.random.default_rng(3)
    for spread, passes in ((pelgrom.MINIMUM_SPREAD + 0.001, True), (pelgrom.MINIMUM_SPREAD - 0.001, False)):
        first, second, reference, _, _ = synthetic_pairs(5.0, 1.0, Geometry(1, 1), 10, generator,
                                                         id_over_gm=(0.13, 0.13 + spread))
        if passes:
            pelgrom.separate(first, second, reference)
        else:
            with pytest.raises(PelgromError, match="differs by only"):
                pelgrom.separate(first, second, reference)


def test_worst_ratio_in_either_order():
    mismatch = {"delvto": 3.9, "factuo": 0.5, "dw": 0.004, "dl": 0.002}
    shapes = [Geometry(1, 1), Geometry(2, 2), Geometry(3, 3)]
    expected = [pelgrom.kit_sigma_beta(mismatch, shape) for shape in shapes]
    for scales, worst in (((1.02, 0.85, 1.10), 1), ((1.02, 1.10, 0.85), 2), ((1.14, 1.0, 0.9), 0)):
        results = [AreaResult(shape, 200, 1.0, sigma * scale, 1.0, (0.13, 0.28))
                   for shape, sigma, scale in zip(shapes, expected, scales)]
        ratios, found = pelgrom.beta_ratios(results, mismatch)
        assert ratios == pytest.approx(scales)
        assert found == worst


# RESULT FILES

def area_file(path, pairs=3, index=0, bias=BIAS):
    names = ["v-sweep"] + [f"v({pelgrom.node(index, pair, side)})" for pair in range(pairs) for side in "ab"]
    names += [f"v(ref{index}r)", f"v(ref{index}s)"]
    rows = []
    for point, id_over_gm in enumerate((0.13, 0.28)):
        voltages = [0.5 + 0.3 * point + 0.001 * number for number in range(len(names) - 3)]
        reference = 0.5 + 0.3 * point
        rows.append([bias[point]] + voltages + [reference, reference + id_over_gm * math.log1p(pelgrom.STEP)])
    text = " " + " ".join(f"{name:<15}" for name in names) + "\n"
    text += "".join(" " + " ".join(f"{value:.8e}" for value in row) + " \n" for row in rows)
    path.write_text(text)
    return path


def test_clean_result_file_reads(tmp_path):
    first, second, reference = pelgrom.read_area(area_file(tmp_path / "area0.dat"), 0, 3, BIAS)
    assert first.shape == second.shape == (3, 2)
    assert reference.shape == (2, 2)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("5.01000000e-01", "5.01000000e-0x", 1), "could not convert"),
    (lambda text: text.replace("5.01000000e-01", "nan", 1), "not finite"),
    (lambda text: text.replace(" v(n0_1b)", " v(n0_9b)"), "no column for n0_1b"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "found 2 lines"),
    (lambda text: text.rsplit(" ", 3)[0] + "\n", "differ in length"),
    (lambda text: text.replace("1.00000000e+01", "2.00000000e+01"), "bias points"),
    (lambda text: "", "found 0 lines"),
], ids=["letter", "nan", "renamed", "one point", "short row", "wrong bias", "empty"])
def test_garbled_result_file_fails(tmp_path, garble, message):
    path = area_file(tmp_path / "area0.dat")
    path.write_text(garble(path.read_text()))
    with pytest.raises(PelgromError, match=message):
        pelgrom.read_area(path, 0, 3, BIAS)


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(PelgromError, match="does not exist"):
        pelgrom.read_area(tmp_path / "area0.dat", 0, 3, BIAS)


def test_missing_area_file_of_a_run_fails(tmp_path):
    for index in range(2):
        area_file(tmp_path / f"area{index}.dat", index=index)
    with pytest.raises(PelgromError, match="area2.dat does not exist"):
        pelgrom.read_run("sg13_lv_nmos", tmp_path, 1.0, areas=(1.0, 2.0, 5.0), pairs=3)


@pytest.mark.parametrize("text", ["", "{", '{"devices": {}}', '{"devices": {"sg13_lv_nmos": {"A_VT": "5"}}}'])
def test_garbled_or_missing_fit_file_fails(tmp_path, text):
    path = tmp_path / "pelgrom.json"
    if text:
        path.write_text(text)
    with pytest.raises(PelgromError):
        pelgrom.load(path)


# KIT MODEL FILES

def copied_models(tmp_path, monkeypatch, name, old, new):
    folder = tmp_path / "models"
    folder.mkdir()
    for copied in ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"):
        shutil.copy(kit.models_dir() / copied, folder)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    monkeypatch.setattr(kit, "models_dir", lambda: folder)


def test_kit_mismatch_reads_the_model_file():
    mismatch = pelgrom.kit_mismatch("sg13_lv_nmos")
    assert set(mismatch) == {"delvto", "factuo", "dw", "dl"}
    assert all(value > 0 for value in mismatch.values())


@pytest.mark.parametrize("name, old, new", [
    ("sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_pmos_delvto_mm  = 0.0022", ".param sg13g2_lv_pmos_delvto_mm = x"),
    ("sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_pmos_dw_mm", "* dropped"),
    ("sg13g2_moslv_mod_mismatch.lib", "sg13g2_lv_pmos_factuo_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_pmos_factuo_mm"),
], ids=["garbled", "missing", "changed form"])
def test_garbled_kit_file_fails(tmp_path, monkeypatch, name, old, new):
    copied_models(tmp_path, monkeypatch, name, old, new)
    with pytest.raises(kit.KitError):
        pelgrom.kit_mismatch("sg13_lv_pmos")


def test_wrong_device_fails():
    with pytest.raises(kit.KitError):
        pelgrom.kit_mismatch("nokit_nmos")


# SIMULATION

def test_fixed_seed_repeats_exactly(tmp_path):
    def area_text(seed, folder):
        item = pelgrom.job("sg13_lv_pmos", seed=seed, areas=(1.0, 4.0), pairs=4)
        spice.run([item], root=tmp_path / folder)
        return (tmp_path / folder / item.name / "area1.dat").read_text()

    first = area_text(17, "first")
    assert area_text(17, "second") == first
    assert area_text(18, "third") != first


@pytest.fixture(scope="session")
def fit_file():
    """The project's fit, built when it is missing or was made from other settings."""
    path = pelgrom.OUTPUT
    try:
        data = pelgrom.load(path)
        current = (data["kit"] == kit.kit_version() and data["pairs"] == pelgrom.PAIRS
                   and all(data["devices"][device]["seed"] == seed for device, seed in pelgrom.SEEDS.items())
                   and all(len(data["devices"][device]["areas"]) == len(pelgrom.AREAS) for device in kit.DEVICES))
    except PelgromError:
        current = False
    if not current:
        pelgrom.build(path)
    return json.loads(path.read_text())


def test_fit_file_names_its_generator(fit_file):
    assert pelgrom.GENERATOR in pelgrom.OUTPUT.read_text().splitlines()[0]
    for device in kit.DEVICES:
        entry = fit_file["devices"][device]
        assert [row["pairs"] for row in entry["areas"]] == [pelgrom.PAIRS] * len(pelgrom.AREAS)
        assert pelgrom.coefficients(device) == (entry["A_VT"], entry["A_beta"])


@pytest.mark.parametrize("device", kit.DEVICES)
def test_a_vt_agrees_with_kit_delvto(fit_file, device):
    entry = fit_file["devices"][device]
    expected = math.sqrt(2) * pelgrom.kit_mismatch(device)["delvto"]
    print(f"{device}: A_VT {entry['A_VT']:.3f} mV um, kit {expected:.3f}, {entry['A_VT'] / expected - 1:+.1%}")
    assert entry["A_VT"] == pytest.approx(expected, rel=TOLERANCE)


@pytest.mark.parametrize("device", kit.DEVICES)
def test_a_beta_agrees_with_kit_full_model(fit_file, device):
    entry = fit_file["devices"][device]
    results = pelgrom.area_results(entry)
    _, expected = pelgrom.kit_coefficients(device, [result.geometry for result in results])
    ratios, worst = pelgrom.beta_ratios(results, pelgrom.kit_mismatch(device))
    print(f"{device}: A_beta {entry['A_beta']:.3f} % um, kit {expected:.3f}, "
          f"{entry['A_beta'] / expected - 1:+.1%}, area ratios {min(ratios):.3f} to {max(ratios):.3f}, "
          f"furthest at {results[worst].geometry.area:.3g} um2")
    assert entry["A_beta"] == pytest.approx(expected, rel=TOLERANCE)


@pytest.mark.parametrize("device", kit.DEVICES)
def test_factuo_alone_does_not_explain_a_beta(fit_file, device):
    entry = fit_file["devices"][device]
    factuo_only = math.sqrt(2) * pelgrom.kit_mismatch(device)["factuo"]
    print(f"{device}: A_beta {entry['A_beta']:.3f} % um against factuo alone {factuo_only:.3f}, "
          f"{entry['A_beta'] / factuo_only - 1:+.1%}")
    assert entry["A_beta"] > (1 + TOLERANCE) * factuo_only
