# digitunebank

A parameterised generator, in Python, for a class-B LC digitally controlled oscillator (DCO) on SKY130
(1.8 V, `nfet_01v8` cross-coupled pair, `cap_mim_m3_1` banks, `res_xhigh_po` bias), with its switched-capacitor
tuning DAC (medium unit cells; coarse units of four medium cells; bit mixing) and a 5-bit current-steering tail DAC.

## Two commands (fresh machine of this kind: ngspice 45, Magic, netgen, KLayout, OpenROAD, openvaf, xschem, `$PDK_ROOT/sky130A`)

```
make          # main job: creates .venv if missing, then `digitunebank signoff dco2g4` (every stage, final table)
make test     # the tests (.ci/run calls this and nothing else); ends with the closing table
```

`make` installs `hdl21==7.0.0`, `sky130-hdl21==7.0.0` and this package into `.venv`, then runs
`digitunebank signoff dco2g4`, which runs `analyze`, `netlist`, then two branches in parallel (each stage in its
own process, its output prefixed with the stage name): the pre-layout branch `mc` (40 runs) → `check` (pre-layout,
every spec corner, matching rows at the MC worst case), the layout branch `layout` → `drc` (Magic + KLayout +
density + coil keep-out on the filled tile) → `lvs` → `pex` → `check --post-layout`, and `settling` (the frequency's settling after a
coarse code change, for the datasheet generator's settling section, which the committed datasheet predates); then `views` (LEF, Verilog-A, symbol) and `datasheet` - printing progress and one line per stage, then a sign-off table (stage, wall time, PASS/FAIL) and
`N passed, N failed`. A failing stage does not stop the
later ones; the job exits non-zero if any failed. Each stage also runs alone: `.venv/bin/digitunebank <stage>
dco2g4`. Output goes to `build/<variant>/` (git-ignored). Options: `--short`, `--rows A,B` (check: only these spec
rows and the benches they need, pre-layout), `--cell NAME` (layout/drc/lvs of one cell), `--post-layout` (check),
`--runs/--seed` (mc).

**Where a figure comes from.** Each measured figure in this file and in `docs/milestone1.md`, `docs/views.md`,
`docs/settling.md`, `docs/spiral_references.md` and `docs/tile_signoff.md` names the run that made it: the
command, the commit and the date. "of `abc1234`" is the commit the run was made of (a fresh clone where it says
so); "committed in `abc1234`" is the commit that wrote the figure into the file, where the run's own commit was
not recorded; "(datasheet)" points to the committed `docs/datasheet_dco2g4.md`, which names the command behind each of
its tables: the output of the fresh-clone `make` of `7e94b88` (2026-12-17 20:30-21:43, 8 cores shared with a
`.ci/run`, 12 stages PASS, job wall time 4369 s). Figures this file gives as "make of `49b605a`, datasheet" were
printed in the datasheet of that earlier make; the `make` of `7e94b88` moved them in the third or fourth digit (the
commit that brought its datasheet shows each change) and added the MC at ff −40 °C and the settling section; "run not recorded" says that git
does not trace the run. Design parameters, limits and tolerances are not measured and name no run.

**Which design the datasheet is of (issue 45).** The datasheet ends with a *Design of record* section: a SHA-256 of
the spec's corners (with each corner's interconnect corner), of its rows (limits and corners), of the variant as
loaded (every parameter also written out one by one), of the schematic netlist the benches simulate (and the
spiral's model), of the kit's ngspice init lines, and of the unfilled tile's Magic hierarchy (`timestamp` lines
left out) (`src/digitunebank/datasheet/design.py`). `check`, `check --post-layout` and `mc` write the same record
into their result files, and `digitunebank datasheet` counts a result file of another design (or one recording
none) as a problem, like a FAIL cell. `digitunebank datasheet dco2g4 --design` lays the tile out afresh and holds
the committed datasheet against the design as it is now; it also reads the datasheet's specification table, so every
(row, corner) pair of `spec/dco.yaml` must be a line of it with the spec's limit. `make test` runs it
(`tests/test_datasheet_design.py`, with the shared case `c-stale-datasheet`, refused for its five corners and its
missing section, and one changed item at a time). What it does not see: a change to a bench's method, to the
extraction procedure or to the check's own code that leaves all of those items as they were; `digitunebank
datasheet dco2g4 --check` after a `make` (the regeneration from the same result files) is what compares figures.
The datasheet opens with its verdict: every specification-table cell that is not a PASS is listed at the top.

**Planted faults are not in the product.** `digitunebank` has no fault option or hook: each planted fault is a patch
in `tests/faults/` (its first lines: `# DELIBERATE TEST BUG`, what it breaks, which check must catch it) that a test
applies with `git apply` to a copy of the project (`tests/faultpatch.py`), then runs the stage on the copy in a
process of its own (the copy's sources, build root and job queue) and asserts that the named check fails there
while an unpatched copy passes. The circuit faults (a coarse unit short of one medium cell, the tail DAC's MSB
mirror at half width, the pair at half width) patch the cell generators and are caught by `check --short --rows`
on the copy (`tests/test_faults.py`); the start-up margin's gm is an .op of the generated core's pair device
(`benches/pair_op.py`), so a patch to the core reaches it. `tests/test_no_fault_switch.py` holds src/ free of
fault switches.

`make test` builds into a root of its own for each run (a fresh temporary folder, `$DTB_BUILD`; never the
checkout's `build/` that `make` and the datasheet read) and ends with a closing
table (tests/conftest.py): each stage with its wall time, the spec rows of the short pre-layout check and of the
short post-layout check with PASS/FAIL and margin (each block titled with the corners its check ran, written from
the check's own plan: every row at tt, ss 125 °C and ff −40 °C, the centre frequency at tt, its one spec corner, the
band rows also at the kit's `lh` and `ll` 125 °C 1.98 V, the start-up margin at every one of its seven spec corners
with the start-up transient at both ss corners, the tile area from the layout; the step DNL over every coarse code 0..N in both short checks, as in the full ones), each patch in `tests/faults/` with CAUGHT/MISSED (a
whole-suite run is refused while a patch has no test that applies it), **every gate's four cases: just past its
limit, its input removed and its input garbled (each must fail the gate: CAUGHT), and just inside it (must pass:
PASSES)**, `N passed, N failed`, and last the list of what is not met or not built (`spec/unmet.yaml`: 8 figure
rows and 9 not-built rows today, below). Nothing is skipped or xfailed: a skipped or xfailed test, and a module or class skipped while
it is collected (a module-level `pytest.skip` or `pytest.importorskip`, which pytest reports through the collection
report only), counts as failed, is named in the closing table and fails the run (`tests/test_not_run.py` runs six
such modules, the shared case `c-modskip` among them, on a copy of the project); a missing tool is a failure (`.ci/run` says which, up front). Cores come from the process's affinity mask
(`os.sched_getaffinity`; `DTB_JOBS` overrides), one ngspice thread per run, and no wall-clock limit decides a
result anywhere: work is bounded by simulated time and step, runs and iterations; seeds are fixed.

**Gates** (tests/cases/gates.yaml lists them; every spec row of `spec/dco.yaml` is one too): a whole-suite run is
refused unless each gate has four collected cases (tests/conftest.py, `@pytest.mark.gate(name, side)`): side `past`,
one resolution past its limit, and side `inside`, inside it, on each side of the limit; side `removed`, its input
removed (a missing report, file, tool or figure); side `garbled`, its input garbled (a truncated report, an
unparsed line, a tool that exits non-zero, a missing section). `past`, `removed` and `garbled` must fail the gate
(CAUGHT), `inside` must pass (PASSES). The gates: every spec row's limit through the check's `judge()` (values in `tests/cases/limit_edges.yaml`,
written apart from the spec, so a mistyped limit or a swapped min/max fails: `tests/test_limits.py`); LVS (a MOSFET
width one 5 nm grid step off fails, as does a length one step longer - the project's netgen setup holds W/L to 1e-5, the kit
allows 1 %; two ports of `dtb_dco` swapped in the schematic's `.subckt` line fail on the port order; the spiral's rm5
marker 1.5 % long fails and 0.5 % passes against the 1 % metal-resistor tolerance; each damage is made on a copy of
the generated layout or netlist by test code or a patch of `tests/faults/`); DRC (a met1 spacing one grid step
below met1.2 fails on Magic and on the kit's KLayout deck, exactly at the rule passes on both; the front-end rules
poly.2 and capm.2a on the shared case `c-feol-drc`, each deck on its own; a KLayout log lacking a section fails);
density (each layer one 5 nm strip under its minimum / over its maximum fails); the coil keep-out (a fill square one
5 nm step inside 10 µm of the coil fails on every layer tried, exactly at 10 µm passes: `tests/test_coil_keepout.py`); the Verilog-A agreement (500 ppm, 3 %), the LEF
geometry (1.5 nm) and obstructions (every routing layer the tile's GDS draws, and met4 and met5 over the coil,
covered within 1.5 nm; a LEF without OBS section or without a layer fails; shared case `c-lef-obs`), the Monte
Carlo tracking (1 MHz) and anchor (0.5 MHz) tolerances, the start-up and sweep oscillation criteria, the spiral
model against the field solver, the deck read-back and coarse monotonicity
(`tests/test_gates_layout.py`, `tests/test_gates_tolerances.py`, `tests/test_spiral.py`, `tests/test_decks.py`).

**What the benches ran, held against the spec** (`tests/test_decks.py`, `tests/test_check.py`,
`tests/test_postlayout.py`, reader `src/digitunebank/deckread.py`): the full corner plan of both checks equals
`spec/dco.yaml` row by row, and each short plan (`check --short`, `check --post-layout --short`) is a subset that
holds every row at tt and at least two extreme corners of the row's spec corners (every one where the row lists
fewer), the start-up margin at all of its corners and the start-up transient at both ss corners; the short
check's own Monte Carlo runs at the corners and coarse codes of the rows it holds. After the short checks run, every
deck behind each reported figure is read back (model library under `$PDK_ROOT` and section, `.temp`, vdd and
code-driver levels, schematic or extracted netlist, and for an extracted netlist the Magic extraction style named
in its first line against the interconnect corner `spec/dco.yaml` pairs with the deck's corner) and held against its
row's corner, and each figure is compared with what its own corner's deck printed.

**The step DNL is judged over every coarse code in every form** (full and short, pre- and post-layout; the one list,
`check.dnl_codes`). With n steps judged, a unit whose step is 3/4 of the others (the specified fault, a coarse unit
short of one medium cell) reads 0.75/((n − 0.25)/n) − 1 LSB: −0.226 over the 8 steps of dco2g4, but −0.143 over
two, inside the ±0.15 LSB limit (the post-layout short form judged coarse 3, 4, 5 before issue 40; the pre-layout
short form judged coarse 2..7 and could not see units 0, 1 and 7). A step left out is a unit the form cannot see,
and the fault can sit on any unit, so no form leaves one out. `tests/test_dnl_forms.py` feeds the shared case
`c-dnl-twostep` (unit 4 a quarter short, `../shared/cases/` beside the checkout; missing is a failure) and banks of
the same kind with the short unit at every coarse unit, the first and the last among them, through each form's
codes and the check's own `step_dnl`, `step_dnl_figure` and `judge`: every form must fail each of them (and pass
the same bank with no unit short). What the short forms run for it (deck counts, dco2g4): the pre-layout short
check 27 step-DNL `.tran` (9 codes at 3 corners), 2 start-up transients and its MC's 81 `.tran` (3 draws, 9 codes,
3 corners), against 6, none and 9 before issue 40; the post-layout short check 27 step-DNL `.tran` of the extracted
tile (a post-layout `.tran` is ~2 min of one core) and 2 start-up transients, against 3 and none (the band-end
`.tran`: 10 in each short check since the kit's R/C corners, 6 and 4 before); `tests/test_faults.py` runs the pre-layout short step DNL on two copies (healthy, coarse unit
short). Wall times (`DTB_JOBS=3 pytest tests/<module>.py`, 2026-12-18, 8 cores shared with other runs at load
average 15-40, so slower than a quiet machine): `test_check.py` 1235 s at `c7a0d7c`, 4061 s at `3b154a9` (its short
MC 3093 s of it: 9 sessions of 9 codes); `test_postlayout.py` 1977 s at `c7a0d7c`, 4778 s at `3525b48` (4633 s of it in
`measure_post`; run together with `tests/test_views.py`, 303 s, which passed over every coarse code).

