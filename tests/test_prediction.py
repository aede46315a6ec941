import json
import math

import pytest

import first_cut
from dapsim import kit, netlist, spice
from dapsim.pixel import benches, cells, detector, prediction
from dapsim.pixel.prediction import MISS, PASS, UNDECIDED, PredictionError

CDET = 0.27e-12    # F, for decks whose DC gain does not depend on it


def predicted(e=0.02, sigma=0.03, threshold_sigma=0.045):
    return {"e": e, "sigma": sigma, "rms": math.hypot(e, sigma), "threshold_sigma": threshold_sigma}


def hand_prediction():
    return {"tt": predicted(0.02, 0.03), "ss": predicted(0.02, 0.025), "ff": predicted(0.026, 0.038)}


def measured(e0=0.02, sigma=0.03, rms=0.036, e_mean=0.02, standard_error=0.005, threshold_sigma=0.045):
    return {"e0": e0, "sigma": sigma, "rms": rms, "e_mean": e_mean, "standard_error": standard_error,
            "threshold_sigma": threshold_sigma}


# FACTOR OF 1.5

@pytest.mark.parametrize("scale, verdict", [(1.49, PASS), (1.51, MISS), (1 / 1.49, PASS), (1 / 1.51, MISS)])
@pytest.mark.parametrize("figure, key", [("sigma", "sigma"), ("rms", "rms"), ("e", "e0"),
                                         ("threshold_sigma", "threshold_sigma")])
def test_factor_limit_both_orders(figure, key, scale, verdict):
    measurement = measured()
    guess = predicted()
    guess[figure] = scale * measurement[key]
    assert prediction.compare(guess, measurement)[key]["verdict"] == verdict


@pytest.mark.parametrize("scale, verdict", [(1.49, PASS), (1.51, MISS), (1 / 1.49, PASS), (1 / 1.51, MISS)])
def test_negative_error_uses_its_own_window(scale, verdict):
    assert prediction.ratio_verdict(-0.02, -0.02 * scale) == verdict


@pytest.mark.parametrize("e, e0", [(0.02, -0.02), (-0.02, 0.02), (0.001, -0.0001)])
def test_opposite_signs_miss(e, e0):
    assert prediction.compare(predicted(e=e), measured(e0=e0))["e0"]["verdict"] == MISS


def test_verdict_keeps_both_numbers():
    row = prediction.compare(predicted(sigma=0.04), measured(sigma=0.03))["sigma"]
    assert row == {"predicted": 0.04, "measured": 0.03, "verdict": PASS}


# MEAN WINDOW

@pytest.mark.parametrize("e_mean, verdict", [
    (0.02, PASS),
    (0.0299, PASS),
    (0.0301, UNDECIDED),
    (0.0449, UNDECIDED),
    (0.0451, MISS),
    (0.0134, PASS),
    (0.0132, UNDECIDED),
    (-0.0016, UNDECIDED),
    (-0.0018, MISS),
])
def test_mean_window(e_mean, verdict):
    # window 1.333% to 3%, three standard errors 1.5%
    assert prediction.mean_verdict(e_mean, 0.005, 0.02) == verdict


def test_mean_window_of_negative_error():
    assert prediction.window(-0.03) == pytest.approx((-0.045, -0.02))
    assert prediction.mean_verdict(-0.04, 0.005, -0.03) == PASS
    assert prediction.mean_verdict(-0.01, 0.002, -0.03) == MISS
    assert prediction.mean_verdict(-0.015, 0.002, -0.03) == UNDECIDED


def test_undecided_case_is_listed():
    guesses = {"tt": predicted(), "ff": predicted(0.026, 0.038)}
    measurements = {"tt": measured(e_mean=0.035), "ff": measured(0.026, 0.038, 0.030, 0.026)}
    for row in measurements.values():
        row["seeds"] = [1, 2]
    result = {"corners": prediction.judge(guesses, measurements)}
    assert prediction.open_cases(result) == [("tt", "mean", UNDECIDED), ("ff", "rms", MISS)]
    text = prediction.table(result)
    assert "| tt | error of the sample mean | +1.33% to +3.00% | +3.50% ± 0.50% | undecided |" in text
    assert "tt error of the sample mean (undecided)" in text and "ff RMS error about 64 (miss)" in text


