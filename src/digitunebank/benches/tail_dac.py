"""DC bench of the tail DAC: all 32 codes in one ngspice session, INL/DNL/monotonicity in Python.

Ideal sources live here only: vdd, the bit drivers, and voltage loads holding `out` at the
core's common-mode tail voltage (`vout`) and `dump` at vdd.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..cells.tail_dac import BITS, params_from_variant, tail_dac
from ..corners import corner
from ..ngspice import SimError, lib_line, run_deck
from ..netlist import write_spice


def deck_text(mod, netlist_name: str, section: str, temp_c: float, vdd: float, vout: float) -> str:
    ports = list(mod.ports)  # same order as the netlister's .SUBCKT line
    ncodes = 2 ** BITS
    lines = [f"* tail DAC DC bench: {mod.name}", lib_line(section), f".include {netlist_name}",
             f".temp {temp_c}", f".options temp={temp_c}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vout out 0 {vout}", "vdump dump vdd 0"]
    lines += [f"vb{k} b{k} 0 0" for k in range(BITS)]
    lines += [f"xdac {' '.join(ports)} {mod.name}", ".control"]
    for code in range(ncodes):
        for k in range(BITS):
            lines.append(f"alter vb{k} dc = {vdd if code >> k & 1 else 0.0}")
        # the DAC sinks current out of vout's + terminal: ngspice reports that as negative
        lines += ["op", f"let iout = -i(vout)", f"echo RESULT i_{code} $&iout"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def linearity(currents) -> dict:
    """Endpoint fit, in LSB of the measured average step. SimError when there are not 2**BITS currents, a current
    is None or not a finite number (naming its code), or the full scale is not above the zero code."""
    currents = list(currents)
    if len(currents) != 2 ** BITS:
        raise SimError(f"tail DAC: {len(currents)} code currents, want {2 ** BITS}")
    bad = [k for k, x in enumerate(currents) if x is None or not np.isfinite(x)]
    if bad:
        raise SimError(f"tail DAC: the current of code {bad[0]} is {currents[bad[0]]!r}, not a finite number")
    i = np.asarray(currents, float)
    n = len(i) - 1
    lsb = (i[-1] - i[0]) / n
    if lsb <= 0:
        raise SimError("tail DAC: full scale not above zero code")
    inl = (i - (i[0] + lsb * np.arange(n + 1))) / lsb
    dnl = np.concatenate([[0.0], np.diff(i) / lsb - 1.0])  # dnl[c] = step into code c
    return dict(dnl=dnl.tolist(), inl=inl.tolist(), dnl_max_abs=float(np.max(np.abs(dnl))),
                inl_max_abs=float(np.max(np.abs(inl))), monotonic=bool(np.all(np.diff(i) > 0)),
                i_fullscale=float(i[-1]), lsb=float(lsb))


def run_tail_dac(v: dict, corner_name: str, out_dir, vout: float = 0.5) -> dict:
    c = corner(corner_name)
    mod = tail_dac(params_from_variant(v))
    out_dir = Path(out_dir)
    net = write_spice(mod, out_dir / f"{mod.name}.spice", corner=c.name)
    text = deck_text(mod, net.name, c.process, c.temp_c, c.vdd, vout)
    codes = list(range(2 ** BITS))
    res = run_deck(text, out_dir / f"tail_dac_{mod.name}_{c.name}.cir",
                   expect=tuple(f"i_{k}" for k in codes))
    currents = [res.get(f"i_{k}") for k in codes]
    return dict(codes=codes, currents=currents, **linearity(currents))
