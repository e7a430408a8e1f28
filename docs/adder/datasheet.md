# Adder (paper Fig. 3, the Sigma block) — datasheet

`y = sum_k A_H[k] v(h_k) + A_L[k] v(l_k)`. Cell: `src/sorezo/cells/adder.py`, benches:
`src/sorezo/benches/adder_bench.py` / `adder_flow.py`. Tables below are written from `build/adder/report.json`
by `python -m sorezo.subadd_docs`.

## Circuit and choices
- Six PMOS differential pairs (transconductors), one per weight, each with its own PMOS tail; pair width and
  tail width both proportional to |weight| (largest: A_H1, 64 um pair, 256 um tail at L 0.3 um, about
  400 uA), so every pair runs at the same current density and gm is proportional to the weight. The sign is
  the orientation of the drains on the common load. Common load: two NMOS diodes on the summing nodes
  (self-biased common mode, no CMFB). Output is the summing node (no buffer), 20 fF comparator load.
- PMOS pairs because the resonator outputs sit at 0.34-0.47 V (tt 0.40 V; the bench uses 0.40 V).
- Weights: `sorezo.loop.ct.derive_scaled()` (d = 1.4 T, dynamic-range scaled g = 1, 0.528, 0.066), copied as
  defaults; `tests/test_adder.py` fails if they drift from `derive_scaled()`. Range 77:1 (A_H1 / A_L2).
- **Accuracy measure**: with a 1-bit quantizer only the ratios of the weights matter (sign() ignores a common
  scale), so each input's gain at 300 MHz (real part) is compared with its weight after the least-squares
  common scale: relative error per weight.
- Small pairs (gate area < 1 um2) get PMOS capacitor gates (d = s = b = vdd) on their inputs: without them
  the long Metal5 pin risers broke the antenna rule (Ant.b on Metal5/TopMetal1/2, 6 errors).
- **k0 (direct DAC path) is not a transconductor in this cell.** The project's DAC (`cells/dac.py`) provides
  the direct path as a current (dirp/dirn, k0 = 7/24 of I_fs). It can be drawn from this cell's summing
  nodes (outp/outn, 0.48 / 0.53 / 0.58 V at ff / tt / ss: the DAC's output compliance there must be checked)
  or enter at the comparator chain. The table gives the summing-node transresistance and the direct-path
  current that realises k0 = -0.2928 on this cell's common scale, per volt of resonator-state swing (the
  loop owner fixes the state-to-volt scaling).
- The comparator chain (`cells/comparator_chain.py`) is specified for a 0.45 V input common mode; this cell
  delivers 0.48 / 0.53 / 0.58 V (ff / tt / ss), inside its stated 0.2..0.7 V PMOS-input range.
