# Comparator chain: datasheet (measured)

3 PMOS-input differential stages with NMOS diode loads, the last 2x wider; bias 50.0 uA into `ib`, input common mode 0.45 V, 10.0 fF per output. Source: src/sorezo/cells/comparator_chain.py; benches src/sorezo/benches/comparator_chain_*.py.

| figure | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|
| DC differential gain (V/V) | 10.1 | 9.82 | 9.8 | 9.86 | 9.59 | 9.64 |
| DC gain (dB) | 20 | 19.8 | 19.8 | 19.9 | 19.6 | 19.7 |
| -3 dB bandwidth (MHz) | 409 | 268 | 475 | 213 | 144 | 248 |
| gain at 300 MHz (V/V) | 8.14 | 6.54 | 8.32 | 5.54 | 3.86 | 6.06 |
| phase delay at 300 MHz (ps) | 469 | 605 | 421 | 851 | 1e+03 | 777 |
| 50 % delay, 10 mV step (ps) | 411 | 574 | 363 | 873 | 1.15e+03 | 769 |
| output step for the 10 mV step (mV) | 200 | 195 | 195 | 195 | 182 | 191 |
| quantizer clock-to-Q at 10 mV (ps) | 438 | inf | 319 | inf | inf | inf |
| quantizer view used | schematic | schematic | schematic | extracted | extracted | extracted |
| chain + clock-to-Q (ns) [loop_delay row] | 0.849 | inf | 0.682 | inf | inf | inf |
| chain + clock-to-Q + 50 ps DAC allocation (T) | 1.08 | inf | 0.879 | inf | inf | inf |
| power incl. bias current (mW) | 0.476 | 0.406 | 0.542 | 0.464 | 0.395 | 0.53 |
| output common mode (V) | 0.609 | 0.651 | 0.576 | 0.604 | 0.646 | 0.572 |
| output resistance per side (ohm) | 1.76e+03 | 1.91e+03 | 1.58e+03 | 1.87e+03 | 2.03e+03 | 1.68e+03 |

Layout: 84.8 x 43.1 um, DRC 0 errors (full deck, --no_density), LVS match, PEX 108 devices, 1075 C (715 fF), 1505 R. Bench form: short; run time 245 s.

Delay split of the 1.4 T = 1166.7 ps excess loop delay: chain + quantizer clock-to-Q + 50 ps allocated to the DAC (not measured: no DAC cell yet). Tolerance +-0.1 T from src/sorezo/loop/model.py sndr_vs_delay_error (see PORTING.md). Status and open issues: PORTING.md, 'Comparator chain and quantizer'.

## Layout revision (issue 4, third session; written by hand)
The chain now uses the assembler's compact mode (one band, 116 x 22 um). Measured on that layout: DRC 0,
LVS match, PEX 108 fingers, 440 fF total C (the default layout: 947 fF); per net, stage nodes o1/o2
40-48 -> 15-24 fF, inputs 31 -> 7 fF, outputs 37-42 -> 28-34 fF. The benches were not rerun on it in this
session (the run was stopped on the loaded machine): the table above is from the previous layout and the
previous quantizer.
