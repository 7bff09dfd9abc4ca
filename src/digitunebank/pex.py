"""`digitunebank pex`: Magic R + coupling-C extraction of the tile and of the DAC cells, as netlists the benches
can run in place of the schematic.

Method (Magic 8.3, sky130A tech): each block is flattened in place except the spiral, then
`extract do capacitance / coupling / resistance; extract all; ext2sim labels on; extresist tolerance 10;
extresist all; ext2spice extresist on; ext2spice lvs; cthresh 0; rthresh 0`.

The spiral, without double counting: its L, its series R (skin effect and current crowding at f0 included)
and its capacitance (oxide to substrate, turn to turn) come from the lumped model of the drawn coil
(analysis/spiral.py), which the extractor cannot give (no L; DC sheet R only). So the coil's own geometry is
not extracted: for extraction, the spiral cell is replaced by its three pin pads (a, b, ct) and nothing else.
Everything outside the coil - its leads, the tank buses, the collectors, the DACs - is extracted.
Magic's resistance network drops dangling wire (a lead whose far end has no device is pruned), so the model
is attached at the node of the resistance network nearest the coil's pin (on the pin's net), plus a series
lead resistor R = R_sheet * (Manhattan distance / pin width) for the pruned length. The coil's coupling to
the rest of the tile is not extracted; the layout keeps >= 20 um clearance around it (layout/tile.py CLEAR).
The model's substrate node is tied to vss.

Exact device merge (merge_parallel), applied to every extracted netlist: the extractor writes one instance per
finger and one per dummy; the benches run the merged netlist, which is the same circuit with fewer devices:
* a transistor whose D, G, S and B are one net is dropped: the kit's BSIM4 device (and its body-resistor
  network, rbodymod=1) then connects that net only to itself, so no current flows through it at any voltage or
  time; its junction and overlap charge sit between the net and itself. The extracted wiring C of the net is a
  separate C card on the net, kept. (Measured: tests/test_pex_merge.py, the whole tile's .op raw vs merged.)
* transistors with the same model, the same instance parameters (value strings equal) and the same D, G, S, B
  nets become one instance with m = N and mult = N (the kit's `mult` scales only the mismatch sigma,
  1/sqrt(l*w*mult): N independent fingers average to sigma/sqrt(N)). For the kit's nfet_01v8 and pfet_01v8 (the
  extracted devices) D and S swapped (with ad/as, pd/ps, nrd/nrs swapped) is the same device: their model
  cards set every source/drain pair equal (cgso=cgdo, cgsl=cgdl, rbps=rbpd, rbsb=rbdb, rsw=rdw) and give no
  drain-side junction parameter (BSIM4 then copies the source side); tests/test_pex_merge.py runs the swapped
  pairs side by side. Other models merge in identical order only.
Nothing else is merged (no R, no C, no MIM, no threshold): the merge is exact, not a reduction.

An extraction that cannot be read fails (raises, naming the file): the layout or the cell Magic cannot load,
an extracted netlist Magic did not write (every output of an earlier run is removed first) or one whose
`.subckt` has no `.ends` (truncated), and a card naming a kit transistor that does not read as
`X<name> d g s b <model> k=v ...` (merge_parallel never passes such a card over). The raw-vs-merged bench
comparison (merge_problems, merge_figures) fails on a figure the bench did not print or printed garbled.

Interconnect corners: every extraction runs under one of the kit's extraction styles (corners.INTERCONNECT:
nominal = `ngspice()`, the kit's default; hrhc, lrhc, hrlc, lrlc = `ngspice(<that>)`: metal sheet R and area,
perimeter and sidewall C per interconnect corner), set by one line `extract style <style>` before the extraction
commands. Magic prints an error for a style it does not know and goes on under the one it had, so the style is
held, not assumed (style_problems): Magic's log must say `Extraction style is now "<style>"` after the line, and
every .ext file the run wrote must record `style <style>`; else the extraction raises. The extracted netlist's
first line names the style (`* RC extraction of <cell> (digitunebank pex), extraction style <style>`): the decks'
read-back holds it to the style spec/dco.yaml pairs with the deck's corner (deckread.compare).

Output under build/<variant>/pex/<cell>/ (nominal) or build/<variant>/pex/<interconnect corner>/<cell>/ (the
others): <cell>_rc.spice (extracted, renamed <cell>_rc, merged: what the
benches include), <cell>_rc_raw.spice (the same before the merge: the reference), and the Magic logs.
Never committed.
"""
from __future__ import annotations

