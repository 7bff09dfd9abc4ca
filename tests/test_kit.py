"""A kit that is not under $PDK_ROOT is refused with its name, before any bench or layout runs (the made-up
name `nokit` stands for any wrong kit)."""
import pytest

from digitunebank.ngspice import SimError, model_lib
from digitunebank.signoff.magic import libs_tech


def test_wrong_kit_is_refused_by_name(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SimError, match="nokit"):
        model_lib()
    with pytest.raises(RuntimeError, match="nokit"):
        libs_tech()


def test_the_kit_of_this_machine_is_found():
    assert model_lib().name == "sky130.lib.spice" and model_lib().is_file()
    assert (libs_tech() / "magic" / "sky130A.magicrc").is_file()
