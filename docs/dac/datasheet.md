# Feedback DAC (cell `dac`) datasheet

Written by `python -m sorezo.benches.dac_datasheet` from `build/dac/report.json` of `python -m sorezo.cli run --cell dac --corners tt,ss,ff` (short bench form), report time 2026-12-16 11:41 UTC. Every figure below is measured (ngspice 45, PSP, 27 C, 1.2 V).

1-bit NRZ current-steering DAC: cascoded NMOS tail (I_fs = 24/3 x ib_fs = 200 uA at ib_fs = 25 uA), NMOS switch pair with Cgd neutralisation, skewed inverter drivers, and the direct path to the quantizer (dirp/dirn) scaled by k0 = 7/24 = 0.2917.
Bench load per side: 250 ohm to 1.2 V || 50 fF (outp/outn), 250 ohm || 20 fF (dirp/dirn); d/db rail-to-rail with 25 ps edges through 1000 ohm; 0.5 LSB = step / 2^10.

## Measured figures

| figure | tt | ss | ff | tt(pex) | ss(pex) | ff(pex) |
|---|---|---|---|---|---|---|
| full-scale current I_fs (uA) | 201.3 | 199.3 | 203.5 | 190.7 | 188.9 | 192.7 |
| full-scale error (%) | +0.63 | -0.35 | +1.73 | -4.66 | -5.57 | -3.66 |
| direct path I_dir / I_fs (k0) | 0.2921 | 0.2921 | 0.2920 | 0.3002 | 0.3002 | 0.3002 |
| k0 error against loop/ct.py (%) | -0.26 | -0.26 | -0.28 | +2.52 | +2.53 | +2.53 |
| settling to 0.5 LSB from the data edge (ps) | 176 | 183 | 169 | not settled | not settled | not settled |
| direct path settling (ps) | 163 | 169 | 156 | not settled | not settled | not settled |
| transient error area, worst edge (pV*s) | 1.29 | 1.48 | 1.14 | 8.18 | 9.06 | 7.50 |
| code-dependent error area (pV*s) | 0.008 | 0.008 | 0.008 | 0.069 | 0.076 | 0.063 |
| differential output step (mV) | 100.7 | 99.7 | 101.8 | 94.9 | 94.0 | 95.9 |
| Zout magnitude at 300 MHz, switch on (kohm) | 74.3 | 75.1 | 73.9 | 6.5 | 6.6 | 6.5 |
| Zout magnitude at 300 MHz, switch off (kohm) | 95.2 | 94.4 | 95.9 | 7.2 | 7.2 | 7.2 |
| power incl. output current (mW) | 0.384 | 0.380 | 0.389 | 0.382 | 0.378 | 0.386 |
| smallest saturation margin (mV) | 42 | 38 | -11 | - | - | - |

## Layout

- size 140.8 x 45.9 um (6.47 x 1e-3 mm2), drawn by the generic assembler from kit layers
- DRC (full deck, no density): 0 errors; LVS: match
- PEX (Magic RC): 126 device fingers, 1421 C (809 fF), 3208 R

## Spec rows

| row | limit | pass |
|---|---|---|
| dac_settling | <= 208 ps | FAIL |
| dac_fs_error | -10..10 % | PASS |
| dac_k0 | -5..5 % | PASS |
| dac_glitch | <= 2.1 pV*s | FAIL |
| dac_glitch_isi | <= 0.26 pV*s | PASS |
| dac_zout | >= 10 kohm | FAIL |
| dac_power | <= 1 mW | PASS |
| dac_headroom | >= 30 mV | FAIL |
| dac_drc | <= 0  | PASS |
| dac_lvs | >= 1  | PASS |

## Notes

- Smallest saturation margin by corner (schematic): {'tt': 'NR', 'ss': 'NT', 'ff': 'NRC'}. At ff the reference cascode NRC of the wide-swing mirror leaves saturation (its margin and the tail's move in opposite directions with vbc).
- Extracted view: the assembler's wiring (about 80-150 fF per net, PORTING.md Feedback DAC item 7) slows the switch gates and the outputs; the output crosses zero about 300 ps after the data edge and does not settle to 0.5 LSB within the bit, so settling, glitch and output impedance fail after extraction. The schematic meets them.

Run time of the whole chain: 2952 s.

## Layout revision (issue 4, third session; written by hand)

Compact assembler mode (switch core in band 0, bias in band 1; PORTING.md, 'Fast cells after layout').
Against the previous default layout (103.8 x 73.2 um, 1526 fF total extracted C), measured on the extracted
view tt / ss / ff: code-dependent glitch 1.207 / 1.186 / 1.239 -> 0.069 / 0.076 / 0.063 pV*s (now passes);
full-scale error -5.16 / -6.09 / -4.16 -> -4.66 / -5.57 / -3.66 %; k0 error +3.05 -> +2.52 %; Zout
5.7 / 5.7 / 5.6 -> 6.5 / 6.6 / 6.5 kohm (still below 10); glitch area 6.17 / 7.26 / 5.27 -> 8.18 / 9.06 /
7.50 pV*s (worse); settling to 0.5 LSB still not reached within the bit (fails). The extracted transient now
uses Gear integration (trapezoidal stopped with 'timestep too small' on ib_fs). Zout 6.5 kohm at 300 MHz
corresponds to about 80 fF on the off-side output: the output nets still run to edge risers.
