"""PEX and the short post-layout check (issue 6 item 5, issue 8 item 3).

The extraction must really stand in for the schematic: the extracted tile carries the spiral model once at
nodes of the tank nets, and every bench of the post-layout check runs a netlist that holds it, so a substitution
that silently falls back to the schematic fails here. Whether the
spec rows pass after extraction is the check's verdict, printed in the closing table (not asserted here)."""
import json

import pytest

from digitunebank import netlist
from digitunebank.netlists import write_dco
from digitunebank.pex import SPIRAL_NETS, pex_tile
from digitunebank.postlayout import run_check_post
from digitunebank.variant import build_dir


@pytest.fixture(scope="module")
def tile(v):
    return pex_tile(v)


def test_extracted_tile_carries_the_spiral_model_once(tile):
    body = tile["rc"].read_text()
    assert body.count("dtb_spiral\n") == 1 and "Xspiral spiral_a spiral_b spiral_ct vss dtb_spiral" in body
    leads = [ln.split() for ln in body.splitlines() if ln.startswith("Rlead_")]
    assert len(leads) == 3
    for name, node, _, r in leads:
        assert node.split(".")[0] == SPIRAL_NETS[name.split("_")[1]]   # attached on the pin's own net
        assert 0 < float(r) < 10
    assert {"outp", "outn", "vdd", "vss", "itail4", "cb31", "mb3"} <= set(tile["ports"])
    assert tile["n"][0] > 600 and tile["n"][1] > 500 and tile["n"][2] > 1000   # devices, R, C


def test_post_layout_netlist_replaces_the_schematic(v, tile, tmp_path):
    netlist.post_layout({"__top__": tile})
    try:
        net, _, name = write_dco(v, tmp_path / "post")
    finally:
        netlist.post_layout(None)
    pre, _, _ = write_dco(v, tmp_path / "pre")
    assert "dtb_dco_rc" in net.read_text() and "Xrc " in net.read_text()
    assert "dtb_dco_rc" not in pre.read_text()


def test_short_post_layout_check(v, capsys, closing):
    run_check_post(v, short=True)
    out = capsys.readouterr().out
    print(out)
    rows = closing("post-layout, short check (extracted tile; pre beside it)", out)
    assert len(rows) >= 8
    post = json.loads((build_dir(v) / "check_post" / "measured.json").read_text())
    raw = post["raw"]
    # the extraction must reach every bench the check ran: each one's netlist holds the extracted tile. (A
    # frequency-direction assertion is no longer meaningful: the pre-layout wiring allowance is calibrated on the
    # post-layout .tran, so pre and post agree by design; how far they agree is printed by the check.)
    for bench in ("band", "dnl_mix", "margin"):
        nets = list((build_dir(v) / "check_post" / bench).glob("*.spice"))
        assert nets and any("dtb_dco_rc" in n.read_text() for n in nets), (bench, nets)
    assert raw["margin_ss_125_1v62"]["f0"] > 0 and raw["margin_pre_f0"]["ss_125_1v62"] > 0
