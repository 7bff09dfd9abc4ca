# A settled frequency (issue 15, item 2)

Commands (each figure below comes from one of them; all write under `build/dco2g4/settle/`):
- `python -m digitunebank.benches.settle dco2g4 --study` runs the parts long, check, step and gmin;
  `--part long|check|step|gmin|signoff|post` one part; `--report` prints the tables below from the parts' JSON files
  (`long/study.json`, `check/check_compare.json`, `step/steps.json`, `gmin/gmin.json`, `signoff/signoff.json`,
  `post/post.json`); `--fixture tests/cases/settle_reference.yaml` writes the test reference from `long/study.json`.
- `digitunebank settling dco2g4` (a stage of `make`; also `python -m digitunebank.benches.code_step dco2g4`) runs the
  code-change part alone: the datasheet generator's settling section (the committed datasheet predates it).
- `pytest tests/test_settle.py` holds the method against the reference (gates "settle: frequency vs long run",
  "settle: node levels converged", "settle: step DNL start").
- The reference `tests/cases/settle_reference.yaml` was made again twice on 2026-12-18, each time by `--part long`
  then `--fixture`: with the kit's ngspice init on (every deck since then: README, *Models*), `--part long` of
  `1f32c59` (02:30-03:53, 4 workers beside other runs): the settled frequencies moved +1273 ppm at tt coarse 0
  (2.657185 against 2.653807 GHz), less at the higher codes (tt coarse 8: 2.206585 against 2.205295 GHz), as the
  pre-layout band did; then with the bias resistor at 3.50 µm (issue 37: less tail current, less amplitude),
  `--part long` of `dd2877d` (04:36-05:32, 3 workers beside other runs): tt coarse 0 2.661969, coarse 4 2.407387,
  coarse 8 2.207465 GHz, ss 125 °C 2.655329 / 2.398913 / 2.198112 GHz. The method's error against them stayed
  within -4.0..-0.5 ppm; the bench as it is (1 ps, .op start) reads -1514 ppm at tt coarse 0. Every table below was made before, without the kit's init: its
  absolute frequencies are those of that run, its differences (method vs long run) hold as measured then.

Runs (each table's caption repeats its own): tables 1-5, with the figures of the sections that hold them, were
committed in `9fd6c84` (2026-12-17 01:51) with the code that ran them, the run's own commit not recorded; the
section "The settled start in the benches" was written in `931631a` and `73b771b` (2026-12-17; table 6 and the two
`make`s in `73b771b`); the bias-resistor section was measured at commit `6145450` (2026-12-17) and committed in
`0895d87`. A figure from none of these says so beside it.

Tables 1-5 were measured before the benches took up the settled start (they compare it with the bench as it was,
"today"); the section "The settled start in the benches" measures the benches as they run now.

All .tran here: the pre-layout DCO top of `benches/freq.py` (same netlist, ideal supplies and code drivers),
`.options klu`, trapezoid at 2 ps maximum step with the frequency corrected as f = tan(pi f h)/(pi h), h = 2 ps
(issue 15 gives this within 7 ppm of 1 ps, a run not recorded here; `tests/test_method.py` holds it within 10 ppm,
README *Sign-off method*). One ngspice thread per run, two runs at a time. CPU is user +
system time of each ngspice process (`os.wait4`), model loading (~5 s) included. "Today" in tables 1-5 is `benches/freq.freq_deck` as it was when they ran
(.op start, 0.2 V `.ic` kick, 8 ns skipped, 12 ns measured, 1 ps: the reference method of `benches/method.py`); the
benches now run the sign-off method (2 ps, corrected), still from the operating point (`SIGNOFF.settled = False`).

## What the floating nodes do

(Figures: the study of tables 1 and 3, committed in `9fd6c84`, 2026-12-17.)

An OFF medium cell's switch nodes x (MIM to outp, the switch's drain) and y (MIM to outn, its source) are held by
one bias nfet each (gate vdd, source bb = vdd when OFF). The tank's swing couples through the MIM: x swings
~0.5 V (tt) around its mean, its bottom below vdd - Vth, its top above vdd. The bias nfet conducts exponentially
more at the bottom than the node leaks at the top: a peak detector. So the mean pumps up, by about n Vt ln 2 per
doubling of time (fit: the "creep" column of table 1, 20-30 mV per doubling), a logarithmic creep. Higher mean,
smaller switch junction capacitance, higher frequency (~0.065 ppm/mV per node at tt coarse 3-5, table 3; 72 nodes
float at coarse 0).

