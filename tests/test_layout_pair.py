"""Cross-coupled pair layout (2 x m common-centroid checkerboard of guarded units): clean on both DRC decks
and LVS against its reference (layout/reference.py: the two nfets of the simulated dtb_core as dtb_pair)."""

import pytest

from digitunebank.layout.pair import CELL, layout_pair, pair_pattern, split_fingers
from digitunebank.layout.reference import reference
from digitunebank.signoff import klayout_drc, lvs, magic_drc
from digitunebank.variant import build_dir, load_variant


@pytest.fixture(scope="module")
def flow():
    v = load_variant("dco2g4")
    base = build_dir(v)
    gds = layout_pair(v, base / "layout")
    chk = base / "signoff" / "pair"
    return dict(magic=magic_drc(gds, CELL, chk / "magic_drc"), klayout=klayout_drc(gds, CELL, chk / "klayout_drc", threads=2),
                lvs=lvs(gds, CELL, reference(v, "pair"), chk / "lvs"))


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
