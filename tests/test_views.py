"""Hand-over views of dtb_dco (issue 7): LEF read back against the GDS (size, pins and, since issue 47, the
obstructions: every routing layer drawn and the coil on met4/met5; shared case c-lef-obs), the Verilog-A model
against the transistor-level .tran, the xschem symbol netlisted in a bench. Nothing here is skipped: a missing
tool fails.

The model is tested on what this run builds itself, in its own build root: the committed .va against the
extracted tile's .tran rows of the short post-layout check (tests/test_postlayout.py runs it earlier; run here if
it has not), and the generator against a pre-layout sweep the suite runs (views/sweep.check_sweep_points: 19
.tran, the off-line check codes kept out of the tables): the .va written from it, compiled by openvaf and run
through OSDI, against that sweep's own .tran. The committed .va is read back into its tables and written again by
the current generator (token for token); its table values need the post-layout sweep of a full `make`.

Runtime (fresh root after tests/test_postlayout.py, DTB_JOBS=2): 340 s for the module, of which the suite's sweep
328 s (652 s of ngspice CPU, 19 .tran); LEF, openvaf + ~25 OSDI runs, xschem: the rest. The post-layout check's
rows are test_postlayout's (the check is run here only when this module runs alone: ~13 min more)."""
import math
import re
import shutil
from pathlib import Path

import pytest

from digitunebank.variant import ROOT, build_dir, load_variant
from shared_cases import case_file

V = load_variant("dco2g4")
VIEWS = ROOT / "views" / "dco2g4"


def top_pins() -> list:
    """Pins of the transistor-level top, in order, from its Hdl21 netlist."""
    from digitunebank.netlists import write_dco
    net, _, name = write_dco(V, build_dir(V) / "views" / "test_top")
    text = net.read_text().replace("\n+", " ")
    m = re.search(rf"^\.SUBCKT {name}\s+(.*)$", text, re.M | re.I)
    return [p for p in m.group(1).split() if "=" not in p]


# ------------------------------------------------------------------------------------------------ LEF
@pytest.fixture(scope="module")
def lef():
    from digitunebank.views.lef import CELL, gds_pins, read_lef, write_lef
    path = write_lef(V, build_dir(V) / "views" / "test_lef" / f"{CELL}.lef")
    return dict(path=path, rb=read_lef(path), gds=gds_pins(build_dir(V) / "tile" / f"{CELL}.gds"))


def test_lef_size_pins_positions_match_gds(lef):
    from digitunebank.views.lef import compare
    rb, g = lef["rb"], lef["gds"]
    assert rb["class"] == "BLOCK"
    assert compare(rb, g) == []
    assert abs(rb["size"][0] * rb["size"][1] / 1e6 - g["size"][0] * g["size"][1] / 1e6) < 1e-6
    assert sorted(rb["pins"]) == sorted(top_pins())


def test_lef_compare_catches_a_moved_pin(lef):
    from copy import deepcopy

    from digitunebank.views.lef import compare
    rb = deepcopy(lef["rb"])
    layer, x0, y0, x1, y1 = rb["pins"]["cb7"]["rects"][0]
    rb["pins"]["cb7"]["rects"][0] = (layer, x0 + 5, y0, x1 + 5, y1)
    assert any("cb7" in p for p in compare(rb, lef["gds"]))
    rb = deepcopy(lef["rb"])
    rb["pins"]["vdd"]["rects"].append(rb["pins"]["vss"]["rects"][0])     # vdd on the vss rail: a short
    assert any("overlap" in p for p in compare(rb, lef["gds"]))


def test_lef_pin_directions(lef):
    pins = lef["rb"]["pins"]
    assert (pins["outp"]["dir"], pins["outn"]["dir"]) == ("OUTPUT", "OUTPUT")
    assert (pins["vdd"]["use"], pins["vss"]["use"]) == ("POWER", "GROUND")
    assert all(p["dir"] == "INPUT" for n, p in pins.items() if re.fullmatch(r"(cb|mb|itail)\d+", n))


