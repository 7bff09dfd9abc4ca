"""No planted fault lives in the product: src/ carries no fault option, hook, registry or planting code (the faults
are patches in tests/faults/, applied to copies). The scan is shown to flag a planted switch, and `--fault` is
refused by the command line."""
import re
from pathlib import Path

import pytest

from digitunebank.cli import main

SRC = Path(__file__).resolve().parents[1] / "src"
# words of a fault switch: the option, hooks and registries the product once carried, and planting code
SWITCH = re.compile(r"(?i)\bfaults?\b|\bfault=|width_scale|msb_scale|short_unit|plant_|mis_size|sw_w_steps|"
                    r"spacing_gap|rm_len_um|pair_half|msb_half|coarse_short|_faults\.json")
ALLOWED = re.compile(r"(?i)page faults")      # jobs.py: the operating system's page faults, not a planted one


def switches(root: Path) -> list:
    """Every line under root (any text file) that names a fault switch: ['path:line: text']."""
    hits = []
    for p in sorted(root.rglob("*")):
        if not p.is_file() or "__pycache__" in p.parts or p.suffix in (".pyc",) or ".egg-info" in str(p):
            continue
        try:
            text = p.read_text()
        except UnicodeDecodeError:
            continue
        for i, ln in enumerate(text.splitlines(), 1):
            if SWITCH.search(ALLOWED.sub("", ln)):
                hits.append(f"{p.relative_to(root)}:{i}: {ln.strip()}")
    return hits


def test_src_has_no_fault_switch():
    hits = switches(SRC)
    assert not hits, "\n".join(hits)


@pytest.mark.parametrize("line", ["def core(p, fault=None):", "    width_scale = 0.5", "FAULTS = {}",
                                  "json.dump(x, open('dtb_dco_faults.json', 'w'))", "def plant_tile_fault(d):",
                                  "    if k == p.short_unit:"])
def test_scan_flags_a_planted_switch(tmp_path, line):
    (tmp_path / "pkg").mkdir()
    (tmp_path / "pkg" / "m.py").write_text(f"# page faults are fine\n{line}\n")
    hits = switches(tmp_path)
    assert len(hits) == 1 and hits[0].startswith("pkg/m.py:2:"), hits


def test_scan_passes_page_faults_alone(tmp_path):
    (tmp_path / "m.py").write_text("# 2.3x the page faults of an ngspice run\n")
    assert switches(tmp_path) == []


def test_cli_refuses_fault_option(capsys):
    with pytest.raises(SystemExit) as e:
        main(["check", "dco2g4", "--fault", "pair_half"])
    assert e.value.code == 2
    assert "--fault" in capsys.readouterr().err
