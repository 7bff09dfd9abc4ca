"""`digitunebank check <variant> --post-layout`: the spec rows re-measured on the extracted layout.

What stands in for what (pex.py says how the spiral is attached without double counting):
* band, tuning range, centre, core current, coarse step DNL with bit mixing, start-up: the whole extracted tile
  (DCO top replaced by `dtb_dco` extracted, its spiral the lumped model).
* coarse step DNL without bit mixing: the tile is laid out with mixing only, so the no-mixing figure is the
  extracted no-mixing tuning DAC (`tuning_dac_nomix` layout) in the schematic core - the DAC-to-DAC comparison
  of interconnect that the issue asks for; the pre-layout placement-gradient model is not applied post-layout
  (the extractor sees wiring, not process gradients).
* tail DAC DNL / INL: the extracted tail DAC (R on every net: its DNL is a DC quantity).
* start-up margin: measured (benches/tank_loss.py: (gm/2)/G_tank at resonance), pre and post, plus the
  start-up transient on the extracted tile at the ss corners.
Pre-layout values are read from build/<variant>/check/measured.json when a `check` has run.

Interconnect corners: each spec corner names the extraction its figures are taken on (spec/dco.yaml corners,
`interconnect`: nominal at the device corners, the kit's ngspice(<rc>) style of the same letters at its R/C
sections). The check extracts the tile once per interconnect corner its plan needs (five in both forms), the
tail DAC once per interconnect corner of the tail DAC's corners (nominal only in the short form; nominal, hrhc and
lrlc in the full form) and the no-mixing DAC at nominal (tt), all in parallel, and each deck's netlist is written
for its corner with its pair's extraction (netlist.post_layout_corners). raw["extraction"] records each
extraction (style, devices/R/C, seconds) and raw["interconnect"] the pairs the decks ran.
"""
from __future__ import annotations

import json
import time
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor


from . import netlist
from .analysis.run import analyze, fmt_limit
from .benches.freq import run_codes
from .benches.startup import run_startup
from .benches.tail_dac import run_tail_dac
from .benches.tank_loss import run_tank_loss
from .check import (ALL, DNL_SETTLED, EXTREMES, R_HIGH, R_LOW, R_WORST_CURRENT, R_WORST_RANGE, ROW_BENCH,
                    STARTUP_CORNERS, STARTUP_TRAN, TAIL_MAX, TAIL_R, band_rows, bench_plan, deck_files, deck_map, design_items,
                    dnl_codes, judge, monotonic_down, row_plan, step_dnl, step_dnl_figure, tile_area_mm2,
                    worst_signed)
from .ngspice import SimError
from .pex import layout_cell, pex_cell, pex_laid_out, pex_tile
from .spec import interconnect_pairs, load_spec
from .variant import build_dir

F_GUESS = 1.6e9    # measurement window sized for frequencies down to 1.6 GHz (extraction lowers them)

# The corners each post-layout bench runs at (full form, short form); tests/test_decks.py holds the full form
# against spec/dco.yaml row by row, and the short form (make test) as a subset that holds every row at tt and at
# least two extreme corners of the row's spec corners (the start-up margin at every corner of its row, the
# start-up transient on the extracted tile at both ss corners; the band also at the kit's R/C corners of the most
# current and the least tuning range). A post-layout .tran is ~2 min of one core: the short form's frequency
# benches are 10 band codes, 27 step-DNL codes (every coarse code, check.dnl_codes, at three corners) and 2 start-up
# transients. startup: the measured margin (tank_loss on the extracted tile, gm from the hand analysis' pair .op at
# the same corner); dnl_nomix: the extracted no-mixing DAC, printed, not a spec figure.
BENCHES = {
    "band": (ALL + R_LOW + R_HIGH, EXTREMES + (R_WORST_CURRENT, R_WORST_RANGE)),
    "dnl": (EXTREMES, EXTREMES),
    "dnl_nomix": (("tt_27_1v80",), ()),
    "tail": (EXTREMES + TAIL_R, EXTREMES),
    "startup": (STARTUP_CORNERS, STARTUP_CORNERS),
    "startup_tran": (STARTUP_TRAN + ("hh_125_1v62",), STARTUP_TRAN),
    "margin_pre": (STARTUP_CORNERS, STARTUP_CORNERS),   # the pre-layout column of startup_margin
}
# bench -> the folders (under build/<variant>/) of its decks and the netlist each runs: post-layout figures come
# from decks of the extracted layout; the pair's gm is an .op of the generated core (schematic netlist), which the
# `lvs` stage holds the drawn pair to (the tile's LVS reference is that netlist: layout/reference.py)
DECKS = {"band": [("check_post/band", "extracted")], "dnl": [("check_post/dnl_mix", "extracted")],
         "tail": [("check_post/tail", "extracted")],
         "startup": [("check_post/margin", "extracted"), ("analysis/pair", "schematic"),
                     ("analysis/tail_dac", "schematic")],
         "startup_tran": [("check_post/startup", "extracted")],
         "margin_pre": [("check_post/margin_pre", "schematic"), ("analysis/pair", "schematic"),
                        ("analysis/tail_dac", "schematic")]}


