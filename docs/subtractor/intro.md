# Subtractor (paper Fig. 9) — datasheet

`e = u - dac`, delivered to the first resonator's PMOS input coupler. Cell: `src/sorezo/cells/subtractor.py`,
benches: `src/sorezo/benches/subtractor_bench.py` / `subtractor_flow.py`. Regenerate the tables with
`python -m sorezo.cli run --cell subtractor` then `python -m sorezo.subadd_docs` (tables are written from
`build/subtractor/report.json`; this text is written by hand from the same runs, short bench form).

## Circuit and interface choices (fifth session, issue 4)
- **The DAC is a current into the subtractor's summing nodes.** The project's DAC (`cells/dac.py`) is
  current-steering with NMOS switches that need loads returned to vdd; the pins `dacp`/`dacn` are this cell's
  summing nodes. One NMOS differential pair (4 um x 26 fingers, L 0.13 um, 250 uA per device, near weak
  inversion) converts u; the DAC current subtracts from its signal current, `out = A_f R (gm u - i_dac)`. A
  current drawn out of `dacp` (the DAC's d-high side) lowers `outp`. The DAC full scale referred to the input is
  `2 I_fs / gm`: the 80..120 mVpp row pins gm near 4.8 mS (schematic 81-83 mVpp, extracted 91-92 mVpp: the
  layout's source resistance costs about 10 % of gm).
- **Summing-node loads: PMOS resistors in deep triode** (RP/RN, 2.05 um x 13 fingers, L 0.3 um, gate on vss,
  about 270 ohm) from a common node `vc`, and one more triode PMOS (RC, gate on vss) from vdd to `vc` for the
  common-mode drop (about 70 mV). The previous cell's PMOS diodes (192 um) and cross-coupled pair put about
  1 pF on the summing nodes after layout (0.66 GHz, 296 ps); the triode resistors are small (L 0.3: the kit's
  2 nm per-instance length mismatch is 0.7 % of R; at L 0.2 the offset sigma was 3.4 mV, at L 0.13 the gain
  spread ss/ff was 1.68). A PMOS diode at this current sits 0.55 V below vdd and the follower's Vgs would put
  the output near 0.05 V. RC carries the pair and DAC currents of both sides: its noise is common mode.
- **Buffer**: NMOS source followers (4 um x 8, two strips, 600 uA each) into the 400 fF coupler, long sinks
  (L 0.5 um) from `ib`. Output common mode 0.37 / 0.43 / 0.50 V (ss / tt / ff, schematic), 0.32..0.45 V
  extracted. The summing nodes (DAC outputs) sit at about 1.03 V.
- The designed triode devices (RP, RN, RC) are resistors by construction: the headroom row excludes them like
  the MOS capacitors (`subtractor_flow._triode_marked`; on the extracted netlist a PMOS finger with its gate on
  vss).
- Layout: compact assembler mode with designer's bands: band 0 = pair, followers and load resistors (the
  summing nodes stay inside one band: 65 fF of wiring each, was 158-178 fF), band 1 = tail, sinks and the bias
  diode with 4 um fingers (83.6 x 36.6 um; 121.6 um wide with 2 um fingers; the previous cell 115.4 x 69.0 um).

## What fails, and why (measured)
- **Input noise, 300 MHz +- 5 MHz: 15.6-17.8 uVrms schematic, 16.7-19.2 uVrms extracted** (limit 16).
  Breakdown at tt (schematic, per device, uVrms referred to u): each load resistor about 7.3, each pair device
  5.2, each follower 4.0, each sink 3.8. The kit's PSP triode device shows about twice the thermal noise of an
  ideal resistor of the same small-signal resistance (idid noise 10.5 uVrms for a 4kT/R estimate of 5.1), so
  the loads dominate; with the pair gm fixed by the full-scale row, only a higher load resistance (more gain:
  the gain row's 1.2 limit at ss, and slower: the delay row) or a quieter resistor lowers it. A poly resistor
  (rppd; the netlist writer supports it, the assembler does not place resistors yet) is the way out.
- **Offset sigma 4.9-6.0 mV over 8 seeds** (limit 3; other sizings of this session measured 2.2-5.6 mV: 8 seeds
  scatter a lot): a delvto-only sensitivity analysis (1 mV on each gate)
  gives 2.8-3.3 mV, two thirds from the followers (16 um L 0.13 um instances, 2.7 mV each, referred through a
  pre-follower gain of about 1); the kit's 2 nm length mismatch per instance adds. Larger followers lower it
  (4 um x 16: 1.9 mV from them) but lower Vgs lifts the output common mode past 0.5 V at ff, and more
  common-mode drop raises the triode loads' corner spread (gain 1.33 at ss).
- **DAC-path delay passes at the limit** (166 ps at ss extracted; runs of this session with 12 load fingers or
  larger followers measured 167-172 ps there): a lower load resistance is faster and noisier.
