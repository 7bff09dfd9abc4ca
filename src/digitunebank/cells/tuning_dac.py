"""Tuning DAC: the coarse array (N coarse units of four medium cells) and the medium bank (M cells).

Pins: p n vdd vss, cb0..cb{4N-1} (coarse bit lines: unit k sub-cell j is cb{4k+j}), mb0..mb{M-1}.
The array's cell order comes from placement.coarse_array (bit mixing on/off), the same table the layout reads.
Before layout, an optional error model (a linear MIM gradient across the array and a series interconnect
resistance per row from the tank feed) is built into the netlist, so benches can show what bit mixing buys;
it is off (zero) in the signed-off netlist.
"""
import hdl21 as h
import sky130_hdl21 as s
from sky130_hdl21 import primitives as sp

from ..placement import coarse_array
from .base import cell
from .medium import MediumParams, medium_cell


@h.paramclass
class TuningDacParams:
    medium = h.Param(dtype=MediumParams, desc="the medium cell", default=MediumParams())
    coarse_units = h.Param(dtype=int, desc="coarse units N", default=16)
    medium_cells = h.Param(dtype=int, desc="medium-bank cells M", default=4)
    bit_mixing = h.Param(dtype=bool, desc="rotate coarse units' cells over the array", default=True)
    cols = h.Param(dtype=int, desc="array columns", default=8)
    grad_col = h.Param(dtype=float, desc="error model: relative MIM gradient per column", default=0.0)
    grad_row = h.Param(dtype=float, desc="error model: relative MIM gradient per row", default=0.0)
    row_r = h.Param(dtype=float, desc="error model: interconnect Ω per row from the feed", default=0.0)


def params_from_variant(v: dict, error_model: bool = False, mixing=None) -> TuningDacParams:
    from .medium import params_from_variant as medium_params
    td = v["tuning_dac"]
    return TuningDacParams(
        medium=medium_params(v), coarse_units=td["coarse_units"], medium_cells=td["medium_cells"],
        bit_mixing=td["bit_mixing"] if mixing is None else mixing, cols=td["array_cols"],
        grad_col=td["gradient_per_col"] if error_model else 0.0,
        grad_row=td["gradient_per_row"] if error_model else 0.0,
        row_r=td["row_wire_r"] if error_model else 0.0)


def dac_name(p: TuningDacParams) -> str:
    name = "dtb_tuning_dac" + ("" if p.bit_mixing else "_nomix")
    if p.grad_col or p.grad_row or p.row_r:
        name += "_errmodel"
    return name


@cell
def tuning_dac(p: TuningDacParams) -> h.Module:
    m = h.Module(name=dac_name(p))
    m.p, m.n, m.vdd, m.vss = (h.Inout() for _ in range(4))
    cb = [h.Inout() for _ in range(4 * p.coarse_units)]
    mb = [h.Inout() for _ in range(p.medium_cells)]
    for i, b in enumerate(cb):
        setattr(m, f"cb{i}", b)
    for i, b in enumerate(mb):
        setattr(m, f"mb{i}", b)
    table = coarse_array(p.coarse_units, p.cols, p.bit_mixing)
    rows = len(table) // p.cols
    feeds = {}
    for r in range(rows):   # each row's feed: the tank nets, or through the row's interconnect model
        if p.row_r > 0:
            rp, rn = h.Signal(), h.Signal()
            setattr(m, f"rowp{r}", rp)
            setattr(m, f"rown{r}", rn)
            # series metal of the row feed: kit metal resistor (met3 the MIM bottom plate layer), l/w from Ω
            sq = round(p.row_r * (r + 1) / 0.047, 3)   # met3 ~0.047 Ω/sq
            res = sp.GEN_M3(s.Sky130GenResParams(w=1.0, l=sq))
            setattr(m, f"xrp{r}", res(p=m.p, n=rp))
            setattr(m, f"xrn{r}", res(p=m.n, n=rn))
            feeds[r] = (rp, rn)
        else:
            feeds[r] = (m.p, m.n)
    rmid, cmid = (rows - 1) / 2, (p.cols - 1) / 2
    for k, j, r, c in table:
        scale = round(1.0 + p.grad_col * (c - cmid) + p.grad_row * (r - rmid), 4)
        cellp = MediumParams(**{**p.medium.__dict__, "mim_scale": scale})
        fp, fn = feeds[r]
        setattr(m, f"xa_r{r}c{c}", medium_cell(cellp)(p=fp, n=fn, b=cb[4 * k + j], vdd=m.vdd, vss=m.vss))
    for i in range(p.medium_cells):
        setattr(m, f"xmb{i}", medium_cell(p.medium)(p=m.p, n=m.n, b=mb[i], vdd=m.vdd, vss=m.vss))
    return m
