"""LVS references: every layout is compared with the schematic the benches simulate.

The simulated schematic is the DCO netlist that `digitunebank netlist` writes and every pre-layout bench reads
(netlists.dco_module: cells/dco.py via netlist.to_spice, the variant's own bit mixing); the no-mixing bank's is the
same generator with mixing off (netlists.dco_module(v, mixing=False)). Each cell's LVS reference is cut from that
text: its `.SUBCKT` and the subcircuits under it, as written. The only changes are the SUBSTITUTIONS below, made
here and nowhere else, and `check()` holds every reference to them: the reference and the simulated netlist,
both flattened to devices (model, nets, parameters as written), must differ by exactly the listed devices, or the
reference is refused (raises) and no LVS runs.

SUBSTITUTIONS (tile dtb_dco; the pair and the spiral cells take theirs from it):
  spiral     `dtb_spiral` is an external subcircuit in the simulated netlist (its body the lumped model of
             analysis/spiral.py); the reference defines it by its LVS flavour, cells/spiral.py spiral_lvs (one
             res_generic_m5 per turn half), and its instances lose the `sub` pin (the drawn spiral has no
             substrate connection).
  allowance  the pre-layout wiring allowance MIM of dtb_core (cells/core.py `cwire_allowance`, variant
             tank.layout_allowance) is removed: it stands for the wiring that the layout draws.
  decap      the tile's DECAP_UNITS supply decoupling MIMs (layout/tile.py, DECAP_W x DECAP_L, vdd-vss) are added
             at the top: the benches drive vdd from an ideal source.
  pair       hierarchy only (the same devices on the same nets): dtb_core's MOSFETs (the cross-coupled pair) go
             into a subcircuit dtb_pair (ports as layout/pair.py PORTS), the layout's pair cell, and the rest of
             dtb_core is placed in the top, as the tile draws them.
The coarse unit dtb_coarse is no part of the simulated DCO (the tuning DAC instances its medium cells directly):
its reference is cells/coarse.py's generator with the simulated dtb_medium, held equal to it by check().
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field

from ..netlist import to_spice

TILE = "dtb_dco"
PAIR = "dtb_pair"
SPIRAL = "dtb_spiral"
CORE = "dtb_core"
ALLOWANCE = "xcwire_allowance"     # cells/core.py m.cwire_allowance, as netlisted
CORE_INST = "xxcore"               # cells/dco.py m.xcore, as netlisted
SUBSTITUTIONS = ("spiral", "allowance", "decap", "pair")


class LvsReferenceError(RuntimeError):
    pass


@dataclass
class Inst:
    name: str
    nets: list
    model: str
    rest: list          # the lines after the model line, as written (parameters, comments)

    def text(self) -> str:
        return "\n".join([self.name, "+ " + " ".join(self.nets) + " ", "+ " + self.model, *self.rest]) + "\n"

    @property
    def params(self) -> str:
        return " ".join(ln[1:].strip() for ln in self.rest if ln.startswith("+"))


@dataclass
class Subckt:
    name: str
    ports: list
    insts: list = field(default_factory=list)
    head: list = field(default_factory=list)     # lines between the port line and the first instance

    def text(self) -> str:
        out = [f".SUBCKT {self.name}", "+ " + " ".join(self.ports) + " ", *self.head]
        return "\n".join(out) + "\n" + "".join(i.text() for i in self.insts) + ".ENDS\n\n"


@dataclass
class Netlist:
    header: str
    subckts: dict        # name -> Subckt, in the order written

    def text(self) -> str:
        return self.header + "".join(s.text() for s in self.subckts.values())

    def under(self, top: str) -> "Netlist":
        """The subcircuit `top` and every subcircuit it instances (at any depth), in the order written."""
        if top not in self.subckts:
            raise LvsReferenceError(f"the simulated netlist holds no .SUBCKT {top}")
        need, todo = set(), [top]
        while todo:
            n = todo.pop()
            if n in need:
                continue
            need.add(n)
            todo += [i.model for i in self.subckts[n].insts if i.model in self.subckts]
        return Netlist(self.header, {k: s for k, s in self.subckts.items() if k in need})


def parse(text: str) -> Netlist:
    """Hdl21's SPICE (netlist.to_spice): `.SUBCKT name` / `+ ports`, then per instance a name line, `+ nets`,
    `+ model` and its parameter lines, `.ENDS`. Anything else raises, naming the line."""
    lines = text.splitlines()
    k = 0
    while k < len(lines) and not lines[k].startswith(".SUBCKT"):
        if lines[k].strip() and not lines[k].startswith("*"):
            raise LvsReferenceError(f"netlist line {k + 1} outside a .SUBCKT: {lines[k]!r}")
        k += 1
    header = "\n".join(lines[:k]) + "\n"
    subckts: dict = {}
    cur, inst = None, None
    while k < len(lines):
        ln = lines[k]
        if ln.startswith(".SUBCKT"):
            if cur is not None:
                raise LvsReferenceError(f"netlist line {k + 1}: .SUBCKT inside .SUBCKT {cur.name}")
            tok = ln.split()
            if len(tok) != 2 or k + 1 >= len(lines) or not lines[k + 1].startswith("+"):
                raise LvsReferenceError(f"netlist line {k + 1}: a .SUBCKT line without its port line: {ln!r}")
            cur = Subckt(tok[1], lines[k + 1][1:].split())
            k += 2
            continue
        if cur is None:
            if ln.strip() and not ln.startswith("*"):
                raise LvsReferenceError(f"netlist line {k + 1} outside a .SUBCKT: {ln!r}")
        elif ln.startswith(".ENDS"):
            if cur.name in subckts:
                raise LvsReferenceError(f"netlist: .SUBCKT {cur.name} twice")
            subckts[cur.name] = cur
            cur, inst = None, None
        elif ln and ln[0] not in "+* ":
            if k + 2 >= len(lines) or not (lines[k + 1].startswith("+") and lines[k + 2].startswith("+")):
                raise LvsReferenceError(f"netlist line {k + 1}: instance {ln!r} without its nets and model lines")
            model = lines[k + 2][1:].split()
            if len(model) != 1:
                raise LvsReferenceError(f"netlist line {k + 3}: not one model name: {lines[k + 2]!r}")
            inst = Inst(ln.strip(), lines[k + 1][1:].split(), model[0], [])
            cur.insts.append(inst)
            k += 3
            continue
        elif inst is None:
            cur.head.append(ln)
        else:
            inst.rest.append(ln)
        k += 1
    if cur is not None:
        raise LvsReferenceError(f"netlist truncated: .SUBCKT {cur.name} has no .ENDS")
    if not subckts:
        raise LvsReferenceError("netlist holds no .SUBCKT")
    return Netlist(header, subckts)


def flatten(net: Netlist, top: str) -> Counter:
    """The devices under `top` (instances of kit devices or of the external spiral; any other model the netlist
    does not define raises): Counter of (model, nets, parameters as written); nets inside a subcircuit are named by
    their instance path (`xxtdac.xxa_r0c0.x`), the top's by name."""
    out: Counter = Counter()

    def walk(name, conn, path, depth):
        if depth > 20:
            raise LvsReferenceError(f"netlist: subcircuits nested deeper than 20 at {path}")
        s = net.subckts[name]
        for i in s.insts:
            nets = tuple(conn.get(n, f"{path}{n}") for n in i.nets)
            sub = net.subckts.get(i.model)
            if sub is None:
                if not (i.model.startswith("sky130_fd_pr__") or i.model == SPIRAL):
                    raise LvsReferenceError(f"netlist: {path}{i.name} instances {i.model}, neither a kit device, "
                                         f"the external {SPIRAL} nor a subcircuit it defines")
                out[(i.model, nets, i.params)] += 1
            else:
                if len(sub.ports) != len(nets):
                    raise LvsReferenceError(f"netlist: {path}{i.name} has {len(nets)} nets, {i.model} "
                                         f"{len(sub.ports)} ports")
                walk(i.model, dict(zip(sub.ports, nets)), f"{path}{i.name}.", depth + 1)

    if top not in net.subckts:
        raise LvsReferenceError(f"netlist holds no .SUBCKT {top}")
    walk(top, {p: p for p in net.subckts[top].ports}, "", 0)
    return out


