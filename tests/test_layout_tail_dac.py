"""Tail DAC layout: common-centroid mirror array with dummies, switches, inverters and the xhigh_po bias.
Healthy: clean on both DRC decks and LVS match with no property errors. Each planted fault
(tests/faults/tail_dac_*.patch, applied to a copy of the project whose own code lays the cell out and signs it
off: tests/layoutfaults.py) is caught by the check it targets, which the healthy cell passes. LVS reference =
schematic + one all-vss dummy line (netgen keeps drawn dummies)."""
import pytest

from digitunebank.layout.tail_dac import mirror_pattern, pattern_counts, pattern_text
from layoutfaults import lvs_clean, verdict, with_healthy

CELL = "tail_dac"
# patch -> the checks its test reads (connectivity faults: LVS only)
FAULTS = {"tail_dac_mis_size": ("drc", "lvs"), "tail_dac_short": ("lvs",), "tail_dac_open": ("lvs",),
          "tail_dac_spacing": ("drc", "lvs")}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return with_healthy(CELL, FAULTS, tmp_path_factory.mktemp("tail_dac_faults"))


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


@pytest.mark.fault("tail_dac_mis_size")
def test_mis_size_caught_by_lvs(results):
    assert lvs_clean(results[None]["lvs"]), results[None]["lvs"]
    r = verdict(results, "tail_dac_mis_size")
    assert r["magic"]["errors"] == 0 and r["klayout"]["errors"] == 0, (r["magic"], r["klayout"])
    assert not r["lvs"]["match"] and r["lvs"]["property_errors"] > 0, r["lvs"]


@pytest.mark.parametrize("fault", [pytest.param(f, marks=pytest.mark.fault(f))
                                   for f in ("tail_dac_short", "tail_dac_open")])
def test_connectivity_faults_caught_by_lvs(results, fault):
    assert results[None]["lvs"]["match"], results[None]["lvs"]
    r = verdict(results, fault)["lvs"]
    assert not r["match"] and r["reason"].startswith("netlists do not match"), r


@pytest.mark.fault("tail_dac_spacing")
def test_spacing_caught_by_both_drcs(results):
    h = results[None]
    assert h["magic"]["by_rule"].get("met1.2", 0) == 0 and h["klayout"]["by_rule"].get("m1.2", 0) == 0, h
    r = verdict(results, "tail_dac_spacing")
    assert r["magic"]["by_rule"].get("met1.2", 0) > 0, r["magic"]
    assert r["klayout"]["by_rule"].get("m1.2", 0) > 0, r["klayout"]
    assert lvs_clean(r["lvs"]), r["lvs"]          # floating metal: LVS still clean
