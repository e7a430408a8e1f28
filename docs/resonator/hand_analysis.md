# Resonator hand analysis (eqs. 10-17 with SG13G2 .op values)

Written by `sorezo.datasheet` from `build/resonator/report.json`; see `src/sorezo/hand.py` for the equations and the node-capacitance convention.

## schematic, at the trimmed bias

| quantity | unit | tt | ss | ff |
|---|---|---|---|---|
| gm1 | mS | 3.822 | 3.732 | 4.014 |
| gm2 | mS | 4.469 | 4.456 | 4.346 |
| Cx (Cgs1) | fF | 2157 | 2135 | 2168 |
| Cy (Cgs2) | fF | 1966 | 1940 | 2009 |
| gds of M1 | uS | 221.2 | 197.5 | 294.7 |
| cascode output g (M3) | uS | 23.56 | 22.27 | 19.21 |
| g_x (loss on x) | uS | 1260 | 1297 | 1120 |
| g_y (loss on y) | uS | 73.6 | 76.34 | 74.1 |
| g_nic | mS | 0.6869 | 0.7382 | 0.5261 |
| C_nic | fF | 65.36 | 65.04 | 63.01 |
| g_nic/g_m1 (literal eq. 17) |  | 0.1797 | 0.1978 | 0.1311 |
| g_loss referred to x | mS | 1.343 | 1.383 | 1.202 |
| g_nic/g_loss |  | 0.5115 | 0.5337 | 0.4377 |
| Rp (10) | kohm | 0.7938 | 0.7712 | 0.8931 |
| Cp (11) | fF | 2157 | 2135 | 2168 |
| Lp (12) | nH | 115.1 | 116.6 | 115.1 |
| Rs (13) | ohm | 4.309 | 4.591 | 4.248 |
| f0 (14) | MHz | 319.4 | 318.9 | 318.6 |
| f0 with C_nic | MHz | 314.7 | 314.2 | 314 |
| Q0 (15) |  | 3.229 | 3.098 | 3.617 |
| Qn (17) |  | 6.697 | 6.732 | 6.512 |
| Qn (17), same |  | 6.697 | 6.732 | 6.512 |


| measured | tt | ss | ff |
|---|---|---|---|
| .ac f0 (MHz) | 299.6 | 299.5 | 299.7 |
| eq. (14) f0 (MHz) | 314.7 | 314.2 | 314 |
| .ac / eq. (14) | 0.9521 | 0.9532 | 0.9544 |
| .noise peak (MHz) | 299.6 | 299.5 | 299.7 |
| .noise peak / eq. (14) | 0.9521 | 0.9532 | 0.9544 |
| .ac Q (-3 dB) | 39.14 | 39.95 | 38.78 |
| ring-down Q | 39.39 | 40.21 | 39.03 |
| eq. (17) Qn, literal | 6.697 | 6.732 | 6.512 |
| g_nic/g_m1 (literal) | 0.1797 | 0.1978 | 0.1311 |
| g_nic/g_loss | 0.5115 | 0.5337 | 0.4377 |

