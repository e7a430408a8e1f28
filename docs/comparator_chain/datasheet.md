# Comparator chain: datasheet (measured)

4 PMOS-input differential stages: 3 with NMOS triode loads on a replica bias (W/L 1.0/0.68 um), the last with NMOS diode loads; bias 50.0 uA into `ib`, input common mode 0.45 V, 10.0 fF per output. Source: src/sorezo/cells/comparator_chain.py; benches src/sorezo/benches/comparator_chain_*.py.

| figure | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|
| DC differential gain (V/V) | 11.7 | 12.7 | 10.8 | 11.4 | 12.4 | 10.5 |
| DC gain (dB) | 21.4 | 22.1 | 20.6 | 21.1 | 21.8 | 20.4 |
| -3 dB bandwidth (MHz) | 465 | 462 | 468 | 268 | 265 | 271 |
| gain at 300 MHz (V/V) | 9.94 | 10.8 | 9.16 | 7.47 | 8.07 | 6.94 |
| phase delay at 300 MHz (ps) | 511 | 512 | 509 | 865 | 871 | 858 |
| 50 % delay, 10 mV step (ps) | 464 | 465 | 462 | 851 | 858 | 841 |
| output step for the 10 mV step (mV) | 227 | 247 | 209 | 220 | 239 | 203 |
| quantizer clock-to-Q at 10 mV (ps) | 194 | 243 | 155 | 382 | 478 | 305 |
| quantizer view used | schematic | schematic | schematic | extracted | extracted | extracted |
| chain + clock-to-Q (ns) [loop_delay row] | 0.658 | 0.708 | 0.617 | 1.23 | 1.34 | 1.15 |
| chain + clock-to-Q + 50 ps DAC allocation (T) | 0.85 | 0.91 | 0.8 | 1.54 | 1.66 | 1.44 |
| power incl. bias current (mW) | 0.471 | 0.463 | 0.476 | 0.47 | 0.462 | 0.476 |
| output common mode (V) | 0.554 | 0.61 | 0.5 | 0.557 | 0.612 | 0.503 |
| output resistance per side (ohm) | 1.99e+03 | 2.06e+03 | 1.93e+03 | 2.06e+03 | 2.13e+03 | 2e+03 |

Layout: 115 x 26.5 um, DRC 0 errors (full deck, --no_density), LVS match, PEX 79 devices, 904 C (278 fF), 1600 R. Bench form: short; run time 33.1 s.

Delay split of the 1.4 T = 1166.7 ps excess loop delay: chain + quantizer clock-to-Q + 50 ps allocated to the DAC (the DAC cell exists now; its data-edge-to-output delay is not yet part of this row). Tolerance +-0.1 T from src/sorezo/loop/model.py sndr_vs_delay_error (see PORTING.md). Status and open issues: PORTING.md, 'Quantizer and comparator chain, fifth session'.
