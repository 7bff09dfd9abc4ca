"""The circuit faults, each a patch in tests/faults/ applied to a copy of the project: the check's short form runs
on the copy (its own sources, build root and job queue) for the spec row the fault must fail, and the same rows
run on an unpatched copy, which must pass them. The copies run side by side, once per module.

  coarse_short_medium  cells/tuning_dac.py   coarse_step_dnl at tt (bit mixing; the short form runs every coarse code)
  msb_half             cells/tail_dac.py     tail_dac_dnl at tt, ss 125 C, ff -40 C
  pair_half            cells/core.py         startup_margin at ss (the gm of the generated core's pair device)"""
import json
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import faultpatch
from digitunebank.check import judge
from digitunebank.ngspice import cores
from digitunebank.spec import load_spec
from digitunebank.unmet import hold

SPEC = load_spec()["rows"]
ROW_OF = {"coarse_short_medium": "coarse_step_dnl", "msb_half": "tail_dac_dnl", "pair_half": "startup_margin"}
HEALTHY = "healthy"
LINE = re.compile(r"^(\S+)\s+(\S+)\s+.*\s(PASS|FAIL)\s", re.M)


def run_copy(base, fault: str | None, rows: list, jobs: int) -> dict:
    """Copy the project into base/<fault>, apply the patch (none for the healthy copy), run
    `digitunebank check dco2g4 --short --rows ...` there: {rc, out, meas, raw, verdicts {(row, corner): PASS|FAIL}}."""
    tag = fault or HEALTHY
    copy = faultpatch.copy_project(base / tag / "project")
    if fault:
        faultpatch.apply(fault, copy)
    build = base / tag / "build"
    p = faultpatch.run_stage(copy, ["check", "dco2g4", "--short", "--rows", ",".join(rows)], build, jobs,
                             log=base / tag / "check.txt")
    measured = build / "dco2g4" / "check" / "measured.json"
    got = json.loads(measured.read_text()) if measured.is_file() else {}
    return dict(rc=p.returncode, out=p.stdout + p.stderr, meas=got.get("meas"), raw=got.get("raw"),
                verdicts={(r, c): x for r, c, x in LINE.findall(p.stdout)})


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    base = tmp_path_factory.mktemp("faults")
    runs = {HEALTHY: sorted(set(ROW_OF.values()))} | {f: [r] for f, r in ROW_OF.items()}
    # cores by the work of each copy: the step DNL (every coarse code at three corners, and the short MC at the
    # same) is most of it, in the healthy copy and the coarse fault's
    weight = {f: 3 if f in (HEALTHY, "coarse_short_medium") else 1 for f in runs}
    jobs = {f: max(1, cores() * w // sum(weight.values())) for f, w in weight.items()}
    with ThreadPoolExecutor(len(runs)) as ex:
        futs = {f: ex.submit(run_copy, base, None if f == HEALTHY else f, rows, jobs[f]) for f, rows in runs.items()}
        return {f: x.result() for f, x in futs.items()}


def _healthy_passes(copies, row):
    """The unpatched copy passes the row at every corner of the short plan, but for a miss that spec/unmet.yaml
    lists (pre_short_<row>_<corner>, the short check's own id: held here as there, so a listed miss that passes now
    fails too)."""
    h = copies[HEALTHY]
    assert h["meas"] is not None, h["out"][-3000:]
    corners = h["raw"]["plan"][row]
    assert corners, f"the healthy copy measured no corner of {row}"
    for c in corners:
        assert h["verdicts"].get((row, c)) in ("PASS", "FAIL"), (row, c, h["out"][-3000:])
        ok = judge(SPEC[row]["limit"], h["meas"][row][c])[0]
        assert ok == (h["verdicts"][(row, c)] == "PASS"), (row, c, h["meas"][row][c])
        hold(f"pre_short_{row}_{c}", ok, f"healthy copy: {row} {c} {h['meas'][row][c]}")
    assert sum(h["verdicts"][(row, c)] == "PASS" for c in corners) >= 1, (row, h["out"][-3000:])
    return h


def _faulted(copies, fault):
    r = copies[fault]
    assert r["meas"] is not None, r["out"][-3000:]     # a stage that did not run is never a catch
    assert r["rc"] == 1, r["out"][-3000:]
    row = ROW_OF[fault]
    assert set(r["raw"]["rows"]) == {row}
    return r, row


def test_patches_read_and_name_their_row():
    for f, row in ROW_OF.items():
        x = faultpatch.load(f)
        assert row in x.fields["caught by"], (f, x.fields)
        assert x.fields["target"] == "sources" and all(p.startswith("src/digitunebank/cells/") for p in x.files)


@pytest.mark.fault("coarse_short_medium")
def test_coarse_unit_short_of_one_medium_cell_fails_step_dnl(copies, v):
    h = _healthy_passes(copies, "coarse_step_dnl")
    r, row = _faulted(copies, "coarse_short_medium")
    lim = SPEC[row]["limit"]
    assert r["verdicts"][(row, "tt_27_1v80")] == "FAIL", r["out"][-3000:]
    d_bad = r["raw"]["dnl_tt_27_1v80_mix"]["dnl"]
    d_ok = h["raw"]["dnl_tt_27_1v80_mix"]["dnl"]
    print(f"step DNL healthy {max(d_ok, key=abs):+.4f}  faulted {max(d_bad, key=abs):+.4f}  limit ±{lim['max_abs']}")
    assert not judge(lim, r["meas"][row]["tt_27_1v80"])[0]
    codes = r["raw"]["dnl_tt_27_1v80_mix"]["codes"]
    k = codes.index(v["tuning_dac"]["coarse_units"] // 2)   # the step that turns the short unit on
    assert d_bad[k] < -0.15 and min(d_bad) == d_bad[k], d_bad   # about 3/4 of a step, the only outlier


@pytest.mark.fault("msb_half")
def test_msb_mirror_at_half_width_fails_tail_dac_dnl(copies):
    _healthy_passes(copies, "tail_dac_dnl")
    r, row = _faulted(copies, "msb_half")
    for c in r["raw"]["plan"][row]:
        assert r["verdicts"][(row, c)] == "FAIL", (c, r["out"][-3000:])
        t = r["raw"][f"tail_{c}"]
        assert t["dnl"][16] < -8.0 and not t["monotonic"], (c, t["dnl"])   # the MSB step goes backwards


@pytest.mark.fault("pair_half")
def test_pair_at_half_width_fails_startup_at_ss(copies):
    h = _healthy_passes(copies, "startup_margin")
    r, row = _faulted(copies, "pair_half")
    ss = [c for c in r["raw"]["plan"][row] if c.startswith("ss")]
    print({c: (h["meas"][row][c], r["meas"][row][c]) for c in r["raw"]["plan"][row]})
    assert ss and any(r["verdicts"][(row, c)] == "FAIL" for c in ss), r["out"][-3000:]
    for c in r["raw"]["plan"][row]:      # the generated pair reached the figure at every corner
        x = r["meas"][row][c]
        if x is None:    # the short form's start-up transient (both ss corners) did not start: no margin stands
            assert not r["raw"][f"startup_{c}"]["oscillates"], (c, r["raw"].get(f"startup_{c}"))
            continue
        assert x < 0.9 * h["meas"][row][c], (c, x, h["meas"][row][c])
