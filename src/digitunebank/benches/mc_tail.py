"""Mismatch Monte Carlo of the tail DAC: every draw sweeps all 32 codes, all draws in ONE ngspice session.

The deck is benches/tail_dac's DC bench (ideal supplies, bit drivers, `out` held at the core's tail voltage),
read with the kit's `<process>_mm` section, its code loop wrapped in `foreach sd <seeds>` / `setseed $sd` /
`reset`. Seeds as benches/mc_dco.seeds_for (1000*S + r).
"""
from __future__ import annotations

import re
from pathlib import Path

from ..cells.tail_dac import BITS, params_from_variant, tail_dac
from ..corners import corner
from ..netlist import write_spice
from ..ngspice import SimError, run_deck
from .tail_dac import deck_text, linearity


def mc_tail_deck(v: dict, corner_name: str, netlist_name: str, mod, seeds: list, vout: float = 0.5) -> str:
    c = corner(corner_name)
    text = deck_text(mod, netlist_name, c.process + "_mm", c.temp_c, c.vdd, vout)
    if text.count(".control\n") != 1 or text.count(".endc\n") != 1:
        raise SimError("mc tail: benches/tail_dac deck layout changed (one .control block expected)")
    text = text.replace(".control\n", ".control\nforeach sd " + " ".join(str(s) for s in seeds)
                        + "\nsetseed $sd\nreset\n")
    text = text.replace(".endc\n", "end\n.endc\n")
    text, n = re.subn(r"echo RESULT i_(\d+) ", r"echo RESULT i_\1_s$sd ", text)
    if n != 2 ** BITS:
        raise SimError(f"mc tail: expected {2 ** BITS} code results in the tail DAC deck, found {n}")
    return text.replace("* tail DAC DC bench:", f"* tail DAC mismatch MC ({len(seeds)} draws, {c.process}_mm):", 1)


def run_mc_tail(v: dict, corner_name: str, seeds: list, out_dir: Path, vout: float = 0.5) -> dict:
    """{seed: linearity() of that draw's 32 currents (plus 'currents')}, the session's wall time and the netlist
    file the deck includes (mc.json records its sha256)."""
    out_dir = Path(out_dir)
    from ..netlists import _BUILD   # Hdl21 elaboration is not thread-safe: the lock write_dco holds
    with _BUILD:
        mod = tail_dac(params_from_variant(v))
        net = write_spice(mod, out_dir / f"{mod.name}.spice")
    deck = mc_tail_deck(v, corner_name, net.name, mod, seeds, vout)
    r = run_deck(deck, out_dir / f"mc_tail_{corner_name}.cir")
    draws = {}
    for s in seeds:
        cur = [r.get(f"i_{k}_s{s}") for k in range(2 ** BITS)]
        draws[s] = dict(currents=cur, **linearity(cur))
    return {"draws": draws, "seconds": r.seconds, "netlist": str(net)}
