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
  f_ref: 2657185417.5
  ref_spread_ppm:
  - -1.39
  - 1.93
  today_f: 2653280000.0
  today_ppm: -1469.8
  method_f: 2657182500.2
  method_ppm: -1.1
- corner: tt_27_1v80
  code:
  - 4
  - 0
  - 31
  f_ref: 2404409614.8
  ref_spread_ppm:
  - -1.15
  - 0.97
  today_f: 2402550000.0
  today_ppm: -773.4
  method_f: 2404404821.0
  method_ppm: -1.99
- corner: tt_27_1v80
  code:
  - 8
  - 0
  - 31
  f_ref: 2206585499.8
  ref_spread_ppm:
  - -0.1
  - 0.14
  today_f: 2206280000.0
  today_ppm: -138.4
  method_f: 2206584403.6
  method_ppm: -0.5
- corner: ss_125_1v62
  code:
  - 0
  - 0
  - 31
  f_ref: 2652643480.9
  ref_spread_ppm:
  - -2.85
  - 2.27
  today_f: 2647770000.0
  today_ppm: -1837.2
  method_f: 2652634213.9
  method_ppm: -3.49
- corner: ss_125_1v62
  code:
  - 4
  - 0
  - 31
  f_ref: 2398359173.1
  ref_spread_ppm:
  - -0.84
  - 1.39
  today_f: 2396130000.0
  today_ppm: -929.5
  method_f: 2398356313.3
  method_ppm: -1.19
- corner: ss_125_1v62
  code:
  - 8
  - 0
  - 31
  f_ref: 2198569839.3
  ref_spread_ppm:
  - -0.12
  - 0.19
  today_f: 2198230000.0
  today_ppm: -154.6
  method_f: 2198568667.7
  method_ppm: -0.53
