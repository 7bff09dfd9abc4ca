"""`digitunebank check`: every measured figure against spec/dco.yaml, one row per spec row and corner.

A bench that did not run or a missing measurement is a FAIL, never a pass. The tile area is the bounding box
of the generated tile layout (pre-layout benches otherwise; post-layout re-simulation is a later stage).
"""
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .analysis.run import STARTUP_CORNERS, analyze, fmt_limit
from .benches.freq import run_codes
from .benches.startup import run_startup
from .benches.tail_dac import run_tail_dac
from .ngspice import SimError
from .spec import load_spec
from .variant import build_dir

TAIL_MAX = 31
# The step-DNL sweeps (here, check --post-layout) start from the operating point; the band ends (centre
# frequency, tuning range) and the views' tables start the OFF cells' floating nodes settled. A step's DNL is a
# ratio of neighbouring steps: the settled start moves it by <= 0.0011 LSB (docs/settling.md; held by
# tests/test_settle.py, gate "settle: step DNL start", DNL_START_TOL 0.002 LSB, about the mismatch sigma) at 2-3x
# the CPU of the sweep.
DNL_SETTLED = False
CENTRE_CORNER = "tt_27_1v80"    # centre_frequency is held at tt only (spec/dco.yaml)
ALL = ("tt_27_1v80", "ss_m40_1v62", "ss_125_1v62", "ff_m40_1v98", "ff_125_1v98")
EXTREMES = ("tt_27_1v80", "ss_125_1v62", "ff_m40_1v98")

# The corners each bench of the check runs at, written out (not read from the spec) so that tests/test_decks.py
# holds the full form against spec/dco.yaml row by row; the short form (make test) is a subset.
BENCHES = {   # bench: (full form, short form)
    "band": (ALL, EXTREMES),                    # all banks off / all on, .tran
    "dnl": (EXTREMES, ("tt_27_1v80",)),         # coarse codes with bit mixing, .tran
    "dnl_nomix": (EXTREMES, ()),                # the same without bit mixing: printed, not a spec figure
    "tail": (EXTREMES, EXTREMES),               # tail DAC DC sweep
    "startup": (STARTUP_CORNERS, STARTUP_CORNERS),   # hand analysis (pair .op, tail DAC, cell .ac)
    "startup_tran": (("ss_m40_1v62", "ss_125_1v62"), ()),   # start-up transient: voids a margin that does not start
}
# spec row -> the bench its figure comes from (tile_area: the layout, no deck)
ROW_BENCH = {"centre_frequency": "band", "band_covers_centre": "band", "tuning_range": "band",
             "core_current": "band", "coarse_step_dnl": "dnl", "coarse_monotonic": "dnl",
             "tail_dac_dnl": "tail", "tail_dac_inl": "tail", "startup_margin": "startup", "tile_area": None}
# bench -> the folders (under build/<variant>/) of the decks its figures are read from and the netlist each runs
DECKS = {"band": [("check/band", "schematic")], "dnl": [("check/dnl_mix", "schematic")],
         "tail": [("check/tail", "schematic")],
         "startup": [("analysis/pair", "schematic"), ("analysis/tail_dac", "schematic"), ("analysis/cell", "schematic")],
         "startup_tran": [("check/startup", "schematic")]}


def bench_plan(benches: dict, short: bool) -> dict:
    return {b: list(forms[1] if short else forms[0]) for b, forms in benches.items()}


def row_plan(benches: dict, rows: dict, short: bool) -> dict:
    """{spec row: [corners]} a check measures: every corner of the row's bench ('layout' for the tile area)."""
    plan = bench_plan(benches, short)
    out = {r: (list(plan[b]) if b else ["layout"]) for r, b in rows.items()}
    if "centre_frequency" in out:
        out["centre_frequency"] = [c for c in out["centre_frequency"] if c == CENTRE_CORNER]
    return out


def corner_plan(short=False) -> dict:
    """{spec row: [corners]} the pre-layout check (`measure`) measures, full or short form."""
    return row_plan(BENCHES, ROW_BENCH, short)


def deck_files(root, folders: list, corner: str, since: float) -> list:
    """Decks (.sp / .cir) in the folders under root written for `corner` (the benches put the corner's name in
    every deck's file name) since `since` (epoch s): [(path relative to root, netlist the deck must run)]."""
    from pathlib import Path
    pat = re.compile(rf"(^|_){re.escape(corner)}(_|\.)")
    since -= 1.0    # file times come from the kernel's coarse clock, a tick behind time.time()
    out = []
    for folder, kind in folders:
        d = Path(root) / folder
        fresh = [f for f in sorted(d.glob("*.sp")) + sorted(d.glob("*.cir"))
                 if pat.search(f.name) and f.stat().st_mtime >= since]
        names = {f.name for f in fresh}
        out += [(str(f.relative_to(root)), kind) for f in fresh if figure_deck(f.name, names)]
    return out


