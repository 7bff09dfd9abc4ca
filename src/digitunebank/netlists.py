"""`digitunebank netlist`: the DCO's netlists (Hdl21) plus the spiral's lumped-model subcircuit."""
import threading
from pathlib import Path

from .analysis.spiral import from_variant, spiral_model
from .cells import dco as dco_cell
from .netlist import write_atomic, write_spice
from .variant import build_dir


def spiral_subckt(v: dict) -> str:
    return spiral_model(from_variant(v["spiral"])).subckt("dtb_spiral", v["f_centre_target"])


def write_dco(v: dict, out_dir: Path, error_model=False, mixing=None, corner=None) -> tuple:
    """Write the top netlist and the spiral model; return (netlist path, spiral path, module name). `corner`: the
    spec corner the netlist is for (post-layout check: it picks the extraction, netlist.post_layout_corners)."""
    out_dir = Path(out_dir)
    with _BUILD:   # Hdl21 elaboration is not thread-safe (benches build netlists from worker threads)
        return _write_dco(v, out_dir, error_model, mixing, corner)


_BUILD = threading.Lock()


def dco_module(v: dict, error_model=False, mixing=None):
    """The DCO module the benches simulate (cells/dco.py); the LVS references are cut from its netlist
    (layout/reference.py). Call under _BUILD."""
    return dco_cell.dco(dco_cell.params_from_variant(v, error_model, mixing))


def _write_dco(v, out_dir, error_model, mixing, corner=None):
    mod = dco_module(v, error_model, mixing)
    # post-layout: the extracted tile stands for the top unless a no-mixing bank is asked for (the tile is
    # laid out with mixing; the no-mixing bank is then its extracted DAC in the schematic core)
    net = write_spice(mod, out_dir / f"{mod.name}.spice", top=None if mixing is False else mod.name, corner=corner)
    sp = out_dir / "dtb_spiral.spice"
    write_atomic(sp, spiral_subckt(v))
    return net, sp, mod.name


def write_all(v: dict) -> list:
    out = build_dir(v) / "netlist"
    net, sp, _ = write_dco(v, out)
    return [net, sp]