# STATISTICS

def test_statistics_of_known_gains():
    figures = prediction.statistics([63.0, 65.0], 64.64)
    assert figures["mean"] == 64.0
    assert figures["sigma"] == pytest.approx(math.sqrt(2) / 64)
    assert figures["rms"] == pytest.approx(1 / 64)
    assert figures["e0"] == pytest.approx(0.01)
    assert figures["e_mean"] == 0.0
    assert figures["standard_error"] == pytest.approx(1 / 64)


@pytest.mark.parametrize("gains, free", [([64.0], 64.0), ([64.0, math.nan], 64.0), ([64.0, 65.0], math.inf),
                                         ([64.0, -1.0], 64.0), ([64.0, "65"], 64.0)])
def test_bad_gains_raise(gains, free):
    with pytest.raises(PredictionError):
        prediction.statistics(gains, free)


@pytest.mark.parametrize("ratios, free", [([1.0], 1.0), ([1.0, math.nan], 1.0), ([1.0, 1.1], math.inf),
                                          ([1.0, -0.1], 1.0), ([1.0, "1.1"], 1.0), ([1.0, 1.1], 0.0)])
def test_bad_threshold_ratios_raise(ratios, free):
    with pytest.raises(PredictionError):
        prediction.threshold_statistics(ratios, free)


def test_threshold_sigma_is_relative_to_the_mean():
    result = prediction.threshold_statistics([0.9, 1.1], 1.0)
    assert result["threshold_mean"] == pytest.approx(1.0)
    assert result["threshold_sigma"] == pytest.approx(math.sqrt(0.02))


# INPUTS

def test_good_prediction_is_kept():
    assert prediction.check_prediction(hand_prediction()) == hand_prediction()


@pytest.mark.parametrize("change", [
    lambda corners: corners.pop("ss"),
    lambda corners: corners["tt"].pop("rms"),
    lambda corners: corners["ff"].update(sigma=math.nan),
    lambda corners: corners["ff"].update(e=math.inf),
    lambda corners: corners["tt"].update(sigma=0.0, rms=0.02),
    lambda corners: corners["tt"].update(sigma=-0.03),
    lambda corners: corners["ss"].pop("threshold_sigma"),
    lambda corners: corners["ss"].update(threshold_sigma=0.0),
    lambda corners: corners["ff"].update(threshold_sigma=math.nan),
    lambda corners: corners["tt"].update(e="0.02"),
    lambda corners: corners["tt"].update(e=True),
    lambda corners: corners["tt"].update(rms=0.05),
    lambda corners: corners.update(tt=[0.02, 0.03, 0.036]),
])
def test_bad_prediction_raises(change):
    corners = hand_prediction()
    change(corners)
    with pytest.raises(PredictionError):
        prediction.check_prediction(corners)


@pytest.mark.parametrize("change", [
    lambda sizes: sizes.pop("p3"),
    lambda sizes: sizes.update(p4={"w": 1.0, "l": 1.0}),
    lambda sizes: sizes.update(p1={"w": 2.0}),
    lambda sizes: sizes.update(p1={"w": -2.0, "l": 8.0}),
    lambda sizes: sizes.update(n2={"w": "4", "l": 10.0}),
])
def test_bad_sizes_raise(change):
    sizes = first_cut.sizes()
    change(sizes)
    with pytest.raises(PredictionError):
        prediction.check_sizes(sizes)


def write_input(path, corners=None, sizes=None):
    path.write_text(json.dumps({"sizes": sizes or first_cut.sizes(), "corners": corners or hand_prediction()}))
    return path


def test_input_file_is_read(tmp_path):
    sizes, corners = prediction.read_input(write_input(tmp_path / "prediction.json"))
    assert sizes == first_cut.sizes() and corners == hand_prediction()


@pytest.mark.parametrize("text", ["", "{", '{"sizes": {}}', "[1, 2]", '{"sizes": {}, "corners": {}}'])
def test_garbled_input_file_fails(tmp_path, text, capsys):
    path = tmp_path / "prediction.json"
    path.write_text(text)
    with pytest.raises(PredictionError):
        prediction.read_input(path)
    assert prediction.main(["--input", str(path), "--output", str(tmp_path / "out.json")]) != 0
    assert not (tmp_path / "out.json").exists()


