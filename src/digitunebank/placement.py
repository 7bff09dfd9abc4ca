"""Placement tables: where each medium cell of the coarse array sits. Data read by schematic, benches, layout.

Array: rows x cols positions of medium cells, split into four quadrants.
- no mixing: coarse unit k fills four consecutive positions in row-major order (thesis Fig. 3.22);
- bit mixing (thesis Fig. 3.23): sub-cell j of unit k goes to quadrant (j + k) mod 4 (a rotation, so every
  quadrant holds every bit-line index equally often), at the same index inside each quadrant, with the quadrants
  mirrored about the array's centre lines: each unit's four cells have their centroid at the array centre,
  so linear gradients cancel in every coarse step.

The promise of bit mixing is checked, not assumed: `check_mixed` refuses a table offered as mixed unless it
fills the array (every position once, every unit's sub-cells 0..3 once each) and every coarse unit's four
cells have their centroid at the array centre on both axes (integer arithmetic in the table's grid: exact for
a gradient linear in row and column). `coarse_array(..., mixing=True)` returns only a table that passes it, and
the tuning-DAC layout applies it to the table read back from the drawn array (layout/tuning_dac.py
`check_placement`).
"""


class PlacementError(ValueError):
    """A placement table that does not hold what it claims (or cannot be read)."""


def coarse_array(units: int, cols: int, mixing: bool) -> list:
    """Return [(unit, sub, row, col)] for the 4*units medium cells of the coarse array. With mixing the table
    is returned only if `check_mixed` passes it."""
    n = 4 * units
    rows = n // cols
    if not mixing:
        return [(i // 4, i % 4, i // cols, i % cols) for i in range(n)]
    if rows % 2 or cols % 2:
        raise ValueError(f"bit mixing needs an even number of rows and columns, got {rows} x {cols}")
    qr, qc = rows // 2, cols // 2
    table = []
    for k in range(units):
        for j in range(4):
            q = (j + k) % 4
            r, c = divmod(k, qc)        # same index in each quadrant
            rr = qr + r if q in (2, 3) else qr - 1 - r
            cc = qc + c if q in (1, 3) else qc - 1 - c
            table.append((k, j, rr, cc))
    return check_mixed(table, rows, cols)


def check_mixed(table: list, rows: int, cols: int) -> list:
    """Return `table` ([(unit, sub, row, col)]) if it is a bit-mixed placement of a rows x cols array; raise
    PlacementError otherwise, naming what fails:
    - the table must be readable: integer entries, every position inside the array exactly once, units
      0..U-1 each with sub-cells 0..3 exactly once, 4U = rows x cols;
    - every coarse unit's four cells must have their centroid at the array centre on both axes (row and column
      sums compared as integers: 2 * sum(row) == 4 * (rows - 1), likewise for columns), so a gradient linear in
      row and column adds the same to every coarse unit. Every unit that fails is named, with its centroid and
      the centre."""
    if not isinstance(rows, int) or not isinstance(cols, int) or isinstance(rows, bool) or rows < 1 or cols < 1:
        raise PlacementError(f"placement: array size {rows!r} x {cols!r} is not a positive integer pair")
    try:
        entries = [tuple(e) for e in table]
    except TypeError as exc:
        raise PlacementError(f"placement: table is not a list of (unit, sub, row, col): {exc}") from None
    if not entries:
        raise PlacementError("placement: empty table")
    for e in entries:
        if len(e) != 4 or not all(isinstance(x, int) and not isinstance(x, bool) for x in e):
            raise PlacementError(f"placement: entry {e!r} is not four integers (unit, sub, row, col)")
    if len(entries) != rows * cols:
        raise PlacementError(f"placement: {len(entries)} cells for a {rows} x {cols} array ({rows * cols} positions)")
    seen: dict = {}
    for k, j, r, c in entries:
        if not (0 <= r < rows and 0 <= c < cols):
            raise PlacementError(f"placement: unit {k} sub-cell {j} at row {r} col {c}, outside the {rows} x {cols} array")
        if (r, c) in seen:
            raise PlacementError(f"placement: row {r} col {c} holds both {seen[(r, c)]} and {k}.{j}")
        seen[(r, c)] = f"{k}.{j}"
    units: dict = {}
    for k, j, r, c in entries:
        units.setdefault(k, []).append((j, r, c))
    if sorted(units) != list(range(len(units))):
        raise PlacementError(f"placement: units {sorted(units)} are not 0..{len(units) - 1}")
    for k, cells in sorted(units.items()):
        if sorted(j for j, _, _ in cells) != [0, 1, 2, 3]:
            raise PlacementError(f"placement: unit {k} has sub-cells {sorted(j for j, _, _ in cells)}, not 0..3")
    off = []
    for k, cells in sorted(units.items()):
        sr, sc = sum(r for _, r, _ in cells), sum(c for _, _, c in cells)
        if 2 * sr != 4 * (rows - 1) or 2 * sc != 4 * (cols - 1):
            off.append(f"unit {k} centroid (row {sr / 4:g}, col {sc / 4:g})")
    if off:
        raise PlacementError(f"placement offered as bit-mixed, but {len(off)} of {len(units)} coarse units are not "
                             f"centred on the array centre (row {(rows - 1) / 2:g}, col {(cols - 1) / 2:g}), "
                             f"so a linear gradient does not cancel: " + "; ".join(off))
    return table


def format_table(table: list, cols: int) -> str:
    """Array drawn as text: 'k.j' per position (unit.sub-cell), row 0 first."""
    rows = len(table) // cols
    grid = [["" for _ in range(cols)] for _ in range(rows)]
    for k, j, r, c in table:
        grid[r][c] = f"{k}.{j}"
    return "\n".join(" ".join(f"{x:>5}" for x in row) for row in grid)


def parse_table(text: str) -> tuple:
    """The inverse of format_table: (table, rows, cols) from lines of 'k.j' tokens, line i = row i. Raises
    PlacementError on a token that is not unit.sub-cell, rows of unequal length or no rows."""
    if not isinstance(text, str):
        raise PlacementError(f"placement: table text is {type(text).__name__}, not text")
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise PlacementError("placement: table text has no rows")
    cols = len(lines[0])
    table = []
    for r, toks in enumerate(lines):
        if len(toks) != cols:
            raise PlacementError(f"placement: row {r} has {len(toks)} cells, row 0 has {cols}")
        for c, tok in enumerate(toks):
            k, dot, j = tok.partition(".")
            if not dot or not k.isdigit() or not j.isdigit():
                raise PlacementError(f"placement: row {r} col {c}: '{tok}' is not unit.sub-cell")
            table.append((int(k), int(j), r, c))
    return table, len(lines), cols
