"""Which design a datasheet describes: its *design of record*, written into the datasheet and held against the
design as it is now.

    record(v, tile_dir)          -> dict   the design as it is: {item: (what, fingerprint)} and its parameters
    section(rec)                 -> list   the datasheet's lines for it (the "Design of record" section)
    read_section(md_text)        -> dict   that section read back from a datasheet ({} when it is not there)
    stale(v, md_text, tile_dir)  -> list   every way the datasheet's design differs from the current one

The items, each a SHA-256 (first 16 hex digits) of a canonical text:
* spec corners: spec/dco.yaml's `corners` (process, temperature, supply and whatever else each corner names), as
  sorted JSON; the corner names are written out as well.
* spec rows: every row's limit and corners, as sorted JSON.
* variant: the variant file as loaded (every design parameter), as sorted JSON; the parameters are also written
  out one by one (the datasheet's "Design parameters" table), so a difference is named parameter by parameter.
* schematic netlist: the DCO netlist the benches simulate (netlists.dco_module, Hdl21's SPICE) and the spiral's
  lumped-model subcircuit.
* kit ngspice init: the lines every deck folder's .spiceinit holds (ngspice.init_lines).
* layout: the unfilled tile's Magic hierarchy as `digitunebank layout <v> --cell tile` writes it (every .mag
  reached from dtb_dco.mag through its `use` lines; the `timestamp` lines, which change on every run, left
  out): what extraction reads.

What it does not see (said in the README): a change in a bench's method, the extraction procedure or the check's
code that leaves all of the above as they were. `digitunebank datasheet <v> --check` after a `make` (the
regeneration from the results) is what compares the figures.

stale() also reads the datasheet's specification table: every (row, corner) pair of spec/dco.yaml must be a line
of it with the specification's limit, and no other pair may be; so a datasheet written before the design of record
existed is refused naming the corners, rows and limits that differ, not only the missing section.
"""
from __future__ import annotations

import hashlib
import json
import re
from pathlib import Path

from ..analysis.run import fmt_limit
from ..spec import SPEC, load_spec

HEAD = "## Design of record"
PARAM_HEAD = "### Design parameters"
ITEMS = ("spec corners", "spec rows", "variant", "schematic netlist", "kit ngspice init", "layout")
NOT_THERE = "not there"