def test_committed_lef_is_current(lef):
    assert (VIEWS / "dtb_dco.lef").read_text() == lef["path"].read_text(), \
        "views/dco2g4/dtb_dco.lef differs from the tile's LEF: run `digitunebank views dco2g4` and commit"


def test_lef_obstructions_cover_the_tile(lef):
    """The obstructions of the LEF this run writes and of the committed LEF (both read back by OpenROAD and from
    the text) against this run's tile GDS: every routing layer drawn and the coil on met4 and met5 covered
    (views.lef.obs_problems; compare above holds them too)."""
    from digitunebank.views.lef import obs_problems, read_lef
    g = lef["gds"]
    assert set(g["layers"]) == {"li1", "met1", "met2", "met3", "met4", "met5"} and g["coil"] is not None, g
    for rb in (lef["rb"], read_lef(VIEWS / "dtb_dco.lef")):
        assert {r[0] for r in rb["obs"]} >= set(g["layers"]), rb["obs"]
        assert obs_problems(rb, g) == []


def test_lef_obs_gate_figures_are_this_tile(lef):
    """tests/cases/lef_obs_gds.yaml (the tile's layer and coil extents the gate cases of "lef: obstructions" sit
    on) equals this run's GDS read-back within the LEF tolerance."""
    import yaml

    from digitunebank.views.lef import within
    t = yaml.safe_load((Path(__file__).parent / "cases" / "lef_obs_gds.yaml").read_text())
    g = lef["gds"]
    assert set(t["layers"]) == set(g["layers"]) and t["coil_cell"] == g["coil_cell"]
    for name, a, b in [("size", t["size"], g["size"]), ("coil", t["coil"], g["coil"])] + \
            [(k, t["layers"][k], g["layers"][k]) for k in t["layers"]]:
        assert len(a) == len(b) and all(within(x, y) for x, y in zip(a, b)), (name, a, b)


@pytest.mark.parametrize("name,expect", [
    ("dtb_dco_no_obs.lef", [r"^LEF has no OBS section: no obstruction on li1, met1, met2, met3, met4, met5 .*coil"]),
    ("dtb_dco_obs_without_met4_met5.lef", [r"^met4: no LEF obstruction over the met4 ", r"^met4: .* the coil \(",
                                           r"^met5: no LEF obstruction over the met5 ", r"^met5: .* the coil \("]),
])
def test_lef_obs_shared_case_refused(lef, name, expect):
    """Shared case c-lef-obs (issue 47): LEFs cut from the committed one, pins untouched, one without its OBS
    section, one without its met4 and met5 obstructions. The LEF check (OpenROAD read-back, compare against this
    run's tile GDS) refuses each, naming what is missing, and finds nothing else wrong."""
    from digitunebank.views.lef import compare, read_lef
    probs = compare(read_lef(case_file("c-lef-obs", name)), lef["gds"])
    assert len(probs) == len(expect) and all(re.search(e, p) for e, p in zip(expect, probs)), probs


# ------------------------------------------------------------------------------------------------ Verilog-A


def print_step(f: float) -> float:
    """Resolution of a frequency as the benches report it (ngspice echoes 6 significant digits): 10 kHz at
    1-9.99 GHz, 4.6 ppm at 2.2 GHz. The OSDI model at a table point is held to it (measured: 0 steps off at
    all 16 table points of the suite's sweep)."""
    return 10.0 ** (math.floor(math.log10(abs(f))) - 5)


@pytest.fixture(scope="module")
def post_rows():
    """The extracted tile's tt .tran rows of the short post-layout check, in this run's build root. In a
    whole-suite run tests/test_postlayout.py (earlier in the order) has run that check; when no post-layout check
    has run in this root (this module alone), it is run here (PEX + extracted .tran: ~20 min on 2 cores). One
    that ran and left no rows is not run again: that fails here, naming the file."""
    from digitunebank.postlayout import run_check_post
    from digitunebank.views.run import post_check_rows
    nc, nm = V["tuning_dac"]["coarse_units"], V["tuning_dac"]["medium_cells"]
    if not (build_dir(V) / "check_post").exists():
        print("[test_views] no post-layout check in this build root: running `check --post-layout --short`")
        run_check_post(V, short=True)
    rows = post_check_rows(V)
    # both band ends and a coarse line of at least three codes (the short check's)
    enough = {(0, 0, 31), (nc, nm, 31)} <= set(rows) and sum(k[1:] == (0, 31) for k in rows) >= 3
    assert enough, (f"the post-layout check left no tt .tran rows for both band ends and 3 coarse codes in "
                    f"{build_dir(V) / 'check_post' / 'measured.json'} (tests/test_postlayout.py writes them): "
                    f"got {sorted(rows)}")
    return rows


