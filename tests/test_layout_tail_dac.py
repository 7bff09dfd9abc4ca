"""Tail DAC layout: common-centroid mirror array with dummies, switches, inverters and the xhigh_po bias.
Healthy: clean on both DRC decks and LVS match with no property errors. Each planted fault
(tests/faults/tail_dac_*.patch, applied to a copy of the project whose own code lays the cell out and signs it
off: tests/layoutfaults.py) is caught by the check it targets, which the healthy cell passes. LVS reference =
schematic + one all-vss dummy line (netgen keeps drawn dummies).

The common centroid is read back from the drawn cell, not from mirror_pattern(): layout_tail_dac extracts the
cell, reads each unit's row and column from the .mag and what it drives from the extracted netlist (read_back),
prints that pattern and stops unless check_common_centroid passes it. The healthy layout's read-back is the
pattern mirror_pattern() states; the sorted-units patch (tail_dac_sorted) stops the layout naming the bits.
read_back and check_common_centroid are also run on small written .mag / netlist pairs (no Magic): the gate
"tail dac: common centroid read back" with its four cases."""
import pytest

from digitunebank.layout.tail_dac import (CELL as TOP, UNIT, check_common_centroid, mirror_pattern, pattern_counts,
                                          pattern_text, read_back)
from digitunebank.variant import build_dir, load_variant
from faultpatch import FaultError
from layoutfaults import lvs_clean, verdict, with_healthy

CELL = "tail_dac"
# patch -> the checks its test reads (connectivity faults: LVS only)
FAULTS = {"tail_dac_mis_size": ("drc", "lvs"), "tail_dac_short": ("lvs",), "tail_dac_open": ("lvs",),
          "tail_dac_spacing": ("drc", "lvs"), "tail_dac_sorted": ("lvs",)}
GATE = "tail dac: common centroid read back"


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return with_healthy(CELL, FAULTS, tmp_path_factory.mktemp("tail_dac_faults"))


def test_pattern_common_centroid():
    pat = mirror_pattern(1)
    print("\n" + pattern_text(pat))
    counts = pattern_counts(pat)
    assert {k: counts[str(k)] for k in range(5)} == {k: 2 ** k for k in range(5)} and counts["R"] == 1
    assert all(c == "D" for c in pat[0] + pat[-1]) and all(r[0] == r[-1] == "D" for r in pat)
    rows, cols = len(pat), len(pat[0])
    for bit in "1234":   # centroid at the array centre
        pos = [(r, c) for r in range(rows) for c in range(cols) if pat[r][c] == bit]
        assert sum(r for r, _ in pos) * 2 == (rows - 1) * len(pos)
        assert sum(c for _, c in pos) * 2 == (cols - 1) * len(pos)
    assert check_common_centroid(pat) == []


def test_healthy_clean(results):
    r = results[None]
    assert r["magic"]["errors"] == 0, r["magic"]
    assert r["klayout"]["errors"] == 0, r["klayout"]
    assert r["lvs"]["match"] and r["lvs"]["property_errors"] == 0 and not r["lvs"]["pin_mismatch"], r["lvs"]


@pytest.mark.fault("tail_dac_mis_size")
def test_mis_size_caught_by_lvs(results):
    assert lvs_clean(results[None]["lvs"]), results[None]["lvs"]
    r = verdict(results, "tail_dac_mis_size")
    assert r["magic"]["errors"] == 0 and r["klayout"]["errors"] == 0, (r["magic"], r["klayout"])
    assert not r["lvs"]["match"] and r["lvs"]["property_errors"] > 0, r["lvs"]


@pytest.mark.parametrize("fault", [pytest.param(f, marks=pytest.mark.fault(f))
                                   for f in ("tail_dac_short", "tail_dac_open")])
def test_connectivity_faults_caught_by_lvs(results, fault):
    assert results[None]["lvs"]["match"], results[None]["lvs"]
    r = verdict(results, fault)["lvs"]
    assert not r["match"] and r["reason"].startswith("netlists do not match"), r


@pytest.mark.fault("tail_dac_spacing")
def test_spacing_caught_by_both_drcs(results):
    h = results[None]
    assert h["magic"]["by_rule"].get("met1.2", 0) == 0 and h["klayout"]["by_rule"].get("m1.2", 0) == 0, h
    r = verdict(results, "tail_dac_spacing")
    assert r["magic"]["by_rule"].get("met1.2", 0) > 0, r["magic"]
    assert r["klayout"]["by_rule"].get("m1.2", 0) > 0, r["klayout"]
    assert lvs_clean(r["lvs"]), r["lvs"]          # floating metal: LVS still clean


