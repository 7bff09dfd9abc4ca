"""The exact device merge after extraction (issue 15 item 1: pex.merge_parallel), which every extracted netlist
the benches run goes through (`<cell>_rc.spice`; the raw extraction beside it as `<cell>_rc_raw.spice`).

* Pure cases on small netlists (no tools): a tied dummy is dropped, exactly parallel devices become one with
  m = mult = N, D/S-swapped ones merge for the kit models proven symmetric, nothing else merges. Gate
  "pex: exact merge": a device one grid step (5 nm) wider, one area digit off, on one other net, of another
  model or multiplier stays apart (past); an identical one merges (inside).
* The kit (one ngspice run, ~10 s): the models merged D/S swapped are symmetric. Gate "pex: D/S symmetric
  model": the swapped device (areas and perimeters swapped with the nets) carries the same terminal currents as
  the original, over a .tran that drives every terminal through both signs of Vds, within SYM_TOL of the
  largest terminal current (measured ~1e-12: rounding); a swapped device whose source area is one digit of the
  extractor's (1e-4 um^2) off is caught (~1e-6).
* The extracted tile (pex_tile, ~2 min of Magic): the counts; a whole-tile .op raw vs tied-dropped-only vs merged
  (largest node difference); the frequency bench's .tran (benches/freq.py through netlist.post_layout, as the
  post-layout check runs it) raw vs merged, with the CPU time (user + sys) of each ngspice run. Gate
  "pex: merge equivalence" (pex.MERGE_TOL: 1 uV, 10 ppm, 0.1 %, inclusive) has its pure edge cases here.
"""
import math
import re
from collections import Counter

import pytest

from digitunebank import netlist
from digitunebank.benches.freq import freq_deck
from digitunebank.check import TAIL_MAX
from digitunebank.netlists import write_dco
from digitunebank.ngspice import SimError, lib_line, run_deck
from digitunebank.pex import (MERGE_TOL, SYMMETRIC, _cards, _fet, merge_figures, merge_parallel, merge_problems,
                              pex_tile)
from digitunebank.postlayout import F_GUESS
from digitunebank.variant import build_dir

gate = pytest.mark.gate
N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
GEO = "ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15"          # as the extractor writes a pair finger
GEO_SWAPPED = "ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15"
SYM_TOL = 1e-9         # D/S symmetry: of the device's largest terminal current (rounding is ~1e-12)
CORNER = "tt_27_1v80"


def net(*cards) -> str:
    return ("* RC extraction of t (digitunebank pex)\n.subckt t_rc a b c d vdd vss\n" + "\n".join(cards)
            + "\nR1 a b 10\nC1 a vss 1f\n.ends t_rc\n")


def fets(text: str) -> list:
    return [f for f in map(_fet, _cards(text)) if f]


# ------------------------------------------------------------------------------------------------ pure cases
def test_tied_dummy_is_dropped():
    text, st = merge_parallel(net(f"X0 vss vss vss vss {N} {GEO}", f"X1 vdd vdd vdd vdd {P} {GEO}",
                                  f"X2 vss vss vss vdd {N} {GEO}", f"X3 a b c vss {N} {GEO}"))
    assert [f[0] for f in fets(text)] == ["X2", "X3"]      # three of four pins tied: a device, kept
    assert (st["fets"], st["dropped"], st["fets_after"], st["merged_away"]) == (4, 2, 2, 0)
    assert "R1 a b 10" in text and "C1 a vss 1f" in text   # the net's extracted C is a card of its own, kept


@pytest.mark.parametrize("n", [2, 3])
def test_parallel_devices_become_one_with_m_and_mult(n):
    text, st = merge_parallel(net(*[f"X{k} a b c vss {N} {GEO}" for k in range(n)]))
    (f,) = fets(text)
    assert f[0] == "X0" and f[1] == ["a", "b", "c", "vss"] and f[2] == N
    assert f[3] == {**dict(t.split("=") for t in GEO.split()), "m": str(n), "mult": str(n)}
    assert (st["fets"], st["merged_away"], st["groups"], st["fets_after"]) == (n, n - 1, 1, 1)


