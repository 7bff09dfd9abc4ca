# Monte Carlo (issue 4): mismatch statistics of the coarse step DNL and the tail DAC

Command: `digitunebank mc dco2g4 --runs 40 --seed S` (writes `build/dco2g4/mc/mc.json`, histograms `hist_*.png`
and per-code envelopes `env_*.png`; prints the statistics table). `python -m digitunebank.mc --show` prints the
table of the last run again; `python -m digitunebank.mc --tran-all --runs N --seed S` is the comparison at every code
(below, written to `build/dco2g4/mc/validate/`). The check (`digitunebank check`) holds the rows coarse_step_dnl
(bit mixing), tail_dac_dnl and tail_dac_inl at the worse of |nominal| and the MC worst at every corner it measures
them at (check.hold_at_mc). The full check reads `build/dco2g4/mc/mc.json`; the MC's default corners are the three
the rows are held at (tt_27_1v80, ss_125_1v62, ff_m40_1v98; the third added in this form and first run in the
fresh-clone `make` of `7e94b88`, 2026-12-17, stage `mc` 2066 s: datasheet). A row fails at a corner, with the reason under
its line, when mc.json is absent or does not read, is of another variant, measured other netlists than the check's
bench ran (mc.json records the sha256 of each netlist it measured), or lacks that corner's runs. mc.json is written
only when every part of the run ran (aside, then renamed). The short check (`check --short`) runs its own short MC
(3 draws, seed 1, .tran at every coarse code of every draw at the three corners the short check holds the step DNL
at, tt, ss 125 °C and ff −40 °C, the tail DAC at its three corners: `check.short_mc_corners`, `check.short_mc_codes`)
into `build/dco2g4/check/mc` and holds the rows at that. Before issue 40 it ran the step DNL at tt only, at the three
middle coarse codes.

## What is drawn
The kit's `<process>_mm` sections of the combined library (nfet_01v8, cap_mim_m3_1, res_xhigh_po carry
per-instance mismatch; the combined MIM model is area-only). Draw r of a job with seed S is `setseed 1000*S + r`
then `reset`, in ngspice sessions of 8 draws (models read once per session); sessions run in parallel
(`DTB_JOBS`, one OpenMP thread per ngspice). A draw depends only on its own setseed: the short test re-runs a
job with one session per draw and gets identical numbers. The tuning bank carries the pre-layout gradient model
(as the check's step-DNL bench); without it the two bank flavours are the same circuit and "with/without bit
mixing" would differ only by noise. So the MC is systematic gradient + random mismatch.

## Why the anchored small-signal method did not track a draw, and what fixed it
Runs of this section: the MC's development runs (`python -m digitunebank.mc`, tt), committed in `79fd27d`
(2026-12-16), on the tank of then (before the re-centring); the exact commands are not recorded.
Measured (tt, bit mixing, coarse 0, 20 ns .tran): a draw with the tail DAC 2.5 % low (idd 2.88 vs 2.95 mA)
oscillates 20 mV smaller and 2.5 MHz higher than nominal, while its small-signal resonance moves 0.1 MHz. The
.tran frequency depends on the amplitude (switch junctions and pair under a ~1.1 V swing), most at the codes
with many cells OFF (-36 kHz/µA of tail current at coarse 0, ~0 at coarse 6-7, tt); the small-signal resonance at
the operating point does not see the amplitude. The draw was the same in both runs (same session, same
`reset`); it is the physics of the draw that the small-signal method misses, not a seed mix-up.

Method now (per corner and bank flavour):
- nominal reference (plain section): per coarse code k the gap r(k) = f_tran - f_ss at tail code 31, and the
  gap at tail codes 30 and 29; with the tail current I_tail at the operating point (the pair's drain currents:
  the supply current does not move, the DAC steers unused units to vdd) this gives r(k, dI) - r(k) = s1 dI +
  s2 dI^2;
- per draw, one session after the same `setseed` + `reset`: small-signal resonance and I_tail at every code,
  .tran at coarse 0, 8 and 4: f_est(k) = f_ss(k) + r(k) + s1(k) dI + s2(k) dI^2;
- checks printed per draw, the run fails beyond either: tracking max |f_est - f_tran| over the three .tran codes
  <= 1 MHz; anchor agreement: f_est mapped linearly in 1/f^2 through the draw's .tran at coarse 0 and 8, then
  |f_map - f_tran| at coarse 4 <= 0.5 MHz (1 % of a ~50 MHz coarse step). Without the current term the
  tracking error was 2.3-3.1 MHz on two of four tt draws: such a run fails.
- .tran: benches/freq's deck from the operating point, benches/method.MC: 2 ps max step with the trapezoid's phase
  error corrected in the deck (f = tan(pi f_raw h) / (pi h); the raw figure is printed too), KLU, only v(outp) and
  v(outn) saved; 4 ns skipped, 3 ns measured (the check, benches/method.SIGNOFF: the same step, correction and
  solver, the middle 12 periods of its 8 + 12 ns window). At this setting the nominal tt step DNL differs from the
  check's by up to ~0.005 LSB (x-nodes of the OFF cells still drift slowly); the MC worst is compared with the
  check's nominal, both are printed.
- The correction and KLU (issue 15) leave the MC's figures as they were: the same short job before and after
  (3 draws, seed 7, tt, bit mixing, coarse 0-8, no tail DAC; `run_mc(v, runs=3, seed=7, corners=("tt_27_1v80",),
  flavours=(True,), tail=False)`) moved the nominal .tran by +64..+92 ppm (the 2 ps phase error taken out), every
  draw's step DNL by <= 1e-5 LSB (worst 0.04036 -> 0.04035 LSB), tracking and anchor agreement not at all (17-252 /
  8-48 kHz both times); wall 280 s -> 288 s with one ngspice (KLU gains nothing pre-layout); committed in `25bec67`,
  2026-12-17. The results below were measured before the change.