def corner_plan(short=False) -> dict:
    """{spec row: [corners]} the post-layout check (`measure_post`) measures, full or short form."""
    return row_plan(BENCHES, ROW_BENCH, short)


# bench -> the extracted block its decks run (the substitution key of netlist.post_layout)
BLOCK = {"band": "__top__", "dnl": "__top__", "startup": "__top__", "startup_tran": "__top__",
         "tail": "dtb_tail_dac", "dnl_nomix": "dtb_tuning_dac_nomix"}
CELLS = {"dtb_tail_dac": "tail_dac", "dtb_tuning_dac_nomix": "tuning_dac_nomix"}


def extraction_plan(short=False, spec=None) -> dict:
    """{interconnect corner: [substitution keys]}: the extractions the post-layout check needs, each block under
    every interconnect corner spec/dco.yaml pairs with a corner its benches run it at."""
    pairs = interconnect_pairs(spec or load_spec())
    plan = bench_plan(BENCHES, short)
    out = {}
    for b, key in BLOCK.items():
        for c in plan[b]:
            keys = out.setdefault(pairs[c], [])
            if key not in keys:
                keys.append(key)
    return out


def extracted_corners(v: dict, short=False, log=print) -> tuple:
    """Extract what extraction_plan asks for, in parallel (the tile and the blocks laid out once first):
    ({interconnect corner: substitution table}, {interconnect corner: {block: {style, n: [devices, R, C],
    seconds}}}: the record measure_post keeps in raw["extraction"])."""
    from .layout.tile import CELL, layout_tile
    t0 = time.time()
    want = extraction_plan(short)
    layout_tile(v, build_dir(v) / "tile")
    laid = {key: layout_cell(v, CELLS[key]) for key in {k for ks in want.values() for k in ks if k in CELLS}}

    def one(ic, key):
        if key == "__top__":
            return pex_tile(v, regenerate=False, interconnect=ic)
        top, mag = laid[key]
        return pex_laid_out(v, CELLS[key], top, mag, ic)

    with ThreadPoolExecutor(8) as ex:      # Magic runs are queue jobs: the queue bounds the load
        jobs = {(ic, key): ex.submit(one, ic, key) for ic, keys in want.items() for key in keys}
        got = {k: f.result() for k, f in jobs.items()}
    tables = {ic: {key: got[(ic, key)] for key in keys} for ic, keys in want.items()}
    record = {ic: {key: {"style": x["style"], "n": list(x["n"]), "seconds": round(x["seconds"], 1)}
                   for key, x in t.items()} for ic, t in tables.items()}
    for ic, t in record.items():
        log(f"[post] extraction {ic}: " + ", ".join(f"{CELL if k == '__top__' else k} {x['style']} "
                                                   f"{x['n'][0]} devices {x['n'][1]} R {x['n'][2]} C {x['seconds']} s"
                                                   for k, x in t.items()))
    log(f"[post] {len(got)} extractions under {len(tables)} interconnect corners done in {time.time() - t0:.0f} s")
    return tables, record


def extracted(v: dict, log=print) -> dict:
    """Extract the tile and the blocks (nominal interconnect: ngspice()); the substitution table for
    netlist.post_layout() (views/post.py: the extracted tile at tt)."""
    t0 = time.time()
    subst = {"__top__": pex_tile(v), "dtb_tail_dac": pex_cell(v, "tail_dac"),
             "dtb_tuning_dac_nomix": pex_cell(v, "tuning_dac_nomix")}
    log(f"[post] extraction done in {time.time() - t0:.0f} s")
    return subst


