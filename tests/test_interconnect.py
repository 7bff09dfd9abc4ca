"""The interconnect corners of the extraction (issue 46): each spec corner's post-layout decks run the extraction
under the kit's Magic style that spec/dco.yaml pairs with the corner.

* The shared case c-rc-corners (two met3 wires, their C per style in its README table, measured with Magic and the
  kit's tech) extracted through pex.extract under the style the spec pairs with each spec corner: C(w, v) must be
  the README's figure of that style. The case's C(w, substrate) is held through spec/unmet.yaml: pex's flow
  (extresist, `ext2spice extresist on`) adds each port net's coupling C to its substrate C (row
  pex_coupling_counted_to_substrate). A style other than the pair's gives values that do not match.
* pex.style_problems: a style Magic did not take (its own answer to an unknown style, a log without the answer, an
  .ext recording another style, no .ext) is refused; tests/faults/style_dropped.patch (the `extract style` line
  removed) makes the extraction raise on a copy.
* netlist.post_layout_corners: a deck's netlist carries its corner's pair's extraction, in a file of that
  interconnect corner; a corner without its pair's extraction, or none named, is an error.
"""
import re
from pathlib import Path

import pytest

from digitunebank import netlist
from digitunebank.corners import INTERCONNECT
from digitunebank.netlists import write_dco
from digitunebank.pex import STYLE_MARK, extract, style_problems
from digitunebank.signoff.magic import run_magic
from digitunebank.spec import interconnect_pairs, load_spec
from digitunebank.unmet import hold
from shared_cases import case_file

CASE = "c-rc-corners"
SPEC = load_spec()
PAIRS = interconnect_pairs(SPEC)
_UNIT = {"f": 1.0, "a": 1e-3, "p": 1e3}


def readme_table(text: str) -> dict:
    """{Magic style: (C(w, v), C(w, substrate)) in fF} from the case README's table (a row may name two styles).
    Raises when a row does not read or a style of corners.INTERCONNECT is missing."""
    out = {}
    for ln in text.splitlines():
        if not ln.startswith("| ngspice"):
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        m = [re.fullmatch(r"([\d.]+) fF", c) for c in cells[1:3]]
        if len(cells) != 3 or not all(m):
            raise ValueError(f"{CASE} README: row does not read: {ln!r}")
        for st in re.findall(r"ngspice\([a-z]*\)", cells[0]):
            out[st] = tuple(float(x.group(1)) for x in m)
    missing = [s for s in INTERCONNECT.values() if s not in out]
    if missing:
        raise ValueError(f"{CASE} README: no figures for {missing}")
    return out


def _c(x: str) -> float:
    m = re.fullmatch(r"([\d.eE+-]+)([fap]?)", x)
    return float(m.group(1)) * _UNIT[m.group(2) or "f"] if m.group(2) else float(m.group(1)) * 1e15


def wire_caps(rc_text: str) -> tuple:
    """(C(w, v), C(w, substrate)) in fF from an extracted netlist of rc_wires (C cards; the substrate is any node
    other than w and v)."""
    wv = ws = 0.0
    n = 0
    for ln in rc_text.splitlines():
        t = ln.split()
        if not t or not t[0].upper().startswith("C") or "w" not in t[1:3]:
            continue
        other = t[2] if t[1] == "w" else t[1]
        n += 1
        if other == "v":
            wv += _c(t[3])
        else:
            ws += _c(t[3])
    if n == 0:
        raise ValueError("no C card on w in the extracted netlist")
    return wv, ws


def agrees(got: tuple, want: tuple) -> bool:
    """Equal to the README's printed precision (three decimals in fF: within half a unit of the last digit)."""
    return all(abs(g - w) <= 0.0005 + 1e-9 for g, w in zip(got, want))


@pytest.fixture(scope="module")
def wires(tmp_path_factory):
    """rc_wires.gds as a Magic layout with w and v made ports (pex.extract reads .mag cells and writes the top as a
    subcircuit of its ports)."""
    gds = case_file(CASE, "rc_wires.gds")
    d = tmp_path_factory.mktemp("rc_wires")
    run_magic(f"gds read {{{gds}}}\nload rc_wires\nselect top cell\nfindlabel w\nport make 1\nfindlabel v\n"
              "port make 2\nwriteall force\nquit -noprompt\n", d, "to_mag")
    mag = d / "rc_wires.mag"
    assert mag.is_file() and "port 1" in mag.read_text() and "port 2" in mag.read_text()
    return mag


