"""Every spec row's limit through the check's own judge(), one resolution past it (must FAIL) and one inside
(must PASS), on every side of the limit: min, max, both signs of max_abs, contains from below and from above,
equals. The values (tests/cases/limit_edges.yaml) are written independently of spec/dco.yaml, so a limit typed
wrong or a min/max swapped there fails here. Each case is listed in the closing table."""
from pathlib import Path

import pytest
import yaml

from digitunebank.check import judge
from digitunebank.spec import load_spec

SPEC = load_spec()
EDGES = yaml.safe_load((Path(__file__).parent / "cases" / "limit_edges.yaml").read_text())


def _value(x):
    return tuple(x) if isinstance(x, list) else x


def _cases():
    out = []
    for row in SPEC["rows"]:
        for side in ("past", "inside"):
            for x in EDGES.get(row, {}).get(side, []):
                out.append(pytest.param(row, side, _value(x), id=f"{row}-{side}-{x}",
                                        marks=pytest.mark.gate(f"spec: {row}", side)))
    return out


@pytest.mark.parametrize("row,side,x", _cases())
def test_limit_edge(row, side, x):
    ok, margin = judge(SPEC["rows"][row]["limit"], x)
    if side == "past":
        assert not ok and margin < 0, f"{row}: {x} is past the limit {SPEC['rows'][row]['limit']} but passed"
    else:
        assert ok and margin >= 0, f"{row}: {x} is inside the limit {SPEC['rows'][row]['limit']} but failed"


def test_every_row_has_cases_on_every_side():
    """Each spec row has edge cases, and they sit on every side its limit has (within two resolutions of it)."""
    assert set(EDGES) == set(SPEC["rows"]), "limit_edges.yaml and spec/dco.yaml list different rows"
    for row, r in SPEC["rows"].items():
        lim, past, inside = r["limit"], EDGES[row]["past"], EDGES[row]["inside"]
        if "min" in lim:
            assert any(x < lim["min"] for x in past) and any(x >= lim["min"] for x in inside), row
        if "max" in lim:
            assert any(x > lim["max"] for x in past) and any(x <= lim["max"] for x in inside), row
        if "max_abs" in lim:
            assert {x > 0 for x in past} == {True, False} and {x > 0 for x in inside} == {True, False}, row
        if "contains" in lim:
            c = lim["contains"]
            assert any(lo > c for lo, _ in past) and any(hi < c for _, hi in past), row
        if "equals" in lim:
            assert past == [not lim["equals"]] and inside == [lim["equals"]], row



@pytest.mark.parametrize("step_hz,ok", [
    pytest.param(0.0, False, id="0Hz", marks=pytest.mark.gate("check: coarse monotonic", "past")),
    pytest.param(1.0, False, id="+1Hz", marks=pytest.mark.gate("check: coarse monotonic", "past")),
    pytest.param(-1.0, True, id="-1Hz", marks=pytest.mark.gate("check: coarse monotonic", "inside"))])
def test_coarse_monotonic_edge(step_hz, ok):
    """One step of a falling coarse line (~50 MHz steps) made flat, 1 Hz up, or 1 Hz down: only the last is
    monotonic (the frequency is read to ~1 ppm; 1 Hz is the finest step the value carries)."""
    from digitunebank.check import monotonic_down
    f = [2.65e9 - 5e7 * k for k in range(9)]
    f[5] = f[4] + step_hz
    assert monotonic_down(f) is ok
