"""Own differential centre-tapped spiral `dtb_spiral` (layout/spiral.py): clean on Magic drc(full) and the
KLayout deck (feol/beol/offgrid), LVS-clean against the LVS flavour (cells/spiral.py: a chain of res_generic_m5, one per turn half, of the
rm5-marked W/L, a-ct and ct-b); a planted turn-to-turn short (tests/faults/spiral_short.patch, applied to a copy
of the project whose own code lays the coil out and runs LVS: tests/layoutfaults.py, alongside the healthy flow)
must fail LVS. Runs in ~15 s."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from digitunebank.analysis.spiral import from_variant
from digitunebank.layout.spiral import CELL, layout_spiral, marker_wl, plan
from digitunebank.layout.reference import reference
from digitunebank.signoff import klayout_drc, lvs, magic_drc
from digitunebank.variant import build_dir, load_variant
from layoutfaults import run_copies, verdict


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    with ThreadPoolExecutor(1) as ex:     # the patched copy (LVS only) runs beside the healthy flow
        short = ex.submit(run_copies, {"spiral_short": ("lvs",)}, "spiral", tmp_path_factory.mktemp("spiral_faults"))
        v = load_variant("dco2g4")
        base = build_dir(v)
        gds = layout_spiral(v, base / "layout")
        chk = base / "signoff" / CELL
        sch = reference(v, "spiral")
        out = dict(v=v, sch=sch, magic=magic_drc(gds, CELL, chk / "magic_drc"),
                   klayout=klayout_drc(gds, CELL, chk / "klayout_drc", threads=2), lvs=lvs(gds, CELL, sch, chk / "lvs"))
        out["faults"] = short.result()
    return out


def test_geometry_is_the_model_geometry():
    v = load_variant("dco2g4")
    g = from_variant(v["spiral"])
    sl = plan(g)
    assert len(sl.rings) == g.turns
    r0 = sl.rings[0]
    assert r0.ho * 2 == round(g.outer * 200)                                  # outer size across flats
    assert (r0.ho - r0.hi) == round(g.width * 200)
    assert sl.rings[0].hi - sl.rings[1].ho == round(g.spacing * 200)
    assert marker_wl(v) == (g.width, 2.0)


def test_magic_drc_clean(flow):
    assert flow["magic"]["errors"] == 0, flow["magic"]


def test_klayout_drc_clean(flow):
    assert flow["klayout"]["errors"] == 0, flow["klayout"]


def test_lvs_match(flow):
    r = flow["lvs"]
    assert r["match"] and r["property_errors"] == 0 and not r["pin_mismatch"], r
    assert flow["sch"].count("sky130_fd_pr__res_generic_m5") == 2 * flow["v"]["spiral"]["turns"]


@pytest.mark.fault("spiral_short")
def test_planted_short_fails_lvs(flow):
    assert flow["lvs"]["match"], flow["lvs"]
    r = verdict(flow["faults"], "spiral_short")["lvs"]
    assert not r["match"], r