**What is not met or not built** stays in one list, `spec/unmet.yaml` (`src/digitunebank/unmet.py`; each row: what,
where, figure, limit, why, what would close it, its attempts). It holds two kinds of row. A `figure` row is a
measured figure not within its limit; the check that measures it holds it through
`digitunebank.unmet.hold(id, ok, ...)`: a miss that is not listed fails, a listed figure that is met now fails,
and a row no check held in a whole-suite run fails. A `not built` row is a row, cell, variant, bench or view of the
specification, or a not-done item the docs name, that does not exist yet; its `built_when` (a file, a text in a
file, a function, a test) is probed in every run by `tests/test_unmet.py`, so a row whose item exists now fails
until the row goes. Each row records its attempts (what was tried, the figure reached, the run). A row may stand
at a release only with `out_of_reach` (an analysis and the best figure) after three recorded attempts; `make
release` (`python -m digitunebank.unmet --release`) names such rows and refuses while any other row is listed.
Today it holds 17 rows, none out of reach. 8 `figure` rows: the spiral model's series R against the FastHenry field
solver (`docs/spiral_references.md`, `digitunebank coils dco2g4`) at 5 GHz for the dco2g4 coil and at 2.4 and 5 GHz
for a second coil, the checks' frequency against the settled one at the band top (`docs/settling.md`: the
settled start is built, not yet the benches' default), the start-up margin at the kit's `hh` section, 1.62 V,
125 °C, the tuning range after extraction at the kit's low-C sections, the band's top after extraction at the kit's
`lh` section, 125 °C, 1.98 V on its `lrhc` extraction (347 Hz below 2.4 GHz) (*The kit's resistor and capacitor
corners*, below), and the extraction's coupling C counted again to substrate on the R-extracted nets (*After
extraction*). 9 `not built` rows: the low-band and the high-band
variants, the PVT bank, phase noise from trnoise against .noise, the `sim` stage, the Verilog-A model's supply and
temperature dependence, the fill's effect on the coil's L and Q, the met4 cut under each rm5 marker in the
spiral model, and the coil's model at the interconnect corners (it keeps the nominal sheet R and oxide). (Two more, the Monte Carlo at ff_m40_1v98 and the committed datasheet's settling section, were listed
and are built: the `make` of `7e94b88` ran both.)

