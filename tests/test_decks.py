"""The check's corner plan against spec/dco.yaml, and the deck read-back comparison on planted decks (issue 14
item 3). No simulation here: decks are written by the benches' own deck writers and read as text; the read-back
of the decks a short check really ran is in tests/test_check.py and tests/test_postlayout.py."""
import re
from pathlib import Path

import pytest

from digitunebank import check, netlist, postlayout
from digitunebank.benches.freq import freq_deck
from digitunebank.benches.pair_op import CORE, DECK as PAIR_DECK, DEV, NETS, core_netlist
from digitunebank.benches.tail_dac import deck_text as tail_deck
from digitunebank.cells.tail_dac import params_from_variant as tail_params, tail_dac
from digitunebank.deckread import compare, hold_decks, parse
from digitunebank.netlists import write_dco
from digitunebank.ngspice import lib_line, model_lib, write_init
from digitunebank.spec import load_spec

SPEC = load_spec()
CORNER = "ss_125_1v62"
C = SPEC["corners"][CORNER]


@pytest.mark.parametrize("mod", [check, postlayout], ids=["pre", "post"])
def test_full_plan_is_the_spec_row_by_row(mod):
    """Every corner the spec lists for a row is measured by the full check, and no other corner."""
    plan = mod.corner_plan(short=False)
    assert sorted(plan) == sorted(SPEC["rows"])
    for row, spec_row in SPEC["rows"].items():
        assert len(set(plan[row])) == len(plan[row]), (row, plan[row])
        assert set(plan[row]) == set(spec_row["corners"]), (row, plan[row], spec_row["corners"])


@pytest.mark.parametrize("mod", [check, postlayout], ids=["pre", "post"])
def test_short_plan_is_a_subset(mod):
    full, short = mod.corner_plan(short=False), mod.corner_plan(short=True)
    assert list(short) == list(full)
    for row in full:
        assert short[row] and set(short[row]) <= set(full[row]), (row, short[row])


TT = "tt_27_1v80"


@pytest.mark.parametrize("mod", [check, postlayout], ids=["pre", "post"])
def test_short_plan_holds_tt_and_two_extreme_corners(mod):
    """The short form (make test) holds every row at tt and at least two extreme corners (spec corners other than tt)
    of the row's spec corners, every one where the spec lists fewer; the start-up margin at all of its spec corners,
    and the start-up transient that voids it at every ss corner of the row, in both forms."""
    short = mod.corner_plan(short=True)
    for row, spec_row in SPEC["rows"].items():
        listed = spec_row["corners"]
        if listed == ["layout"]:
            assert short[row] == ["layout"], row
            continue
        extreme = [c for c in listed if c != TT]
        assert (TT in short[row]) == (TT in listed), (row, short[row])
        assert len(set(short[row]) & set(extreme)) >= min(2, len(extreme)), (row, short[row], listed)
    assert set(short["startup_margin"]) == set(SPEC["rows"]["startup_margin"]["corners"])
    ss = {c for c in SPEC["rows"]["startup_margin"]["corners"] if c.startswith("ss")}
    for is_short in (False, True):
        tran = check.bench_plan(mod.BENCHES, is_short)["startup_tran"]
        assert ss and ss <= set(tran) <= set(SPEC["rows"]["startup_margin"]["corners"]), (is_short, tran)


def test_short_mc_runs_at_the_corners_of_the_rows_it_holds(v):
    """The short check's own Monte Carlo measures each matching row at every corner the short form holds it at,
    at the short form's coarse codes; none for a row not chosen."""
    short = check.corner_plan(short=True)
    dnl, tail = check.short_mc_corners(list(SPEC["rows"]))
    assert dnl == short["coarse_step_dnl"] and tail == short["tail_dac_dnl"] == short["tail_dac_inl"], (dnl, tail)
    assert len(dnl) >= 3 and len(tail) >= 3
    assert check.short_mc_corners(["coarse_step_dnl"]) == (dnl, [])
    assert check.short_mc_corners(["tail_dac_inl"]) == ([], tail)
    assert check.short_mc_corners(["tuning_range"]) == ([], [])
    assert check.short_mc_codes(v) == check.dnl_codes(v, short=True)


