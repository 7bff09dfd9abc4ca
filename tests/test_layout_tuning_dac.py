"""Tuning DAC layout (coarse array from placement.coarse_array + medium bank), bit mixing on and off: clean on
both DRC decks, LVS match, and every array cell at the row/column and on the bit line the table gives (read
back from the .mag and the extracted netlist: LVS alone cannot tell interchangeable cells apart). With mixing on,
the array read back from the drawing (each cell's drawn row and column, the bit line its b pin is on) must also
pass placement.check_mixed: a placement that lost the mixing fails even where schematic and layout follow the
same table. The planted fault coarse_unmixed (tests/faults/coarse_unmixed.patch: coarse_array never takes the
mixed branch) is applied to a copy whose own code lays out the mixed tuning DAC and runs its LVS with the
read-back (layout.run.cell_lvs, as the `lvs` stage does): it must fail there, naming the coarse units."""

import pytest

from digitunebank.cells.tuning_dac import dac_name, params_from_variant
from digitunebank.layout.tuning_dac import check_placement, drawn_table, layout_tuning_dac, mixing_problems
from digitunebank.layout.reference import reference
from digitunebank.placement import check_mixed, coarse_array
from digitunebank.signoff import klayout_drc, lvs, magic_drc
from digitunebank.variant import build_dir, load_variant
from layoutfaults import run_copies, verdict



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


@pytest.fixture(scope="module")
def unmixed(tmp_path_factory):
    return run_copies({"coarse_unmixed": ("lvs",)}, "tuning_dac", tmp_path_factory.mktemp("tuning_dac_faults"))


@pytest.mark.fault("coarse_unmixed")
def test_unmixed_copy_caught_by_the_placement_read_back(unmixed):
    """The copy's LVS itself matches (schematic and layout follow the same unmixed table) with no property or
    pin error; the read-back of the drawn array refuses it as bit-mixed, naming the units and their centroids.
    The healthy product's mixed table passes the same check (and its drawn array: test_placement_follows_table)."""
    p = params_from_variant(load_variant("dco2g4"), mixing=True)
    assert check_mixed(coarse_array(p.coarse_units, p.cols, True), 4 * p.coarse_units // p.cols, p.cols)
    r = verdict(unmixed, "coarse_unmixed")["lvs"]
    assert r["property_errors"] == 0 and not r["pin_mismatch"], r
    assert not r["match"], r
    assert "drawn array is not bit-mixed" in r["reason"] and "8 of 8 coarse units are not centred" in r["reason"], r
    assert "unit 0 centroid (row 0, col 1.5)" in r["reason"], r


def test_drawn_unmixed_array_is_refused():
    """mixing_problems on a drawn array read back as the unmixed placement (what the copy draws), and on the
    mixed one: the first is refused naming units, the second passes. drawn_table turns .mag positions and
    extracted b-pin nets into that array (the rows and columns by rank, so only the order of positions counts)."""
    W, H = 1000, 700
    for mix, ok in ((True, True), (False, False)):
        table = coarse_array(8, 8, mix)
        pos = {f"xa_r{r}c{c}": (600 + c * W, 50 + r * H) for _, _, r, c in table}
        nets = {f"xa_r{r}c{c}": ["p", "n", f"cb{4 * k + j}", "vdd", "vss"] for k, j, r, c in table}
        pos["xmb0"], nets["xmb0"] = (600, 99999), ["p", "n", "mb0", "vdd", "vss"]
        drawn = drawn_table(pos, nets)
        assert sorted(drawn) == sorted(table)
        probs = mixing_problems(drawn, 4, 8)
        assert (probs == []) == ok, probs
        if not ok:
            assert "unit 3 centroid" in probs[0], probs
