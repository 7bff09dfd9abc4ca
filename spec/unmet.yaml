# Figures the project does not meet yet: one row per figure (what, where it is measured, the figure, the
# limit, why, what would close it). CI prints this list at the end of every run; `make release` refuses while
# it holds a row. The check that measures each figure calls digitunebank.unmet.hold(id, ...): a miss that is not
# listed here fails the run, and so does a listed figure that is met now (remove its row then).
rows:
  - id: spiral_fieldsolver_g1_R_5GHz
    what: "series R of the dco2g4 coil (g1) at 5 GHz, lumped model vs FastHenry"
    where: "tests/test_spiral.py::test_field_solver[spiral_fieldsolver_g1_R_5GHz]; python -m digitunebank.analysis.coilref (docs/spiral_references.md)"
    figure: "model 20.346 ohm vs FastHenry 11.482 ohm: +77.2 %"
    limit: "within +-25 % (analysis/coilref.py R_TOL)"
    why: >-
      the model's R(f) rises too fast: the current-crowding factor 1 + 0.1 (f/f_crit)^2 (Kuhn & Ibrahim; f_crit 1.74 GHz for this coil) and the 2-delta skin form overstate the rise with frequency, while the DC length leaves out the leads and crossovers (the model is 4.4 % low at 1 MHz). Not changed here: the model's R sets the tank Q, the start-up margin and the planted pair-at-half-width fault, so a change is a design iteration of its own
    close: >-
      fit the crowding term (and the skin form) to the field solver's R(f) of both coils (and add the leads and crossovers to the DC length), then re-centre the design (tank Q, start-up margin at ss), re-check that the pair at half width still fails the start-up margin, and re-run this comparison; remove the row when it passes
  - id: spiral_fieldsolver_g2_R_2.4GHz
    what: "series R of the 2-turn 12 um coil (g2) at 2.4 GHz, lumped model vs FastHenry"
    where: "tests/test_spiral.py::test_field_solver[spiral_fieldsolver_g2_R_2.4GHz]; python -m digitunebank.analysis.coilref (docs/spiral_references.md)"
    figure: "model 6.396 ohm vs FastHenry 3.314 ohm: +93.0 %"
    limit: "within +-25 % (analysis/coilref.py R_TOL)"
    why: >-
      the model's R(f) rises too fast: the current-crowding factor 1 + 0.1 (f/f_crit)^2 (Kuhn & Ibrahim; f_crit 0.73 GHz for this coil) and the 2-delta skin form overstate the rise with frequency, while the DC length leaves out the leads and crossovers (the model is 6.8 % low at 1 MHz). Not changed here: the model's R sets the tank Q, the start-up margin and the planted pair-at-half-width fault, so a change is a design iteration of its own
    close: >-
      fit the crowding term (and the skin form) to the field solver's R(f) of both coils (and add the leads and crossovers to the DC length), then re-centre the design (tank Q, start-up margin at ss), re-check that the pair at half width still fails the start-up margin, and re-run this comparison; remove the row when it passes
  - id: spiral_fieldsolver_g2_R_5GHz
    what: "series R of the 2-turn 12 um coil (g2) at 5 GHz, lumped model vs FastHenry"
    where: "tests/test_spiral.py::test_field_solver[spiral_fieldsolver_g2_R_5GHz]; python -m digitunebank.analysis.coilref (docs/spiral_references.md)"
    figure: "model 18.579 ohm vs FastHenry 3.820 ohm: +386.4 %"
    limit: "within +-25 % (analysis/coilref.py R_TOL)"
    why: >-
      the model's R(f) rises too fast: the current-crowding factor 1 + 0.1 (f/f_crit)^2 (Kuhn & Ibrahim; f_crit 0.73 GHz for this coil) and the 2-delta skin form overstate the rise with frequency, while the DC length leaves out the leads and crossovers (the model is 6.8 % low at 1 MHz). Not changed here: the model's R sets the tank Q, the start-up margin and the planted pair-at-half-width fault, so a change is a design iteration of its own
    close: >-
      fit the crowding term (and the skin form) to the field solver's R(f) of both coils (and add the leads and crossovers to the DC length), then re-centre the design (tank Q, start-up margin at ss), re-check that the pair at half width still fails the start-up margin, and re-run this comparison; remove the row when it passes
