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
      the model's R(f) rises too fast: the current-crowding factor 1 + 0.1 (f/f_crit)^2 (Kuhn & Ibrahim; f_crit 1.74 GHz for this coil) and the 2-delta skin form overstate the rise with frequency, while the DC length leaves out the coil's leads and crossovers (the model is 4.4 % low at 1 MHz). Not changed here: the model's R sets the tank Q, the start-up margin and the planted pair-at-half-width fault, so a change is a design iteration of its own
    close: >-
      fit the crowding term (and the skin form) to the field solver's R(f) of both coils (and add the coil's leads and crossovers to the DC length), then re-centre the design (tank Q, start-up margin at ss), re-check that the pair at half width still fails the start-up margin, and re-run this comparison; remove the row when it passes
  - id: spiral_fieldsolver_g2_R_2.4GHz
    what: "series R of the 2-turn 12 um coil (g2) at 2.4 GHz, lumped model vs FastHenry"
    where: "tests/test_spiral.py::test_field_solver[spiral_fieldsolver_g2_R_2.4GHz]; python -m digitunebank.analysis.coilref (docs/spiral_references.md)"
    figure: "model 6.396 ohm vs FastHenry 3.314 ohm: +93.0 %"
    limit: "within +-25 % (analysis/coilref.py R_TOL)"
    why: >-
      the model's R(f) rises too fast: the current-crowding factor 1 + 0.1 (f/f_crit)^2 (Kuhn & Ibrahim; f_crit 0.73 GHz for this coil) and the 2-delta skin form overstate the rise with frequency, while the DC length leaves out the coil's leads and crossovers (the model is 6.8 % low at 1 MHz). Not changed here: the model's R sets the tank Q, the start-up margin and the planted pair-at-half-width fault, so a change is a design iteration of its own
    close: >-
      fit the crowding term (and the skin form) to the field solver's R(f) of both coils (and add the coil's leads and crossovers to the DC length), then re-centre the design (tank Q, start-up margin at ss), re-check that the pair at half width still fails the start-up margin, and re-run this comparison; remove the row when it passes
  - id: spiral_fieldsolver_g2_R_5GHz
    what: "series R of the 2-turn 12 um coil (g2) at 5 GHz, lumped model vs FastHenry"
    where: "tests/test_spiral.py::test_field_solver[spiral_fieldsolver_g2_R_5GHz]; python -m digitunebank.analysis.coilref (docs/spiral_references.md)"
    figure: "model 18.579 ohm vs FastHenry 3.820 ohm: +386.4 %"
    limit: "within +-25 % (analysis/coilref.py R_TOL)"
    why: >-
      the model's R(f) rises too fast: the current-crowding factor 1 + 0.1 (f/f_crit)^2 (Kuhn & Ibrahim; f_crit 0.73 GHz for this coil) and the 2-delta skin form overstate the rise with frequency, while the DC length leaves out the coil's leads and crossovers (the model is 6.8 % low at 1 MHz). Not changed here: the model's R sets the tank Q, the start-up margin and the planted pair-at-half-width fault, so a change is a design iteration of its own
    close: >-
      fit the crowding term (and the skin form) to the field solver's R(f) of both coils (and add the coil's leads and crossovers to the DC length), then re-centre the design (tank Q, start-up margin at ss), re-check that the pair at half width still fails the start-up margin, and re-run this comparison; remove the row when it passes
  - id: check_frequency_settled_tt_c0
    what: "the frequency the checks report (benches/freq.py, sign-off method) vs the settled frequency, band top (tt, coarse 0, tail 31)"
    where: "tests/test_settle.py::test_check_reads_the_settled_frequency; python -m digitunebank.benches.settle dco2g4 --study (docs/settling.md)"
    figure: "-1446 ppm (2.649970 GHz vs 2.653807 GHz of a 300 ns run started at the settled node levels)"
    limit: "within 20 ppm of a long run (issue 15 item 2; settle.AGREE_PPM)"
    why: >-
      the OFF medium cells' floating switch nodes (biased by sub-threshold nfets) creep up logarithmically, 20-30 mV
      per doubling of time, for far longer than any bench runs; the checks' .tran starts them at the operating point
      and reads the frequency at 8-20 ns, so every figure with OFF cells reads low: -1446 ppm at the band top,
      ~-800 ppm at coarse 4, +15 ppm at the band bottom (no OFF cells). No spec row changes verdict (docs/settling.md
      table: centre +820 ppm, tuning range +0.14 points, step DNL within 0.001 LSB)
    close: >-
      switch the benches' default start to the settled one (benches/method.SIGNOFF settled=True): built and held in
      this repository (benches/settle.settled_codes, run_codes(settled=True); tests/test_settle.py: within 20 ppm of
      the long runs, extracted cells found by connectivity), but with it on, the model's post-layout coarse table (taken
      from check --post-layout's step-DNL sweep, which stays at the operating point: check.DNL_SETTLED) no longer
      matches the settled medium and tail lines (views failed: +694 ppm at the all-on code in the make of e2046c6), and
      settling every code made check and check --post-layout 2.4-4.7x slower (make 3471-4753 s on 8 cores); on the
      extracted tile the sign-off window (8 ns after the kick) reads 21-33 ppm below a flat 300 ns run from the same
      levels (docs/settling.md table 6), so extracted decks need a later window. Next: that window, the
      views sweep takes its own settled coarse line, the model agreement compares settled rows only, then one full make
      regenerates the .va and the datasheet with every frequency figure settled