@pytest.fixture(scope="module")
def table():
    return readme_table(case_file(CASE, "README.md").read_text())


@pytest.fixture(scope="module")
def extracted(v, wires):
    """{interconnect corner: (C(w, v), C(w, substrate))} of rc_wires through pex.extract, each corner once."""
    out = {}
    for ic in INTERCONNECT:
        x = extract(v, "rc_wires", wires, [wires.parent], [], interconnect=ic)
        head = x["rc"].read_text().splitlines()[0]
        assert head == f"* RC extraction of rc_wires (digitunebank pex), extraction style {INTERCONNECT[ic]}", head
        out[ic] = wire_caps(x["raw"].read_text())
    return out


def test_readme_table_reads(table):
    assert table["ngspice()"] == (8.222, 7.058) and table["ngspice(lrhc)"] == table["ngspice(hrhc)"]
    with pytest.raises(ValueError, match="no figures"):
        readme_table("| ngspice() (nominal) | 8.222 fF | 7.058 fF |\n")
    with pytest.raises(ValueError, match="does not read"):
        readme_table("| ngspice() | 8.222 | 7.058 fF |\n")


@pytest.mark.parametrize("corner", list(SPEC["corners"]))
def test_each_corner_extracts_the_wires_of_its_pair(extracted, table, corner):
    """The extraction the post-layout decks of `corner` use gives the case's coupling C of the interconnect corner
    the spec pairs with it; the substrate C is held through spec/unmet.yaml (module docstring)."""
    ic = PAIRS[corner]
    got, want = extracted[ic], table[INTERCONNECT[ic]]
    assert abs(got[0] - want[0]) <= 0.0005 + 1e-9, (corner, ic, got, want)
    hold("pex_coupling_counted_to_substrate", agrees(got, want),
         f"{corner} ({INTERCONNECT[ic]}): C(w,v) {got[0]:.3f} fF, C(w,substrate) {got[1]:.3f} fF; "
         f"the case's {want[0]:.3f} / {want[1]:.3f} fF")


@pytest.mark.parametrize("corner", [c for c in SPEC["corners"] if PAIRS[c] != "nominal"][::2] + ["tt_27_1v80"])
def test_a_style_not_the_pairs_does_not_match(extracted, table, corner):
    """The wires extracted under any other interconnect corner than the pair's do not give the pair's figures:
    the comparison above would fail on a corner run on the wrong extraction."""
    want = table[INTERCONNECT[PAIRS[corner]]]
    others = [ic for ic in INTERCONNECT if INTERCONNECT[ic] != INTERCONNECT[PAIRS[corner]]
              and table[INTERCONNECT[ic]] != want]
    assert others
    for ic in others:
        assert abs(extracted[ic][0] - want[0]) > 0.0005, (corner, ic, extracted[ic], want)
        assert not agrees(extracted[ic], want)


def _log(style, taken=True):
    return (f"DTB_LOADED x 0 0 10 10\n{STYLE_MARK} {style}\n" +
            (f'Extraction style is now "{style}"\n' if taken else
             f'"{style}" is not one of the extraction styles Magic knows.\nThe current style is "ngspice()".\n'))


def test_style_problems():
    ext = {"x.ext": "tech sky130A\nstyle ngspice(lrlc)\nscale 1 1 1\n"}
    assert style_problems(_log("ngspice(lrlc)"), ext, "ngspice(lrlc)") == []
    assert any("did not take" in p for p in style_problems(_log("ngspice(lrlc)", False), ext, "ngspice(lrlc)"))
    assert any("never asked" in p for p in style_problems("DTB_LOADED x 0 0 1 1\n", ext, "ngspice(lrlc)"))
    assert any("records style ['ngspice()']" in p
               for p in style_problems(_log("ngspice(lrlc)"), {"x.ext": "style ngspice()\n"}, "ngspice(lrlc)"))
    assert any("records style none" in p for p in style_problems(_log("ngspice(lrlc)"), {"x.ext": "tech x\n"},
                                                                 "ngspice(lrlc)"))
    assert any("no .ext" in p for p in style_problems(_log("ngspice(lrlc)"), {}, "ngspice(lrlc)"))
    twice = _log("ngspice(lrlc)") + 'Extraction style is now "ngspice()"\n'
    assert any("not ngspice(lrlc)" in p for p in style_problems(twice, ext, "ngspice(lrlc)"))


