"""The committed datasheet is of the current design (issue 45): datasheet/design.py.

* the committed docs/datasheet_dco2g4.md against the design as the generator draws it now (spec corners and rows,
  variant, schematic netlist, kit ngspice init, the tile's layout laid out afresh): no difference;
* the shared case c-stale-datasheet (the datasheet of the 3.35 um bias design, five corners, no design of record)
  is refused, naming the corners and the missing section;
* one item changed at a time on an otherwise current datasheet (a corner pair removed or added, a limit, a variant
  parameter, the netlist, the kit init, the spec's corners and rows, one layout cell) is refused, naming it; a
  garbled or cut design-of-record section, or no layout to compare, is refused;
* a result file of another design (or one that records none) is a problem of the datasheet stage.
"""
import copy
import shutil
from pathlib import Path

import pytest
import yaml

from digitunebank.analysis.run import fmt_limit
from digitunebank.datasheet import design
from digitunebank.datasheet.run import design_problems
from digitunebank.layout.tile import layout_tile
from digitunebank.spec import SPEC, load_spec
from digitunebank.variant import load_variant
from shared_cases import case_file

V = load_variant("dco2g4")


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    d = tmp_path_factory.mktemp("tile")
    layout_tile(V, d)
    return d


def _sheet(v, tile_dir, spec_path=SPEC, drop=None, add=None, limit=None):
    """A minimal datasheet of the design: the specification table and the design-of-record section."""
    spec = load_spec(Path(spec_path))
    L = ["# Datasheet", "", "## Specification at every corner", "",
         "| row | corner | requirement | limit | pre-layout | post-layout | MC worst | MC σ | MC yield |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r, row in spec["rows"].items():
        for c in row["corners"]:
            if (r, c) == drop:
                continue
            lim = fmt_limit(row["limit"], row["unit"]) if (r, c) != limit else ">= 0.1"
            L.append(f"| {r} | {c} | {row['stated']} | {lim} | 1 **PASS** | 1 **PASS** | - | - | - |")
    if add:
        L.append(f"| {add[0]} | {add[1]} | x | >= 15.0 % | 1 **PASS** | 1 **PASS** | - | - | - |")
    L += [""] + design.section(design.record(v, tile_dir, spec_path)) + ["", "## Sources", ""]
    return "\n".join(L)


def test_committed_datasheet_is_of_the_current_design():
    d = design_problems(V)       # lays the tile out afresh
    assert d == [], "the committed datasheet is not of the current design (run `make`):\n" + "\n".join(d)


def test_stale_datasheet_case_is_refused(tile):
    d = design_problems(V, md=case_file("c-stale-datasheet", "datasheet_dco2g4.md"), tile_dir=tile)
    text = "\n".join(d)
    assert any(x.startswith("corners:") and "ll_125_1v98" in x for x in d), text
    assert "no '## Design of record' section" in text, text


def test_current_sheet_passes(tile):
    assert design.stale(V, _sheet(V, tile), tile) == []


def test_one_pair_missing_or_extra_or_limit(tile):
    d = design.stale(V, _sheet(V, tile, drop=("tuning_range", "hl_m40_1v62")), tile)
    assert any("tuning_range hl_m40_1v62" in x for x in d), d
    d = design.stale(V, _sheet(V, tile, add=("coarse_step_dnl", "ll_125_1v98")), tile)
    assert any("coarse_step_dnl ll_125_1v98" in x and "not in the specification" in x for x in d), d
    d = design.stale(V, _sheet(V, tile, add=("tuning_range", "nokit_27_1v80")), tile)
    assert any(x.startswith("corners: in the datasheet") and "nokit_27_1v80" in x for x in d), d
    d = design.stale(V, _sheet(V, tile, limit=("startup_margin", "hh_125_1v62")), tile)
    assert any(x.startswith("limits differ") and "startup_margin hh_125_1v62" in x for x in d), d


@pytest.mark.parametrize("path,value,items", [
    (("bias", "res_l"), 3.35, ("variant", "schematic netlist")),
    (("pair", "w"), 2.4, ("variant", "schematic netlist")),
    (("tuning_dac", "gradient_per_col"), 0.005, ("variant",)),
])
def test_variant_change_is_named(tile, path, value, items):
    old = copy.deepcopy(V)
    old[path[0]][path[1]] = value
    d = design.stale(V, _sheet(old, tile), tile)
    for k in items:
        assert any(x.startswith(f"design of record: {k} differs") for x in d), d
    assert any(x.startswith("design parameters differ") and ".".join(path) in x for x in d), d


def test_kit_init_change_is_named(tile, monkeypatch):
    import digitunebank.ngspice as ng
    real = ng.init_lines
    monkeypatch.setattr(ng, "init_lines", lambda: [x for x in real() if "hsa" not in x])
    text = _sheet(V, tile)
    monkeypatch.setattr(ng, "init_lines", real)
    d = design.stale(V, text, tile)
    assert [x for x in d if x.startswith("design of record:")] == [d[0]] and "kit ngspice init" in d[0], d


def test_spec_change_is_named(tile, tmp_path):
    spec = yaml.safe_load(SPEC.read_text())
    spec["rows"]["startup_margin"]["corners"].remove("hl_m40_1v62")
    p = tmp_path / "dco.yaml"
    p.write_text(yaml.safe_dump(spec, sort_keys=False))
    d = design.stale(V, _sheet(V, tile, spec_path=p), tile)     # the sheet of the older spec, held to the committed
    assert any("startup_margin hl_m40_1v62" in x for x in d), d
    assert any(x.startswith("design of record: spec rows differs") for x in d), d


def test_layout_change_is_named(tile, tmp_path):
    other = tmp_path / "tile"
    shutil.copytree(tile, other)
    mag = other / "dtb_pair_unit.mag"
    lines = mag.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("rect "))
    f = lines[i].split()
    f[3] = str(int(f[3]) + 1)         # one rectangle of the pair's unit one unit wider
    lines[i] = " ".join(f)
    mag.write_text("\n".join(lines) + "\n")
    d = design.stale(V, _sheet(V, other), tile)
    assert [x for x in d] and all(x.startswith("design of record: layout differs") for x in d), d
    d = design.stale(V, _sheet(V, tile), other)
    assert len(d) == 1 and d[0].startswith("design of record: layout differs"), d


