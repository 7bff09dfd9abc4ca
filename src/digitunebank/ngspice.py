"""One runner for every ngspice deck: write the deck, run ngspice in batch, parse measured values.

Decks print what they measure from their .control block as lines `RESULT <name> <value>`,
so a designer who reruns a deck with `ngspice -b` sees the same numbers the checks read.

A run that cannot be read is a SimError, never a partial result: ngspice missing from PATH, ngspice exiting
non-zero (whatever it printed before), a RESULT line whose value is not a finite number or that has more than
one value, an expected measurement absent. `RESULT <name>` with no value is what ngspice's echo prints for a
variable a failed `.meas` left undefined: that name is missing (SimResult.get names the line).
"""
from __future__ import annotations

import math
import os
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path


def cores() -> int:
    """Cores this process may run on (its affinity mask, not the machine's count); DTB_JOBS overrides."""
    return int(os.environ.get("DTB_JOBS") or len(os.sched_getaffinity(0)))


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


# The kit's ngspice init, beside its combined library: "Copy this file to the directory where ngspice is run, and
# rename it to .spiceinit". It sets ngbehavior=hsa, the BSIM compatibility mode in which a multi-finger device
# takes its model bin from the width per finger (without it, a w=120 nf=60 device lands on a wide-device bin:
# +28 % Id at the pair's bias), and ng_nomodcheck.
KIT_INIT = Path("libs.tech") / "combined" / "spinit"
# ours after the kit's: ngspice is built with OpenMP and by default spawns a thread per core in every run; parallel
# runs then thrash (measured: 30 s alone, > 7 min with two runs on two cores). One thread per run, one run per core.
OWN_INIT = ("set num_threads=1",)


def kit_init() -> list:
    """The command lines (`set ...`) of the kit's ngspice init under $PDK_ROOT; a missing or empty one is a
    SimError (a deck run without it would not be simulated as the kit prescribes)."""
    pdk = os.environ.get("PDK", "sky130A")
    path = pdk_root() / pdk / KIT_INIT
    if not path.is_file():
        raise SimError(f"kit '{pdk}': no ngspice init {KIT_INIT} under $PDK_ROOT")
    lines = [ln.strip() for ln in path.read_text().splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    if not any(ln.split()[:1] == ["set"] for ln in lines):
        raise SimError(f"kit '{pdk}': its ngspice init {KIT_INIT} sets nothing")
    return lines


def init_lines() -> list:
    """Every line a deck folder's .spiceinit must hold: the kit's init, then one OpenMP thread."""
    return kit_init() + list(OWN_INIT)


def write_init(folder: Path, extra: tuple = ()) -> Path:
    """The .spiceinit of a deck folder: the kit's init, one thread, then `extra` lines (e.g. an `osdi` load).
    Written unless one holding every required line and `extra` is there already (atomic: parallel writers)."""
    init = Path(folder) / ".spiceinit"
    want = init_lines() + list(extra)
    if init.is_file() and set(want) <= {ln.strip() for ln in init.read_text().splitlines()}:
        return init
    text = "* the kit's ngspice init (libs.tech/combined/spinit under $PDK_ROOT), then this project's\n"
    tmp = init.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text + "\n".join(want) + "\n")
    os.replace(tmp, init)
    return init


@dataclass
class SimResult:
    deck: Path
    values: dict = field(default_factory=dict)
    series: dict = field(default_factory=dict)  # name -> list of values (repeated RESULT lines)
    seconds: float = 0.0
    log: str = ""
    cpu: float = 0.0     # user + sys CPU seconds of the ngspice process
    failed: dict = field(default_factory=dict)  # name -> output line of a `RESULT <name>` printed with no value

    def get(self, name: str) -> float:
        if name not in self.values:
            why = (f"printed with no value on output line {self.failed[name]} (its measurement failed)"
                   if name in self.failed else "missing")
            raise SimError(f"{self.deck.name}: measurement '{name}' {why} (see {self.deck.with_suffix('.log')})")
        return self.values[name]


