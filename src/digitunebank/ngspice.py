"""One runner for every ngspice deck: write the deck, run ngspice in batch, parse measured values.

Decks print what they measure from their .control block as lines `RESULT <name> <value>`,
so a designer rerunning a deck by hand sees the same numbers the checks read.
"""
from __future__ import annotations

import fcntl
import os
import re
import subprocess
import threading
import time
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)")


def cores() -> int:
    """Cores this process may run on (its affinity mask, not the machine's count); DTB_JOBS overrides."""
    return int(os.environ.get("DTB_JOBS") or len(os.sched_getaffinity(0)))


N_JOBS = cores()


def _slot_dir() -> Path:
    # one ngspice per core across every thread (benches nest thread pools) and every process (`signoff` runs its
    # pre- and post-layout branches as two processes: with a per-process limit they ran 2x oversubscribed). The
    # slots are N lock files in the build root (each test run has its own); flock is released if a process dies.
    from .variant import build_root
    return Path(os.environ.get("DTB_SLOT_DIR") or build_root() / ".ngspice_slots")


@contextmanager
def _slot():
    d = _slot_dir()
    d.mkdir(parents=True, exist_ok=True)
    while True:
        for i in range(N_JOBS):
            fd = os.open(d / f"slot{i}", os.O_CREAT | os.O_RDWR, 0o644)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(fd)
                continue
            try:
                yield i
            finally:
                fcntl.flock(fd, fcntl.LOCK_UN)
                os.close(fd)
            return
        time.sleep(0.2)


class SimError(RuntimeError):
    """A bench did not run or did not print what it promised: never a pass."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set: the kit's models cannot be found")
    return Path(root)


def model_lib() -> Path:
    """The kit's combined model library (loads ~3x faster than libs.tech/ngspice's)."""
    pdk = os.environ.get("PDK", "sky130A")
    lib = pdk_root() / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SimError(f"kit '{pdk}': no model library {lib.relative_to(pdk_root())} under $PDK_ROOT "
                       "(this generator targets sky130A)")
    return lib


def lib_line(section: str) -> str:
    return f".lib {model_lib()} {section}"


@dataclass
class SimResult:
    deck: Path
    values: dict = field(default_factory=dict)
    series: dict = field(default_factory=dict)  # name -> list of values (repeated RESULT lines)
    seconds: float = 0.0
    log: str = ""

    def get(self, name: str) -> float:
        if name not in self.values:
            raise SimError(f"{self.deck.name}: measurement '{name}' missing (see {self.deck.with_suffix('.log')})")
        return self.values[name]


def run_deck(text: str, path: Path, expect: tuple = ()) -> SimResult:
    """Write `text` to `path`, run ngspice -b on it, return the RESULT values.

    Raises SimError when ngspice fails or an expected measurement is missing."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # atomic: flow branches run in parallel processes and may write the same deck (same text) at once
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)
    # ngspice is built with OpenMP: by default each run spawns a thread per core, and parallel runs then
    # thrash (measured: 30 s alone, > 7 min with two runs on two cores). One thread per run, one run per core.
    init = path.parent / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\n")
    with _slot():
        return _run(path, expect)


def _run(path: Path, expect: tuple) -> SimResult:
    t0 = time.time()
    # no wall-clock limit: a deck's work is bounded by its simulated time and step, not by how loaded the machine is
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = proc.stdout + "\n" + proc.stderr
    path.with_suffix(".log").write_text(log)
    res = SimResult(deck=path, seconds=time.time() - t0, log=log)
    for line in proc.stdout.splitlines():
        m = _RESULT.match(line.strip())
        if not m:
            continue
        try:
            val = float(m.group(2))
        except ValueError:
            continue  # a failed .meas prints text: leave it missing
        res.values[m.group(1)] = val
        res.series.setdefault(m.group(1), []).append(val)
    if proc.returncode != 0 and not res.values:
        raise SimError(f"{path.name}: ngspice exit {proc.returncode}; see {path.with_suffix('.log')}")
    for name in expect:
        res.get(name)
    return res


def run_many(jobs: list, workers: int | None = None) -> list:
    """Run (text, path, expect) jobs in parallel, one ngspice per core."""
    workers = workers or N_JOBS
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(run_deck, t, p, e) for (t, p, e) in jobs]
        return [f.result() for f in futs]