@pytest.fixture(scope="module")
def committed_agreement(post_rows):
    from digitunebank.views.run import model_agreement, va_is_post_layout
    assert va_is_post_layout(VIEWS / "dtb_dco.va"), "the committed .va is meant to carry post-layout tables"
    return model_agreement(V)          # the committed .va, compiled into build/, run through OSDI


def test_model_frequency_agrees_with_tran_over_all_coarse_codes(post_rows, committed_agreement):
    """The committed .va against the transistor level it was made from. Post-layout tables: against the
    extracted tile's .tran rows of the post-layout check in this run's build root - every coarse code after a
    full `check --post-layout`, the codes of the short one otherwise (every coarse code, check.dnl_codes, and both
    band ends at tt)."""
    from digitunebank.views.run import A_TOL_REL, F_TOL_REL
    from digitunebank.views.post import post_coarse_line
    ag = committed_agreement
    nc, nm = V["tuning_dac"]["coarse_units"], V["tuning_dac"]["medium_cells"]
    codes = [tuple(r["code"]) for r in ag["rows"]]
    assert {k for k in post_rows if k[1:] == (0, 31) or k == (nc, nm, 31)} <= set(codes), codes   # none dropped
    assert (nc, nm, 31) in codes and (0, 0, 31) in codes      # both band ends
    if post_coarse_line(V) is None:
        assert len(codes) >= 5, codes
    else:
        assert len(codes) == nc + 2, codes
    bad = [(r["code"], r["err_rel"]) for r in ag["rows"] if abs(r["err_rel"]) > F_TOL_REL]
    assert not bad, bad
    for r in ag["rows"]:
        assert r["amp_tran"] is not None and r["idd_tran"] is not None, r
        assert abs(r["amp_model"] / r["amp_tran"] - 1) <= A_TOL_REL, r
        assert abs(r["idd_model"] / r["idd_tran"] - 1) <= A_TOL_REL, r


def test_committed_coarse_line_is_this_layouts_tran(committed_agreement):
    """Provenance of the committed tables, as far as this run can reach: at the coarse-line table points (medium 0,
    tail 31) the post-layout check ran, the committed model gives this run's extracted-tile .tran to the print
    resolution (the same deck and layout as the full check the tables came from; measured: 0 steps off at coarse
    0, 3, 4, 5). A layout or bench change that moves the frequency more than that shows here."""
    rows = [r for r in committed_agreement["rows"] if r["code"][1:] == (0, 31)]
    assert len(rows) >= 3, committed_agreement["rows"]
    off = [(r["code"], r["f_model"], r["f_tran"]) for r in rows
           if abs(r["f_model"] - r["f_tran"]) > print_step(r["f_tran"])]
    assert not off, f"the committed .va's coarse line is not this layout's .tran (regenerate: `make`): {off}"


@pytest.fixture(scope="module")
def suite_sweep():
    """The project's own pre-layout sweep (views/sweep.run_sweep, tt, bit mixing, error model), run by the suite
    into this run's build root on the short point set (sweep.check_sweep_points: 19 .tran of the 39, the three
    off-line check codes kept, none of them in the tables). Measured: 652 s of ngspice CPU for the 19 (34 s
    each); wall at DTB_JOBS=2 328 s (fresh root, machine half busy) to 480 s (load ~9 on 8 cores); the full 39
    would be about twice that."""
    from digitunebank.views.sweep import check_sweep_points, load_sweep, run_sweep
    path = run_sweep(V, build_dir(V) / "views" / "test_sweep" / "sweep_pre.json", points=check_sweep_points(V))
    d = load_sweep(path)
    failed = [(r["kind"], r["coarse"], r["medium"], r["tail"], r["error"]) for r in d["points"] if r.get("error")]
    assert not failed, f"sweep runs failed: {failed}"
    return dict(path=path, doc=d)