def test_missing_input_file_fails(tmp_path):
    assert prediction.main(["--input", str(tmp_path / "absent.json"), "--output", str(tmp_path / "out.json")]) != 0
    assert not (tmp_path / "out.json").exists()


# DECKS

def first_cut_cells():
    return cells.all_cells(first_cut.sizes())


def test_free_deck_turns_off_every_device():
    chain = first_cut_cells()
    text = prediction.deck(kit.corner("tt"), chain, CDET)
    devices = sum(len(cell.devices) for cell in chain.values())
    assert text.count(" mm_ok=0") == devices
    assert "mos_tt_mismatch" in text and ".options seed" not in text
    assert text.splitlines()[0].endswith("generated by dapsim.pixel.prediction")


def test_sample_deck_sets_its_seed():
    text = prediction.deck(kit.corner("ss"), first_cut_cells(), CDET, seed=1005)
    assert ".options seed=1005" in text.splitlines() and "mm_ok" not in text
    assert "mos_ss_mismatch" in text


def test_unmarked_device_line_fails():
    chain = first_cut_cells()
    text = "".join(netlist.subckt(cell) for cell in chain.values())
    devices = sum(len(cell.devices) for cell in chain.values())
    with pytest.raises(PredictionError, match="mm_ok"):
        prediction.free_of_mismatch(text, devices + 1)


# SIMULATION

def test_runs_repeat_for_the_same_seeds(tmp_path):
    sizes = first_cut.sizes()
    first = prediction.measure(sizes, CDET, ("tt",), samples=3, root=tmp_path / "a", processes=2)["tt"]
    second = prediction.measure(sizes, CDET, ("tt",), samples=3, root=tmp_path / "b", processes=2)["tt"]
    other = prediction.measure(sizes, CDET, ("tt",), samples=3, first=2001, root=tmp_path / "c",
                               processes=2)["tt"]
    assert first["gains"] == second["gains"]
    assert first["gain_free"] == second["gain_free"] == other["gain_free"]
    assert len(set(first["gains"] + other["gains"])) == 6


def test_free_run_matches_plain_models(tmp_path):
    corner = kit.corner("tt")
    subckts = "".join(netlist.subckt(cell) for cell in first_cut_cells().values())
    plain = netlist.flat_deck(benches.gain_bench(CDET), corner, subckts)
    free = prediction.deck(corner, first_cut_cells(), CDET)
    results = spice.run([spice.Job("plain", plain, ("gain",)), spice.Job("free", free, ("gain",))],
                        root=tmp_path, processes=2)
    assert results["free"]["gain"] == results["plain"]["gain"]


def test_forty_samples_end_to_end(tmp_path, capsys):
    corners = hand_prediction()
    corners["ss"] = predicted(0.02, 0.1)   # a sigma the chain cannot reach, so it must be listed as a miss
    source = write_input(tmp_path / "prediction.json", corners)
    output = tmp_path / "out" / "prediction.json"
    window = detector.write(detector.compute(first_cut.sizes(), runs=tmp_path / "detector"), tmp_path / "detector.json")
    assert prediction.main(["--input", str(source), "--output", str(output), "--detector", str(window),
                            "--runs", str(tmp_path / "runs"), "--processes", "2"]) == 0
    assert output.read_text().startswith('{"generated_by": "dapsim.pixel.prediction')

    result = json.loads(output.read_text())
    assert result["cdet"] == detector.read(window)["bench_capacitance"]
    assert set(result["corners"]) == {"tt", "ss", "ff"}
    for corner in result["corners"].values():
        assert len(corner["measurement"]["gains"]) == 40
        assert len(corner["measurement"]["threshold_ratios"]) == 40
        assert corner["measurement"]["threshold_free"] == pytest.approx(1.0, abs=0.1)
        assert corner["seeds"] == list(range(prediction.SEED, prediction.SEED + 40))
    tt = result["corners"]["tt"]["measurement"]
    assert tt["gain_free"] == pytest.approx(65, abs=1)
    assert 0.01 < tt["sigma"] < 0.06
    assert ("ss", "sigma", MISS) in prediction.open_cases(result)
    assert "ss sigma/mean (miss)" in capsys.readouterr().out
