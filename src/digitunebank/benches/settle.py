"""The reported frequency is the settled one (issue 15 item 2): the check's bench against a long run.

Why it can be: each OFF medium cell's switch nodes x, y have a bias resistor to bb (= vdd when OFF; cells/medium.py,
~240 kohm). The operating point puts them at bb, and the tank's swing, coupled through the MIMs, moves their mean
only by what the sub-threshold bias nfet rectifies against the resistor: the mean settles with tau = R C_node
(~7 ns), not in ~0.3 ms as the floating nodes before it did (docs/settling.md). So the sign-off bench
(benches/freq.run_codes: .op start, .ic kick, 8 ns skipped, 12 periods, 2 ps corrected) reads the settled value.

What the study (`--study`) shows, per corner and code (coarse 0/4/8, medium 0, tail nominal):
- the bench's figure, as the checks read it;
- a long reference run of the same deck from the operating point: T_LONG = 60 ns at 2 ps in 10 ns windows
  (frequency by a least-squares fit through the window's zero crossings, corrected; OFF-node mean over whole
  periods). The reference is the mean of the windows from REF_FROM = 20 ns (four windows, 20-60 ns): by then the
  kick's amplitude transient (~10 ns) and the nodes' return from the kick (~3 tau) are over, and four windows
  average the few-ppm scatter of a single one. Why 60 ns and not longer: ~8 tau of the bias network (a
  mechanism of that time scale would show as a trend over the windows: reported, the windows' spread and the
  OFF-node mean per window), and the deck costs 10-12 s CPU per simulated ns on the pre-layout top as measured
  here (the --report CPU column: 623-745 s per 60 ns run). Longer runs would hunt for a slower mechanism that
  the resistor leaves no room for; they are a matter of this constant.
  Why ngspice's default tolerances and not reltol 1e-4 (the floating-node study's choice): 1e-4 was there to stop
  a numerical leak on nodes held by nothing but pA; a resistor now holds them (a uV/ns leak against a 7 ns
  tau is nothing). At the default the reference differs from the bench only in its length and its windows.
- the ppm difference bench vs reference (gate "settle: frequency vs long run", AGREE_PPM).
Every figure: `python -m digitunebank.benches.settle dco2g4 --study`, tables by `--report`.
"""
from __future__ import annotations

import hashlib
import json
import re
from pathlib import Path

import numpy as np

from ..corners import corner
from ..ngspice import SimResult, run_deck
from .freq import code_bits, freq_deck
from .method import corrected as _corrected
from .method import echo_precise, precise

BANK_CELL = re.compile(r"dtb_medium(_s\d+)?$")
STEP = 2e-12             # max step of the windowed decks; frequencies corrected for the trapezoid's phase error


# ---- netlist: the bank cells and their switch nodes ------------------------------------------------------------

def _joined(text: str) -> list:
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    return lines


def _subckts(text: str) -> dict:
    """{name: (ports, [(instance, [nets], subckt)])} from a netlist written by vlsirtools."""
    out, cur = {}, None
    for ln in _joined(text):
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].upper() == ".SUBCKT":
            cur = tok[1]
            out[cur] = (tok[2:], [])
        elif tok[0].upper() == ".ENDS":
            cur = None
        elif cur and tok[0].lower().startswith("x"):
            nets = [t for t in tok[1:] if "=" not in t]
            out[cur][1].append((tok[0].lower(), nets[:-1], nets[-1]))
    return out


def bank_cells(netlist: Path, top: str, inst: str = "xdco") -> list:
    """[(hierarchical path, subckt, bit net at the top)] of every bank cell (dtb_medium*) under `top`."""
    subs = _subckts(Path(netlist).read_text())
    found = []

    def walk(name, path, netmap):
        for iname, nets, sub in subs[name][1]:
            if sub not in subs:
                continue
            inner = {p: netmap.get(n, f"{path}.{n}") for p, n in zip(subs[sub][0], nets)}
            if BANK_CELL.match(sub):
                found.append((f"{path}.{iname}", sub, inner["b"]))
            else:
                walk(sub, f"{path}.{iname}", inner)

    walk(top, inst, {p: p for p in subs[top][0]})
    return found