def _key(r):
    return (r["coarse"], r["medium"], r["tail"])


def test_suite_sweep_keeps_the_check_codes_out_of_the_tables(suite_sweep):
    from digitunebank.views.sweep import oscillates, sweep_points
    from digitunebank.views.veriloga import model_tables
    d = suite_sweep["doc"]
    checks = [p[1:] for p in sweep_points(V) if p[0] == "check"]
    assert sorted(_key(r) for r in d["points"] if r["kind"] == "check") == sorted(checks)
    assert all(oscillates(r) for r in d["points"] if r["kind"] == "check"), d["points"]
    assert not {_key(r) for r in d["points"] if r["kind"] != "check"} & set(checks)
    assert model_tables(dict(d, points=[r for r in d["points"] if r["kind"] != "check"])) == model_tables(d)


def test_va_regenerates_from_the_suite_sweep(suite_sweep, tmp_path):
    """write_va is a function of the sweep file: twice from it gives the same text."""
    from digitunebank.views.veriloga import write_va
    a = write_va(V, suite_sweep["path"], tmp_path / "a" / "dtb_dco.va").read_text()
    b = write_va(V, suite_sweep["path"], tmp_path / "b" / "dtb_dco.va").read_text()
    assert a == b
    assert "sweep_pre.json" in a.split("\n")[1]


def test_model_equations_follow_the_tables(suite_sweep):
    """Python form of the model (predict) on the suite's sweep: exact at the table points, within F_TOL_OFF at
    the off-line check codes (the separable model's error there: docs/views.md; a wrong table moves it far
    beyond)."""
    from digitunebank.views.run import F_TOL_OFF
    from digitunebank.views.sweep import oscillates
    from digitunebank.views.veriloga import model_tables, predict
    d = suite_sweep["doc"]
    t = model_tables(d)
    seen = []
    for r in d["points"]:                     # every point measured on the same netlist
        if oscillates(r):
            err = predict(t, r["coarse"], r["medium"], r["tail"])["f"] / r["f"] - 1
            assert abs(err) <= (F_TOL_OFF if r["kind"] == "check" else 1e-9), (r, err)
            seen.append(r["kind"])
    assert seen.count("check") == 3 and seen.count("coarse") == len([r for r in d["points"] if r["kind"] == "coarse"])


def test_suite_va_through_osdi_agrees_with_its_sweep(suite_sweep, tmp_path):
    """The .va written from the suite's sweep, compiled by openvaf and run in ngspice through OSDI, against that
    sweep's own .tran: within the benches' print resolution at the table points, within F_TOL_OFF at the
    off-line check codes; amplitude and supply current within A_TOL_REL everywhere."""
    from digitunebank.views.run import A_TOL_REL, F_TOL_OFF
    from digitunebank.views.sweep import oscillates
    from digitunebank.views.veriloga import compile_va, run_model, write_va
    va = write_va(V, suite_sweep["path"], tmp_path / "dtb_dco.va")
    osdi = compile_va(va, tmp_path / "dtb_dco.osdi")
    pts = [r for r in suite_sweep["doc"]["points"] if oscillates(r)]
    got = {_key(m): m for m in run_model(V, [_key(r) for r in pts], osdi, tmp_path / "bench")}
    errs = {}
    for r in pts:
        m = got[_key(r)]
        err = m["f"] / r["f"] - 1
        errs[(r["kind"],) + _key(r)] = err
        if r["kind"] == "check":
            assert abs(err) <= F_TOL_OFF, (r, m, err)
        else:
            assert abs(m["f"] - r["f"]) <= print_step(r["f"]), (r, m, err)
        assert abs(m["amp"] / r["amp"] - 1) <= A_TOL_REL and abs(m["idd"] / r["idd"] - 1) <= A_TOL_REL, (r, m)
    print("model vs sweep .tran, ppm:", {k: round(e * 1e6, 2) for k, e in errs.items()})
    assert len(errs) == len(pts) and sum(k[0] == "check" for k in errs) == 3
    # planted: the coarse-4 table point 3 print steps high (+12 ppm) - the model there is that far from the .tran
    import copy
    import json
    bad = copy.deepcopy(suite_sweep["doc"])
    row = next(r for r in bad["points"] if r["kind"] == "coarse" and r["coarse"] == 4)
    f0 = row["f"]
    row["f"] = f0 + 3 * print_step(f0)
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "sweep_pre.json").write_text(json.dumps(bad))
    va = write_va(V, tmp_path / "bad" / "sweep_pre.json", tmp_path / "bad" / "dtb_dco.va")
    m = run_model(V, [_key(row)], compile_va(va, tmp_path / "bad" / "dtb_dco.osdi"), tmp_path / "bad")[0]
    assert abs(m["f"] - f0) > print_step(f0), (m, f0)