It stops where the cycle-averaged conduction current into the node is zero. That level is computed directly
(`settle.settled_level`): one OFF cell alone, x and y forced to X + their recorded swing at 96 phase points of one
period, each point a DC operating point (only conduction current: bias nfets, switch, junctions; no capacitive
current), swept over X; the zero of the average is the level. The same averaged current drives the .tran's
creep: on the code-change run below, dX/dt of the switched-OFF nodes over 50-300 ns equals it for one node
capacitance, C = 26.6 fF (table 3), and the node model built on it lands on the method's independent final
frequency within 2.6 / 6.2 ppm.

Consequences, measured (the study of table 1, `--part long`, committed in `9fd6c84`, 2026-12-17, unless a line
names another table):
- No .tran from the operating point settles: at 300 ns the frequency still rises 0.05-0.8 ppm/ns and sits 94-970
  ppm (tt) and 95-1000 ppm (ss 125 C) below the settled value (table 1).
- An exponential fit of the node's mean over 20-300 ns (the "Aitken / fitted asymptote" idea) follows the 300 ns
  (time constant 100-140 ns) but its asymptote lies 0.19-0.20 V (tt) and 0.14-0.15 V (ss 125 C) below the settled
  levels (table 1, last column, against the levels): at ~0.065 ppm/mV per node (table 3) that is ~900 ppm short
  of the settled frequency at tt coarse 0 (72 nodes x 0.065 ppm/mV x 198 mV).
- x and y settle apart: the switch's source (y side) has 1.5x the drain's diffusion area (nf = 4: as = 3, ad = 2
  finger widths x 0.29 µm) and leaks more: 4-10 mV apart at tt, 28-32 mV at ss 125 C (table 1). Starting both at
  one level leaves them drifting apart.
- The bench's `.ic v(outp)=vdd+0.1 v(outn)=vdd-0.1` kick displaces every floating node through its MIM at t = 0
  (by about 0.1 V times the MIM divider, x down and y up): a settled start needs a kick that leaves them alone. The
  settled decks kick with an ideal current pulse across the tank (`settle.kick_line`, 0.1 pC in 20 ps).
- After the kick the tank's amplitude settles over ~10-20 ns: on the long reference runs (settled start) the
  10-20 ns window reads -1.2 to -8.2 ppm from the reference at five of six codes, the 20-30 ns window within
  0.5 ppm (`long/study.json`, ref_rows). The settled run skips 18 ns and measures 10 ns.
- `echo $&f` prints 6 significant digits: today's bench reports the frequency in 10 kHz steps (~4 ppm at
  2.4 GHz). The settling decks print MHz and the Hz remainder apart (`settle.echo_precise`).
- A zero crossing interpolated linearly between 2 ps points carries an error that changes as the time grid slides
  along the wave. The settling decks fit a line through all crossings of a window (`settle.window_meas`) rather than
  take the first and the last; 10 ns windows at 2 ps still scatter by table 1's "ref spread" (up to -8.3 / +4.8
  ppm around the mean of 27 windows), 5 ns windows by about +-5 ppm (table 4's runs).
- At ngspice's default tolerances a floating node leaks numerically (a few µV/ns on a settled start, more at 1 ps
  than at 2 ps: the Newton tolerance per step; seen while building this, not a reported figure; run not recorded). With
  `.options reltol=1e-4` the long references' node means hold to 0.01 mV over 300 ns (table 1's runs,
  ref_level_drift_mv in `long/study.json`). The 29 ns runs of the method keep the default; the long references
  and the code-change decks use reltol 1e-4.
- At tt the settled level is set by ngspice's `gmin` (1e-12 S across every junction, in .tran as in .op): with
  gmin 1e-15 the balance puts it 165-174 mV higher (table 5). At ss 125 C the junctions leak more and gmin moves it
  2-3 mV. So at tt the deck's settled frequency is the simulator's; silicon's floating nodes would climb further
  (~+0.06 ppm/mV per node) and for longer. This is a property of the bias scheme, not of the method.

## The method and its error against a long run (table 1)

