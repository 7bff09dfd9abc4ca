"""Layout faults (tests/faults/<cell>_*.patch, tile_*.patch): each patch is applied to a copy of the project
(tests/faultpatch.py) and the copy's own code lays out the cell and signs it off. `signoff()` is that sign-off;
it runs here in-process for the healthy (unpatched) result, and in each copy as this file run as a script:

    python tests/layoutfaults.py <cell> <out.json> [drc,lvs]      (cwd: the copy; its sources first on the path)

The sign-off is the one of `digitunebank drc|lvs --cell <cell>` (layout/run.py): the cell's layout, Magic and
KLayout DRC, LVS against the cell's schematic (run.cell_lvs: for the tuning DACs with the placement read back
from the drawn array); for the tile, fill, DRC and density on the filled tile and LVS of
the unfilled and the filled tile. `checks` picks DRC, LVS or both. The verdicts are written as JSON, with the
path of the digitunebank package that ran (it must lie in the copy)."""
from __future__ import annotations

import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

VARIANT = "dco2g4"
CHECKS = ("drc", "lvs")


def signoff(cell: str, checks=CHECKS, variant: str = VARIANT, threads: int = 1) -> dict:
    """Lay out `cell` once and run the checks on it. Cells: {"magic", "klayout", "lvs"} (the ones asked for);
    the tile: {"drc": layout.run.tile_drc(...), "lvs": layout.run.tile_lvs(...)}. JSON-ready (paths as text)."""
    import digitunebank
    from digitunebank.layout import run
    from digitunebank.signoff import klayout_drc, magic_drc
    from digitunebank.variant import build_dir, load_variant
    bad = set(checks) - set(CHECKS)
    if bad or not checks:
        raise ValueError(f"checks must be some of {CHECKS}, got {checks}")
    v = load_variant(variant)
    out = {}
    if cell == "tile":
        gds, size, chk = run._tile_gds(v)
        if "drc" in checks:      # tile_drc and tile_lvs each write the fill beside the tile: one after the other
            out["drc"] = run.tile_drc(gds, size, chk, threads)
        if "lvs" in checks:
            out["lvs"] = run.tile_lvs(v, gds, chk)
    else:
        gds, top, sch, _ = run._layout_one(v, cell)
        chk = build_dir(v) / "signoff" / top
        jobs = {}
        with ThreadPoolExecutor(3) as ex:
            if "drc" in checks:
                jobs["magic"] = ex.submit(magic_drc, gds, top, chk / "magic_drc")
                jobs["klayout"] = ex.submit(klayout_drc, gds, top, chk / "klayout_drc", threads=threads)
            if "lvs" in checks:
                jobs["lvs"] = ex.submit(run.cell_lvs, v, cell, gds, top, sch(), chk)
            out = {k: f.result() for k, f in jobs.items()}
    out["package"] = digitunebank.__file__
    return json.loads(json.dumps(out, default=str))


def run_copy(name: str, cell: str, root: Path, checks=CHECKS, jobs: int = 1) -> dict:
    """Copy the project to root/<name>/project, apply tests/faults/<name>.patch, run signoff() there with the
    copy's code (its own build root root/<name>/build and a job queue of `jobs` workers); return the verdicts.
    A patch that does not apply, a stage that fails or writes no verdict raises FaultError."""
    import faultpatch
    from faultpatch import FaultError
    base = Path(root) / name
    copy = faultpatch.copy_project(base / "project")
    faultpatch.apply(name, copy)
    out, log = base / "verdict.json", base / "signoff.log"
    env = faultpatch.stage_env(copy, base / "build", jobs)
    args = [sys.executable, str(copy / "tests" / Path(__file__).name), cell, str(out), ",".join(checks)]
    p = subprocess.run(args, cwd=copy, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(f"$ {' '.join(args)}\nexit {p.returncode}\n{p.stdout}\n{p.stderr}")
    if p.returncode != 0 or not out.is_file():
        raise FaultError(f"{name}: the sign-off of {cell} on the patched copy failed (exit {p.returncode}, log {log}):"
                         f"\n{p.stderr[-3000:]}")
    res = json.loads(out.read_text())
    if Path(copy).resolve() not in Path(res["package"]).resolve().parents:
        raise FaultError(f"{name}: the sign-off ran {res['package']}, not the copy's sources in {copy}")
    return res


def run_copies(faults: dict, cell: str, root: Path, workers: int | None = None) -> dict:
    """run_copy for every {patch name: checks}, `workers` at a time (default: this process's cores); each
    name maps to its verdicts or to the exception it raised (raised again by `verdict`)."""
    from digitunebank.ngspice import cores

    def one(item):
        name, checks = item
        try:
            return name, run_copy(name, cell, root, checks)
        except Exception as exc:     # kept for the test of that patch: one broken patch fails its own test
            return name, exc
    with ThreadPoolExecutor(max(1, min(len(faults), workers or cores()))) as ex:
        return dict(ex.map(one, faults.items()))


def with_healthy(cell: str, faults: dict, root: Path) -> dict:
    """run_copies(faults, cell, root) and, beside them in-process, the healthy sign-off of `cell` (key None)."""
    with ThreadPoolExecutor(1) as ex:
        healthy = ex.submit(signoff, cell)
        out = run_copies(faults, cell, root)
        out[None] = healthy.result()
    return out


def verdict(results: dict, name: str) -> dict:
    r = results[name]
    if isinstance(r, Exception):
        raise r
    return r


def lvs_clean(r: dict) -> bool:
    return r["match"] and r["property_errors"] == 0 and not r["pin_mismatch"]


def main(argv) -> int:
    cell, out = argv[0], Path(argv[1])
    checks = tuple(argv[2].split(",")) if len(argv) > 2 else CHECKS
    out.write_text(json.dumps(signoff(cell, checks), indent=1))
    return 0


if __name__ == "__main__":      # the job queue's workers are spawned: they import this file as a module
    sys.exit(main(sys.argv[1:]))
