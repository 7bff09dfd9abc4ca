"""The one list of what the project does not meet or has not built yet (spec/unmet.yaml).

Two kinds of row:
- `figure`: a figure measured and not within its limit. Every check that measures it goes through
  `hold(id, ok, detail)`: a miss that is not listed fails, and a listed figure that is met now fails too (its row
  must go), so the list can neither hide a new miss nor keep a stale one.
- `not built`: a row, cell, variant, bench or view of the specification (or a not-done item the docs name)
  that does not exist yet. Its `built_when` says what would exist once it is built (a file, a text in a file, a
  function, a test); tests/test_unmet.py probes each one through `hold`, so a row whose item now exists fails
  until its row goes.
Every row records its `attempts` (what was tried, the figure reached, the run); a row may stand at a release only
with an `out_of_reach` analysis, at least three recorded attempts and its best figure. CI prints the list at the
end of every run (tests/conftest.py); `make release` (`python -m digitunebank.unmet --release`) tags nothing while
it holds a row of any other kind, and names the rows that stand as out of reach.
"""
from __future__ import annotations

import argparse
import importlib
import re
import sys
from pathlib import Path

import yaml

from .variant import ROOT

UNMET = ROOT / "spec" / "unmet.yaml"
KEYS = ("id", "kind", "what", "where", "figure", "limit", "why", "close")
KINDS = ("figure", "not built")
PROBES = ("glob", "contains", "function", "test")
ATTEMPT_KEYS = ("what", "figure", "run")
MIN_ATTEMPTS = 3          # attempts a row needs, with an analysis, before it may stand at a release

HELD: set = set()      # ids held in this process (the test suite checks that every listed row was measured)


class UnmetMismatch(AssertionError):
    """A figure's pass/fail, or an item's being built, disagrees with spec/unmet.yaml."""


def _row_errors(r: dict) -> list:
    errs = [f"missing {k}" for k in KEYS if not str(r.get(k, "")).strip()]
    if r.get("kind") and r["kind"] not in KINDS:
        errs.append(f"kind {r['kind']!r} is not one of {', '.join(KINDS)}")
    if r.get("kind") == "not built":
        b = r.get("built_when")
        if not isinstance(b, dict) or len(b) != 1 or next(iter(b)) not in PROBES:
            errs.append(f"built_when must be one of {', '.join(PROBES)} (a not-built row says what would exist)")
    if r.get("kind") == "figure" and "built_when" in r:
        errs.append("built_when is for not-built rows (a figure row is held by the check that measures it)")
    att = r.get("attempts")
    if not isinstance(att, list):
        errs.append("attempts must be a list (empty while none was made)")
    else:
        for i, a in enumerate(att):
            miss = [k for k in ATTEMPT_KEYS if not isinstance(a, dict) or not str(a.get(k, "")).strip()]
            if miss:
                errs.append(f"attempt {i + 1}: missing {', '.join(miss)}")
    oor = r.get("out_of_reach")
    if oor is not None:
        if not isinstance(oor, dict) or not str(oor.get("analysis", "")).strip() or not str(oor.get("best", "")).strip():
            errs.append("out_of_reach needs an analysis and the best figure")
        if not isinstance(att, list) or len(att) < MIN_ATTEMPTS:
            errs.append(f"out_of_reach needs {MIN_ATTEMPTS} recorded attempts "
                        f"({len(att) if isinstance(att, list) else 0} recorded)")
    return errs


def load_unmet(path: Path = UNMET) -> list:
    p = Path(path)
    if not p.is_file():
        raise ValueError(f"{p}: the unmet list is missing")
    try:
        doc = yaml.safe_load(p.read_text())
    except yaml.YAMLError as exc:
        raise ValueError(f"{p.name}: does not read as YAML: {exc}") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list):
        raise ValueError(f"{p.name}: no `rows:` list")
    rows = doc["rows"]
    seen = set()
    for r in rows:
        if not isinstance(r, dict):
            raise ValueError(f"{p.name}: a row is not a mapping: {r!r}")
        errs = _row_errors(r)
        if errs:
            raise ValueError(f"{p.name}: row {r.get('id', '?')}: {'; '.join(errs)}")
        if r["id"] in seen:
            raise ValueError(f"{p.name}: row {r['id']} listed twice")
        seen.add(r["id"])
    return rows


def listed(fid: str, path: Path = UNMET) -> dict | None:
    return next((r for r in load_unmet(path) if r["id"] == fid), None)


