import pytest

from dapsim import crossings

CASE = crossings.CASES[1]
STDOUT = """gain ff temp=85.0 vdd=0.95: gain=66.715
row gain, met: 66.71535 A/A (at least 58.88, at most 69.12) at ff temp=85.0 vdd=0.95
row gain_3n, missed: 71.21434 A/A (at least 58.88, at most 69.12) at ff temp=85.0 vdd=0.95
Not a sign-off. Extracted netlists; runs in build/signoff/pixel_crossings.sim.gain+dark/spec
"""
VALUES = """row,where,value,unit,netlist
gain,ff temp=85.0 vdd=0.95,66.715354019,A/A,layout
gain_3n,ff temp=85.0 vdd=0.95,71.214335416,A/A,layout
"""


def record(tmp_path, rows=None, commit="abc1234"):
    results = {"pixel": {"ff, 0.95 V, 85 C": rows or crossings.read_run(CASE, STDOUT, VALUES)}}
    path = tmp_path / "crossings.csv"
    path.write_text(crossings.record_text(results, commit))
    return path


# ONE RUN
def test_run_gives_values_and_verdicts():
    rows = crossings.read_run(CASE, STDOUT, VALUES)
    assert rows["gain"] == (pytest.approx(66.715354019), pytest.approx(66.715354019), "A/A", "met")
    assert rows["gain_3n"][3] == "missed"
    assert crossings.values_path(STDOUT).parts[-2:] == ("spec", "values.csv")


@pytest.mark.parametrize("order", [(0.9, 1.0), (1.0, 0.9)])
def test_least_and_greatest_in_either_order(order):
    values = "row,where,value,unit\n" + "".join(f"vout,tt iload={index},{value},V\n"
                                                for index, value in enumerate(order))
    rows = crossings.read_run(CASE, "row vout, met: 0.9 V\n", values)
    assert rows["vout"][:2] == (0.9, 1.0)


@pytest.mark.parametrize("stdout, values, message", [
    (STDOUT.replace("row gain_3n, missed", "row gain_3n missed"), VALUES, "no verdict for gain_3n"),
    (STDOUT, VALUES.replace("71.214335416", "71.2x"), "not a number"),
    (STDOUT, "row,where\n", "no row, value and unit"),
    (STDOUT, "row,where,value,unit\n", "no row"),
])
def test_garbled_run_fails(stdout, values, message):
    with pytest.raises(crossings.CrossingsError, match=message):
        crossings.read_run(CASE, stdout, values)


def test_run_without_its_folder_fails():
    with pytest.raises(crossings.CrossingsError, match="run folder"):
        crossings.values_path("row gain, met: 64\n")


@pytest.mark.parametrize("returncode, stdout", [(0, STDOUT.replace("missed", "met")), (1, STDOUT)])
def test_exit_of_a_run_with_figures_is_kept(returncode, stdout):
    crossings.check_exit(CASE, returncode, stdout, "")


@pytest.mark.parametrize("returncode, stdout", [
    (1, STDOUT.replace("missed", "met")),
    (2, STDOUT),
    (1, "Traceback (most recent call last):\n"),
])
def test_exit_without_a_missed_row_fails(returncode, stdout):
    with pytest.raises(crossings.CrossingsError, match=f"exited with {returncode}"):
        crossings.check_exit(CASE, returncode, stdout, "")


# RECORD
def test_record_reads_back_and_names_its_misses(tmp_path):
    found, commit = crossings.read_record(record(tmp_path))
    assert commit == "abc1234"
    assert crossings.misses(found) == [("pixel", "ff, 0.95 V, 85 C", "gain_3n", 71.214, 71.214, "A/A")]
    assert found[("pixel", "ff, 0.95 V, 85 C")]["gain"][3] == "met"


def test_record_names_its_generator_first(tmp_path):
    assert record(tmp_path).read_text().startswith(f"# {crossings.STAMP}\n")


@pytest.mark.parametrize("old, new, message", [
    ('abc1234,pixel,"ff, 0.95 V, 85 C",gain,', 'def5678,pixel,"ff, 0.95 V, 85 C",gain,', "2 builds"),
    (",met\n", ",passed\n", "not one of met, missed, not measured, measured"),
    ("66.715", "sixty", "not a number"),
    ("commit,block", "build,block", "columns"),
])
def test_garbled_record_fails(tmp_path, old, new, message):
    path = record(tmp_path)
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(crossings.CrossingsError, match=message):
        crossings.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="missing"):
        crossings.read_record(tmp_path / "crossings.csv")


# REPORT
def marked(block="pixel"):
    begin, end = crossings.BEGIN.format(block=block), crossings.END.format(block=block)
    return f"# Crossings\n\nText before.\n\n{begin}\nold table\n{end}\n\nText after.\n"


def test_report_table_is_replaced_from_the_record(tmp_path):
    found, _ = crossings.read_record(record(tmp_path))
    text = crossings.update_report(marked(), found)
    assert "old table" not in text and "Text before." in text and "Text after." in text
    assert "| ff, 0.95 V, 85 C | 71.21 | 66.72 | missed: gain_3n |" in text
    assert crossings.update_report(text, found) == text


def test_report_without_its_markers_fails(tmp_path):
    found, _ = crossings.read_record(record(tmp_path))
    with pytest.raises(crossings.CrossingsError, match="no single marked table"):
        crossings.update_report(marked("ldo"), found)


def test_unknown_block_is_refused():
    with pytest.raises(SystemExit, match="unknown block"):
        crossings.main(["nokit"])


# ROWS WITHOUT A VALUE
UNMEASURED = STDOUT.replace("Not a sign-off", "row powerup_1n, not measured: 1 of 1 runs gave no value\nNot a sign-off")


def test_a_row_without_a_value_is_recorded_and_counted_as_missed(tmp_path):
    crossings.check_exit(CASE, 1, UNMEASURED.replace("missed", "met"), "")
    rows = crossings.read_run(CASE, UNMEASURED, VALUES)
    assert rows["powerup_1n"][3] == "not measured"
    found, _ = crossings.read_record(record(tmp_path, rows))
    assert ("pixel", "ff, 0.95 V, 85 C", "powerup_1n") in [miss[:3] for miss in crossings.misses(found)]
    assert "| not measured |" in crossings.table(found, "pixel")
    assert "not measured: powerup_1n" in crossings.table(found, "pixel")


def test_a_met_row_without_a_value_fails():
    stdout = STDOUT.replace("Not a sign-off", "row powerup_1n, met: 64\nNot a sign-off")
    with pytest.raises(crossings.CrossingsError, match="powerup_1n is met but has no value"):
        crossings.read_run(CASE, stdout, VALUES)


def test_a_record_with_a_value_for_an_unmeasured_row_fails(tmp_path):
    path = record(tmp_path)
    path.write_text(path.read_text().replace(",met\n", ",not measured\n", 1))
    with pytest.raises(crossings.CrossingsError, match="not measured"):
        crossings.read_record(path)


def test_a_printed_row_is_measured_and_no_miss(tmp_path):
    stdout = STDOUT.replace("row gain_3n, missed", "row gain_3n, measured")
    rows = crossings.read_run(CASE, stdout, VALUES)
    assert rows["gain_3n"][3] == "measured"
    with pytest.raises(crossings.CrossingsError, match="exited with 1"):
        crossings.check_exit(CASE, 1, stdout, "")
    found, _ = crossings.read_record(record(tmp_path, rows))
    assert crossings.misses(found) == []
    assert crossings.table(found, "pixel").endswith("| met |")