def test_garbled_or_cut_section_or_no_layout_is_refused(tile, tmp_path):
    good = _sheet(V, tile)
    bad = good.replace("| variant |", "| variant | extra |", 1)
    assert any("does not read" in x for x in design.stale(V, bad, tile))
    cut = good.replace(design.PARAM_HEAD, "### something else", 1)
    assert any("has no" in x for x in design.stale(V, cut, tile))
    gone = "\n".join(ln for ln in good.splitlines() if not ln.startswith("| schematic netlist |"))
    assert any("no 'schematic netlist' line" in x for x in design.stale(V, gone, tile))
    assert any("not there to compare" in x for x in design.stale(V, good, tmp_path))
    assert design.stale(V, "nothing here", tile)[0].startswith("the datasheet has no specification table")
    assert design_problems(V, md=tmp_path / "absent.md", tile_dir=tile)[0].endswith("is not there")


def test_result_files_of_another_design(tile):
    now = design.record(V, tile)
    old = copy.deepcopy(V)
    old["bias"]["res_l"] = 3.35
    other = design.record(old, None)["items"]
    got = design.results_of(now, {"pre": {"raw": {"design": now["items"]}}, "post": {"raw": {"design": other}},
                                  "mc": {"summary": {}}})
    assert got[0].endswith(": of this design"), got
    assert got[1].endswith("of another design (variant, schematic netlist differ)"), got   # no layout to compare
    assert "does not say which design" in got[2], got
