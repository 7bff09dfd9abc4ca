# Milestone 1: hand analysis and sizing of dco2g4 (2.4 GHz)

Every number here was printed by `digitunebank analyze dco2g4` (writes `build/dco2g4/analysis.json`) unless a line
names another command. Run: the figures were committed in `3e31334` (2026-12-16 01:39) with the code that printed
them, on milestone 1's tank (coil outer 300 µm, fixed MIM 0.43 pF); the run's own commit is not recorded. Today's
hand analysis of the committed design (338 µm coil) is the datasheet's *Hand analysis* (`docs/datasheet_dco2g4.md`).
Kit models: `libs.tech/combined/sky130.lib.spice` (tt/ss/ff, `tt_mm` for mismatch).

## Chosen sizes and why
(The tank below is milestone 1's. After extraction it was revised - coil outer 338 µm, pair finger 2.0 µm (2.4 µm tried and backed out), no fixed
MIM, wiring allowance 0.29 pF - for the reasons written beside each value in `variants/dco2g4.yaml` and in the
README's "After extraction"; the spec limits were not changed.)
| block | choice | why |
|---|---|---|
| spiral | octagon, 3 turns, w 6 µm, s 3 µm, outer 300 µm, met5 ∥ met4, centre tap to vdd | Swept with the own Yue–Wong model for the largest Rp = Q·ωL at 2.4 GHz with f_srf ≥ 3·f: L = 5.37 nH (L_eff 5.91 nH at 2.4 GHz), R_dc 8.1 Ω, R(2.4 GHz) 11.0 Ω (skin + crowding), **Q = 5.6**, f_srf 8.69 GHz, δ = 3.6. The thesis's eq. 3.8.1-4 with this coil's K' = C_par/L = 1.05e-5 F/H and δ gives L = 5.63 nH and eq. 3.8.1-5 C = 0.72 pF: the chosen coil is within 5 % of the thesis's choice. A wide 2-turn coil (12 µm) was rejected: current crowding gives Q 4.5 at 2.7 nH, Rp ~190 Ω, unreachable start-up at 4 mA. |
| medium cell | MIM 3×3 µm (×2, series through the switch), switch nfet 4×2 µm / 0.15, floating nodes biased by two 0.42/0.15 nfets (gate vdd, source = inverted bit: ON low-ohmic to vss, OFF sub-threshold), bit inverter in the cell | Con 9.92 fF, Coff 1.85 fF (ratio 5.36), Q_on 59, Q_off 747 at tt (.ac of one cell, `benches/cell_ac.py`). Pull-up pfets (the first try) gave Q_off 1.3–10: the OFF cell's loss dominated the tank; the sub-threshold bias of the thesis's fine cell fixes it. The switch width is the Q_on/ratio compromise of §3.8.2: 2×4 µm gives Q_on 59 at ratio 5.4 (1×4 µm: ratio 6.4 but Q_on 28). |
| tuning DAC | 8 coarse units × 4 medium cells (array 4×8, bit mixing on), medium bank 4 cells | ΔC per cell 8.07 fF; 36 cells span 0.60–0.89 pF. Coarse step 51.8 MHz, medium step 12.9 MHz at the centre. |
| fixed tank C | MIM 0.43 pF differential, layout allowance 0.06 pF, pair 0.044 pF, bank OFF 0.067 pF | Puts the centre at 2.393 GHz: band 2.177–2.609 GHz, **tuning range 18.1 %**. |
| pair | nfet_01v8 60 fingers × 2 µm / 0.15 per side | gm 18.2 mS at tt / 14.1 mS at ss 125 °C at the full-scale tail current; sized for a worst-corner margin of at least 2.5 (see below). |
| tail DAC | 5-bit binary, unit nfet mirror 12 µm (nf 2) / 1 µm, switch pairs 2/0.15 scaled with the bit, res_xhigh_po 0.69 × 3.35 µm bias | 90.0 µA unit, 2.79 mA full scale at tt; 2.24 mA (ss −40 °C 1.62 V) … 3.33 mA (ff 125 °C 1.98 V) (`benches/tail_dac.py`, `pytest tests/test_tail_dac.py`). Start-up and frequency benches run at the full-scale code 31: the amplitude loop starts there. |

Start-up gm margin = gm·Rp/2 at the worst code (all cells ON, lowest f = 2.18 GHz); Rp from the spiral model, the cells'
Q_on and the pair's gds (.op at the tail DAC's own current per corner, `benches/pair_op.py`):

| corner | I_tail | gm | Rp (spiral / cells / pair share of the loss) | margin | pair at half width |
|---|---|---|---|---|---|
| tt 27 °C 1.80 V | 2.79 mA | 18.2 mS | 340 Ω (74/3/23 %) | 3.10 | 2.58 |
| ss −40 °C 1.62 V | 2.24 mA | 17.7 mS | 368 Ω (81/3/16 %) | 3.26 | 2.68 |
| ss 125 °C 1.62 V | 2.34 mA | 14.1 mS | 378 Ω (82/5/13 %) | **2.65** | **2.13 (fails)** |