@pytest.mark.parametrize("mod", [check, postlayout], ids=["pre", "post"])
def test_every_planned_bench_has_its_deck_folders(mod):
    """A row read from a bench without a deck folder would have nothing to read back (tile_area alone: layout)."""
    for row, bench in mod.ROW_BENCH.items():
        if bench is None:
            assert mod.corner_plan()[row] == ["layout"]
        else:
            assert mod.DECKS[bench], row
    assert all(k == "none" or k in ("schematic", "extracted")
               for ds in mod.DECKS.values() for _, k in ds)


@pytest.fixture(scope="module")
def freq(v, tmp_path_factory):
    """A frequency deck of corner ss_125 with the schematic netlist and one with the top extracted (a stand-in
    extracted block written through netlist.post_layout, the check's own substitution)."""
    d = tmp_path_factory.mktemp("decks")
    net, sp, name = write_dco(v, d / "pre")
    ports = re.search(rf"^\.SUBCKT {name}\n((?:\+.*\n)*)", net.read_text(), re.M).group(1).replace("+", " ").split()
    rc = d / "dtb_dco_rc.spice"
    rc.write_text(f"* RC extraction of dtb_dco (digitunebank pex), extraction style ngspice()\n"
                  f".subckt dtb_dco_rc {' '.join(ports)}\n"
                  "R1 outp outn 1k\n.ends dtb_dco_rc\n")
    netlist.post_layout({"__top__": {"rc": rc, "ports": ports, "cell": "dtb_dco"}})
    try:
        post, _, _ = write_dco(v, d / "post")
    finally:
        netlist.post_layout(None)
    text = freq_deck(v, CORNER, net, sp, name, 0, 0, 31)
    return {"text": text, "schematic": {net.name: net.read_text(), sp.name: sp.read_text()},
            "extracted": {net.name: post.read_text(), sp.name: sp.read_text()}}


def test_written_decks_match_their_corner(freq):
    assert compare(parse(freq["text"], freq["schematic"]), C, "schematic", CORNER) == []
    assert compare(parse(freq["text"], freq["extracted"]), C, "extracted", CORNER) == []


def _plant(text, old, new):
    assert old in text, old
    return text.replace(old, new)


@pytest.mark.parametrize("plant,what", [
    (lambda t: _plant(t, ".temp 125.0", ".temp 27.0"), "temperature 27"),
    (lambda t: _plant(t, f"{lib_line('ss')}\n", f"{lib_line('tt')}\n"), "section tt"),
    (lambda t: _plant(t, f"{lib_line('ss')}\n", f"{lib_line('ss_mm')}\n"), "section ss_mm"),
    (lambda t: _plant(t, "vdd vdd 0 1.62\n", "vdd vdd 0 1.8\n"), "vdd 1.8 V"),
    (lambda t: _plant(t, "vitail4 itail4 0 1.62\n", "vitail4 itail4 0 1.8\n"), "high level is 1.8"),
    (lambda t: _plant(t, f"{lib_line('ss')}\n", f".lib {Path('models') / model_lib().name} ss\n"),
     "is not the kit's"),
    (lambda t: _plant(t, f"{lib_line('ss')}\n", f"{lib_line('ss')}\n{lib_line('ss')}\n"), "2 .lib lines"),
    (lambda t: _plant(t, ".temp 125.0\n", ""), "no .temp"),
    (lambda t: _plant(t, "corner ss_125_1v62", "corner ff_m40_1v98"), "title says corner ff_m40_1v98"),
], ids=["temp", "section", "mismatch_section", "vdd", "bit_level", "library", "two_libs", "no_temp", "title"])
def test_planted_deck_is_reported(freq, plant, what):
    got = compare(parse(plant(freq["text"]), freq["schematic"]), C, "schematic", CORNER)
    assert any(what in x for x in got), got


def test_schematic_in_place_of_extracted_is_reported(freq):
    got = compare(parse(freq["text"], freq["schematic"]), C, "extracted", CORNER)
    assert any("runs the schematic netlist" in x and "want extracted" in x for x in got), got
    got = compare(parse(freq["text"], freq["extracted"]), C, "schematic", CORNER)
    assert any("runs the extracted netlist" in x and "want schematic" in x for x in got), got


def test_missing_netlist_is_reported(freq):
    got = compare(parse(freq["text"], {}), C, "schematic", CORNER)
    assert any("missing" in x for x in got), got


