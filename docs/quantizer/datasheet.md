# Quantizer: datasheet (measured)

Double-tail latch comparator (NMOS integrating input stage, clkb-tailed latch), input hold capacitors, SR latch with driven pull-up and pull-down, output inverters (NRZ, rail to rail); compact layout mode with mirror-symmetric tracks (crossing partner nets between grounded shields) and short pin risers. Source: src/sorezo/cells/quantizer.py; benches src/sorezo/benches/quantizer_*.py. 1.2 GHz, 20 ps clock edges, 20 fF on q and qb, input common mode 0.57 V (the chain's output) behind 2.5 kOhm per side (quantizer_flow.R_SRC_OHM, the chain's last stage). Resolve sweep: fixed sign pattern, every decision right and q/qb at the rails before the next clock edge; 'inf' = not even 10 mV resolved.

| figure | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|
| smallest input resolved in T/2 (mV) | 0.3 | 0.3 | 1 | 1 | 10 | 1 |
| clock-to-Q at 10 mV (ps) | 213 | 266 | 170 | 410 | 498 | 332 |
| clock-to-Q at 1 mV (ps) | 267 | 341 | 207 | 508 | - | 403 |
| regeneration tau (ps) | 18.6 | 30.8 | - | - | - | - |
| V_min: input resolved at T/2 (tau fit) or largest failing input (bound) (mV) | 3.19e-04 | 0.0858 | 0.3 | 0.3 | 1 | 0.3 |
| P(decision later than T/2) | 1.59e-06 | 4.29e-04 | 1.50e-03 | 1.50e-03 | 5.00e-03 | 1.50e-03 |
| P is a lower bound (tau not fitted) | - | - | yes | yes | yes | yes |
| kickback, differential peak (mV) | 5.37 | 5.3 | 3.79 | 3.22 | 4.01 | 2.72 |
| kickback, common-mode peak (mV) | 118 | 97.5 | 133 | 83.2 | 53.1 | 102 |
| power, vdd, 1.2 GHz (mW) | 0.275 | 0.287 | 0.276 | 0.455 | 0.442 | 0.466 |
| clock sources' power (mW) | 0.0182 | 0.0169 | 0.0191 | 0.0432 | 0.0397 | 0.0483 |
| MC offset mean (mV) | 0.135 | - | - | - | - | - |
| MC offset sigma (mV) | 5.56 | - | - | - | - | - |
| MC largest |offset| (mV) | inf | - | - | - | - | - |
| MC seeds outside +-12 mV | 7 | - | - | - | - | - |

Monte Carlo: schematic only, mos_tt_mismatch in the short form (tt/ss/ff in the long form), seeds 1..20 (setseed N; reset); offset = trip point of a rising staircase (0.5 mV steps short form, 0.1 mV long form, +-12 mV). Trip points at tt (mV, seed order): 2.75, 6.75, -6.75, 4.75, -, -1.25, 7.75, -1.75, -3.75, -, -3.25, -, -9.75, -, -, -, -, -2.25, 0.75, 7.75; 13 of 20 inside the range; sigma is over the seeds inside it. Where the latch does not decide within T/2 near the trip point the SR latch keeps the previous (low) decision, so a rising staircase trips late: these trip points include that lag (the positive mean) and are an upper bound of the offset spread, not the offset alone.

Status and open issues: PORTING.md, 'Quantizer and comparator chain, fifth session' (and 'Fast cells after layout' for the earlier post-layout diagnosis).

Layout: 89.4 x 26.9 um, DRC 0 errors (full deck, --no_density), LVS match, PEX 68 devices, 621 C (329 fF), 891 R. Bench form: short; run time 412 s.
