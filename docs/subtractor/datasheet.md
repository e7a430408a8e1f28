# Subtractor (paper Fig. 9) — datasheet

`e = u - dac`, delivered to the first resonator's PMOS input coupler. Cell: `src/sorezo/cells/subtractor.py`,
benches: `src/sorezo/benches/subtractor_bench.py` / `subtractor_flow.py`. Regenerate the tables with
`python -m sorezo.cli run --cell subtractor` then `python -m sorezo.subadd_docs` (tables are written from
`build/subtractor/report.json`; this text is written by hand from the same runs, short bench form).

## Circuit and interface choices (fifth session, second pass, issue 4)
- **The DAC is a current into the subtractor's summing nodes.** The project's DAC (`cells/dac.py`) is
  current-steering with NMOS switches that need loads returned to vdd; the pins `dacp`/`dacn` are this cell's
  summing nodes. One NMOS differential pair (8 um x 18 fingers, L 0.25 um, 200 uA per device, near weak
  inversion) converts u; the DAC current subtracts from its signal current, `out = A_f R (gm u - i_dac)`. A
  current drawn out of `dacp` (the DAC's d-high side) lowers `outp`. The DAC full scale referred to the input is
  `2 I_fs / gm`: the 80..120 mVpp row pins gm (schematic 84-90 mVpp, extracted 96-101 mVpp).
- **Summing-node loads: rppd poly resistors** (RP/RN, 4 x 3.4 um, 260 ohm/sq) from a common node `vc`, drawn
  by our own primitive (`layout/rppd.py`, kit layers PolyRes/SalBlock/EXTBlock/pSD/GatPoly, no PCell) that the
  assembler places in the PMOS row over its NWell (bulk vdd). The first pass's triode PMOS loads (`rload = 2`)
  had about twice the thermal noise of 4kT/R. One triode PMOS (RC, 1.9 um x 4, gate on vss) from vdd to `vc`
  gives the common-mode drop; it carries the pair and DAC currents of both sides, so its noise is common mode.
- **Buffer**: NMOS source followers (8 um x 8, L 0.13 um, four strips of 2 fingers each: their via stacks in
  parallel on outp/outn; 600 uA each) into the 400 fF coupler, sinks (8 um x 12, L 0.5 um) from `ib`. Output
  common mode 0.33 / 0.41 / 0.49 V (ss / tt / ff, schematic), 0.29 / 0.37 / 0.45 V extracted.
- **Corners**: the benches pair the rppd corner with the MOS corner (ss with res_wcs, +10 % sheet resistance;
  ff with res_bcs, -10 %; `flows/spice.RES_FOR_MOS`), and the mismatch Monte Carlo uses the resistor mismatch
  library (`res_<corner>_mismatch`) with the MOS one.
- The designed triode device RC is a resistor by construction: the headroom row excludes it like the MOS
  capacitors (`subtractor_flow._triode_marked`; on the extracted netlist a PMOS finger with its gate on vss).
- Layout: compact assembler mode with designer's bands: band 0 = pair, followers and load resistors (the
  summing nodes stay in one band), band 1 = tail, sinks and bias diode at 8 um fingers (half the first pass's
  current density: the sinks' vdsat at ss after extraction); outp/outn on double tracks and risers
  (`track_weight`, opt-in). 96.8 x 46.8 um (first pass 83.6 x 36.6 um).

## Margins and what is left (measured)
- Every subtractor row passes on both views at tt/ss/ff (short form, tables below). The tightest: the DAC-path
  delay at ss extracted (164 ps against 167), the input noise at ff extracted (15.1 uVrms against 16) and the
  output common mode at ff schematic (0.494 V against 0.5).
- **Offset**: the row's 8 seeds give 1.9 mV; 100 seeds (seeds 1..100, schematic tt, same bench) give a sigma of
  2.28 mV, so the design margin is smaller than the row shows. The pair dominates: 8 um x 16 fingers measured
  2.73 mV over 100 seeds, 8 um x 20 1.92 mV (but 3-5 ps more delay, which the ss delay row does not have).
- **Extracted delay**: about 65 ps above the schematic. On the extracted netlist (tt, an earlier variant):
  all R shorted -44 ps, all wiring C removed -30 ps; outp/outn R shorted -12 ps, dacp/dacn R -9 ps, their C
  -27 ps. Magic puts about 10 ohm per finger terminal and 20-27 ohm per strip stack.
- The rppd in Magic's RC extraction carries its heads twice (the kit model's head resistance and about 15 ohm
  of extracted contact/head resistance per end): the extracted gain is about 5 % above the schematic.

