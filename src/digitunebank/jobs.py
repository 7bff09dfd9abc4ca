"""One job queue for every simulation and layout tool run: a Dask distributed scheduler.

Every ngspice deck (ngspice.run_deck / run_many) and every Magic, KLayout and netgen run (run_tool) is one task
on one queue. Where the queue is:
- $DTB_SCHEDULER set to a scheduler address (tcp://host:port): that scheduler and its workers, e.g. a cluster.
  The workers must see the same files at the same paths as this process (a shared filesystem): the decks and
  layouts are written here and read there, and the decks name the kit's models by their $PDK_ROOT path.
- otherwise a local cluster, started once per process tree: one worker process per core (ngspice.cores(): the
  affinity mask, or $DTB_JOBS), one thread each, so one tool per core. Its scheduler listens on 127.0.0.1 only
  and has no dashboard. Its address is exported in $DTB_SCHEDULER, so every process started from here (the
  sign-off flow's stages, two branches at once) joins the same queue instead of oversubscribing the cores.

A remote cluster's workers need digitunebank (the same version: jobs name its functions), ngspice, Magic,
netgen and KLayout on their PATH, and $PDK_ROOT and the build folder at the paths this process uses.

Jobs are submitted only from the client side (the stages' threads); a task never waits on another task, so the
benches' nested thread pools cannot deadlock the workers. A job run inside a worker runs in place.
The local workers are started with multiprocessing's spawn, which imports the main module: a script that uses
digitunebank keeps its own code under `if __name__ == "__main__":` (the project's entry points do).
"""
from __future__ import annotations

import atexit
import logging
import os
import subprocess
import threading
from pathlib import Path

ENV = "DTB_SCHEDULER"
# variables a task needs from the submitting process (a remote worker has its own environment)
FORWARD = ("PDK_ROOT", "PDK")

_lock = threading.Lock()
_state = {"client": None, "cluster": None, "exported": None}


def start_local(n_workers: int | None = None):
    """A local cluster on 127.0.0.1: n_workers processes of one thread, no dashboard, no memory-based pausing
    (the tools' memory is in their own processes, not the workers')."""
    import dask
    from distributed import LocalCluster

    from .ngspice import cores
    # a worker takes a task only when its thread is free: queued tasks wait on the scheduler, where any worker
    # that frees up can take them (no task parked behind a long ngspice run on a busy worker)
    # Dask nodes always open an HTTP server (health and metrics pages): here they serve no page, on a free
    # loopback port (not the dashboard's 8787, which a second cluster would find taken)
    # The workers' environment is this process's: no variables of Dask's own (its default sets a malloc trim
    # threshold that the tools would inherit: 2.3x the page faults of an ngspice run)
    dask.config.set({"distributed.scheduler.worker-saturation": 1.0,
                     "distributed.scheduler.http.routes": [], "distributed.worker.http.routes": [],
                     "distributed.nanny.pre-spawn-environ": {}})
    return LocalCluster(n_workers=n_workers or cores(), threads_per_worker=1, processes=True,
                        host="127.0.0.1", dashboard_address=None, memory_limit=0, silence_logs=logging.ERROR,
                        scheduler_kwargs={"dashboard": False, "dashboard_address": "127.0.0.1:0"})


def client():
    """The Dask client of this process (connected on first use)."""
    with _lock:
        if _state["client"] is None:
            from distributed import Client
            addr = os.environ.get(ENV)
            if not addr:
                cluster = start_local()
                addr = cluster.scheduler_address
                _state["cluster"] = cluster
                os.environ[ENV] = addr          # children of this process join this cluster
                _state["exported"] = addr
            _state["client"] = Client(addr, set_as_default=False)
            # registered after distributed's own exit hooks, so it runs before them (last in, first out): the
            # client leaves before the cluster stops, instead of finding its scheduler gone
            if not _state.get("hooked"):
                atexit.register(close)
                _state["hooked"] = True
        return _state["client"]


def child_env() -> dict:
    """This process's environment with the queue's address: a process started with it joins the same queue."""
    return {**os.environ, ENV: client().scheduler.address}


def close() -> None:
    """Disconnect; stop the local cluster if this process started it (and stop advertising its address)."""
    with _lock:
        cl, cluster = _state["client"], _state["cluster"]
        _state.update(client=None, cluster=None)
        if cl is not None:
            cl.close()
        if cluster is not None:
            cluster.close()
        if _state["exported"] and os.environ.get(ENV) == _state["exported"]:
            del os.environ[ENV]
        _state["exported"] = None


def in_worker() -> bool:
    from distributed import get_worker
    try:
        get_worker()
    except ValueError:
        return False
    return True


TOOL_PRIORITY = 1   # tool runs (Magic, netgen, KLayout, ...) go before decks queued earlier: see run_tool


def run(fn, *args, priority: int = 0):
    """Run fn(*args) as one job on the queue and return its result (its exception is raised here).
    fn must be importable by the workers (a module-level function of this package) and its result picklable."""
    if in_worker():          # never wait on the queue from inside a job: run in place
        return fn(*args)
    return run_all(fn, [args], priority)[0]


def run_all(fn, arglist: list, priority: int = 0) -> list:
    """Run fn(*args) for every args in arglist as jobs on the queue, all submitted at once; results in order.
    Among waiting jobs the scheduler starts the higher priority first, then the earlier submitted."""
    if in_worker():
        return [fn(*a) for a in arglist]
    env = {k: os.environ[k] for k in FORWARD if k in os.environ}
    cl = client()
    futs = [cl.submit(_with_env, env, fn, *a, pure=False, priority=priority) for a in arglist]
    return [f.result() for f in futs]


def _with_env(env: dict, fn, *args):
    os.environ.update(env)
    return fn(*args)


def run_tool(cmd: list, cwd, env: dict | None = None) -> subprocess.CompletedProcess:
    """One tool run (Magic, KLayout, netgen, OpenROAD, xschem, openvaf) as a job: the command in folder cwd, stdin
    closed, output captured as text, `env` added to the worker's environment; no time limit (a run's work is
    bounded by its input, not by the machine's load).
    Priority TOOL_PRIORITY: `signoff` runs the Monte Carlo (hundreds of decks, queued at once) beside the layout
    branch (layout -> drc -> lvs -> pex, a few dozen tool runs in sequence); first come, first served held every
    layout run behind the whole Monte Carlo (measured: the layout stage waited > 9 min for its first Magic run)."""
    return run(_tool, [str(c) for c in cmd], str(Path(cwd).resolve()), dict(env or {}), priority=TOOL_PRIORITY)


def _tool(cmd: list, cwd: str, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env={**os.environ, **env} if env else None)


def probe(log: str, limit: int, spins: int) -> str:
    """A tool-free job for testing the queue's bound: append `S` to the file `log`, read the file until more than
    `limit` jobs are running (never, if the queue holds its bound) or `spins` reads are done, append `E`.
    Each job holds its worker for its whole count, so replaying the file's S and E gives the queue's concurrency
    (a lower bound of it: the marks sit inside the job). Bounded by a count, not a time. Returns the worker."""
    from distributed import get_worker
    with open(log, "a") as f:
        f.write("S\n")
    for _ in range(spins):
        text = Path(log).read_text()
        if text.count("S") - text.count("E") > limit:
            break
    with open(log, "a") as f:
        f.write("E\n")
    return get_worker().address


def peak(log: str) -> int:
    """Most jobs running at once in a probe log (S = started, E = ended, in the order they were written)."""
    run = top = 0
    for mark in Path(log).read_text().split():
        run += 1 if mark == "S" else -1
        top = max(top, run)
    return top
