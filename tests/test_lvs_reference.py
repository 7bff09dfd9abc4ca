"""LVS references (layout/reference.py): every layout is compared with the schematic the benches simulate.

* The tile's reference, diffed device by device against the DCO netlist that `digitunebank netlist` writes (read
  back from the file), differs by exactly the devices the listed substitutions name, written out here for dco2g4:
  only in the simulated netlist the spiral's external subcircuit (its lumped model) and the wiring allowance
  MIM; only in the reference the spiral's LVS flavour (six res_generic_m5, three per side) and the five decaps.
  The pair's regrouping into dtb_pair changes no device.
* Every other cell's reference holds the simulated netlist's own subcircuits, line for line (dtb_coarse, not in
  the DCO, holds the simulated dtb_medium).
* The references follow the simulated netlist: one device changed in it (the pair, a tail-DAC mirror, the medium
  cell's switch) is changed in the reference the same way, and nowhere else.
* Gate "lvs: reference" (check()): the healthy references pass; a reference with one MOSFET one grid step wider
  than the simulated one, one with a listed substitution not made (a decap missing) or one device more, fail;
  a simulated netlist without its core, or a reference without its top, fails; a truncated or unparsed netlist
  fails.
The patched copies whose LVS must fail on the drawn layouts (tests/faults/pair_wide.patch, pair_half.patch) run in
tests/test_layout_pair.py and tests/test_tile_faults.py."""
import re
from collections import Counter

import pytest

from digitunebank.cells.core import params_from_variant as core_params
from digitunebank.layout import reference as R
from digitunebank.netlists import write_dco
from digitunebank.variant import load_variant

