"""Variant validation (one clear error, nothing written) and the spec table's schema."""
import copy
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from digitunebank.spec import STATED_ROWS, load_spec, validate_spec
from digitunebank.variant import VariantError, build_root, validate

ROOT = Path(__file__).resolve().parents[1]


def test_default_variant_loads(v):
    assert v["name"] == "dco2g4" and v["tail_dac"]["bits"] == 5


@pytest.mark.parametrize("key,value,words", [
    ("pair.l", 0.05, ["pair.l", "0.05", "[0.15, 2]"]),
    ("spiral.shape", "hexagon", ["spiral.shape", "hexagon", "octagon | square"]),
    ("tuning_dac.coarse_units", "many", ["tuning_dac.coarse_units", "wrong type"]),
    ("bias.res_w", 0.5, ["bias.res_w", "0.35 | 0.69"]),
])
def test_bad_value_names_key_value_range(v, key, value, words):
    bad = copy.deepcopy(v)
    a, b = key.split(".")
    bad[a][b] = value
    with pytest.raises(VariantError) as exc:
        validate(bad)
    for w in words:
        assert w in str(exc.value)


def test_missing_key(v):
    bad = copy.deepcopy(v)
    del bad["mim_unit"]["w"]
    with pytest.raises(VariantError, match="missing key 'mim_unit.w'"):
        validate(bad)


def test_bad_variant_writes_nothing(tmp_path, v):
    """The CLI on a bad file exits non-zero with one error line and creates no build output."""
    bad = copy.deepcopy(v)
    bad["name"] = "badcase"
    bad["pair"]["nf"] = 1000
    f = tmp_path / "badcase.yaml"
    f.write_text(yaml.safe_dump(bad))
    r = subprocess.run([sys.executable, "-m", "digitunebank.cli", "analyze", str(f)], capture_output=True, text=True)
    assert r.returncode == 2
    assert "pair.nf" in r.stderr and "1000" in r.stderr and "[1, 64]" in r.stderr
    assert not (build_root() / "badcase").exists() and not (ROOT / "build" / "badcase").exists()


def test_spec_schema():
    spec = load_spec()
    for row in STATED_ROWS:
        assert row in spec["rows"]
    for name, row in spec["rows"].items():
        assert row["stated"] and row["reason"] and row["measure"]
        if row["status"] == "revised":
            assert len(row["reason"]) > 80, f"{name}: a revision needs its written reason"
    s = copy.deepcopy(spec)
    del s["rows"]["tile_area"]
    with pytest.raises(ValueError, match="tile_area"):
        validate_spec(s)
    s = copy.deepcopy(spec)
    s["rows"]["core_current"]["corners"] = ["zz_99"]
    with pytest.raises(ValueError, match="unknown corner"):
        validate_spec(s)
