"""Coarse unit: four medium cells with four independent bit lines (thesis Fig. 3.21b)."""
import hdl21 as h

from .base import cell
from .medium import MediumParams, medium_cell


@h.paramclass
class CoarseParams:
    medium = h.Param(dtype=MediumParams, desc="the medium cell", default=MediumParams())


@cell
def coarse_unit(p: CoarseParams) -> h.Module:
    m = h.Module(name="dtb_coarse")
    m.p, m.n, m.vdd, m.vss = (h.Inout() for _ in range(4))
    bits = [h.Inout() for _ in range(4)]
    for j, b in enumerate(bits):
        setattr(m, f"b{j}", b)
    for j in range(4):
        setattr(m, f"xm{j}", medium_cell(p.medium)(p=m.p, n=m.n, b=bits[j], vdd=m.vdd, vss=m.vss))
    return m