def test_another_corner_does_not_stand_in(v, freq, tmp_path):
    """A deck of ff_m40 read as the figure of ss_125: section, temperature, supply and drivers all reported."""
    net, sp, name = write_dco(v, tmp_path)
    text = freq_deck(v, "ff_m40_1v98", net, sp, name, 0, 0, 31)
    got = " | ".join(compare(parse(text, freq["schematic"]), C, "schematic", CORNER))
    for what in ("section ff", "temperature -40", "vdd 1.98", "high level is 1.98", "title says corner ff_m40"):
        assert what in got, (what, got)


def _edge(gate, value, ok):
    return pytest.param(value, ok, id=value, marks=pytest.mark.gate(gate, "inside" if ok else "past"))


# deckread._same: equal within 1e-9 relative (1.62 nV at 1.62 V, 1.25e-7 C at 125 C): one decimal digit
# beyond it fails, one digit within it passes
@pytest.mark.parametrize("value,ok", [_edge("decks: supply read-back", *c) for c in (
    ("1.62", True), ("1.620", True), ("1.62e0", True), ("1.620000001", True), ("1.62000001", False), ("1.61999999", False),
    ("1.621", False), ("1.619", False))])
def test_supply_compared_by_value(freq, value, ok):
    """Just inside: the same value written differently, or 1 nV off, passes; 10 nV off either way is reported."""
    text = _plant(freq["text"], "vdd vdd 0 1.62\n", f"vdd vdd 0 {value}\n")
    assert (compare(parse(text, freq["schematic"]), C, "schematic", CORNER) == []) is ok


@pytest.mark.parametrize("value,ok", [_edge("decks: temperature read-back", *c) for c in (
    ("125", True), ("125.0", True), ("125.0000001", True), ("125.0000002", False), ("124.9999998", False))])
def test_temperature_compared_by_value(freq, value, ok):
    text = freq["text"].replace(".temp 125.0\n", f".temp {value}\n")
    assert text != freq["text"] or value == "125.0"
    assert (compare(parse(text, freq["schematic"]), C, "schematic", CORNER) == []) is ok


def test_tail_dac_deck_temperature_option_and_drivers(v):
    """The tail DAC bench sets the temperature twice and its bit levels by `alter` in .control: both read."""
    mod = tail_dac(tail_params(v))
    net = {f"{mod.name}.spice": netlist.to_spice(mod)}
    text = tail_deck(mod, f"{mod.name}.spice", "ss", 125.0, 1.62, 0.5)
    assert compare(parse(text, net), C, "schematic", CORNER) == []
    got = compare(parse(_plant(text, ".options temp=125.0", ".options temp=27.0"), net), C, "schematic", CORNER)
    assert any("temperature 27" in x for x in got), got
    wrong = tail_deck(mod, f"{mod.name}.spice", "ss", 125.0, 1.8, 0.5)   # vdd and every alter at 1.8 V
    got = " | ".join(compare(parse(wrong, net), C, "schematic", CORNER))
    assert "vdd 1.8 V" in got and "high level is 1.8" in got, got
    assert parse(text, net).bit_levels.count(1.62) == 80    # 5 bits high in 16 of 32 codes each


def test_pair_op_deck_runs_the_generated_core(v, tmp_path):
    """The start-up gm comes from the generated core's pair device, not a pair typed into the deck."""
    net, sp, ports = core_netlist(v, tmp_path)
    text = PAIR_DECK.format(corner=CORNER, itail=1e-3, lib=lib_line("ss"), core=net.name, spiral=sp.name, temp=125.0,
                            vdd=1.62, pins=" ".join(NETS[p] for p in ports), cell=CORE, dev=DEV)
    d = parse(text, {net.name: net.read_text(), sp.name: sp.read_text()})
    assert d.dut == [CORE] and d.netlist == "schematic" and compare(d, C, "schematic", CORNER) == []
    assert any("want none" in x for x in compare(d, C, "none", CORNER))
    own = [ln for ln in text.splitlines() if ln[:1].lower() in ("x", "m") and not ln.startswith("xcore ")]
    assert own == [], own                                    # no device of the deck's own


