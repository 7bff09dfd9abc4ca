"""`python -m digitunebank.bench VARIANT` (`make bench`): the reference and the sign-off method (benches/method.py)
side by side on the same decks - one pre-layout, one extracted tile - with the CPU time of each ngspice run, their
ratio and their frequency difference, both from the operating point (the levers alone); then the settled start the
checks run (benches/settle.py: its CPU, all runs summed, and how far it moves the frequency); then the main job's
stage times from the last `digitunebank signoff` run (<build root>/<variant>/signoff_times.json, written by
flow.py).

CPU: user + sys of the ngspice process itself (ngspice.SimResult.cpu, from wait4 on the queue worker); the four
decks run one after another so that they do not share the cores. Frequency difference: the sign-off figure (to 1 Hz) against the
reference's with its own 1 ps step error taken out (method.reference_figure: the gate of tests/test_method.py),
and against the reference's figure as printed (what the checks' figures moved by).

Extracted deck: the tile of pex.py (<build>/pex/dtb_dco/dtb_dco_rc.spice; extracted here when missing). Where
the raw extraction `dtb_dco_rc_raw.spice` lies beside it (device merge), the reference runs the raw one.
`--benches`: also the earlier per-bench wall times (tail DAC, fast method, start-up, cell .ac).
"""
from __future__ import annotations

import json
import re
import sys
import time
from pathlib import Path

from . import netlist
from .benches.freq import run_codes
from .benches.method import F_TOL, REFERENCE, SIGNOFF, freq_error
from .flow import times_path
from .ngspice import SimError
from .variant import VariantError, build_dir, build_root, load_variant

CORNER = "tt_27_1v80"
TARGETS = {"pre-layout": 2.0, "extracted tile": 4.0}   # issue 15's done-when: CPU ratio at <= F_TOL


def _run(v, code, out, method, f_guess, error_model, settled=False):
    """One code, alone: (row, CPU s of its ngspice runs). settled: the sign-off's settled start (swing runs, DC
    balances and frequency runs of benches/settle.settled_codes, CPU summed); else one deck from the .op."""
    row, = run_codes(v, CORNER, [code], out, error_model, True, log=lambda *a: None, f_guess=f_guess,
                     method=method, tag=method.name, settled=settled)
    return row, row["cpu"]


def _extraction(path: Path, cell: str) -> dict:
    """pex.extract's record for an extracted netlist on disk: its ports; a copy renamed `<cell>_rc` when its
    subcircuit has another name (netlist.post_layout instances `<cell>_rc`)."""
    text = path.read_text()
    m = re.search(r"^\.subckt (\S+)((?: \S+)*)\n((?:\+.*\n)*)", text, re.M | re.I)
    if not m:
        raise SimError(f"{path.name}: no .subckt")
    ports = (m.group(2) + " " + m.group(3).replace("+", " ")).split()
    if m.group(1) != f"{cell}_rc":
        path = path.with_name(f".{path.stem}_as_rc.spice")
        path.write_text(re.sub(rf"\b{re.escape(m.group(1))}\b", f"{cell}_rc", text))
    return {"rc": path, "ports": ports, "cell": cell}


def extracted_decks(v: dict) -> tuple:
    """(record for the sign-off, record for the reference, label): the merged and the raw extraction of the tile
    where both exist, else the one extraction for both."""
    from .layout.tile import CELL
    rc = build_dir(v) / "pex" / CELL / f"{CELL}_rc.spice"
    if not rc.exists():
        from .pex import pex_tile
        rc = pex_tile(v)["rc"]
    raw = rc.with_name(f"{CELL}_rc_raw.spice")
    so = _extraction(rc, CELL)
    if raw.exists():
        return so, _extraction(raw, CELL), f"reference on {raw.name}, sign-off on {rc.name}"
    return so, so, f"both on {rc.name} (no {raw.name}: no device merge in this build)"


