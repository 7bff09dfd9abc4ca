"""Measured start-up margin: the biased DCO's differential admittance at its small-signal resonance.

At the operating point (no oscillation) an ideal AC current probe drives outp/outn differentially; at the
frequency where Im{Ydiff} = 0, Re{Ydiff} = G_tank - gm/2, where G_tank holds every loss across the tank (spiral,
bank cells, pair output, and after extraction the wiring). With gm of the pair from the .op bench (the same
one the hand analysis uses), the start-up margin is (gm/2) / G_tank = (gm/2) / (Re{Ydiff} + gm/2): the hand
analysis' gm*Rp/2 with Rp measured, not budgeted. Run at the start-up code (startup.worst_code).
Pre-layout it checks the hand analysis; post-layout it gives the margin with the extracted wiring.
"""
from __future__ import annotations

from pathlib import Path

from ..corners import corner
from ..netlists import write_dco
from ..ngspice import lib_line, run_deck
from .fastfreq import HEAD
from .freq import code_bits
from .startup import worst_code

# the small-signal bench's header (supplies, drivers, ideal AC probe at the tank), one code
DECK = HEAD + """ac lin 301 1e9 4e9
let yi = imag(1 / (v(outp) - v(outn)))
meas ac fc when yi=0 rise=1
let fa = fc - 20e6
let fb = fc + 20e6
ac lin 81 $&fa $&fb
let yi = imag(1 / (v(outp) - v(outn)))
let yr = real(1 / (v(outp) - v(outn)))
meas ac f0 when yi=0 rise=1
meas ac gnet find yr at=f0
echo RESULT f0 $&f0
echo RESULT gnet $&gnet
.endc
.end
"""


def run_tank_loss(v: dict, corner_name: str, out_dir, gm: float) -> dict:
    """{f0, gnet, g_tank, margin} at the start-up code; gm (S) of the pair at this corner's bias."""
    out_dir = Path(out_dir)
    c = corner(corner_name)
    net, sp, name = write_dco(v, out_dir, corner=corner_name)
    cc, mc, tc = worst_code(v)
    bits = code_bits(v, cc, mc, tc)
    deck = DECK.format(name=name, corner=corner_name, ncodes=1, lib=lib_line(c.process),
                       spiral=sp.name, netlist=net.name, temp=c.temp_c, vdd=c.vdd,
                       drivers="\n".join(f"v{p} {p} 0 {c.vdd if b else 0}" for p, b in bits.items()),
                       pins=" ".join(bits))
    r = run_deck(deck, out_dir / f"tankloss_{name}_{corner_name}.sp", expect=("f0", "gnet"))
    g_tank = r.get("gnet") + gm / 2
    return {"f0": r.get("f0"), "gnet": r.get("gnet"), "g_tank": g_tank,
            "margin": (gm / 2) / g_tank if g_tank > 0 else float("inf"), "seconds": r.seconds}
