# Quantizer: datasheet (measured)

Double-tail latch comparator (NMOS integrating input stage, clkb-tailed latch), input hold capacitors, SR latch with driven pull-up and pull-down, output inverters (NRZ, rail to rail); hand-placed layout (src/sorezo/cells/quantizer_layout.py: two mirror-symmetric bands, local tracks, crossing partner nets between grounded shields). Source: src/sorezo/cells/quantizer.py; benches src/sorezo/benches/quantizer_*.py. 1.2 GHz, 20 ps clock edges, 20 fF on q and qb, input common mode 0.57 V (the chain's output) behind 2.5 kOhm per side (quantizer_flow.R_SRC_OHM, the chain's last stage). Resolve sweep: fixed sign pattern, every decision right and q/qb at the rails before the next clock edge; 'inf' = not even 10 mV resolved.

| figure | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|
| smallest input resolved in T/2 (mV) | 1 | 0.3 | 1 | 1 | 10 | 1 |
| clock-to-Q at 10 mV (ps) | 194 | 243 | 155 | 382 | 478 | 305 |
| clock-to-Q at 1 mV (ps) | 243 | 313 | 186 | 490 | - | 376 |
| regeneration tau (ps) | - | 25.3 | - | - | - | - |
| V_min: input resolved at T/2 (tau fit) or largest failing input (bound) (mV) | 0.3 | 0.0167 | 0.3 | 0.3 | 1 | 0.3 |
| P(decision later than T/2) | 1.50e-03 | 8.36e-05 | 1.50e-03 | 1.50e-03 | 5.00e-03 | 1.50e-03 |
| P is a lower bound (tau not fitted) | yes | - | yes | yes | yes | yes |
| kickback, differential peak (mV) | 5.42 | 5.34 | 4.41 | 3.76 | 4.95 | 2.26 |
| kickback, common-mode peak (mV) | 118 | 97.6 | 133 | 98.3 | 73.9 | 122 |
| power, vdd, 1.2 GHz (mW) | 0.283 | 0.295 | 0.284 | 0.442 | 0.436 | 0.448 |
| clock sources' power (mW) | 0.0181 | 0.0169 | 0.0191 | 0.0329 | 0.0284 | 0.036 |
| MC offset mean (mV) | 0.05 | - | - | - | - | - |
| MC offset sigma (mV) | 10.9 | - | - | - | - | - |
| MC largest |offset| (mV) | 19.8 | - | - | - | - | - |
| MC seeds outside +-60 mV | 0 | - | - | - | - | - |

Monte Carlo: schematic only, mos_tt_mismatch in the short form (tt/ss/ff in the long form), seeds 1..20 (setseed N; reset); offset = trip point of a rising staircase: a coarse one (4 mV steps, +-60 mV), then a fine one (0.5 mV steps short form, 0.1 mV long form) over +-5 mV around the coarse trip point. Trip points at tt (mV, seed order): 3.75, 7.75, -6.25, 5.25, -15.3, -0.75, 8.75, -1.25, -3.75, -19.8, -2.75, -12.2, -9.25, 15.8, -13.8, 19.8, 16.8, -1.25, 1.75, 7.75; 20 of 20 inside the range; sigma is over the seeds inside it. Where the latch does not decide within T/2 near the trip point the SR latch keeps the previous (low) decision, so a rising staircase trips late: these trip points include that lag (the positive mean) and are an upper bound of the offset spread, not the offset alone.

Status and open issues: PORTING.md, 'Quantizer and comparator chain, fifth session' (and 'Fast cells after layout' for the earlier post-layout diagnosis).

Layout: 53.2 x 36.7 um, DRC 0 errors (full deck, --no_density), LVS match, PEX 74 devices, 648 C (156 fF), 972 R. Bench form: short; run time 297 s.
