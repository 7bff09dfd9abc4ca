"""`digitunebank check`: every measured figure against spec/dco.yaml, one row per spec row and corner.

A bench that did not run or a missing measurement is a FAIL, never a pass. The tile area is the bounding box
of the generated tile layout (pre-layout benches otherwise; post-layout re-simulation is a later stage).

The matching rows (coarse_step_dnl, tail_dac_dnl, tail_dac_inl) are held at the worse of the nominal bench and the
mismatch Monte Carlo's worst run, at every corner the row is measured at (hold_at_mc):
- the full check reads build/<variant>/mc/mc.json (`digitunebank mc`, which `signoff` runs before it);
- the short check runs its own short Monte Carlo (SHORT_MC: 3 draws, seed 1; the step DNL at the short form's DNL
  corners from .tran at every coarse code of the short form (dnl_codes) in every draw (mc.run_mc direct), the tail
  DAC at the short form's tail corners: short_mc_corners) into build/<variant>/check/mc and reads that.
A row FAILS at a corner, with the reason printed under it, when mc.json is absent or does not read, is of another
variant, measured another netlist than the one the check's bench ran (sha256 of the netlist files), or has no runs
(or fewer than its count, or a value that is not a number) at that corner.
"""
import json
import math
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .analysis.run import STARTUP_CORNERS, analyze, fmt_limit
from .benches.freq import run_codes
from .benches.startup import run_startup
from .benches.tail_dac import run_tail_dac
from .ngspice import SimError
from .spec import load_spec
from .variant import build_dir

TAIL_MAX = 31
# The step-DNL sweeps (here, check --post-layout) start from the operating point, as every frequency bench of the
# checks does today (benches/method.SIGNOFF settled=False; spec/unmet.yaml, row check_frequency_settled_tt_c0).
# A step's DNL is a ratio of neighbouring steps: the settled start moves it by <= 0.0011 LSB (docs/settling.md;
# held by tests/test_settle.py, gate "settle: step DNL start", DNL_START_TOL 0.002 LSB, about the mismatch sigma)
# at 2-3x the CPU of the sweep; DNL_SETTLED keeps these sweeps at the operating point when the default changes.
DNL_SETTLED = False
CENTRE_CORNER = "tt_27_1v80"    # centre_frequency is held at tt only (spec/dco.yaml)
ALL = ("tt_27_1v80", "ss_m40_1v62", "ss_125_1v62", "ff_m40_1v98", "ff_125_1v98")
EXTREMES = ("tt_27_1v80", "ss_125_1v62", "ff_m40_1v98")
STARTUP_TRAN = ("ss_m40_1v62", "ss_125_1v62")   # the start-up transient: both ss corners of startup_margin
# the kit's R/C corner sections (corners.py): low R at 1.98 V (the most tail current: a res_xhigh_po sets it) and
# high R at 1.62 V (the least); each at both temperature extremes. Their C moves the band and the tuning range.
R_LOW = ("ll_125_1v98", "ll_m40_1v98", "lh_125_1v98", "lh_m40_1v98")
R_HIGH = ("hh_125_1v62", "hh_m40_1v62", "hl_125_1v62", "hl_m40_1v62")
TAIL_R = ("hh_m40_1v62", "ll_125_1v98")   # the least and the most bias current: the tail DAC's mirror overdrive
R_WORST_CURRENT = "lh_125_1v98"   # the R corner of the most core current (low R, 1.98 V, 125 C): in the short forms
R_WORST_RANGE = "ll_125_1v98"     # low C at 1.98 V, 125 C: the least tuning range (and the same current as lh)

# The corners each bench of the check runs at, written out (not read from the spec) so that tests/test_decks.py
# holds the full form against spec/dco.yaml row by row; the short form (make test) is a subset that holds every
# row at tt and at least two extreme corners of the row's spec corners (the start-up margin at its three, with the
# transient at both ss corners), also held there (tests/test_decks.py).
BENCHES = {   # bench: (full form, short form)
    "band": (ALL + R_LOW + R_HIGH, EXTREMES + (R_WORST_CURRENT, R_WORST_RANGE)),   # all banks off / all on, .tran
    "dnl": (EXTREMES, EXTREMES),                # coarse codes with bit mixing, .tran (dnl_codes)
    "dnl_nomix": (EXTREMES, ()),                # the same without bit mixing: printed, not a spec figure
    "tail": (EXTREMES + TAIL_R, EXTREMES),      # tail DAC DC sweep
    "startup": (STARTUP_CORNERS, STARTUP_CORNERS),   # hand analysis (pair .op, tail DAC, cell .ac)
    # start-up transient: voids a margin that does not start (short form: both ss corners)
    "startup_tran": (STARTUP_TRAN + ("hh_125_1v62",), STARTUP_TRAN),
}
# spec rows held at only some of their bench's corners (the rest of the bench's corners do not bear on them):
# the centre at tt; the core current not at the high-R corners, which lower it
ROW_CORNERS = {"centre_frequency": (CENTRE_CORNER,), "core_current": ALL + R_LOW}

