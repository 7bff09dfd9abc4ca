"""Tail DAC DC bench: linearity, monotonicity and full scale over corners (the MSB mirror at half width is a
patch in tests/faults/, applied to a copy by tests/test_faults.py)."""
import pytest

from digitunebank.benches.tail_dac import run_tail_dac
from digitunebank.variant import load_variant

FS_MAX = 4e-3  # core-current spec at the largest tail code


@pytest.fixture(scope="module")
def variant():
    return load_variant("dco2g4")


@pytest.mark.parametrize("corner_name", ["tt_27_1v80", "ss_125_1v62", "ff_m40_1v98"])
def test_healthy(variant, corner_name, tmp_path):
    r = run_tail_dac(variant, corner_name, tmp_path)
    assert len(r["currents"]) == 32
    assert r["currents"][0] < 1e-6                       # code 0: everything dumped
    assert r["monotonic"]
    assert r["dnl_max_abs"] <= 0.5 and r["inl_max_abs"] <= 0.5
    assert 2.0e-3 < r["i_fullscale"] <= FS_MAX
    if corner_name == "tt_27_1v80":                       # the bias gives the variant's design unit at tt
        assert r["currents"][1] == pytest.approx(variant["tail_dac"]["unit_current"], rel=0.01)