Mismatch: 30 draws of one medium cell in `tt_mm` give σ(ΔC) = 0.165 %; a coarse unit (four cells) σ = 0.083 % LSB.

## Specification rows: confirmed or revised (spec/dco.yaml holds the same text)
| row | stated | milestone limit | status | number behind it |
|---|---|---|---|---|
| centre frequency | 2.4 GHz | 2.328–2.472 GHz at tt | revised (tolerance added) | hand centre 2.393 GHz; band-coverage row added to hold 2.4 GHz at all corners |
| band covers 2.4 GHz | — | fmin ≤ 2.4 ≤ fmax, 5 corners | added | 2.177–2.609 GHz at tt |
| tuning range | ≥ 15 % | ≥ 15 % | confirmed | 18.1 % |
| coarse step DNL | ≤ ±0.25 LSB with bit mixing | ≤ ±0.15 LSB | revised | see contradiction 2 |
| coarse monotonicity | — | monotonic | added | |
| core current | ≤ 4 mA | ≤ 4 mA | confirmed | 2.79 mA tt, 3.33 mA at ff 125 °C 1.98 V at tail code 31 |
| start-up margin | ≥ 2.5 | ≥ 2.5 | confirmed | 2.65 worst (ss 125 °C) |
| tail DAC DNL | ≤ 0.5 LSB | ≤ 0.5 LSB | confirmed | MSB at half width: −13 LSB |
| tail DAC INL | — | ≤ 1 LSB | added | |
| tile area | ≤ 0.5 mm² | ≤ 0.5 mm² | confirmed | hand estimate 0.199 mm² (spiral + 50 µm keep-out + cells ×2 + 0.02 mm²) |

## Contradiction 1: the step DNL definition
f ∝ C^−1/2, so over this band the frequency step shrinks from the top to the bottom by about (fmax/fmin)³ =
(2.609/2.177)³ = 1.72: a DNL taken against the mean *frequency* step would read ±0.3 LSB for a perfect bank and so
measure the tank, not the bank. The spec now defines the step DNL in the capacitance domain: y(k) = 1/f(k)² ∝ C_tank(k),
d(k) = y(k+1) − y(k), DNL(k) = d(k)/mean(d) − 1. A perfect bank gives 0 whatever L is (`check.step_dnl`); measured on
the healthy schematic with bit mixing (pre-layout gradient model on), |DNL| < 0.001 LSB (`digitunebank check dco2g4`).

## Contradiction 2: fault detectability of the step DNL limit
A coarse unit short of one medium cell steps 3/4 of the others: −0.25 LSB, and after normalising to the mean of 8 steps
(one of them short) 0.75/(1 − 0.25/8) − 1 = −0.226 LSB; a ±0.25 limit cannot reject it. The healthy budget is far smaller:
mismatch σ 0.09 % LSB per coarse step (so 4σ < 0.004 LSB) and the systematic residue with bit mixing < 0.001 LSB before
layout. The limit is revised once to ±0.15 LSB: the healthy bank passes with > 0.1 LSB margin, leaving room for the
interconnect errors extraction will add, and the faulted bank fails by ~0.08 LSB (`pytest tests/test_faults.py`).

For the other two planted faults (measured at milestone 1, not a reason for any size): the pair at half width dropped
the ss 125 °C margin from 2.65 to 2.13 (< 2.5, fails; gm falls to 0.74–0.76× at half width, strong inversion at this
current density); the tail-DAC MSB mirror at half width gives DNL −13 LSB at code 16 against the ±0.5 LSB limit. (That run, like every run before 2026-12-18, was made without the kit's ngspice init; with it the same fault reads −11.0 LSB at tt: spec/dco.yaml, tail_dac_dnl.)

## Known limits of this analysis
- The kit's inductor models (`ind_05_125`, `ind_05_220`) are not a clean reference for a met5 coil: their layouts
  (`rf_test_coil2/3`) are met3 with a met2 underpass, and their series R implies ~0.01 Ω/sq, 4–5× below the kit's own
  met3 sheet resistance. The own model matches their L within 7 % (ind_03_90, ind_05_125) but not their Q. (Milestone 1
  recorded these as strict expected failures; since issue 14 the comparison is a report, `digitunebank coils dco2g4`,
  in `docs/spiral_references.md`, and the model is held to a field solver instead, with its misses in
  `spec/unmet.yaml`.)
- Substrate resistivity is not published by the kit: Csub/Rsub rest on 10 Ω·cm over 30 µm (`analysis/stack.py`).
- The combined MIM model is area-only: no perimeter capacitance or plate resistance in Con/Coff.