import math
import re
import time
from pathlib import Path

from .corners import magic_style
from .layout import NM5
from .signoff.magic import check_loaded, run_magic
from .variant import build_dir

SHEET = {"metal5": 0.0285, "metal4": 0.047, "metal3": 0.047}   # Ω/sq, sky130A typical (lead estimate only)
# R networks on the nets the tank current flows in (and the tail): extracted R on every control and supply
# net made a 10k-node netlist that ran one .tran code in > 5 min; those nets carry DC (their C is kept)
RF_NETS = ("outp", "outn", "xpair/tail")
SPIRAL_NETS = {"a": "outp", "b": "outn", "ct": "vdd"}          # the tile's LVS reference: xxl(a=outp, b=outn, ct=vdd)

LOADED = 'puts "DTB_LOADED [cellname list self] [select bbox]"\n'     # signoff/magic.py check_loaded
STYLE_MARK = "DTB_EXTRACT_STYLE"
STYLE = 'puts "{mark} {style}"\nextract style {style}\n'     # style_problems reads Magic's answer after the mark
EXTRACT = """extract path .
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
{include}extresist all
ext2spice extresist on
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice hierarchy on
ext2spice -o {out}
quit -noprompt
"""


def _uses(mag: Path) -> list:
    """[(cell, instance, (a, b, c, d, e, f) transform)] of a .mag file's subcell uses."""
    out, lines = [], Path(mag).read_text().splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("use "):
            _, cell, inst = ln.split()[:3]
            tr = next(x for x in lines[i + 1:i + 4] if x.startswith("transform"))
            out.append((cell, inst, tuple(int(t) for t in tr.split()[1:])))
    return out