def test_deck_map_without_a_corner_or_with_an_unlisted_one_is_reported(freq, tmp_path):
    """hold_decks on a map whose tt corner has no deck, and whose centre frequency names a corner the spec does
    not list for that row: both reported; the ss_125 deck itself matches."""
    band = tmp_path / "check" / "band"
    band.mkdir(parents=True)
    (band / "freq_ss_125_1v62_c0_m0_t31.sp").write_text(freq["text"])
    for name, text in freq["schematic"].items():
        (band / name).write_text(text)
    write_init(band)     # the kit's ngspice init beside the deck, as run_deck writes it
    d = [("check/band/freq_ss_125_1v62_c0_m0_t31.sp", "schematic")]
    folders = {"tuning_range": ["check/band"], "centre_frequency": ["check/band"]}
    assert hold_decks(tmp_path, {"tuning_range": {CORNER: d}}, SPEC, folders) == []
    got = hold_decks(tmp_path, {"tuning_range": {CORNER: d, "tt_27_1v80": []}, "centre_frequency": {CORNER: d}},
                     SPEC, folders)
    assert got == ["tuning_range tt_27_1v80: no deck of tt_27_1v80 in check/band",
                   "centre_frequency: corner ss_125_1v62 measured but not listed for the row in the spec"], got
    got = hold_decks(tmp_path, {"tuning_range": {CORNER: [(d[0][0], "extracted")]}}, SPEC, folders)
    assert len(got) == 1 and "want extracted" in got[0], got


# the kit's resistor/capacitor corner sections (corners.py, spec/dco.yaml corners)
RC_CORNER = "ll_125_1v98"


def test_kit_sections_are_read_from_the_kit_library():
    """The sections deckread accepts are the kit's own `.lib <section>` lines: the device corners and the R/C
    corners (with their mismatch forms); every spec corner's section is one of them."""
    from digitunebank.corners import RC_SECTIONS
    from digitunebank.deckread import kit_sections
    got = kit_sections(model_lib())
    assert {"tt", "ss", "ff", "ll", "lh", "hl", "hh", "tt_mm", "ll_mm", "hh_mm"} <= got, got
    assert set(RC_SECTIONS) <= got
    assert {c["process"] for c in SPEC["corners"].values()} <= got
    assert {"ll", "lh", "hl", "hh"} <= {c["process"] for c in SPEC["corners"].values()}


def test_rc_corner_deck_reads_back_with_its_section(v, freq, tmp_path):
    """A deck written at a kit R/C corner runs `.lib <kit> ll` and reads back clean against that corner; read as
    the tt corner (or a device-corner deck read as the R/C corner) the section is reported."""
    net, sp, name = write_dco(v, tmp_path)
    text = freq_deck(v, RC_CORNER, net, sp, name, 0, 0, 31)
    assert f"{lib_line('ll')}\n" in text
    d = parse(text, freq["schematic"])
    assert d.libs == [(str(model_lib()), "ll")]
    rc = SPEC["corners"][RC_CORNER]
    assert compare(d, rc, "schematic", RC_CORNER) == []
    as_tt = dict(rc, process="tt")
    assert any("model section ll, corner wants tt" in x for x in compare(d, as_tt, "schematic", None))
    got = compare(parse(freq["text"], freq["schematic"]), rc, "schematic", None)
    assert any("model section ss, corner wants ll" in x for x in got), got


@pytest.mark.parametrize("section", ["lx", "ll_typ", "xx"])
def test_section_not_in_the_kit_is_refused(freq, section):
    """A section the kit's library does not define is refused by the read-back even when the corner names the same
    section, by corners.py as a corner's process, and by the spec's schema."""
    from digitunebank.corners import Corner
    from digitunebank.spec import validate_spec
    text = _plant(freq["text"], f"{lib_line('ss')}\n", f"{lib_line(section)}\n")
    got = compare(parse(text, freq["schematic"]), dict(C, process=section), "schematic", CORNER)
    assert any(f"model section {section} is not a section of the kit's library" in x for x in got), got
    with pytest.raises(ValueError, match="not a corner section of the kit"):
        Corner(f"{section}_125_1v98", section, 125.0, 1.98)
    bad = {"corners": dict(SPEC["corners"], **{f"{section}_125_1v98": {"process": section, "temp_c": 125,
                                                                        "vdd": 1.98}}),
           "rows": SPEC["rows"]}
    with pytest.raises(ValueError, match="disagrees with corners.py"):
        validate_spec(bad)