# ---------------------------------------------------------------------------------- read-back of the drawn array
def _drawn(tmp_path, pattern, nets=None, drop_transform=None):
    """A written .mag (one use of the unit cell per pattern cell, top row first, its instance named after a
    shuffled counter so that names carry no position) and an extracted netlist as Magic writes it for the unit
    (ports bulk, middle column, left column, gate, right column, gate; two fingers sharing the middle column)."""
    rows = len(pattern)
    mag = ["magic", "tech sky130A", "magscale 1 2"]
    spice = [f".subckt {UNIT} b m l g1 r g2", f"X0 r g1 m b sky130_fd_pr__nfet_01v8 w=6 l=1",
             f"X1 m g2 l b sky130_fd_pr__nfet_01v8 w=6 l=1", ".ends", "", f".subckt {TOP} out dump vdd vss b0 b1 b2 b3 b4"]
    n = 0
    for r, row in enumerate(pattern):
        for c, kind in enumerate(row):
            inst = f"u{(37 * n) % 997}"
            n += 1
            x, y = 744 * c + 426, 1558 * (rows - 1 - r) + 780
            mag += [f"use {UNIT}  {inst}", "timestamp 1"]
            if inst != drop_transform:
                mag.append(f"transform 1 0 {x} 0 1 {y}")
            mag.append("box -425 -779 425 779")
            if nets and (r, c) in nets:
                d = nets[(r, c)]
            else:
                d = {"D": "vss", "R": "ref"}.get(kind, f"t{kind}")
            g = "vss" if kind == "D" else "ref"
            if d is not None:
                spice.append(f"X{inst} vss {d} vss {g} vss {g} {UNIT}")
    spice += [".ends"]
    (tmp_path / f"{TOP}.mag").write_text("\n".join(mag + ["<< end >>"]) + "\n")
    (tmp_path / f"{TOP}_lay.spice").write_text("\n".join(spice) + "\n")
    return tmp_path / f"{TOP}.mag", tmp_path / f"{TOP}_lay.spice"


def _read(tmp_path, pattern, **kw):
    """(pattern read back, top row first; problems of read_back + check_common_centroid)."""
    grid, probs = read_back(*_drawn(tmp_path, pattern, **kw))
    top_first = grid[::-1]
    return top_first, probs + check_common_centroid(top_first)


def _swapped(pattern, a, b):
    out = [row[:] for row in pattern]
    (ra, ca), (rb, cb) = a, b
    out[ra][ca], out[rb][cb] = out[rb][cb], out[ra][ca]
    return out


def _sorted_units(pattern):
    """The sorted-units drawing of tests/faults/tail_dac_sorted.patch, as a pattern (top row first)."""
    bottom_first = pattern[::-1]
    units = iter(sorted(c for row in bottom_first[1:-1] for c in row[1:-1]))
    out = [row if r in (0, len(bottom_first) - 1) else [row[0]] + [next(units) for _ in row[1:-1]] + [row[-1]]
           for r, row in enumerate(bottom_first)]
    return out[::-1]


@pytest.mark.gate(GATE, "inside")
def test_read_back_of_the_stated_pattern_passes(tmp_path):
    got, probs = _read(tmp_path, mirror_pattern(1))
    assert probs == [] and got == mirror_pattern(1), (probs, pattern_text(got))


@pytest.mark.gate(GATE, "past")
def test_two_units_of_bits_3_and_4_swapped_fail_naming_both(tmp_path):
    """A bit-3 unit and the bit-4 unit beside it exchange places (one column each): bits 3 and 4 off the centre
    by 1/8 and 1/16 of a column; bits 0, 1, 2, R and the ring are not named."""
    pat = mirror_pattern(1)
    assert pat[1][3] == "4" and pat[1][4] == "3"
    got, probs = _read(tmp_path, _swapped(pat, (1, 3), (1, 4)))
    text = "; ".join(probs)
    assert len(probs) == 2 and "bit 3 (8 units): centroid (row 2.5, col 4.375)" in text, text
    assert "bit 4 (16 units): centroid (row 2.5, col 4.5625)" in text, text


def test_one_bit_4_unit_drawn_as_dummy_names_bit_4_alone(tmp_path):
    pat = mirror_pattern(1)
    pat[1][1] = "D"
    _, probs = _read(tmp_path, pat)
    assert probs == ["bit 4: 15 units drawn, 16 expected"], probs


def test_sorted_units_fail_naming_every_bit_off_centre(tmp_path):
    got, probs = _read(tmp_path, _sorted_units(mirror_pattern(1)))
    text = "; ".join(probs)
    for k in "1234":
        assert f"bit {k} (" in text and "centroid" in text, text
    assert "bit 0 (1 unit) at row 4 col 1, not next to the array centre" in text, text
    assert "the reference (1 unit) at row 1 col 8" in text, text