`settle.settled_frequency(v, corner, netlist, spiral, name, code, out_dir)`:
1. run A: 6 ns with every OFF node started at vdd (current-pulse kick), one OFF cell's x, y and vd captured;
2. the DC balance on A's swing: levels L_x, L_y;
3. run B: every OFF x node started at L_x, y at L_y (less the offset between A's start and the mean A ran at),
   18 ns skipped, 10 ns measured (frequency, amplitude, current, node means over whole periods), captured;
4. the balance on B's swing; if B's means sat more than 0.5 mV from those levels, run C from them (at most D).
Cost: 54-82 s CPU per code, of it 40-63 s in the .tran runs, the rest the balances (mostly model loading);
2 runs at one code, 3 at five (table 1; `long/study.json` method.cpu, cpu_tran).

The reference ("long ref"): a 300 ns .tran started at the method's final .ic (reltol 1e-4), 10 ns windows, the mean
of the windows from 30 ns. Its node means hold to +-0.01 mV over 300 ns: the levels are a fixed point of the .tran.

Table 1 (`python -m digitunebank.benches.settle dco2g4 --part long`, `--report`; committed in `9fd6c84`, 2026-12-17):

| corner | coarse | OFF nodes | settled f (long ref) GHz | ref spread ppm | method ppm | method runs, CPU s | today ppm, CPU s | .op start: 60-80 ns ppm | 290-300 ns ppm | drift at 300 ns ppm/ns | levels x / y V | creep mV/doubling | exp fit: asymptote V, tau ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27_1v80 | 0 | 72 | 2.653807 | -5.2..+4.8 | -1.5 | 2, 54 | -1476.1, 36 | -1224.3 | -970.5 | 0.65 | 1.8132 / 1.8088 | 25.7 | 1.613, 101 |
| tt_27_1v80 | 4 | 40 | 2.402056 | -1.7..+0.9 | -1.7 | 3, 82 | -785.4, 36 | -638.1 | -509.3 | 0.21 | 1.7710 / 1.7622 | 23.6 | 1.570, 108 |
| tt_27_1v80 | 8 | 8 | 2.205295 | -1.4..+2.9 | -0.5 | 3, 77 | -152.1, 44 | -115.5 | -93.8 | 0.05 | 1.7218 / 1.7116 | 20.0 | 1.524, 124 |
| ss_125_1v62 | 0 | 72 | 2.651828 | -3.6..+2.9 | -2.9 | 3, 62 | -1850.7, 37 | -1405.8 | -999.1 | 0.82 | 1.5656 / 1.5379 | 29.7 | 1.402, 103 |
| ss_125_1v62 | 4 | 40 | 2.398892 | -1.5..+1.5 | -1.3 | 3, 63 | -946.9, 36 | -725.0 | -523.6 | 0.35 | 1.5170 / 1.4858 | 26.5 | 1.355, 113 |
| ss_125_1v62 | 8 | 8 | 2.199868 | -8.3..+3.5 | -0.3 | 3, 69 | -172.0, 40 | -128.1 | -95.4 | 0.11 | 1.4606 / 1.4290 | 21.3 | 1.307, 136 |

Columns: today = the bench's figure against the settled one; ".op start" = a 300 ns run of the bench's deck
(2 ps, corrected) from the operating point, its 60-80 ns and 290-300 ns windows against the settled one and its drift
at 300 ns; creep = the OFF nodes' mean, fit a + b ln t over 20-300 ns (b ln 2 per doubling); exp fit = the best
single exponential c + d exp(-t/tau) over the same windows (its asymptote c is what an Aitken-style
extrapolation would start the nodes at).

Approaches and their figures against the long reference (tt, coarse 0 / 4 / 8; CPU per code):
- today's window: -1476 / -785 / -152 ppm (ss 125 C: -1851 / -947 / -172), 36-44 s;
- simulate to settle from the operating point: -970 / -509 / -94 ppm (ss: -999 / -524 / -95) after 300 ns, ~250 s
  CPU (~7x), still moving; the creep is logarithmic, so each doubling of simulated time buys ~25 mV, ~110 ppm at
  coarse 0;
- start at an exponential fit's asymptote (the issue's Aitken idea; needs the 300 ns too): 0.14-0.20 V short;
- start at the DC-balance levels (the method): -0.3 to -2.9 ppm at 54-82 s CPU (2-3 short runs; 1.5-2.3x today's
  deck). The remaining -1..-3 ppm is within the reference's own window scatter.

## The settled start in the benches (issue 15 item 2, 2026-12-17)

`benches/freq.run_codes(..., settled=True)` and the views sweep (`views/sweep.run_sweep`, when
`benches/method.SIGNOFF.settled` is on) start every code that has an OFF cell settled (`benches/settle.settled_codes`);
a code with every cell ON has nothing floating and runs the deck from the operating point. **It is built and tested,
but not the benches' default yet** (`SIGNOFF.settled = False`, the unmet row `check_frequency_settled_tt_c0` stays):
see "Switched on in two makes" below. Per batch of codes (one corner, one netlist), in stages:

1. **Swing run** per code: 8 ns at 4 ps (the trapezoid keeps an LC's amplitude at any step; its error is in the
   phase), every OFF x and y started at vdd, the tank kicked by a current pulse sized for 1 V; one OFF cell's x, y and
   vd captured over its last period. At 5 ns the swing still sat ~1 mV of level high: the amplitude falls ~0.3 %
   from 4 to 12 ns (run not recorded; committed in `931631a`, 2026-12-17). A swing run that dies away (amplitude < 50 mV: the extracted tile at tail codes 0 and 2) means
   the code does not oscillate; it runs the bench's own deck from the operating point, which records it so.