# The forms of the step-DNL check, (short, post-layout) each, for dnl_codes: the full and the short check,
# pre-layout (this module) and post-layout (postlayout.py).
DNL_FORMS = {"full": (False, False), "short": (True, False), "post-layout full": (False, True),
             "post-layout short": (True, True)}


def dnl_codes(v: dict, short: bool = False, post: bool = False) -> list:
    """The coarse codes a form of the step-DNL check (DNL_FORMS) runs, the one place each form takes them from:
    every code 0..N in every form. Why not fewer in the short forms: over n steps a unit whose step is 3/4 of the
    others (a coarse unit short of one medium cell, a defect the specification names) reads 0.75/((n - 0.25)/n) - 1
    LSB (-0.2258 over the eight steps of N = 8, -0.2105 over five, -0.1429 over two: inside the +-0.15 LSB limit),
    and a step left out is a unit the form cannot see at all; the short unit can be any unit. Held by
    tests/test_dnl_forms.py on the bank of the shared case c-dnl-twostep and on banks with the short unit at every
    coarse unit, the first and the last among them."""
    return list(range(v["tuning_dac"]["coarse_units"] + 1))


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
    for r, only in ROW_CORNERS.items():
        if r in out:
            out[r] = [c for c in out[r] if c in only]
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


def worst_signed(xs):
    """The value of largest magnitude, its sign kept (the first of equal magnitudes): the step DNL, tail DAC DNL and
    INL figure a max_abs row judges and the tables print (check, check --post-layout, mc, datasheet, settle).
    An empty xs raises ValueError."""
    return max(xs, key=abs)


def band_current(lo: dict, hi: dict) -> float:
    """Core current of a corner (spec row core_current, A): the greater of its two band ends' supply currents."""
    return max(lo["idd"], hi["idd"])


def step_dnl_figure(freqs) -> float:
    """The figure of spec row coarse_step_dnl from a form's coarse-code frequencies: the step DNL (step_dnl) of
    greatest magnitude, with its sign (a short step is negative)."""
    return worst_signed(step_dnl(freqs))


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


def band_freq(end: dict) -> float:
    """The frequency of a band end the band rows judge: the deck's figure to 1 Hz (run_codes' f_1hz). The RESULT
    line's f has 6 digits, 10 kHz steps at 2.4 GHz, so a band end within 10 kHz of 2.4 GHz would be judged on its
    rounding (issue 46: 2399999653 Hz read as 2.40000e9 at lh 125 C). A run_codes row whose 1 Hz figure the deck did
    not print raises SimError; a band end given without the key (a figure written by hand, tests) is read as given."""
    if "f_1hz" not in end:
        return end["f"]
    if end["f_1hz"] is None:
        raise SimError(f"band end coarse {end.get('coarse')} medium {end.get('medium')}: the deck printed no "
                       "frequency to 1 Hz (f_mhz, f_hz)")
    return end["f_1hz"]


def band_rows(meas: dict, raw: dict, c: str, lo: dict, hi: dict):
    """Band-edge rows (band, tuning range, core current, centre at tt) from the all-off / all-on .tran codes
    (frequencies to 1 Hz: band_freq)."""
    fmax, fmin = band_freq(lo), band_freq(hi)
    meas["band_covers_centre"][c] = (fmin / 1e9, fmax / 1e9)
    meas["tuning_range"][c] = 200 * (fmax - fmin) / (fmax + fmin)
    meas["core_current"][c] = band_current(lo, hi) * 1e3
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


# what a tile that cannot be generated or read raises: a tool that failed or is not there (RuntimeError, OSError,
# SubprocessError), a file that is not there or does not read (OSError, ValueError), a floorplan that does not fit
# (ValueError, NotImplementedError is a RuntimeError). Anything else is an error in the code and stops the check.
LAYOUT_ERRORS = (OSError, RuntimeError, ValueError, KeyError, subprocess.SubprocessError)


def tile_area(v: dict, out_dir) -> tuple:
    """(bounding box of the generated tile (layout/tile.py) in mm², None) or (None, why) when the tile cannot be
    generated or its size not read (the row then fails with that message).
    out_dir: a folder of the calling check's own (the layout branch of `signoff` works on build/<v>/tile
    at the same time)."""
    from .layout.tile import layout_tile, tile_size_um
    try:
        w, h = tile_size_um(layout_tile(v, out_dir))
    except LAYOUT_ERRORS as exc:    # a layout that does not build has no area: the row fails, naming the cause
        return None, f"tile layout: {type(exc).__name__}: {exc}"
    return w * h * 1e-6, None


