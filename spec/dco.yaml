# The one specification table of the DCO. Read by every check (digitunebank check / analyze).
# Each row: the requirement, the figure as first asked for (`stated`: never dropped, always printed beside the
# limit; "(added)" marks a row the specification added), the specification's limit (set at milestone 1),
# whether milestone 1 confirmed or revised it and why (revised at most once, at milestone 1, from hand
# analysis; docs/milestone1.md has the numbers), the corners it is held at, and how it is measured.
corners:
  # `interconnect`: the extraction a corner's post-layout figures are taken on, one of the kit's Magic extraction
  # styles (corners.INTERCONNECT: nominal = ngspice(); hrhc, lrhc, hrlc, lrlc = ngspice(<that>)); the reasons are in
  # the `interconnect:` block below. `digitunebank check --post-layout` extracts the tile (and the tail DAC where it
  # runs) once per interconnect corner it needs and runs each corner's decks on its pair's extraction.
  tt_27_1v80:  {process: tt, temp_c: 27,  vdd: 1.80, interconnect: nominal}
  ss_m40_1v62: {process: ss, temp_c: -40, vdd: 1.62, interconnect: nominal}
  ss_125_1v62: {process: ss, temp_c: 125, vdd: 1.62, interconnect: nominal}
  ff_m40_1v98: {process: ff, temp_c: -40, vdd: 1.98, interconnect: nominal}
  ff_125_1v98: {process: ff, temp_c: 125, vdd: 1.98, interconnect: nominal}
  # The kit's resistor/capacitor corner sections (tt devices; first letter the resistors low/high, about +-15 % on
  # res_xhigh_po, second the capacitors low/high, about +-11 % on the MIM). The tail current is set by a
  # res_xhigh_po bias resistor: low R at the high supply gives the most current, high R at the low supply the least.
  ll_125_1v98: {process: ll, temp_c: 125, vdd: 1.98, interconnect: lrlc}
  ll_m40_1v98: {process: ll, temp_c: -40, vdd: 1.98, interconnect: lrlc}
  lh_125_1v98: {process: lh, temp_c: 125, vdd: 1.98, interconnect: lrhc}
  lh_m40_1v98: {process: lh, temp_c: -40, vdd: 1.98, interconnect: lrhc}
  hh_125_1v62: {process: hh, temp_c: 125, vdd: 1.62, interconnect: hrhc}
  hh_m40_1v62: {process: hh, temp_c: -40, vdd: 1.62, interconnect: hrhc}
  hl_125_1v62: {process: hl, temp_c: 125, vdd: 1.62, interconnect: hrlc}
  hl_m40_1v62: {process: hl, temp_c: -40, vdd: 1.62, interconnect: hrlc}

# Why each corner takes the extraction it names (spec.py: every corner's interconnect has a reason here).
interconnect:
  nominal: >-
    The device corners (tt, ss, ff) move the transistors only: the kit's model sections for them hold every
    resistor and capacitor at its typical value, so the wiring is extracted at its typical value too (ngspice()).
    An interconnect corner at a device corner would stack a second spread, independent of the one the corner
    stands for, on its figures; the kit's R/C sections below carry the wiring spread instead.
  lrlc: >-
    With ll (resistors low, MIM low): the kit's R/C section and the wiring's interconnect corner of the same
    letters (metal sheet R low, area/perimeter/sidewall C low), so the section's figure is taken with the passive
    spread all one way. Low wiring C lowers the fixed C like the MIM's low C lowers the bank's swing.
  lrhc: >-
    With lh (resistors low, MIM high): metal R low, wiring C high, the letters of the section.
  hrhc: >-
    With hh (resistors high, MIM high): metal R high, wiring C high; the least tail current (high bias R at 1.62 V)
    with the most wiring C and R across the tank: the start-up margin's worst case.
  hrlc: >-
    With hl (resistors high, MIM low): metal R high, wiring C low, the letters of the section.