2. **DC balance** of every capture (`balance_many`: one deck per four captures, the models read once per deck): the
   level where the cycle-averaged conduction current into x (into y) is zero, x and y each around their own
   centre (they settle 20-30 mV apart at ss 125 °C). Where the levels lie so far from the swing run's start that the
   frequency run would miss them by more than 5 ppm (`K_SWING` 0.04 of the distance, measured 0.017-0.041: run not recorded, committed in `931631a`), a
   second swing run from there.
3. **Frequency run**: the sign-off deck (`benches/freq.freq_deck`, same window, step and correction), every OFF x
   and y started at its level less the swing run's offset between its start and its mean, the tank kicked by a
   current pulse sized to the swing run's amplitude; it prints the probe cell's x and y means over its measured
   periods and captures its own swing.
4. **Check**: the balance of that swing; the run is taken as settled when 2 x (OFF cells) x S_NODE x (the largest
   distance of x or y from its level) <= 5 ppm (`converged`, gate "settle: node levels converged"; S_NODE 0.1
   ppm/mV per node, an upper bound of the measured 0.065-0.10: 0.065 is table 3's, the 0.10 run not recorded), else it runs again from there (at most 3 runs; a
   code that does not converge is an error, not a figure).

Extracted blocks: Magic names the switch nodes by position, so `settle.floating_nodes` finds the cells by
connectivity: after the parasitic resistors are merged into nets, a unit MIM with one plate on the tank's p (n)
side has its other plate on an x (y) node, and the nfet between an x and a y net is the switch, its gate the cell's
bit (every sub-node of a net is started; `tests/cases/extracted_bank.spice` holds the rules). The balance uses the
schematic cell still defined in the bench's netlist: it is DC, where the extraction's R and C do not enter; the
swing is the extracted tile's own, 0.40 V at x against 0.51 V pre-layout (tt, coarse 0: the layout adds C at the
node), and the levels sit ~100 mV lower (1.706 against 1.813 V; both from table 6).

Where it would not run, and why (the plan for switching it on):
- the step-DNL sweeps of `check`, `check --post-layout` and the planted fault (`check.DNL_SETTLED = False`): a step's
  DNL is a ratio of neighbouring steps. Measured by `make` with the sweeps settled (`8dd0a2a`) and from the
  operating point (`e2046c6`): the worst step DNL moved 0.0015 LSB at ff −40 °C pre-layout (0.01956 / 0.01803),
  ≤ 0.0003 LSB post-layout (tt, ss 125 °C, ff −40 °C); pre-layout the rows are held at the worse of nominal and
  the MC worst (the MC keeps the operating point). Settling them made `check` and `check --post-layout` 4.7x slower (2272 / 2323 s,
  against 478 / 535 s in the make of `49b605a`). The gate "settle: step DNL start" holds the two starts within
  0.002 LSB (about the mismatch σ, 1.3 % of the limit) on the short check's codes at tt in every test run. Since
  issue 40 those are every coarse code (they were coarse 2..7). The step from coarse 0 to 1 is the closest: without
  the kit's ngspice init and with the bias at 3.35 µm it read −0.02399 LSB settled and −0.02181 LSB from the
  operating point, 0.00217 LSB apart, and the gate failed (`DTB_JOBS=2 pytest tests/test_settle.py` of `3525b48`,
  2026-12-18); with the kit's init and the bias at 3.50 µm (issues 39 and 37) it reads −0.03167 settled and
  −0.02975 from the operating point, 0.00192 LSB apart, inside the gate (the other steps ≤ 0.0011 LSB; the test's
  own sweep, `benches/freq.run_codes` at tt with the error model and mixing, both starts, of `dd2877d`,
  2026-12-18). The margin is thin: a later change that moves it past 0.002 LSB fails the gate, and then either the
  sweeps start settled (`check.DNL_SETTLED = True`, the cost above) or the miss is listed in `spec/unmet.yaml`;
- the Monte Carlo (docs/mc.md: its session changes codes by `alter`, and a netlist's `.ic` cannot follow the code);
- the start-up bench (it starts from rest on purpose).

A measurement found on the way: ngspice's `meas` keeps 7 significant digits of its result, so crossing times near
1.5e-8 s moved in 10 fs steps and a 12-period frequency in ~2 ppm steps (runs whose nodes sat 0.4 mV apart read the
same figure to 1 Hz; run not recorded, committed in `931631a`, 2026-12-17). The frequency decks now measure crossings from the window's start (`method.origin_lines`:
1 fs steps, 0.2 ppm), and the settling decks' windows from their own start.

### Against long runs (table 6; `python -m digitunebank.benches.settle dco2g4 --part signoff --part post`, `--report`; committed in `73b771b`, 2026-12-17)

Settled start, pre-layout, the check's bench (benches/freq.run_codes) vs the long runs of tests/cases/settle_reference.yaml:

