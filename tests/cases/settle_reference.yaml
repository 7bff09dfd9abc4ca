# The settled frequency's test reference (tests/test_settle.py), written by
#   python -m digitunebank.benches.settle dco2g4 --study    (the study: docs/settling.md)
#   python -m digitunebank.benches.settle dco2g4 --fixture tests/cases/settle_reference.yaml
# netlist_sha256: sha256 of the pre-layout netlist text (netlists.write_dco) the study ran on: a test refuses a
# reference made for another design. f_ref: mean frequency (Hz, trapezoid-corrected, 2 ps, default tolerances) of a
# 60 ns .tran from the operating point, 10 ns windows from 20 ns; ref_spread_ppm: its windows'
# spread around f_ref; bench_f: benches/freq.run_codes (sign-off method) to 1 Hz, bench_ppm its offset from f_ref.
# steps: `python -m digitunebank.benches.code_step dco2g4` (step/steps.json): f_final is the bench figure of the
# new code, t_10ppm (s after the switch) the measured time to within 10 ppm of it.
variant: dco2g4
netlist_sha256: cbfdc970156543bb0f864f435549abb58de8a45e064085c474dc10a605a74c43
codes:
- corner: tt_27_1v80
  code:
  - 0
  - 0
  - 31
  f_ref: 2649792669.9
  ref_spread_ppm:
  - -1.54
  - 1.55
  bench_f: 2649783662.0
  bench_ppm: -3.4
- corner: tt_27_1v80
  code:
  - 4
  - 0
  - 31
  f_ref: 2399765343.4
  ref_spread_ppm:
  - -0.39
  - 0.45
  bench_f: 2399754712.0
  bench_ppm: -4.43
- corner: tt_27_1v80
  code:
  - 8
  - 0
  - 31
  f_ref: 2204610647.7
  ref_spread_ppm:
  - -0.23
  - 0.31
  bench_f: 2204613128.0
  bench_ppm: 1.13
- corner: ss_125_1v62
  code:
  - 0
  - 0
  - 31
  f_ref: 2647661087.9
  ref_spread_ppm:
  - -2.35
  - 2.35
  bench_f: 2647655366.0
  bench_ppm: -2.16
- corner: ss_125_1v62
  code:
  - 4
  - 0
  - 31
  f_ref: 2396496919.7
  ref_spread_ppm:
  - -0.39
  - 0.38
  bench_f: 2396495565.0
  bench_ppm: -0.57
- corner: ss_125_1v62
  code:
  - 8
  - 0
  - 31
  f_ref: 2199454771.4
  ref_spread_ppm:
  - -0.13
  - 0.09
  bench_f: 2199456748.0
  bench_ppm: 0.9
steps:
- corner: tt_27_1v80
  from:
  - 4
  - 0
  - 31
  to:
  - 3
  - 0
  - 31
  f_start: 2399754712.0
  f_final: 2456025787.2
  t_10ppm: 2.5000000000000002e-08
  first_window_ppm: 119.3
  end_ppm: -2.16
  t_after: 6.0e-08
- corner: tt_27_1v80
  from:
  - 4
  - 0
  - 31
  to:
  - 5
  - 0
  - 31
  f_start: 2399754712.0
  f_final: 2346830479.0
  t_10ppm: 1.0e-08
  first_window_ppm: 681.2
  end_ppm: 0.53
  t_after: 6.0e-08
