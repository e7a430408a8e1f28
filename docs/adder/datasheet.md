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
- **Bleed (fifth session)**: PMOS current sources (5 x 4 um, L 0.3 um, about 200 uA each, from their own
  diode and ib copy) into the summing nodes raise the NMOS diode loads' current and gm (summing-node
  bandwidth) without widening them. They are common mode, so the weights (ratios of the pairs' gm on the common
  load) do not move; they cost about 0.5 mW.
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
  delivers 0.50 / 0.55 / 0.60 V (ff / tt / ss, schematic; 0.51-0.60 V extracted), inside its stated
  0.2..0.7 V PMOS-input range.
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

## Layout, fifth session (issue 4, measured on the extracted view)
- **Designer's bands**: every pair, the NMOS diode loads, the bleed sources and the three small terms' tails in
  band 0, so outp/outn stay in one band (272 fF of wiring each over four bands before, about 120 fF now); the
  A_H1 tail with its local diode in band 1, the A_H2/A_H3 tails in band 2, the ib copies and the antenna
  capacitors in band 3. With the small terms' tails out of band 0 as well, the bandwidth was 3.7-4.0 GHz and
  the settling 204-216 ps, but A_L1's extracted weight error reached 8.2-8.8 % (the cause was not found).
- **Diode loads as short strips**: one 24-finger load strip's source and gate-drain via stacks added about
  60 ohm to the summing-node transresistance (189 ohm extracted against 122 ohm in the schematic); strips of
  4 fingers: 167 ohm; 28 fingers in strips of 2: 153 ohm (schematic 117 ohm), extracted weight error
  2.8-3.1 %.
- **Finger widths within a mirror must match**: 8 um tail fingers (shorter rows) gave A_L2, whose whole tail
  is one 3.35 um finger, a 1.8 % schematic weight error; the tails stay at 4 um fingers (strips of 6), the
  pairs at 4 um fingers (strips of 8).

## What fails, and why (measured)
- **1 % settling after extraction: 220 / 224 / 210 ps** (tt / ss / ff, limit 208 ps; was 352 / 364 / 334);
  the bandwidth row passes (3.83-4.18 GHz, was 2.31-2.54). The summing node is about 153 ohm (extracted) on
  about 120 fF of wiring plus the pairs' drains and the loads; the power row (2 mW; 1.94 mW at ff schematic)
  leaves no room for more bleed current. Tried and not kept: an NMOS triode (gate on vdd, 3 x 2 um) across
  outp/outn: extracted settling 184 / 216 / 152 ps, but its resistance follows the corner (Vov about 0.15 V):
  the weight error reached 5.2 % at ff and the schematic bandwidth measure found no -3 dB point at tt/ff.
  More bleed (with the ib copies at 1 um fingers): 6 fingers 218 / 224 / 206 ps at 1.71 / 1.57 / 1.84 mW,
  9 fingers 202 / 208 / 192 ps at 2.03 / 1.87 / 2.18 mW (schematic power): settling and power do not pass
  together with this load.
- **Where the extracted settling comes from (second pass, extracted tt, the committed cell, `AdderBench.step`
  on the RC netlist with one class of parasitics removed)**: as extracted 220 ps; every wiring C removed
  126 ps; only the outp/outn wiring C removed (148 fF per node in the netlist) 120 ps; the C of the ten largest
  internal nets (tails, references: 109-212 fF each) removed 222 ps; h1p/h1n wiring C removed 216 ps; every R
  shorted 188 ps. The summing nodes' wiring capacitance is the whole excess.
- Tried, not kept (second pass): pair fingers 8 um (target) with the diode loads as 14 single-finger 4 um
  strips: 172.2 x 101.0 um, extracted settling 218 / 224 / 208 ps (no gain) and weight error 8.2-8.5 %
  extracted (FAIL; schematic 0.26-0.62 %): one 8-finger strip of 8 um fingers per A_H1 side carries its whole
  current through one via stack.

