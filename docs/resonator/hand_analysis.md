# Resonator hand analysis (eqs. 10-17 with SG13G2 .op values)

Written by `sorezo.datasheet` from `build/resonator/report.json`; see `src/sorezo/hand.py` for the equations and the node-capacitance convention.

## schematic, at the trimmed bias

| quantity | unit | tt | ss | ff |
|---|---|---|---|---|
| gm1 | mS | 1.299 | 1.387 | 1.206 |
| gm2 | mS | 1.57 | 1.425 | 1.733 |
| Cgs1 | fF | 542.1 | 531.1 | 553.4 |
| Cgs2 | fF | 400.7 | 397.7 | 404.1 |
| go1 | uS | 54.35 | 62.84 | 45.16 |
| goc | uS | 7.952 | 5.865 | 9.641 |
| g_nic | mS | 1.846 | 1.887 | 1.817 |
| C_nic | fF | 589.1 | 584.6 | 593 |
| g_nic/g_m1 (literal eq. 17) |  | 1.422 | 1.36 | 1.507 |
| g_loss on x | mS | 2.003 | 2.058 | 1.948 |
| g_nic/g_loss |  | 0.9218 | 0.9171 | 0.9326 |
| Rp (10) | kohm | 0.7701 | 0.7209 | 0.8294 |
| Cp (11) | fF | 542.1 | 531.1 | 553.4 |
| Lp (12) | nH | 196.5 | 201.2 | 193.4 |
| Rs (13) | ohm | 30.55 | 34.76 | 26.23 |
| f0 (14) | MHz | 487.6 | 486.9 | 486.5 |
| f0 with C_nic | MHz | 337.6 | 335.9 | 338 |
| Q0 (15) |  | 1.279 | 1.171 | 1.403 |
| Qn (17), literal |  | inf | inf | inf |
| Qn (17) with g_loss |  | 15.31 | 13.8 | 18.54 |


| measured | tt | ss | ff |
|---|---|---|---|
| .ac f0 (MHz) | 300.4 | 300.2 | 299.9 |
| eq. (14) f0 (MHz) | 337.6 | 335.9 | 338 |
| .ac / eq. (14) | 0.8898 | 0.8938 | 0.8874 |
| .noise peak (MHz) | 300.4 | 300.2 | 299.9 |
| .noise peak / eq. (14) | 0.8898 | 0.8938 | 0.8874 |
| .ac Q (-3 dB) | 40.1 | 40.11 | 40.05 |
| ring-down Q | 40.36 | 40.37 | 40.29 |
| eq. (17) Qn, literal | inf | inf | inf |
| g_nic/g_m1 (literal) | 1.422 | 1.36 | 1.507 |
| g_nic/g_loss | 0.9218 | 0.9171 | 0.9326 |