def hold_lvs(v: dict, out, log=print) -> dict:
    """LVS of the tile that pex_tile extracted (unfilled, build/<variant>/tile) against the schematic the benches
    simulate (layout/reference.py: the written netlist with its listed substitutions). The post-layout figures
    take some quantities from that schematic (the pair's gm in the start-up margin, the pre-layout column), so
    they stand only on a layout that is that schematic: a mismatch is a SimError and the check fails."""
    from .layout.reference import tile_reference
    from .layout.tile import CELL
    from .signoff import lvs
    gds = build_dir(v) / "tile" / f"{CELL}.gds"
    if not gds.is_file():
        raise SimError(f"post-layout check: no tile layout {gds} to hold against the schematic")
    r = lvs(gds, CELL, tile_reference(v), Path(out) / "lvs")
    log(f"[post] LVS of the extracted tile against the simulated schematic: "
        f"{'match' if r['match'] else 'MISMATCH'}: {r['reason']}")
    if not r["match"]:
        raise SimError(f"the extracted tile is not the schematic the benches simulate (LVS: {r['reason']}); "
                       "the figures that take the schematic's pair gm cannot stand on it")
    return r


def measure_post(v: dict, short=False, log=print) -> dict:
    rows = load_spec()["rows"]
    out = build_dir(v) / "check_post"
    nc, nm = v["tuning_dac"]["coarse_units"], v["tuning_dac"]["medium_cells"]
    meas = {k: {} for k in rows}
    raw = {"margin_pre": {}}
    t0 = time.time()
    plan = bench_plan(BENCHES, short)
    coarse = dnl_codes(v, short, post=True)
    ana = analyze(v, lambda *a: None)
    with ThreadPoolExecutor(4) as ex:   # pre-layout measured margin first, before the netlists switch
        pre = {c: ex.submit(run_tank_loss, v, c, out / "margin_pre", ana["startup"][c]["gm"])
               for c in plan["margin_pre"]}
        raw["margin_pre"] = {c: f.result()["margin"] for c, f in pre.items()}
        raw["margin_pre_f0"] = {c: f.result()["f0"] for c, f in pre.items()}
    tables, raw["extraction"] = extracted_corners(v, short, log)
    raw["lvs"] = {k: hold_lvs(v, out, log)[k] for k in ("match", "reason")}
    pairs = interconnect_pairs(load_spec())
    raw["interconnect"] = {c: pairs[c] for c in sorted({c for cs in plan.values() for c in cs})}
    netlist.post_layout_corners(tables, pairs)
    try:
        with ThreadPoolExecutor(8) as ex:   # the job queue (one worker per core), not this pool, bounds the load
            band = {c: ex.submit(run_codes, v, c, [(0, 0, TAIL_MAX), (nc, nm, TAIL_MAX)], out / "band",
                                 log=log, f_guess=F_GUESS) for c in plan["band"]}
            # with mixing (the tile) at every corner of the row; without (the extracted no-mixing DAC) at tt
            dnl = {(c, mix): ex.submit(run_codes, v, c, [(k, 0, TAIL_MAX) for k in coarse],
                                       out / f"dnl_{'mix' if mix else 'nomix'}", error_model=False, mixing=mix, log=log,
                                       f_guess=F_GUESS, settled=DNL_SETTLED)
                   for mix, cs in ((True, plan["dnl"]), (False, plan["dnl_nomix"])) for c in cs}
            tail = {c: ex.submit(run_tail_dac, v, c, out / "tail") for c in plan["tail"]}
            margin = {c: ex.submit(run_tank_loss, v, c, out / "margin", ana["startup"][c]["gm"])
                      for c in plan["startup"]}
            starts = {c: ex.submit(run_startup, v, c, out / "startup", save_plot=None, log=log) for c in plan["startup_tran"]}
            for c, f in band.items():
                band_rows(meas, raw, c, *f.result())
            for (c, mix), f in dnl.items():
                res = f.result()
                fr = [x["f"] for x in res]
                d = step_dnl(fr)
                raw[f"dnl_{c}_{'mix' if mix else 'nomix'}"] = {    # tt amp/idd: the Verilog-A coarse line
                    "codes": coarse, "f": fr, "dnl": d, "amp": [x.get("amp") for x in res],
                    "idd": [x.get("idd") for x in res]}
                log(f"[post] step DNL {c} {'mixing (tile)' if mix else 'no mixing (extracted DAC)'}: "
                    + " ".join(f"{x:+.4f}" for x in d))
                if mix:
                    meas["coarse_step_dnl"][c] = step_dnl_figure(fr)
                    meas["coarse_monotonic"][c] = monotonic_down(fr)
            for c, f in tail.items():
                r = f.result()
                meas["tail_dac_dnl"][c] = worst_signed(r["dnl"])
                meas["tail_dac_inl"][c] = worst_signed(r["inl"])
                raw[f"tail_{c}"] = r
            for c, f in margin.items():
                r = f.result()
                meas["startup_margin"][c] = r["margin"]
                raw[f"margin_{c}"] = r
                log(f"[post] start-up margin {c}: measured pre {raw['margin_pre'][c]:.2f}, post {r['margin']:.2f} "
                    f"(hand {ana['startup'][c]['margin']:.2f})")
            for c, f in starts.items():
                st = f.result()
                raw[f"startup_{c}"] = st
                if not st["oscillates"]:
                    meas["startup_margin"][c] = None
    finally:
        netlist.post_layout(None)
    meas["tile_area"]["layout"] = tile_area_mm2(v, out / "tile")
    raw["seconds"] = time.time() - t0
    raw["plan"] = corner_plan(short)
    # the decks each figure came from (and those of the pre-layout margin beside it), read back by the tests
    raw["decks"] = deck_map(build_dir(v), BENCHES, ROW_BENCH, DECKS, short, t0)
    raw["decks_margin_pre"] = {c: deck_files(build_dir(v), DECKS["margin_pre"], c, t0) for c in plan["margin_pre"]}
    raw["design"] = design_items(v, out / "tile")   # which design these figures are of (the datasheet holds it)
    out.mkdir(parents=True, exist_ok=True)
    (out / "measured.json").write_text(json.dumps({"meas": meas, "raw": raw}, indent=1, default=float))
    return meas