_SWING = re.compile(r"_swing\d+\.sp$")
_RUN = re.compile(r"^(.*)_run(\d+)\.sp$")


def figure_deck(name: str, names: set) -> bool:
    """A deck whose printed figures the check reads: not the settled start's helpers (benches/settle.py: the swing
    runs and the DC-balance decks, which set where the frequency run starts), and of a code's frequency runs only
    the last (the earlier ones missed their levels and were run again)."""
    if name.startswith("balance_") or _SWING.search(name):
        return False
    m = _RUN.match(name)
    return not m or f"{m.group(1)}_run{int(m.group(2)) + 1}.sp" not in names


def row_folders(rows: dict, decks: dict) -> dict:
    """{spec row: [folders every corner of the row must have a deck in]} (none for the layout figure)."""
    return {r: [f for f, _ in decks[b]] if b else [] for r, b in rows.items()}


def deck_map(root, benches: dict, rows: dict, decks: dict, short: bool, since: float) -> dict:
    """{row: {corner: [(deck, netlist)]}}: every deck each measured figure was read from (empty for the layout)."""
    plan = bench_plan(benches, short)
    out = {}
    for row, corners in row_plan(benches, rows, short).items():
        b = rows[row]
        out[row] = {c: [] if b is None else deck_files(root, decks[b], c, since) for c in corners}
        if row == "startup_margin" and "startup_tran" in benches:   # the transient voids a margin
            for c in plan["startup_tran"]:
                out[row][c] += deck_files(root, decks["startup_tran"], c, since)
    return out


def step_dnl(freqs) -> list:
    """Coarse step DNL in the capacitance domain: y = 1/f² ∝ C_tank, d(k) = y(k+1) - y(k),
    DNL(k) = d(k)/mean(d) - 1. A perfect bank gives 0 whatever the tank (spec row coarse_step_dnl)."""
    y = 1.0 / np.asarray(freqs, float) ** 2
    d = np.diff(y)
    return (d / d.mean() - 1.0).tolist()


def monotonic_down(freqs) -> bool:
    """Spec row coarse_monotonic: every coarse step lowers the frequency (more capacitance); an equal neighbour
    (a 0 Hz step) is not monotonic. Fewer than two frequencies, or one that is None or not a finite number,
    is no line to judge: SimError naming the code (index) that is missing or not a number."""
    freqs = list(freqs)
    if len(freqs) < 2:
        raise SimError(f"coarse monotonic: {len(freqs)} coarse-code frequencies, need at least two")
    bad = [k for k, f in enumerate(freqs) if f is None or not np.isfinite(f)]
    if bad:
        raise SimError(f"coarse monotonic: the frequency of coarse code index {bad[0]} is {freqs[bad[0]]!r}, "
                       "not a finite number")
    return bool(np.all(np.diff(np.asarray(freqs, float)) < 0))


def band_rows(meas: dict, raw: dict, c: str, lo: dict, hi: dict):
    """Band-edge rows (band, tuning range, core current, centre at tt) from the all-off / all-on .tran codes."""
    fmax, fmin = lo["f"], hi["f"]
    meas["band_covers_centre"][c] = (fmin / 1e9, fmax / 1e9)
    meas["tuning_range"][c] = 200 * (fmax - fmin) / (fmax + fmin)
    meas["core_current"][c] = max(lo["idd"], hi["idd"]) * 1e3
    if c == "tt_27_1v80":
        meas["centre_frequency"][c] = (fmax + fmin) / 2e9
    raw[f"band_{c}"] = [lo, hi]


def _unmeasured(x) -> bool:
    """A figure that is missing: None, NaN or infinite (or a (lo, hi) pair with such a part)."""
    if isinstance(x, (tuple, list)):
        return len(x) != 2 or any(_unmeasured(y) for y in x)
    if isinstance(x, (bool, np.bool_)):
        return False
    return x is None or not np.isfinite(x)