def test_bit_0_and_reference_exchanged_still_common_centroid(tmp_path):
    """bit 0 and R sit point-symmetric next to the centre: exchanging them keeps the promise."""
    pat = mirror_pattern(1)
    r0 = next((r, c) for r, row in enumerate(pat) for c, x in enumerate(row) if x == "0")
    rr = next((r, c) for r, row in enumerate(pat) for c, x in enumerate(row) if x == "R")
    assert _read(tmp_path, _swapped(pat, r0, rr))[1] == []


def test_dummy_ring_broken_is_named(tmp_path):
    """A corner dummy and a bit-4 unit exchanged: the ring is named (and bit 4, whose centroid moves)."""
    _, probs = _read(tmp_path, _swapped(mirror_pattern(1), (0, 0), (1, 1)))
    assert probs[0] == "dummy ring broken: row 0 col 0 holds bit 4", probs
    assert len(probs) == 2 and probs[1].startswith("bit 4 (16 units): centroid"), probs


@pytest.mark.gate(GATE, "removed")
@pytest.mark.parametrize("what", ["netlist", "layout", "one unit's netlist line"])
def test_read_back_input_removed_fails(tmp_path, what):
    mag, spice = _drawn(tmp_path, mirror_pattern(1), nets={(2, 4): None} if what == "one unit's netlist line" else None)
    if what == "netlist":
        spice.unlink()
    elif what == "layout":
        mag.unlink()
    if what == "one unit's netlist line":
        _, probs = read_back(mag, spice)
        assert any("not in the extracted netlist" in p and "row 3 col 4" in p for p in probs), probs
    else:
        with pytest.raises(RuntimeError, match="read-back"):
            read_back(mag, spice)


@pytest.mark.gate(GATE, "garbled")
@pytest.mark.parametrize("damage", ["unit drives out", "no unit subckt", "no transform", "unknown kind"])
def test_read_back_garbled_fails(tmp_path, damage):
    if damage == "unit drives out":
        got, probs = _read(tmp_path, mirror_pattern(1), nets={(2, 4): "out"})
        assert any("neither a bit unit, the reference nor a dummy" in p for p in probs), probs
    elif damage == "no unit subckt":
        mag, spice = _drawn(tmp_path, mirror_pattern(1))
        spice.write_text(spice.read_text().replace(f".subckt {UNIT}", ".subckt other_cell"))
        with pytest.raises(RuntimeError, match=f"holds no .subckt {UNIT}"):
            read_back(mag, spice)
    elif damage == "no transform":
        with pytest.raises(RuntimeError, match="has no transform"):
            read_back(*_drawn(tmp_path, mirror_pattern(1), drop_transform="u37"))
    else:
        pat = mirror_pattern(1)
        pat[2][2] = "X"
        assert check_common_centroid(pat) == ["mirror array: row 2 col 2 holds 'X', not one of 0 1 2 3 4 R D"]


@pytest.mark.gate(GATE, "inside")
def test_healthy_layout_reads_back_the_stated_pattern(results):
    """The healthy layout ran its read-back (it would have stopped otherwise) and wrote the pattern it read
    from the drawing: the one mirror_pattern() states."""
    assert results[None]["lvs"]["match"], results[None]["lvs"]
    got = (build_dir(load_variant("dco2g4")) / "layout" / f"{TOP}_pattern.txt").read_text()
    assert got == pattern_text(mirror_pattern(1)) + "\n", got


@pytest.mark.fault("tail_dac_sorted")
def test_sorted_units_stop_the_layout_naming_the_bits(results):
    """The patched copy draws the units in sorted order: its own layout reads the array back and stops, naming
    bit 4 (and the others off centre); the healthy layout passed the same read-back."""
    assert results[None]["lvs"]["match"], results[None]["lvs"]
    with pytest.raises(FaultError) as e:
        verdict(results, "tail_dac_sorted")
    msg = str(e.value)
    assert "the drawn mirror array is not the common-centroid array" in msg, msg
    assert "bit 4 (16 units): centroid" in msg and "array centre (row 2.5, col 4.5)" in msg, msg


def test_layout_stage_prints_a_refused_array_as_a_failure(monkeypatch, capsys):
    """`digitunebank layout` turns a generator's refusal (the read-back above) into one FAIL line and exit 1."""
    from digitunebank import cli
    from digitunebank.layout import run

    def refuse(v, cell=None):
        raise ValueError(f"{TOP}: the drawn mirror array is not the common-centroid array: bit 4 ...")
    monkeypatch.setattr(run, "layout_all", refuse)
    assert cli.main(["layout", "dco2g4", "--cell", "tail_dac"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("digitunebank layout: FAIL: ") and "not the common-centroid array" in err, err
