# The spiral model's references (issue 14)

Command: `python -m digitunebank.analysis.coilref` (also `digitunebank coils dco2g4`). It prints the two tables
below; the block is its output verbatim (`tests/test_spiral.py::test_doc_shows_what_the_command_prints` fails when
the doc and the command disagree, and `test_report_prints_the_numbers_of_the_run` checks the printed numbers against
the run itself). It exits 1 when a field-solver verdict and `spec/unmet.yaml` disagree.

## What the model is held to, and what it is only compared with
1. **Held: the field solver.** FastHenry 3.0 (filament/PEEC) series L and R of two spirals drawn by the project's
   own layout generator (`tests/fixtures/spiral_fieldsolver.yaml`, run outside the project; source in
   `tests/fixtures/README.md`): g1 is the dco2g4 coil, g2 a 2-turn 12 µm coil. FastHenry has no substrate and no
   capacitance, so only the model's series L (`SpiralModel.L`, frequency-independent) and series R
   (`SpiralModel.R_at(f)`) are compared, never L_eff or Q. Each coil × frequency × {L, R} is one figure, id
   `spiral_fieldsolver_<coil>_<L|R>_<f>`, held through `digitunebank.unmet.hold` (`tests/test_spiral.py::test_field_solver`):
   a miss must have its row in `spec/unmet.yaml`.
   - **L within ±10 %**: the closed form (Mohan 1999) claims 2–3 % typical on the bare winding, and FastHenry also
     counts the two 12 µm leads and the crossover lanes the closed form leaves out. f ∝ L^−1/2, so 10 % in L is 5 %
     in frequency, less than half the coarse band (17–20 % wide, datasheet): a model inside it still puts 2.4 GHz inside the band.
   - **R within ±25 %**: the coil carries about three quarters to four fifths of the tank's loss (start-up table of
     `docs/milestone1.md`), so 25 % in R moves Rp and the start-up margin by at most ~20 %, less than the ~25 % the
     planted pair-at-half-width fault removes (gm 0.74–0.76×): within it the model's error stays smaller than the
     fault the start-up check must tell apart. FastHenry's own refinement error (< 0.35 % in R; the fixture's
     header, from the run outside the project) is far inside.
   - Gates `spiral: L vs field solver` and `spiral: R vs field solver` (`coilref.judge`, the function the comparison
     uses): a model error of the tolerance + 0.1 % (the resolution: the fixture carries 4–5 significant digits) fails,
     the tolerance − 0.1 % passes, model high and model low (`tests/test_spiral.py::test_[LR]_gate_*`).
2. **Reported, not held: the kit's coil models** (`sky130_fd_pr__ind_03_90`, `_05_125`, `_05_220`) on the geometry
   measured from the kit's own coil layouts (`tests/cases/kit_coils.yaml`). Those layouts are met3 windings with met2
   underpasses, while the kit models' series R, read as a sheet resistance over the drawn winding, is far below met3's:
   even the loss-free bound ωL/R_dc of a met3 winding of that geometry stays below the kit model's Q at 2.4 GHz. The
   kit models disagree with their own layouts, so they are no reference to meet; they were strict xfails before.

## Output
Run: `python -m digitunebank.analysis.coilref`, committed in `b73fda8` (2026-12-16); the block is held to the
command's output in every test run (`test_doc_shows_what_the_command_prints`): a run fails when the command prints
otherwise. The FastHenry columns are the fixture `tests/fixtures/spiral_fieldsolver.yaml`: FastHenry 3.0, run outside
the project on `layout/spiral.py` of commit `883c72f`, copied in 2026-12-16 (`tests/fixtures/README.md`).

