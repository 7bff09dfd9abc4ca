# Values one measurement resolution past each spec row's limit (the check must FAIL them) and one resolution
# inside (it must PASS them), on every side of the limit. Written here from the stated figures and the milestone-1
# revision, independently of spec/dco.yaml: a limit typed wrong there, or a min and max swapped, flips a case.
# Resolutions: frequency 1e-5 GHz (10 kHz, ~4 ppm: the .tran frequency resolves ~1 ppm), tuning range 0.001 %,
# step DNL 1e-4 LSB, core current 1e-3 mA, start-up margin 1e-3, tail DNL/INL 1e-3 LSB, area 1e-6 mm2 (1 um2).
# band_covers_centre takes (fmin, fmax) in GHz.
centre_frequency:   {past: [2.32799, 2.47201], inside: [2.32801, 2.47199]}
band_covers_centre: {past: [[2.40001, 2.6], [2.2, 2.39999]], inside: [[2.39999, 2.6], [2.2, 2.40001]]}
tuning_range:       {past: [14.999], inside: [15.001]}
coarse_step_dnl:    {past: [0.1501, -0.1501], inside: [0.1499, -0.1499]}
coarse_monotonic:   {past: [false], inside: [true]}
core_current:       {past: [4.001], inside: [3.999]}
startup_margin:     {past: [2.499], inside: [2.501]}
tail_dac_dnl:       {past: [0.501, -0.501], inside: [0.499, -0.499]}
tail_dac_inl:       {past: [1.001, -1.001], inside: [0.999, -0.999]}
tile_area:          {past: [0.500001], inside: [0.499999]}
