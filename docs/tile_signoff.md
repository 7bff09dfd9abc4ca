# Tile sign-off: density fill and planted tile faults (issue 6, items 3 and 7)

## Density
The kit has two density definitions, both run unchanged, no rule waived:
- **Magic** (`$PDK_ROOT/sky130A/libs.tech/magic/check_density.py` limits, its `density` CIF style for the
  layer sums drawn + fill): FOM 33–57 %, li and met1–met4 35–60 %, met5 45–76 % (poly: printed, no limit).
  The rule window is 700 µm stepped 70 µm; the tile (392.6 x 498.05 µm) is smaller than one window and the kit
  script refuses such layouts, so `signoff/density.py` uses the whole tile as the window: the tile then meets
  every limit by itself, whatever surrounds it.
- **KLayout** `met_min_ca_density.lydrc` (the maxima as minimum clear area over the boundary 235/4 that the
  tile's FIXED_BBOX writes). `sky130A_mr.drc` (feol/beol/offgrid) has no density rules.

**Fill** (`layout/fill.py`, own generator, KLayout Python in batch): grid squares on the kit fill datatypes
(FOM 23/28, li 56/28, met1 36/28, met2 41/28, met3 34/28, met4 51/28, met5 59/28), kept away from same-layer
drawn shapes (1–3 µm), from every front-end shape (FOM, li: 3 µm), from MIMs (2 µm), from the tile edge
(1 µm), and from the coil's own metal by 10 µm on every layer. No kit rule exempts an inductor: the kit's
inductor marker (82/24) is defined in `sky130A_mr.drc` but used by no check, and the periphery rules exempt
`inductor.dg` only from x.22 (floating interconnect). The coil with its hollow centre covers ~55 % of the
tile (measured on the tile of the 300 µm coil, 386 x 460 µm, by the run committed in `e2a5780`, 2026-12-16; not
measured again on the 338 µm coil's tile), so the minimum densities cannot be met with the whole coil area kept
out; the keep-out is a 10 µm band around the winding and the hollow centre (290 µm across for the 338 µm coil,
datasheet *Hand analysis*) is filled with small isolated squares. Their effect on L and Q is not modelled (not in
PEX either, see below): a `not built` row of `spec/unmet.yaml`, `fill_effect_on_L_and_Q`.

`digitunebank drc dco2g4 --cell tile` generates the tile, the fill, runs Magic drc(full) and KLayout
feol/beol/offgrid on the **filled** tile, density before and after fill, and the coil keep-out (below) on the
filled tile. Since issue 48 the KLayout run also fails unless its log holds every section and rule-group line the
deck logs (`signoff/drc.py` `check_deck_log`); the tile figures in this file are from runs before that check.
Measured (stage `drc` of the `make` of
2026-12-16 12:00 on the working checkout, its commit not recorded; committed in `b910a6d`, 2026-12-16; tile of the
338 µm coil, 392.60 × 498.05 µm):

| layer | unfilled % | filled % | kit limits % |
|---|---|---|---|
| FOM | 1.0 | 42.1 | 33–57 |
| poly | 0.5 | 0.5 | (none) |
| li | 0.5 | 41.1 | 35–60 |
| met1 | 1.2 | 41.4 | 35–60 |
| met2 | 0.9 | 41.6 | 35–60 |
| met3 | 4.6 | 42.6 | 35–60 |
| met4 | 17.3 | 51.0 | 35–60 |
| met5 | 13.3 | 48.9 | 45–76 |

Unfilled: 7 density errors (every minimum). Filled: 0 density errors (Magic and KLayout), Magic 0, KLayout 0
DRC errors (both committed in `e2a5780`, 2026-12-16, on the tile of the 300 µm coil; the filled tile's DRC and
density passed again as stage `drc` of the `make` of `49b605a`, 2026-12-17). Magic checks fill with the drawn-layer rules (a met1
stub 0.1 µm from a fill square gave met1.2 errors; run not recorded, committed in `e2a5780`); the KLayout deck does
not read the fill datatypes.

**Coil keep-out** (`signoff/keepout.py`, run by `layout/run.py` `tile_drc`, so by `digitunebank drc --cell tile`,
the `drc` stage of `signoff` and tests/test_layout_tile.py; issue 49). DRC and density do not see the keep-out:
a copy with `COIL_KEEP = 0.0` fills up to the coil and stays clean on both decks and on density. The check reads
the filled GDS on its own (KLayout Python in batch), not the generator's output, and holds its own 10 µm (its
`KEEP_UM`), not `fill.py`'s `COIL_KEEP`. What is held: no shape of the fill cell `dtb_dco_fill` (every layer, every
place it is instanced under the top) lies closer than 10 µm in plan view to the coil's metal, the shapes of
`dtb_spiral` on met3/met4/met5 drawn (70/20, 71/20, 72/20) in the top's coordinates, merged. Distance is the least
Euclidean distance between outlines (a shape overlapping or touching the coil is at 0; a corner is measured as a
corner), compared squared and exactly in database units; **exactly 10 µm passes** ("no fill closer than the
keep-out"; the generator may place a square on the edge of the grown coil). A fill shape inside fails, naming the
fill layer, the count and the closest distance; an unreadable GDS, a missing top, coil or fill cell (or one not
instanced), a coil with no met3-met5 shape, an empty fill cell, or a KLayout run that writes no whole result fails
the check (it raises). Gate cases (tests/test_coil_keepout.py, gate `coil keep-out`): one fill square on met5, met1,
FOM (from the coil's met3), li (off a corner, 7.070 µm in x and y) and met2 (off a 45° edge) one 5 nm grid step
inside 10 µm fails, the same at 10.000 µm (corner and 45° edge: 10.006 µm) passes; the shared case `c-coil-fill`
fails at 3 µm and passes at 12 µm. Planted fault `coil_keep_zero` below.

Measured on the project's filled tile (`digitunebank drc dco2g4 --cell tile`, working tree of this change on
`7bc5303`, 2026-12-18; no layout or fill geometry changed; report `build/dco2g4/signoff/dtb_dco/coil_keepout/coil_keepout.json`):
no fill shape inside the keep-out on any layer; closest per fill layer FOM 10.200, li / met1 / met2 10.214, met3
10.143, met4 10.000, met5 10.356 µm; 37 met4 squares at exactly 10.000 µm (they pass). KLayout's own
`separation_check` (Euclidean) on the same GDS, run alone, also gave 37 met4 squares at 10.000 µm and none closer.
Issue 49 counts 41 at "10 µm or less": that is the count of met4 squares that touch the coil grown by 10 µm with
KLayout's default sizing (mode 2, run alone on the same GDS: 41), whose grown corners reach past 10 µm; 4 of them
sit off the coil's corners, further than 10 µm. On the `COIL_KEEP = 0.0` copy the same grown-coil count gives the
issue's figures exactly (li/met1/met2 3638, FOM 1472, met3 1436, met4 1129, met5 82); the check's Euclidean
counts (< 10 µm) are in the fault table below. The same command took 87 s wall on 3 cores
(`taskset -c 5-7`), the keep-out check 7.9 s of it; DRC Magic 0, KLayout 0, density as in the table above.

**Files** (build/dco2g4/tile/): `dtb_dco.mag` / `dtb_dco.gds` stay **unfilled**; `dtb_dco_fill.gds` holds
only the fill cell `dtb_dco_fill`; `dtb_dco_filled.gds` is the tile to hand over (top cell `dtb_dco` = the
tile + one `dtb_dco_fill` instance; written by Magic from the .mag hierarchy, which is not saved).
**PEX should use the unfilled `dtb_dco.mag`**: the pre-layout models carry no fill, the fill is floating
and ≥ 10 µm from the coil (held by the coil keep-out above), and floating fill adds only small series coupling to the routing; the coil's
L/Q come from the model. Extracting the filled tile would add ~76 k floating fill squares (count in fill.json of
`digitunebank drc dco2g4 --cell tile`, committed in `e2a5780`, 2026-12-16, on the tile of the 300 µm coil).

**LVS** (`digitunebank lvs dco2g4 --cell tile`) compares both the unfilled and the filled tile with the
tile's LVS reference: the DCO netlist the benches simulate with the substitutions that `layout/reference.py`
lists and checks (the spiral in its LVS flavour, the wiring allowance MIM removed, the decaps added, the pair as
`dtb_pair`); both match with no property errors (fill stays floating, no device): stage `lvs` of the `make`
of `49b605a`, 2026-12-17, PASS (then against `tile_schematic`, a second construction, whose text for dco2g4 is the
same as the reference's).

## Planted tile faults
Each fault is a patch of the layout generators (tests/faults/tile_*.patch) or, for pair_wide, of the schematic
generator the benches simulate (cells/core.py; the product carries no fault switch). tests/test_tile_faults.py applies each patch to a copy of the project, whose own code then generates
the whole tile and runs the same sign-off as the healthy tile (layout/run.py tile_drc / tile_lvs, through
tests/layoutfaults.py); the healthy tile's sign-off runs beside the copies and must pass each check that
its fault fails.

Run: `pytest tests/test_tile_faults.py`; the messages in the last column (property values, error counts) are those
of the faults as Tcl edits of the tile of the 300 µm coil, committed in `e2a5780` (2026-12-16); the patch form
(commit `70a6d0c`, 2026-12-17) recorded the pass count below, not these messages.

| fault | patch | caught by |
|---|---|---|
| tile_mis_size | layout/pair.py: the unit instance ma_r0c0 (one of the six of the outp-side device) deleted | LVS property error: W 100 vs 120 |
| tile_short | layout/tile.py: met5 bridge outp–outn at the left edge | LVS: top cell failed pin matching |
| tile_open | layout/tile.py: tail run (pair sources – tail DAC out, met3) cut | LVS: netlists do not match |
| tile_spacing | layout/tile.py: met3 square 0.2 µm above the vss rail | Magic met3.2 (4), KLayout m3.2 (1) |
| pair_wide | cells/core.py: the simulated pair 1.25x wider, the layout unchanged | LVS property error on dtb_pair's W (no message recorded here) |
| coil_keep_zero | layout/fill.py: `COIL_KEEP` 0.0 instead of 10.0 (fill drawn up to the coil) | coil keep-out on every fill layer (FOM 1470, li 3627, met1 3627, met2 3627, met3 1435, met4 1085, met5 81 shapes closer than 10 µm; closest 0 µm, met5 3.497 µm); Magic 0, KLayout 0, density 0 errors (met4 56.1 %, met5 54.9 %) |

The tests also assert that `tile_mis_size` is DRC-clean on both decks, `tile_spacing` LVS-clean (floating
metal) and `coil_keep_zero` clean on both DRC decks and on density (only the keep-out sees it). The
`coil_keep_zero` figures in the table: `layoutfaults.run_copy("coil_keep_zero", "tile", ..., ("drc",))` (the copy
lays out, fills and signs off the whole tile: 77 s wall on 3 cores, fill 8.4 s, keep-out 13.1 s), 2026-12-18,
working tree of this change on `7bc5303`. Tests: tests/test_tile_faults.py, tests/test_layout_tile.py.

## Times (measured)
- `digitunebank drc dco2g4 --cell tile`: 36 s wall (layout ~10 s, fill 5 s, Magic DRC 5.6 s, KLayout 5.5 s,
  density 5 s for each of unfilled/filled); committed in `e2a5780`, 2026-12-16, tile of the 300 µm coil. In the
  `make` of `49b605a` (2026-12-17) the stage `drc` took 544 s.
- `digitunebank lvs dco2g4 --cell tile`: 16 s wall (LVS unfilled 1.6 s, filled 3.1 s, fill 5 s); committed in
  `e2a5780`, 2026-12-16, tile of the 300 µm coil.
- `taskset -c 0,1 pytest tests/test_layout_tile.py tests/test_tile_faults.py`: 12 passed in 133 s (when the faults
  were Tcl edits of one generated tile; committed in `e2a5780`, 2026-12-16).
- `taskset -c 3-5 pytest tests/test_tile_faults.py` (the patched copies, 3 at a time, beside the healthy sign-off):
  4 passed in 132-147 s (committed in `70a6d0c`, 2026-12-17).
- `CI=true taskset -c 5-7 pytest tests/test_tile_faults.py` with `coil_keep_zero` added (six copies, 3 at a time,
  beside the healthy sign-off, on a shared machine at load ~12): 6 passed in 355 s (2026-12-18, working tree of
  this change on `7bc5303`; 269 s for the module's fixture in a second run, commit `6b479b0`, with the modules
  below). `tests/test_coil_keepout.py` (22 small GDS checks at once): 28 passed in 52-84 s (the same runs).