```text
Field solver (held): series L and R, own model vs FastHenry 3.0 field solver, run outside the project, 2026-12-16
tolerances: L +-10 %, R +-25 % (digitunebank.analysis.coilref)

| coil | f | L model nH | L FastHenry nH | L error | L | R model ohm | R FastHenry ohm | R error | R |
|---|---|---|---|---|---|---|---|---|---|
| g1 | 1MHz | 6.285 | 6.0878 | +3.2 % | pass | 9.256 | 9.679 | -4.4 % | pass |
| g1 | 1GHz | 6.285 | 6.0848 | +3.3 % | pass | 10.395 | 9.795 | +6.1 % | pass |
| g1 | 2.4GHz | 6.285 | 6.0729 | +3.5 % | pass | 12.541 | 10.267 | +22.1 % | pass |
| g1 | 5GHz | 6.285 | 6.0460 | +4.0 % | pass | 20.346 | 11.482 | +77.2 % | miss (spec/unmet.yaml) |
| g2 | 1MHz | 2.285 | 2.1753 | +5.1 % | pass | 2.682 | 2.877 | -6.8 % | pass |
| g2 | 1GHz | 2.285 | 2.1673 | +5.4 % | pass | 3.470 | 2.999 | +15.7 % | pass |
| g2 | 2.4GHz | 2.285 | 2.1504 | +6.3 % | pass | 6.396 | 3.314 | +93.0 % | miss (spec/unmet.yaml) |
| g2 | 5GHz | 2.285 | 2.1326 | +7.2 % | pass | 18.579 | 3.820 | +386.4 % | miss (spec/unmet.yaml) |

g1: octagon n=3 w=6 s=3 dout=338um din=290um met5+met4, model R_dc 9.230 ohm, f_crit 1.74 GHz
g2: octagon n=2 w=12 s=3 dout=300um din=246um met5+met4, model R_dc 2.675 ohm, f_crit 0.73 GHz
the dco2g4 coil is g1

Kit coil models (reported, not held): own model vs the kit model on the kit layout's geometry; Z(a-b), ct floating, sub grounded

At 2.4 GHz:

| kit model | layout | L own nH | L kit nH | L own/kit | Q own | Q kit | Q own/kit |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__ind_03_90 | sky130_fd_pr__rf_test_coil1 | 1.649 | 1.540 | +7.1 % | 2.79 | 10.99 | -74.6 % |
| sky130_fd_pr__ind_05_125 | sky130_fd_pr__rf_test_coil2 | 7.110 | 6.690 | +6.3 % | 3.08 | 15.86 | -80.6 % |
| sky130_fd_pr__ind_05_220 | sky130_fd_pr__rf_test_coil3 | 16.148 | 18.306 | -11.8 % | 1.02 | 9.86 | -89.7 % |

Static (1 MHz for the kit model), loss-free bound omega L / R_dc at 2.4 GHz, self-resonance:

| kit model | L own nH | L kit nH | R_dc own ohm | R_dc kit ohm | kit R_dc as ohm/sq | metal ohm/sq | wL/R_dc own | wL/R_dc kit | f_srf own GHz | f_srf kit GHz | f0/f_srf kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__ind_03_90 | 1.633 | 1.521 | 7.321 | 2.058 | 0.0132 | 0.0470 | 3.36 | 11.14 | 23.61 | 21.96 | 0.11 |
| sky130_fd_pr__ind_05_125 | 6.060 | 5.786 | 15.185 | 3.549 | 0.0110 | 0.0470 | 6.02 | 24.59 | 6.43 | 6.52 | 0.37 |
| sky130_fd_pr__ind_05_220 | 10.998 | 9.915 | 18.225 | 4.138 | 0.0107 | 0.0470 | 9.10 | 36.13 | 3.13 | 3.53 | 0.68 |

Notes (tests/cases/kit_coils.yaml):
- sky130_fd_pr__ind_03_90 (octagon n=3 w=7.5 s=2.51 dout=145.04um din=90um met3): Q: the layout is met3 only, yet the kit model's series R at 1 MHz, read as a sheet resistance over the drawn winding, is far below met3's (tlef); with met3's sheet resistance even the loss-free bound omega L / R_dc stays below the kit model's Q at 2.4 GHz, so no met3 coil model can meet it
- sky130_fd_pr__ind_05_125 (octagon n=5 w=10 s=5 dout=265um din=125um met3): Q: the layout is met3 only, yet the kit model's series R at 1 MHz, read as a sheet resistance over the drawn winding, is far below met3's (tlef); with met3's sheet resistance even the loss-free bound omega L / R_dc stays below the kit model's Q at 2.4 GHz, so no met3 coil model can meet it
- sky130_fd_pr__ind_05_220 (octagon n=5 w=12.5 s=2.51 dout=365.08um din=220um met3): Q: the layout is met3 only, yet the kit model's series R at 1 MHz, read as a sheet resistance over the drawn winding, is far below met3's (tlef); with met3's sheet resistance even the loss-free bound omega L / R_dc stays below the kit model's Q at 2.4 GHz, so no met3 coil model can meet it; L: 2.4 GHz lies close to the kit model's self-resonance (column f0/f_srf), where Im Z / omega depends on R and C, not only on L: compare the static L columns
```

## What the numbers say
- L: the model is 3–7 % above the field solver on both coils at every frequency (within ±10 %).
- R: within ±25 % at 1 MHz and 1 GHz on both coils and at 2.4 GHz on the dco2g4 coil (g1, +22 %, close to the
  limit); it misses at 5 GHz on g1 and at 2.4 and 5 GHz on g2. At 1 MHz the model is a few % low (leads and
  crossovers are left out of its DC length); above that its R rises much faster than the field solver's: the
  current-crowding factor 1 + 0.1 (f/f_crit)² with f_crit 1.74 GHz (g1) and 0.73 GHz (g2), and the 2δ skin form,
  overstate the rise. The three misses are rows of `spec/unmet.yaml`. The model is not changed here: its R sets the
  tank Q, the start-up margin and the planted pair-at-half-width fault, so fitting the crowding term to the field
  solver is a design iteration of its own (re-check the start-up margin at ss and that the pair fault still fails).
- Kit coils: the L agree within ~7 % on the two coils far from self-resonance; ind_05_220 at 2.4 GHz is at 0.68 of
  the kit model's self-resonance, where Im Z/ω depends on R and C (static L: own 10.998 vs kit 9.915 nH). The Q differ by
  75–90 %: see the loss-free bound columns.
