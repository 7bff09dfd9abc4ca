"""Every deck runs with the kit's ngspice init, as the kit prescribes (its `libs.tech/combined/spinit`: "Copy this
file to the directory where ngspice is run, and rename it to .spiceinit"): `set ngbehavior=hsa` makes a
multi-finger device take its model bin from the width per finger. ngspice.run_deck writes it (with one OpenMP
thread) beside every deck; deckread.compare holds each deck read back from disk to it.

The shared case c-nf-fingers runs through the project's own deck runner: the pair's transistor drawn as w=120
nf=60 and as sixty 2 um fingers must draw the same current (within 0.1 %); without the kit's init they are 28 %
apart. Gate "sim: kit ngspice init": a .spiceinit lacking one line of the kit's init fails the read-back (past),
the written one passes (inside), a deck folder without one or a kit without its init fails (removed), a kit init
that sets nothing or a .spiceinit cut short fails (garbled)."""
import os
import shutil
from pathlib import Path

import pytest

from digitunebank import ngspice
from digitunebank.deckread import compare, read_deck
from digitunebank.ngspice import SimError, init_lines, kit_init, run_deck, write_init
from shared_cases import case_file

G = "sim: kit ngspice init"
C = {"process": "tt", "temp_c": 27, "vdd": 1.8}
DECK = f"""* init read-back deck, corner tt_27_1v80
{ngspice.lib_line('tt') if os.environ.get('PDK_ROOT') else ''}
.temp 27
vdd vdd 0 1.8
vss vss 0 0
.control
op
echo RESULT v $&v(vdd)
.endc
.end
"""


def _nf_case(tmp_path):
    text = case_file("c-nf-fingers", "nf_vs_fingers.sp").read_text().replace("$PDK_ROOT", str(ngspice.pdk_root()))
    return run_deck(text, tmp_path / "nf_vs_fingers.sp", expect=("id_nf60", "id_fingers"))


def test_nf_and_fingers_draw_the_same_current(tmp_path):
    r = _nf_case(tmp_path)
    a, b = r.get("id_nf60"), r.get("id_fingers")
    assert abs(a) > 1e-4 and abs(a / b - 1) < 1e-3, f"w=120 nf=60 draws {a:.6g} A, sixty 2 um fingers {b:.6g} A"


def test_a_stale_init_is_replaced_and_the_case_then_agrees(tmp_path):
    """A folder's .spiceinit of the old form (one thread only) is rewritten before the deck runs."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    r = _nf_case(tmp_path)
    assert abs(r.get("id_nf60") / r.get("id_fingers") - 1) < 1e-3
    assert set(init_lines()) <= set((tmp_path / ".spiceinit").read_text().splitlines())


def test_init_is_the_kits_then_one_thread():
    kit = (ngspice.pdk_root() / os.environ.get("PDK", "sky130A") / ngspice.KIT_INIT).read_text()
    lines = init_lines()
    assert "set ngbehavior=hsa" in lines and lines[-1] == "set num_threads=1"
    assert all(ln in kit for ln in lines[:-1])


def _deck_on_disk(tmp_path, init_text=None):
    d = tmp_path / "deck"
    d.mkdir()
    (d / "x_tt_27_1v80.sp").write_text(DECK)
    if init_text is not None:
        (d / ".spiceinit").write_text(init_text)
    return read_deck(d / "x_tt_27_1v80.sp")


@pytest.mark.gate(G, "inside")
@pytest.mark.parametrize("extra", [(), ("osdi model.osdi",)], ids=["written", "with an osdi load"])
def test_written_init_passes_the_read_back(tmp_path, extra):
    write_init(tmp_path, extra)
    text = (tmp_path / ".spiceinit").read_text()
    assert compare(_deck_on_disk(tmp_path, text), C, "none") == []


@pytest.mark.gate(G, "past")
@pytest.mark.parametrize("drop", ["set ngbehavior=hsa", "set num_threads=1"])
def test_init_lacking_one_line_is_reported(tmp_path, drop):
    text = "\n".join(ln for ln in init_lines() if ln != drop) + "\n"
    got = " | ".join(compare(_deck_on_disk(tmp_path, text), C, "none"))
    assert ".spiceinit lacks" in got and drop in got


@pytest.mark.gate(G, "removed")
def test_deck_without_init_is_reported(tmp_path):
    got = " | ".join(compare(_deck_on_disk(tmp_path), C, "none"))
    assert ".spiceinit is missing" in got


def _fake_kit(tmp_path, monkeypatch, spinit):
    """A kit root with the real combined library linked in and `spinit` (None: no init file) beside it."""
    kit = tmp_path / "kit"
    comb = kit / "sky130A" / "libs.tech" / "combined"
    comb.mkdir(parents=True)
    real = ngspice.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (comb / "sky130.lib.spice").symlink_to(real)
    if spinit is not None:
        (comb / "spinit").write_text(spinit)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("PDK", "sky130A")
    return kit


@pytest.mark.gate(G, "removed")
def test_kit_without_its_init_fails_the_run(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, None)
    with pytest.raises(SimError, match="no ngspice init"):
        run_deck("* x\n.end\n", tmp_path / "run" / "x.sp")
    assert not (tmp_path / "run" / ".spiceinit").exists()


@pytest.mark.gate(G, "garbled")
def test_kit_init_that_sets_nothing_fails(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, "* ngspice initialization for sky130\n* (cut short)\n")
    with pytest.raises(SimError, match="sets nothing"):
        kit_init()


@pytest.mark.gate(G, "garbled")
def test_init_cut_short_is_reported(tmp_path):
    text = "\n".join(init_lines())[:12]      # "* the kit's" / "set ngbehav": a truncated file
    got = " | ".join(compare(_deck_on_disk(tmp_path, text), C, "none"))
    assert ".spiceinit lacks" in got and "set ngbehavior=hsa" in got
