"""WHOLE-TILE SIGN-OFF (the same functions as `digitunebank drc|lvs dco2g4 --cell tile`).

dtb_dco (layout/tile.py): own spiral + pair + fixed tank MIM + tuning DAC (bit mixing on) + tail DAC +
decap MIM, rails and pins; density fill from layout/fill.py. The FILLED tile is clean on Magic drc(full),
the KLayout deck (feol/beol/offgrid) and the kit's density rules (Magic density style with the limits of
check_density.py, KLayout met_min_ca_density.lydrc); the unfilled tile fails density (so the check can
fail). No fill shape lies closer than 10 µm to the coil's metal (signoff/keepout.py, on the filled GDS; its gate
cases in tests/test_coil_keepout.py, the fault coil_keep_zero in tests/test_tile_faults.py).
LVS-clean against tile_reference(v) (layout/reference.py: the simulated DCO netlist with the listed
substitutions, the spiral in its LVS flavour) both unfilled (what PEX reads) and filled (fill floating);
bounding box within the spec row tile_area <= 0.5 mm2."""

import pytest

from digitunebank.layout.fill import LIMITS
from digitunebank.layout.run import tile_drc, tile_lvs
from digitunebank.layout.reference import tile_reference
from digitunebank.layout.tile import CELL, layout_tile, tile_size_um
from digitunebank.layout.tuning_dac import check_placement
from digitunebank.variant import build_dir, load_variant



@pytest.fixture(scope="module")
def flow():
    v = load_variant("dco2g4")
    base = build_dir(v)
    gds = layout_tile(v, base / "tile")
    chk = base / "signoff" / CELL
    sch = tile_reference(v)
    d = tile_drc(gds, tile_size_um(gds), chk, threads=2)
    return dict(v=v, gds=gds, chk=chk, sch=sch, lvs=tile_lvs(v, gds, chk), **d)


def test_area_within_spec(flow):
    w, h = tile_size_um(flow["gds"])
    assert w * h / 1e6 <= 0.5, (w, h)


def test_magic_drc_clean(flow):
    assert flow["magic"]["errors"] == 0, flow["magic"]


def test_klayout_drc_clean(flow):
    assert flow["klayout"]["errors"] == 0, flow["klayout"]


def test_density_clean_after_fill(flow):
    d = flow["density"]
    assert d["errors"] == 0, d
    for k, (lo, hi) in LIMITS.items():
        assert lo <= d["density"][k] <= hi, (k, d["density"][k])
    assert flow["fill"]["filled_gds"].name == f"{CELL}_filled.gds"
    assert flow["gds"].with_suffix(".mag").read_text().count("dtb_dco_fill") == 0   # PEX's .mag: unfilled


def test_coil_keepout_held(flow):
    """No fill shape on any layer closer than 10 µm in plan view to the coil's met3-met5 (signoff/keepout.py, read
    from the filled GDS); every fill layer is read (each one's closest distance is measured, at least 10 µm)."""
    from digitunebank.layout.fill import LAYERS
    from digitunebank.signoff.keepout import KEEP_UM
    k = flow["keepout"]
    assert k["errors"] == 0 and k["by_layer"] == {} and k["keep_um"] == KEEP_UM == 10.0, k
    fill_layers = {f"{fl[0]}/{fl[1]}" for _, fl, *_ in LAYERS.values()}
    assert set(k["layers"]) == fill_layers, k
    for key, r in k["layers"].items():
        assert r["shapes"] > 0 and r["inside"] == 0, (key, r)
        assert r["closest_um"] is not None and r["closest_um"] >= KEEP_UM, (key, r)


def test_density_fails_without_fill(flow):
    before = flow["density_before"]
    assert before["errors"] > 0 and before["by_rule"].get("m1.pd min 0.35") == 1, before


def test_lvs_match(flow):
    for k in ("unfilled", "filled"):
        r = flow["lvs"][k]
        assert r["match"] and r["property_errors"] == 0 and not r["pin_mismatch"], (k, r)
    assert flow["lvs"]["match"], flow["lvs"]   # includes the tuning DAC placement read-back


def test_schematic_has_top_pins(flow):
    head = flow["sch"].split(".SUBCKT dtb_dco", 1)[1].split("*", 1)[0]
    for pin in ["outp", "outn", "vdd", "vss", "cb0", "cb31", "mb0", "mb3", "itail0", "itail4"]:
        assert pin in head.split(), pin


def test_tuning_dac_placement_in_tile(flow):
    """LVS cannot tell which coarse bit drives which medium cell: read it back from the tile's extraction."""
    lay = flow["chk"] / "lvs" / f"{CELL}_lay.spice"
    assert check_placement(flow["v"], lay, flow["gds"].parent / "dtb_tuning_dac.gds", mixing=True) == []