def test_multipliers_already_written_multiply():
    text, _ = merge_parallel(net(f"X1 a b c vss {N} {GEO} m=2 mult=2", f"X2 a b c vss {N} {GEO} m=2 mult=2"))
    (f,) = fets(text)
    assert (f[3]["m"], f[3]["mult"]) == ("4", "4")


@pytest.mark.parametrize("model", SYMMETRIC)
def test_swapped_pair_merges_for_the_symmetric_models(model):
    text, st = merge_parallel(net(f"X1 a b c vss {model} {GEO}", f"X2 c b a vss {model} {GEO_SWAPPED}"))
    (f,) = fets(text)
    assert f[0] == "X1" and f[1] == ["a", "b", "c", "vss"] and f[3]["ad"] == "0.33" and f[3]["m"] == "2"
    assert st["swapped"] == 1 and st["swapped_geometry"] == [(model, "2", "0.15")]


def test_swapped_pair_of_another_model_stays_two():
    """Only the models proven symmetric (pex.SYMMETRIC) merge swapped; others in identical order only."""
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    assert lvt not in SYMMETRIC
    text, st = merge_parallel(net(f"X1 a b c vss {lvt} {GEO}", f"X2 c b a vss {lvt} {GEO_SWAPPED}"))
    assert len(fets(text)) == 2 and st["swapped"] == 0
    text, _ = merge_parallel(net(f"X1 a b c vss {lvt} {GEO}", f"X2 a b c vss {lvt} {GEO}"))
    assert len(fets(text)) == 1


def _edge(second, n_after, side, id_):
    return pytest.param(second, n_after, marks=gate("pex: exact merge", side), id=id_)


@pytest.mark.parametrize("second,n_after", [
    _edge(f"X2 a b c vss {N} {GEO}", 1, "inside", "identical"),
    _edge(f"X2 c b a vss {N} {GEO_SWAPPED}", 1, "inside", "swapped_with_areas"),
    _edge(f"X2 a b c vss {N} {GEO.replace('w=2', 'w=2.005')}", 2, "past", "w_one_grid_step"),
    _edge(f"X2 a b c vss {N} {GEO.replace('l=0.15', 'l=0.155')}", 2, "past", "l_one_grid_step"),
    _edge(f"X2 a b c vss {N} {GEO.replace('ad=0.33', 'ad=0.3301')}", 2, "past", "ad_one_digit"),
    _edge(f"X2 a b c vss {N} {GEO.replace('ps=4.62', 'ps=4.621')}", 2, "past", "ps_one_digit"),
    _edge(f"X2 c b a vss {N} {GEO}", 2, "past", "swapped_areas_not"),
    _edge(f"X2 d b c vss {N} {GEO}", 2, "past", "drain_net"),
    _edge(f"X2 a d c vss {N} {GEO}", 2, "past", "gate_net"),
    _edge(f"X2 a b d vss {N} {GEO}", 2, "past", "source_net"),
    _edge(f"X2 a b c vdd {N} {GEO}", 2, "past", "bulk_net"),
    _edge(f"X2 a b c vss {N}_lvt {GEO}", 2, "past", "model"),
    _edge(f"X2 a b c vss {N} {GEO} mult=2", 2, "past", "mult"),
    _edge(f"X2 a b c vss {N} {GEO} nrd=0.1", 2, "past", "extra_parameter"),
])
def test_exact_merge_gate(second, n_after):
    """Two devices merge only when model, every parameter and every net are the same (D/S swapped with their
    areas for the symmetric models): one grid step, one digit or one net apart, they stay two."""
    text, st = merge_parallel(net(f"X1 a b c vss {N} {GEO}", second))
    assert len(fets(text)) == n_after == st["fets_after"], text