`.ci/run` installs what it uses (apt packages after `apt-get update` when missing, the venv through `make`), checks
the EDA tools and the kit, and passes with an empty HOME. `.ci/run` in a fresh clone of `3dc16c9` with HOME an
empty folder and CI=true, 2026-12-16 23:56 (8 cores, otherwise quiet): **375 passed, 0 failed, 0 skipped, 0
xfailed**, 862 s; every just-past case CAUGHT and every just-inside case PASSES (91 and 123 cases in the closing
table), all 15 planted faults CAUGHT, the unmet list (3 rows) printed last. The same commit on 2 cores (`.ci/run`,
`taskset -c 0,1`, `DTB_JOBS=2`, fresh clone, empty HOME; the other 6 cores busy with other jobs, which also ran on
these two; recorded 2026-12-17 00:57, committed in `eb5f452`): 375 passed, 0 skipped, 0 xfailed in 2528 s (post-layout check 894 s, views 432 s, MC 262 s, faults 227 s, short check 222 s).
**`.ci/run` of `a8d94b3`** (with the sign-off method, device merge, job queue, settling study; fresh clones, empty
HOMEs, run side by side on separate cores; recorded 2026-12-17 02:58, committed in `5df1437`): on 2 cores (`taskset -c 0,1`, cores from the affinity mask, no `DTB_JOBS`)
**523 passed, 0 failed, 0 skipped, 0 xfailed in 1566 s (26 min)**, 135 just-past cases CAUGHT and 186 just-inside
cases PASSES in the closing table, 15/15 planted faults CAUGHT; on the other 6 cores (`taskset -c 2-7`, shared with a
`make`) 523 passed in 1545 s.

**`.ci/run` of `938d122`** (every tool run on the queue, tool priority; fresh clone, empty HOME, CI=true, 2026-12-17 06:33-07:12, 8 cores, otherwise quiet): **527 passed, 0 failed, 0 skipped, 0 xfailed in 2222 s**, 135 just-past cases CAUGHT and 186 just-inside cases PASSES, 15/15 planted faults CAUGHT. The machine of that run is slower per deck than the one of the runs above: the pre-layout sign-off deck at tt, coarse 4 (`benches/freq.freq_deck`, one thread, run alone with `ngspice -b` under `/usr/bin/time`) took 38.2 s CPU here (2026-12-17, committed in `3c84316`) against 15.9 s in the `make bench` below, about the ratio of the two whole runs (2222 s against 714-819 s; the runs of 714-819 s: run not recorded).

**`.ci/run` of `d2d3c38`** (issues 36-42: R/C corners, every coarse code and two extreme corners in the short
forms, the kit's ngspice init; fresh clone, HOME an empty folder, CI=true, 8 cores, otherwise quiet, started
2026-12-18 06:13): 80 % of the suite in 50 minutes with no failure (the short check, the circuit-fault copies, the
layout, gate and MC modules among them); the run was not seen to its end in that session. At that rate the whole
run takes about 100 minutes: **past the 60 minutes CI is meant to take** (still under the 120-minute limit of a
CI run). The cause is the short forms' added work (the band at two R/C corners, the step DNL over every coarse code
at three corners pre- and post-layout, the short MC's 81 `.tran`, the start-up margin at seven corners); not yet
mended.

**`.ci/run` of `f2a870f`** (planted faults as patches on copies, LVS port order and damaged copies; `.ci/run` in a fresh clone,
HOME an empty folder, CI=true, 2026-12-17 16:31-17:00, 8 cores, otherwise quiet): **618 passed, 0 failed, 0 skipped,
0 xfailed in 1691 s**; 142 just-past cases CAUGHT and 194 just-inside cases PASSES; all 19 patches in `tests/faults/`
CAUGHT (3 circuit faults, 13 layout faults, 3 LVS damaged copies); the circuit-fault copies took 108 s of the run
(`tests/test_faults.py`, four copies side by side), the tile-fault copies 79 s.

**`make` in a fresh clone of `49b605a`, 2026-12-17 01:54-02:21 (8 cores; shared with a whole `make test` run for
its first ~12 min):** job wall time **1586 s**, 11 passed, 0 failed. analyze 8 s, netlist 1 s; pre-layout branch mc
(40 runs) 804 s → check 478 s (32/32 PASS); layout branch layout 175 s → drc 544 s → lvs 43 s → pex 23 s → check
--post-layout 535 s (32/32 PASS); views 249 s (model vs the extracted tile: 272 ppm over the coarse codes and the
all-on code, 44 ppm at the off-line codes, tolerance 500 ppm); datasheet 6 s. The committed views and datasheet were that
run's output (since replaced: the datasheet by the `make` of `7e94b88`, the `.va` by the run of `dd2877d` in
*Status*). Against the previous `make` (fresh clone, 2026-12-16 16:50-18:27, its commit not recorded, committed in `109ba37`;
5780 s, reference method, lock-file slots): the figures moved
by the sign-off method's correction of the 1 ps step error, e.g. the pre-layout DNL at tt 0.0374 → 0.0373 LSB, core
current at tt 2.957 → 2.954 mA (whole-period average), tuning range at ss -40 °C 20.91 → 20.92 %; post-layout
band ends unchanged to the printed digits. The settling of the floating nodes is not in these figures (below). A second
fresh-clone `make` (of `a8d94b3`, 6 cores, 1930 s, 11/11 PASS; recorded 2026-12-17 03:04, committed in `66a024f`) regenerated the same datasheet but for one figure
(the model's worst error at the coarse and all-on codes, 267.6 vs 272.2 ppm) and the bytes of one plot (start-up at
ss cold, extracted tile): figures read from Magic's extraction reproduce to a few ppm, not to every printed digit.

## Sign-off method, device merge, job queue, settling
- **Sign-off method** (`src/digitunebank/benches/method.py`, used by the frequency decks of `check`, `check
  --post-layout` and the views sweep, the Monte Carlo's .tran and the start-up bench): `.options klu`, 2 ps maximum
  step with the trapezoid's phase error corrected in the deck (`f = tan(pi f_raw h)/(pi h)`; the deck prints `f` and
  `f_raw`), the middle 12 periods of the old 24-period window (same centre, run ends at 18 ns), `.save` of the three
  vectors read; the start-up bench at 4 ps (t90 within 1 % of 2 ps). `tests/test_method.py` holds it to the
  reference (1 ps, Sparse, no merge) on the same decks at tt and ss 125 °C: frequency within 10 ppm (worst +7.8 ppm,
  band top), amplitude and current within 0.1 %, step DNL within 0.001 LSB (4.9e-5); 2 ps without the correction
  (−70..−86 ppm) must fail, and does (a run of `pytest tests/test_method.py`, committed in `cb745a4`, 2026-12-17).
- **Exact device merge after extraction** (`pex.merge_parallel`): transistors with all four pins on one net are
  dropped and exactly parallel ones (model, every parameter and nets equal; D/S swapped only for the kit models
  proven symmetric) become one with `m = mult = N`: the tile 600 → 355 transistors, the whole-tile .op moves by at
  most 0.09 µV, the frequency bench gives the same f, amplitude and current (`tests/test_pex_merge.py`; committed in
  `5f5f10c`, 2026-12-17). The benches
  run `<cell>_rc.spice`; the raw extraction stays beside it as `<cell>_rc_raw.spice`.