def judge(lim: dict, x) -> tuple:
    """(pass, margin) of value x against a limit dict; margin > 0 means inside. A missing figure (None, NaN,
    infinite, or a band with such an end) fails with no margin."""
    if _unmeasured(x):
        return False, None
    if "max_abs" in lim:
        return abs(x) <= lim["max_abs"], lim["max_abs"] - abs(x)
    if "equals" in lim:
        return x == lim["equals"], 0.0 if x == lim["equals"] else -1.0
    if "contains" in lim:
        lo, hi = x
        return lo <= lim["contains"] <= hi, min(lim["contains"] - lo, hi - lim["contains"])
    m = []
    if "min" in lim:
        m.append(x - lim["min"])
    if "max" in lim:
        m.append(lim["max"] - x)
    return min(m) >= 0, min(m)


def tile_area_mm2(v: dict, out_dir):
    """Bounding box of the generated tile (layout/tile.py), mm²; None if the tile cannot be generated.
    out_dir: a folder of the calling check's own (the layout branch of `signoff` works on build/<v>/tile
    at the same time)."""
    from .layout.tile import layout_tile, tile_size_um
    try:
        w, h = tile_size_um(layout_tile(v, out_dir))
    except Exception as exc:    # a layout that does not build has no area: the row fails
        print(f"[check] tile layout failed: {exc}")
        return None
    return w * h * 1e-6


def select_rows(names) -> list:
    """The spec rows a check measures: all (None) or the named ones; an unknown name is an error."""
    rows = list(load_spec()["rows"])
    if names is None:
        return rows
    unknown = [n for n in names if n not in rows]
    if unknown or not names:
        raise ValueError(f"unknown spec row(s) {', '.join(unknown) or '(none given)'}; rows: {', '.join(rows)}")
    return [r for r in rows if r in names]


