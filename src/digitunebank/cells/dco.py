"""DCO top: core + tuning DAC + tail DAC. Pins: outp outn vdd vss, cb*, mb*, itail0..4."""
import hdl21 as h

from .base import cell
from .core import CoreParams, core
from .tail_dac import TailDacParams, tail_dac
from .tuning_dac import TuningDacParams, tuning_dac


@h.paramclass
class DcoParams:
    core = h.Param(dtype=CoreParams, desc="core", default=CoreParams())
    tdac = h.Param(dtype=TuningDacParams, desc="tuning DAC", default=TuningDacParams())
    tail = h.Param(dtype=TailDacParams, desc="tail DAC", default=TailDacParams())
    name = h.Param(dtype=str, desc="module name", default="dtb_dco")


def params_from_variant(v: dict, error_model=False, mixing=None) -> DcoParams:
    from . import core as c, tail_dac as t, tuning_dac as d
    name = "dtb_dco" + ("_err" if error_model else "") + \
        ("" if mixing is None else ("_mix" if mixing else "_nomix"))
    return DcoParams(core=c.params_from_variant(v), tail=t.params_from_variant(v),
                     tdac=d.params_from_variant(v, error_model, mixing), name=name)


@cell
def dco(p: DcoParams) -> h.Module:
    m = h.Module(name=p.name)
    m.outp, m.outn, m.vdd, m.vss = (h.Inout() for _ in range(4))
    m.tail = h.Signal()
    cb = {f"cb{i}": h.Inout() for i in range(4 * p.tdac.coarse_units)}
    mb = {f"mb{i}": h.Inout() for i in range(p.tdac.medium_cells)}
    it = {f"itail{i}": h.Inout() for i in range(5)}
    for k, sig in {**cb, **mb, **it}.items():
        setattr(m, k, sig)
    m.xcore = core(p.core)(outp=m.outp, outn=m.outn, tail=m.tail, vdd=m.vdd, vss=m.vss)
    m.xtdac = tuning_dac(p.tdac)(p=m.outp, n=m.outn, vdd=m.vdd, vss=m.vss, **cb, **mb)
    m.xtail = tail_dac(p.tail)(out=m.tail, dump=m.vdd, vdd=m.vdd, vss=m.vss,
                               **{f"b{i}": it[f"itail{i}"] for i in range(5)})
    return m
