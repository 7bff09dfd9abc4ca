"""A settled frequency: start the OFF bank cells' floating switch nodes at their settled levels.

Why: an OFF medium cell's switch nodes x, y (between its MIMs and the switch) are held only by two sub-threshold
bias nfets (gate vdd, source bb = vdd). With the tank swinging, each node swings ~0.4-0.5 V around its mean and the
bias nfet conducts exponentially more at the bottom of the swing than it leaks back at the top: a peak detector.
The mean pumps up by ~n Vt ln 2 (~23 mV) per doubling of time, a logarithmic creep, not an exponential approach,
and stops only where the cycle-averaged current into the node is zero: ~0.1-0.3 ms at tt (docs/settling.md).
No .tran reaches that; an exponential or Aitken extrapolation of a few windows lands far short of it.

The method (settled_frequency), per (corner, code):
  A. a 6 ns run with every OFF node started at vdd (the tank kicked by a current pulse, not by .ic on outp/outn,
     which would displace every node through its MIM) records one OFF cell's x and y over one period;
  balance: that cell alone, x and y forced to X + their recorded swing at 96 phase points, each an operating point
     (so only conduction current flows: bias nfets, switch, junctions), swept over X; the cycle average of the
     current into x (and into y) crosses zero at the settled level. x and y settle apart (the switch's larger
     source area on the y side leaks more): 4 mV at tt, 27 mV at ss 125 C;
  B. the frequency run: every OFF x and y node started at its level (less the offset between A's start and the mean
     A ran at), 18 ns skipped, 10 ns measured; the balance again on B's own swing; run C from there only if B's
     means sat more than TOL_X from those levels.
Shown equal to a 300 ns run started at the same levels (flat: the levels are a fixed point of the .tran) in
docs/settling.md and tests/test_settle.py.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from ..corners import corner
from ..ngspice import SimError, SimResult, lib_line, run_deck
from .freq import code_bits, freq_deck
from .method import echo_precise, figure, origin_lines, precise

BANK_CELL = re.compile(r"dtb_medium(_s\d+)?$")
STEP = 2e-12             # max step of the settling decks; frequencies corrected for the trapezoid's phase error
N_PHASE = 96             # phase points of one period in the DC balance
X_GRID = (1.0, 2.4, 0.002)   # mean levels swept in the DC balance (V)


# ---- netlist: the bank cells and their floating nodes ----------------------------------------------------------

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


def _rc_bodies(text: str) -> dict:
    """{name: (ports, [lines])} of the extracted subcircuits (pex.py's `<cell>_rc`, lower-case .subckt)."""
    out, cur = {}, None
    for ln in _joined(text):
        tok = ln.split()
        if tok and tok[0] == ".subckt" and tok[1].endswith("_rc"):
            cur = tok[1]
            out[cur] = (tok[2:], [])
        elif tok and tok[0].lower() == ".ends":
            cur = None
        elif cur and tok:
            out[cur][1].append(tok)
    return out


def _rc_cells(ports: list, lines: list, netmap: dict, path: str) -> list:
    """The bank cells of an extracted block, found by connectivity (Magic names its nets by position): each unit
    MIM with one plate on the tank's p (n) side, after the parasitic resistors are merged into nets, has its other
    plate on a switch node x (y); the nfet between an x and a y net is the switch, its gate net the cell's bit.
    Returns [(x nodes, y nodes, bit net at the top)], every sub-node of each net (the .ic sets them all)."""
    parent = {}

    def find(a):
        while parent.get(a, a) != a:
            parent[a] = parent.get(parent[a], parent[a])
            a = parent[a]
        return a
    for tok in lines:
        if tok[0][0] in "Rr":
            parent[find(tok[1])] = find(tok[2])
    groups = {}
    for tok in lines:
        for n in tok[1:]:
            if "=" not in n and not n.startswith("sky130"):
                groups.setdefault(find(n), set()).add(n)
    top = {find(p): netmap.get(p) for p in ports}
    side = {g: {"outp": "x", "outn": "y"}[t] for g, t in top.items() if t in ("outp", "outn")}
    plate = {}          # switch-node net -> x or y
    for tok in lines:
        if tok[0][0] in "Xx" and any("cap_mim" in t for t in tok):
            a, b = find(tok[1]), find(tok[2])
            for u, w in ((a, b), (b, a)):
                if u in side and w not in top:
                    plate[w] = side[u]
    cells = []
    for tok in lines:
        if tok[0][0] in "Xx" and any(t.startswith("sky130_fd_pr__nfet") for t in tok):
            d, g, s_ = find(tok[1]), find(tok[2]), find(tok[3])
            if plate.get(d) and plate.get(s_) and plate[d] != plate[s_] and top.get(g):
                x, y = (d, s_) if plate[d] == "x" else (s_, d)
                name = lambda grp: sorted(f"{path}.{n}" for n in groups[grp])
                cells.append((name(x), name(y), top[g]))
    return cells


def bank_cells(netlist: Path, top: str, inst: str = "xdco") -> list:
    """[(hierarchical path, subckt, bit net at the top)] of every schematic bank cell (dtb_medium*) under `top`."""
    return bank_cells_all(netlist, top, inst)[0]


def bank_cells_all(netlist: Path, top: str, inst: str = "xdco") -> tuple:
    """(bank_cells' list, [(x nodes, y nodes, bit net at the top)] of the cells inside extracted blocks)."""
    text = Path(netlist).read_text()
    subs, rcs = _subckts(text), _rc_bodies(text)
    found, extracted = [], []

    def walk(name, path, netmap):
        for iname, nets, sub in subs[name][1]:
            if sub in rcs:
                inner = {p: netmap.get(n, f"{path}.{n}") for p, n in zip(rcs[sub][0], nets)}
                extracted.extend(_rc_cells(rcs[sub][0], rcs[sub][1], inner, f"{path}.{iname}"))
                continue
            if sub not in subs:
                continue
            inner = {p: netmap.get(n, f"{path}.{n}") for p, n in zip(subs[sub][0], nets)}
            if BANK_CELL.match(sub):
                found.append((f"{path}.{iname}", sub, inner["b"]))
            else:
                walk(sub, f"{path}.{iname}", inner)

    walk(top, inst, {p: p for p in subs[top][0]})
    return found, extracted


def floating_nodes(netlist: Path, top: str, bits: dict) -> dict:
    """{'off_x', 'off_y', 'off', 'on': [nodes], 'n_off': OFF switch nodes (two per OFF cell)}: the switch nodes of
    every bank cell by its bit level, schematic cells and cells inside extracted blocks (every sub-node of an
    extracted net). x (the MIM to the tank's p side, the switch's drain) and y (n side, the switch's source: its
    larger source area, as=1.5 ad at nf=4, leaks more) settle apart: 27 mV at ss 125 C, 4 mV at tt."""
    out = {"off_x": [], "off_y": [], "on": [], "n_off": 0}
    found, extracted = bank_cells_all(netlist, top)
    cells = [([f"{p}.x"], [f"{p}.y"], bit) for p, _, bit in found] + extracted
    for xs, ys, bit in cells:
        if bits[bit]:
            out["on"] += xs + ys
        else:
            out["off_x"] += xs
            out["off_y"] += ys
            out["n_off"] += 2
    out["off"] = out["off_x"] + out["off_y"]
    return out


def cell_probe(netlist: Path, sub: str) -> str:
    """The bank cell's subcircuit with its switch nodes x, y brought out as ports (for the DC balance)."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.SUBCKT {re.escape(sub)}\n((?:\+[^\n]*\n)*)(.*?)^\.ENDS", text, re.M | re.S)
    if not m:
        raise SimError(f"{Path(netlist).name}: no subcircuit {sub}")
    ports = m.group(1).replace("+", " ").split()
    return f".SUBCKT {sub}_probe {' '.join(ports)} x y\n{m.group(2)}.ENDS\n"


# ---- decks --------------------------------------------------------------------------------------------------

def corrected(f: float, h: float = STEP) -> float:
    """Trapezoid at max step h reads low by ~(pi f h)^2/3: the true frequency is tan(pi f h)/(pi h)."""
    return math.tan(math.pi * f * h) / (math.pi * h)


def window_meas(t_from: float, t_to: float, ncross: int, tag: str, groups: dict, probe: str | None) -> list:
    """.control lines for one window: frequency from a least-squares line through the times of its ncross
    successive zero crossings of vd (rising and falling: half periods), amplitude, supply current and each node
    group's mean (vector v<group>) over the whole periods from the first crossing, and the probe node's swing.
    Why a fit: one crossing interpolated linearly between 2 ps points is off by up to ~25 fs as the time grid
    slides along the wave; first-to-last crossing over 10 ns then reads windows +-7 ppm apart, the fit ~1 ppm."""
    a, b = f"{t_from:.6g}", f"{t_to:.6g}"
    ks = np.arange(1, ncross + 1)
    w = (ks - ks.mean()) / ((ks - ks.mean()) ** 2).sum()     # slope weights: half period = sum w_k t_k
    # crossing times from the window's start (method.origin_lines): meas keeps 7 significant digits, so a time near
    # 3e-7 s would move in 100 fs steps; under 10 ns from the origin the steps are 1 fs or finer
    L = origin_lines(t_from).rstrip("\n").split("\n")
    L += [f"meas tran u{k}_{tag} when vd=0 cross={k} from=0" for k in ks]
    L += ["setscale time"] + [f"let c{k}_{tag} = u{k}_{tag} + {t_from:.9g}" for k in ks]
    L += [f"let h_{tag} = 0"] + [f"let h_{tag} = h_{tag} + ({wk:.12e}) * c{k}_{tag}" for k, wk in zip(ks, w)]
    L += echo_precise(f"f_{tag}", f"0.5 / h_{tag}")
    last = 1 + 2 * ((ncross - 1) // 2)
    L += [f"let t0_{tag} = c1_{tag}", f"let t1_{tag} = c{last}_{tag}",
          f"meas tran vx_{tag} max vd from={a} to={b}", f"meas tran vn_{tag} min vd from={a} to={b}",
          f"let amp_{tag} = (vx_{tag} - vn_{tag}) / 2", f"echo RESULT amp_{tag} $&amp_{tag}",
          f"meas tran i_{tag} avg i(vdd) from=$&t0_{tag} to=$&t1_{tag}", f"let idd_{tag} = -i_{tag}",
          f"echo RESULT idd_{tag} $&idd_{tag}"]
    for g in groups:
        # over whole periods: x and y swing ~0.5 V in antiphase, a part period biases each by mV
        L += [f"meas tran x{g}_{tag} avg v{g} from=$&t0_{tag} to=$&t1_{tag}", f"echo RESULT x{g}_{tag} $&x{g}_{tag}"]
    if probe:
        L += [f"meas tran xhi_{tag} max v({probe}) from={a} to={b}",
              f"meas tran xlo_{tag} min v({probe}) from={a} to={b}",
              f"echo RESULT xhi_{tag} $&xhi_{tag}", f"echo RESULT xlo_{tag} $&xlo_{tag}"]
    return L


def crossings_in(window: tuple, f_min: float) -> int:
    """Zero crossings of vd a window surely holds at frequencies down to f_min (two per period, one spare)."""
    return int(2 * (window[1] - window[0]) * f_min) - 1


def windows(tstop: float, window: float, t_first: float = 0.0) -> list:
    """[(t_from, t_to)] back to back from t_first to tstop."""
    n = int(round((tstop - t_first) / window))
    return [(t_first + k * window, t_first + (k + 1) * window) for k in range(n)]


KICK_W = 20e-12          # current-pulse kick width (a fifth of a quarter period at 2.4 GHz)
KICK_Q = 1e-13           # its charge when no amplitude is known: ~0.2 V differential on ~0.5 pF


def kick_line(q: float = KICK_Q) -> str:
    """An ideal current pulse into outp (out of outn) carrying charge q."""
    return f"ikick outn outp pulse(0 {q / KICK_W:.6g} 0 1p 1p {KICK_W:.3g} 1)"


def kick_charge(amp: float, f: float, l_diff: float, fill: float = 0.9) -> float:
    """Charge that starts the tank near `fill` x its steady amplitude: q = A C_diff, C_diff = 1 / (w^2 L_diff).
    Starting near the final amplitude avoids the build-up transient (~7 ppm still in the 8-20 ns window)."""
    return fill * amp / ((2 * math.pi * f) ** 2 * l_diff)


def coil_l(spiral: Path) -> float:
    """Series inductance of the spiral model between its ends (the lumped model's L elements)."""
    tot = 0.0
    for ln in Path(spiral).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0][0].lower() == "l":
            tot += float(tok[-1])
    return tot


def tran_deck(v, corner_name, netlist, spiral, name, code, tstop, wins, ic=None, capture=None, step=STEP,
              switch=None, groups=None, f_min=2.0e9, kick_q=KICK_Q, options="") -> str:
    """The frequency bench's deck (benches/freq.freq_deck: same top, drivers) with KLU, a 2 ps step, `wins`
    measured windows and, optionally: .ic of floating nodes ({node: V}; the tank is then kicked by a current pulse
    instead of .ic), a capture of one OFF cell's x, y and the tank (wrdata to <deck>.wave), a code change
    (switch = (t, bits after): a PWL on every bit line that changes, ideal driver, 10 ps edge) and extra node
    groups to average ({name: [nodes]}; default: off, offx, offy, on)."""
    cc, mc, tc = code
    base = freq_deck(v, corner_name, netlist, spiral, name, cc, mc, tc, step)
    head = base.split("\n.tran")[0].replace(".options method=trap", f".options method=trap klu {options}".strip())
    bits = code_bits(v, cc, mc, tc)
    nodes = floating_nodes(netlist, name, bits)
    if switch:
        ts, after = switch
        vdd = corner(corner_name).vdd
        for pin in (p for p in bits if bits[p] != after[p]):
            b0, b1 = vdd * bits[pin], vdd * after[pin]
            head = re.sub(rf"^v{pin} {pin} 0 \S+$", f"v{pin} {pin} 0 pwl(0 {b0} {ts:.6g} {b0} {ts + 10e-12:.6g} {b1})",
                          head, flags=re.M)
    if ic is not None:
        # the bench's kick (.ic on outp/outn) would displace every floating node through its MIM by ~0.1 V x the
        # divider at t=0 (x down, y up: measured -89/+75 mV); a current pulse across the tank leaves them where set
        head = re.sub(r"^\.ic v\(outp\).*$", kick_line(kick_q), head, flags=re.M)
        if ic:
            head += "\n.ic " + " ".join(f"v({n})={x:.6f}" for n, x in ic.items())
    groups = groups or {k.replace("_", ""): nodes[k] for k in ("off", "off_x", "off_y", "on") if nodes[k]}
    probe = [nodes["off_x"][0], nodes["off_y"][0]] if nodes["off"] else []
    save = ["v(outp)", "v(outn)", "i(vdd)"] + [f"v({n})" for n in nodes["off"] + nodes["on"]]
    ctl = [f".tran {step:.3g} {tstop:.6g} 0 {step:.3g}", ".control", "save " + " ".join(save), "run",
           "let vd = v(outp) - v(outn)"]
    ctl += [f"let v{g} = (" + " + ".join(f"v({n})" for n in ns) + f") / {len(ns)}" for g, ns in groups.items()]
    for k, w in enumerate(wins):
        ctl += window_meas(w[0], w[1], crossings_in(w, f_min), f"w{k}", groups, probe[0] if probe else None)
    if capture is not None and probe:
        ctl += [f"linearize vd {' '.join(f'v({n})' for n in probe)}",
                f"wrdata {{wave}} vd {' '.join(f'v({n})' for n in probe)}"]
    ctl += [".endc", ".end"]
    return head + "\n" + "\n".join(ctl) + "\n"


# ---- running with CPU time --------------------------------------------------------------------------------

def run_cpu(text: str, path: Path, expect: tuple = ()) -> SimResult:
    """ngspice.run_deck (a job on the queue) with the deck's {wave} placeholder filled; result.cpu is the ngspice
    process's own CPU time (user + system, s): the cost figure of this study."""
    path = Path(path)
    return run_deck(text.replace("{wave}", path.with_suffix(".wave").name), path, expect)


def window_rows(res: SimResult, wins: list, step: float = STEP) -> list:
    """[{t0, t1, f (corrected), amp, idd, xoff, xon, xlo, xhi}] per window (None where a measure failed)."""
    rows = []
    for k, (a, b) in enumerate(wins):
        f = precise(res.values, f"f_w{k}")
        r = {"t0": a, "t1": b, "f": None if f is None else corrected(f, step)}
        for q in {m.group(1) for m in (re.match(r"(\w+)_w\d+$", n) for n in res.values) if m}:
            r[q] = res.values.get(f"{q}_w{k}")
        rows.append(r)
    return rows


# ---- the settled level: DC balance of one OFF cell over one period of its swing ------------------------------

def read_wave(path: Path) -> np.ndarray:
    """wrdata columns (time, value) pairs -> array [time, vd, x, y] (one time column kept). SimError naming the
    file when it is missing, does not parse, or holds fewer than two rows or an odd number of columns."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise SimError(f"capture {path}: missing or unreadable ({exc})") from exc
    if a.shape[0] < 2 or a.shape[1] < 4 or a.shape[1] % 2 or not np.all(np.isfinite(a)):
        raise SimError(f"capture {path}: {a.shape[0]} rows x {a.shape[1]} columns, not (time, value) pairs of vd "
                       "and the probe nodes, or a value that is not a number")
    return np.column_stack([a[:, 0]] + [a[:, 2 * k + 1] for k in range(a.shape[1] // 2)])


def read_balance(path: Path, n_vectors: int, n_levels: int, n_phase: int) -> np.ndarray:
    """A balance deck's wrdata output: n_levels x n_phase rows of n_vectors (sweep, current) column pairs.
    SimError naming the file when it is missing, does not parse, is short (a truncated sweep would shorten the
    levels swept and so move or hide the settled level) or holds a value that is not a number."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise SimError(f"balance output {path}: missing or unreadable ({exc})") from exc
    if a.shape != (n_levels * n_phase, 2 * n_vectors) or not np.all(np.isfinite(a)):
        raise SimError(f"balance output {path}: {a.shape[0]} rows x {a.shape[1]} columns, expected "
                       f"{n_levels * n_phase} x {2 * n_vectors} ({n_levels} levels x {n_phase} phases, {n_vectors} "
                       "currents), or a value that is not a number")
    return a


def one_period(wave: np.ndarray, n: int = N_PHASE) -> tuple:
    """The last full period of the capture (between rising crossings of vd), resampled at n uniform phases:
    (period s, swing of x around its mean, swing of y around its mean, mean x, mean y)."""
    t, vd = wave[:, 0], wave[:, 1]
    up = np.where((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    if len(up) < 3:
        raise SimError("capture holds fewer than two periods")
    ts = [t[i] - vd[i] * (t[i + 1] - t[i]) / (vd[i + 1] - vd[i]) for i in up[-2:]]
    tt = ts[0] + (ts[1] - ts[0]) * (np.arange(n) + 0.5) / n
    x = np.interp(tt, t, wave[:, 2])
    y = np.interp(tt, t, wave[:, 3])
    return ts[1] - ts[0], x - x.mean(), y - y.mean(), float(x.mean()), float(y.mean())


BALANCE = """* DC balance of one OFF bank cell over one period of its swing: {corner}
{lib}
.temp {temp}
{probe}
vdd vdd 0 {vdd}
vss vss 0 0
vb b 0 0
* p, n: the MIMs block DC; tie them to the tank's DC level (vdd through the spiral's centre tap)
xc vdd vdd b vdd vss x y {sub}_probe
vph ph 0 0
vmean mean 0 {x0}
bx x 0 v = v(mean) + pwl(v(ph), {pwx})
by y 0 v = v(mean) + pwl(v(ph), {pwy})
.dc vph 0 {nlast} 1 vmean {x0} {x1} {dx}
.control
run
wrdata {out} i(bx) i(by)
.endc
.end
"""


def balance_deck(corner_name: str, probe: str, sub: str, sx, sy, out: str, grid=X_GRID) -> str:
    c = corner(corner_name)
    pw = lambda s: ", ".join(f"{k}, {x:.6f}" for k, x in enumerate(s))
    return BALANCE.format(corner=corner_name, lib=lib_line(c.process), temp=c.temp_c, probe=probe, vdd=c.vdd,
                          sub=sub, x0=f"{grid[0]:.4f}", x1=f"{grid[1]:.4f}", dx=f"{grid[2]:.4g}", pwx=pw(sx), pwy=pw(sy), nlast=len(sx) - 1,
                          out=out)


def zero_of(xs, cur) -> float:
    """Mean level where the averaged current crosses from charging (> 0) to discharging, linear between the two
    grid points around the crossing."""
    s = np.sign(cur)
    k = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    if not len(k):
        raise SimError(f"no settled level in {xs[0]:.3f}..{xs[-1]:.3f} V (current {cur[0]:.3g}..{cur[-1]:.3g} A)")
    i = k[0]
    return float(xs[i] - cur[i] * (xs[i + 1] - xs[i]) / (cur[i + 1] - cur[i]))


# ---- the method ---------------------------------------------------------------------------------------------

T_A = 6e-9                   # run A: from the first guess (every OFF node at vdd) until the amplitude has built up
T_SKIP, T_MEAS = 18e-9, 10e-9   # run B: the tank's amplitude settles with ~4 ns: 8-20 ns read 9-12 ppm low
TOL_X = 0.5e-3               # run B's mean within this of the settled level: taken as settled (else run C)


def settled_level(corner_name: str, netlist: Path, sub: str, wave: Path, out_dir: Path, tag: str,
                  options: str = "", grid: tuple = X_GRID) -> dict:
    """The settled mean level of the OFF cell's x and y for the swing in `wave` (a capture of a run), the mean
    levels swept over `grid` (from, to, step; V). SimError when a zero is not inside the grid."""
    _, sx, sy, mx, my = one_period(read_wave(wave))
    out = Path(out_dir)
    deck = balance_deck(corner_name, cell_probe(netlist, sub), sub, sx, sy, f"balance_{tag}.txt", grid)
    if options:
        deck = deck.replace("\n.temp", f"\n.options {options}\n.temp", 1)
    res = run_cpu(deck, out / f"balance_{tag}.sp")
    xs = np.arange(grid[0], grid[1] + grid[2] / 2, grid[2])
    n = len(sx)
    a = read_balance(out / f"balance_{tag}.txt", 2, len(xs), n)
    ix, iy = a[:, 1].reshape(-1, n).mean(axis=1), a[:, 3].reshape(-1, n).mean(axis=1)
    return {"x": zero_of(xs, ix), "y": zero_of(xs, iy), "swing_x": float(np.ptp(sx) / 2),
            "swing_y": float(np.ptp(sy) / 2), "cpu": res.cpu,
            "balance": {"levels": xs.tolist(), "current_x": ix.tolist(), "current_y": iy.tolist()}}


def node_ic(nodes: dict, lx: float, ly: float) -> dict:
    return {**{n: lx for n in nodes["off_x"]}, **{n: ly for n in nodes["off_y"]}}


def _run(v, corner_name, netlist, spiral, name, code, out, tag, start, tstop, win, nodes, sub):
    ic = node_ic(nodes, *start)
    res = run_cpu(tran_deck(v, corner_name, netlist, spiral, name, code, tstop, [win], ic=ic, capture=True),
                  out / f"settle{tag}.sp")
    row = window_rows(res, [win])[0]
    for k in ("f", "amp", "idd", "xoffx", "xoffy"):      # every figure the method reads of this run
        figure(row.get(k), f"{res.deck}: {k} of window {win[0] * 1e9:g}-{win[1] * 1e9:g} ns")
    lev = settled_level(corner_name, netlist, sub, out / f"settle{tag}.wave", out, tag)
    return {"ic": list(start), "mean": [row["xoffx"], row["xoffy"]], "f": row["f"], "amp": row["amp"],
            "idd": row["idd"], "settled": [lev["x"], lev["y"]], "swing": lev["swing_x"], "cpu": res.cpu + lev["cpu"],
            "cpu_tran": res.cpu, "balance": lev["balance"], "wave": str(out / f"settle{tag}.wave"), "sub": sub}


def level_offset(level, mean) -> float:
    """How far node means sat from their levels (V): the larger of the x and y differences' magnitudes."""
    return max(abs(lv - m) for lv, m in zip(level, mean))


def spread_ppm(fr, f_ref: float) -> list:
    """[lowest, highest] of a reference run's window frequencies fr, in ppm from f_ref."""
    return [(min(fr) / f_ref - 1) * 1e6, (max(fr) / f_ref - 1) * 1e6]


def off_by(r: dict) -> float:
    """How far a run's node means sat from the levels its own swing settles at (V, the larger of x and y)."""
    return level_offset(r["settled"], r["mean"])


def settled_frequency(v, corner_name, netlist, spiral, name, code, out_dir: Path, log=print) -> dict:
    """The settled frequency of one code (see the module's docstring): run A from every OFF node at vdd, the DC
    balance on its swing; run B from the settled level (less A's offset between the .ic and the mean it ran at),
    the balance again; a run C only when B's mean is more than TOL_X from the level B's own swing settles at.
    out_dir: the netlist's folder (the decks include the netlist and the spiral by name, as benches/freq's do)."""
    out = Path(out_dir)
    if out.resolve() != Path(netlist).parent.resolve():
        raise SimError(f"settled_frequency: decks go beside the netlist ({Path(netlist).parent}), not in {out}")
    c = corner(corner_name)
    tagc = f"{corner_name}_c{code[0]}_m{code[1]}_t{code[2]}"
    bits = code_bits(v, *code)
    nodes = floating_nodes(netlist, name, bits)
    if not nodes["off"]:    # every cell ON: nothing floats; the same window from the same kick
        win = (T_SKIP, T_SKIP + T_MEAS)
        res = run_cpu(tran_deck(v, corner_name, netlist, spiral, name, code, T_SKIP + T_MEAS + 1e-9, [win], ic={}),
                      out / f"settleB_{tagc}.sp")
        row = window_rows(res, [win])[0]
        log(f"[settle] {tagc}: no OFF cell, f {row['f'] / 1e9:.6f} GHz, CPU {res.cpu:.0f} s")
        return {"corner": corner_name, "code": list(code), "f": row["f"], "amp": row["amp"], "idd": row["idd"],
                "level": None, "mean": None, "ic": None, "converged": True, "runs": 1, "cpu": res.cpu,
                "cpu_tran": res.cpu, "n_off": 0, "trace": []}
    sub = next(s for p, s, b in bank_cells(netlist, name) if not bits[b])
    args = (v, corner_name, netlist, spiral, name, code, out)
    runs = [_run(*args, f"A_{tagc}", (c.vdd, c.vdd), T_A, (T_A - 3e-9, T_A), nodes, sub)]
    tb = T_SKIP + T_MEAS + 1e-9
    while True:
        last = runs[-1]
        # the .ic that runs at the settled mean: less the offset between the last run's .ic and its mean
        start = tuple(s - (m - i) for s, m, i in zip(last["settled"], last["mean"], last["ic"]))
        runs.append(_run(*args, f"{'BCDE'[len(runs) - 1]}_{tagc}", start, tb, (T_SKIP, T_SKIP + T_MEAS), nodes, sub))
        if off_by(runs[-1]) <= TOL_X or len(runs) == 4:
            break
    r = runs[-1]
    out_row = {"corner": corner_name, "code": list(code), "f": r["f"], "amp": r["amp"], "idd": r["idd"],
               "level": r["settled"], "mean": r["mean"], "ic": r["ic"], "converged": off_by(r) <= TOL_X,
               "runs": len(runs), "cpu": sum(x["cpu"] for x in runs), "cpu_tran": sum(x["cpu_tran"] for x in runs),
               "n_off": len(nodes["off"]), "trace": runs}
    log(f"[settle] {tagc}: levels x {r['settled'][0]:.4f} y {r['settled'][1]:.4f} V (means {r['mean'][0]:.4f} "
        f"{r['mean'][1]:.4f}), "
        f"f {r['f'] / 1e9:.6f} GHz, {len(runs)} runs, CPU {out_row['cpu']:.0f} s")
    return out_row


def long_run(v, corner_name, netlist, spiral, name, code, out_dir: Path, level=None, tstop=300e-9,
             window=10e-9, tag="", kick_q=KICK_Q, step=STEP, options="") -> dict:
    """A long run of one code in back-to-back windows: from the operating point (the bench's kick; level None) or
    with every OFF node started at `level` (current-pulse kick). Returns {rows, cpu}."""
    bits = code_bits(v, *code)
    nodes = floating_nodes(netlist, name, bits)
    ic = node_ic(nodes, *level) if level is not None else None
    wins = windows(tstop, window)
    deck = tran_deck(v, corner_name, netlist, spiral, name, code, tstop + 1e-9, wins, ic=ic, kick_q=kick_q,
                     step=step, options=options)
    kind = "op" if level is None else "settled"
    res = run_cpu(deck, Path(out_dir) / f"long_{kind}{tag}_{corner_name}_c{code[0]}_m{code[1]}_t{code[2]}.sp")
    return {"rows": window_rows(res, wins, step), "cpu": res.cpu, "level": level}


AGREE_PPM = 20.0     # the settled method vs a long run (gate "settle: frequency vs long run")


def agrees(f: float, f_ref: float, ppm: float = AGREE_PPM) -> bool:
    """The settled method's frequency within ppm of the long run's (inclusive). SimError when either is not a
    measured figure (a window whose crossings were not measured, a reference without its f_ref)."""
    return abs(figure(f, "settled frequency") / figure(f_ref, "long-run reference frequency") - 1) * 1e6 <= ppm


REF_FIELDS = ("f_ref", "today_f")


def load_reference(path: Path | None = None) -> dict:
    """The long-run reference (tests/cases/settle_reference.yaml, write_reference's format). SimError naming the
    file when it is missing, does not parse, has no codes, or a code lacks its corner, its code or a figure
    (f_ref, today_f, the two ref_spread_ppm) that is a finite number."""
    import yaml
    path = Path(path) if path else reference_file()
    try:
        doc = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as exc:
        raise SimError(f"settle reference {path}: missing or unreadable ({exc})") from exc
    if not isinstance(doc, dict) or not doc.get("variant") or not isinstance(doc.get("codes"), list) \
            or not doc["codes"]:
        raise SimError(f"settle reference {path}: no 'variant' and 'codes' list")
    for i, r in enumerate(doc["codes"]):
        if not isinstance(r, dict) or not isinstance(r.get("corner"), str) or not isinstance(r.get("code"), list) \
                or len(r["code"]) != 3:
            raise SimError(f"settle reference {path}: code entry {i} has no corner and (coarse, medium, tail): "
                           f"{r!r}")
        where = f"settle reference {path}: {r['corner']} code {r['code']}"
        for k in REF_FIELDS:
            figure(r.get(k), f"{where}: {k}")
        spread = r.get("ref_spread_ppm")
        if not isinstance(spread, list) or len(spread) != 2:
            raise SimError(f"{where}: ref_spread_ppm is not two figures ({spread!r})")
        for x in spread:
            figure(x, f"{where}: ref_spread_ppm")
    return doc


def reference_for(ref: dict, corner_name: str, coarse: int) -> dict:
    """The reference's entry of a corner and coarse code; SimError when it has none."""
    got = [r for r in ref["codes"] if r["corner"] == corner_name and r["code"][0] == coarse]
    if len(got) != 1:
        raise SimError(f"settle reference: {len(got)} entries for {corner_name} coarse {coarse}, one needed")
    return got[0]


# ---- the study (docs/settling.md): python -m digitunebank.benches.settle dco2g4 --study -----------------------

STUDY_CORNERS = ("tt_27_1v80", "ss_125_1v62")
STUDY_CODES = (0, 4, 8)          # coarse codes at medium 0, tail 31
T_LONG = 300e-9
REF_OPTIONS = "reltol=1e-4"      # the long reference: at the default reltol a floating node leaks numerically
                                 # (~2.5 uV/ns at 2 ps, ~8 at 1 ps: Newton tolerance per step); at 1e-4 it holds
REF_FROM = 30e-9                 # the long reference's frequency: mean of its windows from here (amplitude settled)


def today(v, corner_name, netlist, spiral, name, code, out: Path) -> dict:
    """The frequency bench as it is (benches/freq.freq_deck: .op start, 0.2 V kick, 8 ns skipped, 1 ps)."""
    res = run_cpu(freq_deck(v, corner_name, netlist, spiral, name, *code), out / f"today_{corner_name}_c{code[0]}_"
                  f"m{code[1]}_t{code[2]}.sp", ("f", "amp", "idd"))
    return {"f": res.values["f"], "amp": res.values["amp"], "idd": res.values["idd"], "cpu": res.cpu}


def log_fit(rows: list, t_from: float = 20e-9) -> dict:
    """Fit the OFF nodes' mean to a + b ln t (the sub-threshold peak detector's creep) and report how well a
    single exponential would do instead (both least squares over the windows from t_from)."""
    t = np.array([(r["t0"] + r["t1"]) / 2 for r in rows if r["t0"] >= t_from])
    x = np.array([r["xoff"] for r in rows if r["t0"] >= t_from])
    A = np.column_stack([np.ones_like(t), np.log(t)])
    coef, *_ = np.linalg.lstsq(A, x, rcond=None)
    rms_log = float(np.sqrt(np.mean((A @ coef - x) ** 2)))
    best = None
    for tau in np.geomspace(10e-9, 10e-6, 300):     # x = c + d exp(-t/tau), best tau on a grid
        B = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        cc, *_ = np.linalg.lstsq(B, x, rcond=None)
        rms = float(np.sqrt(np.mean((B @ cc - x) ** 2)))
        if best is None or rms < best[0]:
            best = (rms, tau, float(cc[0]))
    return {"mv_per_doubling": float(coef[1] * math.log(2) * 1e3), "rms_log_mv": rms_log * 1e3,
            "rms_exp_mv": best[0] * 1e3, "exp_tau_ns": best[1] * 1e9, "exp_asymptote": best[2]}


def study_code(v, corner_name, netlist, spiral, name, code, out: Path, log=print) -> dict:
    """Today's figure, a long run from the operating point, the method, and a long reference run from the
    method's start (reltol 1e-4), for one code."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(3) as ex:
        ft = ex.submit(today, v, corner_name, netlist, spiral, name, code, out)
        fo = ex.submit(long_run, v, corner_name, netlist, spiral, name, code, out, None, T_LONG)
        m = settled_frequency(v, corner_name, netlist, spiral, name, code, out, log)
        ref = long_run(v, corner_name, netlist, spiral, name, code, out, m["ic"], T_LONG, options=REF_OPTIONS)
        t, op = ft.result(), fo.result()
    fr = [r["f"] for r in ref["rows"] if r["t0"] >= REF_FROM]
    f_ref = float(np.mean(fr))
    ppm = lambda f: (f / f_ref - 1) * 1e6
    at = lambda rows, t0: next(r for r in rows if abs(r["t0"] - t0) < 1e-12)
    res = {"corner": corner_name, "code": list(code), "f_ref": f_ref,
           "ref_spread_ppm": spread_ppm(fr, f_ref), "ref_cpu": ref["cpu"],
           "ref_level_drift_mv": (ref["rows"][-1]["xoff"] - at(ref["rows"], REF_FROM)["xoff"]) * 1e3,
           "method": {k: m[k] for k in ("f", "amp", "idd", "level", "ic", "runs", "cpu", "cpu_tran", "n_off")},
           "method_ppm": ppm(m["f"]), "today": t, "today_ppm": ppm(t["f"]),
           "op_rows": op["rows"], "ref_rows": ref["rows"], "op_cpu": op["cpu"],
           "op_end_ppm": ppm(op["rows"][-1]["f"]), "op_60_80_ppm": ppm(np.mean([at(op["rows"], 60e-9)["f"],
                                                                               at(op["rows"], 70e-9)["f"]])),
           "op_drift_ppm_per_ns_end": (op["rows"][-1]["f"] - op["rows"][-3]["f"]) / f_ref * 1e6 / 20}
    if m["n_off"]:
        res["creep"] = log_fit(op["rows"])
    log(f"[study] {corner_name} coarse {code[0]}: settled {f_ref / 1e9:.6f} GHz (long ref, spread "
        f"{res['ref_spread_ppm'][0]:+.1f}..{res['ref_spread_ppm'][1]:+.1f} ppm); method {res['method_ppm']:+.1f} ppm "
        f"({m['cpu']:.0f} s CPU, {m['runs']} runs); today {res['today_ppm']:+.1f} ppm ({t['cpu']:.0f} s); long from "
        f".op at {T_LONG * 1e9:.0f} ns {res['op_end_ppm']:+.1f} ppm")
    return res


def run_study(v, out: Path, corners=STUDY_CORNERS, codes=STUDY_CODES, log=print) -> list:
    from concurrent.futures import ThreadPoolExecutor

    from ..netlists import write_dco
    out = Path(out)
    net, sp, name = write_dco(v, out)
    tail = v["tail_dac"]["nominal_code"]
    with ThreadPoolExecutor(len(corners) * len(codes)) as ex:   # ngspice slots bound the parallel runs
        futs = [ex.submit(study_code, v, c, net, sp, name, (k, 0, tail), out, log) for c in corners for k in codes]
        rows = [f.result() for f in futs]
    import json
    (out / "study.json").write_text(json.dumps(rows, indent=1, default=float))
    return rows


def gmin_probe(v, out: Path, corners=STUDY_CORNERS, gmin: float = 1e-15, log=print) -> dict:
    """How much of the settled level is ngspice's gmin (1e-12 S across every junction, in .tran as in .op): the
    balance of each corner's coarse-0 swing again with gmin lowered."""
    import json

    from ..netlists import write_dco
    out = Path(out)
    net, sp, name = write_dco(v, out)
    res = {}
    for c in corners:
        m = settled_frequency(v, c, net, sp, name, (0, 0, v["tail_dac"]["nominal_code"]), out, log)
        last = m["trace"][-1]
        low = settled_level(c, net, last["sub"], Path(last["wave"]), out, f"gmin_{c}", f"gmin={gmin:g}")
        res[c] = {"level": m["level"], "level_low_gmin": [low["x"], low["y"]], "gmin": gmin,
                  "shift_mv": [(low["x"] - m["level"][0]) * 1e3, (low["y"] - m["level"][1]) * 1e3]}
        log(f"[gmin] {c} coarse 0: levels x {m['level'][0]:.4f} y {m['level'][1]:.4f} V at gmin 1e-12; at gmin "
            f"{gmin:g}: {low['x']:.4f} {low['y']:.4f} V ({res[c]['shift_mv'][0]:+.0f} / "
            f"{res[c]['shift_mv'][1]:+.0f} mV)")
    (out / "gmin.json").write_text(json.dumps(res, indent=1))
    return res


def figures(band: list, dnl: list) -> dict:
    """The short check's figures from its band-end and DNL-code rows ({f, amp, idd} each), as check.py forms them."""
    from ..check import band_current, monotonic_down, step_dnl, worst_signed
    fmax, fmin = band[0]["f"], band[1]["f"]
    d = step_dnl([r["f"] for r in dnl])
    return {"f_top": fmax, "f_bottom": fmin, "centre": (fmax + fmin) / 2,
            "tuning_range_pct": 200 * (fmax - fmin) / (fmax + fmin), "current": band_current(band[0], band[1]),
            "amp_top": band[0]["amp"], "amp_bottom": band[1]["amp"], "dnl": d, "dnl_worst": worst_signed(d),
            "monotonic": monotonic_down([r["f"] for r in dnl]), "dnl_f": [r["f"] for r in dnl]}


def reference_file() -> Path:
    from ..variant import ROOT
    return ROOT / "tests" / "cases" / "settle_reference.yaml"


def signoff_compare(v, out: Path, log=print) -> list:
    """The checks' bench with the settled start (benches/freq.run_codes(settled=True), the sign-off method) at the
    study's codes, against the long runs of tests/cases/settle_reference.yaml: ppm, CPU and runs per code, and the
    same deck from the operating point (CPU, ppm) beside it."""
    import json

    from .freq import run_codes
    ref = load_reference()
    rows = []
    for c in STUDY_CORNERS:
        codes = [tuple(r["code"]) for r in ref["codes"] if r["corner"] == c]
        got = run_codes(v, c, codes, Path(out) / "settled", log=log, settled=True)
        op = run_codes(v, c, codes, Path(out) / "op", log=log, settled=False)
        for code, g, o in zip(codes, got, op):
            f_ref = next(r["f_ref"] for r in ref["codes"] if r["corner"] == c and tuple(r["code"]) == code)
            st = g["settle"] or {}
            rows.append({"corner": c, "code": list(code), "f_ref": f_ref, "f": g["f_1hz"],
                         "ppm": (g["f_1hz"] / f_ref - 1) * 1e6, "cpu": g["cpu"], "op_cpu": o["cpu"],
                         "op_ppm": (o["f_1hz"] / f_ref - 1) * 1e6, "swing_runs": st.get("swing_runs", 0),
                         "runs": st.get("runs", 1), "level": st.get("level"), "swing": st.get("swing")})
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "signoff.json").write_text(json.dumps(rows, indent=1))
    return rows


def post_compare(v, out: Path, corner="tt_27_1v80", codes=((0, 0, 31), (4, 0, 31)), tlong=T_LONG,
                 log=print) -> list:
    """The extracted tile (the build's pex, extracted when missing, as the post-layout check substitutes it) at
    `codes`: the settled start
    (benches/freq.run_codes) against a tlong run started at the same levels (reltol 1e-4, 10 ns windows, mean from
    REF_FROM), and the deck from the operating point."""
    import json

    from .. import netlist
    from ..bench import extracted_decks
    from ..netlists import write_dco
    from ..postlayout import F_GUESS
    from .freq import run_codes
    out = Path(out)
    netlist.post_layout({"__top__": extracted_decks(v)[0]})     # the merged extraction the check runs
    try:
        got = run_codes(v, corner, list(codes), out, log=log, f_guess=F_GUESS, settled=True)
        op = run_codes(v, corner, list(codes), out / "op", log=log, f_guess=F_GUESS, settled=False)
        net, sp, name = write_dco(v, out)
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(len(codes)) as ex:
            longs = list(ex.map(lambda gc: long_run(v, corner, net, sp, name, gc[1], out,
                                                    gc[0]["settle"]["trace"][-1]["ic"], tlong,
                                                    options=REF_OPTIONS), zip(got, codes)))
    finally:
        netlist.post_layout(None)
    rows = []
    for code, g, o, lr in zip(codes, got, op, longs):
        fr = [r["f"] for r in lr["rows"] if r["t0"] >= REF_FROM]
        f_ref = float(np.mean(fr))
        rows.append({"corner": corner, "code": list(code), "f_ref": f_ref,
                     "ref_spread_ppm": spread_ppm(fr, f_ref),
                     "f": g["f_1hz"], "ppm": (g["f_1hz"] / f_ref - 1) * 1e6, "cpu": g["cpu"],
                     "op_ppm": (o["f_1hz"] / f_ref - 1) * 1e6, "op_cpu": o["cpu"], "long_cpu": lr["cpu"],
                     "swing_runs": g["settle"]["swing_runs"], "runs": g["settle"]["runs"],
                     "level": g["settle"]["level"], "swing": g["settle"]["swing"],
                     "level_drift_mv": (lr["rows"][-1]["xoffx"] - next(r for r in lr["rows"]
                                                                        if r["t0"] >= REF_FROM)["xoffx"]) * 1e3})
        log(f"[post] {corner} coarse {code[0]}: settled {rows[-1]['ppm']:+.1f} ppm vs the {tlong * 1e9:.0f} ns run, "
            f"from the .op {rows[-1]['op_ppm']:+.0f} ppm")
    (out / "post.json").write_text(json.dumps(rows, indent=1))
    return rows


def check_compare(v, out: Path, corners=STUDY_CORNERS, log=print) -> dict:
    """The short check's band-end codes (plain netlist) and its step-DNL codes of the study (coarse N/2-2..N/2+3,
    error model, bit mixing; the short check runs every coarse code since issue 40) at each corner, today's bench vs
    the settled method: every figure both ways, with CPU (docs/settling.md table 2)."""
    from concurrent.futures import ThreadPoolExecutor

    from ..check import TAIL_MAX
    from ..netlists import write_dco
    out = Path(out)
    nc, nm = v["tuning_dac"]["coarse_units"], v["tuning_dac"]["medium_cells"]
    nets = {"band": write_dco(v, out / "band"), "dnl": write_dco(v, out / "dnl", True, True)}
    codes = {"band": [(0, 0, TAIL_MAX), (nc, nm, TAIL_MAX)],
             "dnl": [(k, 0, TAIL_MAX) for k in range(max(0, nc // 2 - 2), min(nc, nc // 2 + 3) + 1)]}
    jobs = {}
    with ThreadPoolExecutor(32) as ex:     # ngspice slots bound the parallel runs
        for c in corners:
            for b, (net, sp, name) in nets.items():
                for code in codes[b]:
                    d = out / b
                    jobs[(c, b, code, "today")] = ex.submit(today, v, c, net, sp, name, code, d)
                    jobs[(c, b, code, "settled")] = ex.submit(settled_frequency, v, c, net, sp, name, code, d,
                                                              lambda *a: None)
        res = {k: f.result() for k, f in jobs.items()}
    table = {}
    for c in corners:
        for way in ("today", "settled"):
            rows = {b: [res[(c, b, code, way)] for code in codes[b]] for b in codes}
            fig = figures(rows["band"], rows["dnl"])
            fig["cpu"] = sum(r["cpu"] for r in rows["band"] + rows["dnl"])
            table[f"{c}/{way}"] = fig
        t, s = table[f"{c}/today"], table[f"{c}/settled"]
        log(f"[check-compare] {c}: top {t['f_top'] / 1e9:.5f} -> {s['f_top'] / 1e9:.5f} GHz "
            f"({(s['f_top'] / t['f_top'] - 1) * 1e6:+.0f} ppm), bottom {t['f_bottom'] / 1e9:.5f} -> "
            f"{s['f_bottom'] / 1e9:.5f} ({(s['f_bottom'] / t['f_bottom'] - 1) * 1e6:+.0f} ppm), range "
            f"{t['tuning_range_pct']:.3f} -> {s['tuning_range_pct']:.3f} %, DNL {t['dnl_worst']:+.4f} -> "
            f"{s['dnl_worst']:+.4f}, current {t['current'] * 1e3:.4f} -> {s['current'] * 1e3:.4f} mA, "
            f"CPU {t['cpu']:.0f} -> {s['cpu']:.0f} s")
    import json
    (out / "check_compare.json").write_text(json.dumps({"codes": codes, "table": table}, indent=1, default=float))
    return table


def report(out: Path) -> str:
    """The tables of docs/settling.md from the study's JSON files (whichever parts have run)."""
    import json
    out, L = Path(out), []
    pp = lambda x: f"{x:+.1f}"
    if (out / "long" / "study.json").exists():
        rows = json.loads((out / "long" / "study.json").read_text())
        L += ["| corner | coarse | OFF nodes | settled f (long ref) GHz | ref spread ppm | method ppm | method runs, "
              "CPU s | today ppm, CPU s | .op start: 60-80 ns ppm | 290-300 ns ppm | drift at 300 ns ppm/ns | "
              "levels x / y V | creep mV/doubling | exp fit: asymptote V, tau ns |", "|" + "---|" * 14]
        for r in rows:
            m, cr = r["method"], r.get("creep")
            lev = "-" if m["level"] is None else f"{m['level'][0]:.4f} / {m['level'][1]:.4f}"
            crs = "-" if not cr else f"{cr['mv_per_doubling']:.1f}"
            exs = "-" if not cr else f"{cr['exp_asymptote']:.3f}, {cr['exp_tau_ns']:.0f}"
            L.append(f"| {r['corner']} | {r['code'][0]} | {m['n_off']} | {r['f_ref'] / 1e9:.6f} | "
                     f"{pp(r['ref_spread_ppm'][0])}..{pp(r['ref_spread_ppm'][1])} | {pp(r['method_ppm'])} | "
                     f"{m['runs']}, {m['cpu']:.0f} | {pp(r['today_ppm'])}, {r['today']['cpu']:.0f} | "
                     f"{pp(r['op_60_80_ppm'])} | {pp(r['op_end_ppm'])} | {r['op_drift_ppm_per_ns_end']:.2f} | {lev} | "
                     f"{crs} | {exs} |")
        L.append("")
    if (out / "check" / "check_compare.json").exists():
        t = json.loads((out / "check" / "check_compare.json").read_text())["table"]
        L += ["| corner | figure | today | settled | moved |", "|---|---|---|---|---|"]
        for c in sorted({k.split("/")[0] for k in t}):
            a, b = t[f"{c}/today"], t[f"{c}/settled"]
            ppm = lambda k: f"{(b[k] / a[k] - 1) * 1e6:+.0f} ppm"
            L += [f"| {c} | top of band (all off) GHz | {a['f_top'] / 1e9:.6f} | {b['f_top'] / 1e9:.6f} | "
                  f"{ppm('f_top')} |",
                  f"| {c} | bottom (all on) GHz | {a['f_bottom'] / 1e9:.6f} | {b['f_bottom'] / 1e9:.6f} | "
                  f"{ppm('f_bottom')} |",
                  f"| {c} | centre GHz | {a['centre'] / 1e9:.6f} | {b['centre'] / 1e9:.6f} | {ppm('centre')} |",
                  f"| {c} | tuning range % | {a['tuning_range_pct']:.4f} | {b['tuning_range_pct']:.4f} | "
                  f"{b['tuning_range_pct'] - a['tuning_range_pct']:+.4f} points |",
                  f"| {c} | step DNL worst (LSB) | {a['dnl_worst']:+.4f} | {b['dnl_worst']:+.4f} | "
                  f"{b['dnl_worst'] - a['dnl_worst']:+.4f} |",
                  f"| {c} | step DNL per step | {' '.join(f'{x:+.4f}' for x in a['dnl'])} | "
                  f"{' '.join(f'{x:+.4f}' for x in b['dnl'])} | |",
                  f"| {c} | monotonic | {a['monotonic']} | {b['monotonic']} | |",
                  f"| {c} | core current mA | {a['current'] * 1e3:.4f} | {b['current'] * 1e3:.4f} | "
                  f"{(b['current'] / a['current'] - 1) * 100:+.3f} % |",
                  f"| {c} | amplitude top / bottom V | {a['amp_top']:.4f} / {a['amp_bottom']:.4f} | "
                  f"{b['amp_top']:.4f} / {b['amp_bottom']:.4f} | {(b['amp_top'] / a['amp_top'] - 1) * 100:+.2f} / "
                  f"{(b['amp_bottom'] / a['amp_bottom'] - 1) * 100:+.2f} % |",
                  f"| {c} | CPU s (8 codes) | {a['cpu']:.0f} | {b['cpu']:.0f} | x{b['cpu'] / a['cpu']:.2f} |"]
        L.append("")
    if (out / "step" / "steps.json").exists():
        rows = json.loads((out / "step" / "steps.json").read_text())
        fmt = lambda x: "not within the deck" if x is None else f"{x * 1e9:.1f} ns" if x < 1e-6 else f"{x * 1e6:.0f} us"
        L += ["| step | f before -> final (method) GHz | step ppm | 30-35 ns / 35-40 ns ppm | at 300 ns ppm | within "
              "10 ppm (.tran) | within 10 ppm (with node model) | model final vs method ppm | node C fF, "
              "ppm/mV per node |", "|" + "---|" * 9]
        for r in rows:
            L.append(f"| {r['corner']} coarse {r['from'][0]} -> {r['to'][0]} | {r['f_start'] / 1e9:.6f} -> "
                     f"{r['f_final'] / 1e9:.6f} | {r['step_ppm']:+.0f} | {pp(r['first_window_ppm'])} / "
                     f"{pp(r.get('second_window_ppm', float('nan')))} | "
                     f"{pp(r['tran_end_ppm'])} | {fmt(r['t_10ppm_tran'])} | {fmt(r['t_10ppm_model'])} | "
                     f"{pp(r['model_residual_ppm'])} | {r['C_node'] * 1e15:.1f}, {r['S_node_ppm_per_mv']:.4f} |")
        L.append("")
        for r in rows:
            L.append(f"{r['corner']} coarse {r['from'][0]} -> {r['to'][0]}, offset from the final value (ppm) at: " +
                     ", ".join(f"{t * 1e6:.3g} us {((f / r['f_final']) - 1) * 1e6:+.1f}"
                               for t, f in list(zip(r["model"]["t"], r["model"]["f"]))[::10]))
        L.append("")
    for part, what in (("signoff", "pre-layout, the check's bench (benches/freq.run_codes) vs the long runs of "
                                    "tests/cases/settle_reference.yaml"),
                       ("post", "extracted tile (pex), the post-layout check's bench vs its own long run")):
        f = out / part / f"{part}.json"
        if f.exists():
            rows = json.loads(f.read_text())
            L += [f"Settled start, {what}:", "",
                  "| corner | coarse | settled f GHz | vs long run ppm | swing + frequency runs | CPU s | from the .op: ppm, "
                  "CPU s | levels x / y V | swing at x / y V |", "|---|---|---|---|---|---|---|---|---|"]
            for r in rows:
                lev = "-" if not r["level"] else f"{r['level'][0]:.4f} / {r['level'][1]:.4f}"
                sw = "-" if not r.get("swing") else f"{r['swing'][0]:.3f} / {r['swing'][1]:.3f}"
                L.append(f"| {r['corner']} | {r['code'][0]} | {r['f'] / 1e9:.7f} | {pp(r['ppm'])} | "
                         f"{r['swing_runs']} + {r['runs']} | {r['cpu']:.0f} | {pp(r['op_ppm'])}, {r['op_cpu']:.0f} | "
                         f"{lev} | {sw} |")
            L.append("")
    if (out / "gmin" / "gmin.json").exists():
        g = json.loads((out / "gmin" / "gmin.json").read_text())
        L += ["| corner (coarse 0) | levels x / y at gmin 1e-12 V | at gmin 1e-15 V | shift mV |", "|---|---|---|---|"]
        for c, r in g.items():
            L.append(f"| {c} | {r['level'][0]:.4f} / {r['level'][1]:.4f} | {r['level_low_gmin'][0]:.4f} / "
                     f"{r['level_low_gmin'][1]:.4f} | {r['shift_mv'][0]:+.0f} / {r['shift_mv'][1]:+.0f} |")
    return "\n".join(L)


def main(argv=None) -> int:
    import argparse

    from ..variant import build_dir, load_variant
    ap = argparse.ArgumentParser(prog="python -m digitunebank.benches.settle",
                                 description="the settled frequency: the study behind docs/settling.md")
    ap.add_argument("variant")
    ap.add_argument("--study", action="store_true", help="every part below")
    ap.add_argument("--part", action="append", choices=("long", "check", "step", "gmin", "signoff", "post"),
                    help="run only these parts")
    ap.add_argument("--report", action="store_true", help="print the tables of docs/settling.md from the JSONs")
    ap.add_argument("--fixture", help="write the test reference (tests/cases/settle_reference.yaml) from the "
                                      "long part's study.json")
    a = ap.parse_args(argv)
    v = load_variant(a.variant)
    parts = a.part or (["long", "check", "step", "gmin"] if a.study else [])
    if not parts and not a.fixture and not a.report:
        ap.error("give --study, --part, --report or --fixture")
    out = build_dir(v) / "settle"
    if "long" in parts:
        run_study(v, out / "long")
    if "check" in parts:
        check_compare(v, out / "check")
    if "step" in parts:
        from .code_step import run_steps
        run_steps(v, out / "step")
    if "gmin" in parts:
        gmin_probe(v, out / "gmin")
    if "signoff" in parts:
        signoff_compare(v, out / "signoff")
    if "post" in parts:
        post_compare(v, out / "post")
    if a.fixture:
        write_reference(v, out / "long" / "study.json", Path(a.fixture))
    if a.report:
        print(report(out))
    return 0


FIXTURE_HEAD = """# The settled frequency's test reference (tests/test_settle.py), written by
#   python -m digitunebank.benches.settle {variant} --part long       (the study: docs/settling.md)
#   python -m digitunebank.benches.settle {variant} --fixture tests/cases/settle_reference.yaml
# f_ref: mean frequency (Hz, trapezoid-corrected, 2 ps, reltol 1e-4) of a {tlong:.0f} ns .tran whose OFF nodes start
# at the settled levels, 10 ns windows from {ref_from:.0f} ns; ref_spread_ppm: its windows' spread around f_ref;
# today_f: benches/freq.py's deck as it is (1 ps, .op start, 8 ns skipped), today_ppm its offset from f_ref.
"""


def write_reference(v, study_json: Path, path: Path):
    import json

    import yaml
    rows = json.loads(Path(study_json).read_text())
    keep = [{"corner": r["corner"], "code": r["code"], "f_ref": round(r["f_ref"], 1),
             "ref_spread_ppm": [round(x, 2) for x in r["ref_spread_ppm"]], "today_f": r["today"]["f"],
             "today_ppm": round(r["today_ppm"], 1), "method_f": round(r["method"]["f"], 1),
             "method_ppm": round(r["method_ppm"], 2)} for r in rows]
    text = FIXTURE_HEAD.format(variant=v["name"], tlong=T_LONG * 1e9, ref_from=REF_FROM * 1e9)
    path.write_text(text + yaml.safe_dump({"variant": v["name"], "codes": keep}, sort_keys=False))
    print(f"[settle] wrote {path}")


if __name__ == "__main__":
    raise SystemExit(main())


# ---- the settled start in the sign-off benches (benches/freq.run_codes, views/sweep.py) ------------------------

T_A_RUN = 8e-9        # the swing run: the tank kicked to near its amplitude, every OFF node at vdd; its last period
                      # is captured (the amplitude still falls ~0.3 % from 4 to 12 ns: a swing read at 5 ns put the
                      # levels ~1 mV above the frequency run's own)
STEP_SWING = 4e-12    # the swing run's max step: the trapezoid keeps an LC's amplitude at any step (its error is in the
                      # phase), and the balance reads 96 points of one ~0.4 ns period
AMP_GUESS = 1.0       # V: run A's kick (q = A C_diff), near the amplitudes of every corner (0.8-1.25 V)
S_NODE = 0.1          # ppm: frequency per mV of one OFF node's level, upper bound (measured 0.065 ppm/mV at tt coarse
                      # 3-5, docs/settling.md table 3; ~0.08-0.10 at ss 125 C from this module's repeated runs)
PPM_RUN = 5.0         # a frequency run is taken as settled when n_off x S_NODE x (its node means' distance from the
                      # level its own swing settles at) <= PPM_RUN ppm; else it runs again from that level
MAX_RUNS = 3          # frequency runs per code
AMP_DEAD = 0.05       # V: a swing run ending below this amplitude (views/sweep.OSC_AMP_MIN) does not oscillate
BALANCE_CELLS = 4     # captures per balance deck (one cell of ~4k operating points each; decks run in parallel)
SWING_RUNS = 2        # swing runs per code: a second one, from the first one's level, where predicted() > PPM_RUN
K_SWING = 0.04        # the level a run's swing settles at moves by up to this x the distance between the run's node
                      # means and that level (the node's junction C and the tank's amplitude move with the level):
                      # 0.017-0.041 measured pre-layout at tt and ss 125 C and on the extracted tile at tt
GRID_SWING = (-0.5, 0.2, 0.004)   # the first balance: levels vdd - 0.5 .. vdd + 0.2 V (all corners so far: vdd - 0.19
                                  # .. vdd + 0.02); a probe whose zero is not inside gets the whole X_GRID
GRID_CHECK = (-0.01, 0.01, 0.001)  # the check's balance: +-10 mV around the run's means (wider when outside)

BALANCE_MANY = """* DC balance of {n} OFF bank cells, each over one period of its own swing: {corner}
* (one deck: the models are read once; each cell is forced to its centre + the swept offset + its swing)
{lib}
.temp {temp}
{probes}
vdd vdd 0 {vdd}
vss vss 0 0
vb b 0 0
vph ph 0 0
voff off 0 0
{cells}
.dc vph 0 {nlast} 1 voff {x0} {x1} {dx}
.control
run
wrdata {out} {vecs}
.endc
.end
"""


DNL_START_TOL = 0.002   # LSB: step DNL with the settled start vs from the operating point (check.DNL_SETTLED), about
                        # the mismatch sigma of the step DNL (docs/mc.md), 1.3 % of the 0.15 LSB limit


def dnl_start_agrees(dnl_settled: list, dnl_op: list, tol: float = DNL_START_TOL) -> bool:
    """Every step's DNL from the operating point within tol of the settled start's (inclusive; gate "settle: step
    DNL start"). SimError when the two differ in their number of steps (a code dropped), have none, or a step's
    DNL is not a figure."""
    if len(dnl_settled) != len(dnl_op) or not dnl_op:
        raise SimError(f"step DNL start: {len(dnl_settled)} settled and {len(dnl_op)} operating-point steps; the "
                       "same steps are needed")
    return max(abs(figure(a, f"settled step DNL {i}") - figure(b, f"operating-point step DNL {i}"))
               for i, (a, b) in enumerate(zip(dnl_settled, dnl_op))) <= tol


def step_dnl_of(rows: list, key: str = "f_1hz") -> list:
    """check.step_dnl of benches/freq.run_codes rows (coarse codes in order); SimError naming the code whose
    frequency (key) is not a measured figure."""
    from ..check import step_dnl
    return step_dnl([figure(r.get(key), f"{key} at coarse {r.get('coarse')} medium {r.get('medium')} tail "
                                        f"{r.get('tail')}") for r in rows])


def level_error_ppm(n_off: int, off_v: float) -> float:
    """Upper bound of the frequency error (ppm) of a run whose n_off OFF nodes sit off_v (V) from their levels;
    SimError when that distance is not a figure (a node mean or a level not measured)."""
    return n_off * S_NODE * figure(off_v, "OFF nodes' distance from their settled level") * 1e3


def converged(n_off: int, off_v: float) -> bool:
    """A frequency run is taken as settled: level_error_ppm <= PPM_RUN (inclusive; gate "settle: node levels
    converged")."""
    return level_error_ppm(n_off, off_v) <= PPM_RUN


def balance_many(corner_name: str, netlist: Path, items: list, span: tuple, out: Path, tag: str) -> list:
    """The DC balance (settled_level's) of several captures in one deck. items: [(subckt, wave file, (centre of x,
    centre of y) V)]; the offset from each centre is swept over span (from, to, step); x and y settle tens of mV
    apart at ss 125 C, so each has its own centre. Returns [{x, y} or None where a zero is outside the span] and
    the deck's CPU."""
    c = corner(corner_name)
    pw = lambda sw: ", ".join(f"{k}, {x:.6f}" for k, x in enumerate(sw))
    probes = "".join(cell_probe(netlist, sub) for sub in dict.fromkeys(sub for sub, _, _ in items))
    cells, vecs, n, swings = [], [], None, []
    for i, (sub, wave, centre) in enumerate(items):
        _, sx, sy, _, _ = one_period(read_wave(wave))
        n = len(sx)
        swings.append([float(np.ptp(sx) / 2), float(np.ptp(sy) / 2)])
        # p, n: the MIMs block DC; tie them to the tank's DC level (vdd through the spiral's centre tap)
        cells += [f"xc{i} vdd vdd b vdd vss x{i} y{i} {sub}_probe",
                  f"bx{i} x{i} 0 v = v(off) + {centre[0]:.6f} + pwl(v(ph), {pw(sx)})",
                  f"by{i} y{i} 0 v = v(off) + {centre[1]:.6f} + pwl(v(ph), {pw(sy)})"]
        vecs += [f"i(bx{i})", f"i(by{i})"]
    txt = f"balance_{tag}.txt"
    deck = BALANCE_MANY.format(n=len(items), corner=corner_name, lib=lib_line(c.process), temp=c.temp_c,
                               probes=probes, vdd=c.vdd, cells="\n".join(cells), nlast=n - 1, x0=f"{span[0]:.4f}",
                               x1=f"{span[1]:.4f}", dx=f"{span[2]:.4g}", out=txt, vecs=" ".join(vecs))
    res = run_cpu(deck, Path(out) / f"balance_{tag}.sp")
    offs = np.arange(span[0], span[1] + span[2] / 2, span[2])
    a = read_balance(Path(out) / txt, 2 * len(items), len(offs), n)
    got = []
    for i, (_, _, centre) in enumerate(items):
        ix = a[:, 4 * i + 1].reshape(-1, n).mean(axis=1)
        iy = a[:, 4 * i + 3].reshape(-1, n).mean(axis=1)
        try:
            got.append({"x": zero_of(centre[0] + offs, ix), "y": zero_of(centre[1] + offs, iy), "swing": swings[i]})
        except SimError:
            got.append(None)
    return got, res.cpu


def levels_of(corner_name, netlist, items, span, out, tag) -> tuple:
    """balance_many, and the whole X_GRID (settled_level, one deck each) for a capture whose zero is outside the
    span. Returns ([{x, y}], CPU s)."""
    got, cpu = balance_many(corner_name, netlist, items, span, out, tag)
    for i, g in enumerate(got):
        if g is None:
            sub, wave, _ = items[i]
            lev = settled_level(corner_name, netlist, sub, wave, out, f"{tag}_{i}_wide")
            got[i] = {"x": lev["x"], "y": lev["y"], "swing": [lev["swing_x"], lev["swing_y"]]}
            cpu += lev["cpu"]
    return got, cpu


def probe_cell(netlist: Path, name: str, bits: dict):
    """(subckt, x node, y node) of the first OFF bank cell; None when every cell is ON. In an extracted block the
    nodes are the switch's own terminals and the balance's subckt is the schematic cell (still defined in the
    bench's netlist: the balance is DC, where the extraction's R and C do not enter)."""
    found, extracted = bank_cells_all(netlist, name)
    for path, sub, bit in found:
        if not bits[bit]:
            return sub, f"{path}.x", f"{path}.y"
    text = Path(netlist).read_text()
    sub = next((s for s in _subckts(text) if BANK_CELL.match(s)), None)
    for xs, ys, bit in extracted:
        if not bits[bit]:
            if sub is None:
                raise SimError(f"{Path(netlist).name}: an extracted bank but no schematic bank cell for the balance")
            return sub, xs[0], ys[0]
    return None


def _guarded(fn, *a):
    """fn(*a), or the SimError it raised (one code that does not run must not stop the others)."""
    try:
        return fn(*a)
    except SimError as exc:
        return exc


def settled_codes(v, corner_name, netlist, spiral, name, codes: list, out_dir: Path, method, f_guess, tag: str,
                  extra: str = "", expect: tuple = ("f", "f_raw", "amp", "idd")) -> list:
    """Codes with an OFF bank cell, their floating nodes started settled, in stages over all codes at once:
    A. a swing run per code (T_A_RUN; every OFF node at vdd, the tank kicked near its amplitude; one OFF cell's
       x, y and vd captured); one balance deck for every capture gives the levels; where the levels lie so far
       from vdd that the frequency run would miss them (predicted), a second swing run from there;
    B. the frequency deck (benches/freq.freq_deck with the method's window) per code, every OFF x and y started at
       its level less A's offset between start and mean, the tank kicked by a current pulse sized to A's
       amplitude; it prints the probe cell's node means over its measured periods and captures its swing;
    check: one balance deck for the B captures; a code whose means sit more than PPM_RUN (through n_off x S_NODE)
       from the level its own swing settles at runs B again from there (at most MAX_RUNS).
    Returns per code {"res": the last frequency deck's SimResult, "cpu": every run's CPU (balances shared out),
    "settle": {level, mean, runs, n_off, trace}}, or the SimError of a code that did not run."""
    from concurrent.futures import ThreadPoolExecutor

    from .freq import freq_deck
    out = Path(out_dir)
    c = corner(corner_name)
    l_diff = coil_l(spiral)
    st = []
    for code in codes:
        bits = code_bits(v, *code)
        sub, px, py = probe_cell(netlist, name, bits)
        st.append({"code": code, "sub": sub, "probe": (px, py), "nodes": floating_nodes(netlist, name, bits),
                   "stem": f"{tag}_{corner_name}_c{code[0]}_m{code[1]}_t{code[2]}", "cpu": 0.0, "trace": [],
                   "done": None})
    win = (T_A_RUN - 2e-9, T_A_RUN)

    def run_a(s, j):
        """Swing run j: from vdd (j = 0), then from the level of the last one (less its offset)."""
        start = [c.vdd, c.vdd] if j == 0 else [lv - (m - i) for lv, m, i in zip(s["level"], s["mean"], s["start"])]
        amp = AMP_GUESS if j == 0 else s["amp"]
        deck = tran_deck(v, corner_name, netlist, spiral, name, s["code"], T_A_RUN, [win],
                         ic=node_ic(s["nodes"], *start), capture=True, kick_q=kick_charge(amp, f_guess, l_diff),
                         step=STEP_SWING)
        r = run_cpu(deck, out / f"{s['stem']}_swing{j}.sp")
        a = window_rows(r, [win], STEP_SWING)[0]
        # the amplitude over a fixed window is printed whatever the oscillation; the node means and the frequency
        # only where the tank swings (a run that dies away goes to run_plain below)
        amp = figure(a.get("amp"), f"{r.deck}: amp_w0 (swing run amplitude)")
        if amp >= AMP_DEAD:
            for k in ("f", "xoffx", "xoffy"):
                figure(a.get(k), f"{r.deck}: {k} of a swing run that oscillates (amplitude {amp:.3g} V)")
        elif j:
            raise SimError(f"{r.deck}: swing run {j + 1} died away (amplitude {amp:.3g} V) where run 1 oscillated")
        s.update(cpu=s["cpu"] + r.cpu, start=start, mean=[a.get("xoffx"), a.get("xoffy")], amp=amp,
                 f=a["f"], wave=out / f"{s['stem']}_swing{j}.wave", swing_runs=j + 1)
        return s

    def run_plain(s):
        cc, mc, tc = s["code"]
        deck = freq_deck(v, corner_name, netlist, spiral, name, cc, mc, tc, None, f_guess, method, extra=extra)
        r = run_cpu(deck, out / f"{s['stem']}_op.sp", tuple(expect))
        return {"res": r, "cpu": s["cpu"] + r.cpu, "settle": None}

    def predicted(s):
        """ppm the frequency run would still miss by, from how far the last swing run sat from its level."""
        return s["nodes"]["n_off"] * S_NODE * K_SWING * level_offset(s["level"], s["mean"]) * 1e3

    def run_b(s, k):
        ic = [lv - (m - i) for lv, m, i in zip(s["level"], s["mean"], s["start"])]
        wave = f"{s['stem']}_run{k}.wave"
        start = {"ic": node_ic(s["nodes"], *ic), "kick_q": kick_charge(s["amp"], s["f"], l_diff),
                 "probe": s["probe"], "wave": wave}
        cc, mc, tc = s["code"]
        deck = freq_deck(v, corner_name, netlist, spiral, name, cc, mc, tc, None, f_guess, method, start=start,
                         extra=extra)
        r = run_cpu(deck, out / f"{s['stem']}_run{k}.sp", tuple(expect) + ("xmean", "ymean"))
        s.update(cpu=s["cpu"] + r.cpu, start=ic, mean=[r.values["xmean"], r.values["ymean"]], amp=r.values["amp"],
                 f=r.values["f"], wave=out / wave, res=r)
        return s

    def balance(live, span, centre, label):
        """One balance deck per BALANCE_CELLS captures (the models are read once per deck; decks in parallel)."""
        parts = [live[i:i + BALANCE_CELLS] for i in range(0, len(live), BALANCE_CELLS)]

        def one(i):
            items = [(s["sub"], s["wave"], centre(s)) for s in parts[i]]
            got, cpu = levels_of(corner_name, netlist, items, span, out, f"{tag}_{corner_name}_{label}_{i}")
            for s, g in zip(parts[i], got):
                s["level"], s["swing"] = [g["x"], g["y"]], g["swing"]
                s["cpu"] += cpu / len(parts[i])
        list(ex.map(one, range(len(parts))))

    with ThreadPoolExecutor(max(1, len(st))) as ex:     # the job queue bounds the ngspice runs
        live = st
        for j in range(SWING_RUNS):
            for s, r in zip(live, list(ex.map(lambda s: _guarded(run_a, s, j), live))):
                if isinstance(r, SimError):
                    s["done"] = r
            # a code whose swing run dies away does not oscillate: nothing pumps its nodes, and the bench's own
            # deck from the operating point says so (views/sweep.oscillates reads it; a check's band code fails)
            dead = [s for s in live if s["done"] is None and j == 0 and not s["amp"] >= AMP_DEAD]
            for s, r in zip(dead, list(ex.map(lambda s: _guarded(run_plain, s), dead))):
                s["done"] = r
            live = [s for s in live if s["done"] is None]
            if live:
                balance(live, GRID_SWING if j == 0 else GRID_CHECK,
                        (lambda s: (c.vdd, c.vdd)) if j == 0 else (lambda s: tuple(s["mean"])), f"swing{j}")
            live = [s for s in live if j < SWING_RUNS - 1 and predicted(s) > PPM_RUN]
        live = [s for s in st if s["done"] is None]
        for k in range(MAX_RUNS):
            if not live:
                break
            ran = list(ex.map(lambda s: _guarded(run_b, s, k), live))
            for s, r in zip(live, ran):
                if isinstance(r, SimError):
                    s["done"] = r
            live = [s for s in live if s["done"] is None]
            if not live:
                break
            balance(live, GRID_CHECK, lambda s: tuple(s["mean"]), f"check{k}")
            nxt = []
            for s in live:
                off = level_offset(s["level"], s["mean"])
                est = level_error_ppm(s["nodes"]["n_off"], off)
                s["trace"].append({"ic": s["start"], "mean": s["mean"], "level": s["level"], "off_mv": off * 1e3,
                                   "est_ppm": est, "f": precise(s["res"].values, "f"), "cpu": s["res"].cpu})
                if converged(s["nodes"]["n_off"], off):
                    s["done"] = {"res": s["res"], "cpu": s["cpu"],
                                 "settle": {"level": s["level"], "mean": s["mean"], "runs": k + 1,
                                            "swing": s["swing"],
                                            "swing_runs": s["swing_runs"],
                                            "n_off": s["nodes"]["n_off"], "trace": s["trace"]}}
                elif k == MAX_RUNS - 1:
                    s["done"] = SimError(f"{s['stem']}: the OFF nodes did not settle in {MAX_RUNS} runs (last "
                                         f"{off * 1e3:.2f} mV from the level of their swing, ~{est:.1f} ppm, limit "
                                         f"{PPM_RUN:g} ppm): {out / (s['stem'] + f'_run{k}.sp')}")
                else:
                    nxt.append(s)
            live = nxt
    return [s["done"] for s in st]
