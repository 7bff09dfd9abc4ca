# A settled frequency (issue 15, item 2)

Commands (each figure below comes from one of them; all write under `build/dco2g4/settle/`):
- `python -m digitunebank.benches.settle dco2g4 --study`: the check's bench against a long run, per corner and
  code (`study.json`);
- `python -m digitunebank.benches.code_step dco2g4`: settling after a coarse code change (`step/steps.json`);
- `python -m digitunebank.benches.settle dco2g4 --report` prints the tables below from those two files (pasted
  here as printed); `--fixture tests/cases/settle_reference.yaml` writes the test reference from them;
- `pytest tests/test_settle.py` holds the bench to the reference (gate "settle: frequency vs long run") and runs
  one code step live (gate "settle: 10 ppm band after a code change").

All decks: the pre-layout DCO top of `benches/freq.py` (same netlist, ideal supplies and code drivers, `.op` start
with the bench's `.ic` kick), `.options klu`, trapezoid at 2 ps with the frequency corrected as
f = tan(pi f h)/(pi h), ngspice's default tolerances. The windowed decks (`settle.tran_deck`) read the frequency
of each window by a least-squares line through its zero crossings and print it to 1 Hz (MHz + Hz); node means are
taken over whole periods. CPU is the ngspice process's own (user + system), measured while a full sign-off flow ran
on the same 8 cores (with it, 10-12 s CPU per simulated ns on this top: 623-745 s per 60 ns long run, ~790 s per
75 ns step deck, 184-216 s per 18 ns bench deck).

## Why the resistor (before / now)

Before (branch state up to 0c81087, the floating-node study of this file's previous version): an OFF medium cell's
switch nodes x, y were held only by a sub-threshold bias nfet to bb. The tank's swing, coupled through the MIMs,
made that nfet a peak detector: the node mean pumped up logarithmically (20-30 mV per doubling of time) for
~0.1-0.3 ms, to a level set at tt by junction leakage and ngspice's gmin. So the check's bench, which reads the
frequency at 8-20 ns, read low wherever cells were OFF: before, at tt coarse 0 / 4 / 8, -1476 / -785 / -152 ppm
against a settled 300 ns run (ss 125 C: -1851 / -947 / -172 ppm), and after a coarse code change the frequency
needed ~0.2-0.3 ms (node model beyond the .tran) to come within 10 ppm. A settled method (a one-cell DC balance of
the averaged node current, nodes started there) matched the long run but cost 1.6x the CPU and depended on gmin.

Now (h-bias, `cells/medium.py`): each node also has a bias resistor to bb (res_xhigh_po_0p35, 3 x 10 um in series,
~240 kohm). It holds an OFF node at bb = vdd (tau = R C_node, ~7 ns); the nfet's rectification only pulls the mean
a fraction of a mV below it. The operating point is the settled state: the floating-node machinery (DC balance,
node .ic starts, gmin probe, creep fits, node model) is gone from `benches/settle.py` and `benches/code_step.py`.

## The check's bench against a long run (table 1, 2)

`settle.run_study`: per corner (tt_27_1v80, ss_125_1v62) and coarse code 0 / 4 / 8 (medium 0, tail 31), the bench
figure as the checks read it (`benches/freq.run_codes`, sign-off method) and a 60 ns run of the same deck from the
operating point in 10 ns windows; the reference is the mean of the windows from 20 ns (why these lengths and not
200 ns: the docstring of `benches/settle.py`; in short ~8 tau of the bias network at 10-12 s CPU per ns).
The tables below are in the order `--report` prints them: table 1 the bench against the long run, table 2 the
OFF-node mean and the frequency per window of the long runs, table 3 the code steps, table 4 their windows.

Reading tables 1 and 2 (below): the bench reads within -4.4..+1.1 ppm of the long run at tt and -2.2..+0.9 ppm at
ss 125 C (gate limit 20 ppm); the long runs' windows from 20 ns stay within +-2.3 ppm of their mean, with no trend.
The first 10 ns hold the kick's transient (-923..+154 ppm; the amplitude above its final value), 10-20 ns is
within 3.4 ppm. The OFF-node mean is at vdd less 0.1 mV from 20 ns on (1.7999-1.8000 V at tt, 1.6199-1.6200 V at
ss 1.62 V), 3-4 mV below it in 0-10 ns (the kick moves the nodes through the MIMs). Before, the same bench read
-152..-1851 ppm (above).

## Settling after a code change (table 3, 4)

`benches/code_step.py`: from the operating point at coarse 4 (tt, tail 31), at T_SW = 15 ns the four bit lines of
one coarse unit switch (ideal PWL, 10 ps edge) to coarse 3 (cells switched OFF, frequency up) or coarse 5 (cells
switched ON, frequency down); 60 ns after the switch in 5 ns windows. The final value is the check's bench figure of
the new code (`run_codes`), not the step deck's own. t_10ppm (`code_step.settle_time`) is the end of the first
window from which every window stays within 10 ppm of it, counted from the switch: a 5 ns resolution, rounded up.

What the tables show:
- the coarse step itself (~2.3 %) is done within the window that holds the switch;
- cells switched ON: the switch and the bias nfets pull their nodes to vss within the window that holds the switch
  (mean 0.24 V over it, 0.2 mV from the next on); within 10 ppm after 10 ns, i.e. from the first whole window
  after the switch;
- cells switched OFF: their nodes climb from ~0 V to bb = vdd through the bias resistors (window means 1.13,
  1.59, 1.71, 1.76, 1.79 V; the gap to vdd shrinks ~0.4x per 5 ns, tau ~5.5 ns) and the frequency comes up from
  below with them: within 10 ppm after 25 ns;
- the cells that stay OFF hold within 1 mV of vdd through the step; the last window is -2.2 / +0.5 ppm off the
  bench's figure of the new code (the end-of-run column); single 5 ns windows scatter by up to ~4.6 ppm.
Before (floating nodes): 0.2-0.3 ms to within 10 ppm. For a PLL designer: after a coarse step the frequency is
within 10 ppm of its final value in 10-25 ns (tt, one coarse unit).

## Tables (`--report`)

Long run: 60 ns from the operating point, ngspice's default tolerances, 2 ps, 10 ns windows, reference = mean of the windows from 20 ns.

| corner | coarse | bench (run_codes) GHz | long-run reference GHz | bench vs reference ppm | windows from 20 ns: spread ppm | 0-10 ns / 10-20 ns window ppm | CPU s bench / long |
|---|---|---|---|---|---|---|---|
| tt_27_1v80 | 0 | 2.649784 | 2.649793 | -3.4 | -1.5..+1.6 | -923.4 / -3.4 | 184 / 666 |
| tt_27_1v80 | 4 | 2.399755 | 2.399765 | -4.4 | -0.4..+0.5 | -706.8 / -2.5 | 188 / 661 |
| tt_27_1v80 | 8 | 2.204613 | 2.204611 | +1.1 | -0.2..+0.3 | -331.3 / -0.5 | 191 / 672 |
| ss_125_1v62 | 0 | 2.647655 | 2.647661 | -2.2 | -2.3..+2.3 | -878.1 / -3.3 | 210 / 745 |
| ss_125_1v62 | 4 | 2.396496 | 2.396497 | -0.6 | -0.4..+0.4 | -395.6 / -1.2 | 216 / 623 |
| ss_125_1v62 | 8 | 2.199457 | 2.199455 | +0.9 | -0.1..+0.1 | +154.1 / +0.5 | 214 / 681 |

OFF-node mean (V, all OFF x and y nodes, whole periods of each window) and the window's frequency (ppm from the reference) vs time:

| corner | coarse | 0-10 ns | 10-20 ns | 20-30 ns | 30-40 ns | 40-50 ns | 50-60 ns |
|---|---|---|---|---|---|---|---|
| tt_27_1v80 | 0 | 1.7963 (-923.4) | 1.7995 (-3.4) | 1.7999 (+0.0) | 1.7999 (-1.5) | 1.8000 (+1.6) | 1.7999 (-0.1) |
| tt_27_1v80 | 4 | 1.7965 (-706.8) | 1.7995 (-2.5) | 1.7999 (-0.4) | 1.7999 (+0.5) | 1.7999 (+0.3) | 1.7999 (-0.4) |
| tt_27_1v80 | 8 | 1.7966 (-331.3) | 1.7996 (-0.5) | 1.7999 (-0.2) | 1.8000 (-0.1) | 1.8000 (+0.1) | 1.8000 (+0.3) |
| ss_125_1v62 | 0 | 1.6170 (-878.1) | 1.6196 (-3.3) | 1.6199 (-0.0) | 1.6199 (-2.3) | 1.6199 (+2.3) | 1.6199 (-0.0) |
| ss_125_1v62 | 4 | 1.6171 (-395.6) | 1.6196 (-1.2) | 1.6199 (-0.3) | 1.6199 (+0.3) | 1.6199 (+0.4) | 1.6200 (-0.4) |
| ss_125_1v62 | 8 | 1.6171 (+154.1) | 1.6196 (+0.5) | 1.6199 (-0.1) | 1.6200 (-0.0) | 1.6200 (+0.1) | 1.6200 (+0.1) |

| step | f start -> final (bench) GHz | step ppm | first window after the switch ppm | t_10ppm | end of run ppm | CPU s |
|---|---|---|---|---|---|---|
| tt_27_1v80 coarse 4 -> 3 | 2.399755 -> 2.456026 | +23449 | +119.3 | 25 ns | -2.2 (at 75 ns) | 791 |
| tt_27_1v80 coarse 4 -> 5 | 2.399755 -> 2.346830 | -22054 | +681.2 | 10 ns | +0.5 (at 75 ns) | 789 |

Per 5 ns window (start, ns from the switch): frequency in ppm from the final value (before the switch: from the start value), mean of the switched cells' x and y nodes (V), of the cells OFF throughout (V):

tt_27_1v80 coarse 4 -> 3:

| window ns | ppm | switched nodes V | staying OFF V |
|---|---|---|---|
| -5 | +0.5 (vs start) | 0.0001 | 1.7993 |
| +0 | +119.3 | 1.1348 | 1.8001 |
| +5 | -103.6 | 1.5912 | 1.7999 |
| +10 | -35.1 | 1.7146 | 1.7999 |
| +15 | -13.0 | 1.7639 | 1.7999 |
| +20 | -4.8 | 1.7857 | 1.7999 |
| +25 | -4.0 | 1.7937 | 1.7999 |
| +30 | +3.5 | 1.7974 | 1.7999 |
| +35 | +4.1 | 1.7989 | 1.7999 |
| +40 | -3.0 | 1.7995 | 1.7999 |
| +45 | +0.8 | 1.7998 | 1.7999 |
| +50 | +0.9 | 1.7999 | 1.7999 |
| +55 | -2.2 | 1.7999 | 1.7999 |

tt_27_1v80 coarse 4 -> 5:

| window ns | ppm | switched nodes V | staying OFF V |
|---|---|---|---|
| -5 | +0.5 (vs start) | 1.7993 | 1.7993 |
| +0 | +681.2 | 0.2383 | 1.7995 |
| +5 | +4.6 | 0.0001 | 1.7999 |
| +10 | +0.5 | 0.0002 | 1.7999 |
| +15 | -0.2 | 0.0001 | 1.7999 |
| +20 | +2.0 | 0.0002 | 1.7999 |
| +25 | +3.6 | 0.0001 | 1.7999 |
| +30 | -0.6 | 0.0002 | 1.7999 |
| +35 | -0.2 | 0.0002 | 1.7999 |
| +40 | +4.3 | 0.0002 | 1.7999 |
| +45 | +2.4 | 0.0002 | 1.7999 |
| +50 | +1.6 | 0.0002 | 1.7999 |
| +55 | +0.5 | 0.0002 | 1.7999 |


## What the tests hold (`tests/test_settle.py`)

- the reference (`tests/cases/settle_reference.yaml`) names this variant and the sha256 of the pre-layout netlist
  text; a reference made for another design fails; its long runs were flat (windows within 6 ppm of their mean);
- gate "settle: frequency vs long run": the bench, run live, at tt coarse 0 and ss 125 C coarse 4 within 20 ppm of
  the reference; 20 ppm + 1 Hz fails and 20 ppm - 1 Hz passes, both signs; the band top (tt coarse 0) is also
  `test_check_reads_the_settled_frequency`;
- gate "settle: 10 ppm band after a code change": the band-edge cases of `settle_time` (10.001 ppm outside, 9.999
  inside), and one live step (tt coarse 4 -> 3, 40 ns after the switch): the first window is more than 10 ppm off,
  t_10ppm exists and is at most the measured 25 ns plus two windows (a single window scatters a few ppm; a
  slower mechanism would move it by more), checked against the fixture's final value (the bench figure of coarse 3).