- **`make bench`** (`src/digitunebank/bench.py`), 2026-12-17 01:40 on 8 cores shared with other jobs (committed in
  `cb745a4`), tt, coarse 4:
  pre-layout deck reference 32.7 s CPU, sign-off 15.9 s: **2.06×** at +2.69 ppm (+20.8 ppm against the reference as
  printed, its own 1 ps error); extracted tile reference (raw extraction) 133.7 s, sign-off (merged) 32.6 s:
  **4.10×** at +1.52 ppm. CPU is the ngspice process's own (wait4).
- **One job queue** (`src/digitunebank/jobs.py`, Dask distributed): every deck and every tool run (Magic, KLayout,
  netgen, OpenROAD, xschem, openvaf) is a job; tool runs are queued at a higher priority than decks, so they
  overtake the decks waiting on the scheduler (a tool run still waits for the job in progress on the worker Dask
  gives it, and the Monte Carlo's 8-draw sessions last minutes); by default a local cluster of one single-thread worker per core (affinity mask) on 127.0.0.1, shared
  by `signoff`'s stage processes through `$DTB_SCHEDULER`. To run on a cluster, start a Dask scheduler and workers and
  give its address, e.g. `DTB_SCHEDULER=tcp://HOST:8786 make` (or any `digitunebank` stage); the workers need the
  checkout's build folder and `$PDK_ROOT` at the same paths (a shared filesystem), the same digitunebank version, and
  ngspice, Magic, netgen, KLayout, OpenROAD, xschem and openvaf on their PATH.
- **Settled frequency** (`docs/settling.md`, `python -m digitunebank.benches.settle dco2g4 --study`): the OFF cells'
  floating switch nodes creep logarithmically for far longer than any bench runs; from the operating point the
  checks read **−1446 ppm** below the settled frequency at the band top (`spec/unmet.yaml`; docs/settling.md
  table 6, `python -m digitunebank.benches.settle dco2g4 --part signoff`, committed in `73b771b`, 2026-12-17). The **settled start**
  is built: `benches/settle.settled_codes` (swing runs, batched one-cell DC balances of the averaged node current,
  the sign-off deck started at those levels, its own swing's balance checking it: gate "settle: node levels
  converged", 5 ppm), used by `benches/freq.run_codes(..., settled=True)` and, when `benches/method.SIGNOFF.settled` is on, by the views
  sweep, on the schematic and on extracted tiles (cells found by connectivity, `tests/cases/extracted_bank.spice`);
  `tests/test_settle.py` holds it within 20 ppm of a 300 ns run pre-layout (−8.3..+1.1 ppm at tt and ss 125 °C); on
  the extracted tile its 8 ns window reads 21-33 ppm low (both: docs/settling.md table 6, the same run). It is **not the benches' default yet** (`benches/method.SIGNOFF.settled`):
  switched on in two fresh-clone `make`s (2026-12-17; `8dd0a2a`: 4753 s; `e2046c6`, step-DNL sweeps from the
  operating point: 3471 s, against 1586 s for `49b605a`) every check passed (centre 2.406 → 2.408 GHz pre-layout, tuning range at tt
  20.28 → 20.42 %) but `views` failed: the post-layout model mixed the check's operating-point coarse line with
  its own settled lines (694 ppm at the all-on code, limit 500). The worst step DNL moves ≤ 0.0015 LSB between the two
  starts (gate "settle: step DNL start", 0.002 LSB per step); per step at tt over every coarse code, the codes the
  short check runs since issue 40, the step coarse 0 → 1 moves the most: 0.00192 LSB with the kit's ngspice init and
  the bias at 3.50 µm (inside the gate; 0.00217 LSB, a fail, before both: docs/settling.md). After a coarse code change the frequency needs 226-310 µs to
  come within 10 ppm (stage `settling`, `digitunebank settling dco2g4`, in a `make` of `8dd0a2a` or `e2046c6`,
  2026-12-17: which of the two is not recorded); the committed datasheet's settling section (`make` of `7e94b88`,
  2026-12-17) gives 310 µs (coarse 4 → 3) and 226 µs (4 → 5). Found on the
  way: ngspice's `meas` keeps 7 significant digits, so every frequency read 12 periods from crossing times near
  1.5e-8 s moved in ~2 ppm steps; the decks now measure crossings from the window's start (1 fs steps).
  The design fix, a bias resistor per node (res_xhigh_po, ~240 kohm), was built and measured (commit `6145450`,
  2026-12-17; `docs/settling.md`, last section, names the command behind each figure): every deck 8.5x dearer and
  Q_off 747 → 15, not adopted.

## Where things are
| what | where |
|---|---|
| variant (every design parameter) | `variants/dco2g4.yaml`, checked on loading by `src/digitunebank/variant.py` |
| specification table (read by every check) | `spec/dco.yaml` |
| what is not met (`figure` rows) or not built (`not built` rows); printed at the end of every test run; `make release` refuses while a row is not out of reach | `spec/unmet.yaml`, `src/digitunebank/unmet.py`, `tests/test_unmet.py` |
| gates and their just-past cases | `tests/cases/gates.yaml`, `tests/cases/limit_edges.yaml`, `tests/test_limits.py`, `tests/test_gates_*.py` |
| what a deck ran (read-back) | `src/digitunebank/deckread.py`, `tests/test_decks.py` |
| spiral model vs field solver and kit coils | `src/digitunebank/analysis/coilref.py` (`digitunebank coils dco2g4`), `docs/spiral_references.md` |
| hand analysis | `src/digitunebank/analysis/` (`spiral.py` lumped spiral model, `stack.py` kit stack figures, `tank.py` thesis eqs. and budget, `run.py`) |
| cells (Hdl21 schematics) | `src/digitunebank/cells/` (`medium`, `coarse`, `tuning_dac`, `tail_dac`, `core`, `dco`) |
| placement tables (bit mixing) | `src/digitunebank/placement.py` |
| benches (plain ngspice decks with `.control`) | `src/digitunebank/benches/` (`cell_ac` Con/Coff and mismatch, `pair_op` start-up gm, `freq` .tran per code, `tail_dac` DC sweep) |
| check against the spec | `src/digitunebank/check.py` (pre-layout), `src/digitunebank/postlayout.py` (post-layout) |
| worst, least and greatest values judged or reported (one selection each: `check.worst_signed`, the largest magnitude with its sign, for step DNL and tail DAC DNL/INL; `check.band_current`, the greater band-end current) and their tests on unequal inputs in both orders, with the shared case `c-band-ends` | `src/digitunebank/check.py`, `tests/test_worst_values.py` |
| layouts (one generator per cell, tile, fill) | `src/digitunebank/layout/` (`medium`, `coarse`, `tuning_dac`, `tail_dac`, `pair`, `spiral`, `tile`, `fill`) |
| sign-off (DRC, density, LVS) | `src/digitunebank/signoff/`; tile sign-off notes in `docs/tile_signoff.md` |
| RC extraction | `src/digitunebank/pex.py` |
| measured start-up margin (tank admittance) | `src/digitunebank/benches/tank_loss.py` |
| Monte Carlo | `src/digitunebank/mc.py`, `benches/mc_dco.py`, `benches/mc_tail.py` |
| views (LEF, Verilog-A, xschem symbol) | `src/digitunebank/views/`, committed views in `views/dco2g4/`, notes `docs/views.md` |
| datasheet | `src/digitunebank/datasheet/` -> `docs/datasheet_dco2g4.md` |
| the main job | `src/digitunebank/flow.py` (`digitunebank signoff`) |
| milestone report | `docs/milestone1.md` |

Every deck is written under `build/dco2g4/...` and can be rerun alone with `ngspice -b deck.sp`; each prints
its measurements as `RESULT name value` lines, which is what the Python reads.

## The check of dco2g4, pre-layout (a real run)
`digitunebank check dco2g4` (all corners of spec/dco.yaml; .tran started from the operating point with a 0.2 V
differential kick, not from the settled start (`benches/method.SIGNOFF`, `settled=False`); the sign-off method of
`benches/method.py`, see *Sign-off method*). Its full table at every corner, with the requirement (the row's `stated`
figure) beside each limit, is in the datasheet `docs/datasheet_dco2g4.md` (generated by `digitunebank datasheet dco2g4` from
`build/dco2g4/check/measured.json`). Run: stage `check` of the fresh-clone `make` of `49b605a`, 2026-12-17 (478 s),
matching rows held at the worst of the 40-run MC; every figure below is the datasheet's: **32 rows, 32 PASS**;
centre 2.406 GHz (tt), band 2.141-2.671 GHz over corners, tuning range 19.92-20.92 %, step DNL ≤ 0.044 LSB (MC
worst), core current ≤ 3.58 mA (ff 125 °C), start-up margin (hand, gm·Rp/2) 3.06 at ss 125 °C, tail DAC DNL
≤ 0.122 LSB (MC worst), tile 0.1955 mm². The step DNL is defined in the
capacitance domain (1/f², spec row `coarse_step_dnl`). These figures predate the kit's R/C corners and the bias
resistor's change below (bias `res_l` 3.35 µm then); the committed datasheet is that run's until a fresh `make`.

### The kit's resistor and capacitor corners
The tail current is set by a `res_xhigh_po` resistor from vdd into a diode, so it follows the kit's sheet-resistance
corner (about ±15 %, the same at every width) and the supply. The spec's corners (`spec/dco.yaml`, `corners.py`) hold
the kit's R/C sections (tt devices; `ll lh hl hh`: first letter R low/high, second C low/high, the MIM about ±11 %)
at the supply and temperature extremes that bear on each row: low R at 1.98 V (the most tail current) on the core
current, high R at 1.62 V (the least) on the start-up margin, all eight on the band and the tuning range (the MIM),
`hh` −40 °C and `ll` 125 °C on the tail DAC rows (its mirrors' overdrive; the MC runs the tail DAC there too), none on
the step DNL (a global C spread scales every step alike). Decks write `.lib <kit> <section>` and the read-back
refuses a section the kit's library does not define (`deckread.compare`, `tests/test_decks.py`).

With the bias at `res_l` 3.35 µm the core current was **4.034 mA** at `ll` and `lh` 125 °C 1.98 V, over the 4 mA
limit (`digitunebank check dco2g4 --rows core_current,band_covers_centre,tuning_range,centre_frequency` on `c7a0d7c`
with these corners, 2026-12-18). `res_l` is now 3.50 µm (`variants/dco2g4.yaml` says why). Pre-layout, `digitunebank
check dco2g4 --rows centre_frequency,band_covers_centre,tuning_range,core_current,startup_margin` of `90ccf52`,
2026-12-18 (42 PASS, 1 FAIL): core current ≤ **3.886 mA** (`ll`/`lh` 125 °C 1.98 V; 3.447 mA at ff 125 °C), centre
2.409 GHz, every band contains 2.4 GHz (2.025-2.783 GHz over the 13 corners; nearest: `lh` 125 °C top 2.522, `hl` −40 °C bottom 2.300), tuning range ≥ 17.46 % (`ll` 125 °C),
start-up margin (hand) 2.995 at ss 125 °C and **2.478 at `hh` 125 °C 1.62 V: not met** (≥ 2.5). Measured margins
(tank admittance, `benches/tank_loss.py`) on the tile extracted by `digitunebank pex dco2g4` of `90ccf52` (layout,
drc, lvs PASS, 2026-12-18): ss 125 °C 2.585, ss −40 °C 3.334, tt 3.869, `hh` 125 °C **2.436**, `hh` −40 °C 2.923,
`hl` 125 °C 2.731, `hl` −40 °C 3.214; the start-up transient (`benches/startup.py`) at `hh` 125 °C 1.62 V
oscillates pre- and post-layout (t90 3.97 / 3.69 ns). Band bench (`benches/freq.run_codes`) on the same extracted tile: core
current 3.880 mA at `lh` 125 °C 1.98 V (3.879 at `ll`); tuning range **13.32 %** at `ll` 125 °C 1.98 V (band
2.249-2.570 GHz), **13.45 %** at `ll` −40 °C 1.98 V, **14.98 %** at `hl` 125 °C 1.62 V (pre-layout 17.46 / 17.53 /
18.53 %), 15.64 % at `hl` −40 °C 1.62 V, 19.20 % at `lh` 125 °C: **not met** at the low-C sections (≥ 15 %).
The tail DAC's 40-run MC (seed 1, `mc.run_mc` of `90ccf52`, 2026-12-18): worst DNL 0.170 LSB at `hh` −40 °C
1.62 V, 0.088 at `ll` 125 °C 1.98 V (0.125 at tt), INL 0.102 / 0.053 LSB, yield 100 %.
The short checks of `make test` measure the band bench at `lh` and `ll` 125 °C 1.98 V too (`check.R_WORST_CURRENT`,
`R_WORST_RANGE`) and the hand start-up margin at every start-up corner: `pytest tests/test_check.py` (9 passed,
1246 s) and `pytest tests/test_postlayout.py` (5 passed, 1510 s) started on `6796474` (the unmet rows as of
`40cbe9a` when they were held), 2026-12-18, 8 cores shared with other jobs, printed the figures above (pre: core current 3.886 mA at both, tuning range 17.46 % at `ll`, margin 2.478 at
`hh` 125 °C; post: 3.880 / 3.879 mA, 13.32 % at `ll`, margin 2.585 at ss 125 °C), each miss held by its row.
Every figure of this paragraph so far was made without the kit's ngspice init (*Models*, below); with it (issue
39), the short check of `.ci/run` on a fresh clone of `dd2877d` (`tests/test_check.py`, 2026-12-18; that run was
stopped after it) read core current 3.876 mA at `lh` and `ll` 125 °C 1.98 V (2.835 at tt), tuning range 17.48 % at
`ll` 125 °C, the hand start-up margin **2.582 at `hh` 125 °C 1.62 V (passes)** and 2.898 at ss 125 °C; the
measured margin (`digitunebank check dco2g4 --post-layout --short` of `dd2877d` in a fresh clone, 2026-12-18: 34
rows PASS, 2 FAIL, both listed) is 2.299 pre-layout and **2.380 after extraction at `hh` 125 °C: not met** (2.683
at ss 125 °C, 2.656 at `hl` 125 °C), and the tuning range after extraction 13.32 % at `ll` 125 °C (not met).
**Not met** (`spec/unmet.yaml`): the start-up margin after extraction at `hh` 125 °C 1.62 V (with its attempts), and the tuning
range after extraction at the low-C sections (no attempt yet: the MIM's −11 % shrinks the bank's swing against the
fixed C that extraction adds, and at 1.98 V with low R the large swing lowers the band top further). The resistor-set bias
spreads the full scale 1.76 : 1 between `ll` 1.98 V 125 °C and `hh` 1.62 V 125 °C (tail DAC DC bench); the bias
resistor length trades one end against the other (at 3.35 µm the hand margin was 2.54 with the current over its
limit; at 3.50 µm the current keeps 2.9 % and the extracted margin is 2.6 % short), and a wider pair buys little gm
(2.4 µm: +3.4 % by hand) for the tuning range it costs. What would close it: a bias that follows neither the supply nor the resistor's corner as much (e.g. a
constant-gm reference), or more tank Rp.