rows:
  centre_frequency:
    stated: "centre 2.4 GHz"
    unit: GHz
    limit: {min: 2.328, max: 2.472}
    status: revised
    reason: >-
      The stated figure is a target, not a tolerance. Held as (fmax+fmin)/2 within ±3 % of 2.4 GHz at tt: the MIM
      (±~5 % capacitance spread in the kit's corners, hand analysis) and the spiral's model set the centre, and ±3 %
      at tt leaves the coverage row below to hold the band over corners.
    corners: [tt_27_1v80]
    measure: "(f(code min C) + f(code max C)) / 2 from the .tran frequency bench (freq_per_code)"
  band_covers_centre:
    stated: "centre 2.4 GHz (added row: the band must reach 2.4 GHz at every corner)"
    unit: GHz
    limit: {contains: 2.4}
    status: added
    reason: >-
      Added at milestone 1 so the 2.4 GHz target is held over PVT, not only at tt. Held also at the kit's R/C
      sections: the MIM's spread (about +-11 %) moves the whole band (high C down: lh, hh; low C up: ll, hl) and the
      bias resistor moves the swing, hence the tank's amplitude-dependent C (low R at 1.98 V, high R at 1.62 V),
      each at both temperature extremes. Not met after extraction at lh 125 C 1.98 V on its lrhc extraction (the top
      347 Hz below 2.4 GHz; spec/unmet.yaml).
    corners: [tt_27_1v80, ss_m40_1v62, ss_125_1v62, ff_m40_1v98, ff_125_1v98,
              ll_125_1v98, ll_m40_1v98, lh_125_1v98, lh_m40_1v98, hh_125_1v62, hh_m40_1v62, hl_125_1v62, hl_m40_1v62]
    measure: "fmin <= 2.4 GHz <= fmax from the .tran frequency bench (band ends read to 1 Hz)"
  tuning_range:
    stated: "tuning range >= 15 %"
    unit: "%"
    limit: {min: 15.0}
    status: confirmed
    reason: >-
      Hand analysis gives ~18-19 % with Con/Coff ~5 at the chosen switch; 15 % holds with margin. Held also at the
      kit's R/C sections: the bank's swing is the MIM's, the fixed C (pair, wiring, switch drains) is not, so the
      low-C sections (ll, hl) narrow the range and the high-C ones widen it; each at both temperature extremes.
      Not met after extraction at ll 125 C 1.98 V on its lrlc extraction (spec/unmet.yaml).
    corners: [tt_27_1v80, ss_m40_1v62, ss_125_1v62, ff_m40_1v98, ff_125_1v98,
              ll_125_1v98, ll_m40_1v98, lh_125_1v98, lh_m40_1v98, hh_125_1v62, hh_m40_1v62, hl_125_1v62, hl_m40_1v62]
    measure: "200 * (fmax - fmin) / (fmax + fmin), coarse and medium banks all off vs all on, .tran bench"
  coarse_step_dnl:
    stated: "coarse step DNL <= ±0.25 LSB with bit mixing"
    unit: LSB
    limit: {max_abs: 0.15}
    status: revised
    reason: >-
      A coarse unit short of one medium cell is -0.25 LSB by construction (-0.238 after normalising to the mean
      step), so a ±0.25 limit cannot reject it. Mismatch (kit tt_mm: sigma of a medium cell's ON-OFF step 0.17 %, of a
      coarse step 0.09 % LSB) and the systematic residue with bit mixing under the pre-layout gradient model (<0.01 LSB)
      put a healthy bank far below 0.05 LSB; ±0.15 leaves >3x margin to the healthy bank (also for the larger
      interconnect errors expected after extraction) and rejects the faulted one by ~0.09 LSB. Not held at the kit's
      R/C sections: their C spread is global (every MIM alike), so it scales every step alike and leaves their
      ratio (to first order).
    corners: [tt_27_1v80, ss_125_1v62, ff_m40_1v98]
    measure: >-
      Capacitance domain so that a perfect bank gives 0: y(k) = 1/f(k)^2 (proportional to tank C); step
      d(k) = y(k+1) - y(k) for coarse codes k = 0..N-1; DNL(k) = d(k)/mean(d) - 1. Bit mixing on.
      f(k) by .tran (or the anchored small-signal method, its .tran agreement printed).
  coarse_monotonic:
    stated: "(added) coarse-code monotonicity"
    unit: ""
    limit: {equals: true}
    status: added
    reason: "A DCO in a PLL needs monotonic tuning; held on every coarse step."
    corners: [tt_27_1v80, ss_125_1v62, ff_m40_1v98]
    measure: "f(k+1) < f(k) for every coarse code k (more capacitance, lower frequency)"
  core_current:
    stated: "core current <= 4 mA"
    unit: mA
    limit: {max: 4.0}
    status: confirmed
    reason: >-
      Tail DAC full scale 31 x unit current. The unit is set by a res_xhigh_po bias resistor from vdd, so the most
      current flows at the kit's low-R sections (ll, lh) at 1.98 V, at both temperature extremes (held there beside
      the device corners). The bias resistor (variants/dco2g4.yaml bias.res_l 3.50 um) keeps the full scale below
      4 mA there: 3.886 mA at ll/lh 125 C 1.98 V pre-layout, 2.9 % inside (3.447 mA at ff 125 C 1.98 V;
      `digitunebank check dco2g4 --rows ...` of 90ccf52, 2026-12-18).
    corners: [tt_27_1v80, ss_m40_1v62, ss_125_1v62, ff_m40_1v98, ff_125_1v98,
              ll_125_1v98, ll_m40_1v98, lh_125_1v98, lh_m40_1v98]
    measure: "average supply current of the core (tail DAC output) at tail code 31, oscillating, .tran bench"
  startup_margin:
    stated: "start-up margin >= 2.5"
    unit: ""
    limit: {min: 2.5}
    status: confirmed
    reason: >-
      Kept at 2.5, the requirement's figure: the oscillation starts when gm * Rp / 2 exceeds 1; milestone 1's hand
      analysis (docs/milestone1.md) found no reason to revise it. The figure is a hand figure (the spiral model's R
      sets most of Rp), so the start-up transient at both ss corners (and at hh 125 C 1.62 V) is run beside it and
      voids a margin that does not start. Held also at the kit's high-R sections (hh, hl) at 1.62 V at both
      temperature extremes: the bias resistor high gives the least tail current, hence the least gm, and hh's high C
      the lowest frequency, hence the lowest Rp. Not met at hh 125 C 1.62 V (spec/unmet.yaml).
    corners: [tt_27_1v80, ss_m40_1v62, ss_125_1v62, hh_125_1v62, hh_m40_1v62, hl_125_1v62, hl_m40_1v62]
    measure: >-
      gm of one pair device at its .op (tail at the nominal tail code, outputs balanced) times Rp/2, Rp the tank's
      differential parallel resistance at the worst code (all cells ON: lowest f, lowest Q) from the spiral model
      and the banks' Q: margin = gm * Rp / 2.
  tail_dac_dnl:
    stated: "tail DAC DNL <= 0.5 LSB"
    unit: LSB
    limit: {max_abs: 0.5}
    status: confirmed
    reason: >-
      A half-width MSB mirror gives a worst DNL of -11.0 LSB at tt (-11.6 at ss 125 C, -10.6 at ff -40 C; in LSB of
      the measured mean step; benches/tail_dac.run_tail_dac on a copy with tests/faults/msb_half.patch, of 66678dc,
      2026-12-18, the kit's ngspice init on; -13 LSB at code 16 in milestone 1's run, made without it); 16 tt_mm
      draws gave |DNL| <= 0.12 LSB. 0.5 separates both. Held also at the kit's R corners of the least (hh, 1.62 V,
      -40 C) and the most (ll, 1.98 V, 125 C) bias current: the bias resistor sets the LSB and with it the mirrors'
      overdrive, so their mismatch in LSB (largest at the least current) and their headroom (least at the most
      current).
    corners: [tt_27_1v80, ss_125_1v62, ff_m40_1v98, hh_m40_1v62, ll_125_1v98]
    measure: "DC sweep of 32 codes into a load held at the core's tail voltage; DNL(k) = step(k)/mean step - 1"
  tail_dac_inl:
    stated: "(added) tail DAC INL"
    unit: LSB
    limit: {max_abs: 1.0}
    status: added
    reason: >-
      End-point INL of a 5-bit DAC; 1 LSB keeps the amplitude-control loop's gain within ~3 %. Held at the same
      R corners as the DNL (the bias current sets the mirrors' overdrive).
    corners: [tt_27_1v80, ss_125_1v62, ff_m40_1v98, hh_m40_1v62, ll_125_1v98]
    measure: "same sweep; INL(k) = (I(k) - I(0) - k*(I(31)-I(0))/31) / LSB"
  tile_area:
    stated: "tile area <= 0.5 mm2"
    unit: mm2
    limit: {max: 0.5}
    status: confirmed
    reason: "Spiral ~0.12 mm2 + array + DACs: hand estimate ~0.25 mm2 bounding box."
    corners: [layout]
    measure: "bounding box of the generated tile layout (layout/tile.py), mm2"