def _labels(mag: Path) -> dict:
    """{label: (layer, x1, y1, x2, y2)} from a .mag file's rlabel lines (internal units)."""
    out = {}
    for m in re.finditer(r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$", Path(mag).read_text(), re.M):
        out[m.group(6)] = (m.group(1), *map(int, m.group(2, 3, 4, 5)))
    return out


def _stub_tcl(cell: str, pins: dict) -> str:
    """Replace the coil's paint (in memory only, never saved) by its pin pads and port labels."""
    t = [f"load {cell}", "select top cell", "erase *", "erase labels", "snap internal"]
    for k, (name, (layer, x1, y1, x2, y2)) in enumerate(pins.items(), 1):
        t += [f"box {x1} {y1} {x2} {y2}", f"paint {layer}",
              f"label {name} FreeSans 0 0 0 0 c {layer}", f"port make {k}"]
    return "\n".join(t) + "\n"


def _rnodes(res_ext: Path) -> list:
    out = []
    for ln in res_ext.read_text().splitlines():
        if ln.startswith("rnode"):
            p = ln.split()
            out.append((p[1].strip('"'), int(p[4]), int(p[5])))
    return out


def _attach(rnodes: list, net: str, x: int, y: int) -> tuple:
    """(node, manhattan distance in internal units) of the net's resistance node nearest (x, y)."""
    cands = [(n, abs(px - x) + abs(py - y)) for n, px, py in rnodes if n == net or n.startswith(net + ".")]
    if not cands:
        raise RuntimeError(f"pex: no resistance node on net {net}")
    return min(cands, key=lambda c: c[1])


def _port_node(nodes: Path, net: str, x, y) -> tuple:
    """A net without a resistance network is one node: (net, distance from its .nodes location)."""
    for ln in nodes.read_text().splitlines():
        p = ln.split()
        if p and p[0] == net:
            return net, abs(int(p[1]) - x) + abs(int(p[2]) - y)
    raise RuntimeError(f"pex: net {net} not in {nodes}")


def _split_subckt(text: str, name: str, where="the extracted netlist") -> tuple:
    """(port list, body lines) of `.subckt name` in an ext2spice file (with + continuations). Raises, naming
    `where`, when the subckt is missing or not closed by `.ends` (a truncated netlist)."""
    lines, out, ports, inside, closed = text.splitlines(), [], [], False, False
    for ln in lines:
        if ln.startswith(f".subckt {name} "):
            inside, ports = True, ln.split()[2:]
            continue
        if inside and ln.startswith("+") and not out:
            ports += ln[1:].split()
            continue
        if inside and ln.startswith(".ends"):
            closed = True
            break
        if inside:
            out.append(ln)
    if not ports:
        raise RuntimeError(f"pex: no .subckt {name} in {where}")
    if not closed:
        raise RuntimeError(f"pex: {where} is truncated: .subckt {name} has no .ends")
    return ports, out


def style_problems(log: str, ext_texts: dict, style: str) -> list:
    """Why an extraction did not run under the Magic extraction `style` ([] when it did): Magic's log (run_magic's
    text) must hold `Extraction style is now "<style>"` after pex's mark line, with no other style taken after it,
    and each .ext file the run wrote ({name: text}, at least one) its `style <style>` line. Magic answers an
    unknown style with an error and keeps the one it had: that reads here as a style not taken."""
    p = []
    at = log.rfind(f"{STYLE_MARK} {style}")
    if at < 0:
        p.append(f"the log has no '{STYLE_MARK} {style}' line: the style was never asked for")
    else:
        taken = re.findall(r'^Extraction style is now "([^"]*)"', log[at:], re.M)
        if not taken:
            p.append(f"Magic did not take the extraction style {style} (no 'Extraction style is now' line after it)")
        elif set(taken) != {style}:
            p.append(f"Magic took the extraction style(s) {taken}, not {style}")
    if not ext_texts:
        p.append("no .ext file was written")
    for name, text in sorted(ext_texts.items()):
        got = re.findall(r"^style (\S+)$", text, re.M)
        if got != [style]:
            p.append(f"{name} records style {got or 'none'}, want {style}")
    return p


def pex_dir(v: dict, cell: str, interconnect: str = "nominal") -> Path:
    """Where an extraction of `cell` under an interconnect corner goes (nominal: build/<v>/pex/<cell>)."""
    magic_style(interconnect)          # an unknown interconnect corner raises here, naming the known ones
    base = build_dir(v) / "pex"
    return base / cell if interconnect == "nominal" else base / interconnect / cell


def extract(v: dict, cell: str, mag: Path, search: list, flatten: list, spiral_use=None, include=None,
            interconnect: str = "nominal") -> dict:
    """Extract `cell` (from .mag in the search dirs) under the interconnect corner's extraction style; R networks
    on the `include` nets only (all when None), coupling C everywhere. Returns {rc: path, ports: [...], cell,
    n: (devices, R, C), interconnect, style, seconds}."""
    style = magic_style(interconnect)
    out = pex_dir(v, cell, interconnect)
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{cell}_ext.spice"
    # every output of an earlier run goes first: a netlist the run did not write is never read as its own
    for f in [netlist, out / f"{cell}_rc.spice", out / f"{cell}_rc_raw.spice", out / f"{cell}.nodes",
              *out.glob("*.ext"), *out.glob("*.sim")]:
        f.unlink(missing_ok=True)
    if not Path(mag).is_file():
        raise RuntimeError(f"pex: no layout {mag} (cell {cell})")
    # no file locks: extractions of one layout under several interconnect corners run at once, and a cell another
    # Magic holds locked loads read-only (the spiral stub's erase and the flatten then fail); nothing is saved
    tcl = "locking disable\n" + "".join(f"addpath {{{Path(d).resolve()}}}\n" for d in search)
    pins = None
    if spiral_use:
        scell, _, _ = spiral_use
        pins = {k: lab for k, lab in _labels(Path(search[0]) / f"{scell}.mag").items() if k in SPIRAL_NETS}
        tcl += _stub_tcl(scell, pins)
    tcl += f"load {cell}\nselect top cell\n"
    for inst in flatten:
        tcl += f"select cell {inst}\nflatten -doinplace\n"
    tcl += "select top cell\n" + LOADED + STYLE.format(mark=STYLE_MARK, style=style)
    tcl += EXTRACT.format(out=f"{cell}_ext.spice", include="".join(f"extresist include {n}\n" for n in include or ()))
    t0 = time.time()
    log = run_magic(tcl, out, "pex")
    check_loaded(log, cell, out / "pex.log")
    if "not editable" in log:    # an edit (the spiral stub, a flatten) Magic refused: the layout is not the one meant
        raise RuntimeError(f"pex: Magic refused an edit of {cell} ('not editable', see {out / 'pex.log'})")
    bad = style_problems(log, {f.name: f.read_text() for f in out.glob("*.ext") if not f.name.endswith(".res.ext")},
                         style)
    if bad:
        raise RuntimeError(f"pex: {cell} was not extracted under {style} ({interconnect}): {'; '.join(bad)} "
                           f"(see {out / 'pex.log'})")
    if not netlist.is_file():
        raise RuntimeError(f"pex: Magic wrote no extracted netlist {netlist} (see {out / 'pex.log'})")
    ports, body = _split_subckt(netlist.read_text(), cell, netlist)
    for card in _cards("\n".join(body)):
        _fet(card)          # an unparsed transistor card raises here, naming it
    extra = []
    if spiral_use:
        _, _, (a, b, c, d, e, f) = spiral_use
        rn = _rnodes(out / f"{cell}.res.ext")
        for pin, net in SPIRAL_NETS.items():
            layer, x1, y1, x2, y2 = pins[pin]
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            gx, gy = a * cx + b * cy + c, d * cx + e * cy + f
            node, dist = _attach(rn, net, gx, gy) if any(n.startswith(net + ".") for n, _, _ in rn) else \
                _port_node(out / f"{cell}.nodes", net, gx, gy)
            width = max(x2 - x1, y2 - y1)   # the pad spans the lead (and coil trace) width
            r = max(SHEET[layer] * dist / width, 1e-3)
            extra.append(f"Rlead_{pin} {node} spiral_{pin} {r:.4g}")
            print(f"[pex] spiral pin {pin} -> {node}, pruned lead {dist / NM5:.1f} um, R {r:.3g} ohm ({layer})")
        extra.append("Xspiral spiral_a spiral_b spiral_ct vss dtb_spiral")
    n_r = sum(ln[:1] == "R" for ln in body)
    n_c = sum(ln[:1] == "C" for ln in body)
    n_x = sum(ln[:1] == "X" for ln in body)
    seconds = time.time() - t0
    print(f"[pex] {cell} ({style}): {n_x} devices, {n_r} R, {n_c} C, {seconds:.1f} s")
    raw_text = (f"* RC extraction of {cell} (digitunebank pex), extraction style {style}\n"
                f".subckt {cell}_rc {' '.join(ports)}\n" + "\n".join(body + extra) + f"\n.ends {cell}_rc\n")
    merged, stats = merge_parallel(raw_text)
    print(f"[pex] {cell}: merge {stats['fets']} -> {stats['fets_after']} transistors ({stats['dropped']} tied "
          f"dropped, {stats['merged_away']} parallel merged away, {stats['swapped']} of them D/S swapped)")
    raw, rc = out / f"{cell}_rc_raw.spice", out / f"{cell}_rc.spice"
    raw.write_text(raw_text)
    rc.write_text(merged)
    return {"rc": rc, "raw": raw, "ports": ports, "cell": cell, "n": (n_x, n_r, n_c), "merge": stats,
            "interconnect": interconnect, "style": style, "seconds": seconds}


# transistor models whose D/S swap is the same device (the reasons are in the module docstring; proven by
# tests/test_pex_merge.py on the swapped pairs of the extracted tile)
SYMMETRIC = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
_FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
_HEAD = "* exact device merge (pex.merge_parallel)"
_SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}


