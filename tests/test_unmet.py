"""The one list of what is not met or not built (spec/unmet.yaml): its schema (kinds, attempts, out of reach),
hold() in both directions for figures and not-built items, the not-built rows probed in every run, a missing or
garbled list failing, and `make release`, which tags only while every listed row is shown out of reach (analysis
and three attempts) and refuses with the rows otherwise."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from digitunebank import unmet
from digitunebank.unmet import KEYS, MIN_ATTEMPTS, UnmetMismatch, hold, load_unmet, probe_built

ROOT = Path(__file__).resolve().parents[1]
ROW = dict(id="x_fig", kind="figure", what="a figure", where="tests/test_unmet.py", figure="3", limit="<= 2",
           why="because", close="a fix", attempts=[])
ATTEMPT = dict(what="tried a thing", figure="2.5", run="make of abc1234 (2026-12-17)")
BUILT_ROW = dict(ROW, id="x_item", kind="not built", built_when={"glob": "nothing/here/*.yaml"})


def _write(path, rows):
    path.write_text(yaml.safe_dump({"rows": rows}))
    return path


def _oor(n_attempts, **kw):
    return dict(ROW, attempts=[ATTEMPT] * n_attempts,
                out_of_reach=dict(dict(analysis="the analysis", best="2.5"), **kw))


def test_schema(tmp_path):
    for k in KEYS:
        bad = dict(ROW)
        del bad[k]
        with pytest.raises(ValueError, match=k):
            load_unmet(_write(tmp_path / "u.yaml", [bad]))
    with pytest.raises(ValueError, match="twice"):
        load_unmet(_write(tmp_path / "u.yaml", [ROW, ROW]))
    bad_rows = {
        "kind": dict(ROW, kind="pending"),
        "built_when": dict(ROW, kind="not built"),                     # a not-built row says what would exist
        "built_when must": dict(BUILT_ROW, built_when={"exists": "x"}),
        "for not-built rows": dict(ROW, built_when={"glob": "x"}),
        "attempts must be a list": {k: v for k, v in ROW.items() if k != "attempts"},
        "attempt 1: missing run": dict(ROW, attempts=[dict(what="x", figure="y")]),
        "needs 3 recorded attempts": _oor(MIN_ATTEMPTS - 1),
        "an analysis and the best": _oor(MIN_ATTEMPTS, analysis=""),
    }
    for msg, bad in bad_rows.items():
        with pytest.raises(ValueError, match=msg):
            load_unmet(_write(tmp_path / "u.yaml", [bad]))
    assert load_unmet(_write(tmp_path / "u.yaml", [_oor(MIN_ATTEMPTS), BUILT_ROW]))


@pytest.mark.parametrize("text,msg", [(None, "missing"), ("rows: [a, b", "does not read"), ("- a\n", "no `rows:`"),
                                      ("other: 1\n", "no `rows:`"), ("rows:\n  - just text\n", "not a mapping")])
def test_a_missing_or_garbled_list_fails(tmp_path, text, msg):
    p = tmp_path / "u.yaml"
    if text is not None:
        p.write_text(text)
    with pytest.raises(ValueError, match=msg):
        load_unmet(p)
    r = subprocess.run([sys.executable, "-m", "digitunebank.unmet", "--file", str(p)], capture_output=True, text=True)
    assert r.returncode == 1 and msg in r.stderr


def test_hold_both_directions(tmp_path):
    listed = _write(tmp_path / "listed.yaml", [ROW, BUILT_ROW])
    empty = _write(tmp_path / "empty.yaml", [])
    hold("x_fig", True, "met", empty)             # met, not listed: fine
    hold("x_fig", False, "3 > 2", listed)         # missed, listed: fine
    hold("x_item", False, "absent", listed)       # not built, listed: fine
    with pytest.raises(UnmetMismatch, match="not listed"):
        hold("x_fig", False, "3 > 2", empty)      # a new miss must be listed
    with pytest.raises(UnmetMismatch, match="met now"):
        hold("x_fig", True, "1 <= 2", listed)     # a stale row must go
    with pytest.raises(UnmetMismatch, match="built now"):
        hold("x_item", True, "exists", listed)    # an item built now: its row must go


def test_probes_see_an_item_built(tmp_path):
    """Each kind of built_when, on a folder where the item is absent and then present."""
    (tmp_path / "tests").mkdir()
    cases = [({"glob": "variants/*low*.yaml"}, "variants/dco_low.yaml", ""),
             ({"contains": {"file": "d.md", "text": "## Settling"}}, "d.md", "# x\n## Settling\n"),
             ({"test": "tests/test_x.py::test_fill"}, "tests/test_x.py", "def test_fill():\n    pass\n")]
    for probe, path, text in cases:
        row = dict(BUILT_ROW, built_when=probe)
        assert probe_built(row, tmp_path)[0] is False
        f = tmp_path / path
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text("x\n" if text else "")
        if text:
            assert probe_built(row, tmp_path)[0] is False      # the file alone is not the item
            f.write_text(text)
        assert probe_built(row, tmp_path)[0] is True
    assert probe_built(dict(BUILT_ROW, built_when={"function": "digitunebank.unmet:hold"}))[0] is True
    assert probe_built(dict(BUILT_ROW, built_when={"function": "digitunebank.unmet:no_such"}))[0] is False


@pytest.mark.parametrize("row_id", [r["id"] for r in load_unmet() if r["kind"] == "not built"])
def test_not_built_rows_are_still_not_built(row_id):
    """Every not-built row of spec/unmet.yaml, probed: an item that exists now fails until its row goes."""
    row = unmet.listed(row_id)
    built, seen = probe_built(row)
    hold(row_id, built, seen)


def test_the_list_holds_phase_two():
    """The specification's phase 2 stays on the list until built: both named variants, the PVT bank, phase noise."""
    ids = {r["id"] for r in load_unmet()}
    assert {"variant_low_band", "variant_high_band", "pvt_bank", "phase_noise_trnoise_vs_noise"} <= ids


