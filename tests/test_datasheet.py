import pytest

from dapsim import __main__ as command
from dapsim import kit, netlist, spice
from dapsim.pixel import cells, datasheet, detector

NODE_A_TOLERANCE = 0.01      # relative, plotted node A against a direct deck run
PORTS = ("VDD", "VSS", "PD", "VREF", "VBP", "OUT")


def table_lines(**changed):
    """A spec table in signoff's form holding every row of the pixel configuration."""
    figures = {"gain": (64.9, 65.6), "gain_1n": (65.0, 67.8), "gain_3n": (65.1, 65.7), "gain_30n": (64.5, 65.4),
               "gain_100n": (63.1, 64.5), "width": (99.5, 99.5), "height": (95, 95)}
    lines = ["| " + " | ".join(datasheet.TABLE_HEADER) + " |", "|---|---|---|---|---|---|---|---|"]
    for about, name in datasheet.spec_rows().items():
        least, greatest = changed.get(name, figures.get(name, (1, 2)))
        lines.append(f"| {about} | at most 3 | {greatest} | A/A | ff | {least} | {greatest} | met |")
    return lines


def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# SPEC TABLE
def test_spec_table_is_read_by_row_name(tmp_path):
    rows, lines = datasheet.read_spec_table(write_table(tmp_path / "table.md", table_lines()))
    assert set(rows) == set(datasheet.spec_rows().values())
    assert rows["gain_3n"]["Least"] == "65.1" and rows["width"]["Worst"] == "99.5"
    assert len(lines) == len(rows) + 2


def test_missing_spec_table_names_the_run(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="signoff run signoff/pixel.toml"):
        datasheet.read_spec_table(tmp_path / "table.md")


def test_step_fails_without_the_spec_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "SPEC_TABLE", tmp_path / "table.md")
    monkeypatch.setattr(datasheet, "OUTPUT", tmp_path / "doc" / "pixel_datasheet.md")
    assert command.main(["datasheet"]) == 1
    error = capsys.readouterr().err
    assert "table.md does not exist" in error and "signoff run signoff/pixel.toml" in error
    assert not (tmp_path / "doc").exists()


def garbled(kind):
    lines = table_lines()
    if kind == "empty":
        return []
    if kind == "header":
        return [lines[0].replace("Worst", "Best")] + lines[1:]
    if kind == "short_row":
        return lines[:3] + [lines[3].rsplit("|", 2)[0] + "|"] + lines[4:]
    if kind == "unknown_row":
        return lines + ["| Speed of light | at most 1 | 2 | m/s | tt | 1 | 2 | met |"]
    if kind == "dropped_row":
        return [line for line in lines if "30 nA input" not in line]
    if kind == "not_a_number":
        return table_lines(gain_3n=("n/a", 65.7))
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["empty", "header", "short_row", "unknown_row", "dropped_row", "not_a_number"])
def test_garbled_spec_table_is_refused(tmp_path, kind):
    path = write_table(tmp_path / "table.md", garbled(kind))
    with pytest.raises(datasheet.DatasheetError, match="signoff run signoff/pixel.toml"):
        datasheet.read_spec_table(path)


# INPUT RANGE
def rows_of(low=(65.0, 65.0), high=(64.0, 64.0), **changed):
    rows = {"gain_1n": low, "gain_3n": (65.1, 65.7), "gain": (64.9, 65.6), "gain_30n": (64.5, 65.4),
            "gain_100n": high}
    rows.update(changed)
    return {name: {"Least": str(least), "Greatest": str(greatest)} for name, (least, greatest) in rows.items()}


def test_whole_range_inside_the_window():
    _, span = datasheet.gain_range(rows_of())
    assert span == (1e-9, 100e-9)


def test_gain_on_the_limits_is_inside():
    _, span = datasheet.gain_range(rows_of((69.12, 69.12), (58.88, 58.88)))
    assert span == (1e-9, 100e-9)


@pytest.mark.parametrize("gains, span", [
    ({"gain_3n": (65.1, 69.13)}, (10e-9, 100e-9)),
    ({"gain_3n": (69.13, 65.1)}, (10e-9, 100e-9)),
    ({"gain_30n": (58.87, 65.4)}, (1e-9, 10e-9)),
    ({"gain_30n": (65.4, 58.87)}, (1e-9, 10e-9)),
])
def test_gain_just_past_the_window_narrows_the_range(gains, span):
    assert datasheet.gain_range(rows_of(**gains))[1] == span