| corner | coarse | settled f GHz | vs long run ppm | swing + frequency runs | CPU s | from the .op: ppm, CPU s | levels x / y V | swing at x / y V |
|---|---|---|---|---|---|---|---|---|
| tt_27_1v80 | 0 | 2.6537893 | -6.7 | 1 + 1 | 48 | -1445.6, 29 | 1.8134 / 1.8092 | 0.506 / 0.503 |
| tt_27_1v80 | 4 | 2.4020467 | -4.1 | 2 + 1 | 68 | -761.8, 27 | 1.7713 / 1.7626 | 0.456 / 0.448 |
| tt_27_1v80 | 8 | 2.2052938 | -0.7 | 1 + 1 | 47 | -135.4, 27 | 1.7222 / 1.7122 | 0.405 / 0.395 |
| ss_125_1v62 | 0 | 2.6518058 | -8.3 | 2 + 1 | 59 | -1820.7, 27 | 1.5657 / 1.5380 | 0.436 / 0.432 |
| ss_125_1v62 | 4 | 2.3988835 | -3.4 | 2 + 1 | 61 | -923.0, 25 | 1.5170 / 1.4858 | 0.385 / 0.376 |
| ss_125_1v62 | 8 | 2.1998709 | +1.1 | 2 + 1 | 58 | -154.3, 29 | 1.4607 / 1.4290 | 0.333 / 0.323 |

Settled start, extracted tile (pex), the post-layout check's bench vs its own long run:

| corner | coarse | settled f GHz | vs long run ppm | swing + frequency runs | CPU s | from the .op: ppm, CPU s | levels x / y V | swing at x / y V |
|---|---|---|---|---|---|---|---|---|
| tt_27_1v80 | 0 | 2.6178658 | -32.7 | 2 + 2 | 236 | -1291.2, 71 | 1.7059 / 1.7064 | 0.395 / 0.395 |
| tt_27_1v80 | 4 | 2.4135982 | -21.0 | 2 + 1 | 146 | -623.7, 57 | 1.6748 / 1.6742 | 0.355 / 0.354 |

Pre-layout the bench with the settled start lands within −8.3..+1.1 ppm of the 300 ns runs of
`tests/cases/settle_reference.yaml` (gate 20 ppm), from the operating point −135..−1821 ppm. On the extracted tile
the long run from the method's levels is flat (window spread ±1.4 ppm, node mean −0.05 mV over 30-300 ns: the
levels are right), yet the bench's window (8 ns after the kick) reads **−33 / −21 ppm** below it: the extracted
tile's amplitude still moves after the kick longer than the schematic's. That misses the 20 ppm limit (`settle.AGREE_PPM`, the limit of the unmet row `check_frequency_settled_tt_c0`);
the settled start on extracted decks needs a later window (the study's 18 ns skip) before it can be the default.
CPU per code is the settled start's swing runs, balances and frequency runs summed (1.7-2.5x the deck from the
operating point pre-layout, 2.6-3.3x extracted; DTB_JOBS=3 beside a test run).

### Switched on in two makes, then off again

Both `make`s in fresh clones on 8 cores (2026-12-17; job wall time, stages in seconds):

| make of | start | wall | mc | check | drc | check --post-layout | settling | views |
|---|---|---|---|---|---|---|---|---|
| `49b605a` (README) | operating point | 1586 | 804 | 478 | 544 | 535 | - | 249 PASS |
| `8dd0a2a` | settled, DNL sweeps too | 4753 | 1076 | 2272 | 709 | 2323 | 1302 | 1367 FAIL |
| `e2046c6` | settled, DNL sweeps from the .op | 3471 | 1065 | 1160 | 695 | 1262 | 1268 | 1146 FAIL |

- `8dd0a2a`'s views failed on the extracted tile at tail codes 0 and 2, which do not oscillate: the swing run died
  away and the frequency run had no crossings, so no supply current for the model's table. Fixed in `e2046c6`:
  such a code runs the bench's own deck from the operating point (`AMP_DEAD` 50 mV).
- `e2046c6`'s views failed the model agreement: 694 ppm at the all-on code and 558 ppm at an off-line code
  (limit 500 ppm). The post-layout model's coarse table comes from the post-layout check's step-DNL sweep (now from
  the operating point), its medium and tail lines from the views' own sweep (settled): the model mixed the two
  starts. Both checks and the settling stage passed.
- With the settled start, the figures moved as table 2 foretold (`make` of `e2046c6`, build/dco2g4/check*/measured.json,
  against the committed datasheet of `49b605a`): centre frequency 2.406 → 2.40792 GHz pre-layout, 2.409 → 2.41114 GHz
  post-layout; tuning range at tt 20.28 → 20.42 % pre-layout, 17.02 → 17.15 % post-layout; no verdict changed (64
  PASS of 64).