# ---- the simulated netlists and the substitutions ----------------------------------------------------------

def simulated(v: dict, mixing=None) -> str:
    """The DCO netlist the benches simulate (what `digitunebank netlist` writes; mixing False: the no-mixing
    bank's), as text."""
    from ..netlists import _BUILD, dco_module
    with _BUILD:      # Hdl21 elaboration is not thread-safe
        return to_spice(dco_module(v, mixing=mixing))


def _spice(module) -> Netlist:
    from ..netlists import _BUILD
    with _BUILD:
        return parse(to_spice(module))


def _spiral_lvs(v: dict) -> Subckt:
    from ..cells.spiral import params_from_variant, spiral_lvs
    return _spice(spiral_lvs(params_from_variant(v))).subckts[SPIRAL]


def _decaps(v: dict) -> list:
    """The tile's decoupling MIMs as netlisted instances (vdd vss)."""
    import hdl21 as h
    import sky130_hdl21 as s
    from sky130_hdl21 import primitives as sp
    from .tile import DECAP_L, DECAP_UNITS, DECAP_W
    m = h.Module(name="dtb_decaps")
    m.vdd, m.vss = h.Inout(), h.Inout()
    dec = sp.MIM_M3(s.Sky130MimParams(w=DECAP_W, l=DECAP_L))
    for i in range(DECAP_UNITS):
        m.add(dec(p=m.vdd, n=m.vss), name=f"cdec{i}")
    return _spice(m).subckts["dtb_decaps"].insts


