"""Layout faults planted on the whole tile dtb_dco, each caught by the tile's own sign-off (layout/run.py
tile_drc / tile_lvs: fill, Magic + KLayout DRC and density on the filled tile, LVS on the unfilled and the filled
tile), which the healthy tile passes. Each fault is a patch of the layout generators (tests/faults/tile_*.patch)
applied to a copy of the project whose own code generates the whole tile and signs it off
(tests/layoutfaults.py); the healthy sign-off runs in-process beside the four copies.
  tile_mis_size  one of the six units of the pair's outp-side device left out -> LVS property error (W 5/6)
  tile_short     met5 bridge outp-outn at the tile edge                     -> LVS mismatch
  tile_open      the tail run (pair sources to tail DAC out) cut             -> LVS mismatch
  tile_spacing   met3 square 0.2 µm from the vss rail                         -> met3.2 on both DRC decks
  pair_wide      the simulated pair (cells/core.py) 1.25x wider, layout unchanged -> LVS property error (W)
  coil_keep_zero the fill's coil keep-out (layout/fill.py COIL_KEEP) 0 instead of 10 µm -> the coil keep-out
                 (signoff/keepout.py) on the filled tile, every fill layer; Magic, KLayout and density stay clean"""
import pytest

from digitunebank.variant import load_variant
from layoutfaults import lvs_clean, verdict, with_healthy

# patch -> the checks its test reads (connectivity faults: LVS only)
FAULTS = {"tile_mis_size": ("drc", "lvs"), "tile_short": ("lvs",), "tile_open": ("lvs",),
          "tile_spacing": ("drc", "lvs"), "pair_wide": ("lvs",), "coil_keep_zero": ("drc",)}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return with_healthy("tile", FAULTS, tmp_path_factory.mktemp("tile_faults"))


def _drc_clean(d):
    return d["magic"]["errors"] == 0 and d["klayout"]["errors"] == 0


@pytest.mark.fault("tile_mis_size")
def test_mis_size_caught_by_lvs(results):
    h = results[None]
    assert _drc_clean(h["drc"]) and lvs_clean(h["lvs"]["unfilled"]), h
    r = verdict(results, "tile_mis_size")
    assert _drc_clean(r["drc"]), r["drc"]
    assert not r["lvs"]["match"] and r["lvs"]["unfilled"]["property_errors"] > 0, r["lvs"]
    pv = load_variant("dco2g4")["pair"]
    w_sch = pv["w"] * pv["nf"]          # one unit of six left out: the layout device has 5/6 of the width
    assert any(f"circuit1: {w_sch * 5 / 6:g}" in d and f"circuit2: {w_sch:g}" in d
               for d in r["lvs"]["unfilled"]["details"]), r["lvs"]


@pytest.mark.parametrize("fault", [pytest.param(f, marks=pytest.mark.fault(f)) for f in ("tile_short", "tile_open")])
def test_connectivity_faults_caught_by_lvs(results, fault):
    for k in ("unfilled", "filled"):
        assert results[None]["lvs"][k]["match"], results[None]["lvs"][k]
    r = verdict(results, fault)["lvs"]
    for k in ("unfilled", "filled"):
        assert not r[k]["match"] and r[k]["reason"].startswith("netlists do not match"), r[k]


@pytest.mark.fault("tile_spacing")
def test_spacing_caught_by_both_drcs(results):
    h = results[None]["drc"]
    assert h["magic"]["by_rule"].get("met3.2", 0) == 0 and h["klayout"]["by_rule"].get("m3.2", 0) == 0, h
    r = verdict(results, "tile_spacing")
    assert r["drc"]["magic"]["by_rule"].get("met3.2", 0) > 0, r["drc"]["magic"]
    assert r["drc"]["klayout"]["by_rule"].get("m3.2", 0) > 0, r["drc"]["klayout"]
    assert r["lvs"]["match"], r["lvs"]   # floating: LVS-clean


@pytest.mark.fault("pair_wide")
def test_simulated_pair_wider_than_drawn_fails_tile_lvs(results):
    """The copy's schematic (cells/core.py, what its benches simulate) has the pair 1.25x wider, its layout is the
    healthy one: LVS of the unfilled and the filled tile fails on the pair's W (120 µm drawn, 150 in the
    schematic); the healthy tile passes."""
    for k in ("unfilled", "filled"):
        assert lvs_clean(results[None]["lvs"][k]), results[None]["lvs"][k]
    r = verdict(results, "pair_wide")["lvs"]
    pv = load_variant("dco2g4")["pair"]
    w = pv["w"] * pv["nf"]
    for k in ("unfilled", "filled"):
        assert not r[k]["match"] and r[k]["property_errors"] > 0, r[k]
        assert any(f"circuit1: {w:g}" in d and f"circuit2: {w * 1.25:g}" in d for d in r[k]["details"]), r[k]


@pytest.mark.fault("coil_keep_zero")
def test_fill_up_to_the_coil_caught_by_keepout(results):
    """The copy fills right up to the coil's metal: its tile is clean on both DRC decks and on density (what the
    sign-off held before issue 49), and the coil keep-out fails on every fill layer, naming it; the healthy tile
    passes the keep-out."""
    from digitunebank.layout.fill import LAYERS
    from digitunebank.signoff.keepout import KEEP_UM
    h = results[None]["drc"]
    assert h["keepout"]["errors"] == 0 and h["keepout"]["closest_um"] >= KEEP_UM, h["keepout"]
    r = verdict(results, "coil_keep_zero")["drc"]
    assert _drc_clean(r) and r["density"]["errors"] == 0, r
    k = r["keepout"]
    fill_layers = {f"{fl[0]}/{fl[1]}" for _, fl, *_ in LAYERS.values()}
    assert {key for key, x in k["layers"].items() if x["inside"] > 0} == fill_layers, k
    assert k["errors"] == sum(k["by_layer"].values()) > 0 and len(k["problems"]) == len(fill_layers), k
    assert k["closest_um"] < KEEP_UM, k
