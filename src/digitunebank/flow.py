"""`digitunebank signoff <variant>`: the main job - every stage, each one's wall time and result, and a final
sign-off table. A failing stage does not stop the later ones (their results are still wanted); the job exits
non-zero if any stage failed.

The stages run as two branches in parallel (each stage in its own process, its output prefixed with its name):
the pre-layout branch (Monte Carlo, then the check, which holds the matching rows at the MC worst case), the
layout branch (layout, DRC, LVS, PEX, post-layout check) and the settling after a code change (the datasheet's
row; a few long decks). The first two take ~the same time, so the job takes about half the sum of its stages. Views and datasheet read both branches' results and run last.

Each run writes its stage times to <build root>/<variant>/signoff_times.json (read by `make bench`)."""
from __future__ import annotations

import json
import subprocess
import sys
import threading
import time

from . import jobs

FIRST = [("analyze", []), ("netlist", [])]
BRANCHES = {
    "pre": [("mc", []), ("check", [])],
    "layout": [("layout", []), ("drc", []), ("lvs", []), ("pex", []), ("check", ["--post-layout"])],
    "settling": [("settling", [])],
}
LAST = [("views", []), ("datasheet", [])]
STAGES = FIRST + [s for b in BRANCHES.values() for s in b] + LAST   # every stage, once

_PRINT = threading.Lock()


def _say(text: str) -> None:
    with _PRINT:
        print(text, flush=True)


def run_stage(variant: str, stage: str, opts: list, env: dict | None = None) -> tuple:
    """Run one stage in its own process, streaming its output with a prefix. Returns (label, seconds, result)."""
    label = " ".join([stage, *opts])
    _say(f"\n==== [signoff] stage {label} ({variant}) started ====")
    t0 = time.time()
    try:
        proc = subprocess.Popen([sys.executable, "-u", "-m", "digitunebank.cli", stage, variant, *opts],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1, env=env)
        for line in proc.stdout:
            _say(f"[{label}] {line.rstrip()}")
        rc = proc.wait()
    except OSError as exc:       # a stage that cannot start is a failed stage; later stages still run
        _say(f"[signoff] stage {label} did not start: {exc!r}")
        rc = 99
    dt = time.time() - t0
    _say(f"[signoff] stage {label}: {'PASS' if rc == 0 else 'FAIL'} in {dt:.0f} s")
    return label, dt, "PASS" if rc == 0 else f"FAIL (rc {rc})"


def _branch(variant: str, stages: list, rows: list, env: dict) -> None:
    for stage, opts in stages:
        rows.append(run_stage(variant, stage, opts, env))


def run_flow(variant: str) -> int:
    t0 = time.time()
    rows = {"first": [], "last": [], **{b: [] for b in BRANCHES}}
    # every stage's simulations and tool runs are jobs on one queue (digitunebank.jobs): the flow starts the
    # local cluster (or joins the one $DTB_SCHEDULER names) and hands its address to every stage process, so
    # the two branches share one worker per core instead of each filling the cores
    env = jobs.child_env()
    _say(f"[signoff] job queue: {env[jobs.ENV]} ({len(jobs.client().scheduler_info()['workers'])} workers)")
    try:
        _branch(variant, FIRST, rows["first"], env)
        threads = [threading.Thread(target=_branch, args=(variant, st, rows[b], env)) for b, st in BRANCHES.items()]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
        _branch(variant, LAST, rows["last"], env)
    finally:
        jobs.close()
    table = rows["first"] + [r for b in BRANCHES for r in rows[b]] + rows["last"]
    print(f"\n== sign-off {variant} (branches {' | '.join(BRANCHES)} ran in parallel; "
          f"job wall time {time.time() - t0:.0f} s)")
    print(f"{'stage':28s} {'wall s':>8s}  result")
    for label, dt, res in table:
        print(f"{label:28s} {dt:8.0f}  {res}")
    n_fail = sum(not r.startswith("PASS") for _, _, r in table)
    print(f"{len(table) - n_fail} passed, {n_fail} failed")
    write_times(variant, table, time.time() - t0)
    return 0 if n_fail == 0 else 1


def times_path(variant: str):
    from .variant import build_root
    return build_root() / variant / "signoff_times.json"


def write_times(variant: str, table: list, wall: float) -> None:
    """The stage times of this run (wall s, result), the job's wall time and when it finished."""
    p = times_path(variant)
    p.parent.mkdir(parents=True, exist_ok=True)
    branches = {b: [" ".join([s, *o]) for s, o in st] for b, st in BRANCHES.items()}
    p.write_text(json.dumps({"variant": variant, "finished": time.strftime("%Y-%m-%d %H:%M:%S"),
                             "wall_s": round(wall, 1), "branches": branches,
                             "stages": [{"stage": label, "wall_s": round(dt, 1), "result": res}
                                        for label, dt, res in table]}, indent=1))


if __name__ == "__main__":
    sys.exit(run_flow(sys.argv[1] if len(sys.argv) > 1 else "dco2g4"))
