"""Gate `coil keep-out` (signoff/keepout.py, run by the tile's DRC sign-off layout/run.py tile_drc): no fill shape
closer than 10 µm, in plan view, to the coil's met3-met5; exactly at 10 µm passes.

Every case is a small GDS written here (KLayout in batch) as the filled tile is laid out: top cell dtb_dco, the
coil cell dtb_spiral instanced once at an offset and the fill cell dtb_dco_fill once at the origin (the check must
bring both into the top's coordinates). The coil is a met5 ring (72/20, 100 µm outside, 6 µm wide, at 100..200 µm
in its cell) with a met3 bar (70/20) and a met4 triangle (71/20, one 45° edge) of its own; one fill square per
case:

* past (must fail), one 5 nm grid step inside the keep-out: a met5 fill square (59/28) 9.995 µm outside the ring;
  a met1 fill square (36/28) 9.995 µm inside the ring's hollow; a FOM fill square (23/28) 9.995 µm from the met3
  bar (the keep-out holds on every layer, from every coil layer); a li fill square (56/28) off the ring's corner,
  7.070 µm in x and in y (9.998 µm Euclidean, 7.07 µm by box); a met2 fill square (41/28) off the middle of the
  triangle's 45° edge (9.998 µm); a met4 fill square (51/28) across the ring's edge (0 µm).
* inside (must pass): the same squares exactly at 10.000 µm (the corner at 7.075 µm in x and y: 10.006 µm; the
  45° edge: 10.006 µm).
* removed: the GDS absent; no coil cell; no fill cell; the coil cell not instanced under the top; a coil with
  no met3-met5 shape; a fill cell with no shape.
* garbled: the GDS cut short; bytes that are no GDS; a KLayout that exits 0 and writes no result (an earlier
  passing result in the folder must be removed, never read); one that writes half a result.

The shared case c-coil-fill (../shared/cases/, issue 49): coil_fill_near.gds (eleven met5 fill squares 3 µm from
the coil's ring) fails, coil_fill_far.gds (12 µm) passes; an absent case fails the test (shared_cases.case_file).
The project's own filled tile is held in tests/test_layout_tile.py, the planted fault
tests/faults/coil_keep_zero.patch in tests/test_tile_faults.py.
Every case's GDS is written in one KLayout run and the checks run at once, cores() at a time; tools run in this
process (jobs.in_worker made true for the module), so the stand-ins on a test's PATH are found. Each check is one
KLayout run of about 2 s (its start-up)."""
import json
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from digitunebank import jobs
from digitunebank.ngspice import cores
from digitunebank.signoff.keepout import COIL_CELL, FILL_CELL, KEEP_UM, coil_keepout
from shared_cases import case_file

GATE = "coil keep-out"
TOP = "dtb_dco"
GRID = 0.005                  # µm, the manufacturing grid
OFFSET = (37.5, 12.25)        # µm, where the coil cell sits in the top (the fill cell sits at the origin)

# the coil, in its cell's coordinates: a met5 ring of four bars (outer 100..200, inner 106..194), a met3 bar, a
# met4 triangle whose 45° edge runs from (300, 40) to (240, 100)
RING_OUT, RING_IN = (100.0, 200.0), (106.0, 194.0)


