"""Medium unit cell: differential switched MIM (thesis Fig. 3.19b; floating-node bias as its fine cell, §3.8.2).

p --||-- x --[Msw]-- y --||-- n        Msw gate = b
Bias nfets Mbx, Mby: gate at vdd, source at bb (= not b, from the cell's own inverter).
  ON  (b=1, bb=0): Mb strongly on, x, y at vss -> switch Vgs = vdd, low Ron.
  OFF (b=0, bb=vdd): x, y rise to ~vdd-Vth and Mb sits in sub-threshold: a very high-ohmic path,
  the switch junctions are reverse biased (small Coff) and the OFF-state Q stays high (eq. 3.8.2-1).
MIM bottom plates (met3, more parasitic to substrate) face the tank; top plates face the switch.
"""
import hdl21 as h
import sky130_hdl21 as s
from sky130_hdl21 import primitives as sp

from .base import cell


@h.paramclass
class MediumParams:
    mim_w = h.Param(dtype=float, desc="MIM width (µm)", default=3.0)
    mim_l = h.Param(dtype=float, desc="MIM length (µm)", default=3.0)
    sw_w = h.Param(dtype=float, desc="switch finger width (µm)", default=2.0)
    sw_l = h.Param(dtype=float, desc="switch length (µm)", default=0.15)
    sw_nf = h.Param(dtype=int, desc="switch fingers", default=4)
    bias_w = h.Param(dtype=float, desc="floating-node bias nfet width (µm)", default=0.42)
    bias_l = h.Param(dtype=float, desc="floating-node bias nfet length (µm)", default=0.15)
    inv_wn = h.Param(dtype=float, desc="bit inverter nfet width (µm)", default=0.42)
    inv_wp = h.Param(dtype=float, desc="bit inverter pfet width (µm)", default=0.84)
    mim_scale = h.Param(dtype=float, desc="error model: MIM length scale (gradient across the array; 1 in the signed-off netlist)", default=1.0)


def params_from_variant(v: dict) -> MediumParams:
    sw = v["switch"]
    return MediumParams(mim_w=v["mim_unit"]["w"], mim_l=v["mim_unit"]["l"], sw_w=sw["w"], sw_l=sw["l"],
                        sw_nf=sw["nf"], bias_w=sw["bias_w"], bias_l=sw["bias_l"], inv_wn=sw["inv_wn"],
                        inv_wp=sw["inv_wp"])


def cell_name(p: MediumParams) -> str:
    return "dtb_medium" if p.mim_scale == 1.0 else f"dtb_medium_s{int(round(p.mim_scale * 10000))}"


@cell
def medium_cell(p: MediumParams) -> h.Module:
    nmos = lambda w, l, nf=1: sp.NMOS_1p8V_STD(s.Sky130MosParams(w=round(w * nf, 3), l=l, nf=nf))
    m = h.Module(name=cell_name(p))
    m.p, m.n, m.b, m.vdd, m.vss = (h.Inout() for _ in range(5))
    m.x, m.y, m.bb = h.Signal(), h.Signal(), h.Signal()
    mim = sp.MIM_M3(s.Sky130MimParams(w=p.mim_w, l=round(p.mim_l * p.mim_scale, 4)))
    m.c1 = mim(p=m.x, n=m.p)
    m.c2 = mim(p=m.y, n=m.n)
    m.msw = nmos(p.sw_w, p.sw_l, p.sw_nf)(d=m.x, g=m.b, s=m.y, b=m.vss)
    m.mbx = nmos(p.bias_w, p.bias_l)(d=m.x, g=m.vdd, s=m.bb, b=m.vss)
    m.mby = nmos(p.bias_w, p.bias_l)(d=m.y, g=m.vdd, s=m.bb, b=m.vss)
    m.minvn = nmos(p.inv_wn, 0.15)(d=m.bb, g=m.b, s=m.vss, b=m.vss)
    m.minvp = sp.PMOS_1p8V_STD(s.Sky130MosParams(w=p.inv_wp, l=0.15, nf=1))(d=m.bb, g=m.b, s=m.vdd, b=m.vdd)
    return m