def _cards(text: str) -> list:
    """Lines with their `+` continuations joined (one card per entry); comments and dot lines as they are."""
    cards = []
    for ln in text.splitlines():
        if ln.startswith("+") and cards:
            cards[-1] += " " + ln[1:].strip()
        else:
            cards.append(ln)
    return cards


def _fet(card: str):
    """(name, [d, g, s, b], model, {param: value string}) of a kit transistor instance card, else None (a card
    naming no kit transistor model). A card that names one but does not read as `X<name> d g s b <model>
    k=v ...` (an unparsed device line) raises ValueError naming it: it is never passed over as some other card."""
    tok = card.split()
    if not tok or tok[0][:1] in "*.$" or not any(_FET.match(t.split("=")[-1]) for t in tok):
        return None
    if len(tok) < 6 or tok[0][:1].upper() != "X" or not _FET.match(tok[5]) or any("=" in t for t in tok[1:6]) \
            or not all(re.fullmatch(r"[^=\s]+=[^=\s]+", t) for t in tok[6:]):
        raise ValueError(f"pex merge: unparsed device line: {card!r}")
    return tok[0], tok[1:5], tok[5], {k.lower(): v for k, v in (t.split("=", 1) for t in tok[6:])}


def _key(nets, model, par, swap=False):
    if swap:
        nets = [nets[2], nets[1], nets[0], nets[3]]
        par = {_SWAP.get(k, k): v for k, v in par.items()}
    rest = tuple(sorted((k, v) for k, v in par.items() if k not in ("m", "mult")))
    return model.lower(), tuple(nets), rest, par.get("m", "1"), par.get("mult", "1")


