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
  f_ref: 2653807224.0
  ref_spread_ppm:
  - -5.22
  - 4.77
  today_f: 2649890000.0
  today_ppm: -1476.1
  method_f: 2653803327.8
  method_ppm: -1.47
- corner: tt_27_1v80
  code:
  - 4
  - 0
  - 31
  f_ref: 2402056461.7
  ref_spread_ppm:
  - -1.71
  - 0.86
  today_f: 2400170000.0
  today_ppm: -785.4
  method_f: 2402052285.7
  method_ppm: -1.74
- corner: tt_27_1v80
  code:
  - 8
  - 0
  - 31
  f_ref: 2205295338.9
  ref_spread_ppm:
  - -1.41
  - 2.92
  today_f: 2204960000.0
  today_ppm: -152.1
  method_f: 2205294305.9
  method_ppm: -0.47
- corner: ss_125_1v62
  code:
  - 0
  - 0
  - 31
  f_ref: 2651827684.8
  ref_spread_ppm:
  - -3.58
  - 2.92
  today_f: 2646920000.0
  today_ppm: -1850.7
  method_f: 2651820018.9
  method_ppm: -2.89
- corner: ss_125_1v62
  code:
  - 4
  - 0
  - 31
  f_ref: 2398891539.3
  ref_spread_ppm:
  - -1.5
  - 1.54
  today_f: 2396620000.0
  today_ppm: -946.9
  method_f: 2398888497.2
  method_ppm: -1.27
- corner: ss_125_1v62
  code:
  - 8
  - 0
  - 31
  f_ref: 2199868390.4
  ref_spread_ppm:
  - -8.34
  - 3.51
  today_f: 2199490000.0
  today_ppm: -172.0
  method_f: 2199867668.7
  method_ppm: -0.33