## Layout
- DRC (full deck, no density): 0 errors; LVS: match
- size 96.8 x 46.8 um (0.0045 mm2); PEX: 91 fingers, 684 C (403 fF total), 1225 R
- flow wall time 31 s (short form)

## Measured (generated from build/subtractor/report.json)

| figure | unit | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) |
|---|---|---|---|---|---|---|---|
| gain u->out at 300 MHz | V/V | 0.854 | 0.915 | 0.809 | 0.913 | 0.966 | 0.879 |
| gain at 10 MHz | V/V | 0.859 | 0.922 | 0.813 | 0.930 | 0.985 | 0.893 |
| DAC current -> out transresistance, 300 MHz | ohm | 187.2 | 205.2 | 170.7 | 227.5 | 244.7 | 211.7 |
| DAC full scale referred to u (I_fs 200 uA) | mVpp | 87.7 | 89.7 | 84.4 | 99.6 | 101.4 | 96.3 |
| DAC path -3 dB bandwidth | GHz | 2.18 | 2.07 | 2.33 | 1.34 | 1.29 | 1.42 |
| DAC path delay at 300 MHz | ps | 92 | 97 | 86 | 149 | 156 | 141 |
| summing node (DAC output) voltage | V | 0.941 | 0.902 | 0.984 | 0.895 | 0.855 | 0.936 |
| -3 dB bandwidth | GHz | 2.29 | 2.17 | 2.47 | 1.39 | 1.33 | 1.47 |
| u path delay at 300 MHz | ps | 110 | 115 | 103 | 186 | 193 | 178 |
| input noise, 300 MHz +- 5 MHz | uVrms | 13.8 | 13.4 | 13.9 | 15.0 | 14.6 | 15.1 |
| input noise density at 300 MHz | nV/rtHz | 4.35 | 4.23 | 4.38 | 4.74 | 4.63 | 4.76 |
| input 1 dB compression, 300 MHz | mVpp | 168 | 164 | 168 | - | - | - |
| HD3 at 50 mVpp (-6 dBFS), 300 MHz | dBc | -49.9 | -49.6 | -49.8 | - | - | - |
| input offset sigma (MC) | mV | 1.90 | 1.89 | 1.88 | - | - | - |
| largest abs offset (MC) | mV | 2.93 | 2.87 | 2.94 | - | - | - |
| MC runs (seeds 1..N) |  | 8 | 8 | 8 | - | - | - |
| output common mode | V | 0.412 | 0.333 | 0.494 | 0.372 | 0.292 | 0.451 |
| power (incl. bias input) | mW | 2.32 | 2.20 | 2.45 | 2.13 | 2.02 | 2.24 |
| smallest vds - vdsat | mV | 224 | 170 | 179 | 179 | 103 | 178 |
| device with it |  | NB0 | SP | NB0 | 89 | 89 | 71 |

## Spec rows (spec/spec.yaml)

| row | limit | unit | worst | pass |
|---|---|---|---|---|
| sub_gain | 0.4..1.2 | V/V | 0.966 | PASS |
| sub_dac_fs | 80..120 | mVpp | 84.390 | PASS |
| sub_bw | >= 1 | GHz | 1.331 | PASS |
| sub_delay | <= 167 | ps | 156.194 | PASS |
| sub_noise_in | <= 16 | uVrms | 15.064 | PASS |
| sub_p1db | >= 100 | mVpp | 164.236 | PASS |
| sub_hd3 | <= -40 | dBc | -49.601 | PASS |
| sub_offset | <= 3 | mV | 1.899 | PASS |
| sub_out_cm | 0.2..0.5 | V | 0.494 | PASS |
| sub_power | <= 2.5 | mW | 2.448 | PASS |
| sub_headroom | >= 50 | mV | 103.111 | PASS |
| sub_drc | <= 0 | - | 0.000 | PASS |
| sub_lvs | >= 1 | - | 1.000 | PASS |