def merge_parallel(spice_text: str) -> tuple:
    """The exact device merge of an extracted netlist (rules in the module docstring).
    Returns (merged text, stats {fets, dropped, merged_away, swapped, groups, fets_after, swapped_geometry})."""
    cards = [c for c in _cards(spice_text) if not c.startswith(_HEAD)]   # merging twice: one header line
    groups, dropped, swapped, geo = {}, 0, 0, set()
    for i, card in enumerate(cards):
        f = _fet(card)
        if f is None:
            continue
        name, nets, model, par = f
        if len(set(nets)) == 1:            # D = G = S = B: no current through it, ever
            dropped += 1
            continue
        key = _key(nets, model, par)
        if key not in groups and model.lower() in SYMMETRIC:
            alt = _key(nets, model, par, swap=True)
            if alt in groups:              # same device written with D and S exchanged
                key, swapped = alt, swapped + 1
                geo.add((model.lower(), par.get("w"), par.get("l")))
        if key not in groups:
            groups[key] = [i, 0]
        groups[key][1] += 1
    first = dict(groups.values())     # card index of a group's first instance -> instances in the group
    fets = sum(first.values()) + dropped
    out = []
    for i, card in enumerate(cards):
        f = _fet(card)
        if f is None:
            out.append(card)
        elif i in first:
            name, nets, model, par = f
            n = first[i]
            if n > 1:   # N instances -> m = N (current, charge), mult = N (mismatch sigma / sqrt(N))
                par = {**par, "m": _times(par.get("m", "1"), n), "mult": _times(par.get("mult", "1"), n)}
                out.append(" ".join([name, *nets, model] + [f"{k}={v}" for k, v in par.items()]))
            else:
                out.append(card)
    n_after = len(groups)
    stats = {"fets": fets, "dropped": dropped, "merged_away": fets - dropped - n_after, "swapped": swapped,
             "groups": sum(n > 1 for n in first.values()), "fets_after": n_after,
             "swapped_geometry": sorted(geo)}    # (model, w, l) of the devices merged D/S swapped
    head = f"{_HEAD}: {fets} -> {n_after} transistors, {dropped} tied dropped, " \
           f"{stats['merged_away']} parallel merged away ({swapped} D/S swapped)"
    lead = 1 if out and out[0].startswith("*") else 0    # keep the `* RC extraction of` header first
    return "\n".join(out[:lead] + [head] + out[lead:]) + "\n", stats


