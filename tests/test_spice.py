import functools
import os
import re
import signal
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from dapsim import __main__ as command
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


# WORKER COUNT
@pytest.fixture
def eight_cores(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.delenv(spice.WORKERS, raising=False)


@pytest.mark.parametrize("value, count", [(None, 8), ("3", 3), ("1", 1), ("8", 8), ("9", 8), ("64", 8)])
def test_worker_count_is_capped(eight_cores, monkeypatch, value, count):
    if value is not None:
        monkeypatch.setenv(spice.WORKERS, value)
    assert spice.workers() == count


@pytest.mark.parametrize("value", ["0", "00", "-2", "2.5", "two", "", " 2", "2 ", "+2", "\u0662"])
def test_bad_worker_cap_is_refused(eight_cores, monkeypatch, value):
    monkeypatch.setenv(spice.WORKERS, value)
    with pytest.raises(spice.SpiceError, match=f"DAPSIM_WORKERS is {re.escape(repr(value))}, not a positive"):
        spice.workers()


class CountingPool(ProcessPoolExecutor):
    sizes = []

    def __init__(self, max_workers, **options):
        CountingPool.sizes.append(max_workers)
        super().__init__(max_workers=max_workers, **options)


@pytest.mark.parametrize("cap, processes, size", [(None, 2, 2), ("1", None, 1), ("1", 2, 1), ("3", 2, 2)])
def test_pool_takes_the_capped_count(tmp_path, monkeypatch, cap, processes, size):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(spice, "ProcessPoolExecutor", CountingPool)
    monkeypatch.setattr(CountingPool, "sizes", [])
    if cap is None:
        monkeypatch.delenv(spice.WORKERS, raising=False)
    else:
        monkeypatch.setenv(spice.WORKERS, cap)
    jobs = [spice.Job(f"job{index}", deck(), ("vgs",)) for index in range(3)]
    assert sorted(spice.run(jobs, root=tmp_path, processes=processes)) == ["job0", "job1", "job2"]
    assert CountingPool.sizes == [size]


@pytest.mark.parametrize("value", ["0", "many"])
def test_every_step_refuses_a_bad_cap(monkeypatch, capsys, value):
    monkeypatch.setenv(spice.WORKERS, value)
    assert command.main(["tables", "--corner", "nocorner"]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"dapsim tables: DAPSIM_WORKERS is '{value}'")


# INTERRUPTED RUNS
POLLS = 400
POLL = 0.05      # s
# The step's six sweeps take about 25 s on two cores, so ending within 100 polls is the signal's doing.
POLLS_TO_END = 100


def stat_fields(pid):
    """Fields 3 onward of /proc/PID/stat, or None once the process is gone."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (FileNotFoundError, ProcessLookupError):
        return None


def descendants(pid):
    children = {}
    for entry in Path("/proc").iterdir():
        fields = stat_fields(entry.name) if entry.name.isdigit() else None
        if fields:
            children.setdefault(int(fields[1]), []).append(int(entry.name))
    found, queue = [], [pid]
    while queue:
        for child in children.get(queue.pop(), []):
            found.append(child)
            queue.append(child)
    return found


def command_name(pid):
    try:
        return Path(f"/proc/{pid}/comm").read_text().strip()
    except (FileNotFoundError, ProcessLookupError):
        return None


def alive(pid, started):
    # The start time tells a reused process id from the recorded process, and a zombie has already ended.
    fields = stat_fields(pid)
    return fields is not None and fields[19] == started and fields[0] not in "ZX"


def start_step(cores):
    # A background job of a non-interactive shell inherits SIGINT as ignored, and Python keeps it so. The step
    # is started the way a terminal starts it, with the default disposition that Ctrl-C relies on.
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    os.sched_setaffinity(0, cores)


@pytest.mark.parametrize("signum", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
def test_interrupted_step_leaves_no_process(tmp_path, signum):
    directory = tmp_path / "tables"
    cores = sorted(os.sched_getaffinity(0))[:2]
    # a cap in the caller's shell would leave fewer ngspice runs than the polls wait for
    environment = dict(os.environ, PDK=kit.KIT, DAPSIM_RUNS=str(tmp_path / "runs"), DAPSIM_WORKERS=str(len(cores)))
    step = subprocess.Popen([sys.executable, "-m", "dapsim", "tables", "--directory", str(directory)],
                            cwd=kit.ROOT, env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                            preexec_fn=functools.partial(start_step, cores))
    recorded = {}
    try:
        # wait for every worker's ngspice
        runs = len(cores)
        for _ in range(POLLS):
            assert step.poll() is None, "the step ended before its ngspice runs started"
            tree = descendants(step.pid)
            if sum(command_name(pid) == "ngspice" for pid in tree) >= runs:
                break
            time.sleep(POLL)
        else:
            pytest.fail(f"no {runs} ngspice runs under the step after {POLLS} polls")
        for pid in [step.pid, *tree]:
            fields = stat_fields(pid)
            if fields:
                recorded[pid] = fields[19]
        assert len(recorded) >= 1 + 2 * runs, {pid: command_name(pid) for pid in recorded}

        step.send_signal(signum)
        for _ in range(POLLS_TO_END):
            left = [pid for pid, started in recorded.items() if alive(pid, started)]
            if step.poll() is not None and not left:
                break
            time.sleep(POLL)
        else:
            pytest.fail(f"still running {POLLS_TO_END} polls after the signal: "
                        f"{[(pid, command_name(pid)) for pid in left]}")
        assert step.returncode != 0
    finally:
        if step.poll() is None:
            step.kill()
            step.wait()
        for pid, started in recorded.items():
            if alive(pid, started):
                os.kill(pid, signal.SIGKILL)
    assert [path.name for path in directory.glob("*") if path.suffix != ".partial"] == []


def test_interrupt_test_passes_with_sigint_ignored(tmp_path):
    """The SIGINT case, run by a pytest that is a background job of a non-interactive shell, as CI may start it."""
    case = "tests/test_spice.py::test_interrupted_step_leaves_no_process[SIGINT]"
    command = f"{sys.executable} -m pytest -q -p no:cacheprovider {case} & wait $!"
    done = subprocess.run(["sh", "-c", command], cwd=kit.ROOT, capture_output=True, text=True,
                          env=dict(os.environ, DAPSIM_RUNS=str(tmp_path / "runs")),
                          preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_IGN))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "1 passed" in done.stdout