def test_nothing_but_transistors_is_touched():
    """Resistors, capacitors and MIM capacitors on the same nets stay as written, in order (no R/C merging)."""
    others = ["R7 a b 10", "R8 a b 10", "C7 a vss 1f", "C8 a vss 1f", "X5 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
              "X6 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=3", "Xspiral a b vdd vss dtb_spiral"]
    text, st = merge_parallel(net(f"X1 a b c vss {N} {GEO}", *others, f"X2 a b c vss {N} {GEO}"))
    lines = text.splitlines()
    assert [ln for ln in lines if ln in others] == others
    assert lines[0] == "* RC extraction of t (digitunebank pex)" and lines[1].startswith("* exact device merge")
    assert st["fets"] == 2 and st["fets_after"] == 1


def test_continuations_and_merging_twice():
    text, st = merge_parallel(net(f"X1 a b c vss {N}\n+ {GEO}", f"X2 a b c vss {N} {GEO}"))
    again, st2 = merge_parallel(text)
    assert st["fets_after"] == 1 and again == text.replace("2 -> 1 transistors, 0 tied dropped, 1 parallel",
                                                            "1 -> 1 transistors, 0 tied dropped, 0 parallel")
    assert (st2["fets"], st2["dropped"], st2["merged_away"]) == (1, 0, 0)


# ---------------------------------------------------------------------------------- gate: merge equivalence
REF = {"f": 2.2e9, "amp": 1.1, "idd": 2.9e-3}
RES = {"node_v": 1e-9, "f": 0.1e-6, "amp": 1e-5, "idd": 1e-5}     # 1 nV, 0.1 ppm, 0.001 %


def _tol_cases():
    out = []
    for k in ("node_v", "f", "amp", "idd"):
        for s, sg in ((1, "+"), (-1, "-")):
            for d, side in ((RES[k], "past"), (-RES[k], "inside"), (0, "inside")):
                name = {RES[k]: "past", -RES[k]: "inside", 0: "limit"}[d]
                out.append(pytest.param(k, s * (MERGE_TOL[k] + d), side == "inside",
                                        marks=gate("pex: merge equivalence", side), id=f"{k}_{name}{sg}"))
    return out


def test_merge_tolerances_are_the_stated_ones():
    assert MERGE_TOL == {"node_v": 1e-6, "f": 10e-6, "amp": 1e-3, "idd": 1e-3}


@pytest.mark.parametrize("quantity,err,ok", _tol_cases())
def test_merge_equivalence_gate(quantity, err, ok):
    if quantity == "node_v":
        got = merge_problems(err, REF, dict(REF))
    else:
        got = merge_problems(0.0, REF, {**REF, quantity: REF[quantity] * (1 + err)})
    assert (got == []) is ok, (quantity, err, got)


def test_merge_equivalence_needs_every_figure():
    assert merge_problems(0.0, REF, {**REF, "amp": None}) == ["amp: not measured (raw 1.1, merged None)"]


# ------------------------------------------------------------------------------------ the kit: D/S symmetry
# (model, w l, drain and source area / perimeter as the extractor writes them, bulk bias): the geometries the
# tile merges swapped (checked against the tile's below) and the pfet the tile has, with distinct areas
SYM_CASES = {"nfet_w2_l0.15": (N, "w=2 l=0.15", (0.33, 0.62, 2.33, 4.62), 0.0),
             "nfet_w6_l1": (N, "w=6 l=1", (0.87, 1.74, 6.29, 12.58), 0.0),
             "pfet_w0.84_l0.15": (P, "w=0.84 l=0.15", (0.2436, 0.4, 2.26, 3.1), 1.8),
             # one digit of the extractor's area off on the swapped device: a real asymmetry, must be caught
             "nfet_as_one_digit_off": (N, "w=2 l=0.15", (0.33, 0.62, 2.33, 4.62), 0.0)}
