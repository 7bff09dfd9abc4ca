"""Start-up bench: .op of the generated core (cells/core.py `dtb_core`, as netlisted for the benches and LVS) at
its balanced operating point: the tail fed by the tail current, the spiral's centre tap at vdd, so drains and
gates sit at vdd less the spiral's DC drop. Prints gm, gds, id, the capacitances and vgs of the pair device `m1`
as the generator drew it (a change to the generator reaches these figures)."""
import re
from pathlib import Path

from ..cells.core import core, params_from_variant
from ..corners import corner
from ..netlist import to_spice, write_atomic
from ..ngspice import lib_line, run_deck

CORE = "dtb_core"
DEV = "@m.xcore.xm1.msky130_fd_pr__nfet_01v8"     # the pair device m1 (d outp, g outn) inside the core

DECK = """* pair .op of the generated core for the start-up gm margin, corner {corner}, tail {itail:.4g} A
{lib}
.include {core}
.include {spiral}
.temp {temp}
vdd vdd 0 {vdd}
itail tail 0 dc {itail}
xcore {pins} {cell}
.control
op
echo RESULT gm $&{dev}[gm]
echo RESULT gds $&{dev}[gds]
echo RESULT id $&{dev}[id]
echo RESULT cgg $&{dev}[cgg]
echo RESULT cdd $&{dev}[cdd]
echo RESULT cgd $&{dev}[cgd]
let vgs = v(outn) - v(tail)
echo RESULT vgs $&vgs
.endc
.end
"""
# the bench's net for each port of the core (its .SUBCKT line gives the order)
NETS = {"outp": "outp", "outn": "outn", "tail": "tail", "vdd": "vdd", "vss": "0"}


def core_netlist(v: dict, out_dir: Path) -> tuple:
    """Write the generated core and the spiral's model beside the deck; (core file, spiral file, port list)."""
    from ..netlists import _BUILD, spiral_subckt
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with _BUILD:      # Hdl21 elaboration is not thread-safe
        text = to_spice(core(params_from_variant(v)))
    m = re.search(rf"^\.SUBCKT {CORE}\n((?:\+.*\n)+)", text, re.M)
    if m is None:
        raise ValueError(f"no .SUBCKT {CORE} in the generated core netlist")
    ports = m.group(1).replace("+", " ").split()
    if sorted(ports) != sorted(NETS):
        raise ValueError(f"{CORE} ports {ports}, the bench drives {sorted(NETS)}")
    net = write_atomic(out_dir / f"{CORE}.spice", text)
    sp = write_atomic(out_dir / "dtb_spiral.spice", spiral_subckt(v))
    return net, sp, ports


def run_pair_op(v: dict, corner_name: str, itail: float, out_dir: Path) -> dict:
    c = corner(corner_name)
    out_dir = Path(out_dir)
    net, sp, ports = core_netlist(v, out_dir)
    deck = DECK.format(corner=corner_name, itail=itail, lib=lib_line(c.process), core=net.name, spiral=sp.name,
                       temp=c.temp_c, vdd=c.vdd, pins=" ".join(NETS[p] for p in ports), cell=CORE, dev=DEV)
    keys = ("gm", "gds", "id", "vgs", "cgg", "cdd", "cgd")
    r = run_deck(deck, out_dir / f"pair_op_{corner_name}.sp", expect=keys)
    out = {k: r.get(k) for k in keys}
    # differential capacitance the pair adds to the tank: each side sees its drain and the other's gate,
    # and the gate-drain overlap twice (Miller, the two nodes swing in anti-phase)
    out["c_diff"] = (abs(out["cgg"]) + abs(out["cdd"]) + 2 * abs(out["cgd"])) / 2
    return out
