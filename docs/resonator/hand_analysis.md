# Resonator hand analysis (eqs. 10-17 with SG13G2 .op values)

Written by `sorezo.datasheet` from `build/resonator/report.json`; see `src/sorezo/hand.py` for the equations and the node-capacitance convention.

## schematic, at the trimmed bias

| quantity | unit | tt | ss | ff |
|---|---|---|---|---|
| gm1 | mS | 3.859 | 3.754 | 4.062 |
| gm2 | mS | 4.519 | 4.482 | 4.412 |
| Cx (Cgs1) | fF | 2177 | 2148 | 2194 |
| Cy (Cgs2) | fF | 1987 | 1952 | 2041 |
| gds of M1 | uS | 222.4 | 198.4 | 295.2 |
| cascode output g (M3) | uS | 23.85 | 22.38 | 19.56 |
| g_x (loss on x) | uS | 1270 | 1301 | 1133 |
| g_y (loss on y) | uS | 74.61 | 77 | 75.31 |
| g_nic | mS | 0.6948 | 0.7422 | 0.5383 |
| C_nic | fF | 65.53 | 65.12 | 63.35 |
| g_nic/g_m1 (literal eq. 17) |  | 0.18 | 0.1977 | 0.1325 |
| g_loss referred to x | mS | 1.354 | 1.389 | 1.217 |
| g_nic/g_loss |  | 0.5132 | 0.5345 | 0.4425 |
| Rp (10) | kohm | 0.7876 | 0.7685 | 0.8824 |
| Cp (11) | fF | 2177 | 2148 | 2194 |
| Lp (12) | nH | 113.9 | 116 | 113.9 |
| Rs (13) | ohm | 4.279 | 4.576 | 4.203 |
| f0 (14) | MHz | 319.6 | 318.8 | 318.4 |
| f0 with C_nic | MHz | 314.9 | 314.1 | 313.9 |
| Q0 (15) |  | 3.235 | 3.105 | 3.615 |
| Qn (17) |  | 6.731 | 6.758 | 6.564 |
| Qn (17), same |  | 6.731 | 6.758 | 6.564 |


| measured | tt | ss | ff |
|---|---|---|---|
| .ac f0 (MHz) | 299.8 | 299.4 | 299.6 |
| eq. (14) f0 (MHz) | 314.9 | 314.1 | 313.9 |
| .ac / eq. (14) | 0.9523 | 0.9533 | 0.9546 |
| .noise peak (MHz) | 299.8 | 299.4 | 299.6 |
| .noise peak / eq. (14) | 0.9523 | 0.9533 | 0.9546 |
| .ac Q (-3 dB) | 38.99 | 39.94 | 38.61 |
| ring-down Q | 39.24 | 40.2 | 38.86 |
| eq. (17) Qn, literal | 6.731 | 6.758 | 6.564 |
| g_nic/g_m1 (literal) | 0.18 | 0.1977 | 0.1325 |
| g_nic/g_loss | 0.5132 | 0.5345 | 0.4425 |

