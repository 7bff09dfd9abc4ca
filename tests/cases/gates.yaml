# Every gate the project applies besides the spec rows (those are added from spec/dco.yaml as "spec: <row>").
# Each needs a collected test case just past its limit, marked @pytest.mark.gate(name, "past") (the gate must
# fail it), and one just inside, @pytest.mark.gate(name, "inside") (the gate must pass it); conftest.py refuses a
# whole-suite run where one is missing, and the closing table lists each case as CAUGHT / PASSES.
gates:
  "lvs: device width":             "netgen (signoff/netgen_setup.tcl): a MOSFET width one grid step (5 nm) off fails; drawn as in the schematic passes"
  "lvs: device length":            "netgen (signoff/netgen_setup.tcl): a MOSFET length one grid step (5 nm) longer fails, clean on both DRC decks; drawn as in the schematic passes"
  "lvs: port order":               "signoff/lvs.py: the extracted .subckt port list in the schematic's order (netgen matches top-level pins by name): two ports swapped fails; the healthy netlists pass"
  "lvs: metal-resistor tolerance": "netgen: res_generic_m* W/L within 1 %: the spiral's rm5 marker 1.5 % long fails, 0.5 % passes"
  "lvs: reference":                "layout/reference.py check: the LVS reference differs from the simulated netlist by exactly the listed substitutions: one MOSFET a grid step wider, a substitution not made or one device more fails; the healthy references pass"
  "drc: spacing, Magic":           "Magic drc(full): a spacing one grid step below the rule fails, exactly at the rule passes"
  "drc: spacing, KLayout":         "the kit's sky130A_mr.drc: a spacing one grid step below the rule fails, exactly at the rule passes"
  "drc: front-end rules, Magic":   "Magic drc(full) on the shared case c-feol-drc: poly.2 (0.20 um, rule 0.21) and capm.2a (0.80 um, rule 0.84) fail, each exactly at its rule passes"
  "drc: front-end rules, KLayout": "the kit's sky130A_mr.drc with every section switch on (signoff/drc.py KLAYOUT_SECTIONS) and its log holding every section and rule-group line the deck logs (check_deck_log), on the shared case c-feol-drc: poly.2 (0.20 um) and capm.2a (0.80 um) fail, each exactly at its rule passes; a log lacking a section fails"
  "density: minimum":              "signoff/density.py (limits of layout/fill.py): a layer just under its minimum density fails, just over passes"
  "density: maximum":              "signoff/density.py: a layer just over its maximum density fails, just under passes"
  "coil keep-out":                 "signoff/keepout.py KEEP_UM 10 um: a fill shape one 5 nm grid step closer than 10 um in plan view to the coil's met3-met5 fails (every fill layer, a corner measured Euclidean), exactly at 10 um passes"
  "views: model frequency":        "views/run.py F_TOL_REL 500 ppm: Verilog-A vs .tran at the coarse codes and the all-on code"
  "views: model frequency off-line": "views/run.py F_TOL_OFF 500 ppm: at the sweep's off-line check codes"
  "views: model amplitude and current": "views/run.py A_TOL_REL 3 %: amplitude and supply current of the model vs .tran"
  "lef: pin and size geometry":    "views/lef.py compare: LEF vs GDS within 1.5 nm"
  "lef: obstructions":             "views/lef.py compare (obs_problems): every routing layer the GDS draws (li1, met1..met5) obstructed in the LEF over its drawn extent less the edge strip (1 um, or its pins' depth), met4 and met5 over the coil (dtb_spiral's met4/met5 extent), within 1.5 nm: the met5 obstruction 2 nm short of an edge or cut by a 2 nm gap over the coil fails, 1 or 1.5 nm short, exact or grown passes; no OBS section, a layer left out, an OBS statement that does not parse, OpenROAD reading other rectangles than the text holds, a GDS read-back without the coil fail"
  "mc: tracking":                  "mc.py TRACK_TOL_HZ 1 MHz: |f_est - f_tran| at every .tran code of a draw"
  "mc: anchor agreement":          "mc.py AGREE_TOL_HZ 0.5 MHz: the middle code after the two-anchor map"
  "spiral: L vs field solver":     "tests/test_spiral.py: the lumped model's series L vs FastHenry within the stated tolerance"
  "spiral: R vs field solver":     "tests/test_spiral.py: the lumped model's series R vs FastHenry within the stated tolerance"
  "startup: oscillates":           "benches/startup.py startup_verdict: final amplitude >= AMP_MIN 0.1 V (1 mV under fails, at it passes)"
  "startup: grows past the kick":  "benches/startup.py startup_verdict: final amplitude >= 2x the kick's first half-cycle peak"
  "startup: settled":              "benches/startup.py startup_verdict: envelope drift over the last 2 ns < 2 % (strict)"
  "startup: transient complete":   "benches/startup.py transient_complete: the transient reached 0.99 T_STOP (one max step short fails)"
  "views: sweep oscillation amplitude": "views/sweep.py oscillates: amplitude >= 50 mV"
  "views: sweep amplitude held":   "views/sweep.py oscillates: amplitude of the last 2 ns >= half the window's"
  "placement: bit mixing centroid": "placement.check_mixed: a table with bit mixing on passes only if every coarse unit's four cells are centred on the array centre (integer sums in the table's grid, exact for a linear gradient); one cell of two units swapped (a quarter column off each) fails, the mixed tables pass; applied by coarse_array and, on the array read back from the drawn tuning DAC, by layout/tuning_dac.py check_placement"
  "tail dac: common centroid read back": "layout/tail_dac.py check_common_centroid on the mirror array read back from the drawn cell (read_back: .mag positions, extracted connections): dummies all round, 2^k units of bit k, every bit of more than one unit centred on the array centre (exact), bit 0 and R next to the centre and point-symmetric; two units of bits 3 and 4 swapped fails, the drawn array passes"
  "tail dac: full scale above zero code": "benches/tail_dac.py linearity: full-scale current above the zero code's (a dead DAC raises)"
  "sim: kit ngspice init":        "ngspice.write_init / deckread.compare: every deck's folder holds the kit's ngspice init (libs.tech/combined/spinit: ngbehavior=hsa) and one thread; one line lacking fails, the written init passes; a missing init (deck folder or kit) or one that sets nothing / is cut short fails"
  "decks: supply read-back":       "deckread.compare: a deck's vdd equal to its corner's within 1e-9 relative (10 nV off fails; 1 nV off or the same value written differently passes)"
  "decks: temperature read-back":  "deckread.compare: a deck's .temp equal to its corner's within 1e-9 relative (2e-7 C off at 125 C fails, 1e-7 C passes)"
  "check: coarse monotonic":       "check.monotonic_down: every coarse step lowers the frequency (a 0 Hz step fails, -1 Hz passes)"
  "pex: exact merge":              "pex.merge_parallel: transistors merge only when model, every parameter and every net are equal (D/S swapped with their areas for the kit models proven symmetric); one 5 nm grid step in w or l, one digit of an area, one net, another model or multiplier keeps two devices"
  "pex: D/S symmetric model":      "tests/test_pex_merge.py SYM_TOL 1e-9: a kit model merged D/S swapped carries the same terminal currents swapped (areas swapped with the nets) within 1e-9 of the largest; one extractor digit (1e-4 um^2) of source area off fails"
  "pex: merge equivalence":        "pex.MERGE_TOL: raw vs merged extraction on the same bench, .op node voltages within 1 uV, .tran frequency within 10 ppm, amplitude and supply current within 0.1 % (inclusive)"
  "method: frequency vs reference": "benches/method.py F_TOL 10 ppm: the sign-off deck's frequency vs the reference deck's (less its 1 ps step error); 2 ps uncorrected and 1 Hz past fail, 1 Hz inside passes"
  "method: amplitude vs reference": "benches/method.py AI_TOL 0.1 %: the sign-off deck's amplitude vs the reference deck's"
  "method: supply current vs reference": "benches/method.py AI_TOL 0.1 %: the sign-off deck's supply current vs the reference deck's"
  "method: step DNL vs reference": "benches/method.py DNL_TOL 0.001 LSB: step DNL over coarse 3-4-5, sign-off vs reference"
  "method: start-up t90 at 4 ps": "benches/startup.py STEP_T90_TOL 1 %: t90 at the start-up bench's 4 ps step vs a 2 ps run"
  "settle: frequency vs long run": "benches/settle.agrees: the settled method's frequency within 20 ppm of a 300 ns run started at the settled levels (tests/cases/settle_reference.yaml): 1 Hz past fails, 1 Hz inside passes; today's unsettled bench window fails"
  "settle: node levels converged": "benches/settle.converged PPM_RUN 5 ppm: a frequency run whose OFF nodes sit within 5 ppm (n_off x S_NODE 0.1 ppm/mV per node x their distance from the level their own swing settles at) is taken as settled, else it runs again; 1 nV past the distance at 72 nodes fails, 1 nV inside passes"
  "settle: step DNL start":        "benches/settle.dnl_start_agrees DNL_START_TOL 0.002 LSB: the step-DNL sweeps start from the operating point (check.DNL_SETTLED); every step's DNL within 0.002 LSB of the settled start's (tt, the short check's codes); 1e-6 LSB past fails, inside passes"
  "settle: 10 ppm band after a code change": "benches/code_step.settle_time: a sample 10.001 ppm off the final value counts as outside the band, 9.999 ppm inside"