def _is_mos(model: str) -> bool:
    return bool(re.match(r"sky130_fd_pr__[np]fet_", model))


def tile_reference(v: dict, sim: str | None = None) -> str:
    """The tile's LVS reference: the simulated DCO netlist with the SUBSTITUTIONS made, checked (check())."""
    from ..cells.core import Spiral
    from .pair import PORTS
    sim = simulated(v) if sim is None else sim
    net = parse(sim).under(TILE)
    top = net.subckts[TILE]
    cores = [i for i in top.insts if i.model == CORE]
    if len(cores) != 1 or cores[0].name != CORE_INST:
        raise LvsReferenceError(f"the simulated {TILE} has {len(cores)} instances of {CORE}, expected one {CORE_INST}")
    if CORE not in net.subckts:
        raise LvsReferenceError(f"the simulated netlist holds no .SUBCKT {CORE}")
    xcore, core = cores[0], net.subckts[CORE]
    inner = {n for i in core.insts for n in i.nets} - set(core.ports)
    if inner:
        raise LvsReferenceError(f"{CORE} has internal nets {sorted(inner)}: the pair regrouping places its devices "
                             f"in the top by port only")
    conn = dict(zip(core.ports, xcore.nets))
    # pair: dtb_core's MOSFETs as dtb_pair (ports PORTS, as the layout's pair cell)
    mos = [i for i in core.insts if _is_mos(i.model)]
    used = {n for i in mos for n in i.nets}
    if not mos or used != set(PORTS):
        raise LvsReferenceError(f"{CORE}'s MOSFETs touch {sorted(used)}, the pair cell's ports are {list(PORTS)}")
    pair = Subckt(PAIR, list(PORTS), [Inst(i.name, list(i.nets), i.model, list(i.rest)) for i in mos],
                  list(core.head))
    inline = []
    for i in core.insts:
        if _is_mos(i.model):
            continue
        if i.name == ALLOWANCE:                                     # allowance: removed
            continue
        nets = [conn[n] for n in i.nets]
        if i.model == SPIRAL:                                       # spiral: no sub pin
            ports = [p.name for p in Spiral.port_list]
            lvs_ports = _spiral_lvs(v).ports
            if len(ports) != len(i.nets) or not set(lvs_ports) <= set(ports):
                raise LvsReferenceError(f"{SPIRAL} ports {ports} vs its LVS flavour's {lvs_ports}")
            nets = [nets[ports.index(p)] for p in lvs_ports]
        inline.append(Inst(i.name, nets, i.model, list(i.rest)))
    new_top = Subckt(TILE, list(top.ports), [], list(top.head))
    for i in top.insts:
        if i is xcore:
            new_top.insts.append(Inst("xxpair", [conn[p] for p in PORTS], PAIR, list(xcore.rest)))
            new_top.insts += inline
            new_top.insts += _decaps(v)                             # decap
        else:
            new_top.insts.append(i)
    subs: dict = {}
    for name, s in net.subckts.items():
        if name == CORE:
            subs[PAIR] = pair
            if any(i.model == SPIRAL for i in inline):
                subs[SPIRAL] = _spiral_lvs(v)
        elif name == TILE:
            subs[TILE] = new_top
        else:
            subs[name] = s
    ref = Netlist(net.header, subs).text()
    check(v, sim, ref, TILE)
    return ref