SKEW = {"nfet_as_one_digit_off": 1e-4}


def _sym_deck() -> str:
    out, ctl = [lib_line("tt"), ".temp 27", ".options method=trap"], []
    wave = {"d": "sin(0.9 0.9 1.0e9 0 0 0)", "g": "sin(0.9 0.9 0.7e9 0 0 30)", "s": "sin(0.9 0.9 1.3e9 0 0 60)"}
    for k, (case, (model, wl, (ad, as_, pd, ps), vb)) in enumerate(SYM_CASES.items()):
        for side in "ab":     # the same four waveforms on both copies; Vds goes through both signs
            out += [f"v{t}{k}{side} {t}{k}{side} 0 {w}" for t, w in wave.items()]
            out.append(f"vb{k}{side} b{k}{side} 0 sin({vb} 0.3 0.5e9 0 0 0)")
        # a: as written; b: drain and source pins exchanged, with their areas and perimeters
        out.append(f"xa{k} d{k}a g{k}a s{k}a b{k}a {model} ad={ad} as={as_} pd={pd} ps={ps} {wl}")
        out.append(f"xb{k} s{k}b g{k}b d{k}b b{k}b {model} ad={as_ + SKEW.get(case, 0)} as={ad} pd={ps} ps={pd} {wl}")
        for t in "dgsb":
            ctl += [f"let e{k}{t} = vecmax(abs(i(v{t}{k}a) - i(v{t}{k}b)))", f"echo RESULT err_{k}_{t} $&e{k}{t}",
                    f"let m{k}{t} = vecmax(abs(i(v{t}{k}a)))", f"echo RESULT max_{k}_{t} $&m{k}{t}"]
    return "\n".join(out + [".tran 1p 4n 0 1p", ".control", "run"] + ctl + [".endc", ".end"]) + "\n"


SYM_NAMES = tuple(f"{q}_{k}_{t}" for q in ("err", "max") for k in range(len(SYM_CASES)) for t in "dgsb")


def asymmetry(res) -> dict:
    """{case: largest terminal-current difference / largest terminal current} of the swapped vs the original,
    from the symmetry deck's run. A measurement the deck did not print raises (SimResult.get); one that is not
    a finite number, or a largest current that is not above 0, raises naming it: never a ratio the gate reads."""
    out = {}
    for k, case in enumerate(SYM_CASES):
        vals = {n: res.get(n) for n in (f"{q}_{k}_{t}" for q in ("err", "max") for t in "dgsb")}
        bad = [f"{n}={x!r}" for n, x in vals.items() if not math.isfinite(x) or x < 0]
        top = max(vals[f"max_{k}_{t}"] for t in "dgsb")
        if bad or not top > 0:
            raise SimError(f"{res.deck}: symmetry case {case}: {', '.join(bad) or 'no current'} (see "
                           f"{res.deck.with_suffix('.log')})")
        out[case] = max(vals[f"err_{k}_{t}"] for t in "dgsb") / top
    return out


@pytest.fixture(scope="module")
def symmetry(v):
    """{case: largest terminal-current difference / largest terminal current} of the swapped vs the original."""
    return asymmetry(run_deck(_sym_deck(), build_dir(v) / "pex_merge" / "symmetry.sp", SYM_NAMES))


@pytest.mark.parametrize("case,ok", [
    pytest.param(c, c not in SKEW, marks=gate("pex: D/S symmetric model", "past" if c in SKEW else "inside"), id=c)
    for c in SYM_CASES])
def test_kit_models_are_ds_symmetric(symmetry, case, ok):
    print(f"D/S swap {case}: largest terminal-current difference {symmetry[case]:.3g} of the largest current")
    assert (symmetry[case] <= SYM_TOL) is ok, (case, symmetry[case])


