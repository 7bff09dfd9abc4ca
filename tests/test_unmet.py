"""The one list of figures not yet met (spec/unmet.yaml): its schema, hold() in both directions, and
`make release`, which tags only while the list is empty and refuses with the rows otherwise."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from digitunebank.unmet import KEYS, UnmetMismatch, hold, load_unmet

ROOT = Path(__file__).resolve().parents[1]
ROW = dict(id="x_fig", what="a figure", where="tests/test_unmet.py", figure="3", limit="<= 2", why="because",
           close="a fix")


def _write(path, rows):
    path.write_text(yaml.safe_dump({"rows": rows}))
    return path


def test_schema(tmp_path):
    for k in KEYS:
        bad = dict(ROW)
        del bad[k]
        with pytest.raises(ValueError, match=k):
            load_unmet(_write(tmp_path / "u.yaml", [bad]))
    with pytest.raises(ValueError, match="twice"):
        load_unmet(_write(tmp_path / "u.yaml", [ROW, ROW]))


def test_hold_both_directions(tmp_path):
    listed = _write(tmp_path / "listed.yaml", [ROW])
    empty = _write(tmp_path / "empty.yaml", [])
    hold("x_fig", True, "met", empty)             # met, not listed: fine
    hold("x_fig", False, "3 > 2", listed)         # missed, listed: fine
    with pytest.raises(UnmetMismatch, match="not listed"):
        hold("x_fig", False, "3 > 2", empty)      # a new miss must be listed
    with pytest.raises(UnmetMismatch, match="met now"):
        hold("x_fig", True, "1 <= 2", listed)     # a stale row must go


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


def test_make_release_tags_when_the_list_is_empty(tmp_path):
    r, tags = _release_sandbox(tmp_path, [])
    assert r.returncode == 0, r.stdout + r.stderr
    assert len(tags) == 1 and tags[0].startswith("v")