def design_items(v: dict, tile_dir=None) -> dict:
    """{item: [what, fingerprint]} of the design a result file is of (datasheet/design.py); tile_dir: the tile
    layout the stage drew (its layout item), None or absent: 'not there'."""
    from .datasheet.design import record
    return record(v, tile_dir)["items"]


def tile_area_mm2(v: dict, out_dir):
    """tile_area's value, mm²; None (the cause printed) when the tile cannot be generated or read."""
    x, why = tile_area(v, out_dir)
    if why:
        print(f"[check] tile_area: FAIL: {why}")
    return x


MATCHING = {"coarse_step_dnl": "dnl_mix", "tail_dac_dnl": "tail", "tail_dac_inl": "tail"}   # row: bench folder
SHORT_MC = {"runs": 3, "seed": 1}     # the short check's own Monte Carlo (module doc)


def short_mc_codes(v: dict) -> list:
    """The short Monte Carlo's coarse codes: the short form's (dnl_codes), so that the step DNL it holds the row at
    is taken over the same steps as the nominal bench's (.tran at each code of every draw)."""
    return dnl_codes(v, short=True)


def short_mc_corners(chosen) -> tuple:
    """(step-DNL corners, tail DAC corners) of the short check's own Monte Carlo for the chosen spec rows: every
    corner the short form measures the matching rows it holds at (BENCHES 'dnl' and 'tail', short form)."""
    plan = bench_plan(BENCHES, short=True)
    dnl = list(plan["dnl"]) if "coarse_step_dnl" in chosen else []
    tail = list(plan["tail"]) if {"tail_dac_dnl", "tail_dac_inl"} & set(chosen) else []
    return dnl, tail


def _fail(meas: dict, why: dict, row: str, c: str, msg: str, log) -> None:
    meas[row][c] = None
    why.setdefault(row, {})[c] = msg
    log(f"[check] {row} {c}: FAIL: {msg}")


def hold_at_mc(v: dict, meas: dict, why: dict, raw: dict, mc_path, bench_root, hint: str, log=print,
               mc_error: str | None = None, rows=tuple(MATCHING)) -> None:
    """Hold the matching rows (MATCHING) measured in `meas` at the worse of their nominal figure and the MC worst of
    mc_path (mc.load_mc, figure_worst), at each corner measured. A row fails at a corner (meas None, the reason in
    why[row][corner], ending with `hint`: what to run) when mc_error is given (the MC did not run), mc.json is
    absent or does not read, is of another variant, measured other netlists than the bench's files under
    bench_root (MATCHING's folder: mc.netlist_files, netlist_mismatch), has no runs of the figure at the corner, or
    when the nominal figure is not a number. rows: the matching rows the check reports (the others are left as
    measured). raw gets 'mc' (file, runs, seed, worst per row and corner) and
    'from_mc' ([row, corner] where the MC worst is the held figure: its decks are the MC's, not DECKS)."""
    from .mc import MC_FIGURE, McInputError, figure_worst, load_mc, netlist_files, netlist_mismatch
    rows = [r for r in MATCHING if r in rows and meas.get(r)]
    if not rows:
        return
    res, err = None, mc_error
    if err is None:
        try:
            res = load_mc(mc_path)
            if res["variant"] != v["name"]:
                err = f"{mc_path} is the Monte Carlo of variant {res['variant']!r}, not {v['name']!r}"
        except McInputError as exc:
            err = str(exc)
    info = raw.setdefault("mc", {"file": str(mc_path), "worst": {}})
    if res is not None:
        info.update(runs=res["runs"], seed=res["seed"])
    for row in rows:
        stale = err or netlist_mismatch(res, MC_FIGURE[row], netlist_files(v, MC_FIGURE[row],
                                                                             bench_root / MATCHING[row]))
        for c, nominal in list(meas[row].items()):
            if nominal is None:
                continue          # the bench's own figure is missing: already a FAIL
            if not (isinstance(nominal, (int, float)) and math.isfinite(nominal)):
                _fail(meas, why, row, c, f"the nominal figure is not a number ({nominal!r})", log)
                continue
            if stale:
                _fail(meas, why, row, c, f"{stale}: {hint}" if hint else stale, log)
                continue
            try:
                worst = figure_worst(res, row, c)
            except McInputError as exc:
                _fail(meas, why, row, c, f"{exc}: {hint}" if hint else str(exc), log)
                continue
            info["worst"].setdefault(row, {})[c] = worst
            log(f"[check] {row} {c}: nominal {nominal:+.4f}, MC worst {worst:.4f} ({res['runs']} runs, seed "
                f"{res['seed']}, {Path(mc_path).name})")
            if worst > abs(nominal):
                meas[row][c] = worst
                raw.setdefault("from_mc", []).append([row, c])


