"""Medium unit cell layout: clean on both DRC decks and LVS; each planted fault (tests/faults/medium_*.patch,
applied to a copy of the project whose own code lays the cell out and signs it off: tests/layoutfaults.py) is
caught by the check it targets, which the healthy cell passes. The healthy sign-off (in-process) and the four
patched copies run in parallel once per module."""
import pytest

from layoutfaults import lvs_clean, verdict, with_healthy

CELL = "medium"
# patch -> the checks its test reads (connectivity faults: LVS only)
FAULTS = {"medium_mis_size": ("drc", "lvs"), "medium_short": ("lvs",), "medium_open": ("lvs",),
          "medium_spacing": ("drc", "lvs")}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return with_healthy(CELL, FAULTS, tmp_path_factory.mktemp("medium_faults"))


def test_healthy_clean(results):
    r = results[None]
    assert r["magic"]["errors"] == 0, r["magic"]
    assert r["klayout"]["errors"] == 0, r["klayout"]
    assert r["lvs"]["match"] and r["lvs"]["property_errors"] == 0 and not r["lvs"]["pin_mismatch"], r["lvs"]


@pytest.mark.fault("medium_mis_size")
def test_mis_size_caught_by_lvs(results):
    assert lvs_clean(results[None]["lvs"]), results[None]["lvs"]
    r = verdict(results, "medium_mis_size")
    assert not r["lvs"]["match"] and r["lvs"]["property_errors"] > 0, r["lvs"]
    assert r["magic"]["errors"] == 0 and r["klayout"]["errors"] == 0, (r["magic"], r["klayout"])


@pytest.mark.parametrize("fault", [pytest.param(f, marks=pytest.mark.fault(f)) for f in ("medium_short", "medium_open")])
def test_connectivity_faults_caught_by_lvs(results, fault):
    assert results[None]["lvs"]["match"], results[None]["lvs"]
    r = verdict(results, fault)["lvs"]
    assert not r["match"] and r["reason"].startswith("netlists do not match"), r


@pytest.mark.fault("medium_spacing")
def test_spacing_caught_by_both_drcs(results):
    h = results[None]
    assert h["magic"]["by_rule"].get("met1.2", 0) == 0 and h["klayout"]["by_rule"].get("m1.2", 0) == 0, h
    r = verdict(results, "medium_spacing")
    assert r["magic"]["by_rule"].get("met1.2", 0) > 0, r["magic"]
    assert r["klayout"]["by_rule"].get("m1.2", 0) > 0, r["klayout"]
    assert lvs_clean(r["lvs"]), r["lvs"]          # floating metal: LVS still clean
