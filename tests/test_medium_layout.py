"""Medium unit cell layout: clean on both DRC decks and LVS; each planted fault caught by the check it
targets. All five layouts and their checks run in parallel once per session (~15 s on 8 cores)."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from digitunebank.cells.medium import medium_cell, params_from_variant
from digitunebank.layout.medium import layout_medium
from digitunebank.netlist import to_spice
from digitunebank.signoff import klayout_drc, lvs, magic_drc
from digitunebank.variant import build_dir, load_variant

CELL = "dtb_medium"
FAULTS = ["mis_size", "short", "open", "spacing"]



def _flow(v, fault):
    base = build_dir(v)
    tag = fault or "healthy"
    lay = base / "layout" if fault is None else base / "layout_faults" / tag  # files overwritten in place
    gds = layout_medium(v, lay, fault=fault)
    chk = base / "signoff" / "medium" / tag
    sch = to_spice(medium_cell(params_from_variant(v)))  # the healthy schematic, always
    return dict(magic=magic_drc(gds, CELL, chk / "magic_drc"), klayout=klayout_drc(gds, CELL, chk / "klayout_drc"),
                lvs=lvs(gds, CELL, sch, chk / "lvs"))


@pytest.fixture(scope="module")
def results():
    v = load_variant("dco2g4")
    runs = [None] + FAULTS
    with ThreadPoolExecutor(max_workers=len(runs)) as ex:
        return dict(zip(runs, ex.map(lambda f: _flow(v, f), runs)))


def test_healthy_clean(results):
    r = results[None]
    assert r["magic"]["errors"] == 0, r["magic"]
    assert r["klayout"]["errors"] == 0, r["klayout"]
    assert r["lvs"]["match"] and r["lvs"]["property_errors"] == 0 and not r["lvs"]["pin_mismatch"], r["lvs"]


def test_mis_size_caught_by_lvs(results):
    r = results["mis_size"]["lvs"]
    assert not r["match"] and r["property_errors"] > 0, r


@pytest.mark.parametrize("fault", ["short", "open"])
def test_connectivity_faults_caught_by_lvs(results, fault):
    r = results[fault]["lvs"]
    assert not r["match"] and r["reason"].startswith("netlists do not match"), r


def test_spacing_caught_by_both_drcs(results):
    r = results["spacing"]
    assert r["magic"]["by_rule"].get("met1.2", 0) > 0, r["magic"]
    assert r["klayout"]["by_rule"].get("m1.2", 0) > 0, r["klayout"]