def test_end_just_past_the_window_narrows_the_range():
    assert datasheet.gain_range(rows_of(low=(65.0, 69.13)))[1] == (3e-9, 100e-9)
    assert datasheet.gain_range(rows_of(high=(58.87, 64.0)))[1] == (1e-9, 30e-9)


def test_gain_outside_at_10na_gives_no_range():
    assert datasheet.gain_range(rows_of(gain=(58.87, 65.0)))[1] is None


# ARRAY LIMIT
def test_array_limit_from_the_supply_line():
    assert datasheet.array_limit(0.3e-6, 85) == pytest.approx(43.53e-9, rel=1e-3)


def test_array_limit_refuses_a_line_that_never_meets_the_rating():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.array_limit(4.1e-6, 85)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.array_limit(0.3e-6, -1)


# SIMULATED DATASHEET
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return datasheet.simulate(tmp_path_factory.mktemp("runs"))


def direct_node_a(tmp_path, corner_name="tt"):
    """Node A at 10 nA from an operating point of the committed supply bench and cells."""
    bench = (kit.ROOT / "benches" / "supply.sp").read_text()
    bench = bench.replace("print idd_ua", "let node_a = v(xpix.A)\nprint node_a")
    subckts = "".join(path.read_text() for path in sorted((kit.ROOT / "cells").glob("dap_*.spice"))
                      if not path.stem.startswith("dap_ldo"))
    deck = netlist.flat_deck(bench, kit.corner(corner_name), subckts)
    return spice.run_one(spice.Job("node_a", deck, ("node_a",)), tmp_path)["node_a"]


# CROSSINGS
CROSSINGS = ({("pixel", "ss, 0.95 V, -40 C"): {"gain": (64.3, 64.3, "A/A", "met")},
              ("pixel", "ff, 0.95 V, 85 C"): {"gain_3n": (71.21, 71.21, "A/A", "missed"),
                                               "dark_out": (0.0025, 0.0025, "V", "met")},
              ("ldo", "ss, 1.2 V, -40 C"): {"vout": (0.99, 1.0, "V", "missed")}}, "abc1234")


def test_crossing_text_names_each_missed_pixel_row_and_the_build():
    body = datasheet.crossing_text(CROSSINGS)
    assert "the gain at 3 nA is 71.21 (ff, 0.95 V, 85 C)" in body and "commit abc1234" in body
    assert "vout" not in body and "dark" not in body


def test_crossing_text_says_when_every_row_is_met():
    record = {key: {row: values[:3] + ("met",) for row, values in rows.items()} for key, rows in CROSSINGS[0].items()}
    assert datasheet.crossing_text((record, "abc1234")).startswith("The pixel meets every row at the crossings")


def test_crossing_text_without_a_pixel_case_fails():
    with pytest.raises(datasheet.DatasheetError, match="no crossing of the pixel"):
        datasheet.crossing_text(({("ldo", "ss, 1.2 V, -40 C"): {}}, "abc1234"))


@pytest.mark.slow
def test_plotted_node_a_at_10na_agrees_with_a_deck_run(runs, tmp_path):
    curve = runs["transfer"]["tt"]
    plotted = datasheet.value_at(curve, "node_a", 10e-9)
    assert 10e-9 in [pytest.approx(current, rel=1e-9) for current in curve["current"]]
    assert plotted == pytest.approx(direct_node_a(tmp_path), rel=NODE_A_TOLERANCE)


@pytest.mark.slow
def test_text_holds_every_port_and_spec_row(runs, tmp_path):
    rows, lines = datasheet.read_spec_table(write_table(tmp_path / "table.md", table_lines()))
    detector_result = detector.read(None, cells.load_sizes())
    body = datasheet.text(rows, lines, detector_result, runs, CROSSINGS)
    assert body.splitlines()[0].startswith("<!-- generated by dapsim.pixel.datasheet")
    for port in PORTS:
        assert f"\n| {port} | " in body
    for about, name in datasheet.spec_rows().items():
        assert (f"\n| {about} | " in body) != name.startswith("model")
    assert "from 1 nA to 100 nA" in body and "the gain at 3 nA is 71.21 (ff, 0.95 V, 85 C)" in body
    for name in ("transfer", "threshold"):
        assert f"({datasheet.PLOTS}/{name}.png)" in body and f"{datasheet.RUN_PREFIX}_{name}_tt" in body