def _release_sandbox(tmp_path, rows):
    """A git folder with the project's Makefile and an unmet list; the venv's python stands in for $(PY)."""
    d = tmp_path / "repo"
    (d / "spec").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", d / "Makefile")
    (d / "pyproject.toml").write_text("")
    dtb = d / "dtb"
    dtb.write_text("")
    _write(d / "spec" / "unmet.yaml", rows)
    git = ["git", "-c", "user.name=t", "-c", "user.email=t@t"]
    subprocess.run(git + ["init", "-q"], cwd=d, check=True)
    subprocess.run(git + ["add", "-A"], cwd=d, check=True)
    subprocess.run(git + ["commit", "-qm", "x"], cwd=d, check=True)
    env = {"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
           "GIT_COMMITTER_EMAIL": "t@t", "PATH": "/usr/bin:/bin"}
    r = subprocess.run(["make", "-s", "release", f"PY={sys.executable}", f"DTB={dtb}"], cwd=d, capture_output=True,
                       text=True, env=env)
    tags = subprocess.run(["git", "tag"], cwd=d, capture_output=True, text=True).stdout.split()
    return r, tags


def test_make_release_refuses_while_a_row_is_listed(tmp_path):
    r, tags = _release_sandbox(tmp_path, [ROW])
    assert r.returncode != 0 and tags == []
    assert "x_fig" in r.stdout and "release refused" in r.stderr


def test_make_release_refuses_a_not_built_row_beside_an_out_of_reach_one(tmp_path):
    r, tags = _release_sandbox(tmp_path, [_oor(MIN_ATTEMPTS), BUILT_ROW])
    assert r.returncode != 0 and tags == []
    assert "release refused: 1 row(s)" in r.stderr and "x_item" in r.stderr and "x_fig" not in r.stderr


def test_make_release_tags_when_the_list_is_empty(tmp_path):
    r, tags = _release_sandbox(tmp_path, [])
    assert r.returncode == 0, r.stdout + r.stderr
    assert len(tags) == 1 and tags[0].startswith("v")


def test_make_release_tags_with_only_out_of_reach_rows_and_names_them(tmp_path):
    r, tags = _release_sandbox(tmp_path, [_oor(MIN_ATTEMPTS)])
    assert r.returncode == 0, r.stdout + r.stderr
    assert len(tags) == 1
    assert "standing at this release, out of reach after analysis and 3 attempts: x_fig" in r.stdout