## Every code by .tran in every draw (run on the tank before the re-centring; not repeated since)
`python -m digitunebank.mc dco2g4 --runs 4 --seed 9 --tran-all --no-tail` (both corners and flavours, 16 draws;
tank before the re-centring of commit dfb745c, c_fixed 0.43 pF; linear current term only; the current tank,
coil and quadratic current term have not had this comparison, so it shows the method on that tank only;
committed in `79fd27d`, 2026-12-16): max |step DNL of the
method - step DNL from .tran at every code| = 0.0006 LSB; tracking <= 118 kHz, anchor agreement <= 69 kHz.
Eight earlier draws (seeds 1000-1003, tt mix and ss_125 nomix) gave <= 0.0014 LSB with the current term and
<= 0.0034 LSB without it. The mismatch σ of the step DNL is ~0.002 LSB, so the DNL figure is set by the gradient
model; the method's error is well below σ.

## The start of the .tran: the operating point, not the settled start (issue 15)

The checks' frequency decks start from the operating point (`benches/method.SIGNOFF`, settled=False); the settled
start (the OFF cells' floating switch nodes at their settled levels, `benches/settle.settled_codes`,
docs/settling.md) is built but not their default (`spec/unmet.yaml`, row check_frequency_settled_tt_c0). The Monte
Carlo's .tran starts from the operating point too, and could not start settled as built: one session changes the
code by `alter` between its three .tran runs per draw, and a netlist's `.ic` cannot follow the code (a level forced
on a node that the code turns ON fights its bias nfet through the operating point). Its figures are step DNL (the
anchored small-signal method above) and the tail DAC, not frequencies: between the operating-point start and the
settled one the step DNL of the check's decks moved by at most 0.0011 LSB (docs/settling.md table 2, tt and ss
125 C; `python -m digitunebank.benches.settle dco2g4 --part check`, committed in 9fd6c84, 2026-12-17), about half
the mismatch σ (~0.002 LSB) and under 1 % of the 0.15 LSB limit. The check prints both its own nominal DNL and the
MC's nominal at the MC's setting (in the `[mc]` lines).