- Settling after a coarse code change (stage `settling`, `digitunebank settling dco2g4`, tt, tail 31, in one of
  the two makes above; which one is not recorded): coarse 4 → 3 (cells switched OFF) 310 µs
  to within 10 ppm, coarse 4 → 5 (cells switched ON) 226 µs; the node model's final value +7.2 / −2.4 ppm from the
  settled frequency of the new code.

What switching it on takes: the views sweep measures its own settled coarse line (instead of the post-layout
check's step-DNL rows), the model agreement compares settled rows only, and one full `make` regenerates the .va
and the datasheet; the cost (the `make` of `e2046c6` took 2.2x the wall time of `49b605a`'s) is the next thing to cut: a code's
swing runs and balances are extra .tran and DC runs beside its frequency run (`make bench` prints the settled
start's CPU against the deck's); starting from a neighbouring code's levels, or from a per-corner table of the
balance against the swing, would spare most of them.

## How the short check's figures move (table 2)

The short check's band-end codes (coarse 0 / all on, tail 31, plain netlist) and step-DNL codes (coarse 2-7, bit
mixing and the gradient model), at tt and ss 125 C, today's bench vs the method:

Table 2 (`python -m digitunebank.benches.settle dco2g4 --part check`, `--report`; committed in `9fd6c84`, 2026-12-17):

| corner | figure | today | settled | moved |
|---|---|---|---|---|
| ss_125_1v62 | top of band (all off) GHz | 2.646920 | 2.651820 | +1851 ppm |
| ss_125_1v62 | bottom (all on) GHz | 2.156630 | 2.156666 | +16 ppm |
| ss_125_1v62 | centre GHz | 2.401775 | 2.404243 | +1027 ppm |
| ss_125_1v62 | tuning range % | 20.4137 | 20.5950 | +0.1814 points |
| ss_125_1v62 | step DNL worst (LSB) | -0.0258 | -0.0268 | -0.0011 |
| ss_125_1v62 | step DNL per step | -0.0258 -0.0129 +0.0031 +0.0134 +0.0221 | -0.0268 -0.0132 +0.0034 +0.0140 +0.0227 | |
| ss_125_1v62 | monotonic | True | True | |
| ss_125_1v62 | core current mA | 2.4656 | 2.4623 | -0.136 % |
| ss_125_1v62 | amplitude top / bottom V | 1.0549 / 0.7631 | 1.0605 / 0.7628 | +0.53 / -0.05 % |
| ss_125_1v62 | CPU s (8 codes) | 276 | 464 | x1.68 |
| tt_27_1v80 | top of band (all off) GHz | 2.649890 | 2.653803 | +1477 ppm |
| tt_27_1v80 | bottom (all on) GHz | 2.162020 | 2.162052 | +15 ppm |
| tt_27_1v80 | centre GHz | 2.405955 | 2.407927 | +820 ppm |
| tt_27_1v80 | tuning range % | 20.2776 | 20.4222 | +0.1446 points |
| tt_27_1v80 | step DNL worst (LSB) | +0.0226 | +0.0232 | +0.0005 |
| tt_27_1v80 | step DNL per step | -0.0209 -0.0148 +0.0020 +0.0110 +0.0226 | -0.0219 -0.0150 +0.0022 +0.0116 +0.0232 | |
| tt_27_1v80 | monotonic | True | True | |
| tt_27_1v80 | core current mA | 2.9566 | 2.9534 | -0.108 % |
| tt_27_1v80 | amplitude top / bottom V | 1.2236 / 0.9250 | 1.2284 / 0.9247 | +0.39 / -0.03 % |
| tt_27_1v80 | CPU s (8 codes) | 286 | 469 | x1.64 |

Reading it: the top of the band (coarse 0, 72 floating nodes) moves +1477 ppm (tt, +3.9 MHz) and +1851 ppm
(ss 125 C); the bottom (every cell ON: nothing floats) moves +15/+16 ppm, which is the trapezoid correction alone
(today's 1 ps deck is uncorrected and trapezoid at 1 ps reads ~15-23 ppm low at 2.4 GHz: issue 15's figure, its
run not recorded here), the same
share sits in every frequency figure. Centre +820 ppm at tt (2.40596 -> 2.40793 GHz, limit 2.328-2.472), tuning range +0.14 points (tt) and
+0.18 (ss 125 C), step DNL worst +0.0005 / -0.0011 LSB (limit 0.15; every step's DNL grows by 1-10 % of itself
in the same direction), monotonic both ways,
core current -0.11 / -0.14 % (averaged over whole periods from 18 ns instead of over 8-21 ns, which holds the
kick's amplitude transient), amplitude at the top +0.4 / +0.5 % (settled OFF cells load the tank less). No spec
row changes verdict. CPU for the 8 codes: 1.64x / 1.68x today's.

## Settling after a code change (table 3, 4)

`benches/code_step.py`: settled at coarse 4 (tt, tail 31), at 30 ns the four bit lines of one coarse unit switch
(ideal PWL, 10 ps edge): down to coarse 3 (cells switched OFF, frequency up) or up to coarse 5 (cells switched ON,
frequency down). 300 ns simulated (2 ps, reltol 1e-4), 5 ns windows; final value = `settled_frequency` of the new
code. What settles when:
- the switch and the tank's amplitude: within 5-10 ns (the 30-35 ns window holds the switch, 35-40 ns is already
  at the value the floating nodes hold it to);
- cells switched OFF: their nodes start at ~0 V, the bias nfet lifts them to ~1.4 V within 5 ns, then the
  logarithmic creep to their level: the frequency approaches from below;
- cells that stay OFF: the new code's amplitude moves their level (a few mV; down when cells switch ON); they
  follow through the pA the node leaks (C / |dI/dX| at the level: hundreds of µs at tt, table 4).
Neither finishes within a .tran; beyond 300 ns the frequency is the node model (`code_step.node_model`):
dX/dt = I(X)/C per node group with I from the new code's DC balance and C and the per-node sensitivity fitted on
this deck's own switched-OFF nodes (the up step borrows the down step's fit), anchored on the deck's last window.
Its extrapolated final value agrees with the method's independent final value to the "model final" column.

