"""Layout faults planted on the whole tile dtb_dco, each caught by the tile's own sign-off
(layout/run.py tile_drc / tile_lvs: fill, Magic + KLayout DRC and density on the filled tile, LVS on the
unfilled and the filled tile). Faults are Tcl edits of a copy of the generated tile (layout/tile.py
plant_tile_fault), not re-generations; the same faults from the CLI:
`digitunebank lvs dco2g4 --cell tile --fault tile_short` (exit 1 when caught).
  tile_mis_size  one of the six units of the pair's outp-side device removed -> LVS property error (W)
  tile_short     met5 bridge outp-outn at the tile edge                  -> LVS mismatch
  tile_open      the tail run (pair sources to tail DAC out) cut          -> LVS mismatch
  tile_spacing   met3 square 0.2 µm from the vss rail                      -> met3.2 on both DRC decks"""
from concurrent.futures import ThreadPoolExecutor

import pytest

from digitunebank.layout.run import tile_drc, tile_lvs
from digitunebank.layout.tile import CELL, TILE_FAULTS, layout_tile, plant_tile_fault, tile_size_um
from digitunebank.variant import build_dir, load_variant



def _run(v, fault):
    base = build_dir(v)
    gds = plant_tile_fault(base / "tile_faults" / "healthy_src", fault, base / "tile_faults" / fault)
    chk = base / "signoff" / CELL / "faults" / fault
    return dict(drc=tile_drc(gds, tile_size_um(gds), chk, threads=1), lvs=tile_lvs(v, gds, chk))


@pytest.fixture(scope="module")
def results():
    v = load_variant("dco2g4")
    layout_tile(v, build_dir(v) / "tile_faults" / "healthy_src")   # own copy: other tests may rebuild tile/
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(TILE_FAULTS, ex.map(lambda f: _run(v, f), TILE_FAULTS)))


def test_mis_size_caught_by_lvs(results):
    r = results["tile_mis_size"]
    assert r["drc"]["magic"]["errors"] == 0 and r["drc"]["klayout"]["errors"] == 0, r["drc"]
    assert not r["lvs"]["match"] and r["lvs"]["unfilled"]["property_errors"] > 0, r["lvs"]
    pv = load_variant("dco2g4")["pair"]
    w_sch = pv["w"] * pv["nf"]          # one unit of six removed: the layout device has 5/6 of the width
    assert any(f"circuit1: {w_sch * 5 / 6:g}" in d and f"circuit2: {w_sch:g}" in d
               for d in r["lvs"]["unfilled"]["details"]), r["lvs"]


@pytest.mark.parametrize("fault", ["tile_short", "tile_open"])
def test_connectivity_faults_caught_by_lvs(results, fault):
    r = results[fault]["lvs"]
    for k in ("unfilled", "filled"):
        assert not r[k]["match"] and r[k]["reason"].startswith("netlists do not match"), r[k]


def test_spacing_caught_by_both_drcs(results):
    r = results["tile_spacing"]["drc"]
    assert r["magic"]["by_rule"].get("met3.2", 0) > 0, r["magic"]
    assert r["klayout"]["by_rule"].get("m3.2", 0) > 0, r["klayout"]
    assert results["tile_spacing"]["lvs"]["match"], results["tile_spacing"]["lvs"]   # floating: LVS-clean