def _fmt(x) -> str:
    if x is None:
        return "missing"
    if isinstance(x, (tuple, list)):
        return f"{x[0]:.3f}..{x[1]:.3f}"
    return str(x) if isinstance(x, bool) else f"{x:.4g}"


def run_check_post(v: dict, short=False, log=print) -> int:
    spec = load_spec()
    try:
        meas = measure_post(v, short, log)
    except SimError as exc:
        print(f"[post] FAIL: a bench did not run: {exc}")
        return 1
    pre_file = build_dir(v) / "check" / "measured.json"
    pre = json.loads(pre_file.read_text())["meas"] if pre_file.exists() else {}
    raw = json.loads((build_dir(v) / "check_post" / "measured.json").read_text())["raw"]
    pre["startup_margin"] = raw["margin_pre"]      # measured the same way as post, not the hand figure
    n_pass = n_fail = 0
    print(f"\n== post-layout check {v['name']}{' (short form)' if short else ''} "
          f"(pre from {'check/measured.json' if pre_file.exists() else 'nothing: run `check` first'})")
    print(f"{'row':20s} {'corner':12s} {'pre-layout':>14s} {'post-layout':>14s} {'limit':>14s} {'margin':>9s}  "
          f"result  requirement")
    plan = corner_plan(short)
    for name, row in spec["rows"].items():
        for c in row["corners"]:
            if short and c not in plan[name]:   # full form: every spec corner, one not measured is a FAIL
                continue
            x = meas[name].get(c)
            ok, margin = judge(row["limit"], tuple(x) if isinstance(x, list) else x)
            n_pass += ok
            n_fail += not ok
            p = pre.get(name, {}).get(c, "-")
            ps = "-" if p == "-" else _fmt(p)
            ms = "" if margin is None else f"{margin:+.3g}"
            print(f"{name:20s} {c:12s} {ps:>14s} {_fmt(x) + ' ' + row['unit']:>14s} "
                  f"{fmt_limit(row['limit'], row['unit']):>14s} {ms:>9s}  {'PASS' if ok else 'FAIL'}    {row['stated']}")
    print(f"{n_pass} passed, {n_fail} failed (post-layout)")
    return 0 if n_fail == 0 else 1
