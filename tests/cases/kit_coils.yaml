# Geometry of the SKY130 kit's RF test coils, measured from the kit's own layout, and the kit
# inductor model each one is extracted as. Dimensions in µm.
#
# Which coil is which model: libs.tech/klayout/lvs/sky130.lvs ("INDUCTOR DERIVATIONS") derives
#   coil_1 "3 turns and internal diameter of 90um"  -> sky130_fd_pr__rf_ind_03_90
#   coil_2 "5 turns and internal diameter of 125um" -> sky130_fd_pr__rf_ind_05_125
#   coil_3 "5 turns and internal diameter of 220um" -> sky130_fd_pr__rf_ind_05_220
# i.e. ind_<turns>_<inner diameter>; the measurements below agree with that.
#
# How measured: files $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/mag/sky130_fd_pr__rf_test_coil{1,2,3}.mag
# ("magscale 1 2": 1 unit = 0.005 µm). Layers present: metal3 (the winding), metal2 (crossover
# underpasses), via2 — also confirmed in gds/sky130_fd_pr.gds (GDS layers 70/20, 69/20, 69/44 only:
# NO met4/met5). Track edges were read by intersecting all `rect` lines of the `<< metal3 >>`
# section with the horizontal line y = +10 µm (centre is at the origin; y = 0 is avoided because
# the centre-tap bar runs along it), merging touching rects:
#   coil1: x = -72.52..-65.02, -62.51..-55.01, -52.50..-45.00 | 45.00..52.50, 55.01..62.51, 65.02..
#   coil2: x = -132.5..-122.5, -117.5..-107.5, ..., -72.5..-62.5 | 62.5..72.5, ..., 122.5..132.5
#   coil3: x = -182.54..-170.04, -167.53..-155.03, ..., -122.5..-110.0 | 110.0..122.5, ..., 170.04..182.54
# outer = outer edge to outer edge, inner = the hole (matches the LVS 90/125/220 µm).
# Shape: octagon — at y = ±30 µm coil1's tracks are 10.61 µm = 7.5·√2 wide (45° edges), and the
# vertical flats span ±0.207·outer as for a regular octagon.
# note: why the own model and the kit model differ for this coil (printed under the kit-coil table by
# `python -m digitunebank.analysis.coilref`, docs/spiral_references.md). The kit models are REPORTED beside the
# own model, not held as a reference: they disagree with the kit's own coil layouts (a met3 winding cannot
# reach the kit model's Q). The model is held to a field solver instead (tests/fixtures/spiral_fieldsolver.yaml).
coils:
  - model: sky130_fd_pr__ind_03_90
    layout: sky130_fd_pr__rf_test_coil1
    geom: {shape: octagon, turns: 3, width: 7.5, spacing: 2.51, outer: 145.04, metal: met3, parallel_metal: none}
    inner_measured: 90.0
    note: "Q: the layout is met3 only, yet the kit model's series R at 1 MHz, read as a sheet resistance over the drawn winding, is far below met3's (tlef); with met3's sheet resistance even the loss-free bound omega L / R_dc stays below the kit model's Q at 2.4 GHz, so no met3 coil model can meet it"
  - model: sky130_fd_pr__ind_05_125
    layout: sky130_fd_pr__rf_test_coil2
    geom: {shape: octagon, turns: 5, width: 10.0, spacing: 5.0, outer: 265.0, metal: met3, parallel_metal: none}
    inner_measured: 125.0
    note: "Q: the layout is met3 only, yet the kit model's series R at 1 MHz, read as a sheet resistance over the drawn winding, is far below met3's (tlef); with met3's sheet resistance even the loss-free bound omega L / R_dc stays below the kit model's Q at 2.4 GHz, so no met3 coil model can meet it"
  - model: sky130_fd_pr__ind_05_220
    layout: sky130_fd_pr__rf_test_coil3
    geom: {shape: octagon, turns: 5, width: 12.5, spacing: 2.51, outer: 365.08, metal: met3, parallel_metal: none}
    inner_measured: 220.0
    note: "Q: the layout is met3 only, yet the kit model's series R at 1 MHz, read as a sheet resistance over the drawn winding, is far below met3's (tlef); with met3's sheet resistance even the loss-free bound omega L / R_dc stays below the kit model's Q at 2.4 GHz, so no met3 coil model can meet it; L: 2.4 GHz lies close to the kit model's self-resonance (column f0/f_srf), where Im Z / omega depends on R and C, not only on L: compare the static L columns"