V = load_variant("dco2g4")
MIM, RES, NFET = "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_generic_m5", "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    """The simulated DCO netlist as `digitunebank netlist` writes it."""
    net, _, name = write_dco(V, tmp_path_factory.mktemp("netlist"))
    assert name == R.TILE, name
    return net.read_text()


@pytest.fixture(scope="module")
def ref(sim):
    return R.tile_reference(V)


def test_tile_reference_differs_by_the_listed_devices_only(sim, ref):
    only_sim, only_ref = R.differences(sim, ref, R.TILE)
    cw = core_params(V)
    assert (cw.cwire_w, cw.cwire_l) == (11.89, 11.89)       # dco2g4's allowance, 0.29 pF
    assert only_sim == Counter({("dtb_spiral", ("outp", "outn", "vdd", "vss"), ""): 1,
                                (MIM, ("outp", "outn"), "w='11.89' l='11.89' mf='1'"): 1}), only_sim
    chain = [("outp", "xxl.na1"), ("xxl.na1", "xxl.na2"), ("xxl.na2", "vdd"),
             ("outn", "xxl.nb1"), ("xxl.nb1", "xxl.nb2"), ("xxl.nb2", "vdd")]
    want = Counter({(RES, n, "w='6' l='2' m='1'"): 1 for n in chain})
    want[(MIM, ("vdd", "vss"), "w='25' l='25' mf='1'")] = 5
    assert only_ref == want, only_ref


def test_tile_reference_keeps_the_simulated_subcircuits(sim, ref):
    s, r = R.parse(sim), R.parse(ref)
    assert list(r.subckts) == ["dtb_pair", "dtb_spiral", "dtb_medium", "dtb_tuning_dac", "dtb_tail_dac", "dtb_dco"]
    for name in ("dtb_medium", "dtb_tuning_dac", "dtb_tail_dac"):
        assert r.subckts[name].text() == s.subckts[name].text(), name
    core = [i.text() for i in s.subckts["dtb_core"].insts if i.model == NFET]
    assert [i.text() for i in r.subckts["dtb_pair"].insts] == core and len(core) == 2
    assert "w='120' l='0.15' nf='60'" in core[0]                 # dco2g4: 60 fingers of 2 µm a side


@pytest.mark.parametrize("cell", ["medium", "tail_dac", "tuning_dac", "tuning_dac_nomix", "coarse"])
def test_cell_references_are_the_simulated_subcircuits(cell):
    ref = R.parse(R.reference(V, cell))
    mix = False if cell == "tuning_dac_nomix" else True
    sim = R.parse(R.simulated(V, mixing=mix))
    shared = [n for n in ref.subckts if n != "dtb_coarse"]
    assert shared, ref.subckts
    for n in shared:
        assert ref.subckts[n].text() == sim.subckts[n].text(), (cell, n)


def _edit(text: str, inst: str, old: str, new: str) -> str:
    """The netlist with `old` replaced by `new` in the parameter line of instance `inst` (every subckt)."""
    pat = re.compile(rf"^({re.escape(inst)}\n(?:\+ .*\n){{2}}\+ .*?){re.escape(old)}", re.M)
    out, n = pat.subn(lambda m: m.group(1) + new, text)
    assert n >= 1, (inst, old)
    return out


EDITS = {"pair": ("xm1", "w='120'", "w='150'"), "tail mirror": ("xmm4", "w='12'", "w='12.005'"),
         "medium switch": ("xmsw", "w='8'", "w='7.995'")}


@pytest.mark.parametrize("what", list(EDITS))
def test_reference_follows_one_device_changed_in_the_simulated_netlist(sim, ref, what):
    inst, old, new = EDITS[what]
    changed = R.tile_reference(V, sim=_edit(sim, inst, old, new))
    gone, came = R.differences(ref, changed, R.TILE)
    assert sum(gone.values()) == sum(came.values()) >= 1, (gone, came)
    assert all(old in p for _, _, p in gone) and all(new in p for _, _, p in came), (gone, came)


# ---- gate "lvs: reference" (layout/reference.py check) ----------------------------------------------------

@pytest.mark.gate("lvs: reference", "inside")
@pytest.mark.parametrize("cell", ["tile", "pair", "spiral", "medium", "tail_dac", "tuning_dac", "tuning_dac_nomix",
                                  "coarse"])
def test_healthy_references_pass(cell):
    assert ".SUBCKT" in R.reference(V, cell)


@pytest.mark.gate("lvs: reference", "past")
def test_pair_one_grid_step_wider_in_the_reference_fails(sim, ref):
    bad = _edit(ref, "xm1", "w='120'", "w='120.005'")
    with pytest.raises(R.LvsReferenceError, match=r"only in the reference: 1 x sky130_fd_pr__nfet_01v8 outp outn tail "
                                               r"vss w='120.005'"):
        R.check(V, sim, bad, R.TILE)


@pytest.mark.gate("lvs: reference", "past")
def test_a_listed_substitution_not_made_fails(sim, ref):
    bad = re.sub(r"^xcdec4\n(?:\+ .*\n){3}", "", ref, flags=re.M)
    assert bad != ref
    with pytest.raises(R.LvsReferenceError, match=r"listed but not found: none / 1 x sky130_fd_pr__cap_mim_m3_1 vdd vss"):
        R.check(V, sim, bad, R.TILE)


@pytest.mark.gate("lvs: reference", "past")
def test_a_cut_cell_with_one_device_more_fails(sim):
    cut = R.parse(sim).under("dtb_medium").text()
    extra = cut.replace(".ENDS", "xc3\n+ x p \n+ sky130_fd_pr__cap_mim_m3_1\n+ w='3' l='3' mf='1' \n\n.ENDS", 1)
    R.check(V, sim, cut, "dtb_medium")
    with pytest.raises(R.LvsReferenceError, match=r"only in the reference: 1 x sky130_fd_pr__cap_mim_m3_1 x p"):
        R.check(V, sim, extra, "dtb_medium")


@pytest.mark.gate("lvs: reference", "removed")
def test_simulated_netlist_without_its_core_fails(sim):
    no_core = re.sub(r"^\.SUBCKT dtb_core\n.*?^\.ENDS\n", "", sim, flags=re.M | re.S)
    assert ".SUBCKT dtb_core" not in no_core
    with pytest.raises(R.LvsReferenceError, match="dtb_core"):
        R.tile_reference(V, sim=no_core)


@pytest.mark.gate("lvs: reference", "removed")
def test_reference_without_its_top_fails(sim, ref):
    no_top = re.sub(r"^\.SUBCKT dtb_dco\n.*?^\.ENDS\n", "", ref, flags=re.M | re.S)
    with pytest.raises(R.LvsReferenceError, match="no .SUBCKT dtb_dco"):
        R.check(V, sim, no_top, R.TILE)


@pytest.mark.gate("lvs: reference", "garbled")
def test_truncated_simulated_netlist_fails(sim):
    cut = sim[:sim.index(".ENDS", sim.index(".SUBCKT dtb_tail_dac"))]
    with pytest.raises(R.LvsReferenceError, match="truncated: .SUBCKT dtb_tail_dac has no .ENDS"):
        R.tile_reference(V, sim=cut)


@pytest.mark.gate("lvs: reference", "garbled")
def test_unparsed_line_fails(sim, ref):
    bad = ref.replace("xxtail\n+ ", "xxtail\n", 1)
    with pytest.raises(R.LvsReferenceError, match="instance 'xxtail' without its nets and model lines"):
        R.check(V, sim, bad, R.TILE)