## Results (an earlier tank; the current design's MC figures are the datasheet's)
`digitunebank mc dco2g4 --runs 40 --seed 1` on the re-centred tank of then (c_fixed 0.05 pF + allowance MIM; the
current variant has c_fixed 0 and the 338 µm coil), quadratic current term, committed in `7ffcc9c` (2026-12-16); the
commit the run was made of is not recorded. The current design's 40-run figures (tt, ss 125 °C and ff −40 °C, the
`make` of `7e94b88`, 2026-12-17) are in the committed datasheet's *Monte Carlo* section. That earlier run: **1498 s wall (25 min)** with 4 parallel ngspice on 8 cores shared with other jobs (load average
~10); per draw and flavour 9 small-signal codes + 3 .tran codes; 20 sessions of 8 draws at 160-240 s each; tail
DAC 197 / 272 s for 40 draws (tt / ss_125).

```
figure                 corner            mean     sigma     worst   yield        limit  requirement
step DNL, bit mixing   tt_27_1v80     0.05137   0.00149   0.05406  100.0%    ±0.15 LSB  coarse step DNL <= ±0.25 LSB with bit mixing
step DNL, bit mixing   ss_125_1v62    0.04006   0.00291   0.04566  100.0%    ±0.15 LSB  coarse step DNL <= ±0.25 LSB with bit mixing
step DNL, no mixing    tt_27_1v80     0.06179   0.00133   0.06424  100.0%    ±0.15 LSB  coarse step DNL <= ±0.25 LSB with bit mixing
step DNL, no mixing    ss_125_1v62    0.05096   0.00273   0.05622  100.0%    ±0.15 LSB  coarse step DNL <= ±0.25 LSB with bit mixing
tail DAC DNL           tt_27_1v80     0.04085   0.02246   0.12203  100.0%     ±0.5 LSB  tail DAC DNL <= 0.5 LSB
tail DAC DNL           ss_125_1v62    0.03743   0.02092   0.11331  100.0%     ±0.5 LSB  tail DAC DNL <= 0.5 LSB
tail DAC INL           tt_27_1v80     0.02831   0.01359   0.07304  100.0%     ±1.0 LSB  (added) tail DAC INL
tail DAC INL           ss_125_1v62    0.02606   0.01255   0.06752  100.0%     ±1.0 LSB  (added) tail DAC INL
(statistics of max |value| over the codes of each run; worst: largest over runs; yield: runs inside the limit)
```
Agreement over the 40 draws (tolerances 1000 / 500 kHz): tracking <= 437 kHz and anchor agreement <= 248 kHz at
tt, <= 602 / 250 kHz at ss_125; every draw monotonic. The "no mixing" rows are judged against the bit-mixing
limit for information only.

Earlier complete job (same command, tank before the re-centring, linear current term only; committed in `79fd27d`,
2026-12-16): 1348 s wall; step DNL
worst 0.0545 / 0.0471 LSB with mixing (tt / ss_125), 0.0654 / 0.0573 without; anchor agreement up to 438 kHz at tt
for the draw with the largest tail-current error (+157 µA): the reason the current term is now quadratic.

Short form (`make test`, tests/test_mc.py: tt, 3 draws, coarse 3-5, bit mixing, tail DAC; same seed run twice,
once with one session per draw, gives identical numbers; another seed differs; `pytest tests/test_mc.py`, committed
in `7ffcc9c`, 2026-12-16): 172 s with `DTB_JOBS=2` at
moderate load, 419 s at load average ~10. The planted fault still failed the check then:
`digitunebank check dco2g4 --short --fault coarse_short_medium` (an option since removed: the fault is now the
patch tests/faults/coarse_short_medium.patch, applied to a copy by tests/test_faults.py) gave coarse_step_dnl
-0.2086 LSB at tt (FAIL, 21 passed, 1 failed). A patched copy has a build root of its own; its short check runs
its own short MC on the patched netlists.

A failing tail-DAC session no longer discards the DNL sessions' results (a run started 05:11 had lost 32 min
that way to a half-written netlist, since fixed by atomic netlist writes); the run still fails.