def read_results(text: str, source: str) -> tuple:
    """(values, series, failed) of the RESULT lines in ngspice's standard output `text`: values {name: last
    value}, series {name: [every value in order]}, failed {name: line number} of `RESULT <name>` printed with no
    value. A RESULT line with more than one value, or a value that is not a finite number, raises SimError
    naming `source` and the line."""
    values, series, failed = {}, {}, {}
    for n, raw in enumerate(text.splitlines(), 1):
        tok = raw.split()
        if not tok or tok[0] != "RESULT":
            continue
        if len(tok) == 1:
            raise SimError(f"{source}: line {n} {raw.strip()!r}: a RESULT line with no name")
        if len(tok) == 2:
            failed[tok[1]] = n
            continue
        if len(tok) > 3:
            raise SimError(f"{source}: line {n} {raw.strip()!r}: more than one value, want 'RESULT <name> <number>'")
        try:
            val = float(tok[2])
        except ValueError:
            raise SimError(f"{source}: line {n} {raw.strip()!r}: value {tok[2]!r} is not a number") from None
        if not math.isfinite(val):
            raise SimError(f"{source}: line {n} {raw.strip()!r}: value {tok[2]!r} is not a finite number")
        values[tok[1]] = val
        series.setdefault(tok[1], []).append(val)
    return values, series, failed


def run_deck(text: str, path: Path, expect: tuple = ()) -> SimResult:
    """Write `text` to `path`, run ngspice -b on it, return the RESULT values.

    Raises SimError when ngspice is missing or exits non-zero, a RESULT line does not read (read_results) or an
    expected measurement is missing."""
    path = _write(text, Path(path))
    # one job on the queue (digitunebank.jobs): one ngspice per core across every thread of every process of
    # the run, and on a cluster's workers when $DTB_SCHEDULER names one
    from .jobs import run
    res = run(_run, path.resolve(), tuple(expect))
    res.deck = path
    return res


def _write(text: str, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    # atomic: flow branches run in parallel processes and may write the same deck (same text) at once
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)
    write_init(path.parent)    # the kit's init and one thread per run (an .spiceinit holding them is kept)
    return path


def _run(path: Path, expect: tuple) -> SimResult:
    """The job itself (runs on a queue worker): ngspice in the deck's folder, the parsed result (picklable).
    The CPU time (user + sys) is the ngspice process's own, from wait4: exact whatever else runs beside it."""
    t0 = time.time()
    out, err = path.with_suffix(".out"), path.with_suffix(".err")
    # no wall-clock limit: a deck's work is bounded by its simulated time and step, not by how loaded the machine is
    with open(out, "w") as fo, open(err, "w") as fe:
        try:
            proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=fo, stderr=fe,
                                    stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            out.unlink()
            err.unlink()
            raise SimError(f"{path.name}: the simulator ngspice is not on PATH") from None
        _, status, ru = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    stdout, stderr = out.read_text(), err.read_text()
    out.unlink()
    err.unlink()
    log = stdout + "\n" + stderr
    path.with_suffix(".log").write_text(log)
    if proc.returncode != 0:    # whatever it printed before: a run that failed is not read
        n = sum(1 for ln in stdout.splitlines() if ln.split()[:1] == ["RESULT"])
        raise SimError(f"{path.name}: ngspice exit {proc.returncode}"
                       f"{f' after printing {n} RESULT line(s)' if n else ''}; see {path.with_suffix('.log')}")
    values, series, failed = read_results(stdout, f"{path.name} (output in {path.with_suffix('.log')})")
    res = SimResult(deck=path, values=values, series=series, failed=failed, seconds=time.time() - t0, log=log,
                    cpu=ru.ru_utime + ru.ru_stime)
    for name in expect:
        res.get(name)
    return res


def run_many(jobs: list) -> list:
    """Run (text, path, expect) jobs in parallel: every deck on the queue at once, one ngspice per core."""
    from .jobs import run_all
    paths = [_write(t, Path(p)) for (t, p, _) in jobs]
    res = run_all(_run, [(p.resolve(), tuple(e)) for p, (_, _, e) in zip(paths, jobs)])
    for r, p in zip(res, paths):
        r.deck = p
    return res