def select_rows(names) -> list:
    """The spec rows a check measures: all (None) or the named ones; an unknown name is an error."""
    rows = list(load_spec()["rows"])
    if names is None:
        return rows
    unknown = [n for n in names if n not in rows]
    if unknown or not names:
        raise ValueError(f"unknown spec row(s) {', '.join(unknown) or '(none given)'}; rows: {', '.join(rows)}")
    return [r for r in rows if r in names]


def measure(v: dict, short=False, log=print, post=False, rows=None, why: dict | None = None) -> dict:
    """Run the benches the spec rows need; return {row: {corner: value}} plus raw data.
    rows: only these spec rows (and only the benches they need); None: every row.
    post: the same benches on the extracted layout (see pex.py, postlayout.py).
    why: filled with {row: {corner: reason}} for the figures that fail for a reason other than their value (the
    Monte Carlo the matching rows are held at, the tile layout); also written to measured.json (raw 'why')."""
    why = {} if why is None else why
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
    coarse_codes = dnl_codes(v, short)
    mc_ex = ThreadPoolExecutor(1)
    short_mc = None
    if short and any(r in chosen for r in MATCHING):   # first on the queue: the longest chain of the short form
        from .mc import run_mc
        dnl_c, tail_c = short_mc_corners(chosen)
        short_mc = mc_ex.submit(run_mc, v, runs=SHORT_MC["runs"], seed=SHORT_MC["seed"], corners=dnl_c,
                                tail_corners=tail_c, tail=bool(tail_c), coarse_codes=short_mc_codes(v),
                                flavours=(True,) if dnl_c else (), out_dir=out / "mc", plots=False, chunk=1,
                                direct=True,
                                log=lambda *a: log(*(x.replace("[mc]", "[check mc]") for x in map(str, a))))
    mc_ex.shutdown(wait=False)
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
                meas["coarse_step_dnl"][c] = step_dnl_figure([x["f"] for x in r])
                meas["coarse_monotonic"][c] = monotonic_down([x["f"] for x in r])
        for c, f in tail.items():
            r = f.result()
            meas["tail_dac_dnl"][c] = worst_signed(r["dnl"])
            meas["tail_dac_inl"][c] = worst_signed(r["inl"])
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
        meas["tile_area"]["layout"], w = tile_area(v, out / "tile")
        if w:
            why.setdefault("tile_area", {})["layout"] = w
            log(f"[check] tile_area layout: FAIL: {w}")
    # the matching rows: held at the worse of nominal and the Monte Carlo's worst run (module doc)
    if short:
        mc_error = None
        if short_mc is not None:
            from .mc import McInputError
            try:
                short_mc.result()
            except (SimError, McInputError, ValueError) as exc:
                mc_error = f"the short check's Monte Carlo did not run: {exc}"
        hold_at_mc(v, meas, why, raw, out / "mc" / "mc.json", out, "", log, mc_error, chosen)
    else:
        hold_at_mc(v, meas, why, raw, build_dir(v) / "mc" / "mc.json", out, f"run `digitunebank mc {v['name']}`",
                   log, rows=chosen)
    raw["why"] = why
    raw["seconds"] = time.time() - t0
    raw["rows"] = chosen
    raw["plan"] = {r: cs for r, cs in corner_plan(short).items() if r in chosen}
    # the decks each figure came from, read back against the spec by tests/test_check.py
    raw["decks"] = deck_map(build_dir(v), {b: BENCHES[b] for b in need},
                            {r: ROW_BENCH[r] for r in chosen}, DECKS, short, t0)
    # which design these figures are of (the datasheet holds it); the layout only when this run drew the tile
    raw["design"] = design_items(v, out / "tile" if "tile_area" in chosen else None)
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
    why = {}
    try:
        meas = measure(v, short, log, rows=rows, why=why)
    except SimError as exc:
        print(f"[check] FAIL: a bench did not run: {exc}")
        return 1
    print(f"\n== check {v['name']}{' (short form)' if short else ''}"
          f"{'' if rows is None else ' rows ' + ', '.join(chosen)}")
    n_pass, n_fail = print_table(meas, why, chosen, short)
    print(f"{n_pass} passed, {n_fail} failed")
    return 0 if n_fail == 0 else 1


def print_table(meas: dict, why: dict, chosen: list, short: bool) -> tuple:
    """The check's table: one line per chosen spec row and corner (the short form: the corners it measures; the
    full form: every spec corner, one not measured is a FAIL), and under a failing line the reason in `why`.
    Returns (passed, failed)."""
    spec = load_spec()
    plan = corner_plan(short)
    n_pass = n_fail = 0
    print(f"{'row':20s} {'corner':12s} {'measured':>22s} {'limit':>14s}  {'margin':>9s}  result  requirement")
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
            if not ok and why.get(name, {}).get(c):
                print(f"{'':20s}   why: {why[name][c]}")
    return n_pass, n_fail
