import ctypes
import functools
import math
import multiprocessing
import os
import re
import shutil
import signal
import subprocess
import threading
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

RUNS = Path(os.environ.get("DAPSIM_RUNS") or kit.ROOT / "build" / "runs")
WORKERS = "DAPSIM_WORKERS"
SEED = 1001              # first mismatch seed of the Monte Carlo runs, and of a deck made by hand
PR_SET_PDEATHSIG = 1
# Loaded here because a forked child must not dlopen before it execs.
LIBC = ctypes.CDLL(None, use_errno=True)
RESULT = re.compile(r"^\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*(\S.*?)\s*$")
ERRORS = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|no such vector|timestep too small|"
                    r"simulation\(s\) aborted|singular matrix|failed!|unknown subckt|unknown model", re.I)
# Lines ngspice prints on every run; anything else that is not a result is refused.
CHATTER = re.compile(r"^\s*$|^\s*Note:|^\s*Circuit:|^\s*Doing analysis at|^\s*Using SPARSE|^\s*No\. of Data Rows|"
                     r"^\s*Reference value|^\s*Warning: .*(temperature|Model issue|is not supported)|^\s*-+\s*$|"
                     r"^\s*(binary raw file|Total analysis time|Total elapsed time|Simulation time)|"
                     r"^\s*Initial Transient Solution|^\s*Node\s+Voltage\s*$|^\s*Source\s+Current\s*$|"
                     r"^\s*ngspice.*done\s*$", re.I)


class SpiceError(Exception):
    pass


@dataclass
class Job:
    name: str
    deck: str
    expect: tuple = ()
    files: dict = field(default_factory=dict)
    minutes: float = 10


# PROCESS LIFETIME
def die_with_parent(signum, parent):
    """Has the kernel send signum to this process when its parent ends, and ends now if the parent already has."""
    if LIBC.prctl(PR_SET_PDEATHSIG, int(signum), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        os._exit(1)


def start_worker(parent):
    # The parent handles Ctrl-C and ends its workers. A worker that took SIGINT itself would report the
    # interrupt as a job failure and go on to the next job.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    die_with_parent(signal.SIGTERM, parent)


def stop_workers(pool):
    # ProcessPoolExecutor before Python 3.14 has no public call that ends busy workers.
    for process in list((pool._processes or {}).values()):
        process.terminate()
    pool.shutdown(wait=True, cancel_futures=True)


def raise_exit(signum, frame):
    raise SystemExit(128 + signum)


def spiceinit_text():
    return kit.spiceinit().read_text() + "\nset num_threads=1\n"


def parse(text, expect=(), where="ngspice"):
    """Results of 'name = value' lines. Raises on an error line, an unknown line, a garbled or missing value."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERRORS.search(line):
            raise SpiceError(f"{where}: line {number}: {line.strip()}")
        match = RESULT.match(line)
        if match:
            name, raw = match.groups()
            try:
                value = float(raw)
            except ValueError:
                raise SpiceError(f"{where}: line {number}: value of {name} is not a number: {raw!r}") from None
            if math.isnan(value):
                raise SpiceError(f"{where}: line {number}: {name} is nan")
            values[name] = value
        elif not CHATTER.match(line):
            raise SpiceError(f"{where}: line {number}: unparsed line: {line.strip()!r}")
    missing = [name for name in expect if name not in values]
    if missing:
        raise SpiceError(f"{where}: missing values {', '.join(missing)}")
    return values


def run_one(job, root=RUNS):
    folder = Path(root) / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    for name, text in job.files.items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(job.deck)
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=job.minutes * 60,
                              preexec_fn=functools.partial(die_with_parent, signal.SIGKILL, os.getpid()))
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{job.name}: ngspice ran past {job.minutes} minutes") from None
    (folder / "stdout.txt").write_text(done.stdout)
    (folder / "stderr.txt").write_text(done.stderr)
    where = f"{job.name} ({folder})"
    for line in done.stderr.splitlines():
        if ERRORS.search(line):
            raise SpiceError(f"{where}: {line.strip()}")
    if done.returncode != 0:
        raise SpiceError(f"{where}: ngspice exited with {done.returncode}")
    return parse(done.stdout, job.expect, where)


# POOL SIZE
def worker_cap():
    """The cap that DAPSIM_WORKERS sets on the pool, or None when it is unset."""
    value = os.environ.get(WORKERS)
    if value is None:
        return None
    if not re.fullmatch(r"[0-9]+", value) or int(value) < 1:
        raise SpiceError(f"{WORKERS} is {value!r}, not a positive whole number of pool workers; set it to a count "
                         "such as 2, or unset it to use every core this process may run on")
    return int(value)


def workers():
    cores = max(1, len(os.sched_getaffinity(0)))
    cap = worker_cap()
    return cores if cap is None else min(cores, cap)


def run(jobs, root=RUNS, processes=None):
    """Results of every job by name; the first failure raises after the pool has drained."""
    jobs = list(jobs)
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SpiceError("two jobs share a run folder name")
    if len(jobs) == 1:
        return {jobs[0].name: run_one(jobs[0], root)}

    # SIGTERM and Ctrl-C end the workers at once, and their ngspice runs with them
    on_main_thread = threading.current_thread() is threading.main_thread()
    previous = signal.signal(signal.SIGTERM, raise_exit) if on_main_thread else None
    count = workers() if processes is None else min(processes, worker_cap() or processes)
    pool = ProcessPoolExecutor(max_workers=min(count, len(jobs)),
                               mp_context=multiprocessing.get_context("fork"), initializer=start_worker,
                               initargs=(os.getpid(),))
    try:
        futures = {job.name: pool.submit(run_one, job, root) for job in jobs}
        results = {name: future.result() for name, future in futures.items()}
    except (KeyboardInterrupt, SystemExit):
        stop_workers(pool)
        raise
    finally:
        pool.shutdown(wait=True)
        if previous is not None:
            signal.signal(signal.SIGTERM, previous)
    return results