def _box(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


COIL = [((72, 20), _box(100, 100, 200, 106)), ((72, 20), _box(100, 194, 200, 200)),
        ((72, 20), _box(100, 106, 106, 194)), ((72, 20), _box(194, 106, 200, 194)),
        ((70, 20), _box(100, 40, 200, 46)), ((71, 20), [(240, 40), (300, 40), (240, 100)])]
SIDE = 2.0                    # µm, a fill square's side


def _square(kind: str, d: float):
    """(fill layer, (x0, y0, x1, y1)) of one fill square at distance parameter d (µm) from the coil."""
    lo, hi = RING_OUT
    if kind == "met5_outside":        # right of the ring's outer edge
        return (59, 28), (hi + d, 150, hi + d + SIDE, 150 + SIDE)
    if kind == "met1_hollow":         # in the hollow, left of the ring's inner edge x = 194
        return (36, 28), (RING_IN[1] - d - SIDE, 150, RING_IN[1] - d, 150 + SIDE)
    if kind == "fom_met3_bar":        # above the met3 bar (top edge y = 46); below the ring (y = 100) by > 50
        return (23, 28), (150, 46 + d, 150 + SIDE, 46 + d + SIDE)
    if kind == "li_corner":           # off the ring's upper right corner, d in x and in y
        return (56, 28), (hi + d, hi + d, hi + d + SIDE, hi + d + SIDE)
    if kind == "met2_45":             # off the middle of the triangle's 45° edge, its lower left corner nearest
        return (41, 28), (270 + d, 70 + d, 270 + d + SIDE, 70 + d + SIDE)
    if kind == "met4_overlap":        # across the ring's left edge
        return (51, 28), (lo - 1, 150, lo - 1 + SIDE, 150 + SIDE)
    raise KeyError(kind)


def _distance(kind: str, d: float) -> float:
    """The plan-view distance (µm) of that square from the coil, by hand."""
    if kind in ("li_corner", "met2_45"):
        return 2 ** 0.5 * d
    return 0.0 if kind == "met4_overlap" else d


# kind -> (distance parameter just past the keep-out, just inside it), each on the 5 nm grid
CASES = {"met5_outside": (10.0 - GRID, 10.0), "met1_hollow": (10.0 - GRID, 10.0),
         "fom_met3_bar": (10.0 - GRID, 10.0), "li_corner": (7.070, 7.075), "met2_45": (7.070, 7.075)}
NAME = {"met5_outside": "met5 fill 59/28", "met1_hollow": "met1 fill 36/28", "fom_met3_bar": "FOM fill 23/28",
        "li_corner": "li fill 56/28", "met2_45": "met2 fill 41/28", "met4_overlap": "met4 fill 51/28"}

_GDS = r"""
import json, pya
for cfg in json.load(open(cfg_path)):
    ly = pya.Layout(); ly.dbu = 0.001
    def um(x): return int(round(x / ly.dbu))
    top = ly.create_cell(cfg["top"])
    for name, shapes, placed, (dx, dy) in ((cfg["coil"], cfg["coil_shapes"], cfg["coil_placed"], cfg["offset"]),
                                           (cfg["fill"], cfg["fill_shapes"], True, (0, 0))):
        if name is None:
            continue
        c = ly.create_cell(name)
        for (l, d), pts in shapes:
            c.shapes(ly.layer(l, d)).insert(pya.Polygon([pya.Point(um(x), um(y)) for x, y in pts]))
        if placed:
            top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(um(dx), um(dy))))
    top.shapes(ly.layer(235, 4)).insert(pya.Box(0, 0, um(400), um(300)))
    ly.write(cfg["gds"])
"""


def case_cfg(gds: Path, fill: list, coil=tuple(COIL), coil_cell=COIL_CELL, fill_cell=FILL_CELL,
             coil_placed=True) -> dict:
    """One GDS of the layout above: `fill` [(layer, (x0, y0, x1, y1))] in the coil's coordinates, written into the
    fill cell (placed at the origin) shifted by the coil cell's offset; a cell named None is left out."""
    ox, oy = OFFSET
    boxes = [(fl, _box(x0 + ox, y0 + oy, x1 + ox, y1 + oy)) for fl, (x0, y0, x1, y1) in fill]
    return dict(top=TOP, coil=coil_cell, fill=fill_cell, coil_shapes=list(coil), fill_shapes=boxes,
                coil_placed=coil_placed, offset=OFFSET, gds=str(gds))


def write_cases(out: Path, cfgs: list) -> None:
    """Every GDS of `cfgs` (case_cfg), in one KLayout run."""
    out.mkdir(parents=True, exist_ok=True)
    (out / "mk_cfg.json").write_text(json.dumps(cfgs))
    (out / "mk.py").write_text(_GDS)
    subprocess.run(["klayout", "-b", "-r", "mk.py", "-rd", f"cfg_path={out / 'mk_cfg.json'}"], cwd=out, check=True,
                   capture_output=True, stdin=subprocess.DEVNULL)


# ---- the cases: name -> case_cfg keywords --------------------------------------------------------------------

FAR = _square("met5_outside", 20.0)        # a square well outside the keep-out
REMOVED = {
    "no coil cell": dict(coil_cell=None),
    "no fill cell": dict(fill_cell=None),
    "coil not instanced": dict(coil_placed=False),
    "coil without met3-met5": dict(coil=[((68, 20), pts) for _, pts in COIL]),
    "empty fill cell": dict(fill=[]),
}
MESSAGES = {"no coil cell": "no coil cell dtb_spiral", "no fill cell": "no fill cell dtb_dco_fill",
            "coil not instanced": "is not instanced under dtb_dco", "coil without met3-met5": "has no shape on",
            "empty fill cell": "has no shape"}
PAST = {k: (CASES[k][0] if k in CASES else 0.0) for k in list(CASES) + ["met4_overlap"]}
INSIDE = {k: CASES[k][1] for k in CASES}


def _specs() -> dict:
    out = {("past", k): dict(fill=[_square(k, d)]) for k, d in PAST.items()}
    out.update({("inside", k): dict(fill=[_square(k, d)]) for k, d in INSIDE.items()})
    out[("all", "")] = dict(fill=[_square(k, d) for k, d in PAST.items()] + [_square("met5_outside", 30.0)])
    out.update({("removed", k): dict(dict(fill=[FAR]), **kw) for k, kw in REMOVED.items()})
    out[("garbled", "base")] = dict(fill=[FAR])
    return out


def _check(gds, out):
    try:
        return coil_keepout(gds, TOP, out)
    except RuntimeError as exc:
        return exc


@pytest.fixture(scope="module", autouse=True)
def tools_in_this_process():
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(jobs, "in_worker", lambda: True)
        yield


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{(side, case): the check's result or the RuntimeError it raised}, every case's GDS written in one KLayout
    run and every check run at once (cores() at a time), plus "gds" -> {(side, case): GDS path}."""
    root = tmp_path_factory.mktemp("keepout")
    specs = _specs()
    gds = {key: root / f"{key[0]}_{key[1].replace(' ', '_') or 'all'}.gds" for key in specs}
    write_cases(root, [case_cfg(gds[key], **kw) for key, kw in specs.items()])
    keys = [k for k in specs if k[0] != "garbled"]
    with ThreadPoolExecutor(cores()) as ex:
        res = dict(zip(keys, ex.map(lambda k: _check(gds[k], root / f"check_{k[0]}_{k[1] or 'all'}"), keys)))
    res["gds"] = gds
    return res


def test_keepout_is_ten_um():
    """The figure docs/tile_signoff.md states; the check holds its own (not the generator's COIL_KEEP)."""
    assert KEEP_UM == 10.0


# ---- just past / just inside --------------------------------------------------------------------------------

@pytest.mark.gate(GATE, "past")
@pytest.mark.parametrize("kind", list(PAST))
def test_fill_just_inside_the_keepout_fails(runs, kind):
    want = _distance(kind, PAST[kind])
    assert want < KEEP_UM
    r = runs[("past", kind)]
    assert not isinstance(r, Exception), r
    assert r["errors"] == 1 and r["by_layer"] == {NAME[kind]: 1}, r
    assert r["closest_um"] == pytest.approx(want, abs=1e-6), r
    assert len(r["problems"]) == 1 and NAME[kind] in r["problems"][0] and "closest" in r["problems"][0], r


@pytest.mark.gate(GATE, "inside")
@pytest.mark.parametrize("kind", list(INSIDE))
def test_fill_at_or_just_outside_the_keepout_passes(runs, kind):
    want = _distance(kind, INSIDE[kind])
    assert want >= KEEP_UM
    r = runs[("inside", kind)]
    assert not isinstance(r, Exception), r
    assert r["errors"] == 0 and r["by_layer"] == {} and r["problems"] == [], r
    assert r["closest_um"] == pytest.approx(want, abs=1e-6), r
    key = NAME[kind].split()[-1]
    assert r["layers"][key]["at_limit"] == (1 if want == KEEP_UM else 0), r


def test_every_square_counted(runs):
    """All the past squares in one fill cell, and one met5 square far out: each layer named with its count, the
    closest over all layers reported."""
    r = runs[("all", "")]
    assert not isinstance(r, Exception), r
    assert r["by_layer"] == {NAME[k]: 1 for k in PAST} and r["errors"] == len(PAST), r
    assert r["closest_um"] == 0.0, r
    assert r["layers"]["59/28"]["shapes"] == 2 and r["layers"]["59/28"]["inside"] == 1, r
    assert set(r["layers"]) == {n.split()[-1] for n in NAME.values()}, r


# ---- input removed ------------------------------------------------------------------------------------------

@pytest.mark.gate(GATE, "removed")
@pytest.mark.parametrize("case", list(REMOVED))
def test_missing_part_fails(runs, case):
    r = runs[("removed", case)]
    assert isinstance(r, RuntimeError) and MESSAGES[case] in str(r), r


@pytest.mark.gate(GATE, "removed")
def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError, match="does not exist"):
        coil_keepout(tmp_path / "absent.gds", TOP, tmp_path / "check")


@pytest.mark.gate(GATE, "removed")
def test_missing_top_fails(runs, tmp_path):
    with pytest.raises(RuntimeError, match="no top cell dtb_other"):
        coil_keepout(runs["gds"][("garbled", "base")], "dtb_other", tmp_path / "check")


# ---- input garbled ------------------------------------------------------------------------------------------

@pytest.mark.gate(GATE, "garbled")
@pytest.mark.parametrize("how", ["cut short", "not a GDS"])
def test_garbled_gds_fails(runs, tmp_path, how):
    data = runs["gds"][("garbled", "base")].read_bytes()
    gds = tmp_path / "case.gds"
    gds.write_bytes(data[:len(data) // 2] if how == "cut short" else b"no GDS here\n" * 40)
    with pytest.raises(RuntimeError, match="does not read"):
        coil_keepout(gds, TOP, tmp_path / "check")


@pytest.fixture
def standin(tmp_path, monkeypatch):
    """standin(body): an executable shell script `klayout` running `body`, first on PATH for this test."""
    bin_dir = tmp_path / "standin_bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")

    def make(body):
        f = bin_dir / "klayout"
        f.write_text("#!/bin/sh\n" + body + "\n")
        f.chmod(0o755)
    return make


STANDINS = {"exits 0, writes nothing": ("exit 0", "no whole result"),
            "exits 1": ("exit 1", "KLayout failed"),
            "half a result": ("echo '{\"layers\": {\"59/28\": {\"shapes\"' > coil_keepout.json", "no whole result"),
            "no layer": ("echo '{\"layers\": {}}' > coil_keepout.json", "lists no fill layer")}


@pytest.mark.gate(GATE, "garbled")
@pytest.mark.parametrize("case", list(STANDINS))
def test_tool_that_writes_no_whole_result_fails(runs, tmp_path, standin, case):
    body, match = STANDINS[case]
    check = tmp_path / "check"
    check.mkdir()
    (check / "coil_keepout.json").write_text(json.dumps({"layers": {"59/28": dict(
        shapes=1, inside=0, at_limit=0, closest_um=20.0, at_um=[0, 0])}}))    # an earlier passing run's
    standin(body)
    with pytest.raises(RuntimeError, match=match):
        coil_keepout(runs["gds"][("garbled", "base")], TOP, check)


# ---- the shared case of issue 49 -----------------------------------------------------------------------------

def test_shared_case_near_fails(tmp_path):
    r = coil_keepout(case_file("c-coil-fill", "coil_fill_near.gds"), TOP, tmp_path)
    assert r["by_layer"] == {"met5 fill 59/28": 11} and r["errors"] == 11, r
    assert r["closest_um"] == pytest.approx(3.0, abs=1e-6), r


def test_shared_case_far_passes(tmp_path):
    r = coil_keepout(case_file("c-coil-fill", "coil_fill_far.gds"), TOP, tmp_path)
    assert r["errors"] == 0 and r["layers"]["59/28"]["shapes"] == 11, r
    assert r["closest_um"] == pytest.approx(12.0, abs=1e-6), r
