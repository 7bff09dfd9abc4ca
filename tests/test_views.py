"""Hand-over views of dtb_dco (issue 7): LEF read back against the GDS, the Verilog-A model against the
transistor-level .tran, the xschem symbol netlisted in a bench.

Runtime: LEF ~30 s (tile layout + Magic + OpenROAD + KLayout); model: openvaf + 9 OSDI runs (~5 s) plus the
transistor-level coarse line, taken from build/ (views sweep, or the check's measured.json) where present and
otherwise run (9 .tran, a few minutes on 2 cores); xschem ~1 s."""
import os
import re
import shutil
from pathlib import Path

import pytest

from digitunebank.variant import ROOT, build_dir, load_variant

V = load_variant("dco2g4")
VIEWS = ROOT / "views" / "dco2g4"
needs = lambda *tools: pytest.mark.skipif(   # noqa: E731
    not os.environ.get("PDK_ROOT") or not all(shutil.which(t) for t in tools),
    reason=f"needs PDK_ROOT and {', '.join(tools)}")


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


@needs("magic", "openroad", "klayout")
def test_lef_size_pins_positions_match_gds(lef):
    from digitunebank.views.lef import compare
    rb, g = lef["rb"], lef["gds"]
    assert rb["class"] == "BLOCK"
    assert compare(rb, g) == []
    assert abs(rb["size"][0] * rb["size"][1] / 1e6 - g["size"][0] * g["size"][1] / 1e6) < 1e-6
    assert sorted(rb["pins"]) == sorted(top_pins())


@needs("magic", "openroad", "klayout")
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


@needs("magic", "openroad", "klayout")
def test_lef_pin_directions(lef):
    pins = lef["rb"]["pins"]
    assert (pins["outp"]["dir"], pins["outn"]["dir"]) == ("OUTPUT", "OUTPUT")
    assert (pins["vdd"]["use"], pins["vss"]["use"]) == ("POWER", "GROUND")
    assert all(p["dir"] == "INPUT" for n, p in pins.items() if re.fullmatch(r"(cb|mb|itail)\d+", n))


@needs("magic", "openroad", "klayout")
def test_committed_lef_is_current(lef):
    assert (VIEWS / "dtb_dco.lef").read_text() == lef["path"].read_text(), \
        "views/dco2g4/dtb_dco.lef differs from the tile's LEF: run `digitunebank views dco2g4` and commit"


# ------------------------------------------------------------------------------------------------ Verilog-A
@needs("ngspice", "openvaf")
def test_model_frequency_agrees_with_tran_over_all_coarse_codes():
    """The committed .va against the transistor level it was made from. Post-layout tables: against the
    extracted tile's .tran rows in build/ - every coarse code after a full `check --post-layout` (make), the
    codes of the short one otherwise (make test runs it in test_postlayout: coarse 0, 3, 4, 5 at tt)."""
    from digitunebank.views.run import A_TOL_REL, F_TOL_REL, model_agreement
    from digitunebank.views.post import post_coarse_line
    ag = model_agreement(V)          # the committed .va, compiled into build/, run through OSDI
    nc, nm = V["tuning_dac"]["coarse_units"], V["tuning_dac"]["medium_cells"]
    codes = [tuple(r["code"]) for r in ag["rows"]]
    assert (nc, nm, 31) in codes and (0, 0, 31) in codes      # both band ends
    if ag["post_layout"] and post_coarse_line(V) is None:
        assert len(codes) >= 5, codes
    else:
        assert len(codes) == nc + 2, codes
    bad = [(r["code"], r["err_rel"]) for r in ag["rows"] if abs(r["err_rel"]) > F_TOL_REL]
    assert not bad, bad
    for r in ag["rows"]:
        if r["amp_tran"] is not None:
            assert abs(r["amp_model"] / r["amp_tran"] - 1) < A_TOL_REL, r
            assert abs(r["idd_model"] / r["idd_tran"] - 1) < A_TOL_REL, r


def _sweep_of_committed_va():
    from digitunebank.views.run import va_is_post_layout
    from digitunebank.views.sweep import default_sweep_path
    return default_sweep_path(V, "post" if va_is_post_layout(VIEWS / "dtb_dco.va") else "pre")


def test_va_pins_and_tables_generated():
    text = (VIEWS / "dtb_dco.va").read_text()
    m = re.search(r"module dtb_dco\((.*?)\);", text, re.S)
    assert [p.strip() for p in m.group(1).split(",")] == top_pins()
    assert "generated by digitunebank views" in text and "tables from:" in text
    assert "/work" not in text and "/tmp" not in text


def test_va_regenerates_from_cached_sweep():
    from digitunebank.views.veriloga import write_va
    sw = _sweep_of_committed_va()
    if not sw.exists():
        pytest.skip("no cached sweep in build/ (digitunebank views dco2g4 makes it)")
    out = write_va(V, sw, build_dir(V) / "views" / "test_va" / "dtb_dco.va")
    assert out.read_text() == (VIEWS / "dtb_dco.va").read_text()


def test_model_equations_follow_the_tables():
    """Python form of the model (predict) at the sweep's off-line check codes: the separable model's error
    there is what docs/views.md states; a wrong table would move it far beyond."""
    from digitunebank.views.run import F_TOL_OFF
    from digitunebank.views.sweep import load_sweep, oscillates
    from digitunebank.views.veriloga import model_tables, predict
    sw = _sweep_of_committed_va()
    if not sw.exists():
        pytest.skip("no cached sweep in build/")
    d = load_sweep(sw)
    t = model_tables(d)
    for r in d["points"]:                     # pre- or post-layout: every point measured on the same netlist
        if oscillates(r):
            err = predict(t, r["coarse"], r["medium"], r["tail"])["f"] / r["f"] - 1
            assert abs(err) <= (F_TOL_OFF if r["kind"] == "check" else 1e-9), (r, err)


# ------------------------------------------------------------------------------------------------ xschem
def test_symbol_pins_match_top():
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+) pinnumber=(\d+)\}", (VIEWS / "dtb_dco.sym").read_text(), re.M)
    assert [p[0] for p in sorted(pins, key=lambda p: int(p[2]))] == top_pins()
    assert dict((p[0], p[1]) for p in pins)["outp"] == "out"


@needs("xschem")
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
