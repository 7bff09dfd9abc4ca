"""Coarse unit layout (four medium cells, four bit lines to the edge): clean on both DRC decks, LVS match against
its reference (layout/reference.py: cells/coarse.py with the simulated dtb_medium)."""

import pytest

from digitunebank.layout.coarse import CELL, layout_coarse
from digitunebank.layout.reference import reference
from digitunebank.signoff import klayout_drc, lvs, magic_drc
from digitunebank.variant import build_dir, load_variant



@pytest.fixture(scope="module")
def flow():
    v = load_variant("dco2g4")
    base = build_dir(v)
    gds = layout_coarse(v, base / "layout")
    chk = base / "signoff" / "coarse"
    sch = reference(v, "coarse")
    return dict(magic=magic_drc(gds, CELL, chk / "magic_drc"), klayout=klayout_drc(gds, CELL, chk / "klayout_drc", threads=2),
                lvs=lvs(gds, CELL, sch, chk / "lvs"))


def test_magic_drc_clean(flow):
    assert flow["magic"]["errors"] == 0, flow["magic"]


def test_klayout_drc_clean(flow):
    assert flow["klayout"]["errors"] == 0, flow["klayout"]


def test_lvs_match(flow):
    r = flow["lvs"]
    assert r["match"] and r["property_errors"] == 0 and not r["pin_mismatch"], r