def test_every_symmetric_model_is_proven():
    assert {m for c, (m, *_) in SYM_CASES.items() if c not in SKEW} == set(SYMMETRIC)


# ------------------------------------------------------------------------------------ the extracted tile
@pytest.fixture(scope="module")
def tile(v):
    return pex_tile(v)


def _totals(text: str) -> Counter:
    """Sum of m * w per (model, l, gate, bulk, {drain, source}) over the transistors not tied: what the merge
    must conserve."""
    out = Counter()
    for name, (d, g, s, b), model, par in fets(text):
        if len({d, g, s, b}) > 1:
            out[(model, par["l"], g, b, frozenset((d, s)))] += float(par["w"]) * int(par.get("m", "1"))
    return out


def test_tile_counts(tile):
    raw, merged = tile["raw"].read_text(), tile["rc"].read_text()
    text, st = merge_parallel(raw)
    assert merged == text                                       # the benches' netlist is the merge of the raw
    r, m = fets(raw), fets(merged)
    tied = sum(len(set(f[1])) == 1 for f in r)
    print(f"tile transistors: {len(r)} extracted -> {len(m)} merged ({tied} tied dropped, {st['merged_away']} "
          f"parallel merged away, {st['swapped']} of them D/S swapped; {st['groups']} merged devices)")
    assert st["fets"] == len(r) and st["fets_after"] == len(m) and st["dropped"] == tied > 0
    assert st["merged_away"] > 0 and not any(len(set(f[1])) == 1 for f in m)
    assert sum(int(f[3].get("m", "1")) for f in m) == len(r) - tied
    assert all(f[3].get("m", "1") == f[3].get("mult", "1") for f in m)
    tot_r, tot_m = _totals(raw), _totals(merged)
    assert tot_r.keys() == tot_m.keys() and all(tot_m[k] == pytest.approx(tot_r[k], rel=1e-12) for k in tot_r)
    others = lambda t: Counter(c for c in _cards(t) if not _fet(c) and not c.startswith("*"))   # noqa: E731
    assert others(raw) == others(merged)                       # every R, C, MIM, the spiral: as extracted
    proven = {(SYM_CASES[c][0], *(x.split("=")[1] for x in SYM_CASES[c][1].split())) for c in SYM_CASES}
    assert set(st["swapped_geometry"]) <= proven, st["swapped_geometry"]


def _bench_deck(v, tile, rc, out, code):
    """The frequency bench's deck with the tile substituted as postlayout.py does, `rc` standing for it."""
    netlist.post_layout({"__top__": {**tile, "rc": rc}})
    try:
        net, sp, name = write_dco(v, out)
    finally:
        netlist.post_layout(None)
    return freq_deck(v, CORNER, net, sp, name, *code, f_guess=F_GUESS)


def _read_op(path) -> dict:
    """{vector: value} of an ascii raw file of an .op."""
    lines = path.read_text().splitlines()
    n = int(next(ln for ln in lines if ln.startswith("No. Variables")).split()[-1])
    i, j = lines.index("Variables:"), lines.index("Values:")
    names = [lines[i + 1 + k].split()[1] for k in range(n)]
    vals = [float(ln.split()[-1]) for ln in lines[j + 1:] if ln.strip()]
    assert len(vals) == n, path
    return dict(zip(names, vals))


def _code(v):
    return v["tuning_dac"]["coarse_units"] // 2, 0, TAIL_MAX


