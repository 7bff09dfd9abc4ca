## Hand-over views (issue 7, parts 1, 2, 4): LEF, Verilog-A model, xschem symbol

`digitunebank views dco2g4` writes the three views of the tile `dtb_dco` into `views/dco2g4/` (committed) and
its work files into `build/dco2g4/views/` (not committed): LEF run, read-back logs, the transistor-level sweep
`sweep_pre.json` and `sweep_post.json`, the compiled `dtb_dco.osdi`, the model benches, `agreement.json`. Code: `src/digitunebank/views/`
(`lef.py`, `sweep.py`, `post.py`, `veriloga.py`, `symbol.py`, `run.py`). Exit code 0 only if the LEF read-back matches the
GDS, the model agrees with the transistor level within its tolerance (below), and xschem netlists the bench.

### LEF (`views/dco2g4/dtb_dco.lef`)
The tile is regenerated (`layout/tile.py`), then Magic sets each port's class and use and writes
`property LEFclass BLOCK; lef write dtb_dco.lef -hide 1um`. Pins: `cb0..cb31`, `mb0..mb3`, `itail0..itail4`
INPUT (met2 at the bottom edge), `outp`, `outn` OUTPUT (met5 at the left edge), `vdd` INOUT POWER, `vss` INOUT
GROUND (met3 rails, reachable at both ends). Obstructions: Magic writes one rectangle per used layer, the layer's
extent less a 1 µm strip along the cell edge (and the pins' own depth where pins sit); the block is not meant to
be routed over (the spiral's field on met4/met5).

Read-back (`lef.read_lef`): OpenROAD reads the kit's technology LEF
(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`) and then the macro, and prints
size, class and every pin rectangle from its database; KLayout in batch reads the tile GDS (`lef.gds_pins`).
`lef.compare` requires equal size, equal pin names, each GDS label point inside a LEF pin rectangle on its layer,
and each GDS pin box (datatype 16) equal to a LEF pin rectangle. Measured: 392.600 × 498.050 µm (tile of the 338 µm coil), CLASS BLOCK,
45 pins, no difference (`digitunebank views dco2g4`, committed in `bb0d558`, 2026-12-16). The stage, whose exit
code needs this read-back to match, passed again in the fresh-clone `make`s of `49b605a` and `7e94b88` (2026-12-17), and the
datasheet's pin table reads the committed LEF: 392.6 × 498.05 µm, 45 pins (datasheet).

Obstructions (issue 47; `lef.obs_problems`, part of `compare`): the OBS section is read from the LEF text
(`lef.read_obs`: only `LAYER <name> ;` and `RECT x0 y0 x1 y1 ;`; any other statement, a RECT before a LAYER, an
inverted rectangle or an OBS without END raises) and from OpenROAD's database, and the two must hold the same
rectangles. What they must cover comes from the GDS (KLayout), not from the LEF: every routing layer drawn (li1,
met1..met5, datatype 20) over its extent less its edge strip (1 µm from each cell edge, or the depth of that
layer's pins on that edge), and met4 and met5 both over the coil (the met4/met5 extent of the `dtb_spiral`
instance, leads included: 25.000..363.000 × 129.050..479.050 µm in the current tile). Within 1.5 nm: an
uncovered area counts when it holds a square wider than that (a 2 nm shortfall or gap fails, 1 nm passes; gate
`lef: obstructions`). A LEF without OBS section, a layer without obstruction, an uncovered part of a layer's
extent or of the coil, and a GDS read-back without routing layers or without the coil are each a problem naming
the layer and the area. The committed LEF and the one the stage writes pass (the met5 obstruction ends exactly at
the coil's right and top edges, 363.000 and 479.050); the shared case `c-lef-obs` (no OBS section; no met4/met5
obstruction) is refused (`CI=true pytest -q tests/test_views.py -k lef` on 7bc5303 with this change,
2026-12-18). Not held: a keep-out beyond the coil. The tile keeps 20 µm (`CLEAR`) between the coil and anything
else on met4/met5, but the LEF obstructs met5 only up to the coil's edge: open from x 363 to the right edge and
from y 479.05 to the top edge, where a router may run met5 beside the coil.

### Verilog-A model (`views/dco2g4/dtb_dco.va`)
A behavioural view of the DCO top (same pins, same order as the transistor-level `dtb_dco`); compiled by `openvaf`
into `build/` and run in ngspice through OSDI (`osdi <file>` in the bench directory's `.spiceinit`, beside
`set num_threads=1`; `run_deck` keeps an existing `.spiceinit`). Its tables are generated from a sweep file, never
typed: `veriloga.write_va(v, source=...)`.

**Tables after extraction** (`views/post.py`; the `views` stage needs a full `check --post-layout`, as `make` runs
it, and fails naming `check_post/measured.json` without one: it writes no model from pre-layout tables unless a
sweep file is named, which it prints as such). A sweep point without its held amplitude (`amp_end`) does not
oscillate unless its row says why its bench does not print it (the post-layout check's coarse line); a term or
off-line code the agreement could not compare is a failure named with its code (`problems`):
every frequency, amplitude and supply current in the model's tables is a `.tran` of the extracted tile (tt,
bit mixing, the check's measurement window):
- the coarse line (coarse 0..8, medium 0, tail 31) is taken from `check --post-layout`
  (`build/dco2g4/check_post/measured.json`): the same runs, not simulated twice;
- the medium line, the tail lines and the three off-line check codes (30 points) are simulated by `views` on the
  extracted tile (`sweep.run_sweep` on the extracted netlist) and kept in `build/dco2g4/views/sweep_post_tran.json`,
  keyed on the tile's `.mag` files and the variant (Magic numbers the extracted nodes differently on every run,
  so the netlist text cannot be the key); a run that failed is never reused;
- only the output common mode is carried over from the pre-layout sweep (the check's deck does not measure it).
Until 2026-12-16 the medium and tail lines were carried over from the pre-layout sweep; at (7, 1, 12) that gave
+4680 ppm against the extracted tile (the frequency falls more with the tail code after extraction; `digitunebank
views dco2g4`, committed in `bb0d558`, 2026-12-16), which is why they are now measured.

The pre-layout sweep `build/dco2g4/views/sweep_pre.json` (`sweep.run_sweep`: the check's `.tran` deck
`benches/freq.freq_deck` with the sign-off method of `benches/method.py`, which the `make` of `7e94b88` that wrote
the committed tables ran (as the `make` of `49b605a` before it) (before it: the 1 ps reference method, 8 ns skipped, 12 ns measured), DCO top with bit mixing and the pre-layout error
model, tt 27 °C 1.8 V, plus common mode and the amplitude of the last 2 ns) has 39 points: coarse 0..8 (medium 0,
tail 31); medium 1..4 at coarse 4; tail 0, 2, 4, 8, …, 28 at coarse 4 and tail 4..28 at coarse 0 and 8; three
off-line check codes that no table uses. The post-layout sweep `sweep_post.json` has the same 39 points (9 from
the post-layout check, 30 run by `views`).

The committed `.va` was made again on 2026-12-18 for the current design (bias resistor 3.50 µm, the kit's ngspice
init on every deck): `digitunebank check dco2g4 --post-layout --short` (its tt step-DNL sweep runs every coarse code,
the coarse line) then `digitunebank views dco2g4`, in a fresh clone of `dd2877d`, not a whole `make`: worst model
error 281 ppm over the coarse codes and the all-on code, 45 ppm at the three off-line codes, amplitude and current
0.0 % (PASS). The figures above that name earlier runs are those runs'.

Model: inputs are bits against vdd/2. Effective coarse code x = n(cb high)/4 + the medium code's fraction of a
coarse step (from the medium line); 1/f² from the coarse line at x (extended one coarse step past code 8 by
linear extrapolation, for the all-on code), divided by the square of the tail lines' frequency ratio to tail 31
(interpolated in x between coarse 0, 4 and 8); amplitude, common mode and supply current likewise. Tail codes
that did not oscillate in the sweep have amplitude 0 in the model. Outputs are ideal voltage sources
vcm ± amp/2·sin(2πφ), φ integrated from f on an internal node; supply current is a constant vdd→vss current. Not
modelled: tank impedance, start-up, phase noise, supply/temperature/corner dependence (one corner; a `not built`
row of `spec/unmet.yaml`, `veriloga_supply_temperature`).

**Tolerance: the model's frequency agrees with the transistor-level `.tran` within 500 ppm (1.2 MHz, a
tenth of a medium step) at every coarse code (medium 0, tail 31), at the all-on code (coarse 8, medium 4) and at
the off-line check codes; amplitude and supply current within 3 % at the coarse codes and the all-on code (the
off-line codes are held on frequency only).** Every limit is inclusive and decided by one function the stage calls,
`views/run.py model_verdict`; `tests/test_gates_tolerances.py` puts a case one resolution (1 ppm, 0.1 %) past and one
inside each, on both signs. The transistor level is the extracted tile
for post-layout tables and the schematic for pre-layout ones. Measured figures: the datasheet
(`docs/datasheet_dco2g4.md`, section *Frequency vs code*), from `build/dco2g4/views/agreement.json`.

### xschem symbol (`views/dco2g4/dtb_dco.sym`)
`type=primitive` (emits `x<name> outp outn vdd vss cb0..cb31 mb0..mb3 itail0..itail4 dtb_dco`, no empty
`.subckt`): bring the transistor-level subcircuit (`digitunebank netlist`) or a one-line wrapper around the
Verilog-A model. Pins on the left: code bits; right: outp, outn; top vdd, bottom vss. Bench:
`tests/cases/dtb_dco_tb.sch` (add `views/dco2g4` to `XSCHEM_LIBRARY_PATH`); netlisted in batch by
`xschem --rcfile <rc> -n -s -q -x --netlist_path <dir> tests/cases/dtb_dco_tb.sch`.

### Tests (`tests/test_views.py`; in the suite's own build root, nothing of a `make` is read)
LEF size/pins/positions against the GDS, a moved pin is caught, pin directions, the committed LEF is current;
the obstructions of the written and the committed LEF against this run's tile GDS, the shared case `c-lef-obs`
refused (each LEF naming what is missing), the tile extents the gate cases use (`tests/cases/lef_obs_gds.yaml`)
equal to this run's.
The committed model against the transistor level: its coarse line against this run's extracted-tile `.tran` rows
(the short `check --post-layout` that `tests/test_postlayout.py` runs, or the test runs it itself: every coarse code
and the all-on code since issue 40, coarse 0, 3, 4, 5 and the all-on code before); the committed `.va` read back into its tables and rewritten by the generator (line for line),
and its form against a `.va` the suite writes itself. The generator end to end on a sweep the suite makes itself
(`views/sweep.py check_sweep_points`: 19 pre-layout `.tran` at tt, ~34 s CPU each with the 1 ps reference method of
then (`pytest tests/test_views.py`, `DTB_JOBS=2`, committed in `04dab65`, 2026-12-16), the three off-line codes kept
out of the tables): regenerated twice identically, compiled by openvaf and run through OSDI, exact at the table
points and within 500 ppm at the off-line codes; the Python form likewise. The composition of the post-layout
sweep (synthetic inputs) and its cache key; the symbol's pins against the top netlist, the xschem bench. Not
proven by the suite: that the committed medium and tail tables are the current extracted tile's (that needs the
30 extracted `.tran` of a full `make`).

### For the datasheet
`views.run.model_agreement(v)` (rows: code, f_model, f_tran, err_rel, amp, idd; `F_TOL_REL`; `problems`: every
term or code not compared),
`views.veriloga.model_tables(load_sweep(path))`, `views.lef.read_lef(path)` (size, pins with directions and
rectangles, obstructions), `views.symbol.pin_order(v)`.