def switch_nodes(netlist: Path, top: str, bits: dict) -> dict:
    """{'off_x', 'off_y', 'off', 'on': [nodes]}: the switch nodes x (MIM to the tank's p side) and y (n side) of
    every bank cell, by its bit level."""
    out = {"off_x": [], "off_y": [], "on": []}
    for path, _, bit in bank_cells(netlist, top):
        if bits[bit]:
            out["on"] += [f"{path}.x", f"{path}.y"]
        else:
            out["off_x"].append(f"{path}.x")
            out["off_y"].append(f"{path}.y")
    out["off"] = out["off_x"] + out["off_y"]
    return out


def netlist_sha256(netlist: Path) -> str:
    """What a reference was made for: the pre-layout netlist text (netlists.write_dco), hashed."""
    return hashlib.sha256(Path(netlist).read_bytes()).hexdigest()


# ---- the windowed deck ---------------------------------------------------------------------------------------

def corrected(f: float, h: float = STEP) -> float:
    """Trapezoid at max step h reads low by ~(pi f h)^2/3: the true frequency is tan(pi f h)/(pi h)."""
    return _corrected(f, h)


def window_meas(t_from: float, t_to: float, ncross: int, tag: str, groups: dict) -> list:
    """.control lines for one window: frequency from a least-squares line through the times of its ncross
    successive zero crossings of vd (rising and falling: half periods), amplitude, supply current and each node
    group's mean (vector v<group>) over the whole periods from the first crossing.
    Why a fit: one crossing interpolated linearly between 2 ps points is off by up to ~25 fs as the time grid
    slides along the wave; first-to-last crossing over 10 ns then reads windows +-7 ppm apart, the fit ~1 ppm."""
    a, b = f"{t_from:.6g}", f"{t_to:.6g}"
    ks = np.arange(1, ncross + 1)
    w = (ks - ks.mean()) / ((ks - ks.mean()) ** 2).sum()     # slope weights: half period = sum w_k t_k
    L = [f"meas tran c{k}_{tag} when vd=0 cross={k} from={a}" for k in ks]
    L += [f"let h_{tag} = 0"] + [f"let h_{tag} = h_{tag} + ({wk:.12e}) * c{k}_{tag}" for k, wk in zip(ks, w)]
    L += echo_precise(f"f_{tag}", f"0.5 / h_{tag}")
    last = 1 + 2 * ((ncross - 1) // 2)
    L += [f"let t0_{tag} = c1_{tag}", f"let t1_{tag} = c{last}_{tag}",
          f"meas tran vx_{tag} max vd from={a} to={b}", f"meas tran vn_{tag} min vd from={a} to={b}",
          f"let amp_{tag} = (vx_{tag} - vn_{tag}) / 2", f"echo RESULT amp_{tag} $&amp_{tag}",
          f"meas tran i_{tag} avg i(vdd) from=$&t0_{tag} to=$&t1_{tag}", f"let idd_{tag} = -i_{tag}",
          f"echo RESULT idd_{tag} $&idd_{tag}"]
    for g in groups:
        # over whole periods: x and y swing in antiphase, a part period would bias each mean by mV
        L += [f"meas tran x{g}_{tag} avg v{g} from=$&t0_{tag} to=$&t1_{tag}", f"echo RESULT x{g}_{tag} $&x{g}_{tag}"]
    return L


def crossings_in(window: tuple, f_min: float) -> int:
    """Zero crossings of vd a window surely holds at frequencies down to f_min (two per period, one spare)."""
    return int(2 * (window[1] - window[0]) * f_min) - 1


def windows(tstop: float, window: float, t_first: float = 0.0) -> list:
    """[(t_from, t_to)] back to back from t_first to tstop."""
    n = int(round((tstop - t_first) / window))
    return [(t_first + k * window, t_first + (k + 1) * window) for k in range(n)]


def tran_deck(v, corner_name, netlist, spiral, name, code, tstop, wins, step=STEP, switch=None, groups=None,
              f_min=2.0e9) -> str:
    """The frequency bench's deck (benches/freq.freq_deck: same top, drivers, .op start and .ic kick) with KLU,
    a 2 ps step, `wins` measured windows and, optionally, a code change (switch = (t, bits after): a PWL on every
    bit line that changes, ideal driver, 10 ps edge) and node groups to average
    ({name: [nodes]}; default: off, offx, offy, on)."""
    cc, mc, tc = code
    base = freq_deck(v, corner_name, netlist, spiral, name, cc, mc, tc, step)
    head = base.split("\n.tran")[0].replace(".options method=trap", ".options method=trap klu")
    bits = code_bits(v, cc, mc, tc)
    nodes = switch_nodes(netlist, name, bits)
    if switch:
        ts, after = switch
        vdd = corner(corner_name).vdd
        for pin in (p for p in bits if bits[p] != after[p]):
            b0, b1 = vdd * bits[pin], vdd * after[pin]
            head = re.sub(rf"^v{pin} {pin} 0 \S+$", f"v{pin} {pin} 0 pwl(0 {b0} {ts:.6g} {b0} {ts + 10e-12:.6g} {b1})",
                          head, flags=re.M)
    groups = groups or {k.replace("_", ""): nodes[k] for k in ("off", "off_x", "off_y", "on") if nodes[k]}
    save = ["v(outp)", "v(outn)", "i(vdd)"] + sorted({f"v({n})" for ns in groups.values() for n in ns})
    ctl = [f".tran {step:.3g} {tstop:.6g} 0 {step:.3g}", ".control", "save " + " ".join(save), "run",
           "let vd = v(outp) - v(outn)"]
    ctl += [f"let v{g} = (" + " + ".join(f"v({n})" for n in ns) + f") / {len(ns)}" for g, ns in groups.items()]
    for k, w in enumerate(wins):
        ctl += window_meas(w[0], w[1], crossings_in(w, f_min), f"w{k}", groups)
    ctl += [".endc", ".end"]
    return head + "\n" + "\n".join(ctl) + "\n"


def window_rows(res: SimResult, wins: list, step: float = STEP) -> list:
    """[{t0, t1, f (corrected), amp, idd, x<group>...}] per window (None where a measure failed)."""
    rows = []
    for k, (a, b) in enumerate(wins):
        f = precise(res.values, f"f_w{k}")
        r = {"t0": a, "t1": b, "f": None if f is None else corrected(f, step)}
        for q in {m.group(1) for m in (re.match(r"(\w+)_w\d+$", n) for n in res.values) if m}:
            r[q] = res.values.get(f"{q}_w{k}")
        rows.append(r)
    return rows


def long_run(v, corner_name, netlist, spiral, name, code, out_dir: Path, tstop: float, window: float = 10e-9) -> dict:
    """One code from the operating point (the bench's .ic kick) in back-to-back windows. Returns {rows, cpu}."""
    wins = windows(tstop, window)
    deck = tran_deck(v, corner_name, netlist, spiral, name, code, tstop + 1e-9, wins)
    res = run_deck(deck, Path(out_dir) / f"long_{corner_name}_c{code[0]}_m{code[1]}_t{code[2]}.sp")
    return {"rows": window_rows(res, wins), "cpu": res.cpu}


AGREE_PPM = 20.0     # the check's bench vs the long run (gate "settle: frequency vs long run")


def agrees(f: float, f_ref: float, ppm: float = AGREE_PPM) -> bool:
    """The bench's frequency within ppm of the long run's (inclusive)."""
    return abs(f / f_ref - 1) * 1e6 <= ppm


# ---- the study (docs/settling.md) ----------------------------------------------------------------------------

STUDY_CORNERS = ("tt_27_1v80", "ss_125_1v62")
STUDY_CODES = (0, 4, 8)          # coarse codes at medium 0, tail nominal
T_LONG = 60e-9
LONG_WINDOW = 10e-9
REF_FROM = 20e-9                 # the reference: mean of the windows from here (see the module's docstring)


def summarise(corner_name: str, code, bench: dict, long: dict) -> dict:
    """One study row: the bench's figure against the long run's reference, the windows' spread, the node means."""
    rows = long["rows"]
    late = [r for r in rows if r["t0"] >= REF_FROM - 1e-12]
    fr = [r["f"] for r in late]
    f_ref = float(np.mean(fr))
    ppm = lambda f: (f / f_ref - 1) * 1e6
    return {"corner": corner_name, "code": list(code), "f_bench": bench["f_1hz"], "bench_cpu": bench["cpu"],
            "f_ref": f_ref, "bench_ppm": ppm(bench["f_1hz"]), "ref_spread_ppm": [ppm(min(fr)), ppm(max(fr))],
            "ref_windows": len(fr), "long_cpu": long["cpu"],
            "first_window_ppm": ppm(rows[0]["f"]), "second_window_ppm": ppm(rows[1]["f"]),
            "off_mean_first": rows[0].get("xoff"), "off_mean_ref_span": [late[0].get("xoff"), late[-1].get("xoff")],
            "rows": rows}


def run_study(v, out: Path, corners=STUDY_CORNERS, codes=STUDY_CODES, log=print) -> list:
    """Every (corner, code): the bench (run_codes) and the long run, all on the job queue at once."""
    from concurrent.futures import ThreadPoolExecutor

    from ..netlists import write_dco
    from .freq import run_codes
    out = Path(out)
    net, sp, name = write_dco(v, out / "long")
    tail = v["tail_dac"]["nominal_code"]
    todo = [(c, (k, 0, tail)) for c in corners for k in codes]
    with ThreadPoolExecutor(len(todo) + len(corners)) as ex:    # the job queue bounds the parallel ngspice runs
        benches = {c: ex.submit(run_codes, v, c, [(k, 0, tail) for k in codes], out / "bench", log=log)
                   for c in corners}
        longs = {(c, code): ex.submit(long_run, v, c, net, sp, name, code, out / "long", T_LONG, LONG_WINDOW)
                 for c, code in todo}
        b = {c: {r["coarse"]: r for r in f.result()} for c, f in benches.items()}
        res = []
        for (c, code), f in longs.items():
            r = summarise(c, code, b[c][code[0]], f.result())
            log(f"[study] {c} coarse {code[0]}: bench {r['f_bench'] / 1e9:.6f} GHz, long run {r['f_ref'] / 1e9:.6f} "
                f"GHz (windows from {REF_FROM * 1e9:.0f} ns {r['ref_spread_ppm'][0]:+.1f}..{r['ref_spread_ppm'][1]:+.1f}"
                f" ppm): {r['bench_ppm']:+.1f} ppm; CPU bench {r['bench_cpu']:.0f} s, long {r['long_cpu']:.0f} s")
            res.append(r)
    payload = {"variant": v["name"], "netlist_sha256": netlist_sha256(net), "t_long": T_LONG,
               "window": LONG_WINDOW, "ref_from": REF_FROM, "rows": res}
    (out / "study.json").write_text(json.dumps(payload, indent=1, default=float))
    return res


def report(out: Path) -> str:
    """The tables of docs/settling.md from study.json and step/steps.json (whichever have run)."""
    out, L = Path(out), []
    pp = lambda x: f"{x:+.1f}"
    if (out / "study.json").exists():
        s = json.loads((out / "study.json").read_text())
        L += [f"Long run: {s['t_long'] * 1e9:.0f} ns from the operating point, ngspice's default tolerances, 2 ps, "
              f"{s['window'] * 1e9:.0f} ns windows, reference = mean of the windows from {s['ref_from'] * 1e9:.0f} ns.",
              "", "| corner | coarse | bench (run_codes) GHz | long-run reference GHz | bench vs reference ppm | "
              f"windows from {s['ref_from'] * 1e9:.0f} ns: spread ppm | 0-10 ns / 10-20 ns window ppm | CPU s bench / long |",
              "|" + "---|" * 8]
        for r in s["rows"]:
            L.append(f"| {r['corner']} | {r['code'][0]} | {r['f_bench'] / 1e9:.6f} | {r['f_ref'] / 1e9:.6f} | "
                     f"{pp(r['bench_ppm'])} | {pp(r['ref_spread_ppm'][0])}..{pp(r['ref_spread_ppm'][1])} | "
                     f"{pp(r['first_window_ppm'])} / {pp(r['second_window_ppm'])} | {r['bench_cpu']:.0f} / "
                     f"{r['long_cpu']:.0f} |")
        L += ["", "OFF-node mean (V, all OFF x and y nodes, whole periods of each window) and the window's frequency "
              "(ppm from the reference) vs time:", ""]
        t_cols = [r["t0"] for r in s["rows"][0]["rows"]]
        L += ["| corner | coarse | " + " | ".join(f"{t * 1e9:.0f}-{(t + s['window']) * 1e9:.0f} ns" for t in t_cols) + " |",
              "|" + "---|" * (2 + len(t_cols))]
        for r in s["rows"]:
            cells = []
            for w in r["rows"]:
                x = "-" if w.get("xoff") is None else f"{w['xoff']:.4f}"
                cells.append(f"{x} ({pp((w['f'] / r['f_ref'] - 1) * 1e6)})")
            L.append(f"| {r['corner']} | {r['code'][0]} | " + " | ".join(cells) + " |")
        L.append("")
    if (out / "step" / "steps.json").exists():
        from .code_step import report_steps
        L += report_steps(json.loads((out / "step" / "steps.json").read_text()))
    return "\n".join(L)


FIXTURE_HEAD = """# The settled frequency's test reference (tests/test_settle.py), written by
#   python -m digitunebank.benches.settle {variant} --study    (the study: docs/settling.md)
#   python -m digitunebank.benches.settle {variant} --fixture tests/cases/settle_reference.yaml
# netlist_sha256: sha256 of the pre-layout netlist text (netlists.write_dco) the study ran on: a test refuses a
# reference made for another design. f_ref: mean frequency (Hz, trapezoid-corrected, 2 ps, default tolerances) of a
# {tlong:.0f} ns .tran from the operating point, 10 ns windows from {ref_from:.0f} ns; ref_spread_ppm: its windows'
# spread around f_ref; bench_f: benches/freq.run_codes (sign-off method) to 1 Hz, bench_ppm its offset from f_ref.
# steps: `python -m digitunebank.benches.code_step {variant}` (step/steps.json): f_final is the bench figure of the
# new code, t_10ppm (s after the switch) the measured time to within 10 ppm of it.
"""


def write_reference(v, study_json: Path, path: Path, steps_json: Path | None = None):
    """The test reference from study.json and, when given, the code steps (step/steps.json): the live code-step test
    takes its final value and its settling-time bound from the measured step."""
    import yaml
    s = json.loads(Path(study_json).read_text())
    keep = [{"corner": r["corner"], "code": r["code"], "f_ref": round(r["f_ref"], 1),
             "ref_spread_ppm": [round(x, 2) for x in r["ref_spread_ppm"]], "bench_f": round(r["f_bench"], 1),
             "bench_ppm": round(r["bench_ppm"], 2)} for r in s["rows"]]
    ref = {"variant": s["variant"], "netlist_sha256": s["netlist_sha256"], "codes": keep}
    if steps_json is not None and Path(steps_json).exists():
        ref["steps"] = [{"corner": r["corner"], "from": r["from"], "to": r["to"], "f_start": round(r["f_start"], 1),
                         "f_final": round(r["f_final"], 1), "t_10ppm": r["t_10ppm"],
                         "first_window_ppm": round(r["first_window_ppm"], 1), "end_ppm": round(r["end_ppm"], 2),
                         "t_after": r["t_after"]} for r in json.loads(Path(steps_json).read_text())]
    text = FIXTURE_HEAD.format(variant=v["name"], tlong=s["t_long"] * 1e9, ref_from=s["ref_from"] * 1e9)
    path.write_text(text + yaml.safe_dump(ref, sort_keys=False))
    print(f"[settle] wrote {path}")


def main(argv=None) -> int:
    import argparse

    from ..variant import build_dir, load_variant
    ap = argparse.ArgumentParser(prog="python -m digitunebank.benches.settle",
                                 description="the settled frequency: the study behind docs/settling.md")
    ap.add_argument("variant")
    ap.add_argument("--study", action="store_true", help="the bench vs long runs (writes study.json)")
    ap.add_argument("--report", action="store_true", help="print the tables of docs/settling.md from the JSONs")
    ap.add_argument("--fixture", help="write the test reference (tests/cases/settle_reference.yaml) from study.json")
    a = ap.parse_args(argv)
    if not (a.study or a.report or a.fixture):
        ap.error("give --study, --report or --fixture")
    v = load_variant(a.variant)
    out = build_dir(v) / "settle"
    if a.study:
        run_study(v, out)
    if a.fixture:
        write_reference(v, out / "study.json", Path(a.fixture), out / "step" / "steps.json")
    if a.report:
        print(report(out))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
