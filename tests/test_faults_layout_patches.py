"""The layout fault patches (tests/faults/, applied by test_medium_layout, test_layout_tail_dac,
test_layout_spiral and test_tile_faults): each header reads (tests/faultpatch.py load) and each patch applies
with `git apply` to a fresh copy of the project, changing only the layout generators' sources."""
import subprocess

import pytest

import faultpatch

LAYOUT_FAULTS = ["medium_mis_size", "medium_short", "medium_open", "medium_spacing",
                 "tail_dac_mis_size", "tail_dac_short", "tail_dac_open", "tail_dac_spacing", "tail_dac_sorted",
                 "spiral_short", "tile_mis_size", "tile_short", "tile_open", "tile_spacing", "coil_keep_zero"]


@pytest.mark.parametrize("name", LAYOUT_FAULTS)
def test_patch_header_reads_and_applies(name, tmp_path):
    f = faultpatch.load(name)
    assert f.fields["target"] == "sources", f.fields
    assert f.files and all(p.startswith("src/digitunebank/layout/") for p in f.files), f.files
    copy = faultpatch.copy_project(tmp_path / "project")
    before = {p: (copy / p).read_text() for p in f.files}
    faultpatch.apply(f, copy)
    assert all((copy / p).read_text() != before[p] for p in f.files)
    # the checkout is unpatched: the patch applies to it as well (--check: nothing is written)
    check = subprocess.run(["git", "apply", "--check", "-"], cwd=faultpatch.REPO, input=f.diff, capture_output=True,
                           text=True)
    assert check.returncode == 0, check.stderr