def compare(v: dict, out: Path, log=print) -> list:
    from .postlayout import F_GUESS
    nc = v["tuning_dac"]["coarse_units"]
    code = (nc // 2, 0, 31)
    rows = []
    so_x, ref_x, ext_label = extracted_decks(v)
    for label, sub, f_guess, error_model in (("pre-layout", None, 2.4e9, True),
                                             ("extracted tile", (ref_x, so_x), F_GUESS, False)):
        got = {}
        for key, method, x, settled in (("reference", REFERENCE, sub and sub[0], False),
                                        ("signoff", SIGNOFF, sub and sub[1], False),
                                        ("settled", SIGNOFF, sub and sub[1], True)):
            netlist.post_layout({"__top__": x} if x else None)
            try:
                d = out / label.replace(" ", "_").replace("-", "_") / key
                got[key] = _run(v, code, d, method, f_guess, error_model, settled)
            finally:
                netlist.post_layout(None)
            log(f"[bench] {label} {key}: {got[key][1]:.1f} s CPU, f {got[key][0]['f_1hz'] / 1e9:.6f} GHz")
        (r, cpu_r), (s, cpu_s), (z, cpu_z) = got["reference"], got["signoff"], got["settled"]
        rows.append({"deck": label, "code": code, "cpu_ref": cpu_r, "cpu_so": cpu_s, "ratio": cpu_r / cpu_s,
                     "f_ref": r["f_raw_1hz"], "f_so": s["f_1hz"], "ppm": 1e6 * freq_error(s["f_1hz"], r["f_raw_1hz"]),
                     "ppm_printed": 1e6 * (s["f"] / r["f"] - 1), "amp_pct": 100 * (s["amp"] / r["amp"] - 1),
                     "idd_pct": 100 * (s["idd"] / r["idd"] - 1), "note": ext_label if sub else "schematic",
                     "cpu_settled": cpu_z, "f_settled": z["f_1hz"], "settled_ppm": 1e6 * (z["f_1hz"] / s["f_1hz"] - 1),
                     "settle_runs": [z["settle"]["swing_runs"], z["settle"]["runs"]]})
    return rows


def stage_times(variant: str) -> list:
    p = times_path(variant)
    if not p.exists():
        return [f"no signoff run (no {p.relative_to(build_root())} under the build root)"]
    d = json.loads(p.read_text())
    out = [f"last `digitunebank signoff {variant}` (finished {d['finished']}): job wall {d['wall_s']:.0f} s; "
           f"branches {' | '.join(' > '.join(s) for s in d['branches'].values())} in parallel"]
    out += [f"  {s['stage']:28s} {s['wall_s']:8.0f} s  {s['result']}" for s in d["stages"]]
    return out


def report(v: dict, rows: list) -> str:
    k0, k1, n, ncyc = SIGNOFF.span()
    lines = [f"\n== make bench {v['name']}: reference vs sign-off method (benches/method.py), {CORNER}, "
             f"coarse {rows[0]['code'][0]} medium {rows[0]['code'][1]} tail {rows[0]['code'][2]}",
             f"reference: {REFERENCE.step * 1e12:g} ps max step, Sparse 1.3, {REFERENCE.t_skip * 1e9:g} ns skipped, "
             f"{ncyc} periods ({REFERENCE.t_meas * 1e9:g} ns window), run to {REFERENCE.t_stop() * 1e9:g} ns, "
             "no correction, every vector saved",
             f"sign-off:  {SIGNOFF.step * 1e12:g} ps max step, KLU, trapezoid phase error corrected, the middle {n} "
             f"periods (same centre), run to {SIGNOFF.t_stop() * 1e9:g} ns pre-layout, 3 vectors saved",
             "CPU: user + sys of the ngspice child; ppm: sign-off vs the reference with its 1 ps step error taken out "
             "(the gate, <= 10 ppm); printed: vs the reference's figure as printed",
             f"{'deck':16s} {'ref CPU s':>9s} {'sign-off CPU s':>14s} {'ratio':>6s} {'f ref GHz':>11s} "
             f"{'f sign-off GHz':>14s} {'ppm':>6s} {'printed':>8s} {'amp %':>7s} {'idd %':>7s}  netlist"]
    for r in rows:
        lines.append(f"{r['deck']:16s} {r['cpu_ref']:9.1f} {r['cpu_so']:14.1f} {r['ratio']:5.2f}x "
                     f"{r['f_ref'] / 1e9:11.6f} {r['f_so'] / 1e9:14.6f} {r['ppm']:+6.2f} {r['ppm_printed']:+8.1f} "
                     f"{r['amp_pct']:+7.3f} {r['idd_pct']:+7.3f}  {r['note']}")
    lines.append("\nthe settled start (not what the checks run: they start from the operating point, "
                 "benches/method.SIGNOFF settled=False; the sign-off method with the OFF cells' floating nodes "
                 "started at their settled levels; swing runs, DC balances and frequency runs of benches/settle.py, CPU "
                 "summed) against the sign-off deck from the operating point")
    lines.append(f"{'deck':16s} {'settled CPU s':>13s} {'vs sign-off':>11s} {'vs reference':>12s} {'runs':>5s} "
                 f"{'f settled GHz':>14s} {'moved ppm':>9s}")
    for r in rows:
        lines.append(f"{r['deck']:16s} {r['cpu_settled']:13.1f} {r['cpu_settled'] / r['cpu_so']:10.2f}x "
                     f"{r['cpu_ref'] / r['cpu_settled']:11.2f}x {r['settle_runs'][0]}+{r['settle_runs'][1]:<3d} "
                     f"{r['f_settled'] / 1e9:14.6f} {r['settled_ppm']:+9.1f}")
    for r in rows:
        goal = TARGETS[r["deck"]]
        ok = r["ratio"] >= goal and abs(r["ppm"]) <= F_TOL * 1e6
        lines.append(f"target {r['deck']}: >= {goal:g}x at <= {F_TOL * 1e6:g} ppm: {'met' if ok else 'NOT met'} "
                     f"({r['ratio']:.2f}x, {r['ppm']:+.2f} ppm)")
    lines.append("\n== main job stage times")
    lines += stage_times(v["name"])
    return "\n".join(lines)


def run_benches(v: dict) -> dict:
    """The earlier bench: wall time of each bench, run one after another, and the fast method against .tran."""
    from .benches.cell_ac import run_cell_ac
    from .benches.fastfreq import run_fast
    from .benches.startup import run_startup
    from .benches.tail_dac import run_tail_dac
    out = build_dir(v) / "bench"
    nc = v["tuning_dac"]["coarse_units"]
    tail = v["tail_dac"]["nominal_code"]
    codes = [(0, 0, tail), (nc // 2, 0, tail), (nc, 0, tail)]
    times = {}

    def timed(label, fn, *a, **kw):
        t0 = time.time()
        r = fn(*a, **kw)
        times[label] = time.time() - t0
        return r
    timed("tail DAC DC (32 codes, 1 session)", run_tail_dac, v, CORNER, out / "tail")
    rows = timed("freq .tran (3 codes, parallel)", run_codes, v, CORNER, codes, out / "freq")
    fast = run_fast(v, CORNER, codes, out / "freq", tran_rows=rows, tran="run_codes")
    times["fast small-signal (3 codes, 1 session)"] = fast["seconds_fast"]
    st = timed("start-up transient (ss_125_1v62)", run_startup, v, "ss_125_1v62", out / "startup")
    timed("cell .ac (Con/Coff)", run_cell_ac, v, CORNER, out / "cell")
    print(f"\n== benches {v['name']} @ {CORNER} (wall time; benches run one after another)")
    for k, s in times.items():
        print(f"{k:45s} {s:8.1f} s")
    print(f"fast agreement with .tran after a linear 2-anchor map: {fast['agreement_hz'] / 1e3:.1f} kHz")
    t90 = "none" if st["t90"] is None else f"{st['t90'] * 1e9:.2f} ns"
    print(f"start-up ss_125_1v62: oscillates={st['oscillates']} t90={t90} amp_final={st['amp_final']:.3f} V")
    return {"times": times, "fast": fast, "startup": st}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    names = [a for a in argv if not a.startswith("--")]
    try:
        v = load_variant(names[0] if names else "dco2g4")
    except VariantError as exc:
        print(f"[bench] {exc}")
        return 2
    try:
        rows = compare(v, build_dir(v) / "bench" / "method")
        print(report(v, rows), flush=True)
        (build_dir(v) / "bench" / "method" / "bench.json").write_text(json.dumps(rows, indent=1))
        if "--benches" in argv:
            run_benches(v)
    except SimError as exc:
        print(f"[bench] FAIL: a bench did not run: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