- **The resonator cell does not bring out the low-pass (quadrature) state**: its outputs are the buffered
  gyrator node y only. The adder has the three l_k inputs the loop model needs (Fig. 3's A_L taps); to use
  them the resonator needs a second buffered output (on x, in quadrature with y at f0), or the loop has to be
  re-derived with one tap per resonator (then 3 taps + k0 cannot match the 7 conditions of the
  impulse-invariant fit: the loop-synthesis issue decides). Which of x/y is "band-pass" in the model's
  sense (x1) also has to be fixed by the loop owner: the model's bp state is the one the input drives.

## Layout-driven design (issue 4, measured on the extracted view)
- **Weight error 20 % -> 2.9-3.1 % (extracted, ss/tt/ff).** The first version's small-weight pairs carried
  10-16 % more current per um than A_H1. Two causes, both measured on the extracted .op:
  (1) vdd IR drop across the cell between the one shared PMOS reference diode and the tails: each term now
  has its own reference diode (`<T>D`, in the tail's placement group, so beside it) fed by its own NMOS copy
  of ib (`<T>B`, 25 uA); after this alone the drop between a tail and its diode was < 1 mV, but the error
  was still 17 %: (2) the assembler draws each strip's source with one contact/via stack (about 40 ohm):
  the 16-finger A_H1 tail strips lost 15 % of their current to it (source terminal 7 mV below the local
  diode's), the 1-finger small tails nothing. Wide pairs and tails are now parallel strips of at most
  `pair_strip_nf` = 8 / `tail_strip_nf` = 4 fingers (weight error 17 % -> 3 %).
- **Headroom 32 -> 68 mV (ss, extracted)**: the tails limit (vdd - 0.40 V input - pair Vsg); tail width
  doubled at 0.8x current (lower vdsat), pair 96 -> 64 um (a 48 um pair gave 8 mV at ss).
- Schematic weight error is now 0.2-0.5 % (was 2.0-3.3 %): the per-term diodes remove the drawn-size rounding
  of the shared-diode mirror.

## What fails, and why (measured)
- **Extracted bandwidth 1.08-1.18 GHz, 1 % settling 660-724 ps** (limits 3 GHz, 208 ps; schematic 8.6-10.1 GHz,
  114-126 ps). The previous layout gave 1.6-1.8 GHz / 470-508 ps: the strips and per-term diodes that fix the
  accuracy make the cell 2.3x larger (0.031 mm2) and add summing-node wiring. Measured on intermediate
  extracted netlists (per-term diodes, no strips; 96 / 48 um pair): with all extracted C removed the bandwidth
  is 4.9 GHz (R kept), so the wiring capacitance sets it: outp carried 180 fF to vss, 61 fF to outn and
  47 fF to vdd, on a ~170 ohm diode load. Tried and
  not kept: a 48 um pair (1.28-1.74 GHz, but 8 mV headroom at ss), a triode NMOS across outp/outn (2.2 GHz,
  but 9.8 % weight error on A_L3). Closing the gap needs the summing nodes local: a layout where the six pairs
  share one band with short outp/outn tracks (the generic assembler spreads them over the bands and runs
  outp/outn full-height Metal5 risers side by side), or a current-mode summing node (common-gate stage) so the
  spread wiring sits on a low-impedance node.

## Layout
- DRC (full deck, no density): 0 errors; LVS: match
- size 185.8 x 131.7 um (0.0245 mm2); PEX: 369 fingers, 4379 C (3927 fF total), 9622 R
- flow wall time 310 s (short form)

## Measured (generated from build/adder/report.json)

| figure | unit | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|---|
| largest weight error (common scale removed) | % | 0.33 | 0.24 | 0.48 | 4.01 | 3.81 | 4.31 |
| all weight signs right |  | yes | yes | yes | yes | yes | yes |
| common scale (V/V per unit weight) |  | 0.837 | 0.836 | 0.823 | 0.829 | 0.827 | 0.818 |
| -3 dB bandwidth (slowest input) | GHz | 9.10 | 8.57 | 10.09 | 2.39 | 2.31 | 2.54 |
| delay at 300 MHz (largest) | ps | 36.5 | 37.6 | 34.8 | 112.3 | 115.6 | 107.3 |
| 1 % settling, 50 mV step on A_H1 | ps | 122 | 126 | 114 | 352 | 364 | 334 |
| summing-node transresistance (current in), 300 MHz | ohm | 170.8 | 176.8 | 160.7 | 195.5 | 201.3 | 185.6 |
| k0 as a current into the summing nodes | uA per V | 1435.7 | 1385.3 | 1500.0 | 1241.9 | 1202.4 | 1290.0 |
| output step | mV | -22.71 | -22.64 | -22.33 | -23.01 | -22.94 | -22.67 |
| output common mode | V | 0.520 | 0.570 | 0.471 | 0.529 | 0.578 | 0.481 |
| power (incl. bias input) | mW | 1.22 | 1.15 | 1.30 | 1.22 | 1.15 | 1.30 |
| smallest vds - vdsat | mV | 130 | 73 | 184 | 122 | 66 | 173 |
| device with it |  | L2T | L2T | L2T | 304 | 304 | 304 |

## Spec rows (spec/spec.yaml)

| row | limit | unit | worst | pass |
|---|---|---|---|---|
| add_weight_err | <= 5 | % | 4.307 | PASS |
| add_weight_sign | >= 1 | - | 1.000 | PASS |
| add_bw | >= 3 | GHz | 2.306 | FAIL |
| add_settle | <= 208 | ps | 364.000 | FAIL |
| add_power | <= 2 | mW | 1.297 | PASS |
| add_headroom | >= 50 | mV | 66.263 | PASS |
| add_drc | <= 0 | - | 0.000 | PASS |
| add_lvs | >= 1 | - | 1.000 | PASS |

## Weight error per input (%, gain at 300 MHz against the loop weight, common scale removed)

| input | weight | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|---|
| h1 | -0.553896 | +0.00 | +0.00 | +0.01 | -0.18 | -0.19 | -0.15 |
| l1 | -0.040498 | +0.16 | +0.09 | +0.26 | +4.01 | +3.81 | +4.31 |
| h2 | -0.227541 | -0.14 | -0.14 | -0.15 | +1.44 | +1.39 | +1.46 |
| l2 | +0.007238 | +0.03 | +0.22 | -0.04 | +1.99 | +2.10 | +1.99 |
| h3 | -0.365112 | +0.05 | +0.05 | +0.04 | -0.22 | -0.16 | -0.29 |
| l3 | +0.029390 | -0.33 | -0.24 | -0.48 | +2.86 | +2.99 | +2.62 |

Drawn sizes (pair finger W x nf, L 0.13 um; tail finger W x nf):

- h1: pair 2.0 um x 32, tail 4.0 um x 64
- l1: pair 2.34 um x 2, tail 3.74 um x 5
- h2: pair 2.02 um x 13, tail 4.04 um x 26
- l2: pair 0.84 um x 1, tail 3.35 um x 1
- h3: pair 2.01 um x 21, tail 4.02 um x 42
- l3: pair 1.7 um x 2, tail 4.53 um x 3
