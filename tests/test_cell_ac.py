"""Con/Coff of the medium cell: the bench against an independent hand-written ngspice run."""
import math

from digitunebank.benches.cell_ac import run_cell_ac
from digitunebank.ngspice import lib_line, run_deck

# Independent deck: kit devices typed by hand (not the Hdl21 netlist), driven by an AC *current* at 1 GHz
# (not a voltage at 2.4 GHz); C from the impedance. Sizes must follow variants/dco2g4.yaml. Not lower than ~1 GHz:
# the bias resistors (~240 kohm) must stay well above the switch nodes' reactance (~27 fF: 5.9 kohm at 1 GHz,
# 59 kohm at 100 MHz, where they put 35 % on the apparent Coff).
INDEP = """* independent Con/Coff check
{lib}
vdd vdd 0 1.8
vb b 0 dc 0
vcm cm 0 1.8
rp p cm 1e9
rn n cm 1e9
iac p n dc 0 ac 1
xc1 x p sky130_fd_pr__cap_mim_m3_1 w={mw} l={ml}
xc2 y n sky130_fd_pr__cap_mim_m3_1 w={mw} l={ml}
xsw x b y 0 sky130_fd_pr__nfet_01v8 w={sw} l={sl} nf={nf} {swg}
xbx x vdd bb 0 sky130_fd_pr__nfet_01v8 w={bw} l={bl} {bg}
xby y vdd bb 0 sky130_fd_pr__nfet_01v8 w={bw} l={bl} {bg}
* bias resistors as one device of the total length each (the cell draws them as segments in series)
xrx x bb 0 sky130_fd_pr__res_xhigh_po_0p35 l={rl}
xry y bb 0 sky130_fd_pr__res_xhigh_po_0p35 l={rl}
xin bb b 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {ng}
xip bb b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {pg}
.control
foreach state 1.8 0
  alter vb dc=$state
  ac lin 1 1e9 1e9
  let z = v(n) - v(p)
  let c = imag(1/z) / (2*pi*1e9)
  echo RESULT c $&c
end
.endc
.end
"""


def diff_geom(w_finger: float, nf: int) -> str:
    """Drain/source areas and perimeters of nf fingers sharing diffusions, 0.29 µm contacted diffusion."""
    nd, ns = (nf + 1) // 2, (nf + 2) // 2
    a, p = w_finger * 0.29, 2 * (w_finger + 0.29)
    return f"ad={nd * a:.4f} as={ns * a:.4f} pd={nd * p:.4f} ps={ns * p:.4f}"


def test_con_coff_independent(v, tmp_path):
    sw = v["switch"]
    deck = INDEP.format(lib=lib_line("tt"), mw=v["mim_unit"]["w"], ml=v["mim_unit"]["l"], sw=sw["w"] * sw["nf"],
                        sl=sw["l"], nf=sw["nf"], swg=diff_geom(sw["w"], sw["nf"]), bg=diff_geom(sw["bias_w"], 1),
                        ng=diff_geom(sw["inv_wn"], 1), pg=diff_geom(sw["inv_wp"], 1), bw=sw["bias_w"], bl=sw["bias_l"], wn=sw["inv_wn"], wp=sw["inv_wp"],
                        rl=sw["bias_r_l"] * sw["bias_r_n"])
    r = run_deck(deck, tmp_path / "indep.sp", expect=("c",))
    con_i, coff_i = r.series["c"]
    b = run_cell_ac(v, "tt_27_1v80", tmp_path / "bench")
    assert math.isclose(b["con"], con_i, rel_tol=0.03), (b["con"], con_i)
    assert math.isclose(b["coff"], coff_i, rel_tol=0.05), (b["coff"], coff_i)
    # the cell switches: ratio well above 1, ON-state Q finite. OFF-state Q: the bias resistors' poly is a
    # distributed RC line (omega R C ~ 13 at 2.4 GHz) that the OFF node's ~0.5 V swing drives; its input
    # conductance is the long-line asymptote, ~15 at tt (747 with the floating nodes before; docs/settling.md).
    # Its cost in the tank is ~2 % of amplitude at the band top, none at the bottom (all ON); 10 holds the OFF
    # cells to <= ~4 % of the band-top tank loss (OFF bank ~70 fF of ~0.75 pF at Q 5-6)
    assert b["ratio"] > 3 and b["q_on"] > 20 and b["q_off"] > 10
