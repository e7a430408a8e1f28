# Resonator hand analysis (eqs. 10-17 with SG13G2 .op values)

Written by `sorezo.datasheet` from `build/resonator/report.json`; see `src/sorezo/hand.py` for the equations and the node-capacitance convention.

## schematic, at the trimmed bias

| quantity | unit | tt | ss | ff |
|---|---|---|---|---|
| gm1 | mS | 4.502 | 4.478 | 4.538 |
| gm2 | mS | 4.405 | 4.328 | 4.48 |
| Cx (Cgs1) | fF | 2317 | 2292 | 2342 |
| Cy (Cgs2) | fF | 2174 | 2156 | 2195 |
| gds of M1 | uS | 258.3 | 250.3 | 261.7 |
| cascode output g (M3) | uS | 21.32 | 18.18 | 25.43 |
| g_x (loss on x) | uS | 880 | 875.6 | 881.1 |
| g_y (loss on y) | uS | 87.42 | 106.6 | 78.93 |
| g_nic | mS | 0.3379 | 0.365 | 0.318 |
| C_nic | fF | 54.67 | 54.51 | 55.29 |
| g_nic/g_m1 (literal eq. 17) |  | 0.07507 | 0.08151 | 0.07007 |
| g_loss referred to x | mS | 0.9754 | 0.9918 | 0.9673 |
| g_nic/g_loss |  | 0.3465 | 0.368 | 0.3287 |
| Rp (10) | kohm | 1.136 | 1.142 | 1.135 |
| Cp (11) | fF | 2317 | 2292 | 2342 |
| Lp (12) | nH | 109.6 | 111.2 | 108 |
| Rs (13) | ohm | 4.408 | 5.503 | 3.882 |
| f0 (14) | MHz | 315.8 | 315.2 | 316.5 |
| f0 with C_nic | MHz | 312.2 | 311.5 | 312.8 |
| Q0 (15) |  | 4.724 | 4.59 | 4.825 |
| Qn (17) |  | 7.296 | 7.329 | 7.257 |
| Qn (17), same |  | 7.296 | 7.329 | 7.257 |


| measured | tt | ss | ff |
|---|---|---|---|
| .ac f0 (MHz) | 299.8 | 299.8 | 299.8 |
| eq. (14) f0 (MHz) | 312.2 | 311.5 | 312.8 |
| .ac / eq. (14) | 0.9606 | 0.9626 | 0.9584 |
| .noise peak (MHz) | 299.8 | 299.8 | 299.8 |
| .noise peak / eq. (14) | 0.9606 | 0.9626 | 0.9584 |
| .ac Q (-3 dB) | 38.83 | 39.84 | 39.38 |
| ring-down Q | 39.08 | 40.09 | 39.62 |
| eq. (17) Qn, literal | 7.296 | 7.329 | 7.257 |
| g_nic/g_m1 (literal) | 0.07507 | 0.08151 | 0.07007 |
| g_nic/g_loss | 0.3465 | 0.368 | 0.3287 |