**Interconnect corners (issue 46).** Each spec corner names the extraction its post-layout figures are taken on
(`spec/dco.yaml` corners, `interconnect`; the reasons in its `interconnect:` block; `spec.py` refuses a name that is
not one of the kit's styles): the R/C sections take the kit's Magic extraction style of the same letters (`ll` →
`ngspice(lrlc)`, `lh` → `lrhc`, `hh` → `hrhc`, `hl` → `hrlc`: metal sheet R and area, perimeter and sidewall C), the
device corners the nominal `ngspice()` (their model sections hold every passive typical). On the tile these move
the wiring C on `outp` from 468.6 fF (nominal) to 639.2 fF (high C) and 381.5 fF (low C) (sums of the extracted C
cards, h46 build, 2026-12-18, as the issue measured). `digitunebank check dco2g4 --post-layout --short` of `575e667`
(branch h46, 2026-12-18; 34 PASS, 2 FAIL, band ends then judged on their 6-digit figure; the same figures in
`CI=true pytest tests/test_postlayout.py tests/test_interconnect.py` of `3ad2e54`, 32 passed, 543 s, its short check
33 PASS, 3 FAIL, all three listed) with each corner on its pair's extraction: tuning range **13.96 %** at `ll` 125 °C on `lrlc` (13.32 % on the nominal one; still not met),
17.83 % at `lh` 125 °C on `lrhc` (19.20 %), band at `lh` 125 °C **2.007109–2.399999653 GHz** on `lrhc` (2.097–2.542
nominal): read to 1 Hz (`check.band_freq`, since `3ad2e54`) its top is 347 Hz below 2.4 GHz, **not met**; the
6-digit RESULT line read it as 2.40000 and passed it. Measured start-up margin **2.242** at `hh` 125 °C on `hrhc`
(2.380 nominal; not met), 2.930 at `hh` −40 °C, 2.758 at `hl` 125 °C and 3.586 at `hl` −40 °C on `hrlc`; the device
corners' figures are the nominal ones, unchanged. The `hl` tuning range is not in the short form; the issue's own
decks gave 15.74 % at `hl` 125 °C on `hrlc` (met; 14.98 % nominal), which only the full post-layout check would
hold. The coil is not extracted (its lumped model, *After extraction*), so the interconnect corners do not reach its
R and C: `analysis/stack.py` takes the nominal metal sheet R and dielectric at every corner (met5 29 mΩ/sq; 36 in
the high-R styles, 21 in the low-R ones): not built, listed in `spec/unmet.yaml` (`coil_model_interconnect_corners`).

## After extraction (a real run)
`digitunebank pex dco2g4` extracts the tile with Magic (R on the tank and tail nets, coupling C everywhere;
`src/digitunebank/pex.py` says how) and `digitunebank check dco2g4 --post-layout` re-runs the benches on it and
prints pre- and post-layout side by side. **The spiral without double counting:** the coil's own L, R (skin effect
at f0) and C (oxide, substrate, turn-to-turn) come from its lumped model; for extraction the coil cell is replaced
by its three pin pads, so none of its geometry is extracted twice; its leads, the buses and everything else are
extracted; the model is attached at the resistance-network node nearest each pin plus a series resistor for the
lead length Magic prunes (~0.25 ohm per side, 4.4 ohm on the centre tap, printed by `digitunebank pex dco2g4`;
these values committed in `bb0d558`, 2026-12-16).

