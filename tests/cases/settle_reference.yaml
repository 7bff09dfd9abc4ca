# The settled frequency's test reference (tests/test_settle.py), written by
#   python -m digitunebank.benches.settle dco2g4 --part long       (the study: docs/settling.md)
#   python -m digitunebank.benches.settle dco2g4 --fixture tests/cases/settle_reference.yaml
# f_ref: mean frequency (Hz, trapezoid-corrected, 2 ps, reltol 1e-4) of a 300 ns .tran whose OFF nodes start
# at the settled levels, 10 ns windows from 30 ns; ref_spread_ppm: its windows' spread around f_ref;
# today_f: benches/freq.py's deck as it is (1 ps, .op start, 8 ns skipped), today_ppm its offset from f_ref.
variant: dco2g4
codes:
- corner: tt_27_1v80
  code:
  - 0
  - 0
  - 31
  f_ref: 2661969482.0
  ref_spread_ppm:
  - -1.47
  - 2.03
  today_f: 2657940000.0
  today_ppm: -1513.7
  method_f: 2661967596.1
  method_ppm: -0.71
- corner: tt_27_1v80
  code:
  - 4
  - 0
  - 31
  f_ref: 2407387247.1
  ref_spread_ppm:
  - -0.63
  - 0.67
  today_f: 2405500000.0
  today_ppm: -783.9
  method_f: 2407383022.4
  method_ppm: -1.75
- corner: tt_27_1v80
  code:
  - 8
  - 0
  - 31
  f_ref: 2207465184.3
  ref_spread_ppm:
  - -0.13
  - 0.34
  today_f: 2207160000.0
  today_ppm: -138.3
  method_f: 2207464188.8
  method_ppm: -0.45
- corner: ss_125_1v62
  code:
  - 0
  - 0
  - 31
  f_ref: 2655328661.7
  ref_spread_ppm:
  - -2.59
  - 2.79
  today_f: 2650380000.0
  today_ppm: -1863.7
  method_f: 2655318125.8
  method_ppm: -3.97
- corner: ss_125_1v62
  code:
  - 4
  - 0
  - 31
  f_ref: 2398913490.9
  ref_spread_ppm:
  - -1.08
  - 1.19
  today_f: 2396680000.0
  today_ppm: -931.0
  method_f: 2398910599.2
  method_ppm: -1.21
- corner: ss_125_1v62
  code:
  - 8
  - 0
  - 31
  f_ref: 2198111597.8
  ref_spread_ppm:
  - -0.1
  - 0.18
  today_f: 2197780000.0
  today_ppm: -150.9
  method_f: 2198109959.2
  method_ppm: -0.75