def hold(fid: str, ok: bool, detail: str, path: Path = UNMET) -> None:
    """The figure `fid` passed (ok) or missed its limit, or the item `fid` is built (ok) or not; raise unless
    spec/unmet.yaml says the same."""
    row = listed(fid, path)
    if Path(path) == UNMET:
        HELD.add(fid)
    if ok and row:
        what = "built now" if row["kind"] == "not built" else "met now"
        raise UnmetMismatch(f"{fid}: {what} ({detail}): remove its row from spec/unmet.yaml")
    if not ok and not row:
        raise UnmetMismatch(f"{fid}: not met ({detail}) and not listed in spec/unmet.yaml")


def probe_built(row: dict, root: Path = ROOT) -> tuple:
    """(built, what was looked at) for a not-built row's `built_when`:
    glob: a path pattern under the checkout that matches a file once built;
    contains: {file, text}: the file holds the text once built (a missing file is not built);
    function: "module:name" that the package defines once built;
    test: "tests/<file>.py::<name>": the test function is defined once built."""
    (kind, arg), = row["built_when"].items()
    if kind == "glob":
        hits = sorted(str(p.relative_to(root)) for p in root.glob(arg))
        return bool(hits), f"glob {arg}: {', '.join(hits) or 'no match'}"
    if kind == "contains":
        f = root / arg["file"]
        found = f.is_file() and arg["text"] in f.read_text()
        return found, f"{arg['file']} {'holds' if found else 'does not hold'} {arg['text']!r}"
    if kind == "function":
        mod, name = arg.split(":")
        found = hasattr(importlib.import_module(mod), name)
        return found, f"{arg} {'defined' if found else 'not defined'}"
    if kind == "test":
        file, name = arg.split("::")
        f = root / file
        found = f.is_file() and re.search(rf"^def {re.escape(name)}\(", f.read_text(), re.M) is not None
        return found, f"{arg} {'defined' if found else 'not defined'}"
    raise ValueError(f"{row['id']}: unknown built_when {kind!r}")


def standing(rows: list) -> tuple:
    """(rows that may stand at a release: out of reach after analysis and three attempts, the rest)."""
    oor = [r for r in rows if r.get("out_of_reach")]
    return oor, [r for r in rows if not r.get("out_of_reach")]


def format_rows(rows: list) -> str:
    if not rows:
        return "spec/unmet.yaml: empty - every figure the project measures meets its limit and all is built"
    n_fig = sum(r["kind"] == "figure" for r in rows)
    out = [f"spec/unmet.yaml: {len(rows)} row(s): {n_fig} figure(s) not met, {len(rows) - n_fig} item(s) not built"]
    for kind in KINDS:
        for r in (r for r in rows if r["kind"] == kind):
            out.append(f"- [{kind}] {r['id']}: {r['what']}")
            out.append(f"    figure {r['figure']}  |  limit {r['limit']}  |  where {r['where']}")
            out.append(f"    why: {' '.join(str(r['why']).split())}")
            out.append(f"    would close it: {' '.join(str(r['close']).split())}")
            att = r["attempts"]
            out.append(f"    attempts: {len(att) or 'none recorded'}")
            for i, a in enumerate(att, 1):
                out.append(f"      {i}. {' '.join(str(a['what']).split())} -> {a['figure']} ({a['run']})")
            if r.get("out_of_reach"):
                out.append(f"    OUT OF REACH (may stand at a release): best {r['out_of_reach']['best']}; "
                           f"{' '.join(str(r['out_of_reach']['analysis']).split())}")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m digitunebank.unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--release", action="store_true",
                    help="exit 1 while the list holds a row not shown out of reach (make release)")
    ap.add_argument("--file", type=Path, default=UNMET)
    a = ap.parse_args(argv)
    try:
        rows = load_unmet(a.file)
    except ValueError as exc:
        print(f"unmet list does not read: {exc}", file=sys.stderr)
        return 1
    print(format_rows(rows))
    oor, rest = standing(rows)
    if a.release:
        if oor:
            print(f"standing at this release, out of reach after analysis and {MIN_ATTEMPTS} attempts: "
                  f"{', '.join(r['id'] for r in oor)}")
        if rest:
            print(f"release refused: {len(rest)} row(s) not met or not built and not shown out of reach "
                  f"(spec/unmet.yaml): {', '.join(r['id'] for r in rest)}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