Table 3 (`python -m digitunebank.benches.settle dco2g4 --part step`, `--report`; committed in `9fd6c84`, 2026-12-17):

| step | f before -> final (method) GHz | step ppm | 30-35 ns / 35-40 ns ppm | at 300 ns ppm | within 10 ppm (.tran) | within 10 ppm (with node model) | model final vs method ppm | node C fF, ppm/mV per node |
|---|---|---|---|---|---|---|---|---|
| tt_27_1v80 coarse 4 -> 3 | 2.402052 -> 2.458671 | +23571 | +292.3 / -183.4 | -139.0 | not within the deck | 306 us | -2.6 | 26.6, 0.0651 |
| tt_27_1v80 coarse 4 -> 5 | 2.402052 -> 2.348767 | -22183 | +524.7 / +23.6 | +18.9 | not within the deck | 222 us | -6.2 | 26.6, 0.0651 |

Table 4, the same run with the node model beyond 300 ns (offset from the method's final value):

tt_27_1v80 coarse 4 -> 3, offset from the final value (ppm) at: 0.3 us -139.0, 0.306 us -138.6, 0.34 us -136.5, 0.55 us -127.2, 1.88 us -105.6, 10.3 us -77.2, 63.3 us -43.7, 398 us -8.8, 2.51e+03 us -2.6, 1.58e+04 us -2.6, 1e+05 us -2.6
tt_27_1v80 coarse 4 -> 5, offset from the final value (ppm) at: 0.3 us +18.9, 0.306 us +18.9, 0.34 us +18.9, 0.55 us +18.8, 1.88 us +18.7, 10.3 us +17.9, 63.3 us +13.3, 398 us -1.6, 2.51e+03 us -6.2, 1.58e+04 us -6.2, 1e+05 us -6.2

Reading it: the coarse step (~2.3 %) is done within the 5 ns window that holds the switch (35-40 ns already at
-183 ppm / +24 ppm). Down (cells switched OFF): the four new OFF cells' nodes are at 1.39-1.40 V 5 ns after the
switch, 1.57 V at 300 ns and still climbing to their level (1.782 / 1.774 V at coarse 3; the cells that stay OFF
must rise 11-12 mV to it too): the frequency comes up from -183 ppm to -139
ppm within the .tran and needs ~0.3 ms (node model) to come within 10 ppm. Up (cells switched ON): the OFF nodes
that stay see a 3 % smaller amplitude, their level drops 12 mV (1.771 / 1.762 -> 1.759 / 1.750 V), and they
discharge only through the pA the node leaks: +24 ppm right after the switch, ~0.22 ms to 10 ppm. The model's final value agrees with the method's
independent one to -2.6 / -6.2 ppm, about the scatter of a single 5 ns window at 2 ps (+-5 ppm) that anchors it.

For a PLL designer: the coarse step itself is done in a few ns; the last ~25-200 ppm (tt) take 0.2-0.3 ms to come
within 10 ppm, longer in silicon (gmin, above). A loop that re-locks after a coarse step sees a slow frequency
drift of that size. Biasing the OFF nodes to a defined level would remove it (tried with resistors, last section).
`make` runs this part as the stage `settling` (`digitunebank settling dco2g4`) and the datasheet generator writes
its section; the committed datasheet's (the `make` of `7e94b88`, 2026-12-17) gives 310 µs (coarse 4 → 3) and 226 µs
(4 → 5) to come within 10 ppm.

## gmin (table 5)

Table 5 (`python -m digitunebank.benches.settle dco2g4 --part gmin`, `--report`; committed in `9fd6c84`,
2026-12-17): the balance of the coarse-0 swing again with `.options gmin=1e-15`.

| corner (coarse 0) | levels x / y at gmin 1e-12 V | at gmin 1e-15 V | shift mV |
|---|---|---|---|
| tt_27_1v80 | 1.8132 / 1.8088 | 1.9873 / 1.9735 | +174 / +165 |
| ss_125_1v62 | 1.5656 / 1.5379 | 1.5685 / 1.5395 | +3 / +2 |

At tt the node's leak at the top of its swing is mostly ngspice's gmin (1e-12 S per junction, ~4 pA at 2 V): with
it 1000x smaller the level rises 165-174 mV, i.e. ~+750 ppm more at coarse 0 (72 x 0.065 ppm/mV x ~170 mV), reached
more slowly still. At ss 125 C the model's own junction and off-state leakage dominate (+2-3 mV).

## A defined OFF level by bias resistors: tried, not adopted (2026-12-17)

The design fix this study points to (hold each OFF switch node at a defined level) was built and measured on a
branch kept in the history: commit `6613750` (the cell and its layout), `9e63815` (this study redone for it),
merged as `6145450`; `git checkout 6145450` reproduces every figure below with the command named beside it.

What was built: in each medium cell a bias resistor from x and from y to bb (`res_xhigh_po_0p35`, three 10 µm
segments in series, ~240 kΩ at tt; τ = R·C_node ≈ 6-7 ns), drawn under the MIM in the cell's free band (cell
size unchanged, 14.53 × 18.09 µm). Magic and KLayout DRC clean and LVS clean for the cell
(`digitunebank drc|lvs dco2g4 --cell medium`); the whole tile DRC clean with fill and density (stage `drc` of
`digitunebank signoff dco2g4`); the tile's LVS and extraction were not reached (below).

