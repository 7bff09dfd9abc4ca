"""Tuning DAC layout (coarse array from placement.coarse_array + medium bank), bit mixing on and off: clean on
both DRC decks, LVS match, and every array cell at the row/column and on the bit line the table gives (read
back from the .mag and the extracted netlist: LVS alone cannot tell interchangeable cells apart)."""

import pytest

from digitunebank.cells.tuning_dac import dac_name, params_from_variant
from digitunebank.layout.tuning_dac import check_placement, layout_tuning_dac
from digitunebank.layout.reference import reference
from digitunebank.signoff import klayout_drc, lvs, magic_drc
from digitunebank.variant import build_dir, load_variant



@pytest.fixture(scope="module", params=[True, False], ids=["mixing", "nomix"])
def flow(request):
    v = load_variant("dco2g4")
    mix = request.param
    p = params_from_variant(v, mixing=mix)
    top = dac_name(p)
    base = build_dir(v)
    gds = layout_tuning_dac(v, base / "layout", mixing=mix)
    chk = base / "signoff" / top
    r = dict(magic=magic_drc(gds, top, chk / "magic_drc"), klayout=klayout_drc(gds, top, chk / "klayout_drc", threads=2),
             lvs=lvs(gds, top, reference(v, "tuning_dac" if mix else "tuning_dac_nomix"), chk / "lvs"))
    r["placement"] = check_placement(v, chk / "lvs" / f"{top}_lay.spice", gds, mixing=mix)
    return r


def test_magic_drc_clean(flow):
    assert flow["magic"]["errors"] == 0, flow["magic"]


def test_klayout_drc_clean(flow):
    assert flow["klayout"]["errors"] == 0, flow["klayout"]


def test_lvs_match(flow):
    r = flow["lvs"]
    assert r["match"] and r["property_errors"] == 0 and not r["pin_mismatch"], r


def test_placement_follows_table(flow):
    assert flow["placement"] == [], flow["placement"]