def test_magic_refuses_an_unknown_style(tmp_path):
    """Magic's own answer to a style it does not know (it goes on under the one it had) reads as not taken."""
    gds = case_file(CASE, "rc_wires.gds")
    style = "ngspice(hrxc)"
    log = run_magic(f"gds read {{{gds}}}\nload rc_wires\nselect top cell\n"
                    f'puts "{STYLE_MARK} {style}"\nextract style {style}\nextract path .\nextract all\n'
                    "quit -noprompt\n", tmp_path, "unknown")
    exts = {f.name: f.read_text() for f in tmp_path.glob("*.ext")}
    got = style_problems(log, exts, style)
    assert any("did not take" in p for p in got) and any("records style ['ngspice()']" in p for p in got), got


@pytest.mark.fault("style_dropped")
def test_extraction_without_its_style_line_is_refused(tmp_path):
    """On a copy whose pex writes no `extract style` line (tests/faults/style_dropped.patch), Magic extracts under
    its default style and pex refuses the extraction, at a paired corner and at nominal alike."""
    import faultpatch
    copy = faultpatch.copy_project(tmp_path / "copy")
    faultpatch.apply("style_dropped", copy)
    gds = case_file(CASE, "rc_wires.gds")
    got = faultpatch.run_python(copy, f"""
        from pathlib import Path
        from digitunebank.pex import extract
        from digitunebank.signoff.magic import run_magic
        from digitunebank.variant import load_variant
        v = load_variant("dco2g4")
        d = Path({str(tmp_path / "mag")!r})
        run_magic("gds read {{{gds}}}\\nload rc_wires\\nselect top cell\\nfindlabel w\\nport make 1\\nfindlabel v\\n"
                  "port make 2\\nwriteall force\\nquit -noprompt\\n", d, "to_mag")
        result = {{}}
        for ic in ("lrlc", "nominal"):
            try:
                extract(v, "rc_wires", d / "rc_wires.mag", [d], [], interconnect=ic)
                result[ic] = "extracted"
            except RuntimeError as exc:
                result[ic] = str(exc)
    """, tmp_path / "build", jobs=1)
    for ic in ("lrlc", "nominal"):
        assert "was not extracted under" in got[ic] and "did not take" in got[ic], (ic, got[ic])


def _rc(d: Path, ports: list, ic: str) -> dict:
    rc = d / f"dtb_dco_rc_{ic}.spice"
    rc.write_text(f"* RC extraction of dtb_dco (digitunebank pex), extraction style {INTERCONNECT[ic]}\n"
                  f".subckt dtb_dco_rc {' '.join(ports)}\nR1 outp outn 1k\n.ends dtb_dco_rc\n")
    return {"rc": rc, "ports": ports, "cell": "dtb_dco"}


def test_each_corner_writes_its_pairs_extraction(v, tmp_path):
    """post_layout_corners: the netlist for a corner carries its pair's block, in a file of its own per
    interconnect corner; no corner, a corner whose pair was not extracted, or a block extracted only under another
    interconnect corner is an error, never the schematic."""
    net, _, name = write_dco(v, tmp_path / "pre")
    ports = re.search(rf"^\.SUBCKT {name}\n((?:\+.*\n)*)", net.read_text(), re.M).group(1).replace("+", " ").split()
    tables = {ic: {"__top__": _rc(tmp_path, ports, ic)} for ic in ("nominal", "lrlc")}
    netlist.post_layout_corners(tables, PAIRS)
    try:
        ll, _, _ = write_dco(v, tmp_path / "post", corner="ll_125_1v98")
        tt, _, _ = write_dco(v, tmp_path / "post", corner="tt_27_1v80")
        assert (ll.name, tt.name) == (f"{name}_lrlc.spice", f"{name}_nominal.spice")
        assert "extraction style ngspice(lrlc)" in ll.read_text() and "ngspice()" not in ll.read_text()
        assert "extraction style ngspice()" in tt.read_text() and "ngspice(lrlc)" not in tt.read_text()
        with pytest.raises(RuntimeError, match="without a corner"):
            write_dco(v, tmp_path / "post")
        with pytest.raises(RuntimeError, match="no extraction under its interconnect corner hrhc"):
            write_dco(v, tmp_path / "post", corner="hh_125_1v62")
        netlist.post_layout_corners({"nominal": {"__top__": tables["nominal"]["__top__"]}, "lrlc": {}}, PAIRS)
        with pytest.raises(RuntimeError, match="not under this corner's interconnect corner"):
            write_dco(v, tmp_path / "post", corner="ll_125_1v98")
    finally:
        netlist.post_layout(None)
    assert not netlist.is_post_layout()