What runs now (issue 46): `digitunebank pex dco2g4` extracts under the nominal style `ngspice()`; the post-layout
check (`postlayout.measure_post`, full and short form) lays the tile out once and extracts it once per interconnect
corner its plan needs (all five in both forms), the tail DAC once per interconnect corner of its corners (nominal in
the short form; nominal, `hrhc` and `lrlc` in the full form: `hh` −40 °C and `ll` 125 °C) and the no-mixing DAC at
nominal, in parallel, each under one line `extract style <style>` before the extraction commands, into
`build/<v>/pex/<interconnect corner>/<cell>/` (nominal: `build/<v>/pex/<cell>/`). `pex.style_problems` refuses an
extraction whose Magic log does not say the style was taken, or whose `.ext` files record another style (Magic
answers an unknown style with a message and goes on under the one it had). The extracted netlist's first line names
the style; each deck's netlist is written for its corner with its pair's extraction (`netlist.post_layout_corners`,
a file per interconnect corner), and the decks' read-back (`deckread.compare`, `tests/test_postlayout.py`) holds every
extracted deck to the style its corner's pair names. Magic runs of one layout in parallel load it with file locking
off (`locking disable`: a cell another Magic holds locked loads read-only and the spiral's stub and the flatten were
refused). Extraction times in the short check of `575e667` (2026-12-18, cores 0-4): tile 2.7 s nominal, 1.6 / 1.5 /
1.6 / 1.5 s under `lrhc` / `lrlc` / `hrhc` / `hrlc`, tail DAC 0.8 s; all six with the layouts 14 s (one nominal
tile, tail DAC and no-mixing DAC: 19 s before). Wall time of `digitunebank check dco2g4 --post-layout --short` on
cores 0-4: 461 s before (`7bc5303`), 534 s after (`575e667`; about 3.5 min of it beside another test run on the same
cores); the deck count is the same. `views/post.py`, `bench.py` and `benches/settle.py` still run the nominal
extraction at tt (`netlist.post_layout`). The shared case `c-rc-corners` (two met3 wires) runs in
`tests/test_interconnect.py`: through `pex.extract` under each spec corner's pair its coupling C is the case's at
every style (8.222 / 6.500 / 7.575 fF), a style other than the pair's does not match, and a copy without the style
line (`tests/faults/style_dropped.patch`) is refused. Its substrate C is **not** the case's: pex's flow (`extresist`,
`ext2spice extresist on`, Magic 8.3.629) adds each coupling C of a net it writes resistance nodes for to that net's
substrate C while keeping the coupling card (15.280 fF against 7.058 under `ngspice()`); on the tile that is `outp`,
`outn` and the tail, whose coupling C is counted twice (`outp`: 168.2 fF). Listed in `spec/unmet.yaml`
(`pex_coupling_counted_to_substrate`); every post-layout figure above stands on that extraction.

`digitunebank check dco2g4 --post-layout`: stage of the `make` of `49b605a`, 2026-12-17 (535 s); every figure
below is the datasheet's: **32 rows, 32 PASS** at the spec corners: centre 2.409 GHz (tt; pre 2.406); band and tuning range tt
2.204-2.615 GHz 17.02 %, ss -40 °C 2.210-2.653 18.22 %, ss 125 °C 2.195-2.614 17.40 %, ff -40 °C 2.196-2.597
16.76 %, ff 125 °C 2.175-2.568 16.54 %; step DNL with bit mixing (the tile) 0.049 / 0.061 / 0.026 LSB at tt /
ss 125 °C / ff -40 °C, monotonic at each; core current ≤ 3.58 mA; start-up margin measured (tank admittance at
resonance, `benches/tank_loss.py`) 3.96 / 3.42 / 2.65 at tt / ss -40 °C / ss 125 °C (pre 3.18 / 3.27 / 2.77),
start-up transients on the extracted tile oscillate at both ss corners (t90 2.76 ns cold, 3.23 ns hot); tail DAC
(extracted) DNL ≤ 0.055 LSB, INL ≤ 0.060 LSB; tile 0.1955 mm². Step DNL without bit mixing, the extracted
no-mixing DAC in the schematic core (tt): ≤ 0.033 LSB; both are dominated by the same smooth ±0.04 LSB trend
(amplitude-dependent tank C), the interconnect difference between the two layouts is below it. (That comparison's
absolute band is lower than the tile's because the schematic core still carries the wiring allowance: it is a DNL
comparison only.)

