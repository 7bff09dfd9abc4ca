"""Variant validation (one clear error, nothing written) and the spec table's schema."""
import copy
import re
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


def test_every_corner_names_its_interconnect_corner():
    """spec/dco.yaml pairs each corner with the extraction its post-layout figures are taken on: the kit's R/C
    sections with the interconnect corner of the same letters (ll lrlc, lh lrhc, hh hrhc, hl hrlc), the device
    corners with the nominal style, each interconnect corner used with its reason."""
    from digitunebank.spec import interconnect_pairs
    spec = load_spec()
    pairs = interconnect_pairs(spec)
    assert set(pairs) == set(spec["corners"])
    want = {"tt": "nominal", "ss": "nominal", "ff": "nominal", "ll": "lrlc", "lh": "lrhc", "hh": "hrhc", "hl": "hrlc"}
    for c, d in spec["corners"].items():
        assert pairs[c] == want[d["process"]], (c, pairs[c])
    for ic in set(pairs.values()):
        assert len(spec["interconnect"][ic].split()) >= 10, ic


@pytest.mark.parametrize("change,msg", [
    (lambda s: s["corners"]["ll_125_1v98"].update(interconnect="lrxc"), "interconnect 'lrxc' is not one of"),
    (lambda s: s["corners"]["ll_125_1v98"].update(interconnect="orig"), "interconnect 'orig' is not one of"),
    (lambda s: s["corners"]["tt_27_1v80"].pop("interconnect"), "no `interconnect`"),
    (lambda s: s["interconnect"].pop("lrlc"), "has no reason"),
    (lambda s: s["interconnect"].update(lrlc="  "), "has no reason"),
    (lambda s: s.pop("interconnect"), "no `interconnect:` block"),
    (lambda s: s["interconnect"].update(hrxc="a reason"), "not extraction styles of the kit"),
], ids=["unknown", "not_a_corner_style", "missing", "no_reason", "blank_reason", "no_block", "unknown_reason"])
def test_interconnect_field_refused_when_unknown_or_missing(change, msg):
    s = copy.deepcopy(load_spec())
    change(s)
    with pytest.raises(ValueError, match=re.escape(msg)):
        validate_spec(s)


def test_interconnect_corners_are_the_kits_extraction_styles():
    """corners.INTERCONNECT offers exactly the kit's ngspice extraction variants that are interconnect corners
    (sky130A.tech `style ngspice variants ...`, less `orig` and `si`), nominal as ngspice()."""
    from digitunebank.corners import INTERCONNECT, magic_style
    from digitunebank.signoff.magic import libs_tech
    tech = (libs_tech() / "magic" / "sky130A.tech").read_text()
    m = re.search(r"^\s*style\s+ngspice\s+variants\s+(\S+)\s*$", tech, re.M)
    assert m, "no `style ngspice variants` line in the kit's tech"
    variants = [x.strip("()") for x in m.group(1).split(",")]
    assert sorted(INTERCONNECT) == sorted(["nominal" if x == "" else x for x in variants if x not in ("orig", "si")])
    assert all(INTERCONNECT[k] == f"ngspice({'' if k == 'nominal' else k})" for k in INTERCONNECT)
    with pytest.raises(ValueError, match="not one of the kit's extraction styles"):
        magic_style("hrhx")
