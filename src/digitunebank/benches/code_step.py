"""Settling of the frequency after a code change: the datasheet row a PLL designer reads.

The deck (step_deck: the frequency bench's deck from the operating point, plain ngspice with RESULT lines) runs at
one code and at T_SW changes the coarse code by one unit: the unit's four bit lines are ideal PWL drivers (10 ps
edge). It prints the frequency, amplitude and the node groups' means in WIN windows for t_after after the switch
(2 ps, corrected; ngspice's default tolerances, as the long runs of benches/settle.py and the bench).

The final value does not come from the step deck: it is the check's own bench figure of the new code
(benches/freq.run_codes, sign-off method), which benches/settle.py shows equal to a long run. t_10ppm is the
time from the switch after which every window stays within PPM of it (settle_time); the deck must run long enough
that the frequency is flat at its end (end_ppm, the last window against the final value, says whether it was).

What settles: the switch and the tank's amplitude within a window; the switched cells' nodes x, y through their
bias resistors to bb (tau = R C_node: ~5.5 ns from the window means, docs/settling.md): going OFF (bb rises to vdd) the nodes climb from ~0 V to vdd through
R, so the frequency comes up from below; going ON the switch and the bias nfets pull them to vss within ns.

`python -m digitunebank.benches.code_step dco2g4` writes build/dco2g4/settle/step/steps.json (read by
`python -m digitunebank.benches.settle dco2g4 --report`; small, for the datasheet).
"""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..ngspice import run_deck
from .freq import code_bits
from .settle import bank_cells, tran_deck, window_rows, windows

T_SW = 15e-9          # switch instant: the kick's amplitude transient is over (the bench itself measures from 8 ns)
T_BEFORE = 5e-9       # windows before the switch (the deck's own figure of the old code)
T_AFTER = 60e-9       # simulated after the switch: ~10 time constants of the switched nodes (end_ppm: flat there)
WIN = 5e-9            # window (12 periods): the per-window frequency reads to a few ppm
PPM = 10.0            # the datasheet's settling band


def groups(netlist, name, bits_from: dict, bits_to: dict) -> dict:
    """Node groups of a code change: 'sw' (x and y of the switched cells) and 'stay' (OFF before and after)."""
    g = {"sw": [], "stay": []}
    for path, _, bit in bank_cells(netlist, name):
        if bits_from[bit] != bits_to[bit]:
            g["sw"] += [f"{path}.x", f"{path}.y"]
        elif not bits_to[bit]:
            g["stay"] += [f"{path}.x", f"{path}.y"]
    return {k: n for k, n in g.items() if n}


def step_windows(t_after: float = T_AFTER) -> list:
    return windows(T_SW + t_after, WIN, T_SW - T_BEFORE)


def step_deck(v, corner_name, netlist, spiral, name, code_from, code_to, t_after: float = T_AFTER) -> str:
    """From the operating point at code_from (the bench's .ic kick), code_to from T_SW on."""
    bits_from, bits_to = code_bits(v, *code_from), code_bits(v, *code_to)
    return tran_deck(v, corner_name, netlist, spiral, name, code_from, T_SW + t_after + 1e-9, step_windows(t_after),
                     switch=(T_SW, bits_to), groups=groups(netlist, name, bits_from, bits_to))


def settle_time(t, f, f_final: float, t0: float, ppm: float = PPM):
    """First time after t0 from which every sample stays within ppm of f_final (None if the last one is outside)."""
    t, dev = np.asarray(t), np.abs(np.asarray(f) / f_final - 1) * 1e6
    out = np.where(dev > ppm)[0]
    if not len(out):
        return 0.0
    if out[-1] == len(t) - 1:
        return None
    return float(t[out[-1] + 1] - t0)


def evaluate(corner_name, code_from, code_to, res, f_start: float, f_final: float, t_after: float = T_AFTER,
             log=print) -> dict:
    """A step deck's result against the bench's figures of the two codes (f_start, f_final: run_codes, f_1hz)."""
    rows = window_rows(res, step_windows(t_after))
    after = [r for r in rows if r["t0"] >= T_SW - 1e-12]
    ppm = lambda f: (f / f_final - 1) * 1e6
    t10 = settle_time([r["t1"] for r in after], [r["f"] for r in after], f_final, T_SW)
    r = {"corner": corner_name, "from": list(code_from), "to": list(code_to), "f_start": f_start,
         "f_final": f_final, "step_ppm": (f_final / f_start - 1) * 1e6, "t_10ppm": t10,
         "first_window_ppm": ppm(after[0]["f"]), "end_ppm": ppm(after[-1]["f"]),
         "before_ppm": [(r["f"] / f_start - 1) * 1e6 for r in rows if r["t1"] <= T_SW + 1e-12],
         "t_switch": T_SW, "t_after": t_after, "window": WIN, "cpu": res.cpu, "rows": rows}
    fmt = "not within the deck" if t10 is None else f"{t10 * 1e9:.0f} ns"
    log(f"[code-step] {corner_name} coarse {code_from[0]} -> {code_to[0]}: step {r['step_ppm']:+.0f} ppm; first "
        f"window {r['first_window_ppm']:+.1f} ppm, last {r['end_ppm']:+.1f} ppm of the final; within {PPM:.0f} ppm "
        f"after {fmt} ({res.cpu:.0f} s CPU)")
    return r