def expected_differences(v: dict, sim: str) -> tuple:
    """(removed, added): Counters of the devices by which the tile's reference may differ from the simulated
    netlist, from the SUBSTITUTIONS: removed, the spiral's external subcircuit and the allowance MIM as the
    simulated dtb_core has them; added, the spiral's LVS flavour under its instance and the decaps."""
    net = parse(sim)
    core = net.subckts.get(CORE)
    top = net.subckts.get(TILE)
    if core is None or top is None:
        raise LvsReferenceError(f"the simulated netlist lacks .SUBCKT {CORE if core is None else TILE}")
    xcore = next((i for i in top.insts if i.name == CORE_INST), None)
    if xcore is None:
        raise LvsReferenceError(f"the simulated {TILE} has no instance {CORE_INST}")
    conn = dict(zip(core.ports, xcore.nets))
    removed, added = Counter(), Counter()
    lvs = _spiral_lvs(v)
    for i in core.insts:
        nets = tuple(conn[n] for n in i.nets)
        if i.model == SPIRAL or i.name == ALLOWANCE:
            removed[(i.model, nets, i.params)] += 1
        if i.model == SPIRAL:
            sub = Netlist("", {SPIRAL: lvs})
            inner = dict(zip(lvs.ports, nets))
            for (m, n, p), c in flatten(sub, SPIRAL).items():
                added[(m, tuple(inner.get(x, f"{i.name}.{x}") for x in n), p)] += c
    for d in _decaps(v):
        added[(d.model, tuple(d.nets), d.params)] += 1
    return removed, added


def differences(sim: str, ref: str, top: str) -> tuple:
    """(only in the simulated netlist, only in the reference): Counters of flattened devices under `top`."""
    a, b = flatten(parse(sim), top), flatten(parse(ref), top)
    return a - b, b - a


def check(v: dict, sim: str, ref: str, top: str) -> None:
    """Raises unless the reference under `top` differs from the simulated netlist by exactly the listed
    substitutions (the tile) or not at all (every other cell cut from it)."""
    only_sim, only_ref = differences(sim, ref, top)
    want = expected_differences(v, sim) if top == TILE else (Counter(), Counter())
    if (only_sim, only_ref) != want:
        def show(c):
            return "; ".join(f"{n} x {m} {' '.join(nets)} {p}".strip() for (m, nets, p), n in sorted(c.items())) \
                or "none"
        raise LvsReferenceError(
            f"the LVS reference of {top} differs from the simulated netlist beyond the listed substitutions "
            f"({', '.join(SUBSTITUTIONS)}): only in the simulated netlist: {show(only_sim - want[0])}; "
            f"only in the reference: {show(only_ref - want[1])}; listed but not found: "
            f"{show(want[0] - only_sim)} / {show(want[1] - only_ref)}")


def cut(v: dict, cell: str, mixing=None) -> str:
    """A cell's reference cut from the simulated netlist (its subcircuit and those under it), checked."""
    sim = simulated(v, mixing)
    ref = parse(sim).under(cell).text()
    check(v, sim, ref, cell)
    return ref


def pair_reference(v: dict) -> str:
    """dtb_pair as the tile's reference has it (the simulated dtb_core's MOSFETs)."""
    return parse(tile_reference(v)).under(PAIR).text()


def spiral_reference(v: dict) -> str:
    """dtb_spiral as the tile's reference has it (its LVS flavour, cells/spiral.py)."""
    return parse(tile_reference(v)).under(SPIRAL).text()


def coarse_reference(v: dict) -> str:
    """dtb_coarse (not in the simulated DCO): cells/coarse.py's generator, its dtb_medium held equal to the
    simulated one."""
    from ..cells.coarse import CoarseParams, coarse_unit
    from ..cells.medium import params_from_variant
    from ..netlists import _BUILD
    with _BUILD:
        ref = to_spice(coarse_unit(CoarseParams(medium=params_from_variant(v))))
    medium = parse(ref).subckts.get("dtb_medium")
    sim = parse(simulated(v)).subckts.get("dtb_medium")
    if medium is None or sim is None or medium.text() != sim.text():
        raise LvsReferenceError("dtb_coarse's medium cell is not the simulated dtb_medium")
    return ref


def reference(v: dict, cell: str) -> str:
    """The LVS reference of a layout cell of layout/run.py CELLS."""
    from ..cells.medium import cell_name, params_from_variant as medium_params
    from ..cells.tuning_dac import dac_name, params_from_variant as tdac_params
    if cell == "tile":
        return tile_reference(v)
    if cell == "pair":
        return pair_reference(v)
    if cell == "spiral":
        return spiral_reference(v)
    if cell == "coarse":
        return coarse_reference(v)
    if cell == "medium":
        return cut(v, cell_name(medium_params(v)))
    if cell == "tail_dac":
        return cut(v, "dtb_tail_dac")
    if cell in ("tuning_dac", "tuning_dac_nomix"):
        mix = cell == "tuning_dac"           # as layout/run.py lays it out
        return cut(v, dac_name(tdac_params(v, mixing=mix)), mixing=mix)
    raise KeyError(f"no LVS reference for cell '{cell}'")
