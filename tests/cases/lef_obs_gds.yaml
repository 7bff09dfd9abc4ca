# The tile GDS as the LEF obstruction check reads it (views/lef.py gds_pins: KLayout on build/dco2g4/tile/dtb_dco.gds),
# in µm: cell size and origin, each routing layer's drawn extent (datatype 20, hierarchy flattened) and the coil's
# extent (the met4/met5 shapes of the dtb_spiral instance, its leads included). Read from the tile that
# `write_lef(load_variant("dco2g4"))` made at commit 7bc5303 (2026-12-18), the run whose LEF is byte-equal to the
# committed views/dco2g4/dtb_dco.lef. The edge cases of gate "lef: obstructions" (tests/test_gates_tolerances.py,
# tests/test_gates_inputs_signoff.py) sit on these figures; tests/test_views.py holds them equal (1.5 nm) to the
# read-back of the tile that run makes.
size: [392.6, 498.05]
origin: [0.0, 0.0]
coil_cell: dtb_spiral
coil: [25.0, 129.05, 363.0, 479.05]
layers:
  li1: [5.185, 5.185, 363.29, 115.27]
  met1: [5.155, 2.305, 389.795, 115.55]
  met2: [10.01, 0.0, 389.795, 121.05]
  met3: [0.0, 1.0, 392.6, 497.05]
  met4: [1.0, 1.0, 368.025, 497.05]
  met5: [0.0, 66.78, 363.0, 479.05]
