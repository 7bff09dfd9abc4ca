"""The one list of figures the project does not meet yet (spec/unmet.yaml).

Every check that measures a figure with a row here goes through `hold(id, ok, detail)`: a miss that is not
listed fails, and a listed figure that is met now fails too (its row must go), so the list can neither hide a
new miss nor keep a stale one. CI prints the list at the end of every run (tests/conftest.py); `make release`
(`python -m digitunebank.unmet --release`) tags nothing while it holds a row.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import yaml

from .variant import ROOT

UNMET = ROOT / "spec" / "unmet.yaml"
KEYS = ("id", "what", "where", "figure", "limit", "why", "close")


HELD: set = set()      # ids held in this process (the test suite checks that every listed row was measured)


class UnmetMismatch(AssertionError):
    """A figure's pass/fail disagrees with spec/unmet.yaml."""


def load_unmet(path: Path = UNMET) -> list:
    doc = yaml.safe_load(Path(path).read_text()) or {}
    rows = doc.get("rows") or []
    seen = set()
    for r in rows:
        missing = [k for k in KEYS if not str(r.get(k, "")).strip()]
        if missing:
            raise ValueError(f"{Path(path).name}: row {r.get('id', '?')}: missing {', '.join(missing)}")
        if r["id"] in seen:
            raise ValueError(f"{Path(path).name}: row {r['id']} listed twice")
        seen.add(r["id"])
    return rows


def listed(fid: str, path: Path = UNMET) -> dict | None:
    return next((r for r in load_unmet(path) if r["id"] == fid), None)


def hold(fid: str, ok: bool, detail: str, path: Path = UNMET) -> None:
    """The figure `fid` passed (ok) or missed its limit; raise unless spec/unmet.yaml says the same."""
    row = listed(fid, path)
    if Path(path) == UNMET:
        HELD.add(fid)
    if ok and row:
        raise UnmetMismatch(f"{fid}: met now ({detail}): remove its row from spec/unmet.yaml")
    if not ok and not row:
        raise UnmetMismatch(f"{fid}: not met ({detail}) and not listed in spec/unmet.yaml")


def format_rows(rows: list) -> str:
    if not rows:
        return "spec/unmet.yaml: empty - every figure the project measures meets its limit"
    out = [f"spec/unmet.yaml: {len(rows)} figure(s) not met"]
    for r in rows:
        out.append(f"- {r['id']}: {r['what']}")
        out.append(f"    figure {r['figure']}  |  limit {r['limit']}  |  where {r['where']}")
        out.append(f"    why: {' '.join(str(r['why']).split())}")
        out.append(f"    would close it: {' '.join(str(r['close']).split())}")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m digitunebank.unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--release", action="store_true", help="exit 1 while the list holds a row (make release)")
    ap.add_argument("--file", type=Path, default=UNMET)
    a = ap.parse_args(argv)
    rows = load_unmet(a.file)
    print(format_rows(rows))
    if a.release and rows:
        print(f"release refused: {len(rows)} figure(s) not met (spec/unmet.yaml)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
