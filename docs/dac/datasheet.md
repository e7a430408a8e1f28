# Feedback DAC (cell `dac`) datasheet

Written by `python -m sorezo.benches.dac_datasheet` from `build/dac/report.json` of `python -m sorezo.cli run --cell dac --corners tt,ss,ff` (short bench form), report time 2026-12-17 01:12 UTC. Every figure below is measured (ngspice 45, PSP, 27 C, 1.2 V).

1-bit NRZ current-steering DAC: cascoded NMOS tail (I_fs = 24/3 x ib_fs = 200 uA at ib_fs = 25 uA), NMOS switch pair with Cgd neutralisation, skewed inverter drivers, and the direct path to the quantizer (dirp/dirn) scaled by k0 = 7/24 = 0.2917.
Bench load per side: 250 ohm to 1.2 V || 50 fF (outp/outn), 250 ohm || 20 fF (dirp/dirn); d/db rail-to-rail with 25 ps edges through 1000 ohm; 0.5 LSB = step / 2^10.

## Measured figures

| figure | tt | ss | ff | tt(pex) | ss(pex) | ff(pex) |
|---|---|---|---|---|---|---|
| full-scale current I_fs (uA) | 201.3 | 199.3 | 203.4 | 203.3 | 201.3 | 205.5 |
| full-scale error (%) | +0.65 | -0.34 | +1.72 | +1.64 | +0.65 | +2.77 |
| direct path I_dir / I_fs (k0) | 0.2921 | 0.2921 | 0.2921 | 0.2936 | 0.2936 | 0.2936 |
| k0 error against loop/ct.py (%) | -0.26 | -0.26 | -0.27 | +0.27 | +0.25 | +0.25 |
| settling to 0.5 LSB from the data edge (ps) | 197 | 204 | 190 | 563 | 612 | 544 |
| direct path settling (ps) | 186 | 192 | 179 | 613 | 659 | 592 |
| transient error area, worst edge (pV*s) | 1.50 | 1.71 | 1.33 | 2.93 | 3.31 | 2.62 |
| code-dependent error area (pV*s) | 0.008 | 0.008 | 0.008 | 0.083 | 0.090 | 0.079 |
| differential output step (mV) | 100.7 | 99.7 | 101.8 | 101.7 | 100.7 | 102.9 |
| Zout magnitude at 300 MHz, switch on (kohm) | 68.5 | 69.7 | 67.9 | 33.5 | 33.8 | 33.3 |
| Zout magnitude at 300 MHz, switch off (kohm) | 95.2 | 94.4 | 95.9 | 35.5 | 35.3 | 35.7 |
| power incl. output current (mW) | 0.385 | 0.380 | 0.390 | 0.398 | 0.394 | 0.403 |
| smallest saturation margin (mV) | 37 | 45 | 30 | - | - | - |

## Layout

- size 60.0 x 35.5 um (2.13 x 1e-3 mm2), hand-placed (cells/dac_layout.py: one strip per device in its own tie ring, local tracks) from kit layers
- DRC (full deck, no density): 0 errors; LVS: match
- PEX (Magic RC): 126 device fingers, 550 C (154 fF), 2003 R

## Spec rows

| row | limit | pass |
|---|---|---|
| dac_settling | <= 208 ps | FAIL |
| dac_fs_error | -10..10 % | PASS |
| dac_k0 | -5..5 % | PASS |
| dac_glitch | <= 2.1 pV*s | FAIL |
| dac_glitch_isi | <= 0.26 pV*s | PASS |
| dac_zout | >= 10 kohm | PASS |
| dac_power | <= 1 mW | PASS |
| dac_headroom | >= 30 mV | PASS |
| dac_drc | <= 0  | PASS |
| dac_lvs | >= 1  | PASS |

## Notes

- Smallest saturation margin by corner (schematic): {'tt': 'NR', 'ss': 'NT', 'ff': 'NR'}. The cascodes are 1.4 um per finger (low overdrive) and the cascode bias diode NBC is 0.3/0.85 um, so its Vgs tracks the short-channel reference over the corners (with 0.5/2.2 um the reference cascode NRC had -11 mV at ff).
- Layout (hand-placed, cells/dac_layout.py): switch row at the bottom edge with every gp-gated device left of the axis and every gn-gated one right of it, the driver inverters at its ends, the switch pair at the axis under the cascodes; cascodes and tails stacked above (t1/t2 straight Metal4 verticals), the bias decoupling beside the tails, the bias row on top; pins on Metal5 at the bottom edge under their tracks. The compact assembler layout of the fourth session (119.6 x 48.7 um) measured 462 / 483 / 438 ps and 3.39 / 3.85 / 3.00 pV*s extracted.
- Extracted view, tt probe of the internal nodes (fourth session, assembler layout): the switch gates cross about 100 ps after the data edge (d rises through the 1 kOhm driver resistance into about 40 fF), the switches' common node cs dips by about 100 mV at the crossing and recovers over about 200 ps, and the output overshoots by about 12 mV 200 ps after the edge; so settling to 0.5 LSB takes 400-500 ps and the error area stays above its limit after extraction, while Zout passes.
- Fifth session (PORTING.md): on the extracted netlist of a wide-finger variant (443 ps in its flow run; a 0.6 ns window, edges 4 and 8) with the wiring capacitance deleted net by net the settling fell from 429 ps to 368 (d/db), 382 (cs), 399 (switch gates), 414 (outputs), 415 (bias lines), and to 260 ps with all wiring C deleted (R kept). The output alone needs 6.9 x 250 ohm x (50 fF + about 38 fF of its own) = 152 ps after the current has switched, so 208 ps needs about 10 fF on d and on each output (a hand-drawn switch core); wider fingers, a two-stage driver and stronger drivers were measured and not kept (443-471 ps). Every device of a mirror needs the same finger width: a 2 um-finger direct tail carried 28 % less current per um than a 6 um-finger main tail (k0 0.210).
- Hand layout, first variant (64.4 x 35.1 um, PORTING.md), extracted tt, edited netlists: 346 ps as extracted, 267 ps with every wiring C deleted, 295 ps with every wiring R shorted, 236 ps with both, against 197 ps in the schematic with the same bench and integration method (gear and trap give 196.8 ps on the schematic). After the current has switched the schematic's error is an overshoot (5.0 mV 100 ps after a rising edge) decaying with about 23 ps, the extracted one's with about 28 ps (cs recovery); a narrower cascode (casc_w_um 0.7) settles in 174 ps in the schematic but leaves the reference at -7.5 mV saturation margin.

Run time of the whole chain: 94 s.
