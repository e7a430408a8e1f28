# Subtractor (paper Fig. 9) — datasheet

`e = u - dac`, delivered to the first resonator's PMOS input coupler. Cell: `src/sorezo/cells/subtractor.py`,
benches: `src/sorezo/benches/subtractor_bench.py` / `subtractor_flow.py`. Regenerate the tables with
`python -m sorezo.cli run --cell subtractor` then `python -m sorezo.subadd_docs` (tables are written from
`build/subtractor/report.json`; this text is written by hand from the same run, short bench form).

## Circuit and interface choices
- **The DAC is a current into the subtractor's load.** The project's DAC (`cells/dac.py`) is current-steering
  with NMOS switches that need loads returned to vdd; the pins `dacp`/`dacn` are this cell's summing nodes
  (the PMOS loads). One NMOS differential pair (2 um x 24 fingers, L 0.13 um, 300 uA per device) converts u,
  the DAC current subtracts from its signal current on the load, `out = R (gm u - i_dac)`. A current drawn out
  of `dacp` (the DAC's d-high side) lowers `outp`.
  The DAC's full scale referred to the input is `2 I_fs R_dac / G_u` = 97 mVpp at I_fs = 200 uA (schematic):
  it follows gm (STF gain and full-scale spread, not an NTF change). The DAC outputs sit at 0.68 / 0.75 /
  0.81 V (ss / tt / ff): that is the DAC's required output compliance.
- A first version with the DAC as a *voltage into a second matched pair* was built and measured (DRC 0, LVS
  match; gain 0.56, bandwidth 1.13 GHz schematic / 0.59 GHz extracted, noise 22.8 uVrms, DAC/u balance 0 % /
  +1.8 % extracted, 1.94 mW). It was replaced because the project's DAC is a current output, and one pair
  halves the pair noise and saves about 0.2 mW.
- **Load**: PMOS diodes (4 um x 48) plus a weaker cross-coupled PMOS pair (2 um x 20): self-biased common
  mode, no CMFB amplifier. The wide total lifts the summing nodes; the cross pair raises the gain to about 0.66.
  A version with PMOS current sources beside the diodes was dropped: the signal current switched a diode off
  (+1.2 dB gain expansion, HD3 -28 dBc at 200 mVpp).
- **Buffer**: NMOS source followers (4 um x 80, 300 uA each), sized for 400 fF per side (the resonator's
  5 um x 60 finger PMOS input coupler).
- **Common modes**: modulator input at 0.85 V. Output common mode 0.23 / 0.34 / 0.45 V at ss / tt / ff, at or
  below the resonator's bench 0.45 V: the resonator's coupler stays saturated down to 0.2 V, and its f0/Q move
  with the input common mode (nominal bias, tt: f0 369.5 / 354.7 / 346.5 MHz, Q 21.6 / 44.9 / 60.2 at 0.45 /
  0.30 / 0.20 V). The trim absorbs this, so the resonator should be trimmed at the common mode this cell
  delivers.
- Bias: one input current `ib` (50 uA nominal, an ideal bench source like the resonator's `ib_f0`).
- The power row includes the DAC's 200 uA flowing from vdd through this cell's loads (0.24 mW of the
  1.62-1.83 mW); the bench draws it with ideal current sinks, so the DAC's own power is not double-counted
  only if the DAC's report leaves out its load current.

## What fails, and why (measured)
- **Extracted view: bandwidth 0.55 GHz, DAC-path delay at 300 MHz about 355 ps (0.43 T)**, against 1.28 GHz
  and 149 ps in the schematic. The summing nodes are already slow in the extracted view: v(dacp) - v(dacn)
  has 0.70 GHz bandwidth (schematic 1.74 GHz). Their differential conductance is small on purpose
  (diode minus cross pair), and the extracted wiring adds about 185 fF per node (245 fF per output). Trading
  gain for bandwidth (a weaker cross pair) or a smaller follower (less gate capacitance, but a lower output
  common mode and ss headroom) are the levers; neither is adopted in this run. The delay adds to the loop's
  excess delay: the loop model must include it (`derive(..., dac_tau=)`).
- **Input noise 17.8 uVrms (schematic) / 23.5 uVrms (extracted)** in 300 MHz +- 5 MHz, against 16 uVrms: with a
  100 mVpp full scale the -6 dBFS tone is 17.7 mVrms, 55 dB leaves 31.5 uVrms, half of the power for thermal
  noise 22 uVrms, and the resonator's 11.7 uVrms referred through the gain 0.66 (17.7 uVrms) leaves 16 uVrms.
  More pair current (gm) or a larger full scale (more DAC current) are the levers.
- **Offset**: sigma 4.5 mV over 8 fixed seeds (mos_<corner>_mismatch), against 3 mV. DC is outside the
  300 MHz band; it unbalances the resonator coupler.
- **Headroom**: 38 mV (extracted, ss), 70 mV (schematic, ss); the follower sinks.
- **Issue 4 trials (tt, not adopted; PORTING.md item 6)**: extracted netlist with all R shorted: 0.65 GHz,
  18.1 uVrms; with all C removed: 0.91 GHz, 23.0 uVrms (the capacitance costs the bandwidth, the resistance
  the noise, through gain lost to strip source degeneration). Wide devices as <= 8-finger strips
  (`strip_nf=8`): 0.51 GHz, 19.8 uVrms, gain 0.58; plus follower 48 and load 40 fingers: 0.56 GHz, 18.8 uVrms.
  More pair current (900 uA tail, 96 um pair): 13.1 uVrms and 1.42 GHz in the schematic, but the DAC full
  scale falls to 59 mVpp (row 80..120): that row pins gm near 4 mS, so the summing-node capacitance (about
  1 pF extracted) has to come down; a redesign is left.
- Linearity: no 1 dB compression up to 400 mVpp (the sweep's top: lower bound), HD3 -60 dBc at 50 mVpp.

## Layout
- DRC (full deck, no density): 0 errors; LVS: match
- size 115.4 x 69.0 um (0.0080 mm2); PEX: 444 fingers, 2141 C (1350 fF total), 6050 R
- flow wall time 101 s (short form)

## Measured (generated from build/subtractor/report.json)

| figure | unit | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|---|
| gain u->out at 300 MHz | V/V | 0.661 | 0.663 | 0.683 | 0.551 | 0.552 | 0.568 |
| gain at 10 MHz | V/V | 0.675 | 0.677 | 0.696 | 0.595 | 0.596 | 0.613 |
| DAC current -> out transresistance, 300 MHz | ohm | 159.8 | 161.1 | 158.4 | 173.2 | 173.5 | 172.9 |
| DAC full scale referred to u (I_fs 200 uA) | mVpp | 96.6 | 97.1 | 92.8 | 125.7 | 125.7 | 121.7 |
| DAC path -3 dB bandwidth | GHz | 1.28 | 1.27 | 1.30 | 0.66 | 0.66 | 0.67 |
| DAC path delay at 300 MHz | ps | 149 | 150 | 146 | 296 | 296 | 293 |
| summing node (DAC output) voltage | V | 0.752 | 0.684 | 0.814 | 0.746 | 0.678 | 0.808 |
| -3 dB bandwidth | GHz | 1.28 | 1.28 | 1.30 | 0.66 | 0.66 | 0.67 |
| u path delay at 300 MHz | ps | 155 | 156 | 152 | 318 | 318 | 315 |
| input noise, 300 MHz +- 5 MHz | uVrms | 17.8 | 17.8 | 17.2 | 24.4 | 24.2 | 23.7 |
| input noise density at 300 MHz | nV/rtHz | 5.64 | 5.64 | 5.44 | 7.71 | 7.67 | 7.50 |
| input 1 dB compression, 300 MHz | mVpp | 400 | 400 | 400 | - | - | - |
| HD3 at 50 mVpp (-6 dBFS), 300 MHz | dBc | -60.1 | -59.7 | -59.8 | - | - | - |
| input offset sigma (MC) | mV | 4.49 | 4.54 | 4.57 | - | - | - |
| largest abs offset (MC) | mV | 7.03 | 7.59 | 7.57 | - | - | - |
| MC runs (seeds 1..N) |  | 8 | 8 | 8 | - | - | - |
| output common mode | V | 0.345 | 0.233 | 0.447 | 0.336 | 0.225 | 0.437 |
| power (incl. bias input) | mW | 1.73 | 1.62 | 1.83 | 1.61 | 1.52 | 1.70 |
| smallest vds - vdsat | mV | 146 | 70 | 195 | 128 | 43 | 176 |
| device with it |  | TA | SP | TA | 397 | 346 | 397 |

## Spec rows (spec/spec.yaml)

| row | limit | unit | worst | pass |
|---|---|---|---|---|
| sub_gain | 0.4..1.2 | V/V | 0.551 | PASS |
| sub_dac_fs | 80..120 | mVpp | 125.700 | FAIL |
| sub_bw | >= 1 | GHz | 0.662 | FAIL |
| sub_delay | <= 167 | ps | 296.497 | FAIL |
| sub_noise_in | <= 16 | uVrms | 24.379 | FAIL |
| sub_p1db | >= 100 | mVpp | 400.000 | PASS |
| sub_hd3 | <= -40 | dBc | -59.683 | PASS |
| sub_offset | <= 3 | mV | 4.573 | FAIL |
| sub_out_cm | 0.2..0.5 | V | 0.225 | PASS |
| sub_power | <= 2.5 | mW | 1.830 | PASS |
| sub_headroom | >= 50 | mV | 42.663 | FAIL |
| sub_drc | <= 0 | - | 0.000 | PASS |
| sub_lvs | >= 1 | - | 1.000 | PASS |