def _times(value: str, n: int) -> str:
    """value * n for a multiplier written as an integer (the extractor writes none; the schematic writes 1)."""
    v = float(value.strip("'\""))
    if v != int(v):
        raise ValueError(f"pex merge: non-integer multiplier {value}")
    return str(int(v) * n)


def wrapper(x: dict, name: str, ports: list, rename: dict | None = None) -> str:
    """A .subckt `name` with the schematic's port order instancing the extracted `<cell>_rc`.
    rename maps schematic port -> layout port name where they differ."""
    rename = rename or {}
    lay = {rename.get(p, p): p for p in ports}
    missing = [p for p in x["ports"] if p not in lay]
    if missing:
        raise RuntimeError(f"pex: extracted ports {missing} of {x['cell']} not in the schematic's {ports}")
    conn = " ".join(lay[p] for p in x["ports"])
    return (x["rc"].read_text() + f".subckt {name} {' '.join(ports)}\n"
            f"Xrc {conn} {x['cell']}_rc\n.ends {name}\n")


def pex_tile(v: dict, regenerate: bool = True, interconnect: str = "nominal") -> dict:
    """Extract the whole tile (layout/tile.py output, unfilled) under an interconnect corner (corners.INTERCONNECT).
    With regenerate=False the tile laid out before is extracted (several corners at once: lay out once first)."""
    from .layout.tile import CELL, layout_tile
    tdir = build_dir(v) / "tile"
    if regenerate or not (tdir / f"{CELL}.mag").exists():
        layout_tile(v, tdir)
    uses = _uses(tdir / f"{CELL}.mag")
    spiral = [u for u in uses if u[0] == "dtb_spiral"]
    if len(spiral) != 1:
        raise RuntimeError("pex: the tile must hold exactly one dtb_spiral use")
    flat = [inst for cell, inst, _ in uses if cell != "dtb_spiral"]
    return extract(v, CELL, tdir / f"{CELL}.mag", [tdir], flat, spiral[0], include=RF_NETS, interconnect=interconnect)


def layout_cell(v: dict, cell: str) -> tuple:
    """(top cell, .mag path) of a block's layout, generated now (layout/run.py)."""
    from .layout.run import _layout_one
    gds, top, _, _ = _layout_one(v, cell)
    return top, Path(gds).with_suffix(".mag")


def pex_laid_out(v: dict, cell: str, top: str, mag: Path, interconnect: str = "nominal") -> dict:
    """pex_cell on a block laid out before (layout_cell): several interconnect corners of one layout."""
    include = ("p", "n") if cell.startswith("tuning_dac") else None
    return extract(v, top, mag, [mag.parent], [inst for _, inst, _ in _uses(mag)], include=include,
                   interconnect=interconnect)


