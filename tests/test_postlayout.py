"""PEX and the short post-layout check (issue 6 item 5, issue 8 item 3, issue 14 item 3).

The extraction must really stand in for the schematic: the extracted tile carries the spiral model once at
nodes of the tank nets, and every deck a post-layout figure is read from runs the extracted layout at its spec
corner (read back from the decks the short check wrote), so a substitution that silently falls back to the
schematic, or a deck of another corner, fails here. The short check runs once (module fixture); each row it
reports must pass unless spec/unmet.yaml lists it (id post_short_<row>_<corner>)."""
import contextlib
import io
import json
import re

import pytest

from digitunebank import netlist
from digitunebank.check import row_folders
from digitunebank.deckread import hold_decks, logged, read_deck
from digitunebank.netlists import write_dco
from digitunebank.pex import SPIRAL_NETS, pex_tile
from digitunebank.postlayout import DECKS, ROW_BENCH, corner_plan, run_check_post
from digitunebank.spec import load_spec
from digitunebank.unmet import hold
from digitunebank.variant import build_dir

ROW = re.compile(r"^(\S+)\s+(\S+)\s+.*\s(PASS|FAIL)\s")


@pytest.fixture(scope="module")
def tile(v):
    return pex_tile(v)


@pytest.fixture(scope="module")
def short(v):
    """run_check_post(v, short=True) once: {rc, out (what it printed), raw (its measured.json raw)}."""
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = run_check_post(v, short=True)
    raw = json.loads((build_dir(v) / "check_post" / "measured.json").read_text())["raw"]
    return {"rc": rc, "out": buf.getvalue(), "raw": raw}


def test_extracted_tile_carries_the_spiral_model_once(tile):
    body = tile["rc"].read_text()
    assert body.count("dtb_spiral\n") == 1 and "Xspiral spiral_a spiral_b spiral_ct vss dtb_spiral" in body
    leads = [ln.split() for ln in body.splitlines() if ln.startswith("Rlead_")]
    assert len(leads) == 3
    for name, node, _, r in leads:
        assert node.split(".")[0] == SPIRAL_NETS[name.split("_")[1]]   # attached on the pin's own net
        assert 0 < float(r) < 10
    assert {"outp", "outn", "vdd", "vss", "itail4", "cb31", "mb3"} <= set(tile["ports"])
    assert tile["n"][0] > 600 and tile["n"][1] > 500 and tile["n"][2] > 1000   # devices, R, C


def test_post_layout_netlist_replaces_the_schematic(v, tile, tmp_path):
    netlist.post_layout({"__top__": tile})
    try:
        net, _, name = write_dco(v, tmp_path / "post")
    finally:
        netlist.post_layout(None)
    pre, _, _ = write_dco(v, tmp_path / "pre")
    assert "dtb_dco_rc" in net.read_text() and "Xrc " in net.read_text()
    assert "dtb_dco_rc" not in pre.read_text()


def test_short_post_layout_check(short, closing, short_title):
    """Every row the short check reports passes, or is listed in spec/unmet.yaml as post_short_<row>_<corner>."""
    out = short["out"]
    print(out)
    rows = closing(short_title("post-layout", short["raw"]["plan"], "extracted tile; pre beside it"), out)
    assert len(rows) >= 8
    verdict = {ROW.match(ln).group(1, 2): (ROW.match(ln).group(3) == "PASS", ln) for ln in rows}
    assert set(verdict) == {(r, c) for r, cs in corner_plan(short=True).items() for c in cs}
    for (row, c), (ok, ln) in verdict.items():
        hold(f"post_short_{row}_{c}", ok, " ".join(ln.split()))
    assert (short["rc"] == 0) == all(ok for ok, _ in verdict.values()), out
    raw = short["raw"]
    for c in corner_plan(short=True)["startup_margin"]:
        assert raw[f"margin_{c}"]["f0"] > 0 and raw["margin_pre_f0"][c] > 0, c


def test_short_post_form_runs_every_coarse_code_and_the_startup_transient(short, v):
    """The post-layout short step DNL at each of its corners is taken over its codes (check.dnl_codes: every coarse
    code, tests/test_dnl_forms.py); the start-up transient on the extracted tile ran at both ss corners of
    startup_margin, oscillated, and its decks are among the row's."""
    from digitunebank.check import STARTUP_TRAN, dnl_codes
    raw = short["raw"]
    for c in corner_plan(short=True)["coarse_step_dnl"]:
        assert raw[f"dnl_{c}_mix"]["codes"] == dnl_codes(v, short=True, post=True), c
    for c in STARTUP_TRAN:
        st = raw[f"startup_{c}"]
        assert st["oscillates"] and st["corner"] == c, (c, st)
        assert any(d.startswith("check_post/startup/") and k == "extracted"
                   for d, k in raw["decks"]["startup_margin"][c]), c


def test_post_layout_decks_run_the_extracted_layout_at_their_corner(short, v):
    """Every post-layout figure's decks include the extracted block under test (the tile, or the extracted tail
    DAC) and ran its corner's section, .temp and supply from the kit's library; the pair's gm (start-up margin)
    is a device .op of the same corner. The pre-layout margin beside it ran the schematic."""
    raw, spec = short["raw"], load_spec()
    decks = raw["decks"]
    assert raw["plan"] == corner_plan(short=True) and set(decks) == set(raw["plan"])
    assert decks["tile_area"] == {"layout": []}     # the bounding box of the layout: no deck, said so here
    problems = hold_decks(build_dir(v), decks, spec, row_folders(ROW_BENCH, DECKS))
    pre = {"startup_margin": raw["decks_margin_pre"]}
    problems += hold_decks(build_dir(v), pre, spec, {"startup_margin": [f for f, _ in DECKS["margin_pre"]]})
    assert problems == [], "\n".join(problems)
    extracted = {d for per in decks.values() for ds in per.values() for d, k in ds if k == "extracted"}
    assert len(extracted) >= 41, extracted   # band 3x2, step DNL 3x9 codes, tail DAC 3, margin 3, start-up 2
    for d in extracted:   # the block the figure is read from is the extracted one, by name
        deck = read_deck(build_dir(v) / d)
        assert deck.dut and set(deck.dut) <= set(deck.extracted), (d, deck.dut, deck.extracted)
        rc = {x.removesuffix("_rc") for x in deck.rc}
        assert "dtb_tail_dac" in rc if "/tail/" in d else "dtb_dco" in rc, (d, deck.rc)


