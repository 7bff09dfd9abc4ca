"""xschem symbol of the DCO top `dtb_dco` (pins in the order of the transistor-level top and of the Verilog-A
model: outp outn vdd vss cb* mb* itail0..4), and a small test-bench schematic that instantiates it.

    write_symbol(v, out=None)     -> Path   views/<variant>/dtb_dco.sym (committed)
    write_bench(v, out)           -> Path   a bench .sch: the symbol, a vdd source, labels on every pin
    netlist_bench(sch, sym_dir, out_dir) -> Path   xschem in batch (-n -s -q -x) -> SPICE netlist

The symbol is type=subcircuit: `x<name> <pins> dtb_dco`, so it takes the transistor-level subcircuit
(netlists/write_dco) or, with a one-line wrapper, the Verilog-A model.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from ..benches.freq import code_bits
from ..jobs import run_tool
from .veriloga import CELL, view_dir

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"
PITCH = 20
BODY_W = 240


def pin_order(v: dict) -> list:
    return ["outp", "outn", "vdd", "vss"] + list(code_bits(v, 0, 0, 0))


def _pin_geometry(v: dict) -> dict:
    """name -> (x, y, dir, side) of the pin end (symbol coordinates, y down)."""
    pins = pin_order(v)
    left = [p for p in pins if p not in ("outp", "outn", "vdd", "vss")]
    h = PITCH * (len(left) + 1)
    g = {}
    for i, p in enumerate(left):
        g[p] = (-BODY_W // 2 - 20, -h // 2 + PITCH * (i + 1), "in", "l")
    g["outp"] = (BODY_W // 2 + 20, -PITCH, "out", "r")
    g["outn"] = (BODY_W // 2 + 20, PITCH, "out", "r")
    g["vdd"] = (0, -h // 2 - 20, "inout", "t")
    g["vss"] = (0, h // 2 + 20, "inout", "b")
    return g


def symbol_text(v: dict) -> str:
    g = _pin_geometry(v)
    pins = pin_order(v)
    n_left = len(pins) - 4
    h = PITCH * (n_left + 1)
    s = [HEAD.rstrip("\n"),
         "K {type=primitive\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"
         f"description=\"{v['name']} class-B LC DCO (digitunebank); pins as the transistor-level top\"\n}}",
         "V {}", "S {}", "E {}"]
    x0, x1 = -BODY_W // 2, BODY_W // 2
    s.append(f"B 4 {x0} {-h // 2} {x1} {h // 2} {{}}")
    for n, p in enumerate(pins):          # B 5 boxes in this order give the @pinlist order
        x, y, d, side = g[p]
        if side == "l":
            s.append(f"L 4 {x} {y} {x0} {y} {{}}")
            s.append(f"T {{{p}}} {x0 + 4} {y - 5} 0 0 0.15 0.15 {{}}")
        elif side == "r":
            s.append(f"L 4 {x1} {y} {x} {y} {{}}")
            s.append(f"T {{{p}}} {x1 - 4} {y - 5} 0 1 0.15 0.15 {{}}")
        else:
            yb = -h // 2 if side == "t" else h // 2
            s.append(f"L 4 {x} {y} {x} {yb} {{}}")
            s.append(f"T {{{p}}} {x + 4} {yb + (4 if side == 't' else -16)} 0 0 0.15 0.15 {{}}")
        s.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d} pinnumber={n + 1}}}")
    s.append(f"T {{@symname}} -40 {-h // 2 + 4} 0 0 0.3 0.3 {{}}")
    s.append(f"T {{@name}} {x1 - 40} {-h // 2 - 20} 0 0 0.25 0.25 {{}}")
    return "\n".join(s) + "\n"


def write_symbol(v: dict, out: Path | None = None) -> Path:
    out = Path(out) if out else view_dir(v) / f"{CELL}.sym"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(symbol_text(v))
    return out


def bench_text(v: dict, inst: str = "xdco1") -> str:
    """Bench: the symbol at (0, 0), a lab_pin on every pin end (net = pin name), vdd 1.8 V source."""
    g = _pin_geometry(v)
    s = [HEAD.rstrip("\n"), "K {}", "V {}", "S {}", "E {}"]
    s.append(f"C {{{CELL}.sym}} 0 0 0 0 {{name={inst}}}")
    for p, (x, y, _d, side) in g.items():
        # lab_pin's connection point is its origin; flip it on the left-hand pins so the text sits outside
        rot, flip = {"l": (0, 0), "r": (0, 1), "t": (1, 1), "b": (3, 1)}[side]
        s.append(f"C {{lab_pin.sym}} {x} {y} {rot} {flip} {{name=l_{p} sig_type=std_logic lab={p}}}")
    s.append("C {vsource.sym} -400 0 0 0 {name=Vdd value=1.8 savecurrent=false}")
    s.append("C {lab_pin.sym} -400 -30 0 0 {name=l_s1 sig_type=std_logic lab=vdd}")
    s.append("C {lab_pin.sym} -400 30 0 0 {name=l_s2 sig_type=std_logic lab=vss}")
    s.append("C {gnd.sym} -500 60 0 0 {name=l_g lab=GND}")
    s.append("C {lab_pin.sym} -500 60 0 0 {name=l_s3 sig_type=std_logic lab=GND}")
    s.append("C {vsource.sym} -500 30 0 0 {name=Vss value=0 savecurrent=false}")
    s.append("C {lab_pin.sym} -500 0 0 0 {name=l_s4 sig_type=std_logic lab=vss}")
    return "\n".join(s) + "\n"


def write_bench(v: dict, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(bench_text(v))
    return out


def netlist_bench(sch: Path, sym_dir: Path, out_dir: Path) -> Path:
    """Netlist `sch` with xschem in batch (no X): -n netlist, -s SPICE, -q quit, -x no window; the symbol's
    directory is added to XSCHEM_LIBRARY_PATH through a small rc file. Returns the .spice path."""
    sch, sym_dir, out_dir = Path(sch).resolve(), Path(sym_dir).resolve(), Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    rc = out_dir / "xschemrc"
    rc.write_text(f"append XSCHEM_LIBRARY_PATH :{sym_dir}\n")
    proc = run_tool([shutil.which("xschem") or "xschem", "--rcfile", str(rc), "-n", "-s", "-q", "-x",
                     "--netlist_path", str(out_dir), str(sch)], out_dir)   # a queue job
    (out_dir / "xschem.log").write_text(proc.stdout + proc.stderr)
    net = out_dir / (sch.stem + ".spice")
    if not net.exists():
        raise RuntimeError(f"xschem wrote no netlist (exit {proc.returncode}):\n{proc.stdout}{proc.stderr}")
    return net