## Layout
- DRC (full deck, no density): 0 errors; LVS: match
- size 190.2 x 99.0 um (0.0188 mm2); PEX: 321 fingers, 4401 C (1714 fF total), 6981 R
- flow wall time 70 s (short form)

## Measured (generated from build/adder/report.json)

| figure | unit | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|---|
| largest weight error (common scale removed) | % | 0.28 | 0.39 | 0.40 | 2.98 | 2.84 | 3.14 |
| all weight signs right |  | yes | yes | yes | yes | yes | yes |
| common scale (V/V per unit weight) |  | 0.571 | 0.566 | 0.565 | 0.566 | 0.561 | 0.561 |
| -3 dB bandwidth (slowest input) | GHz | 15.88 | 14.57 | 18.93 | 4.35 | 4.22 | 4.61 |
| delay at 300 MHz (largest) | ps | 32.4 | 33.2 | 31.0 | 94.6 | 97.0 | 91.2 |
| 1 % settling, 50 mV step on A_H1 | ps | 96 | 98 | 90 | 206 | 210 | 196 |
| summing-node transresistance (current in), 300 MHz | ohm | 116.8 | 120.2 | 110.7 | 153.2 | 156.6 | 147.0 |
| k0 as a current into the summing nodes | uA per V | 1430.4 | 1378.2 | 1496.5 | 1081.6 | 1049.0 | 1118.2 |
| output step | mV | -15.40 | -15.25 | -15.28 | -15.45 | -15.30 | -15.33 |
| output common mode | V | 0.545 | 0.595 | 0.496 | 0.556 | 0.604 | 0.506 |
| power (incl. bias input) | mW | 1.84 | 1.74 | 1.94 | 1.79 | 1.69 | 1.89 |
| smallest vds - vdsat | mV | 129 | 72 | 183 | 112 | 58 | 162 |
| device with it |  | L2T | L2T | L2T | 256 | 256 | 73 |

## Spec rows (spec/spec.yaml)

| row | limit | unit | worst | pass |
|---|---|---|---|---|
| add_weight_err | <= 5 | % | 3.136 | PASS |
| add_weight_sign | >= 1 | - | 1.000 | PASS |
| add_bw | >= 3 | GHz | 4.218 | PASS |
| add_settle | <= 208 | ps | 210.000 | FAIL |
| add_power | <= 2 | mW | 1.942 | PASS |
| add_headroom | >= 50 | mV | 57.850 | PASS |
| add_drc | <= 0 | - | 0.000 | PASS |
| add_lvs | >= 1 | - | 1.000 | PASS |

## Weight error per input (%, gain at 300 MHz against the loop weight, common scale removed)

| input | weight | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|---|
| h1 | -0.553896 | -0.01 | -0.02 | -0.01 | -0.29 | -0.29 | -0.29 |
| l1 | -0.040498 | +0.08 | +0.02 | +0.17 | +2.98 | +2.84 | +3.14 |
| h2 | -0.227541 | -0.08 | -0.06 | -0.09 | -0.46 | -0.42 | -0.53 |
| l2 | +0.007238 | +0.06 | +0.39 | -0.13 | +1.71 | +1.91 | +1.58 |
| h3 | -0.365112 | +0.06 | +0.06 | +0.05 | +0.81 | +0.79 | +0.82 |
| l3 | +0.029390 | -0.28 | -0.20 | -0.40 | +0.75 | +0.81 | +0.57 |

Drawn sizes (pair finger W x nf, L 0.13 um; tail finger W x nf):

- h1: pair 4.0 um x 16, tail 4.0 um x 64
- l1: pair 4.68 um x 1, tail 3.74 um x 5
- h2: pair 3.76 um x 7, tail 4.04 um x 26
- l2: pair 0.84 um x 1, tail 3.35 um x 1
- h3: pair 3.84 um x 11, tail 4.02 um x 42
- l3: pair 3.4 um x 1, tail 4.53 um x 3
