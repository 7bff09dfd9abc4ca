# What the project does not meet or has not built yet: the one list (src/digitunebank/unmet.py).
# kind "figure": a figure measured and not within its limit; the check that measures it calls
#   digitunebank.unmet.hold(id, ...): a miss that is not listed fails the run, and so does a listed figure that
#   is met now (remove its row then).
# kind "not built": a row, cell, variant, fault, bench or view of the specification, or a not-done item the docs
#   name; `built_when` says what exists once it is built, and tests/test_unmet.py probes it in every run (a row
#   whose item exists now fails until the row goes).
# Every row: what, where, figure (the best reached), limit, why, what would close it, and its attempts (what was
# tried, the figure reached, the run). A row may stand at a release only with `out_of_reach` (an analysis and the
# best figure) after at least three recorded attempts; `make release` refuses while any other row is listed.
# CI prints this list at the end of every run.
rows:
  - id: spiral_fieldsolver_g1_R_5GHz
    kind: figure
    what: "series R of the dco2g4 coil (g1) at 5 GHz, lumped model vs FastHenry"
    where: "tests/test_spiral.py::test_field_solver[spiral_fieldsolver_g1_R_5GHz]; python -m digitunebank.analysis.coilref (docs/spiral_references.md)"
    figure: "model 20.346 ohm vs FastHenry 11.482 ohm: +77.2 %"
    limit: "within +-25 % (analysis/coilref.py R_TOL)"
    why: >-
      the model's R(f) rises too fast: the current-crowding factor 1 + 0.1 (f/f_crit)^2 (Kuhn & Ibrahim; f_crit 1.74 GHz for this coil) and the 2-delta skin form overstate the rise with frequency, while the DC length leaves out the coil's leads and crossovers (the model is 4.4 % low at 1 MHz). Not changed here: the model's R sets the tank Q, the start-up margin and the planted pair-at-half-width fault, so a change is a design iteration of its own
    close: >-
      fit the crowding term (and the skin form) to the field solver's R(f) of both coils (and add the coil's leads and crossovers to the DC length), then re-centre the design (tank Q, start-up margin at ss), re-check that the pair at half width still fails the start-up margin, and re-run this comparison; remove the row when it passes
    attempts: []
  - id: spiral_fieldsolver_g2_R_2.4GHz
    kind: figure
    what: "series R of the 2-turn 12 um coil (g2) at 2.4 GHz, lumped model vs FastHenry"
    where: "tests/test_spiral.py::test_field_solver[spiral_fieldsolver_g2_R_2.4GHz]; python -m digitunebank.analysis.coilref (docs/spiral_references.md)"
    figure: "model 6.396 ohm vs FastHenry 3.314 ohm: +93.0 %"
    limit: "within +-25 % (analysis/coilref.py R_TOL)"
    why: >-
      the model's R(f) rises too fast: the current-crowding factor 1 + 0.1 (f/f_crit)^2 (Kuhn & Ibrahim; f_crit 0.73 GHz for this coil) and the 2-delta skin form overstate the rise with frequency, while the DC length leaves out the coil's leads and crossovers (the model is 6.8 % low at 1 MHz). Not changed here: the model's R sets the tank Q, the start-up margin and the planted pair-at-half-width fault, so a change is a design iteration of its own
    close: >-
      fit the crowding term (and the skin form) to the field solver's R(f) of both coils (and add the coil's leads and crossovers to the DC length), then re-centre the design (tank Q, start-up margin at ss), re-check that the pair at half width still fails the start-up margin, and re-run this comparison; remove the row when it passes
    attempts: []
  - id: spiral_fieldsolver_g2_R_5GHz
    kind: figure
    what: "series R of the 2-turn 12 um coil (g2) at 5 GHz, lumped model vs FastHenry"
    where: "tests/test_spiral.py::test_field_solver[spiral_fieldsolver_g2_R_5GHz]; python -m digitunebank.analysis.coilref (docs/spiral_references.md)"
    figure: "model 18.579 ohm vs FastHenry 3.820 ohm: +386.4 %"
    limit: "within +-25 % (analysis/coilref.py R_TOL)"
    why: >-
      the model's R(f) rises too fast: the current-crowding factor 1 + 0.1 (f/f_crit)^2 (Kuhn & Ibrahim; f_crit 0.73 GHz for this coil) and the 2-delta skin form overstate the rise with frequency, while the DC length leaves out the coil's leads and crossovers (the model is 6.8 % low at 1 MHz). Not changed here: the model's R sets the tank Q, the start-up margin and the planted pair-at-half-width fault, so a change is a design iteration of its own
    close: >-
      fit the crowding term (and the skin form) to the field solver's R(f) of both coils (and add the coil's leads and crossovers to the DC length), then re-centre the design (tank Q, start-up margin at ss), re-check that the pair at half width still fails the start-up margin, and re-run this comparison; remove the row when it passes
    attempts: []
  - id: check_frequency_settled_tt_c0
    kind: figure
    what: "the frequency the checks report (benches/freq.py, sign-off method) vs the settled frequency, band top (tt, coarse 0, tail 31)"
    where: "tests/test_settle.py::test_check_reads_the_settled_frequency; python -m digitunebank.benches.settle dco2g4 --study (docs/settling.md)"
    figure: "-1514 ppm at tt coarse 0 (the bench as it is, 1 ps, .op start, against 2.661969 GHz of a 300 ns run started at the settled node levels; `python -m digitunebank.benches.settle dco2g4 --part long` of dd2877d, 2026-12-18, kit's ngspice init on, bias 3.50 um); -1446 ppm before both (2.649970 vs 2.653807 GHz)"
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
    attempts:
      - what: >-
          the benches' default start switched to the settled one (benches/method.SIGNOFF settled=True,
          benches/settle.settled_codes) and a full make run with it
        figure: >-
          the pre-layout frequency within -8.3..+1.1 ppm of the long runs (docs/settling.md table 6), but the views
          failed (+694 ppm at the all-on code: the model's post-layout coarse table comes from the operating-point
          step-DNL sweep) and check / check --post-layout ran 2.4-4.7x longer (make 3471-4753 s on 8 cores); the
          default start went back to the operating point
        run: "make of e2046c6 (2026-12-17); reverted in 89dd0fb"
  - id: post_short_startup_margin_hh_125_1v62
    kind: figure
    what: "start-up margin after extraction at the kit's hh section (high R, high C; tt devices), 1.62 V, 125 C: measured (tank admittance at resonance, benches/tank_loss.py) on the tile extracted under ngspice(hrhc), the interconnect corner spec/dco.yaml pairs with hh"
    where: "tests/test_postlayout.py::test_short_post_layout_check (the short post-layout check's startup_margin row at hh_125_1v62); `digitunebank check dco2g4 --post-layout` (full form)"
    figure: "2.242 post-layout on the hrhc extraction (2.299 measured pre-layout; the hand figure gm*Rp/2 of the pre-layout check is 2.582 and passes): `digitunebank check dco2g4 --post-layout --short` of 575e667 (branch h46, issue 46), 2026-12-18, and again 2.242 in the full post-layout check of the fresh-clone `make` of bcaae4d, 2026-12-18 (ss 125 C 2.683, hl 125 C 2.758 on hrlc, hh -40 C 2.930 on hrhc in the same run; 34 rows PASS, 2 FAIL: this row and post_short_tuning_range_ll_125_1v98, band ends then read to 6 digits); the same figures in `CI=true pytest tests/test_postlayout.py` of 3ad2e54, 2026-12-18 (33 PASS, 3 FAIL, all listed: band ends read to 1 Hz). On the nominal extraction (before issue 46): 2.380, with the kit's ngspice init on, `digitunebank check dco2g4 --post-layout --short` of dd2877d (fresh clone), 2026-12-18 (ss 125 C 2.683, hl 125 C 2.656, hh -40 C 3.051 in the same run; 34 rows PASS, 2 FAIL: this row and post_short_tuning_range_ll_125_1v98). Without the kit's init (of 90ccf52): hand 2.478, measured 2.214 pre and 2.436 post"
    limit: ">= 2.5 (spec/dco.yaml startup_margin)"
    why: >-
      the tail current comes from a res_xhigh_po resistor from vdd into a diode, I = (vdd - Vgs)/R, so it follows
      the kit's sheet-resistance corner (+-15 %, the same at every width) and the supply: the tail DAC's full scale
      (DC bench, res_l 3.50 um) is 3.607 mA at ll 125 C 1.98 V and 2.044 mA at hh 125 C 1.62 V, a ratio of 1.76.
      The core current limit (4 mA) bounds the top of that spread, the start-up margin the bottom; the pair's gm
      follows the current and widening the pair adds little gm (moderate inversion) while it costs tuning range.
      With res_l 3.35 um the start-up figure was higher (hand 2.54, without the kit's init) but the core current
      4.034 mA at ll/lh 125 C 1.98 V, over its limit; res_l 3.50 um holds the core current (3.876 mA there in the
      short check of dd2877d) and leaves this corner short after extraction. The pre-layout hand figure passes here
      since the kit's ngspice init (issue 39) puts the pair on its right model bin (2.582). The start-up transient
      at this corner oscillates (t90 3.97 ns pre-layout, 3.69 ns on the extracted tile: benches/startup.run_startup
      of 90ccf52's design, 2026-12-18): the margin is short, the start is not
    close: >-
      a tail bias whose current follows neither the supply nor the resistor's corner as much (e.g. a
      beta-multiplier/constant-gm reference, which sets the pair's gm by a resistor alone, or a trimmed bias), so
      that the full scale at ll 1.98 V and the gm at hh 1.62 V fit between the two limits; or more tank Rp (the
      spiral sets 76 % of the loss at this corner). Then the cell, its layout, DRC, LVS, extraction and both checks
      again; remove the row when the short post-layout check passes at hh_125_1v62
    attempts:
      - what: "bias res_l 3.35 um (the design before the kit's R/C sections were spec corners)"
        figure: "start-up hand 2.54 at hh 125 C 1.62 V (passes), but core current 4.034 mA at ll and lh 125 C 1.98 V (over 4.0)"
        run: "`digitunebank analyze dco2g4` and `digitunebank check dco2g4 --rows core_current,band_covers_centre,tuning_range,centre_frequency` on c7a0d7c with the R/C corners committed in 90ccf52, res_l 3.35, 2026-12-18"
      - what: "bias res_l 3.50 um (core current below 4 mA with 2.9 % kept at the worst kit section)"
        figure: "hand 2.478 pre-layout (fails), measured 2.214 pre-layout and 2.436 post-layout (fail); core current 3.886 mA at ll/lh 125 C 1.98 V (passes)"
        run: "`digitunebank check dco2g4 --rows centre_frequency,band_covers_centre,tuning_range,core_current,startup_margin` of 90ccf52, 2026-12-18; measured pre-layout: the margin_pre decks of a `digitunebank check dco2g4 --post-layout` of f12295a stopped after them; post-layout: benches/tank_loss.run_tank_loss at every start-up corner on the tile extracted by `digitunebank pex dco2g4` of 90ccf52 (layout, drc, lvs PASS), 2026-12-18"
      - what: "pair finger width 2.0 -> 2.4 um with res_l 3.50 um (pre-layout only, not adopted)"
        figure: "hand 2.563 at hh 125 C 1.62 V (+3.4 %), but tuning range at ll 125 C 1.98 V 17.46 -> 16.64 % and at tt 20.43 -> 19.66 % pre-layout, centre 2.409 -> 2.369 GHz; extraction takes ~3.4 points more tuning range and the post-layout margin sits below the hand figure at the ss corners"
        run: "`digitunebank analyze` and the band bench (benches/freq.run_codes) at tt and ll 125 C 1.98 V on a variant copy with pair.w 2.4, of f12295a, 2026-12-18"
  - id: post_short_tuning_range_ll_125_1v98
    kind: figure
    what: "tuning range after extraction at the kit's low-C section ll (low R, low C) at 1.98 V, 125 C, on the tile extracted under ngspice(lrlc), the interconnect corner spec/dco.yaml pairs with ll"
    where: "tests/test_postlayout.py::test_short_post_layout_check (the short post-layout check's tuning_range row at ll_125_1v98); `digitunebank check dco2g4 --post-layout` (full form: ll and hl at both temperatures)"
    figure: "13.96 % at ll 125 C 1.98 V post-layout on the lrlc extraction (band 2.3251..2.6739 GHz; `digitunebank check dco2g4 --post-layout --short` of 575e667, branch h46, issue 46, 2026-12-18; 13.957 % read to 1 Hz in `CI=true pytest tests/test_postlayout.py` of 3ad2e54, 2026-12-18). The full post-layout check on the paired extractions (stage `check --post-layout` of the fresh-clone `make` of bcaae4d, 2026-12-18): ll 125 C 13.96 %, ll -40 C 14.08 % on lrlc (not met), hl 125 C 15.75 % and hl -40 C 16.48 % on hrlc (met). On the nominal extraction (before issue 46): 13.32 % (band 2.2491..2.5701 GHz; again 13.32 % in `digitunebank check dco2g4 --post-layout --short` of dd2877d, kit's ngspice init on, 2026-12-18); ll -40 C 1.98 V 13.45 %, hl 125 C 1.62 V 14.98 % (hl -40 C 1.62 V 15.64 % passes); pre-layout 17.46 / 17.53 / 18.53 % (post: benches/freq.run_codes, the check's band bench, on the tile extracted by `digitunebank pex dco2g4` of 90ccf52; pre: `digitunebank check dco2g4 --rows ...` of 90ccf52; 2026-12-18)"
    limit: ">= 15 % (spec/dco.yaml tuning_range)"
    why: >-
      the bank's swing is the MIM's (about -11 % in the low-C sections) while the fixed C across the tank - the pair,
      the drawn switch drains' Coff and the wiring that extraction adds (about 3.4 points of tuning range at the
      device corners) - is not, so the low-C sections lose the most range after extraction; at 1.98 V with low R the
      swing is largest and the amplitude-dependent C lowers the band top further (ll 125 C: top 2.570 GHz
      post-layout against 2.697 pre-layout). At the device corners the post-layout range was 16.5-18.2 % (make of
      49b605a, datasheet), so the low-C sections were not covered by that margin
    close: >-
      a tank iteration with the low-C sections in it: more bank swing against the fixed C (a larger MIM unit with the
      coil re-centred, or less drawn switch-drain Coff), measured post-layout at ll and hl at both temperatures (the
      full post-layout check holds all four); remove the row when the short post-layout check passes at ll_125_1v98
    attempts: []
  - id: post_short_band_covers_centre_lh_125_1v98
    kind: figure
    what: "the band's top at the kit's lh section (low R, high C; tt devices), 1.98 V, 125 C, on the tile extracted under ngspice(lrhc), the interconnect corner spec/dco.yaml pairs with lh"
    where: "tests/test_postlayout.py::test_short_post_layout_check (the short post-layout check's band_covers_centre row at lh_125_1v98); `digitunebank check dco2g4 --post-layout` (full form: lh at both temperatures)"
    figure: "band 2.007109..2.399999653 GHz: the top 347 Hz below 2.4 GHz (read to 1 Hz, check.band_freq; its 6-digit RESULT line reads 2.40000 GHz). `CI=true pytest tests/test_postlayout.py` of 3ad2e54 (branch h46, issue 46), 2026-12-18 (33 PASS, 3 FAIL, all listed); the same band in `digitunebank check dco2g4 --post-layout --short` of 575e667, which read it to 6 digits and passed it, and in the full post-layout check of the fresh-clone `make` of bcaae4d, 2026-12-18 (2.0071093..2.3999997 GHz, FAIL); 2.097..2.542 GHz on the nominal extraction before it"
    limit: "contains 2.4 GHz (spec/dco.yaml band_covers_centre)"
    why: >-
      the high-C interconnect corner adds about +36 % wiring C on the tank nets (outp: 639.2 fF against 468.6 fF
      nominal, the issue's sums of the extracted C cards) on top of the MIM's high section, which lowers the whole
      band; at 1.98 V with low R the swing is largest and the amplitude-dependent C lowers the top further. The band
      top reads about 1500 ppm low against a settled long run (row check_frequency_settled_tt_c0), so the settled
      top is likely above 2.4 GHz, but the check reads the sign-off figure. The wiring C also holds the extraction's
      coupling C counted twice on outp and outn (row pex_coupling_counted_to_substrate)
    close: >-
      a band centred higher or wider at the high-C sections (less fixed C on the tank nets: shorter or narrower
      tank buses, less drawn switch-drain Coff), or the extraction's double-counted coupling C removed (row
      pex_coupling_counted_to_substrate) and the post-layout check run again; remove the row when the short
      post-layout check passes at lh_125_1v98
    attempts: []
  - id: pex_coupling_counted_to_substrate
    kind: figure
    what: "the substrate C that pex's extraction flow gives a net with a port (or an R network): the shared case c-rc-corners, two met3 wires, extracted through pex.extract under the style spec/dco.yaml pairs with each corner"
    where: "tests/test_interconnect.py::test_each_corner_extracts_the_wires_of_its_pair (every spec corner); src/digitunebank/pex.py EXTRACT"
    figure: "C(w, substrate) 15.280 fF under ngspice() against the case's 7.058 fF (12.522 vs 6.022 under lrlc/hrlc, 16.250 vs 8.675 under lrhc/hrhc), while C(w, v) is the case's at every style (8.222 / 6.500 / 7.575 fF): the substrate C is the case's plus C(w, v). `pytest tests/test_interconnect.py` of the h46 branch (issue 46), 2026-12-18"
    limit: "the case's figures to their printed precision (3 decimals in fF)"
    why: >-
      pex's flow runs extresist and `ext2spice extresist on`; Magic's extresist (8.3.629 here) adds every coupling
      C of a net it writes a resistance node for to that node's capacitance, and ext2spice adds the node's C to the
      net's substrate C while keeping the coupling C cards: each coupling C of such a net is counted twice, once as
      coupling and once to substrate (a plain `extract all; ext2spice` of the same wires gives the case's 7.058 fF).
      On the tile the nets with R networks are outp, outn and the tail (pex.RF_NETS): outp's .ext substrate C is
      132.8 fF and its coupling C 168.2 fF, and the extracted netlist puts 300.4 fF from outp to vss beside its
      coupling cards (build of the h46 branch, nominal style, 2026-12-18). Every post-layout figure of the project
      is taken on that extraction; not changed here (issue 46 is the interconnect corners): a change moves every
      post-layout frequency and needs its own run
    close: >-
      take the resistance networks without extresist's capacitance (e.g. R from extresist, C from the plain
      extraction's node and coupling cards, or subtract the net's coupling C from the resistance nodes' C before
      ext2spice), re-run the post-layout check and re-list its misses; remove the row when this case passes at
      every corner
    attempts: []
  - id: coil_model_interconnect_corners
    kind: not built
    what: "the coil's lumped model at the interconnect corners: metal sheet R and dielectric of the kit's R/C extraction styles"
    where: "src/digitunebank/analysis/spiral.py, src/digitunebank/analysis/stack.py (RPERSQ and thickness from the tech LEF, nominal at every corner)"
    figure: "not built: the coil (the spiral model, not extracted) takes the nominal met5/met4 sheet R and oxide at every corner, also where the rest of the tile is extracted under ngspice(hrhc) etc.; met5 is 29 mOhm/sq in ngspice() and 36 in the high-R variants, 21 in the low-R ones (sky130A.tech extract section), met3 47 / 56 / 38"
    limit: "the coil's series R and C at each corner's interconnect corner (spec/dco.yaml `interconnect`)"
    why: >-
      issue 46 paired the extraction with the corners; the coil's L, R and C come from the lumped model, which has
      one stack (analysis/stack.py); the start-up margin at hh (high R) and the band at the high-C sections would
      move with it. Left as it is so the coil model changes in one design iteration of its own
    close: >-
      analysis/stack.py takes the sheet R and dielectric of an interconnect corner (from the kit's tech variants),
      netlists.spiral_subckt writes the model of the deck's corner's pair, a test holds the model's R at hrhc
      against nominal by the ratio of the sheet resistances, then the post-layout check again
    built_when: {function: "digitunebank.analysis.stack:stack_at_interconnect"}
    attempts: []
  - id: variant_low_band
    kind: not built
    what: "the named low-band variant (a variant file, its tile signed off, its datasheet)"
    where: "variants/ (only dco2g4 exists)"
    figure: "not built"
    limit: "every spec row of spec/dco.yaml at the variant's own centre"
    why: "phase 2 of the specification; milestone 1 built the 2.4 GHz variant only"
    close: >-
      a variants/<name>_low*.yaml with its centre and spiral, its spec rows (centre from the variant), then make
      and make test on it: check, MC, layout, DRC, LVS, PEX, post-layout check, views and datasheet
    built_when: {glob: "variants/*low*.yaml"}
    attempts: []
  - id: variant_high_band
    kind: not built
    what: "the named high-band variant (a variant file, its tile signed off, its datasheet)"
    where: "variants/ (only dco2g4 exists)"
    figure: "not built"
    limit: "every spec row of spec/dco.yaml at the variant's own centre"
    why: "phase 2 of the specification; milestone 1 built the 2.4 GHz variant only"
    close: >-
      a variants/<name>_high*.yaml with its centre and spiral, its spec rows, then the whole flow on it as for the
      low band
    built_when: {glob: "variants/*high*.yaml"}
    attempts: []
  - id: pvt_bank
    kind: not built
    what: "the PVT bank (a coarse capacitor bank that re-centres the band over process, supply and temperature)"
    where: "src/digitunebank/cells/ (coarse and medium banks only)"
    figure: "not built"
    limit: "band_covers_centre and tuning_range of spec/dco.yaml held with the PVT bank set per corner"
    why: "phase 2 of the specification"
    close: >-
      a cell generator cells/pvt_bank.py (schematic and layout), its bench (frequency per PVT code at every corner),
      its rows in spec/dco.yaml and its place in the tile
    built_when: {glob: "src/digitunebank/cells/pvt_bank.py"}
    attempts: []
  - id: phase_noise_trnoise_vs_noise
    kind: not built
    what: "phase noise from a transient noise run (trnoise) checked against .noise"
    where: "src/digitunebank/benches/ (no phase-noise bench)"
    figure: "not built"
    limit: "phase noise at 1 MHz offset from trnoise within a stated tolerance of the .noise (or periodic) figure"
    why: "phase 2 of the specification"
    close: >-
      benches/phase_noise.py: a trnoise .tran deck and a .noise deck of the same core at tt, the two figures
      compared in a test, a datasheet row
    built_when: {glob: "src/digitunebank/benches/phase_noise.py"}
    attempts: []
  - id: stage_sim
    kind: not built
    what: "the `sim` stage of the CLI (cli.STAGES lists it; it prints 'not built yet' and exits 3)"
    where: "src/digitunebank/cli.py"
    figure: "not built"
    limit: "`digitunebank sim <variant>` runs the benches (frequency and step per code, tail DAC, start-up) without judging"
    why: "listed in cli.STAGES since the first stages; check runs the same benches and judges them"
    close: "cli.cmd_sim: run the check's benches at the spec corners and write their tables; a test that runs it short"
    built_when: {function: "digitunebank.cli:cmd_sim"}
    attempts: []
  - id: veriloga_supply_temperature
    kind: not built
    what: "the Verilog-A model's dependence on supply and temperature (it holds one corner, tt 27 C 1.8 V)"
    where: "views/dco2g4/dtb_dco.va, src/digitunebank/views/veriloga.py (docs/views.md: not modelled)"
    figure: "not built: the model's frequency, amplitude and current do not move with V(vdd) or $temperature"
    limit: "model vs .tran within the views' tolerances (500 ppm, 3 %) at the spec corners"
    why: "the model was built from one corner's sweep; supply and temperature need their own sweep tables"
    close: >-
      sweep tables at the spec corners, the model interpolating in V(vdd) and $temperature, and the views'
      agreement run at those corners
    built_when: {contains: {file: views/dco2g4/dtb_dco.va, text: "$temperature"}}
    attempts: []
  - id: fill_effect_on_L_and_Q
    kind: not built
    what: "the density fill's effect on the coil's L and Q (fill squares in the spiral's hollow and around it)"
    where: "docs/tile_signoff.md (not modelled, not in PEX either)"
    figure: "not built: the spiral model and the extraction see no fill"
    limit: "L and Q of the filled coil within the spiral model's tolerances of the unfilled one, or the model carries the fill"
    why: "the fill is placed after the coil and is floating metal; neither the lumped model nor Magic's extraction holds its eddy currents and added capacitance"
    close: >-
      a field-solver run of the coil with and without its fill (as tests/fixtures/spiral_fieldsolver.yaml), the
      difference held in a test
    built_when: {test: "tests/test_spiral.py::test_fill_effect_on_L_and_Q"}
    attempts: []
  - id: met4_cut_in_spiral_model
    kind: not built
    what: "the met4 cut under each rm5 marker of the coil (RM_LEN + 2 x 0.6 um per ring half) in the spiral model"
    where: "src/digitunebank/layout/spiral.py docstring; src/digitunebank/analysis/spiral.py (parallel met4 everywhere)"
    figure: "not built: the model takes met5 and met4 in parallel over the whole length"
    limit: "the model's series R and L within the field solver's tolerances with the cuts drawn"
    why: "the cuts were added to the layout for the LVS resistor markers after the model was written"
    close: "the cuts' length on met5 alone in analysis/spiral.py's DC and AC resistance, and a test of that term"
    built_when: {test: "tests/test_spiral.py::test_met4_cut_under_rm5_in_model"}
    attempts: []
  - id: lef_coil_keepout
    kind: not built
    what: "a routing keep-out around the coil in the tile LEF: met4/met5 obstructed beyond the coil's metal, as the tile keeps 20 um (layout/tile.py CLEAR) between the coil and anything else"
    where: "views/dco2g4/dtb_dco.lef (Magic's `lef write -hide 1um`), src/digitunebank/views/lef.py; docs/views.md (not held)"
    figure: "not built: the met5 obstruction ends at the coil's right and top edges (x 363.0, y 479.05 um); met5 is open from there to the cell's edges (392.6 x 498.05 um), 29.6 and 19.0 um (the LEF check of issue 47 holds met4/met5 over the coil's extent only)"
    limit: "no route within the tile's coil clearance: met4/met5 obstructed from the coil's edge to the cell's edge (or to CLEAR), held by the LEF check"
    why: "Magic's -hide obstructs each layer over its drawn extent; the coil's clearance is space inside the cell, not metal, so it is not obstructed"
    close: "the LEF writer grows the met4/met5 obstructions to the cell's edges (the pin strips kept), lef.obs_problems holds the coil grown by CLEAR (clipped to the cell), a gate case one step short on each edge"
    built_when: {function: "digitunebank.views.lef:coil_keepout_problems"}
    attempts: []
