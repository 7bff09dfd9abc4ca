"""Load and validate a variant file: one clear error naming key, value and allowed range; nothing written."""
from __future__ import annotations

import os
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
VARIANTS = ROOT / "variants"

# key -> (type, allowed): allowed is (lo, hi) for numbers or a tuple of choices
SCHEMA = {
    "name": (str, None),
    "f_centre_target": (float, (0.5e9, 10e9)),
    "spiral.shape": (str, ("octagon", "square")),
    "spiral.turns": (int, (1, 8)),
    "spiral.width": (float, (2.0, 40.0)),
    "spiral.spacing": (float, (1.6, 20.0)),   # met5 min spacing 1.6 µm
    "spiral.outer": (float, (50.0, 600.0)),
    "spiral.metal": (str, ("met5",)),
    "spiral.parallel_metal": (str, ("none", "met4")),
    "spiral.shield": (bool, (False, True)),
    "pair.w": (float, (0.42, 20.0)),
    "pair.l": (float, (0.15, 2.0)),
    "pair.nf": (int, (1, 64)),
    "tank.c_fixed": (float, (0.0, 5e-12)),
    "tank.layout_allowance": (float, (0.0, 1e-12)),
    "mim_unit.w": (float, (2.0, 30.0)),       # cap_mim_m3_1 minimum 2 µm (capm.1)
    "mim_unit.l": (float, (2.0, 30.0)),
    "switch.w": (float, (0.42, 20.0)),
    "switch.l": (float, (0.15, 1.0)),
    "switch.nf": (int, (1, 16)),
    "switch.bias_w": (float, (0.42, 5.0)),
    "switch.bias_l": (float, (0.15, 5.0)),
    "switch.bias_r_l": (float, (2.0, 14.0)),     # a segment stands in the medium cell's height (layout/medium.py)
    "switch.bias_r_n": (int, (1, 7)),               # odd (below): one end at the top (bb), one at the bottom (x)
    "switch.inv_wn": (float, (0.42, 5.0)),
    "switch.inv_wp": (float, (0.42, 5.0)),
    "tuning_dac.coarse_units": (int, (2, 64)),
    "tuning_dac.medium_cells": (int, (1, 16)),
    "tuning_dac.bit_mixing": (bool, (False, True)),
    "tuning_dac.array_cols": (int, (4, 32)),
    "tuning_dac.gradient_per_col": (float, (-0.05, 0.05)),
    "tuning_dac.gradient_per_row": (float, (-0.05, 0.05)),
    "tuning_dac.row_wire_r": (float, (0.0, 50.0)),
    "tail_dac.bits": (int, (5, 5)),
    "tail_dac.unit_current": (float, (5e-6, 500e-6)),
    "tail_dac.mirror_w": (float, (0.42, 20.0)),
    "tail_dac.mirror_l": (float, (0.15, 10.0)),
    "tail_dac.switch_w": (float, (0.42, 20.0)),
    "tail_dac.switch_l": (float, (0.15, 2.0)),
    "tail_dac.nominal_code": (int, (1, 31)),
    "bias.res_w": (float, (0.35, 0.69, 1.41, 2.85, 5.73)),
    "bias.res_l": (float, (0.5, 200.0)),
    "bias.ref_units": (int, (1, 8)),
}
CHOICE_FLOATS = {"bias.res_w"}


class VariantError(ValueError):
    pass


def _get(tree: dict, dotted: str):
    node = tree
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise VariantError(f"missing key '{dotted}'")
        node = node[part]
    return node


def _set(tree: dict, dotted: str, val):
    *parents, last = dotted.split(".")
    for part in parents:
        tree = tree[part]
    tree[last] = val


def validate(tree: dict, source: str = "variant") -> dict:
    """Check every key of SCHEMA; raise one VariantError naming key, value and allowed range."""
    if not isinstance(tree, dict):
        raise VariantError(f"{source}: not a mapping")
    for key, (typ, allowed) in SCHEMA.items():
        try:
            val = _get(tree, key)
        except VariantError:
            raise VariantError(f"{source}: missing key '{key}' (allowed: {_fmt(typ, allowed, key)})") from None
        if typ is float and isinstance(val, str):
            try:  # YAML 1.1 reads 2.4e9 (no exponent sign) as a string
                val = float(val)
                _set(tree, key, val)
            except ValueError:
                pass
        ok_type = isinstance(val, bool) if typ is bool else (
            isinstance(val, (int, float)) and not isinstance(val, bool) if typ is float else
            isinstance(val, int) and not isinstance(val, bool) if typ is int else isinstance(val, typ))
        if not ok_type:
            raise VariantError(f"{source}: key '{key}' = {val!r} has the wrong type; allowed: {_fmt(typ, allowed, key)}")
        if allowed is None or typ is bool:
            continue
        if typ is str or key in CHOICE_FLOATS:
            if val not in allowed:
                raise VariantError(f"{source}: key '{key}' = {val!r} is not allowed; allowed: {_fmt(typ, allowed, key)}")
        elif not (allowed[0] <= val <= allowed[1]):
            raise VariantError(f"{source}: key '{key}' = {val!r} is out of range; allowed: {_fmt(typ, allowed, key)}")
    if tree["switch"]["bias_r_n"] % 2 == 0:
        raise VariantError(f"{source}: key 'switch.bias_r_n' = {tree['switch']['bias_r_n']} must be odd (the medium "
                           f"cell's bias resistor runs from its bottom end at x/y to its top end at bb)")
    td = tree["tail_dac"]
    if td["nominal_code"] > 2 ** td["bits"] - 1:
        raise VariantError(f"{source}: key 'tail_dac.nominal_code' = {td['nominal_code']} exceeds 2^bits-1")
    n_cells = 4 * tree["tuning_dac"]["coarse_units"]
    if n_cells % tree["tuning_dac"]["array_cols"]:
        raise VariantError(f"{source}: key 'tuning_dac.array_cols' = {tree['tuning_dac']['array_cols']} "
                           f"must divide 4 x coarse_units = {n_cells}")
    return tree


def _fmt(typ, allowed, key):
    if typ is bool:
        return "true | false"
    if allowed is None:
        return typ.__name__
    if typ is str or key in CHOICE_FLOATS:
        return " | ".join(str(a) for a in allowed)
    return f"{typ.__name__} in [{allowed[0]:g}, {allowed[1]:g}]"


def variant_path(name_or_path: str) -> Path:
    p = Path(name_or_path)
    if p.suffix in (".yaml", ".yml") and p.exists():
        return p
    p = VARIANTS / f"{name_or_path}.yaml"
    if not p.exists():
        known = ", ".join(sorted(q.stem for q in VARIANTS.glob("*.yaml")))
        raise VariantError(f"no variant '{name_or_path}' (known: {known})")
    return p


def load_variant(name_or_path: str) -> dict:
    """Load and validate; returns the nested dict. Raises VariantError before anything is written."""
    path = variant_path(name_or_path)
    try:
        tree = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise VariantError(f"{path.name}: not valid YAML: {exc}") from None
    return validate(tree, path.name)


def build_root() -> Path:
    """Where every stage writes: `build/` of the checkout, or $DTB_BUILD (the test suite gives each run a root of
    its own, so `make test` never writes into the build/ that `make` and the datasheet read)."""
    return Path(os.environ.get("DTB_BUILD") or ROOT / "build")


def build_dir(v: dict) -> Path:
    d = build_root() / v["name"]
    d.mkdir(parents=True, exist_ok=True)
    return d