def measure(v: dict, short=False, log=print, post=False, rows=None) -> dict:
    """Run the benches the spec rows need; return {row: {corner: value}} plus raw data.
    rows: only these spec rows (and only the benches they need); None: every row.
    post: the same benches on the extracted layout (see pex.py, postlayout.py)."""
    if post:
        if rows is not None:
            raise ValueError("a choice of rows is for the pre-layout check")
        from .postlayout import measure_post
        return measure_post(v, short, log)
    spec = load_spec()
    chosen = select_rows(rows)
    rows = spec["rows"]
    need = {ROW_BENCH[r] for r in chosen} - {None}
    if "startup" in need:
        need.add("startup_tran")      # the transient voids a margin that does not start
    if rows.keys() == set(chosen):
        need.add("dnl_nomix")         # printed beside the figure, not a spec figure
    out = build_dir(v) / "check"
    out.mkdir(parents=True, exist_ok=True)
    nc = v["tuning_dac"]["coarse_units"]
    nm = v["tuning_dac"]["medium_cells"]
    meas = {k: {} for k in rows}
    raw = {}
    t0 = time.time()
    plan = {b: (cs if b in need else []) for b, cs in bench_plan(BENCHES, short).items()}
    # band, range, core current: all banks off / all on, largest tail code
    band_corners = plan["band"]
    coarse_codes = list(range(nc + 1)) if not short else list(range(max(0, nc // 2 - 2), min(nc, nc // 2 + 3) + 1))
    with ThreadPoolExecutor(4) as ex:
        band = {c: ex.submit(run_codes, v, c, [(0, 0, TAIL_MAX), (nc, nm, TAIL_MAX)], out / "band",
                             log=log) for c in band_corners}
        dnl = {(c, mix): ex.submit(run_codes, v, c, [(k, 0, TAIL_MAX) for k in coarse_codes],
                                   out / f"dnl_{'mix' if mix else 'nomix'}", error_model=True, mixing=mix, log=log,
                                   settled=DNL_SETTLED)
               for mix, cs in ((True, plan["dnl"]), (False, plan["dnl_nomix"])) for c in cs}
        tail = {c: ex.submit(run_tail_dac, v, c, out / "tail")
                for c in plan["tail"]}
        ana = ex.submit(analyze, v, lambda *a: None) if plan["startup"] else None
        starts = {c: ex.submit(run_startup, v, c, out / "startup", save_plot=None, log=log) for c in plan["startup_tran"]}
        for c, f in band.items():
            band_rows(meas, raw, c, *f.result())
        for (c, mix), f in dnl.items():
            r = f.result()
            d = step_dnl([x["f"] for x in r])
            raw[f"dnl_{c}_{'mix' if mix else 'nomix'}"] = {"codes": coarse_codes, "f": [x["f"] for x in r], "dnl": d}
            log(f"[check] step DNL {c} {'mixing' if mix else 'no mixing'}: " + " ".join(f"{x:+.4f}" for x in d))
            if mix:
                meas["coarse_step_dnl"][c] = max(d, key=abs)
                meas["coarse_monotonic"][c] = monotonic_down([x["f"] for x in r])
        for c, f in tail.items():
            r = f.result()
            meas["tail_dac_dnl"][c] = max(r["dnl"], key=abs)
            meas["tail_dac_inl"][c] = max(r["inl"], key=abs)
            raw[f"tail_{c}"] = r
        a = ana.result() if ana else {"startup": {}}
        for c in plan["startup"]:
            meas["startup_margin"][c] = a["startup"][c]["margin"] if c in a["startup"] else None
        for c, f in starts.items():   # transient start-up: a corner that does not oscillate has no margin
            st = f.result()
            raw[f"startup_{c}"] = st
            t90 = "none" if st["t90"] is None else f"{st['t90'] * 1e9:.2f} ns"
            log(f"[check] start-up transient {c}: t90 {t90}, amplitude {st['amp_final']:.3f} V, "
                f"oscillates {st['oscillates']}")
            if not st["oscillates"]:
                meas["startup_margin"][c] = None
    if "tile_area" in chosen:
        meas["tile_area"]["layout"] = tile_area_mm2(v, out / "tile")
    # matching rows are held at the Monte Carlo worst case where `digitunebank mc` has run
    from .mc import mc_worst
    mc = mc_worst(v)
    for row in ("coarse_step_dnl", "tail_dac_dnl", "tail_dac_inl"):
        for c, worst in mc.get(row, {}).items():
            if c in meas[row] and meas[row][c] is not None:
                log(f"[check] {row} {c}: nominal {meas[row][c]:+.4f}, MC worst {worst:+.4f} "
                    f"({mc['runs']} runs, seed {mc['seed']})")
                meas[row][c] = max(meas[row][c], worst, key=abs)
                raw.setdefault("from_mc", []).append([row, c])   # its decks are the MC's, not DECKS
    raw["seconds"] = time.time() - t0
    raw["rows"] = chosen
    raw["plan"] = {r: cs for r, cs in corner_plan(short).items() if r in chosen}
    # the decks each figure came from, read back against the spec by tests/test_check.py
    raw["decks"] = deck_map(build_dir(v), {b: BENCHES[b] for b in need},
                            {r: ROW_BENCH[r] for r in chosen}, DECKS, short, t0)
    (out / "measured.json").write_text(json.dumps({"meas": {k: {c: x for c, x in d.items()} for k, d in meas.items()},
                                                   "raw": raw}, indent=1, default=float))
    return meas


def run_check(v: dict, short=False, log=print, post=False, rows=None) -> int:
    """Every spec row (or the named `rows`, pre-layout only) against its limit; 0 when all pass."""
    try:
        chosen = select_rows(rows)
        if post and rows is not None:
            raise ValueError("--rows is for the pre-layout check")
    except ValueError as exc:
        print(f"[check] {exc}")
        return 2
    if post:
        from .postlayout import run_check_post
        return run_check_post(v, short, log)
    spec = load_spec()
    try:
        meas = measure(v, short, log, rows=rows)
    except SimError as exc:
        print(f"[check] FAIL: a bench did not run: {exc}")
        return 1
    plan = corner_plan(short)
    n_pass = n_fail = 0
    print(f"\n== check {v['name']}{' (short form)' if short else ''}"
          f"{'' if rows is None else ' rows ' + ', '.join(chosen)}")
    print(f"{'row':20s} {'corner':12s} {'measured':>22s} {'limit':>14s}  {'margin':>9s}  result  stated")
    for name, row in spec["rows"].items():
        if name not in chosen:
            continue
        corners = row["corners"]
        for c in corners:
            if short and c not in plan[name]:   # full form: every spec corner, one not measured is a FAIL
                continue
            x = meas[name].get(c)
            ok, margin = judge(row["limit"], x)
            n_pass += ok
            n_fail += not ok
            xs = "missing" if x is None else (
                "..".join("missing" if _unmeasured(y) else f"{y:.3f}" for y in x) if isinstance(x, tuple) else
                str(x) if isinstance(x, bool) else f"{x:.4g}")
            ms = "" if margin is None else f"{margin:+.3g}"
            print(f"{name:20s} {c:12s} {xs + ' ' + row['unit']:>22s} {fmt_limit(row['limit'], row['unit']):>14s}"
                  f"  {ms:>9s}  {'PASS' if ok else 'FAIL'}    {row['stated']}")
    print(f"{n_pass} passed, {n_fail} failed")
    return 0 if n_fail == 0 else 1
