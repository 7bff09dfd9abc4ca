"""The front-end rules on both DRC decks (issue 48): the shared case c-feol-drc (../shared/cases/c-feol-drc, four
one-cell GDS files, each cell named as its file) run through each DRC check the project runs, Magic drc(full)
(signoff.magic_drc) and the kit's KLayout sky130A_mr.drc (signoff.klayout_drc), each on its own:
  feol_poly_past  two poly lines 0.20 µm apart (poly.2 asks for 0.21)   -> poly.2 on each deck, fails
  feol_poly_at    the same lines 0.21 µm apart                           -> clean on each deck, passes
  feol_capm_past  two MIM top plates 0.80 µm apart (capm.2a asks 0.84)  -> capm.2a on each deck, fails
  feol_capm_at    the same plates 0.84 µm apart                          -> clean on each deck, passes
A deck run without its FEOL section reports nothing on all four, so the KLayout check also holds the deck's log
(signoff/drc.py check_deck_log): on a copy whose drc.py passes feol=0 (tests/faults/klayout_feol_off.patch) the
KLayout check raises on feol_poly_past, where the copy's own report lists no item. Runs in seconds."""
import pytest

import faultpatch
from digitunebank.signoff import klayout_drc, magic_drc
from digitunebank.signoff.drc import read_lyrdb
from shared_cases import case_file

CASE = "c-feol-drc"
# file -> the rule each deck must report on it (None: clean)
FILES = {"feol_poly_past": "poly.2", "feol_poly_at": None, "feol_capm_past": "capm.2a", "feol_capm_at": None}
DRC = {"magic": lambda gds, cell, out: magic_drc(gds, cell, out),
       "klayout": lambda gds, cell, out: klayout_drc(gds, cell, out, threads=1)}
GATE = {"magic": "drc: front-end rules, Magic", "klayout": "drc: front-end rules, KLayout"}


def _cases():
    for tool in DRC:
        for name, rule in FILES.items():
            side = "past" if rule else "inside"
            yield pytest.param(tool, name, rule, marks=pytest.mark.gate(GATE[tool], side), id=f"{tool}-{name}")


@pytest.mark.parametrize("tool,name,rule", list(_cases()))
def test_front_end_case_on_each_deck(tool, name, rule, tmp_path):
    """Each deck on its own: the `_past` file fails with its rule (one item, nothing else), the `_at` file is
    clean."""
    r = DRC[tool](case_file(CASE, f"{name}.gds"), name, tmp_path / tool)
    if rule:
        assert r["errors"] == 1 and r["by_rule"] == {rule: 1}, r
    else:
        assert r["errors"] == 0 and r["by_rule"] == {}, r


@pytest.mark.fault("klayout_feol_off")
def test_feol_off_copy_fails_the_klayout_check(tmp_path):
    """A copy passing feol=0 to the kit's deck: its KLayout DRC on feol_poly_past raises, naming the FEOL section,
    and its report (the run's own, read apart) lists no item, so the log is what catches it. Unpatched, the same
    run reports poly.2."""
    gds = case_file(CASE, "feol_poly_past.gds")
    healthy = klayout_drc(gds, "feol_poly_past", tmp_path / "healthy", threads=1)
    assert healthy["by_rule"] == {"poly.2": 1}, healthy
    copy = faultpatch.copy_project(tmp_path / "copy")
    faultpatch.apply("klayout_feol_off", copy)
    out = tmp_path / "copy_drc"
    got = faultpatch.run_python(copy, f"""
        from digitunebank.signoff import klayout_drc
        try:
            result = {{"raised": False, "r": klayout_drc({str(gds)!r}, "feol_poly_past", {str(out)!r}, threads=1)}}
        except RuntimeError as exc:
            result = {{"raised": True, "why": str(exc)}}
    """, tmp_path / "build", jobs=1, log=tmp_path / "copy_run.log")
    assert got["raised"], got
    assert "the deck ran in part (section feol not run)" in got["why"] and "'FEOL section' x2" in got["why"], got
    assert read_lyrdb(out / "klayout_drc.lyrdb", "feol_poly_past", "copy's klayout DRC") == []
    assert "FEOL section" not in (out / "klayout_drc.log").read_text()
