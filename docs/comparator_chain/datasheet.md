# Comparator chain: datasheet (measured)

3 PMOS-input differential stages with NMOS diode loads, the last 2x wider; bias 50.0 uA into `ib`, input common mode 0.45 V, 10.0 fF per output. Source: src/sorezo/cells/comparator_chain.py; benches src/sorezo/benches/comparator_chain_*.py.

| figure | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|
| DC differential gain (V/V) | 10.1 | 9.82 | 9.8 | 9.44 | 9.23 | 9.18 |
| DC gain (dB) | 20 | 19.8 | 19.8 | 19.5 | 19.3 | 19.3 |
| -3 dB bandwidth (MHz) | 409 | 268 | 475 | 287 | 189 | 337 |
| gain at 300 MHz (V/V) | 8.14 | 6.54 | 8.32 | 6.52 | 4.84 | 6.88 |
| phase delay at 300 MHz (ps) | 469 | 605 | 421 | 645 | 793 | 582 |
| 50 % delay, 10 mV step (ps) | 411 | 574 | 363 | 611 | 838 | 536 |
| output step for the 10 mV step (mV) | 200 | 195 | 195 | 188 | 181 | 183 |
| quantizer clock-to-Q at 10 mV (ps) | 213 | 266 | 170 | 410 | 498 | 332 |
| quantizer view used | schematic | schematic | schematic | extracted | extracted | extracted |
| chain + clock-to-Q (ns) [loop_delay row] | 0.625 | 0.84 | 0.533 | 1.02 | 1.34 | 0.868 |
| chain + clock-to-Q + 50 ps DAC allocation (T) | 0.81 | 1.07 | 0.7 | 1.28 | 1.66 | 1.1 |
| power incl. bias current (mW) | 0.476 | 0.406 | 0.542 | 0.468 | 0.399 | 0.533 |
| output common mode (V) | 0.609 | 0.651 | 0.576 | 0.609 | 0.651 | 0.577 |
| output resistance per side (ohm) | 1.76e+03 | 1.91e+03 | 1.58e+03 | 1.86e+03 | 2.01e+03 | 1.67e+03 |

Layout: 117 x 23.5 um, DRC 0 errors (full deck, --no_density), LVS match, PEX 108 devices, 701 C (380 fF), 1652 R. Bench form: short; run time 139 s.

Delay split of the 1.4 T = 1166.7 ps excess loop delay: chain + quantizer clock-to-Q + 50 ps allocated to the DAC (the DAC cell exists now; its data-edge-to-output delay is not yet part of this row). Tolerance +-0.1 T from src/sorezo/loop/model.py sndr_vs_delay_error (see PORTING.md). Status and open issues: PORTING.md, 'Comparator chain and quantizer'.