# the committed .va's tables need the post-layout sweep (a full `make`); what the suite proves of it: its text is,
# token for token, what the current generator writes for the tables it holds (read back from it), and its form
# (header, pins, declarations, equations) is that of the generator's output from the suite's own sweep
_PWL_MID = re.compile(r"^(\s*else if \((\w+) <= \S+\) (\w+) = (\S+) \+ \()(\S+)(\) \* .*)$", re.M)


def _int_or_float(s: str):   # codes print as integers (str() in the comments)
    return int(float(s)) if float(s).is_integer() else float(s)


def _pwl_back(text: str, out: str):
    """xs, ys of the piecewise-linear table that _pwl wrote into `out` (values as printed)."""
    one = re.search(rf"^    {out} = (\S+);$", text, re.M)
    if one:
        return [0], [float(one.group(1))]
    x0, y0 = re.search(rf"^    if \(\w+ <= (\S+)\) {out} = (\S+);$", text, re.M).groups()
    mids = re.findall(rf"^    else if \(\w+ <= (\S+)\) {out} = (\S+) \+ \(\S+\) \* ", text, re.M)
    last = re.search(rf"^    else {out} = (\S+);$", text, re.M).group(1)
    xs = [_int_or_float(x) for x in [x0] + [x for x, _ in mids]]
    ys = [float(y) for _, y in mids] + [float(last)]
    assert float(y0) == ys[0], out
    return xs, ys


def _tables_of_va(text: str):
    """The model tables (model_tables' form) and the source name a generated .va holds."""
    name, source, corner = re.search(r"^// tables from: (\S+)  \((.*), corner (\S+)\)$", text, re.M).groups()
    t = dict(ref=int(re.search(r"\(medium line at coarse (\d+)\)", text).group(1)), source=source, corner=corner)
    t["medium_x"], t["medium_frac"] = _pwl_back(text, "mfr")
    for q, o in (("y", "yc"), ("amp", "ampc"), ("idd", "iddc"), ("vcm", "vcmc")):
        t["coarse_x"], t[f"coarse_{q}"] = _pwl_back(text, o)
    t["tail_lines"] = {}
    for k in re.findall(r"// tail line at coarse (\d+), ", text):
        line = t["tail_lines"][int(k)] = {}
        for q, o in (("rf", "rf"), ("ra", "ra"), ("idd", "it"), ("dvcm", "dv")):
            line["x"], line[q] = _pwl_back(text, f"{o}_{k}")
        line["osc"] = [ra != 0 for ra in line["ra"]]     # model_tables: amplitude ratio 0 where it did not oscillate
    return t, name


def _mask_slopes(text: str) -> str:
    return _PWL_MID.sub(lambda m: m.group(1) + "DY" + m.group(6), text)