The tank iteration that got here (`variants/dco2g4.yaml` says why beside each value; each step measured
post-layout before the next):
1. The first landing failed two rows post-layout (centre 2.526 GHz; measured margin 2.48 at ss 125 °C;
   `digitunebank check dco2g4 --post-layout`, 2026-12-16 05:45-06:36, committed in `837d0bb`): the wiring added
   0.38-0.41 pF across the tank (small-signal resonance pre vs post on that first extraction, committed in
   `2db796f`, 2026-12-16; command not recorded), not the 0.06 pF budgeted.
2. Coil outer 300 → 320 µm (lower f without fixed C, which costs tuning range): centre 2.409 GHz, TR 16.22 % (a
   short post-layout check, `digitunebank check dco2g4 --post-layout --short`, committed in `ba64a5d`, 2026-12-16).
3. Pair fingers 2.0 → 2.4 µm for margin: TR at ff 125 °C 14.91 % (fail; the post-layout band of a `make` started
   2026-12-16 07:14 and stopped, committed in `ba64a5d`); fixed MIM removed, coil 325 µm: every band row passed.
   The width went back to 2.0 µm then because the planted fault "pair at half width" was no longer caught (hand
   margin 2.61 at half width, ss 125 °C; committed in `049aeb2`, 2026-12-16, command not recorded). That is not a
   design reason and the width does not rest on it: at 2.0 µm the margin holds at every start-up corner (hand 3.06
   at ss 125 °C, the worst, datasheet) with less fixed capacitance across the tank (tuning range >= 16.5 %
   extracted at every corner, datasheet). Were a
   sounder pair to let the fault through, the start-up check would need sharpening or the miss would be listed
   in `spec/unmet.yaml`; the design is not held back for it.
4. With 2.0 µm the post-layout centre rose to 2.481 GHz (a CI run of the previous landing, above the 2.472 limit;
   committed in `137ea6e`, 2026-12-16, that run's commit not recorded): coil 325 → 338 µm (model L_eff at 2.4 GHz
   7.14 nH, `digitunebank analyze dco2g4`, committed in `137ea6e`): 2.409 GHz. The pre-layout wiring allowance is
   calibrated on the .tran band ends (0.29 pF: pre 2.406 vs post 2.409 GHz, datasheet). The band is narrower after
   extraction (17.0 % vs 20.3 % tt, datasheet): the drawn switch drains add Coff, not only fixed C.

