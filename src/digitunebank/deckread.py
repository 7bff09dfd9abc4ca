"""What an ngspice deck of the project ran, read back from its text: the model library and section, the
temperature, the supply and code-driver levels, and whether the block under test is the schematic or the
extracted layout. Held against the spec's corners by `compare` (tests/test_check.py, tests/test_postlayout.py).

A deck read from disk (read_deck) is also held to the `.spiceinit` that ngspice read in its folder: it must hold
the kit's ngspice init (`libs.tech/combined/spinit`: ngbehavior=hsa, multi-finger devices binned per finger) and
one OpenMP thread (ngspice.init_lines); a missing one is reported.

Conventions read (the deck writers in benches/ and netlist.py, not copies of them):
* `.lib <kit library> <section>` (a section the kit's library defines: a device corner or an R/C corner),
  `.temp T` (the tail DAC bench adds `.options temp=T`);
* a supply is a voltage source from node `vdd` to `0`, ground `vss` to `0`; code drivers are sources on the
  pins cb*, mb*, itail* (DCO top), b0..b4 (tail DAC), b (medium cell), set in the netlist or by `alter` in .control;
* netlist.post_layout() writes `* <subckt>: extracted layout (digitunebank pex)` where it replaces a schematic
  subcircuit by the wrapper around pex.py's `<cell>_rc` (itself headed `* RC extraction of <cell> (digitunebank
  pex), extraction style <Magic style>`: the style pex.py had Magic take and found in every .ext it wrote).
  An extracted block is held to the extraction style of the interconnect corner spec/dco.yaml pairs with the
  deck's corner (`interconnect`); one without a style line is reported.

A line of one of these kinds that does not read (a `.temp` or `temp=` value, or the level of a supply or code
driver, that is not a number; a `.lib` without its section; an `.include` without its file) is kept in
Deck.unread and reported by `compare` with its line number and text: never dropped as if it were not there.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

_EXTRACTED = re.compile(r"^\* (\S+): extracted layout \(digitunebank pex\)$", re.M)
_RC = re.compile(r"^\.subckt (\S+_rc)\s", re.M | re.I)
_STYLE = re.compile(r"^\* RC extraction of (\S+) \(digitunebank pex\), extraction style (\S+)$", re.M)
_SUBCKT = re.compile(r"^\.subckt (\S+)", re.M | re.I)
_BIT = re.compile(r"^(cb\d+|mb\d+|itail\d+|b\d*)$", re.I)
_ALTER = re.compile(r"^alter\s+(\S+)\s+dc\s*=\s*(\S+)", re.I)
_HEADER_CORNER = re.compile(r"\bcorner (\S+?)[,:\s]")


def _num(s: str) -> float | None:
    try:
        return float(s)
    except ValueError:
        return None


@dataclass
class Deck:
    """What one deck ran. netlists: {include as written: its text or None when missing on disk}."""
    name: str
    libs: list = field(default_factory=list)          # [(library path as written, section)], deck and includes
    temp: list = field(default_factory=list)          # every `.temp` value
    options_temp: list = field(default_factory=list)  # every `.options temp=` value
    vdd: list = field(default_factory=list)           # values of sources vdd -> 0
    vss: list = field(default_factory=list)           # values of sources vss -> 0
    bit_levels: list = field(default_factory=list)    # every level a code driver is set to (netlist and alter)
    includes: list = field(default_factory=list)
    missing: list = field(default_factory=list)       # includes not found next to the deck
    dut: list = field(default_factory=list)           # subcircuits instanced by the deck defined in its includes
    extracted: list = field(default_factory=list)     # schematic subcircuits the includes replace by layout
    rc: list = field(default_factory=list)            # extracted subcircuits (<cell>_rc) the includes define
    styles: list = field(default_factory=list)        # [(cell, Magic extraction style)] of the extracted blocks
    header_corner: str | None = None                  # `corner X` in the deck's title line
    unread: list = field(default_factory=list)        # [(line number, line, why)] lines read that did not parse
    init: list | None = None                          # lines of the .spiceinit ngspice read beside the deck on
                                                      # disk ([] when there is none); None: a text not read from disk

    @property
    def netlist(self) -> str:
        """'extracted' when every block under test is extracted layout, 'partly extracted' when only blocks
        inside it are (the no-mixing DAC in the schematic core), 'schematic' when nothing included is extracted,
        'none' when the deck instances kit devices only (pair .op)."""
        if not self.dut:
            return "none"
        if all(d in self.extracted or d in self.rc for d in self.dut):
            return "extracted"
        return "partly extracted" if self.extracted or self.rc else "schematic"


def parse(text: str, netlists: dict | None = None, name: str = "deck") -> Deck:
    """Deck text (plus the text of what it includes, by include name) -> Deck. Pure: no file access."""
    netlists = netlists or {}
    d = Deck(name=name)
    lines = text.splitlines()
    if lines:
        m = _HEADER_CORNER.search(lines[0] + " ")
        d.header_corner = m.group(1) if m else None
    bit_src, control, top_x = {}, False, []

    def unread(n, raw, why):
        d.unread.append((n, raw.strip(), why))

    for n, raw in enumerate(lines, 1):
        ln = raw.strip()
        low = ln.lower()
        if not ln or ln.startswith("*"):
            continue
        if low.startswith(".control"):
            control = True
            continue
        if low.startswith(".endc"):
            control = False
            continue
        tok = ln.split()
        if control:
            if tok[0].lower() == "alter" and len(tok) > 1 and tok[1].lower() in bit_src:
                m = _ALTER.match(ln)
                if m is None or _num(m.group(2)) is None:
                    unread(n, raw, f"the level of code driver {tok[1]} is not a number (want 'alter {tok[1]} dc = <V>')")
                else:
                    d.bit_levels.append(_num(m.group(2)))
            continue
        if low.startswith(".lib"):
            if len(tok) >= 3:
                d.libs.append((tok[1], tok[2]))
            else:
                unread(n, raw, "a .lib line without a library and a section")
        elif low.startswith(".temp"):
            if len(tok) < 2:
                unread(n, raw, "a .temp line without a temperature")
            for t in tok[1:]:
                if _num(t) is None:
                    unread(n, raw, f".temp value {t!r} is not a number")
                else:
                    d.temp.append(_num(t))
        elif low.startswith(".option"):
            for t in tok[1:]:
                if t.lower().startswith("temp="):
                    x = _num(t.split("=", 1)[1])
                    if x is None:
                        unread(n, raw, f"option {t!r}: the temperature is not a number")
                    else:
                        d.options_temp.append(x)
        elif low.startswith(".include"):
            if len(tok) >= 2:
                d.includes.append(tok[1].strip("'\""))
            else:
                unread(n, raw, "an .include line without a file")
        elif low[0] == "v" and len(tok) >= 3 and tok[2] == "0" and (
                tok[1].lower() in ("vdd", "vss") or _BIT.match(tok[1])):
            # a supply (vdd, vss) or a code driver to ground: its level must read
            pos = tok[1].lower()
            text = tok[4] if len(tok) > 4 and tok[3].lower() == "dc" else tok[3] if len(tok) > 3 else None
            val = None if text is None else _num(text)
            if val is None:
                unread(n, raw, f"source {tok[0]} on {tok[1]}: level {text!r} is not a number")
            elif pos == "vdd":
                d.vdd.append(val)
            elif pos == "vss":
                d.vss.append(val)
            else:
                bit_src[tok[0].lower()] = pos
                d.bit_levels.append(val)
        elif low[0] == "x":
            top_x.append(next(t for t in reversed(tok) if "=" not in t))
    defined = set()
    for inc in d.includes:
        body = netlists.get(inc)
        if body is None:
            d.missing.append(inc)
            continue
        defined |= set(_SUBCKT.findall(body))
        d.extracted += _EXTRACTED.findall(body)
        d.rc += _RC.findall(body)
        d.styles += _STYLE.findall(body)
        d.libs += [(t[1], t[2]) for t in (ln.split() for ln in body.splitlines())
                   if len(t) >= 3 and t[0].lower() == ".lib"]
    d.dut = [x for x in top_x if x in defined]
    return d


def read_deck(path: Path) -> Deck:
    """Read a deck written by a bench and the netlists it includes (paths relative to the deck's folder)."""
    path = Path(path)
    text = path.read_text()
    includes = [ln.split()[1].strip("'\"") for ln in text.splitlines() if ln.lower().startswith(".include")]
    nets = {}
    for inc in includes:
        p = path.parent / inc
        if p.is_file():
            nets[inc] = p.read_text()
    d = parse(text, nets, name=str(path))
    init = path.parent / ".spiceinit"     # ngspice reads it from the folder it runs in (run_deck: the deck's)
    d.init = [ln.strip() for ln in init.read_text().splitlines()] if init.is_file() else []
    return d


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(1.0, abs(b))


_LIB_SECTION = re.compile(r"^\.lib\s+(\S+)\s*$", re.M | re.I)


def kit_sections(lib: Path) -> set:
    """The sections the kit's combined library defines (its `.lib <section>` lines: the device corners, the
    R/C corners ll lh hl hh, their `_mm` mismatch forms, ...), read from the library itself."""
    return set(_LIB_SECTION.findall(Path(lib).read_text(errors="replace")))


def compare(deck: Deck, corner: dict, netlist: str, corner_name: str | None = None) -> list:
    """Problems (empty when none) of a deck held against a spec corner {process, temp_c, vdd[, interconnect]} and
    the netlist it must run: 'schematic', 'extracted' (the block under test is the extracted layout) or 'none' (kit
    devices only). The model library must be the kit's combined library under $PDK_ROOT, and the section one it
    defines (a device corner or an R/C corner such as ll): a section the kit does not ship is reported even when
    the corner names it. With the corner's `interconnect` (spec/dco.yaml), every extracted block the deck includes
    must name the Magic style of that interconnect corner (pex's first line)."""
    from .ngspice import SimError, init_lines, model_lib, pdk_root
    p = []
    try:
        kit, root = model_lib().resolve(), pdk_root().resolve()
        sections = kit_sections(kit)
        want_init = init_lines()
    except (SimError, OSError) as exc:
        return [f"{deck.name}: {exc}"]
    if deck.init is not None:     # a deck read from disk: ngspice ran it with the kit's init (ngbehavior=hsa ...)
        lacking = [ln for ln in want_init if ln not in deck.init]
        if lacking:
            p.append(f"{deck.name}: its folder's .spiceinit {'lacks ' + str(lacking) if deck.init else 'is missing'}"
                     " (the kit's ngspice init and one thread)")
    if len(deck.libs) != 1:
        p.append(f"{deck.name}: {len(deck.libs)} .lib lines, want exactly one: {deck.libs}")
    for lib, section in deck.libs:
        lp = Path(lib).resolve()
        if lp != kit or not lp.is_relative_to(root):
            p.append(f"{deck.name}: model library {lib} is not the kit's ({kit.relative_to(root)} under $PDK_ROOT)")
        if section not in sections:
            p.append(f"{deck.name}: model section {section} is not a section of the kit's library "
                     f"{kit.relative_to(root)}")
        if section != corner["process"]:
            p.append(f"{deck.name}: model section {section}, corner wants {corner['process']}")
    if not deck.temp:
        p.append(f"{deck.name}: no .temp")
    for t in deck.temp + deck.options_temp:
        if not _same(t, corner["temp_c"]):
            p.append(f"{deck.name}: temperature {t:g} C, corner wants {corner['temp_c']:g} C")
    if not deck.vdd:
        p.append(f"{deck.name}: no supply source vdd -> 0")
    for x in deck.vdd:
        if not _same(x, corner["vdd"]):
            p.append(f"{deck.name}: vdd {x:g} V, corner wants {corner['vdd']:g} V")
    for x in deck.vss:
        if x != 0:
            p.append(f"{deck.name}: vss {x:g} V, want 0")
    for x in sorted(set(deck.bit_levels)):
        if x != 0 and not _same(x, corner["vdd"]):
            p.append(f"{deck.name}: a code driver's high level is {x:g} V, corner wants vdd {corner['vdd']:g} V")
    for n, line, why in deck.unread:
        p.append(f"{deck.name}: line {n} {line!r} does not read: {why}")
    if corner_name and deck.header_corner and deck.header_corner != corner_name:
        p.append(f"{deck.name}: title says corner {deck.header_corner}, read as {corner_name}")
    if deck.missing:
        p.append(f"{deck.name}: included netlist(s) missing: {deck.missing}")
    if deck.rc and "interconnect" in corner:     # every extracted block under the style the corner pairs with
        from .corners import INTERCONNECT
        want = INTERCONNECT.get(corner["interconnect"], f"unknown ({corner['interconnect']})")
        styled = {f"{c}_rc" for c, _ in deck.styles}
        unstyled = [x for x in deck.rc if x not in styled]
        if unstyled:
            p.append(f"{deck.name}: extracted block(s) {unstyled} name no extraction style, "
                     f"corner wants {want} ({corner['interconnect']})")
        for cell, st in deck.styles:
            if st != want:
                p.append(f"{deck.name}: {cell} extracted with style {st}, corner wants {want} "
                         f"(interconnect {corner['interconnect']})")
    if deck.netlist != netlist:
        p.append(f"{deck.name}: runs the {deck.netlist} netlist (block {deck.dut or 'kit devices'}; "
                 f"extracted: {deck.extracted or 'none'}), want {netlist}")
    return p


def hold_decks(root: Path, decks: dict, spec: dict, folders: dict) -> list:
    """Problems of a check's deck map {row: {corner: [(deck, netlist)]}} (check.deck_map, paths relative to
    root = build/<variant>/) held against spec/dco.yaml: each corner is the spec's and listed for its row, each
    has a deck from every folder the row reads (folders: {row: [folder]}), and each deck ran that corner's
    section, temperature and supply with the netlist it must (compare). The tile area ('layout') has no deck."""
    p = []
    for row, per_corner in decks.items():
        listed = spec["rows"][row]["corners"]
        for c, ds in per_corner.items():
            if c not in listed:
                p.append(f"{row}: corner {c} measured but not listed for the row in the spec")
            if c == "layout":
                if ds or folders.get(row):
                    p.append(f"{row}: the layout figure has no deck, found {ds}")
                continue
            if c not in spec["corners"]:
                p.append(f"{row} {c}: not a spec corner")
                continue
            for f in folders[row]:
                if not any(Path(d).parent == Path(f) for d, _ in ds):
                    p.append(f"{row} {c}: no deck of {c} in {f}")
            for d, kind in ds:
                if not (Path(root) / d).is_file():
                    p.append(f"{row} {c}: deck {d} missing")
                    continue
                p += [f"{row} {c}: {x}" for x in compare(read_deck(Path(root) / d), spec["corners"][c], kind, c)]
    return p


def logged(deck: Path) -> dict:
    """{name: value} of the RESULT lines the deck's run printed (its .log beside it), read by ngspice.read_results
    as run_deck reads them: a missing log, or a RESULT line whose value is not a finite number, raises SimError
    naming the log and the line."""
    from .ngspice import SimError, read_results
    log = Path(deck).with_suffix(".log")
    if not log.is_file():
        raise SimError(f"{deck}: no ngspice log {log.name} beside the deck")
    return read_results(log.read_text(), str(log))[0]