def _sha(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def _canon(x) -> str:
    return json.dumps(x, sort_keys=True, default=str)


def leaves(tree: dict, prefix: str = "") -> dict:
    """{dotted.name: value} of every leaf of a nested dict (the variant's parameters)."""
    out = {}
    for k, x in tree.items():
        name = f"{prefix}{k}"
        if isinstance(x, dict):
            out.update(leaves(x, name + "."))
        else:
            out[name] = x
    return out


def mag_hierarchy(tile_dir, top: str = "dtb_dco") -> str:
    """The text of every .mag reached from <top>.mag through `use` lines, timestamps left out, in a fixed order.
    Raises FileNotFoundError naming a cell whose .mag is not there."""
    tile_dir = Path(tile_dir)
    seen, order, todo = set(), [], [top]
    while todo:
        cell = todo.pop()
        if cell in seen:
            continue
        seen.add(cell)
        p = tile_dir / f"{cell}.mag"
        if not p.is_file():
            raise FileNotFoundError(f"layout: {p} is not there (cell {cell} of the tile)")
        lines = [ln for ln in p.read_text().splitlines() if not ln.startswith("timestamp")]
        order.append(f"== {cell}\n" + "\n".join(lines))
        todo += [ln.split()[1] for ln in lines if ln.startswith("use ")]
    return "\n".join(sorted(order))


def record(v: dict, tile_dir=None, spec_path=SPEC) -> dict:
    """The design as it is now. tile_dir: the folder of the tile's .mag files (None: the layout item reads
    'not there', which stale() reports as a difference)."""
    from ..netlist import to_spice
    from ..netlists import _BUILD, dco_module, spiral_subckt
    from ..ngspice import init_lines
    spec = load_spec(Path(spec_path))
    with _BUILD:
        net = to_spice(dco_module(v)) + spiral_subckt(v)
    rows = {r: {"limit": row["limit"], "corners": row["corners"]} for r, row in spec["rows"].items()}
    init = init_lines()
    items = {
        "spec corners": (", ".join(spec["corners"]), _sha(_canon(spec["corners"]))),
        "spec rows": (f"{len(rows)} rows, {sum(len(r['corners']) for r in rows.values())} row/corner pairs",
                      _sha(_canon(rows))),
        "variant": (f"variants/{v['name']}.yaml as loaded", _sha(_canon(v))),
        "schematic netlist": (f"{net.count(chr(10))} lines of SPICE", _sha(net)),
        "kit ngspice init": ("; ".join(init), _sha("\n".join(init))),
    }
    if tile_dir is not None and (Path(tile_dir) / "dtb_dco.mag").is_file():
        mag = mag_hierarchy(tile_dir)
        items["layout"] = (f"{mag.count('== ')} cells of the unfilled tile", _sha(mag))
    else:
        items["layout"] = (NOT_THERE, NOT_THERE)
    return {"items": items, "params": {k: _canon(x) for k, x in leaves(v).items()}}


def results_of(now: dict, results: dict, names: dict | None = None) -> list:
    """One line per result file that is there ({"pre"|"post"|"mc": the loaded JSON}, each named by `names`, the
    datasheet's DESCR): 'of this design', or what of its recorded design (check.design_items, written by check,
    check --post-layout and mc) differs from `now`; a file that records none is named too. An item a stage does
    not draw (the layout of mc) is 'not there' in its record and not compared."""
    out = []
    for key, res in results.items():
        if res is None:
            continue
        got = (res.get("raw", {}) if key != "mc" else res).get("design")
        name = (names or {}).get(key, key)
        if not isinstance(got, dict):
            out.append(f"{name}: does not say which design it is of (written before the design of record)")
            continue
        diff = [k for k in ITEMS if k not in got or (got[k][1] != NOT_THERE and now["items"][k][1] != NOT_THERE
                                                      and got[k][1] != now["items"][k][1])]
        out.append(f"{name}: of this design" if not diff else
                   f"{name}: of another design ({', '.join(diff)} differ{'s' if len(diff) == 1 else ''})")
    return out


def section(rec: dict, of_design=()) -> list:
    L = [HEAD, "",
         "The design these figures are of, as `digitunebank datasheet` found it when it wrote this file (SHA-256, "
         "first 16 hex digits, of each item's canonical text; `digitunebank datasheet <variant> --design` holds "
         "this section against the design as it is now, and `make test` runs it on the committed datasheet).", "",
         "| item | what | fingerprint |", "|---|---|---|"]
    L += [f"| {k} | {rec['items'][k][0]} | `{rec['items'][k][1]}` |" for k in ITEMS]
    if of_design:
        L += ["", "The result files against it (each records the design it was made of):", ""]
        L += [f"- {x}" for x in of_design]
    L += ["", PARAM_HEAD, "", "| parameter | value |", "|---|---|"]
    L += [f"| `{k}` | `{x}` |" for k, x in rec["params"].items()]
    return L


def _table_rows(text: str) -> list:
    return [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in text.splitlines()
            if ln.strip().startswith("|") and not re.fullmatch(r"\|[-| ]+\|", ln.strip())]


def read_section(md_text: str) -> dict:
    """{'items': {item: (what, fingerprint)}, 'params': {name: value}} from a datasheet; {} when it has no
    design-of-record section. A section whose tables do not read raises ValueError naming the line."""
    if HEAD not in md_text:
        return {}
    body = md_text.split(HEAD, 1)[1]
    body = re.split(r"^## ", body, maxsplit=1, flags=re.M)[0]
    if PARAM_HEAD not in body:
        raise ValueError(f"datasheet: '{HEAD}' has no '{PARAM_HEAD}' table")
    items_txt, params_txt = body.split(PARAM_HEAD, 1)
    items, params = {}, {}
    for cells in _table_rows(items_txt)[1:]:
        if len(cells) != 3:
            raise ValueError(f"datasheet: design-of-record line does not read: {'|'.join(cells)}")
        items[cells[0]] = (cells[1], cells[2].strip("`"))
    for cells in _table_rows(params_txt)[1:]:
        if len(cells) != 2:
            raise ValueError(f"datasheet: design parameter line does not read: {'|'.join(cells)}")
        params[cells[0].strip("`")] = cells[1].strip("`")
    return {"items": items, "params": params}


SPEC_TABLE_HEAD = "| row | corner | requirement | limit |"


def spec_pairs(md_text: str) -> dict:
    """{(row, corner): limit text} of the datasheet's specification table (its first two and fourth columns)."""
    out = {}
    if SPEC_TABLE_HEAD not in md_text:
        return out
    tab = md_text.split(SPEC_TABLE_HEAD, 1)[1]
    for ln in tab.splitlines()[2:]:
        if not ln.startswith("|"):
            break
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        out[(cells[0], cells[1])] = cells[3] if len(cells) > 3 else ""
    return out


def _names(xs, n=8) -> str:
    xs = sorted(xs)
    return ", ".join(xs[:n]) + (f" and {len(xs) - n} more" if len(xs) > n else "")


def stale(v: dict, md_text: str, tile_dir=None, spec_path=SPEC) -> list:
    """Every way in which the datasheet text is not of the current design (empty: it is). Reads the datasheet's
    specification table and its design-of-record section; never passes a datasheet it cannot read."""
    out = []
    spec = load_spec(Path(spec_path))
    want = {(r, c): fmt_limit(row["limit"], row["unit"]) for r, row in spec["rows"].items() for c in row["corners"]}
    have = spec_pairs(md_text)
    if not have:
        out.append("the datasheet has no specification table (no line under '" + SPEC_TABLE_HEAD + "')")
    else:
        want_c = {c for _, c in want if c != "layout"}
        have_c = {c for _, c in have if c != "layout"}
        if want_c - have_c:
            out.append(f"corners: the specification has {len(want_c)}, the datasheet's table {len(have_c)}; not in "
                       f"the datasheet: {_names(want_c - have_c)}")
        if have_c - want_c:
            out.append(f"corners: in the datasheet, not in the specification: {_names(have_c - want_c)}")
        want_r, have_r = {r for r, _ in want}, {r for r, _ in have}
        if want_r ^ have_r:
            out.append(f"rows: not in the datasheet: {_names(want_r - have_r) or '-'}; not in the specification: "
                       f"{_names(have_r - want_r) or '-'}")
        miss = [f"{r} {c}" for r, c in want if (r, c) not in have and r in have_r and c in have_c]
        extra = [f"{r} {c}" for r, c in have if (r, c) not in want and r in want_r and c in want_c]
        if miss:
            out.append(f"row/corner pairs of the specification not in the datasheet: {_names(miss)}")
        if extra:
            out.append(f"row/corner pairs in the datasheet, not in the specification: {_names(extra)}")
        lim = [f"{r} {c}: datasheet {have[(r, c)]}, specification {x}" for (r, c), x in want.items()
               if (r, c) in have and have[(r, c)].strip() != x.strip()]
        if lim:
            out.append(f"limits differ: {_names(lim, 4)}")
    try:
        got = read_section(md_text)
    except ValueError as exc:
        return out + [str(exc)]
    if not got:
        return out + [f"the datasheet has no '{HEAD}' section: it does not say which design (spec corners, "
                      "variant, netlist, kit init, layout) its figures are of"]
    now = record(v, tile_dir, spec_path)
    for k in ITEMS:
        if k not in got["items"]:
            out.append(f"design of record: no '{k}' line")
        elif now["items"][k][1] == NOT_THERE:
            out.append(f"design of record: the current {k} is not there to compare (lay out the tile first)")
        elif got["items"][k][1] != now["items"][k][1]:
            out.append(f"design of record: {k} differs (datasheet {got['items'][k][1]}: {got['items'][k][0]}; "
                       f"now {now['items'][k][1]}: {now['items'][k][0]})")
    pd = [f"{k}: datasheet {got['params'].get(k, 'absent')}, variant {x}" for k, x in now["params"].items()
          if got["params"].get(k) != x]
    pd += [f"{k}: datasheet {x}, not in the variant" for k, x in got["params"].items() if k not in now["params"]]
    if pd:
        out.append(f"design parameters differ: {_names(pd, 6)}")
    return out