## Layout and sign-off
Layout generators (`src/digitunebank/layout/`, one per cell, Magic Tcl written by Python; devices from the kit's
`magic::gencell` generators, renamed `dtb_*`; no fixed kit cell): medium cell, coarse unit, tuning-DAC array from the
same placement table as the schematic (mixing on and off; `check_placement` reads back which bit line drives which
array position, which LVS cannot see, and with mixing on holds that drawn array to `placement.check_mixed`: every
coarse unit's four cells centred on the array centre, exact in the array's grid, or the `lvs` stage fails naming
the units; `coarse_array` returns a mixed table only if it passes the same check), the tail DAC as a
common-centroid 6×10 array with dummies all round, read back from the drawn cell (`read_back`: each unit's row and
column from the .mag, what it drives from the extraction) and held to `check_common_centroid` (bits 1-4 centred
on the array centre, bit 0 and the reference next to it and point-symmetric, dummies all round; the `layout` stage
stops naming the bit otherwise; the pattern printed is the one read back), the cross-coupled pair (checkerboard, guard rings), the own spiral, and the whole tile
(0.1955 mm², 392.6 × 498.05 µm, datasheet). DRC: Magic `drc(full)` and the kit's KLayout `sky130A_mr.drc` with
its three section switches on (feol, beol, offgrid, held in `signoff/drc.py` `KLAYOUT_SECTIONS`); a section
switched off reports nothing, so the KLayout run fails unless its log holds every section and rule-group line the
deck logs, in the deck's order, and its closing release line (`check_deck_log`, issue 48; a copy passing feol=0,
`tests/faults/klayout_feol_off.patch`, fails there). Both decks fail the shared case `c-feol-drc` just past poly.2
(0.20 µm) and capm.2a (0.80 µm) and pass it at the rules (`tests/test_drc_front_end.py`); LVS: Magic
extraction + netgen with the project's own setup that sources the kit's and tightens the metal-resistor tolerance to 1 %;
property errors count as failures, and so does an extracted `.subckt` port list that is not in the schematic's order
(netgen matches top-level pins by name; the xschem symbol, the Verilog-A model and the LEF, whose pins Magic writes
in port-index order, take the ports in the schematic's order). The schematic LVS compares each layout with is the one
the benches simulate: every cell's reference is cut from the DCO netlist that `digitunebank netlist` writes
(`layout/reference.py`; the no-mixing DAC's from the same generator with mixing off), with only the substitutions
listed there: the spiral in its LVS flavour (`cells/spiral.py`, no `sub` pin), the pre-layout wiring allowance MIM
removed, the tile's five decoupling MIMs added, and the pair's two nfets grouped as the pair cell `dtb_pair`. A
device-by-device comparison with the simulated netlist refuses any other difference before netgen runs (gate
`lvs: reference`, `tests/test_lvs_reference.py`); the coarse unit, which the DCO does not instance, is its own
generator's with the simulated medium cell. A copy whose simulated pair is 1.25x wider or half as wide as the drawn
one, the layout unchanged, fails LVS (`tests/faults/pair_wide.patch`, `pair_half.patch`). The tile is filled by the project's own generator and passes the kit's density rules (both definitions)
with no rule waived; the tile's DRC sign-off also holds the coil keep-out: no fill shape on any layer closer than
10 µm in plan view to the coil's met3-met5 (exactly 10 µm passes), a check that reads the filled GDS on its own (`signoff/keepout.py`), run by the tile's DRC
sign-off (`drc --cell tile`, stage `drc`) with its gate cases in `tests/test_coil_keepout.py`; DRC and density alone
do not see the keep-out (issue 49). Details, numbers and the keep-out in `docs/tile_signoff.md`. Layout faults (on the medium
cell, the tail DAC and the tile: a device mis-sized, a net shorted, a net opened, a spacing cut; the spiral's turn
short; the tail DAC's units drawn in sorted order; the coarse array's mixed placement never taken; the fill drawn up to
the coil) are patches in
`tests/faults/`, each laid out and signed off on a patched copy and
caught by the check it names (`tests/layoutfaults.py`). LVS also fails three damaged copies alone (DRC clean): a
switch finger one 5 nm step narrower, an nfet gate one step longer, and outp/outn swapped in the schematic's
`.subckt dtb_dco` line (`tests/test_gates_layout.py`).

**The spiral for LVS.** No kit device extracts a custom spiral. Every half-turn of the spiral carries a 2 µm piece of
the kit's `rm5` metal-resistor marker, so it extracts as a chain of `sky130_fd_pr__res_generic_m5`, which the LVS
schematic flavour (`cells/spiral.py`) carries too: LVS proves the spiral's connectivity (a turn-to-turn short fails),
while L and Q come from the lumped model (`analysis/spiral.py`), never from extraction.

## Models, and what is a model
- Kit models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (device sections tt/ss/ff, the R/C sections ll/lh/hl/hh, and `*_mm` for mismatch).
  Its MIM model is area-only (no perimeter C, no series R). Every deck runs as the kit prescribes, beside the kit's
  own ngspice init (`libs.tech/combined/spinit` read from `$PDK_ROOT`, written as the deck folder's `.spiceinit`
  with one OpenMP thread after it): its `ngbehavior=hsa` makes a multi-finger device take its model bin from the
  width per finger. Decks run before this (every figure of the committed datasheet, and the figures this file
  quotes from the `make` of `49b605a` or `7e94b88`) ran without it: a w=120 nf=60 device then sat on a wide-device
  bin (the shared case `c-nf-fingers`: 1.800 mA against 1.406 mA for sixty 2 µm fingers at one bias), which put the
  pre-layout band low and the core current high: against the datasheet's pre-layout figures (the `make` of
  `7e94b88`), `digitunebank check dco2g4 --rows core_current,tuning_range` of `eb10ec8` (2026-12-18, kit init on)
  reads the band ends at tt 2.1631..2.6533 GHz (was 2.162..2.65) and at ff 125 °C 2.1453..2.6204 GHz (was
  2.141..2.615), +0.05..+0.21 %, and the core current 2.946 mA at tt (was 2.954) and 3.573 mA at ff 125 °C (was
  3.581). The extracted tile's devices are single fingers and are not moved. `tests/test_spiceinit.py` runs that case through the project's deck runner (equal
  within 0.1 %), and the deck read-back (`deckread.compare`) refuses a deck whose folder lacks the kit's init.
- The spiral inductor is the project's own lumped Yue–Wong model of the drawn spiral (`analysis/spiral.py`):
  L (modified Wheeler), series R with skin effect and current crowding, Cs, Cox, Csub, Rsub. In netlists it is the
  subcircuit `dtb_spiral`; it is the model of a drawn spiral, not an ideal inductor. The kit publishes no substrate
  resistivity: Csub/Rsub rest on an assumption written in `analysis/stack.py`.
  Its series L and R are held to a field solver (FastHenry, two drawn coils, `tests/fixtures/spiral_fieldsolver.yaml`):
  L within 10 % at every point (+3.2..+7.2 %); R within 25 % up to 2.4 GHz for the dco2g4 coil (+22.1 % there) but
  not at 5 GHz (+77 %) nor for the 12 µm coil above 1 GHz (`spec/unmet.yaml`; `python -m
  digitunebank.analysis.coilref`, committed in `b73fda8`, 2026-12-16, and held to that command's output in every
  test run: `docs/spiral_references.md`). The kit's coil models are reported,
  not met (`docs/spiral_references.md`).
- What each non-kit element of a netlist models: the spiral's L, R and C elements (`dtb_spiral`) are the lumped
  model of the drawn coil above; the pre-layout core's wiring allowance is a kit MIM (`cap_mim_m3_1`) standing
  for the tile's wiring capacitance, replaced by extraction after layout; the extracted netlist's `Rlead_*`
  resistors (`pex.py`) are the coil's leads from the tile's pins to the model's ports, their metal sheet
  resistance times the pruned lead length over its width. Ideal supplies, code drivers and the start-up kick live
  in the benches only.

## Monte Carlo
`digitunebank mc dco2g4 --runs 40 --seed S` (kit `*_mm` sections, `setseed` + `reset` in one session per 8 draws):
step DNL with and without bit mixing at every coarse code, tail-DAC DNL/INL over 32 codes, at tt, ss 125 °C and
ff −40 °C (the third since the `make` of `7e94b88`, 2026-12-17: worst step DNL 0.024 LSB with mixing, tail DAC DNL
0.133 LSB, INL 0.080 LSB, yield 100 %; datasheet).
Method, tolerances (tracking 1 MHz, anchor agreement 0.5 MHz; a draw beyond either fails the run) and the check
of every code by .tran in every draw: `docs/mc.md`. On the final design (stage `mc` of the fresh-clone `make` of
`49b605a`, 2026-12-17, 40 runs, seed 1, 804 s beside the layout branch; figures: datasheet): worst step DNL
0.044 LSB with mixing, 0.056 LSB without (tt), worst tail DAC DNL 0.122 LSB, INL 0.073 LSB, yield 100 %. Monotonic
in every run: the 40-run MC of the `make` of 2026-12-16 12:00 (committed in `bb0d558`; the datasheet does not print
it).
The check holds the matching rows at the worse of nominal and the MC worst at every corner it measures them at;
the full check fails a row at a corner when `build/dco2g4/mc/mc.json` is absent, measured other netlists (sha256
recorded in it) or lacks the corner's runs; the short check runs its own 3-draw MC (`docs/mc.md`) at every corner
it holds each matching row at (step DNL at tt, ss 125 °C and ff −40 °C over every coarse code; tail DAC at the same
three).

## Status
See `docs/milestone1.md` for the sizing and the spec table as confirmed/revised (the tank - coil, pair, fixed MIM,
wiring allowance - was revised after extraction, see above and the variant file). At the spec's device corners dco2g4
passed every spec row pre-layout (32/32, MC worst case) and after extraction (32/32) in the `make` of `49b605a`
(bias `res_l` 3.35 µm); at the kit's R/C corners, since added, the core current needed a longer bias resistor and
**the start-up margin after extraction at `hh` 125 °C 1.62 V is not met** (2.380 measured on the extracted tile;
the hand figure, 2.582 with the kit's ngspice init, passes) **nor the tuning range
after extraction at the low-C sections** (13.32 % at `ll` 125 °C 1.98 V; *The kit's resistor and capacitor
corners*, above), so `make`'s `check` and `check --post-layout` stages fail there; the tile is DRC-clean on both decks with fill and
density, and LVS-clean (unfilled and filled): the `make` of `49b605a`, 2026-12-17 (datasheet; stages `drc` and
`lvs` PASS). The Verilog-A model's frequency, amplitude and current tables are all
measured on the extracted tile (coarse line from the post-layout check, medium and tail lines from `views`). The
committed `.va` is of the current design (bias 3.50 µm, the kit's ngspice init): `digitunebank check dco2g4
--post-layout --short` then `digitunebank views dco2g4` in a fresh clone of `dd2877d`, 2026-12-18; it agrees with
the extracted tile's .tran within 281 ppm at every coarse code and the all-on code and 45 ppm at the off-line codes
(tolerance 500 ppm; amplitude and current 0.0 %, tolerance 3 %). **No whole `make` ran on the current design in
this session** (one was started and stopped for time): the committed datasheet (`docs/datasheet_dco2g4.md`) is still
the `make` of `7e94b88`'s, of the 3.35 µm bias, without the kit's init and without the R/C corners; its figures are
that run's, not the current design's. Not met and not built:
`spec/unmet.yaml`, 6 `figure` rows (the spiral model's R against the field solver at high frequency; the checks'
frequency is not yet the settled one; the start-up margin at `hh` 125 °C 1.62 V; the tuning range after
extraction at the low-C sections) and 8 `not built` rows (the low- and high-band variants, the PVT bank, phase
noise trnoise vs .noise, the `sim` stage, the Verilog-A model's supply and temperature dependence, the fill's effect
on L and Q, the met4 cut under rm5 in the spiral model).
