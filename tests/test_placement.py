"""The bit-mixing promise of the coarse array (placement.py): a table offered as mixed is refused
(placement.check_mixed, a PlacementError naming the coarse units and their centroids against the array centre)
unless every coarse unit's four cells are centred on the array centre, and coarse_array(..., mixing=True) returns
only such a table. Cases: the shared case c-mixing-table (the table a copy without the mixed branch printed;
a missing case file fails), one cell of a unit swapped with its neighbour's (of another unit) while the rest stay mixed (the two
units it touches are named, no other: in a full array the units' centroids average to the centre, so one unit
cannot leave it alone), the product's own tables (pass), removed and garbled tables (fail). All pure data."""
from pathlib import Path

import pytest
import yaml

from digitunebank.cells.tuning_dac import params_from_variant
from digitunebank.placement import PlacementError, check_mixed, coarse_array, format_table, parse_table
from digitunebank.variant import load_variant

REPO = Path(__file__).resolve().parents[1]
CASE = REPO.parent / "shared" / "cases" / "c-mixing-table"
GATE = "placement: bit mixing centroid"


def _product():
    p = params_from_variant(load_variant("dco2g4"), mixing=True)
    return coarse_array(p.coarse_units, p.cols, True), 4 * p.coarse_units // p.cols, p.cols


def _swap(table, a, b):
    """The table with the positions of entries a and b ((unit, sub) each) exchanged."""
    pos = {(k, j): (r, c) for k, j, r, c in table}
    pos[a], pos[b] = pos[b], pos[a]
    return [(k, j, *pos[(k, j)]) for k, j, _, _ in table]


def test_shared_case_unmixed_as_mixed_is_refused():
    f = CASE / "unmixed_as_mixed.yaml"
    assert f.is_file(), f"shared case missing: {f}"
    case = yaml.safe_load(f.read_text())
    assert case["mixing"] is True and case["expected"] == "refused", case
    table, rows, cols = parse_table(case["table"])
    assert (rows, cols) == (case["rows"], case["cols"]), (rows, cols)
    with pytest.raises(PlacementError) as e:
        check_mixed(table, rows, cols)
    msg = str(e.value)
    assert "8 of 8 coarse units are not centred" in msg and "unit 0 centroid (row 0, col 1.5)" in msg, msg
    assert "array centre (row 1.5, col 3.5)" in msg, msg


def test_product_table_is_mixed():
    table, rows, cols = _product()
    assert check_mixed(table, rows, cols) == table
    # and it reads back from its own printed form (format_table and parse_table are inverse)
    assert sorted(parse_table(format_table(table, cols))[0]) == sorted(table)


@pytest.mark.gate(GATE, "inside")
@pytest.mark.parametrize("units,cols", [(8, 8), (4, 8), (12, 8), (6, 6), (2, 4), (16, 8), (8, 4)])
def test_mixed_tables_pass(units, cols):
    table = coarse_array(units, cols, True)
    rows = 4 * units // cols
    assert check_mixed(table, rows, cols) == table
    for k in range(units):            # every unit's centroid is the centre (the promise, recomputed here)
        cells = [(r, c) for u, _, r, c in table if u == k]
        assert sum(r for r, _ in cells) / 4 == (rows - 1) / 2 and sum(c for _, c in cells) / 4 == (cols - 1) / 2


@pytest.mark.gate(GATE, "past")
def test_one_cell_swapped_with_a_neighbour_names_those_units():
    """Unit 3's sub-cell 1 and unit 2's sub-cell 2, side by side in one row, exchange places (the smallest move
    there is: one column each): each unit's centroid a quarter column off the centre, the other six units stay
    mixed and are not named."""
    table, rows, cols = _product()
    pos = {(k, j): (r, c) for k, j, r, c in table}
    (r3, c3), (r2, c2) = pos[(3, 1)], pos[(2, 2)]
    assert r3 == r2 and abs(c3 - c2) == 1, "the case needs the two cells side by side in one row"
    bad = _swap(table, (3, 1), (2, 2))
    with pytest.raises(PlacementError) as e:
        check_mixed(bad, rows, cols)
    msg = str(e.value)
    cc = (cols - 1) / 2
    assert "2 of 8 coarse units" in msg, msg
    assert f"unit 3 centroid (row {(rows - 1) / 2:g}, col {cc + (c2 - c3) / 4:g})" in msg, msg
    assert f"unit 2 centroid (row {(rows - 1) / 2:g}, col {cc + (c3 - c2) / 4:g})" in msg, msg
    assert not any(f"unit {k} centroid" in msg for k in (0, 1, 4, 5, 6, 7)), msg
    # swapped back it passes again (the swap alone makes the difference)
    assert check_mixed(_swap(bad, (3, 1), (2, 2)), rows, cols)


def test_swap_inside_one_unit_still_mixed():
    """Two cells of the same unit exchanged: its centroid does not move, so the table still passes."""
    table, rows, cols = _product()
    assert check_mixed(_swap(table, (2, 0), (2, 3)), rows, cols)


def test_unmixed_table_offered_as_mixed_is_refused():
    table = coarse_array(8, 8, False)
    with pytest.raises(PlacementError, match="8 of 8 coarse units are not centred"):
        check_mixed(table, 4, 8)


def test_too_many_units_for_the_quadrants_is_refused():
    """9 units on 8 columns: 36 cells, a 4 x 8 array holds 32 (the quadrant index ran off the array)."""
    with pytest.raises(PlacementError, match="36 cells for a 4 x 8 array"):
        coarse_array(9, 8, True)


@pytest.mark.gate(GATE, "removed")
@pytest.mark.parametrize("what", ["empty text", "empty table", "one unit missing"])
def test_removed_table_is_refused(what):
    table, rows, cols = _product()
    with pytest.raises(PlacementError):
        if what == "empty text":
            check_mixed(*parse_table(""))
        elif what == "empty table":
            check_mixed([], rows, cols)
        else:
            check_mixed([e for e in table if e[0] != 7], rows, cols)


@pytest.mark.gate(GATE, "garbled")
@pytest.mark.parametrize("damage", ["token", "ragged row", "duplicate cell", "sub-cell 4", "off the array",
                                    "not integers", "size"])
def test_garbled_table_is_refused(damage):
    table, rows, cols = _product()
    text = format_table(table, cols)
    with pytest.raises(PlacementError):
        if damage == "token":
            check_mixed(*parse_table(text.replace("3.1", "3.x", 1)))
        elif damage == "ragged row":
            check_mixed(*parse_table(text + " 9.0"))
        elif damage == "duplicate cell":
            check_mixed(*parse_table(text.replace("3.1", "3.2", 1)))
        elif damage == "sub-cell 4":
            check_mixed(*parse_table(text.replace("3.1", "3.4", 1)))
        elif damage == "off the array":
            check_mixed([(k, j, r + (k == 0 and j == 0) * rows, c) for k, j, r, c in table], rows, cols)
        elif damage == "not integers":
            check_mixed([(str(k), j, r, c) for k, j, r, c in table], rows, cols)
        else:
            check_mixed(table, rows, cols + 2)