def _not_regenerated(text: str) -> list:
    """What keeps a .va from being the current generator's output for the tables it holds: [] when it is."""
    from digitunebank.views.veriloga import tables_va
    try:
        t, name = _tables_of_va(text)
    except (AttributeError, AssertionError, ValueError) as exc:
        return [f"tables not readable: {exc!r}"]
    again = tables_va(V, t, name)
    # the slope of each segment is printed from full-precision values: only it may differ, in its last digits
    probs = [f"line {i + 1}: {x!r} != {y!r}" for i, (x, y) in
             enumerate(zip(_mask_slopes(text).splitlines(), _mask_slopes(again).splitlines())) if x != y]
    if len(text.splitlines()) != len(again.splitlines()):
        probs.append(f"{len(text.splitlines())} lines, the generator writes {len(again.splitlines())}")
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        m = _PWL_MID.match(ln)
        if m:
            y0, dy = float(m.group(4)), float(m.group(5))
            y1 = float(re.search(r"= (\S+)(?: \+|;)", lines[i + 1]).group(1))   # the next segment's start, or the end
            if abs(dy - (y1 - y0)) > 1.5e-9 * max(abs(y0), abs(y1)):
                probs.append(f"line {i + 1}: slope {dy!r} is not {y1!r} - {y0!r}")
    return probs


def test_committed_va_is_the_generators_output_for_its_tables():
    text = (VIEWS / "dtb_dco.va").read_text()
    t, name = _tables_of_va(text)
    assert name == "build/dco2g4/views/sweep_post.json" and len(t["tail_lines"]) == 3
    assert sum(len(ln["x"]) for ln in t["tail_lines"].values()) + len(t["coarse_x"]) + len(t["medium_x"]) > 30
    assert _not_regenerated(text) == []
    # planted: an equation edited by hand, a table's end value moved by 1 ppm without its slope, a tail code
    # dropped from the comment that says where the model oscillates
    end = re.search(r"^    else yc = (\S+);$", text, re.M).group(0)
    moved = end.replace(end.split()[-1], f"{float(end.split()[-1][:-1]) * (1 + 1e-6):.10g};")
    for old, new in (("f = rf / sqrt(yc);", "f = 1.0001 * rf / sqrt(yc);"), (end, moved),
                     ("oscillates at tail 4, ", "oscillates at tail ")):
        assert old in text and old != new, old
        assert _not_regenerated(text.replace(old, new, 1)), (old, new)


def _form(text: str) -> list:
    """A generated .va without its tables: table lines dropped, numbers masked, the source named generically."""
    text = re.sub(r"^// tables from: \S+  \(.*, corner (\S+)\)$", r"// tables from: FILE  (SOURCE, corner \1)",
                  text, flags=re.M)
    keep = [ln for ln in text.splitlines() if not re.match(r"\s*(if \(|else )", ln)]
    return [re.sub(r"\d+(\.\d+)?(e[-+]?\d+)?(, \d+)*", "#", ln) for ln in keep]


def test_committed_va_has_the_form_of_the_generators_output(suite_sweep, tmp_path):
    from digitunebank.views.veriloga import write_va
    ours = write_va(V, suite_sweep["path"], tmp_path / "dtb_dco.va").read_text()
    committed = (VIEWS / "dtb_dco.va").read_text()
    assert _form(ours) == _form(committed)
    assert ours.split("\n")[0] == committed.split("\n")[0]     # the cell and the variant
    assert re.search(r"module dtb_dco\((.*?)\);", ours, re.S).group(1) == \
        re.search(r"module dtb_dco\((.*?)\);", committed, re.S).group(1)


def test_va_pins_and_tables_generated():
    text = (VIEWS / "dtb_dco.va").read_text()
    m = re.search(r"module dtb_dco\((.*?)\);", text, re.S)
    assert [p.strip() for p in m.group(1).split(",")] == top_pins()
    assert "generated by digitunebank views" in text and "tables from:" in text
    assert "/work" not in text and "/tmp" not in text


# ------------------------------------------------------------------------------------------------ xschem
def test_symbol_pins_match_top():
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+) pinnumber=(\d+)\}", (VIEWS / "dtb_dco.sym").read_text(), re.M)
    assert [p[0] for p in sorted(pins, key=lambda p: int(p[2]))] == top_pins()
    assert dict((p[0], p[1]) for p in pins)["outp"] == "out"