def pex_cell(v: dict, cell: str, interconnect: str = "nominal") -> dict:
    """Extract one block layout (tail_dac, tuning_dac, tuning_dac_nomix) flattened. The tuning DACs get R
    networks on their tank nets p, n only, the policy of the tile (RF_NETS), so that the mixed DAC (in the
    tile) and the no-mixing one are compared on equal terms; R on every bit line made one .tran ~26 min.
    The tail DAC gets R everywhere (its DNL is a DC figure: a DC run is seconds)."""
    top, mag = layout_cell(v, cell)
    return pex_laid_out(v, cell, top, mag, interconnect)


def cmd_pex(v: dict) -> int:
    x = pex_tile(v)
    for c in ("tail_dac", "tuning_dac", "tuning_dac_nomix"):
        pex_cell(v, c)
    print(f"[pex] tile extracted: {x['rc']}")
    return 0


# raw vs merged on the same bench (tests/test_pex_merge.py): the merge is exact, so the figures agree to the
# solver's precision; these limits are the lever tolerances (node voltage at the .op, frequency,
# amplitude and supply current of the .tran), inclusive
MERGE_TOL = {"node_v": 1e-6, "f": 10e-6, "amp": 1e-3, "idd": 1e-3}


def merge_problems(node_dv: float, raw: dict, merged: dict) -> list:
    """What breaks the merge tolerances: node_dv the largest |V| difference between the raw and the merged .op
    (V); raw and merged the .tran figures {f, amp, idd}. [] when the merge is within every limit. A figure that
    is missing, not a number or not finite (the bench printed none) is a problem, never a pass; so is a raw
    figure of 0 (no ratio)."""
    if not _finite(node_dv):
        out = [f"node voltage: not measured ({node_dv!r})"]
    elif abs(node_dv) <= MERGE_TOL["node_v"]:
        out = []
    else:
        out = [f"node voltage differs by {node_dv * 1e6:.4g} uV"]
    for k in ("f", "amp", "idd"):
        a, b = raw.get(k), merged.get(k)
        if not _finite(a) or not _finite(b):
            out.append(f"{k}: not measured (raw {a!r}, merged {b!r})")
            continue
        if a == 0:
            out.append(f"{k}: raw figure is 0, no ratio")
            continue
        rel = round(b / a - 1, 12)   # a figure written at the limit reads at it (float division)
        if abs(rel) > MERGE_TOL[k]:
            out.append(f"{k} differs by {rel * 1e6:+.4g} ppm (limit {MERGE_TOL[k] * 1e6:g} ppm)")
    return out


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


# the frequency bench's figures printed to 12 digits (`print f amp icore` after `set numdgt=12`) -> their names
PRINTED = {"f": "f", "amp": "amp", "icore": "idd"}
RESULT_AGREE = 1e-5      # the printed figure vs its RESULT line (`echo $&x`: 6 digits)


def merge_figures(res) -> dict:
    """{f, amp, idd} of one frequency-bench run (an ngspice.SimResult) for the merge comparison: the figures the
    deck printed to 12 digits, each exactly once, numeric and finite, and within RESULT_AGREE of its RESULT value.
    Raises, naming the figure and the run's log, when one is missing or garbled."""
    log = getattr(res, "log", "") or ""
    where = Path(res.deck).with_suffix(".log") if getattr(res, "deck", None) else "the bench's log"
    out = {}
    for name, key in PRINTED.items():
        found = re.findall(rf"^{name} = (.*)$", log, re.M)
        if len(found) != 1:
            raise RuntimeError(f"pex merge bench: {len(found)} printed '{name} =' lines in {where} (one expected)")
        try:
            x = float(found[0].strip())
        except ValueError:
            raise RuntimeError(f"pex merge bench: unparsed line '{name} = {found[0]}' in {where}") from None
        ref = res.values.get(key)
        if not _finite(x) or not _finite(ref) or ref == 0 or abs(x / ref - 1) > RESULT_AGREE:
            raise RuntimeError(f"pex merge bench: {name} printed {found[0].strip()} vs RESULT {key} {ref!r} in "
                               f"{where}")
        out[key] = x
    return out
