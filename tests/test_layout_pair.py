"""Cross-coupled pair layout (2 x m common-centroid checkerboard of guarded units): clean on both DRC decks
and LVS against its reference (layout/reference.py: the two nfets of the simulated dtb_core as dtb_pair).
The schematic the benches simulate with the pair 1.25x wider / half as wide (tests/faults/pair_wide.patch,
pair_half.patch: cells/core.py on a copy of the project, the layout unchanged) fails LVS on the pair's W there;
the copies run beside the healthy flow (tests/layoutfaults.py)."""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from digitunebank.layout.pair import CELL, layout_pair, pair_pattern, split_fingers
from digitunebank.layout.reference import reference
from digitunebank.signoff import klayout_drc, lvs, magic_drc
from digitunebank.variant import build_dir, load_variant
from layoutfaults import run_copies, verdict

SCALE = {"pair_wide": 1.25, "pair_half": 0.5}     # the patch's width factor in cells/core.py


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    with ThreadPoolExecutor(1) as ex:     # the patched copies (LVS only) run beside the healthy flow
        copies = ex.submit(run_copies, {f: ("lvs",) for f in SCALE}, "pair", tmp_path_factory.mktemp("pair_faults"))
        v = load_variant("dco2g4")
        base = build_dir(v)
        gds = layout_pair(v, base / "layout")
        chk = base / "signoff" / "pair"
        out = dict(magic=magic_drc(gds, CELL, chk / "magic_drc"),
                   klayout=klayout_drc(gds, CELL, chk / "klayout_drc", threads=2),
                   lvs=lvs(gds, CELL, reference(v, "pair"), chk / "lvs"))
        out["faults"] = copies.result()
    return out


def test_split_and_pattern():
    m, u = split_fingers(60)
    assert (m, u) == (6, 10)
    pat = pair_pattern(m)
    for side in "AB":   # common centroid in x and y
        pos = [(r, c) for r, row in enumerate(pat) for c, k in enumerate(row) if k == side]
        assert len(pos) == m
        assert sum(c for _, c in pos) * 2 == (m - 1) * m and sum(r for r, _ in pos) * 2 == m


def test_magic_drc_clean(flow):
    assert flow["magic"]["errors"] == 0, flow["magic"]


def test_klayout_drc_clean(flow):
    assert flow["klayout"]["errors"] == 0, flow["klayout"]


def test_lvs_match(flow):
    r = flow["lvs"]
    assert r["match"] and r["property_errors"] == 0 and not r["pin_mismatch"], r


@pytest.mark.parametrize("fault", [pytest.param(f, marks=pytest.mark.fault(f)) for f in SCALE])
def test_simulated_pair_resized_fails_lvs(flow, fault):
    """The copy's schematic pair (what its benches simulate) at SCALE x the drawn width: LVS of the unchanged
    layout fails on W alone (drawn 120 µm a side against the schematic's), the healthy pair passes."""
    h = flow["lvs"]
    assert h["match"] and h["property_errors"] == 0, h
    r = verdict(flow["faults"], fault)["lvs"]
    pv = load_variant("dco2g4")["pair"]
    w = pv["w"] * pv["nf"]
    assert not r["match"] and r["reason"] == "property errors", r
    assert any(re.search(rf"^w circuit1: {w:g}\s+circuit2: {w * SCALE[fault]:g}\b", d) for d in r["details"]), r