def test_xschem_netlists_bench_with_the_symbol(tmp_path):
    from digitunebank.views.symbol import netlist_bench
    net = netlist_bench(ROOT / "tests" / "cases" / "dtb_dco_tb.sch", VIEWS, tmp_path).read_text()
    inst = re.search(r"^xdco1 (.*?)$", net.replace("\n+", " "), re.M)
    assert inst, net
    assert inst.group(1).split() == top_pins() + ["dtb_dco"]
    assert ".subckt dtb_dco " not in net        # the symbol does not emit an empty subcircuit


def test_post_sweep_takes_every_table_point_from_the_extracted_tile():
    """post_sweep (synthetic inputs, no simulation): the coarse line is the post-layout check's, every other
    point (medium, tail, off-line) the extracted tile's .tran from the views cache; only the common mode is the
    pre-layout sweep's. A cache of another layout is not used."""
    import copy
    import json
    from digitunebank.postlayout import F_GUESS
    from digitunebank.views.post import cached_post_points, layout_sha, post_sweep
    from digitunebank.views.sweep import sweep_points
    v = copy.deepcopy(V)
    v["name"] = "dco2g4_test_post_sweep"
    shutil.rmtree(build_dir(v))
    d = build_dir(v)
    (d / "views").mkdir()
    (d / "check_post").mkdir()
    pts = sweep_points(v)

    def row(kind, c, m, t, f, tag):
        return dict(kind=kind, coarse=c, medium=m, tail=t, f=f, amp=0.5 + tag, idd=1e-3 * (1 + tag),
                    vcm=1.0 + tag, amp_end=0.5 + tag)
    pre = [row(k, c, m, t, 2.5e9 - 1e7 * c - 1e6 * m + 1e5 * t, 0.0) for k, c, m, t in pts]
    (d / "views" / "sweep_pre.json").write_text(json.dumps(dict(corner="tt_27_1v80", source="pre", points=pre)))
    band = [dict(coarse=c, medium=0, tail=31, f=2.4e9 - 2e7 * c, amp=0.9, idd=3e-3)
            for c in range(v["tuning_dac"]["coarse_units"] + 1)]
    (d / "check_post" / "measured.json").write_text(json.dumps({"raw": {"band_tt_27_1v80": band}}))
    post = [row(k, c, m, t, 2.3e9 + 1e5 * t - 1e6 * m - 2e7 * c, 0.2) for k, c, m, t in pts if k != "coarse"]
    cache = d / "views" / "sweep_post_tran.json"
    cache.write_text(json.dumps(dict(netlist_sha=layout_sha(v), f_guess=F_GUESS, points=post)))
    got = json.loads(post_sweep(v, d / "views" / "sweep_pre.json", log=lambda *a: None).read_text())["points"]
    want = {(r["coarse"], r["medium"], r["tail"]): r for r in post}
    for r in got:
        key = (r["coarse"], r["medium"], r["tail"])
        if r["kind"] == "coarse":
            assert (r["f"], r["amp"]) == (band[r["coarse"]]["f"], 0.9), r
        else:
            assert (r["f"], r["amp"], r["idd"]) == (want[key]["f"], 0.7, want[key]["idd"]), r
        assert r["vcm"] == 1.0, r
    keys = list(want)
    assert cached_post_points(v, keys) is not None
    # a run that failed is never reused, nor a cache of another layout (the key moves with the tile's .mag)
    bad = json.loads(cache.read_text())
    bad["points"][0]["error"] = "ngspice exit 1"
    cache.write_text(json.dumps(bad))
    assert cached_post_points(v, keys) is None
    cache.write_text(json.dumps(dict(netlist_sha=layout_sha(v), f_guess=F_GUESS, points=post)))
    (d / "tile").mkdir()
    (d / "tile" / "dtb_dco.mag").write_text("magic\ntech sky130A\n")
    assert cached_post_points(v, keys) is None
    shutil.rmtree(d)