What it did (all pre-layout, tt unless named):
- The frequency is settled from the operating point: the check's bench read within −4.4..+1.1 ppm (tt) and
  −2.2..+0.9 ppm (ss 125 °C) of a 60 ns run at coarse 0/4/8 (`python -m digitunebank.benches.settle dco2g4
  --study` at `6145450`), against −152..−1851 ppm for the floating nodes (table 1 above).
- After a coarse step (coarse 4 → 3 / 4 → 5) the frequency was within 10 ppm of the new code's figure after 25 /
  10 ns (`python -m digitunebank.benches.code_step dco2g4` at `6145450`), against 0.2-0.3 ms (table 3 above).

Why it is not adopted:
- **Simulation cost.** The kit's poly resistor model (`sky130_fd_pr__res_xhigh_po__base`) is a pair of behavioural
  resistors whose value is an expression of the voltage across them (`abs()`, `exp()` voltage coefficients) plus
  two capacitors, and the bank as drawn has 216 such devices (36 cells, 2 nodes, 3 segments). The pre-layout
  frequency deck of `digitunebank check` (tt, coarse 0, sign-off method, the deck
  `benches/freq.freq_deck` writes), run alone with `ngspice -b` under `/usr/bin/time`, three decks at once on a
  loaded machine: 41.9 s user CPU without the resistors, 355.9 s with the three segments per node as drawn:
  8.5x. Every deck of every stage (check, Monte Carlo, views, post-layout) would pay it: the Monte
  Carlo stage of `signoff` had not finished after 90 min (8 cores, shared with this study's own runs), against
  804 s before (stage `mc` of the `make` of `49b605a`). That undoes issue 15's 2-4x.
- **OFF-state Q.** A resistor body is a distributed RC line that the OFF node's ~0.5 V swing drives (ωRC ≈ 13 at
  2.4 GHz): the cell's Q_off fell from 747 to 15 (`digitunebank analyze dco2g4`: Con 9.92 fF, Coff 1.85 → 1.90 fF),
  the band-top amplitude from 1.223 to 1.183 V (−3.2 %; same deck as above). A longer resistor does not help (the
  line's input conductance tends to a limit set by width and sheet resistance, not length); a shorter one loses
  more. The hand start-up margin (all cells ON, where the resistors carry no swing) did not move: 3.06 at ss 125 °C
  (`digitunebank analyze dco2g4` at `6145450`).
- Pull-up pfets, the other defined-level device, were the first try at milestone 1 (Q_off 1.3-10,
  `docs/milestone1.md`): their channel is the same lossy RC line, with far more C per ohm.

So the floating nodes stay; the benches start them at their settled levels instead (section "The settled start in
the benches").