@pytest.mark.slow
def test_plots_are_equal_bytes_on_a_second_run(runs, tmp_path):
    first = datasheet.plot(runs, tmp_path / "first")
    second = datasheet.plot(runs, tmp_path / "second")
    assert [path.name for path in first] == ["transfer.png", "threshold.png"]
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()


@pytest.mark.slow
def test_threshold_follows_iref(runs):
    for point in runs["threshold"]:
        assert point["threshold"] == pytest.approx(point["iref"] / 256, rel=0.05)
    assert [point["iref"] for point in runs["threshold"]] == sorted(datasheet.IREF_VALUES)


def test_garbled_sweep_is_refused(tmp_path):
    (tmp_path / "sweep.txt").write_text("i(idet) v(xpix.a) v(out)\n1e-9 0.2 0.0\n")
    with pytest.raises(datasheet.DatasheetError, match="not the whole sweep"):
        datasheet.read_sweep(tmp_path)
    (tmp_path / "sweep.txt").write_text("i(idet) v(xpix.a) v(out)\n1e-9 nope 0.0\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_sweep(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="was not written"):
        datasheet.read_sweep(tmp_path / "missing")


# HAND-OVER MODEL
def test_model_section_gives_the_worst_of_each_model_row(tmp_path):
    rows, _ = datasheet.read_spec_table(write_table(tmp_path / "table.md",
                                                    table_lines(model_supply=(0.01, 0.054))))
    body = datasheet.model_text(rows)
    assert "| supply current at 1, 10 and 30 nA | at most 3 | 5.40% |" in body
    assert body.count("\n| ") == len(datasheet.MODEL_ROWS) + 1


@pytest.mark.parametrize("typical, greatest", [(0.02, 0.08), (0.08, 0.02)])
def test_model_section_takes_the_greatest_of_a_printed_row(tmp_path, typical, greatest):
    lines = table_lines(model_threshold_1n=(min(typical, greatest), max(typical, greatest)))
    # signoff puts a printed row's typical figure in its Worst column
    about = next(about for about, name in datasheet.spec_rows().items() if name == "model_threshold_1n")
    lines = [line.replace(f"| {about} | at most 3 | {max(typical, greatest)} |", f"| {about} | no limit | {typical} |")
             for line in lines]
    rows, _ = datasheet.read_spec_table(write_table(tmp_path / "table.md", lines))
    assert f"| threshold at 1 nA | no limit | {max(typical, greatest):.2%} |" in datasheet.model_text(rows)


def test_model_section_without_its_rows_fails(tmp_path):
    rows, _ = datasheet.read_spec_table(write_table(tmp_path / "table.md", table_lines()))
    del rows["model_bandwidth"]
    with pytest.raises(datasheet.DatasheetError, match="no model_bandwidth row"):
        datasheet.model_text(rows)


@pytest.mark.parametrize("first, second", [("65.64418", "65.64449"), ("0.0473217", "0.0473219")])
def test_spec_table_figures_do_not_move_with_the_extraction(first, second):
    about = next(about for about, name in datasheet.spec_rows().items() if name == "gain")
    tables = []
    for figure in (first, second):
        row = f"| {about} | at least 58.88 | {figure} | A/A | ff | 64.9 | {figure} | met |"
        tables.append(datasheet.spec_table(table_lines()[:2] + [row]))
    assert tables[0] == tables[1]
    assert tables[0].splitlines()[2] == f"| {about} | at least 58.88 | {float(first):.3g} | A/A | ff | 64.9 | " \
                                        f"{float(first):.3g} | met |"


def test_spec_table_leaves_out_the_model_rows_and_keeps_words():
    table = datasheet.spec_table(table_lines())
    names = datasheet.spec_rows()
    assert all(not names[line.split(" | ")[0][2:]].startswith("model") for line in table.splitlines()[2:])
    assert "| at most 3 |" in table and "| met |" in table