@pytest.fixture(scope="module")
def op(v, tile):
    """The whole tile's .op (the frequency bench's circuit, no kick) raw, with only the tied dummies dropped,
    and merged."""
    raw = tile["raw"].read_text()
    dropped = tile["raw"].with_name("tied_dropped.spice")
    dropped.write_text("\n".join(c for c in _cards(raw) if not (_fet(c) and len(set(_fet(c)[1])) == 1)) + "\n")
    out = {}
    for tag, rc in (("raw", tile["raw"]), ("tied_dropped", dropped), ("merged", tile["rc"])):
        d = build_dir(v) / "pex_merge" / f"op_{tag}"
        deck = _bench_deck(v, tile, rc, d, _code(v))
        assert "\n.ic " in deck
        text = deck.split("\n.ic ")[0] + "\n.control\nset filetype=ascii\nop\nwrite op.raw all\n.endc\n.end\n"
        run_deck(text, d / "op.sp")
        out[tag] = _read_op(d / "op.raw")
    return out


def _largest(a: dict, b: dict, prefix: str):
    common = [k for k in a if k in b and k.startswith(prefix)]
    k = max(common, key=lambda x: abs(a[x] - b[x]))
    return k, a[k] - b[k], len(common)


@pytest.mark.parametrize("tag", ["tied_dropped", "merged"])
def test_tile_op_raw_vs_merged(op, tag):
    """Every net of the merged tile is a node of the raw one (nothing removed but device-internal nodes), and
    every node voltage agrees within MERGE_TOL at the .op; the supply current to 1e-9."""
    raw, got = op["raw"], op[tag]
    assert set(got) <= set(raw) and len(got) > 2000
    assert all(k.startswith("v(m.") for k in set(raw) - set(got))     # body nodes of the BSIM instances
    node, dv, n = _largest(raw, got, "v(")
    di = got["i(vdd)"] / raw["i(vdd)"] - 1
    print(f".op raw vs {tag}: largest node difference {dv * 1e6:+.3g} uV ({node}, {n} nodes), "
          f"supply current {di:+.2g}")
    assert abs(dv) <= MERGE_TOL["node_v"] and abs(di) < 1e-9


def _precise(deck: str) -> str:
    """The deck with its figures also printed to 12 digits: the RESULT lines (`echo $&x`) carry 6, 4 ppm of f;
    what is left is the resolution of `meas` itself (7 digits of t0 and t1: ~0.2 ppm of f, 1e-7 of amp)."""
    assert deck.count("\n.endc") == 1
    return deck.replace("\n.endc", "\nset numdgt=12\nprint f amp icore\n.endc")


def test_tile_tran_raw_vs_merged(v, tile, op):
    """The frequency bench on the extracted tile, raw and merged, one after the other (CPU: each ngspice
    process's own, SimResult.cpu): frequency, amplitude and current within MERGE_TOL, and the
    merged run cheaper."""
    res, cpu = {}, {}
    for tag, rc in (("raw", tile["raw"]), ("merged", tile["rc"])):
        d = build_dir(v) / "pex_merge" / f"tran_{tag}"
        deck = _bench_deck(v, tile, rc, d, _code(v))
        r = run_deck(_precise(deck), d / "freq.sp", ("f", "amp", "idd"))
        cpu[tag] = r.cpu
        res[tag] = merge_figures(r)     # each printed once, numeric, and as its RESULT line to 1e-5
    node, dv, _ = _largest(op["raw"], op["merged"], "v(")
    problems = merge_problems(dv, res["raw"], res["merged"])
    rel = {k: res["merged"][k] / res["raw"][k] - 1 for k in ("f", "amp", "idd")}
    print(f".tran raw vs merged @ {CORNER} code {_code(v)}: f {res['raw']['f'] / 1e9:.6f} GHz, "
          f"{rel['f'] * 1e6:+.3g} ppm; amplitude {rel['amp'] * 100:+.3g} %, current {rel['idd'] * 100:+.3g} %; "
          f"ngspice CPU (user+sys) raw {cpu['raw']:.1f} s, merged {cpu['merged']:.1f} s: "
          f"{cpu['raw'] / cpu['merged']:.2f}x")
    assert problems == [], problems
    assert re.search(r"^\.subckt dtb_dco_rc ", tile["rc"].read_text(), re.M)
    assert cpu["merged"] < cpu["raw"], cpu
