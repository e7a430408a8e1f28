# Quantizer: datasheet (measured)

PMOS-input StrongARM latch, SR latch with driven pull-up and pull-down, output inverters (NRZ, rail to rail). Source: src/sorezo/cells/quantizer.py; benches src/sorezo/benches/quantizer_*.py. 1.2 GHz, 20 ps clock edges, 20 fF on q and qb, input common mode 0.57 V (the chain's output) behind 2.5 kOhm per side (quantizer_flow.R_SRC_OHM, the chain's last stage). Resolve sweep: fixed sign pattern, every decision right and q/qb at the rails before the next clock edge; 'inf' = not even 10 mV resolved.

| figure | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|
| smallest input resolved in T/2 (mV) | 10 | inf | 0.3 | inf | inf | inf |
| clock-to-Q at 10 mV (ps) | 438 | inf | 319 | inf | inf | inf |
| clock-to-Q at 1 mV (ps) | - | - | 397 | - | - | - |
| regeneration tau (ps) | - | - | 25.8 | - | - | - |
| V_min: input resolved at T/2 (tau fit) or largest failing input (bound) (mV) | 1 | inf | 0.474 | inf | inf | inf |
| P(decision later than T/2) | 5.00e-03 | 1 | 2.37e-03 | 1 | 1 | 1 |
| P is a lower bound (tau not fitted) | yes | - | - | - | - | - |
| kickback, differential peak (mV) | 22.5 | 6.18 | 35.9 | 3.98 | 3.26 | 7.22 |
| kickback, common-mode peak (mV) | 303 | 242 | 349 | 31.3 | 25.7 | 41.1 |
| power, vdd, 1.2 GHz (mW) | 0.161 | 0.082 | 0.2 | 0.256 | 0.157 | 0.348 |
| clock sources' power (mW) | 0.0128 | 0.0121 | 0.0134 | 0.0432 | 0.0398 | 0.0465 |
| MC offset mean (mV) | 4.7 | - | - | - | - | - |
| MC offset sigma (mV) | 5.65 | - | - | - | - | - |
| MC largest |offset| (mV) | inf | - | - | - | - | - |
| MC seeds outside +-12 mV | 1 | - | - | - | - | - |

Monte Carlo: schematic only, mos_tt_mismatch in the short form (tt/ss/ff in the long form), seeds 1..20 (setseed N; reset); offset = trip point of a rising staircase (0.5 mV steps short form, 0.1 mV long form, +-12 mV). Trip points at tt (mV, seed order): 7.25, 9.75, 11.8, 0.75, -4.75, 10.8, 8.25, 9.75, 4.25, 11.8, -6.25, -, 5.75, 1.25, 0.75, -3.75, 7.25, 0.25, 5.75, 8.75; 19 of 20 inside the range; sigma is over the seeds inside it. Where the latch does not decide within T/2 near the trip point the SR latch keeps the previous (low) decision, so a rising staircase trips late: these trip points include that lag (the positive mean) and are an upper bound of the offset spread, not the offset alone.

Status and open issues (no valid decision after extraction): PORTING.md, 'Comparator chain and quantizer'.

Layout: 85.8 x 52.5 um, DRC 0 errors (full deck, --no_density), LVS match, PEX 54 devices, 1017 C (897 fF), 1504 R. Bench form: short; run time 685 s.

## Redesign and re-layout (issue 4, third session; written by hand)

The quantizer is now a double-tail latch (NMOS integrating input stage precharged to vdd, a clkb-tailed PMOS
latch, input hold capacitors) drawn in the assembler's compact mode (one band, 90 x 23 um against 86 x 53
um); reasons and diagnosis in PORTING.md, 'Fast cells after layout'. Measured by `python -m sorezo.cli run
--cell quantizer --corners tt,ss,ff` (short form): DRC 0, LVS match, PEX 76 device fingers, 690 C (442 fF;
previously 897 fF), 920 R.

| figure | ss | tt (pex) | ss (pex) |
|---|---|---|---|
| smallest input resolved in T/2 (mV) | 1 | 10 | 10 |
| clock-to-Q at 10 mV (ps) | 249 | 419 | 519 |
| kickback, differential peak (mV) | 3.4 | 10.0 | 9.5 |
| power, vdd, 1.2 GHz (mW) | 0.301 | 0.511 | 0.475 |

Before (old StrongARM, default layout): nothing resolved after layout at tt/ss/ff; schematic tt 10 mV at
438 ps, ss nothing. Trials of this design on the schematic (qtry, tt/ss, 10 mV / 1 mV): tt 199 / 250 ps,
ss 247 / 327 ps. Figures of the other corners/views were not finished when the session ended (loaded
machine); the table above is all that was measured in the flow run.
