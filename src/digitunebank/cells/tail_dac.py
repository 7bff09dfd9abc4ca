"""5-bit binary current-steering tail DAC with its res_xhigh_po bias.

vdd --[res_xhigh_po]-- ref --(diode nfet x ref_units)-- vss
bit k: 2^k unit mirrors (gate ref) -> node tk -> switch pair: gate bk -> out, gate bkb -> dump.
bkb is made in the cell by a small CMOS inverter from vdd. Bit pins are `b0..b4` (b4 = MSB).
Every mirror and switch unit is the same device (instance m = mult = 2^k), so layout can
place the units common-centroid; switches scale with the bit so every unit sees the same drop
and the mirrors all sit at the same Vds (linearity then comes from matching alone).
"""

import hdl21 as h
import sky130_hdl21 as s
from sky130_hdl21 import primitives as sp

from .base import cell

BITS = 5
RES_MODELS = {0.35: sp.PM_PREC_0p35, 0.69: sp.PM_PREC_0p69, 1.41: sp.PM_PREC_1p41,
              2.85: sp.PM_PREC_2p85, 5.73: sp.PM_PREC_5p73}


@h.paramclass
class TailDacParams:
    unit_current = h.Param(dtype=float, desc="design unit current at tt 27 °C 1.8 V (A); not a device value",
                           default=90e-6)
    mirror_w = h.Param(dtype=float, desc="unit mirror total width (µm)", default=12.0)
    mirror_l = h.Param(dtype=float, desc="unit mirror length (µm)", default=1.0)
    mirror_nf = h.Param(dtype=int, desc="unit mirror fingers (w is the total)", default=2)
    switch_w = h.Param(dtype=float, desc="unit steering switch width (µm)", default=2.0)
    switch_l = h.Param(dtype=float, desc="unit steering switch length (µm)", default=0.15)
    inv_wn = h.Param(dtype=float, desc="bkb inverter nfet width (µm)", default=0.42)
    inv_wp = h.Param(dtype=float, desc="bkb inverter pfet width (µm)", default=0.84)
    inv_l = h.Param(dtype=float, desc="bkb inverter length (µm)", default=0.15)
    res_w = h.Param(dtype=float, desc="xhigh_po width: 0.35 | 0.69 | 1.41 | 2.85 | 5.73 (µm)", default=0.69)
    res_l = h.Param(dtype=float, desc="bias resistor length (µm)", default=3.35)
    ref_units = h.Param(dtype=int, desc="reference diode = this many unit mirrors", default=1)
    dummies = h.Param(dtype=int, desc="dummy unit mirrors (all terminals at vss) of the common-centroid array",
                      default=28)


def dummy_count(ref_units: int) -> int:
    """Dummies come from the layout's placement pattern, so schematic and layout agree for LVS."""
    from ..layout.tail_dac import mirror_pattern, pattern_counts
    return pattern_counts(mirror_pattern(ref_units))["D"]


def params_from_variant(v: dict) -> TailDacParams:
    td, b = v["tail_dac"], v["bias"]
    kw = dict(unit_current=td["unit_current"], mirror_w=td["mirror_w"], mirror_l=td["mirror_l"],
              switch_w=td["switch_w"], switch_l=td["switch_l"], res_w=b["res_w"], res_l=b["res_l"],
              ref_units=b["ref_units"], dummies=dummy_count(b["ref_units"]))
    return TailDacParams(**kw)


def _mos(kind, w, l, nf=1, m=1):
    # m and mult together: m multiplies, mult only scales the mismatch term (toolflow notes)
    return kind(s.Sky130MosParams(w=round(w, 3), l=l, nf=nf, m=m, mult=m))


@cell
def tail_dac(p: TailDacParams) -> h.Module:
    if p.res_w not in RES_MODELS:
        raise ValueError(f"res_w {p.res_w} not an xhigh_po width: {sorted(RES_MODELS)}")
    m = h.Module(name="dtb_tail_dac")
    m.out, m.dump, m.vdd, m.vss = (h.Inout() for _ in range(4))
    m.ref = h.Signal()
    m.rbias = RES_MODELS[p.res_w](s.Sky130PrecResParams(l=p.res_l))(p=m.vdd, n=m.ref, b=m.vss)
    m.mref = _mos(sp.NMOS_1p8V_STD, p.mirror_w, p.mirror_l, p.mirror_nf, p.ref_units)(
        d=m.ref, g=m.ref, s=m.vss, b=m.vss)
    for k in range(BITS):
        n = 2 ** k
        bk, bkb, tk = h.Input(name=f"b{k}"), h.Signal(name=f"b{k}b"), h.Signal(name=f"t{k}")
        for sig in (bk, bkb, tk):
            m.add(sig)
        m.add(_mos(sp.NMOS_1p8V_STD, p.mirror_w, p.mirror_l, p.mirror_nf, n)(d=tk, g=m.ref, s=m.vss, b=m.vss),
              name=f"mm{k}")
        m.add(_mos(sp.NMOS_1p8V_STD, p.switch_w, p.switch_l, 1, n)(d=m.out, g=bk, s=tk, b=m.vss),
              name=f"mson{k}")
        m.add(_mos(sp.NMOS_1p8V_STD, p.switch_w, p.switch_l, 1, n)(d=m.dump, g=bkb, s=tk, b=m.vss),
              name=f"msoff{k}")
        m.add(_mos(sp.NMOS_1p8V_STD, p.inv_wn, p.inv_l)(d=bkb, g=bk, s=m.vss, b=m.vss), name=f"minvn{k}")
        m.add(_mos(sp.PMOS_1p8V_STD, p.inv_wp, p.inv_l)(d=bkb, g=bk, s=m.vdd, b=m.vdd), name=f"minvp{k}")
    if p.dummies:
        m.add(_mos(sp.NMOS_1p8V_STD, p.mirror_w, p.mirror_l, p.mirror_nf, p.dummies)(d=m.vss, g=m.vss, s=m.vss,
                                                                                      b=m.vss), name="mdummy")
    return m