def test_rc_corners_sit_on_the_rows_they_bear_on():
    """The kit's low-R sections at 1.98 V on the core current (most tail current), the high-R sections at 1.62 V on
    the start-up margin (least), every R/C corner on the band and the tuning range (the MIM's spread), the least and
    most bias current on the tail DAC rows; none on the rows of ratios the global R/C spread does not move."""
    rows = SPEC["rows"]
    low = {"ll_125_1v98", "ll_m40_1v98", "lh_125_1v98", "lh_m40_1v98"}
    high = {"hh_125_1v62", "hh_m40_1v62", "hl_125_1v62", "hl_m40_1v62"}
    rc = {c for c, d in SPEC["corners"].items() if d["process"] in ("ll", "lh", "hl", "hh")}
    assert rc == low | high
    assert low <= set(rows["core_current"]["corners"]) and not high & set(rows["core_current"]["corners"])
    assert high <= set(rows["startup_margin"]["corners"])
    for r in ("band_covers_centre", "tuning_range"):
        assert rc <= set(rows[r]["corners"]), r
    for r in ("tail_dac_dnl", "tail_dac_inl"):
        assert {"hh_m40_1v62", "ll_125_1v98"} <= set(rows[r]["corners"]), r
    for r in ("centre_frequency", "coarse_step_dnl", "coarse_monotonic"):
        assert not rc & set(rows[r]["corners"]), r
    for c in low:
        assert SPEC["corners"][c]["vdd"] == 1.98
    for c in high:
        assert SPEC["corners"][c]["vdd"] == 1.62


@pytest.mark.parametrize("mod", [check, postlayout], ids=["pre", "post"])
def test_short_plan_holds_core_current_at_the_worst_r_corner(mod):
    """The short forms measure the core current at the kit's R corner of the most current (check.R_WORST_CURRENT:
    low R, 1.98 V, 125 C), beside the device corners."""
    assert check.R_WORST_CURRENT in mod.corner_plan(short=True)["core_current"]
    assert SPEC["corners"][check.R_WORST_CURRENT] == {"process": "lh", "temp_c": 125, "vdd": 1.98,
                                                       "interconnect": "lrhc"}


def _styled(freq, style):
    return {k: v.replace("extraction style ngspice()", f"extraction style {style}")
            for k, v in freq["extracted"].items()}


def test_extraction_style_is_held_to_the_corners_pair(freq):
    """An extracted deck reads back clean only with the extraction style spec/dco.yaml pairs with its corner
    (ss 125: nominal, ngspice()); the same deck with another style, or with an extracted block that names no style,
    is reported; a schematic deck has no style to hold."""
    assert C["interconnect"] == "nominal"
    d = parse(freq["text"], freq["extracted"])
    assert d.styles == [("dtb_dco", "ngspice()")] and compare(d, C, "extracted", CORNER) == []
    got = compare(parse(freq["text"], _styled(freq, "ngspice(lrlc)")), C, "extracted", CORNER)
    assert any("dtb_dco extracted with style ngspice(lrlc), corner wants ngspice() (interconnect nominal)" in x
               for x in got), got
    bare = {k: v.replace(", extraction style ngspice()", "") for k, v in freq["extracted"].items()}
    got = compare(parse(freq["text"], bare), C, "extracted", CORNER)
    assert any("name no extraction style" in x for x in got), got
    assert compare(parse(freq["text"], freq["schematic"]), C, "schematic", CORNER) == []


@pytest.mark.parametrize("ic", ["lrlc", "hrhc"])
def test_rc_corner_wants_its_interconnect_style(freq, ic):
    """Read as a corner paired with an interconnect corner, the nominal extraction is reported and the pair's style
    passes (the section, temperature and supply of the stand-in corner are those of ss 125)."""
    corner = dict(C, interconnect=ic)
    got = compare(parse(freq["text"], freq["extracted"]), corner, "extracted", CORNER)
    assert got == [f"deck: dtb_dco extracted with style ngspice(), corner wants ngspice({ic}) (interconnect {ic})"], got
    assert compare(parse(freq["text"], _styled(freq, f"ngspice({ic})")), corner, "extracted", CORNER) == []
