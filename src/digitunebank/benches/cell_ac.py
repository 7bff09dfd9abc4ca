"""Con/Coff bench: small-signal .ac of one medium cell at the oscillation frequency.

The cell's tank pins sit at the tank's DC level (vdd: the spiral's centre tap) and are driven
differentially; Y = I/V gives C = Im(Y)/ω and Q = Im(Y)/Re(Y) for the ON (b=vdd) and OFF (b=0) states.
"""
from pathlib import Path

from ..cells.medium import medium_cell, params_from_variant
from ..corners import corner
from ..netlist import write_spice
from ..ngspice import lib_line, run_deck

DECK = """* medium unit cell Con/Coff at {f:.4g} Hz, corner {corner}
{lib}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
vb b 0 dc 0
* differential drive at the tank's DC level (vdd); 1 V differential
vp p 0 dc {vdd} ac 0.5
vn n 0 dc {vdd} ac 0.5 180
xc p n b vdd vss {cell}
.control
foreach state 1 0
  if $state = 1
    alter vb dc={vdd}
  else
    alter vb dc=0
  end
  ac lin 1 {f} {f}
  let y = (-i(vp) + i(vn)) / 2
  let c = imag(y) / (2*pi*{f})
  let q = imag(y) / real(y)
  echo RESULT c_$state $&c
  echo RESULT q_$state $&q
end
.endc
.end
"""


MM_DECK = """* medium unit cell mismatch: {runs} draws of the kit's {section} section at {f:.4g} Hz
{lib}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
vb b 0 dc 0
vp p 0 dc {vdd} ac 0.5
vn n 0 dc {vdd} ac 0.5 180
xc p n b vdd vss {cell}
.control
let run = 0
while run < {runs}
  let sd = {{seed}} + run
  setseed $&sd
  reset
  foreach state 1 0
    if $state = 1
      alter vb dc={vdd}
    else
      alter vb dc=0
    end
    ac lin 1 {f} {f}
    let y = (-i(vp) + i(vn)) / 2
    let c = imag(y) / (2*pi*{f})
    echo RESULT c_$state $&c
  end
  let run = run + 1
end
.endc
.end
"""


def run_cell_mismatch(v: dict, out_dir: Path, runs: int = 30, seed: int = 1, corner_name="tt_27_1v80") -> dict:
    """σ of a medium cell's ON-OFF capacitance step from the kit's *_mm mismatch models."""
    import numpy as np
    c = corner(corner_name)
    mod = medium_cell(params_from_variant(v))
    net = write_spice(mod, Path(out_dir) / f"{mod.name}.spice")
    deck = MM_DECK.format(runs=runs, section=c.process + "_mm", f=v["f_centre_target"],
                          lib=lib_line(c.process + "_mm"), netlist=net.name, temp=c.temp_c, vdd=c.vdd,
                          cell=mod.name).replace("{seed}", str(seed))
    r = run_deck(deck, Path(out_dir) / f"cell_mm_{corner_name}.sp", expect=("c_1", "c_0"))
    con, coff = np.array(r.series["c_1"]), np.array(r.series["c_0"])
    if len(con) != runs or len(coff) != runs:
        raise RuntimeError(f"cell mismatch: expected {runs} draws, got {len(con)}")
    dc = con - coff
    return {"runs": runs, "dc_mean": float(dc.mean()), "dc_sigma": float(dc.std(ddof=1)),
            "dc_sigma_rel": float(dc.std(ddof=1) / dc.mean()), "con_sigma_rel": float(con.std(ddof=1) / con.mean())}


def run_cell_ac(v: dict, corner_name: str, out_dir: Path, f: float = None) -> dict:
    """Return Con, Coff (F, differential), their ratio and Q on/off of one medium cell."""
    out_dir = Path(out_dir)
    f = f or v["f_centre_target"]
    c = corner(corner_name)
    mod = medium_cell(params_from_variant(v))
    net = write_spice(mod, out_dir / f"{mod.name}.spice")
    deck = DECK.format(f=f, corner=corner_name, lib=lib_line(c.process), netlist=net.name, temp=c.temp_c,
                       vdd=c.vdd, cell=mod.name)
    r = run_deck(deck, out_dir / f"cell_ac_{corner_name}.sp", expect=("c_1", "c_0", "q_1", "q_0"))
    con, coff = r.get("c_1"), r.get("c_0")
    return {"con": con, "coff": coff, "ratio": con / coff, "dc": con - coff, "q_on": r.get("q_1"),
            "q_off": r.get("q_0"), "f": f, "corner": corner_name, "seconds": r.seconds}
