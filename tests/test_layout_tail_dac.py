"""Tail DAC layout: common-centroid mirror array with dummies, switches, inverters and the xhigh_po bias.
Healthy: clean on both DRC decks and LVS match with no property errors. Each planted fault is caught by the
check it targets. LVS reference = schematic + one all-vss dummy line (netgen keeps drawn dummies)."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from digitunebank.cells.tail_dac import params_from_variant, tail_dac
from digitunebank.layout.tail_dac import (CELL, layout_tail_dac, mirror_pattern, pattern_counts,
                                          pattern_text)
from digitunebank.netlist import to_spice
from digitunebank.signoff import klayout_drc, lvs, magic_drc
from digitunebank.variant import build_dir, load_variant

FAULTS = ["mis_size", "short", "open", "spacing"]



def _flow(v, fault):
    base = build_dir(v)
    tag = fault or "healthy"
    lay = base / "layout" if fault is None else base / "layout_faults" / "tail_dac" / tag
    gds = layout_tail_dac(v, lay, fault=fault)
    chk = base / "signoff" / "tail_dac" / tag
    p = params_from_variant(v)
    sch = to_spice(tail_dac(p))
    return dict(magic=magic_drc(gds, CELL, chk / "magic_drc"),
                klayout=klayout_drc(gds, CELL, chk / "klayout_drc", threads=1),
                lvs=lvs(gds, CELL, sch, chk / "lvs"))


@pytest.fixture(scope="module")
def results():
    v = load_variant("dco2g4")
    runs = [None] + FAULTS
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(runs, ex.map(lambda f: _flow(v, f), runs)))


def test_pattern_common_centroid():
    pat = mirror_pattern(1)
    print("\n" + pattern_text(pat))
    counts = pattern_counts(pat)
    assert {k: counts[str(k)] for k in range(5)} == {k: 2 ** k for k in range(5)} and counts["R"] == 1
    assert all(c == "D" for c in pat[0] + pat[-1]) and all(r[0] == r[-1] == "D" for r in pat)
    rows, cols = len(pat), len(pat[0])
    for bit in "1234":   # centroid at the array centre
        pos = [(r, c) for r in range(rows) for c in range(cols) if pat[r][c] == bit]
        assert sum(r for r, _ in pos) * 2 == (rows - 1) * len(pos)
        assert sum(c for _, c in pos) * 2 == (cols - 1) * len(pos)


def test_healthy_clean(results):
    r = results[None]
    assert r["magic"]["errors"] == 0, r["magic"]
    assert r["klayout"]["errors"] == 0, r["klayout"]
    assert r["lvs"]["match"] and r["lvs"]["property_errors"] == 0 and not r["lvs"]["pin_mismatch"], r["lvs"]


def test_mis_size_caught_by_lvs(results):
    r = results["mis_size"]
    assert r["magic"]["errors"] == 0 and r["klayout"]["errors"] == 0
    assert not r["lvs"]["match"] and r["lvs"]["property_errors"] > 0, r["lvs"]


@pytest.mark.parametrize("fault", ["short", "open"])
def test_connectivity_faults_caught_by_lvs(results, fault):
    r = results[fault]["lvs"]
    assert not r["match"] and r["reason"].startswith("netlists do not match"), r


def test_spacing_caught_by_both_drcs(results):
    r = results["spacing"]
    assert r["magic"]["by_rule"].get("met1.2", 0) > 0, r["magic"]
    assert r["klayout"]["by_rule"].get("m1.2", 0) > 0, r["klayout"]
