import pytest

from dapsim import kit, spice

DIODE = """diode-connected nmos
{header}XM1 d d 0 0 sg13_lv_nmos w=4u l=10u ng=1
Id 0 d 40n
.control
op
let vgs = v(d)
print vgs
{extra}
.endc
.end
"""


def deck(extra=""):
    return DIODE.format(header=kit.header(kit.corner("tt")), extra=extra)


def test_values_are_read(tmp_path):
    result = spice.run([spice.Job("ok", deck(), ("vgs",))], root=tmp_path)["ok"]
    assert 0.05 < result["vgs"] < 0.3


def test_pool_keeps_jobs_apart(tmp_path):
    jobs = [spice.Job(f"job{index}", deck(), ("vgs",)) for index in range(3)]
    results = spice.run(jobs, root=tmp_path, processes=2)
    assert sorted(results) == ["job0", "job1", "job2"]
    assert all((tmp_path / name / ".spiceinit").read_text().rstrip().endswith("set num_threads=1") for name in results)


def test_deck_error_raises(tmp_path):
    broken = deck().replace("sg13_lv_nmos", "nokit_nmos")
    with pytest.raises(spice.SpiceError):
        spice.run([spice.Job("broken", broken, ("vgs",))], root=tmp_path)


def test_missing_value_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing values gain"):
        spice.run([spice.Job("missing", deck(), ("vgs", "gain"))], root=tmp_path)


def test_failed_measure_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run([spice.Job("measure", deck("meas op late find v(d)"), ("vgs",))], root=tmp_path)


@pytest.mark.parametrize("line, message", [
    ("gain = 6.4e+01x", "not a number"),
    ("gain = nan", "nan"),
    ("gain 64", "unparsed line"),
    ("Error: no such device", "Error"),
])
def test_garbled_output_raises(line, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(f"\nCircuit: bench\nvgs = 1.5e-01\n{line}\n", ("vgs",))


def test_clean_output_parses():
    assert spice.parse("\nNote: No compatibility mode selected!\nvgs = 1.5e-01\n", ("vgs",)) == {"vgs": 0.15}
