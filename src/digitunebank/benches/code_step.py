"""Settling of the frequency after a code change: the datasheet row a PLL designer reads.

The deck (step_deck, plain ngspice with RESULT lines) starts settled at one code (every OFF node at the level
benches/settle.settled_frequency finds) and at T_SW changes the coarse code by one unit: the unit's bit lines are
ideal PWL drivers (10 ps edge). It then prints the frequency, amplitude and the node groups' means in WIN windows
for T_AFTER. The final value is the settled frequency of the new code (settle.settled_frequency).

What settles when:
- the switch and the tank's amplitude: a few ns;
- the floating nodes: a cell switched OFF starts at ~0 V, the bias nfet lifts it to ~1.2-1.4 V within ns, then it
  creeps logarithmically to its level (sub-threshold peak detector); the cells that stay OFF see a new swing (the
  amplitude moves with the code) and drift to their new level through the pA the node leaks. Both take far longer
  than any .tran: the tail is the node model of settle.py (dX/dt = I(X)/C, I from the DC balance at the new swing,
  C fitted on this deck's own creep), anchored on the deck's last window. t_10ppm is reported with its source
  (.tran or model) and the model's consistency with the method's final value.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..ngspice import SimError
from .freq import code_bits
from .method import figure
from .settle import (REF_OPTIONS, bank_cells, floating_nodes, node_ic, run_cpu, settled_frequency, tran_deck,
                     window_rows, windows)

T_SW = 30e-9          # switch instant: the kick's amplitude transient is over (~4 ns time constant)
T_AFTER = 270e-9      # simulated after the switch
WIN = 5e-9            # window (12 periods): the per-window frequency reads to ~1-2 ppm
PPM = 10.0            # the datasheet's settling band
FAST = 20e-9          # after this the switch and the tank have settled: the rest is the floating nodes


def groups(netlist, name, bits_from: dict, bits_to: dict) -> dict:
    """Node groups of a code change: 'stay' (OFF before and after) and 'sw' (switched OFF), x and y apart."""
    g = {"stayx": [], "stayy": [], "swx": [], "swy": []}
    for path, _, bit in bank_cells(netlist, name):
        if not bits_to[bit]:
            k = "stay" if not bits_from[bit] else "sw"
            g[k + "x"].append(f"{path}.x")
            g[k + "y"].append(f"{path}.y")
    return {k: n for k, n in g.items() if n}


def step_deck(v, corner_name, netlist, spiral, name, code_from, code_to, levels) -> str:
    """Settled at code_from (levels: its OFF nodes' .ic (x, y)), code_to from T_SW on."""
    bits_from, bits_to = code_bits(v, *code_from), code_bits(v, *code_to)
    nodes = floating_nodes(netlist, name, bits_from)
    wins = windows(T_SW + T_AFTER, WIN, 10e-9)
    return tran_deck(v, corner_name, netlist, spiral, name, code_from, T_SW + T_AFTER + 1e-9, wins,
                     ic=node_ic(nodes, *levels), switch=(T_SW, bits_to),
                     groups=groups(netlist, name, bits_from, bits_to), options=REF_OPTIONS)


def node_model(rows: list, bal: dict, grp: dict, final_levels, f_final: float) -> dict:
    """Extend the deck's last window with the node model. bal: {'levels', 'current_x', 'current_y'} at the new
    swing. Per node capacitance and frequency sensitivity are fitted on the switched nodes' creep (a step that
    switches cells OFF); returns {'C', 'S_node', 't', 'f', 'f_final_model', 'residual_ppm'}."""
    late = [r for r in rows if r["t0"] >= T_SW + FAST]
    xs = np.array(bal["levels"])
    cur = {"x": np.array(bal["current_x"]), "y": np.array(bal["current_y"])}
    fit = bal.get("fit")
    if fit is None:     # fit on this deck: C = I(X) / (dX/dt) and df = S dX on the switched nodes' mean
        t = np.array([(r["t0"] + r["t1"]) / 2 for r in late])
        X = np.array([(r["xswx"] + r["xswy"]) / 2 for r in late])
        I = np.interp(X, xs, (cur["x"] + cur["y"]) / 2)
        dxdt = np.gradient(X, t)
        C = float(np.median(I / dxdt))
        f = np.array([r["f"] for r in late])
        S_group = float(np.polyfit(X, f, 1)[0])
        fit = {"C": C, "S_node": S_group / (len(grp["swx"]) + len(grp["swy"]))}
    end = late[-1]
    t_end = end["t1"]
    # integrate every group from its last mean: dX/dt = I(X)/C, on a log time grid (implicit in X: small steps)
    tgrid = np.concatenate([[t_end], t_end + np.geomspace(1e-9, 0.1, 4000)])
    df = np.zeros(len(tgrid))
    f_end_model = 0.0
    for g, ns in grp.items():
        side = g[-1]
        L = final_levels[0 if side == "x" else 1]
        x = end[f"x{g}"]
        traj = [x]
        for k in range(1, len(tgrid)):
            dt = tgrid[k] - tgrid[k - 1]
            for _ in range(8):      # sub-steps: the current changes e-fold in ~35 mV
                x += np.interp(x, xs, cur[side]) / fit["C"] * dt / 8
            traj.append(x)
        traj = np.array(traj)
        df += fit["S_node"] * len(ns) * (traj - traj[0])
        f_end_model += fit["S_node"] * len(ns) * (L - traj[0])
    f = end["f"] + df
    f_final_model = end["f"] + f_end_model
    return {"C": fit["C"], "S_node": fit["S_node"], "t": tgrid.tolist(), "f": f.tolist(),
            "f_final_model": f_final_model, "residual_ppm": (f_final_model / f_final - 1) * 1e6}


def settle_time(t, f, f_final: float, t0: float, ppm: float = PPM):
    """First time after t0 from which every sample stays within ppm of f_final (None if the last one is outside).
    SimError when there is no sample, the times and frequencies differ in number, or a sample or f_final is not a
    measured figure (a window whose crossings were not measured is not inside the band: it is named)."""
    if not len(t) or len(t) != len(f):
        raise SimError(f"settling time: {len(t)} sample times and {len(f)} frequencies; one frequency per time, at "
                       "least one, is needed")
    f_final = figure(f_final, "final (settled) frequency")
    f = [figure(x, f"frequency of the window ending at {tk * 1e9:.6g} ns") for tk, x in zip(t, f)]
    t, dev = np.asarray(t, float), np.abs(np.asarray(f) / f_final - 1) * 1e6
    out = np.where(dev > ppm)[0]
    if not len(out):
        return 0.0
    if out[-1] == len(t) - 1:
        return None
    return float(t[out[-1] + 1] - t0)


def run_step_deck(v, corner_name, netlist, spiral, name, code_from, code_to, out: Path, start: dict):
    return run_cpu(step_deck(v, corner_name, netlist, spiral, name, code_from, code_to, start["ic"]),
                   Path(out) / f"step_{corner_name}_c{code_from[0]}_to_c{code_to[0]}.sp")


def run_step(v, corner_name, netlist, spiral, name, code_from, code_to, out: Path, start: dict, final: dict,
             fit=None, log=print, res=None) -> dict:
    """One code change: start/final are settle.settled_frequency results of the two codes (res: the step deck's
    result if already run)."""
    bits_from, bits_to = code_bits(v, *code_from), code_bits(v, *code_to)
    grp = groups(netlist, name, bits_from, bits_to)
    if res is None:
        res = run_step_deck(v, corner_name, netlist, spiral, name, code_from, code_to, out, start)
    rows = window_rows(res, windows(T_SW + T_AFTER, WIN, 10e-9))
    f_final = final["f"]
    after = [r for r in rows if r["t0"] >= T_SW]
    t_tran = settle_time([r["t1"] for r in after], [r["f"] for r in after], f_final, T_SW)
    bal = dict(final["balance"])
    if fit is not None:
        bal["fit"] = fit
    m = node_model(rows, bal, grp, final["level"], f_final)
    # the whole record: .tran windows up to the deck's end, then the model
    t_all = [r["t1"] for r in after] + m["t"][1:]
    f_all = [r["f"] for r in after] + m["f"][1:]
    t_model = settle_time(t_all, f_all, m["f_final_model"], T_SW)
    t_method = settle_time(t_all, f_all, f_final, T_SW)
    first = after[0]
    r = {"corner": corner_name, "from": list(code_from), "to": list(code_to), "f_start": start["f"],
         "f_final": f_final, "step_ppm": (f_final / start["f"] - 1) * 1e6,
         "first_window_ppm": (first["f"] / f_final - 1) * 1e6, "second_window_ppm": (after[1]["f"] / f_final - 1) * 1e6,
         "tran_end_ppm": (after[-1]["f"] / f_final - 1) * 1e6, "t_10ppm_tran": t_tran,
         "t_10ppm_model": t_model, "t_10ppm_vs_method_final": t_method, "model_residual_ppm": m["residual_ppm"],
         "C_node": m["C"], "S_node_ppm_per_mv": m["S_node"] / f_final * 1e3, "cpu": res.cpu,
         "rows": rows, "model": {"t": m["t"][::40], "f": m["f"][::40]}}
    fmt = lambda x: "not within the deck" if x is None else f"{x * 1e9:.1f} ns" if x < 1e-6 else f"{x * 1e6:.1f} us"
    log(f"[code-step] {corner_name} coarse {code_from[0]} -> {code_to[0]}: step {r['step_ppm']:+.0f} ppm; first window "
        f"after {r['first_window_ppm']:+.1f} ppm, at {T_SW + T_AFTER:.3g} s {r['tran_end_ppm']:+.1f} ppm of the "
        f"final; within {PPM:.0f} ppm: .tran {fmt(t_tran)}, with the node model {fmt(t_model)} "
        f"(model final {m['residual_ppm']:+.1f} ppm off the method's)")
    return r


def run_steps(v, out: Path, corner_name="tt_27_1v80", k: int = 4, log=print) -> list:
    """Coarse k -> k+1 (cells switched ON: frequency down) and k -> k-1 (cells switched OFF: up), at tail 31."""
    import json
    from concurrent.futures import ThreadPoolExecutor

    from ..netlists import write_dco
    out = Path(out)
    net, sp, name = write_dco(v, out)
    tail = v["tail_dac"]["nominal_code"]
    codes = [(k - 1, 0, tail), (k, 0, tail), (k + 1, 0, tail)]
    with ThreadPoolExecutor(3) as ex:
        sf = dict(zip(codes, ex.map(lambda c: settled_frequency(v, corner_name, net, sp, name, c, out, log), codes)))
    for c in codes:
        sf[c]["balance"] = sf[c]["trace"][-1]["balance"]
    with ThreadPoolExecutor(2) as ex:   # the two decks at once; the up step's model borrows the down step's fit
        decks = [ex.submit(run_step_deck, v, corner_name, net, sp, name, codes[1], to, out, sf[codes[1]])
                 for to in (codes[0], codes[2])]
        res_down, res_up = (f.result() for f in decks)
    down = run_step(v, corner_name, net, sp, name, codes[1], codes[0], out, sf[codes[1]], sf[codes[0]], log=log,
                    res=res_down)
    up = run_step(v, corner_name, net, sp, name, codes[1], codes[2], out, sf[codes[1]], sf[codes[2]],
                  fit={"C": down["C_node"], "S_node": down["S_node_ppm_per_mv"] * sf[codes[2]]["f"] / 1e3}, log=log,
                  res=res_up)
    rows = [down, up]
    (out / "steps.json").write_text(json.dumps(rows, indent=1, default=float))
    return rows


def steps_path(v: dict) -> Path:
    from ..variant import build_dir
    return build_dir(v) / "settle" / "step" / "steps.json"


def fmt_time(x) -> str:
    return "not within the deck" if x is None else f"{x * 1e9:.1f} ns" if x < 1e-6 else f"{x * 1e6:.0f} us"


def cmd_settling(v: dict, log=print) -> int:
    """`digitunebank settling VARIANT`: both code changes of run_steps, a table; fails when a step has no settling
    time (the frequency never came within the band, even with the node model)."""
    rows = run_steps(v, steps_path(v).parent, log=log)
    log(f"\n== settling after a coarse code change ({v['name']}, tt_27_1v80, tail 31): time to within {PPM:g} ppm "
        "of the final (settled) frequency")
    for r in rows:
        log(f"coarse {r['from'][0]} -> {r['to'][0]}: {r['f_start'] / 1e9:.6f} -> {r['f_final'] / 1e9:.6f} GHz "
            f"({r['step_ppm']:+.0f} ppm); {fmt_time(r['t_10ppm_model'])} (.tran to {(T_SW + T_AFTER) * 1e9:.0f} ns: "
            f"{fmt_time(r['t_10ppm_tran'])}; node model's final {r['model_residual_ppm']:+.1f} ppm off the method's)")
    return 0 if all(r["t_10ppm_model"] is not None for r in rows) else 1


if __name__ == "__main__":
    import sys

    from ..variant import load_variant
    sys.exit(cmd_settling(load_variant(sys.argv[1] if len(sys.argv) > 1 else "dco2g4")))