def run_steps(v, out: Path, corner_name="tt_27_1v80", k: int = 4, log=print) -> list:
    """Coarse k -> k-1 (cells switched OFF: frequency up) and k -> k+1 (switched ON: down), tail nominal; the
    bench figures of the three codes and the two step decks all at once on the job queue. Writes out/steps.json."""
    from ..netlists import write_dco
    from .freq import run_codes
    out = Path(out)
    net, sp, name = write_dco(v, out)
    tail = v["tail_dac"]["nominal_code"]
    start, targets = (k, 0, tail), [(k - 1, 0, tail), (k + 1, 0, tail)]
    with ThreadPoolExecutor(3) as ex:
        fb = ex.submit(run_codes, v, corner_name, [start] + targets, out / "bench", log=log)
        decks = {to: ex.submit(run_deck, step_deck(v, corner_name, net, sp, name, start, to),
                               out / f"step_{corner_name}_c{k}_to_c{to[0]}.sp") for to in targets}
        log(f"[code-step] {corner_name}: bench at coarse {k - 1}/{k}/{k + 1} and two "
            f"{(T_SW + T_AFTER) * 1e9:.0f} ns step decks queued")
        bench = {r["coarse"]: r["f_1hz"] for r in fb.result()}
        log("[code-step] bench done; waiting for the step decks")
        res = {to: f.result() for to, f in decks.items()}
    rows = [evaluate(corner_name, start, to, res[to], bench[k], bench[to[0]], log=log) for to in targets]
    (out / "steps.json").write_text(json.dumps(rows, indent=1, default=float))
    log(f"[code-step] wrote {out / 'steps.json'}")
    return rows


def report_steps(rows: list) -> list:
    """Markdown lines of docs/settling.md's code-step tables from steps.json."""
    pp = lambda x: f"{x:+.1f}"
    fmt = lambda x: "not within the deck" if x is None else f"{x * 1e9:.0f} ns"
    L = ["| step | f start -> final (bench) GHz | step ppm | first window after the switch ppm | t_10ppm | "
         "end of run ppm | CPU s |", "|" + "---|" * 7]
    for r in rows:
        L.append(f"| {r['corner']} coarse {r['from'][0]} -> {r['to'][0]} | {r['f_start'] / 1e9:.6f} -> "
                 f"{r['f_final'] / 1e9:.6f} | {r['step_ppm']:+.0f} | {pp(r['first_window_ppm'])} | "
                 f"{fmt(r['t_10ppm'])} | {pp(r['end_ppm'])} (at {(r['t_switch'] + r['t_after']) * 1e9:.0f} ns) | "
                 f"{r['cpu']:.0f} |")
    L += ["", "Per 5 ns window (start, ns from the switch): frequency in ppm from the final value (before the switch: "
          "from the start value), mean of the switched cells' x and y nodes (V), of the cells OFF throughout (V):", ""]
    for r in rows:
        L += [f"{r['corner']} coarse {r['from'][0]} -> {r['to'][0]}:", "",
              "| window ns | ppm | switched nodes V | staying OFF V |", "|---|---|---|---|"]
        for w in r["rows"]:
            x = lambda k: "-" if w.get(k) is None else f"{w[k]:.4f}"
            before = w["t1"] <= r["t_switch"] + 1e-12
            f_to = r["f_start"] if before else r["f_final"]
            L.append(f"| {(w['t0'] - r['t_switch']) * 1e9:+.0f} | {pp((w['f'] / f_to - 1) * 1e6)}"
                     f"{' (vs start)' if before else ''} | {x('xsw')} | {x('xstay')} |")
        L.append("")
    return L


def main(argv=None) -> int:
    import argparse

    from ..variant import build_dir, load_variant
    ap = argparse.ArgumentParser(prog="python -m digitunebank.benches.code_step",
                                 description="frequency settling after a coarse code change (steps.json)")
    ap.add_argument("variant", nargs="?", default="dco2g4")
    a = ap.parse_args(argv)
    v = load_variant(a.variant)
    run_steps(v, build_dir(v) / "settle" / "step")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