def test_post_layout_decks_ran_the_spec_pairs_extraction(short, v):
    """The pairs corner -> extraction style the short check's decks ran (read from the extracted netlist each deck
    includes: pex's first line names the style Magic took) are the pairs spec/dco.yaml lists, at every corner the
    check measured on extracted layout; the tile was extracted under each interconnect corner its plan needs (five),
    the tail DAC under nominal only (its short-form corners are device corners)."""
    from digitunebank.corners import INTERCONNECT
    from digitunebank.postlayout import extraction_plan
    from digitunebank.spec import interconnect_pairs
    raw, pairs = short["raw"], interconnect_pairs(load_spec())
    ran = {}
    for per in raw["decks"].values():
        for c, ds in per.items():
            for d, kind in ds:
                if kind == "extracted":
                    deck = read_deck(build_dir(v) / d)
                    assert deck.styles and len(deck.styles) == len(deck.rc), (d, deck.styles, deck.rc)
                    ran.setdefault(c, set()).update(st for _, st in deck.styles)
    want = {c: {INTERCONNECT[pairs[c]]} for c in ran}
    assert ran == want, (ran, want)
    assert {pairs[c] for c in ran} == set(INTERCONNECT), ran        # all five interconnect corners ran
    assert raw["interconnect"] == {c: pairs[c] for c in raw["interconnect"]}
    got = {ic: sorted(t) for ic, t in raw["extraction"].items()}
    assert got == {ic: sorted(k) for ic, k in extraction_plan(short=True).items()}, got
    for ic, t in raw["extraction"].items():
        assert all(x["style"] == INTERCONNECT[ic] and x["seconds"] > 0 for x in t.values()), (ic, t)


def test_each_post_figure_is_its_own_corners_deck_output(short, v):
    """Each value the post-layout check used is the one printed by the extracted deck of its own corner."""
    raw, root = short["raw"], build_dir(v)
    code = re.compile(r"coarse (\d+) medium (\d+) tail (\d+)")
    for c, ds in raw["decks"]["tuning_range"].items():
        got = {tuple(map(int, code.search((root / d).read_text()).groups())): logged(root / d)["f"] for d, _ in ds}
        assert len(ds) == 2 and got == {(x["coarse"], x["medium"], x["tail"]): x["f"] for x in raw[f"band_{c}"]}, c
    for c, ds in raw["decks"]["coarse_step_dnl"].items():
        got = {int(code.search((root / d).read_text()).group(1)): logged(root / d)["f"] for d, _ in ds}
        assert got == dict(zip(raw[f"dnl_{c}_mix"]["codes"], raw[f"dnl_{c}_mix"]["f"])), c
    for c, ds in raw["decks"]["tail_dac_dnl"].items():
        (d, _), = ds
        assert [logged(root / d)[f"i_{k}"] for k in range(32)] == raw[f"tail_{c}"]["currents"], c
    for c, ds in raw["decks"]["startup_margin"].items():
        (d, _), = [x for x in ds if "/margin/" in x[0]]
        (p, _), = [x for x in ds if "/pair/" in x[0]]
        out, gm, m = logged(root / d), logged(root / p)["gm"], raw[f"margin_{c}"]
        assert (out["f0"], out["gnet"]) == (m["f0"], m["gnet"]), c
        assert m["margin"] == pytest.approx((gm / 2) / (out["gnet"] + gm / 2), rel=1e-12), c   # gm of this corner


def test_post_check_holds_the_tile_to_the_simulated_schematic(short):
    """The short check above ran hold_lvs on the tile it extracted: a match (else it would have stopped)."""
    assert short["raw"]["lvs"]["match"] is True, short["raw"]["lvs"]


@pytest.mark.fault("pair_wide")
def test_post_check_refuses_a_tile_that_is_not_the_simulated_schematic(tmp_path):
    """On a copy whose simulated pair is 1.25x wider than the drawn one (tests/faults/pair_wide.patch), the
    post-layout check's LVS of the tile it extracts fails, so no post-layout figure (the start-up margin takes the
    schematic pair's gm) stands on a layout that is not the schematic."""
    import faultpatch
    copy = faultpatch.copy_project(tmp_path / "copy")
    faultpatch.apply("pair_wide", copy)
    got = faultpatch.run_python(copy, """
        from digitunebank import postlayout
        from digitunebank.layout.tile import layout_tile
        from digitunebank.ngspice import SimError
        from digitunebank.variant import build_dir, load_variant
        v = load_variant("dco2g4")
        layout_tile(v, build_dir(v) / "tile")
        try:
            postlayout.hold_lvs(v, build_dir(v) / "check_post", log=lambda *a: None)
            result = {"refused": False}
        except SimError as exc:
            result = {"refused": True, "why": str(exc)}
    """, tmp_path / "build", jobs=2)
    assert got["refused"], got
    assert "not the schematic the benches simulate" in got["why"] and "property" in got["why"].lower(), got
