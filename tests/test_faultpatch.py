"""The planted-fault machinery (tests/faultpatch.py) refuses what it cannot use: a patch without its deliberate-bug
header or a field of it, a header without a diff, a diff that does not apply to the copy, a copy whose sources the
stage would not import. Every patch in tests/faults/ reads and applies to a fresh copy of the project."""
import pytest

import faultpatch
from faultpatch import FaultError

GOOD = faultpatch.FAULT_DIR / "pair_half.patch"


def _write(tmp_path, monkeypatch, text):
    monkeypatch.setattr(faultpatch, "FAULT_DIR", tmp_path)
    (tmp_path / "x.patch").write_text(text)
    return "x"


def test_header_is_read():
    f = faultpatch.load("pair_half")
    assert f.fields["fault"] and f.fields["caught by"] and f.files == ["src/digitunebank/cells/core.py"]


@pytest.mark.parametrize("damage", ["first line", "a field", "the diff"])
def test_damaged_patch_is_refused(tmp_path, monkeypatch, damage):
    text = GOOD.read_text()
    if damage == "first line":
        text = text.replace("# DELIBERATE TEST BUG", "# a test bug", 1)
    elif damage == "a field":
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith("# caught by")) + "\n"
    else:
        text = text[:text.index("diff --git")]
    name = _write(tmp_path, monkeypatch, text)
    with pytest.raises(FaultError):
        faultpatch.load(name)


def test_missing_patch_is_refused():
    with pytest.raises(FaultError):
        faultpatch.load("no_such_fault")


def test_patch_that_does_not_apply_is_refused(tmp_path, monkeypatch):
    copy = faultpatch.copy_project(tmp_path / "copy")
    text = GOOD.read_text().replace("-    wt = round(p.pair_w * p.pair_nf, 3)", "-    wt = round(p.pair_w * 3, 3)")
    (tmp_path / "p").mkdir()
    name = _write(tmp_path / "p", monkeypatch, text)
    with pytest.raises(FaultError, match="does not apply"):
        faultpatch.apply(name, copy)


def test_copy_goes_into_a_fresh_folder(tmp_path):
    (tmp_path / "taken").mkdir()
    with pytest.raises(FaultError):
        faultpatch.copy_project(tmp_path / "taken")


def test_stage_refused_when_the_copy_has_no_sources(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(FaultError, match="would not import the copy"):
        faultpatch.run_stage(tmp_path / "empty", ["check", "--help"], tmp_path / "build", 1)


@pytest.mark.parametrize("name", faultpatch.names())
def test_every_patch_reads(name):
    f = faultpatch.load(name)
    assert f.files and f.fields["target"]


@pytest.mark.parametrize("name", [n for n in faultpatch.names() if faultpatch.load(n).fields["target"] == "sources"])
def test_every_source_patch_applies_to_a_fresh_copy(tmp_path, name):
    """(patches of generated files are applied by the tests that generate them)"""
    f = faultpatch.load(name)
    copy = faultpatch.copy_project(tmp_path / "copy")
    before = {p: (copy / p).read_text() for p in f.files}
    faultpatch.apply(f, copy)
    assert all((copy / p).read_text() != before[p] for p in f.files)
    assert all((faultpatch.REPO / p).read_text() == before[p] for p in f.files)   # the checkout is untouched
