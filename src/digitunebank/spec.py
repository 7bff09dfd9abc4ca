"""The specification table (spec/dco.yaml): load and check its schema."""
from pathlib import Path

import yaml

from .corners import CORNERS, INTERCONNECT

SPEC = Path(__file__).resolve().parents[2] / "spec" / "dco.yaml"
STATED_ROWS = ("centre_frequency", "tuning_range", "coarse_step_dnl", "core_current", "startup_margin",
              "tail_dac_dnl", "tile_area")
ROW_KEYS = ("stated", "unit", "limit", "status", "reason", "corners", "measure")
LIMIT_KEYS = {"min", "max", "max_abs", "contains", "equals"}


def load_spec(path: Path = SPEC) -> dict:
    spec = yaml.safe_load(Path(path).read_text())
    validate_spec(spec)
    return spec


def validate_spec(spec: dict) -> None:
    rows = spec.get("rows", {})
    for name in STATED_ROWS:
        if name not in rows:
            raise ValueError(f"spec: row '{name}' of the requirements is missing (no requirement's row is ever dropped)")
    for name, row in rows.items():
        for k in ROW_KEYS:
            if k not in row:
                raise ValueError(f"spec row '{name}': missing '{k}'")
        if row["status"] not in ("confirmed", "revised", "added"):
            raise ValueError(f"spec row '{name}': status must be confirmed | revised | added")
        if not set(row["limit"]) <= LIMIT_KEYS or not row["limit"]:
            raise ValueError(f"spec row '{name}': limit keys {set(row['limit'])} not in {LIMIT_KEYS}")
        for c in row["corners"]:
            if c != "layout" and c not in CORNERS:
                raise ValueError(f"spec row '{name}': unknown corner '{c}'")
    for c, d in spec.get("corners", {}).items():
        k = CORNERS.get(c)
        if k is None or (k.process, k.temp_c, k.vdd) != (d["process"], d["temp_c"], d["vdd"]):
            raise ValueError(f"spec corner '{c}' disagrees with corners.py")
    reasons = spec.get("interconnect")
    if not isinstance(reasons, dict):
        raise ValueError("spec: no `interconnect:` block (the reason for each interconnect corner a corner names)")
    for c, d in spec.get("corners", {}).items():
        ic = d.get("interconnect")
        if ic is None:
            raise ValueError(f"spec corner '{c}': no `interconnect` (the extraction its post-layout figures are "
                             f"taken on: one of {', '.join(INTERCONNECT)})")
        if ic not in INTERCONNECT:
            raise ValueError(f"spec corner '{c}': interconnect '{ic}' is not one of the kit's extraction styles "
                             f"({', '.join(f'{n} = {st}' for n, st in INTERCONNECT.items())})")
        if not str(reasons.get(ic, "")).strip():
            raise ValueError(f"spec corner '{c}': interconnect '{ic}' has no reason in the `interconnect:` block")
    unknown = set(reasons) - set(INTERCONNECT)
    if unknown:
        raise ValueError(f"spec: `interconnect:` block names {sorted(unknown)}, not extraction styles of the kit "
                         f"({', '.join(INTERCONNECT)})")


def interconnect_pairs(spec: dict) -> dict:
    """{spec corner: interconnect corner} (spec/dco.yaml): the extraction each corner's post-layout figures use."""
    return {c: d["interconnect"] for c, d in spec["corners"].items()}
