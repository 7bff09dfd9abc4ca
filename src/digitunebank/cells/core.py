"""Core: nfet_01v8 cross-coupled pair, the spiral (centre tap to vdd) and the fixed tank MIM; pre-layout also
the wiring allowance (a kit MIM standing for the extracted tank wiring capacitance, see variants/*.yaml).

The spiral is an external subcircuit `dtb_spiral` (a b ct sub) whose body is the lumped model of the drawn
spiral written by analysis/spiral.py (Yue-Wong pi model: L, R(f0), Cs, Cox, Csub, Rsub), not an ideal L.
"""
import hdl21 as h
import sky130_hdl21 as s
from sky130_hdl21 import primitives as sp

from .base import cell

Spiral = h.ExternalModule(name="dtb_spiral", port_list=[h.Inout(name=n) for n in ("a", "b", "ct", "sub")],
                          desc="lumped model of the drawn spiral (analysis/spiral.py)")


@h.paramclass
class CoreParams:
    pair_w = h.Param(dtype=float, desc="pair finger width (µm)", default=2.0)
    pair_l = h.Param(dtype=float, desc="pair length (µm)", default=0.15)
    pair_nf = h.Param(dtype=int, desc="pair fingers per side", default=8)
    cfix_w = h.Param(dtype=float, desc="fixed tank MIM width (µm)", default=10.0)
    cfix_l = h.Param(dtype=float, desc="fixed tank MIM length (µm)", default=10.0)
    cfix_n = h.Param(dtype=int, desc="fixed tank MIMs in parallel (outp-outn)", default=1)
    cwire_w = h.Param(dtype=float, desc="pre-layout wiring allowance MIM width (µm), 0 = none", default=0.0)
    cwire_l = h.Param(dtype=float, desc="pre-layout wiring allowance MIM length (µm)", default=0.0)


def mim_for(c: float, n_max_side: float = 25.0) -> tuple:
    """A square MIM array of equal units giving capacitance c (F), combined model ~2 fF/µm² on (W+0.15)(L+0.15)."""
    area = c / 2.0e-15
    n = 1
    while True:
        side = (area / n) ** 0.5 - 0.15
        if side <= n_max_side:
            return round(side, 2), round(side, 2), n
        n += 1


def params_from_variant(v: dict) -> CoreParams:
    w, l, n = mim_for(v["tank"]["c_fixed"]) if v["tank"]["c_fixed"] > 0 else (2.0, 2.0, 0)
    cw, cl, cn = mim_for(v["tank"]["layout_allowance"], n_max_side=40.0) if v["tank"]["layout_allowance"] > 0 \
        else (0.0, 0.0, 1)
    assert cn == 1, "layout allowance: one MIM"
    return CoreParams(pair_w=v["pair"]["w"], pair_l=v["pair"]["l"], pair_nf=v["pair"]["nf"],
                      cfix_w=w, cfix_l=l, cfix_n=n,
                      cwire_w=cw, cwire_l=cl)


@cell
def core(p: CoreParams) -> h.Module:
    m = h.Module(name="dtb_core")
    m.outp, m.outn, m.tail, m.vdd, m.vss = (h.Inout() for _ in range(5))
    wt = round(p.pair_w * p.pair_nf, 3)
    pair = sp.NMOS_1p8V_STD(s.Sky130MosParams(w=wt, l=p.pair_l, nf=p.pair_nf))
    m.m1 = pair(d=m.outp, g=m.outn, s=m.tail, b=m.vss)
    m.m2 = pair(d=m.outn, g=m.outp, s=m.tail, b=m.vss)
    m.xl = Spiral()(a=m.outp, b=m.outn, ct=m.vdd, sub=m.vss)
    mim = sp.MIM_M3(s.Sky130MimParams(w=p.cfix_w, l=p.cfix_l))
    for i in range(p.cfix_n):   # bottom plates alternate sides to keep the tank symmetric
        a, b = (m.outp, m.outn) if i % 2 == 0 else (m.outn, m.outp)
        setattr(m, f"cfix{i}", mim(p=a, n=b))
    if p.cwire_w > 0:   # the tank wiring's capacitance (measured by pex, variant tank.layout_allowance), pre-layout
        # only: not in the layout or its LVS schematic; post-layout the extracted tile replaces this whole top
        m.cwire_allowance = sp.MIM_M3(s.Sky130MimParams(w=p.cwire_w, l=p.cwire_l))(p=m.outp, n=m.outn)
    return m
