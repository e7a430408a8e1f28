# sorezo

Generator, benches and sign-off flows for a 6th-order continuous-time band-pass sigma-delta
modulator with gyrator-C active-inductor resonators, ported from IBM 0.18 um to the open IHP
SG13G2 130 nm kit: fs = 1.2 GHz, f0 = fs/4 = 300 MHz, VDD = 1.2 V.

## Two commands

```
make run     # create .venv, generate every cell (SPICE, GDS, LEF), DRC, LVS, PEX, benches at tt/ss/ff, print the spec table
make test    # the tests, including the planted faults (this is what .ci/run calls)
```

Both create `.venv` on first use and install what the project imports from PyPI: numpy, scipy,
jinja2, klayout, matplotlib, pytest, pyyaml. Every named package is served; none is replaced.
The EDA tools (ngspice 45, Magic, KLayout's kit decks run with `$PYTHON_EXE`) and the kit
(`$PDK_ROOT/ihp-sg13g2`) are preinstalled on this kind of machine; `PDK=ihp-sg13g2` is set by the
Makefile because the machine's default PDK is another kit.

Other targets: `make cells` (views only), `make drc`, `make lvs`, `make pex`, `make spec`
(long sign-off bench form). `python -m sorezo.cli run --cell resonator --corners tt,ss,ff,sf,fs`
runs any cell at any corners. All output goes to `build/` (git-ignored).
`python -m sorezo.datasheet_cq` writes the comparator-chain and quantizer datasheets from their reports
(run the quantizer before the comparator chain: the chain's loop-delay bench uses the quantizer's netlist).

## Layout of the repository

| path | what |
|---|---|
| `src/sorezo/netlist.py` | `Device`/`Circuit`: the one description from which the simulation netlist (X devices), the LVS netlist (M devices, total W) and the layout are written |
| `src/sorezo/cells/` | one module per cell: frozen parameter dataclass, `build_circuit`; `cells/__init__.py` is the registry |
| `src/sorezo/kit/` | SG13G2 layer table (`layers.py`, checked against `sg13g2.lyp`) and rule table (`rules.py`, from the kit's DRC deck) |
| `src/sorezo/layout/` | device primitives drawn from raw layers, the cell assembler, the LEF writer |
| `src/sorezo/flows/` | ngspice runner (corners, temperature, mismatch), DRC, LVS, PEX (Magic) |
| `src/sorezo/benches/` | ngspice control scripts (`*.cir.j2`) and their reduction to named measurements |
| `src/sorezo/hand.py` | hand analysis, eqs. (10)-(17) of the reference, with .op values |
| `spec/spec.yaml` | the specification table: brief figure, limit, unit, conditions, bench |
| `docs/` | datasheets and short reports per cell |
| `PORTING.md` | every change from 0.18 um and why |

## Reports

`build/<cell>/report.json` holds the named measurements per view (schematic, extracted) and
corner, plus the DRC count, the LVS verdict and the PEX summary. The spec table prints
`row | brief | limit | tt | ss | ff | tt(pex) | ss(pex) | ff(pex) | pass`; rows no cell measures
yet print as "not measured" and do not pass.

## Bench forms and run time

Each bench has a short form (CI) and a long form (sign-off, `make spec` or `--long`): the long
form sweeps .ac and .noise with four to five times the points, nine linearity amplitudes instead of
four, and longer transients. `make test` runs the resonator chain with schematic benches at
tt/ss/ff and the extracted netlist at tt; `make run` benches the extracted netlist at tt/ss/ff.
Corners run as parallel ngspice jobs (one OpenMP thread each, PORTING.md item 39). `make test` (every cell's planted faults and short sign-off, the trim calibration and a 2-seed Monte Carlo, the loop, the modulator) on a clean clone restricted to **2 cores** (`time taskset -c 4,5 .ci/run`, 2026-12-17, sixth session, commit efcce0c, 176 tests): 12.6 min of tests, 13.0 min with the venv set-up, 18.5 min of CPU; on 6 cores 11.0 min (within the 60 min budget). `make run` on a clean clone (venv set-up included, commit bd84e2f, before the OpenMP fix) took 40.5 min wall and 112 min of CPU on the 8-core machine, `.ci/run` beside it for its first 19 min, and printed 70 of 82 rows passing (71 after the modulator's extracted corners, 71d937d). Measured wall times on the 8-core development machine are in `docs/resonator/datasheet.md`; the extracted netlist (Magic RC, about 800 fingers, 12k R, 6k C) dominates.

Extraction (`src/sorezo/flows/pex.py`): one Magic session on the flattened cell writes the C-only netlist, then runs extresist and writes the RC netlist; the RC netlist keeps its devices and resistor networks and takes its capacitors from the C-only one (each net's ground capacitance spread over its resistor nodes in extresist's proportions, the coupling capacitors between the nets' named nodes), because extresist counts every coupling capacitor twice and drops the coupling of the nets it renames (PORTING.md items 34 and 38).

## Behavioural loop

`make run` ends with the CT behavioural loop (`src/sorezo/loop/`, `python -m sorezo.cli run --cell loop`
alone): ideal SQNR, the SNDR at tt/ss/ff with the cells' measured values (each input printed with the
report and view it came from, or "nominal"/"hand" with the reason), the sensitivity sweeps and the
resonator-linearity requirement; it writes `build/loop/report.json` (view `behavioural`, which the spec
row `sndr` reads and prints as `sndr [behavioural]`) and plots in `build/loop/`. The full scale it takes the resonators' P1dB and noise against is the modulator's own (its loop scaling's V_u at resonator 1, 6.6 mV) once the modulator has run. 2^16 clock cycles on one
core (`taskset`, one thread): 0.3-0.4 s with the exact (linear) simulator and every linear non-ideality,
10-15 s with the sub-stepped simulator that the resonator cubics need (measured at load 35-49 on 8 cores,
so an idle machine is faster). `make run` adds about 2 min for the loop (2^14 cycles), `make spec` about
8 min (2^16).

## Monte Carlo

`make mc` runs 30 fixed-seed mismatch runs (mos_tt_mismatch with cap_typ_mismatch; seed k is run k
on every machine) of the resonator at the tt trimmed bias from the last `make run`, and writes
`build/resonator/mc/mc.json` and a histogram. Before that it runs the same 30 seeds with per-chip
calibration: the resonator with its transistor-level trim DACs (`trim_f0`, `trim_q`, whose mismatch is
drawn too), codes searched from .ac responses on each run (`src/sorezo/calibrate.py`); it writes
`build/calibration/mc/mc_30.json` and `mc_30_hist.png` (iterations, f0 and Q after trim).

## Calibration

`python -m sorezo.cli calibrate --corners tt,ss,ff` (also run by `make run` after the cells) applies
integer codes to the trim DACs, searches them per corner on the schematic resonator and on its extracted
netlist (build/resonator/pex, when present), prints a code table per view and writes
`build/calibration/report.json` (rows `cal_*` of the spec table). Corners: tt, ss, ff, sf, fs and
tt_85C, tt_m20C, ss_85C, ff_m20C. The trim DACs (`trim_f0`, `trim_q`, `trim_fs`) draw their own compact
array layout (`cells/trim_layout.py`). `python -m sorezo.trim_docs [--dac-mc]` writes `docs/trim/datasheet.md`
(with `--dac-mc` first a 30-seed mismatch Monte Carlo of the three DACs).

## Whole modulator

`python -m sorezo.cli run --cell modulator` (the last cell of `make run`) re-generates every cell from its
generator, writes the hierarchical netlists (`build/modulator/modulator.spice`, X instances of our cells;
`modulator.cdl` for LVS), lays the tile out (`src/sorezo/layout/floorplan.py`: the cells' own GDS placed as
instances, channel routing with TopMetal1 verticals over the cells, TopMetal2 rails, decoupling, guard ring
around the clocked cells, antenna diodes, our fill), writes the LEF, first sizes the loop from the cells'
measured gains (`src/sorezo/cells/modulator_scaling.py`: the AC-coupled interfaces between the stages, MIM
series capacitors onto NMOS source followers in front of each resonator and onto biased adder inputs, with
a neutralising MIM pair per resonator; in-place trim of each resonator to its own frequency, the adder
weights and k0 fitted to the model's loop filter over 230..370 MHz, the excess loop delay measured in
place), runs the full DRC with the density rules, the hierarchical LVS, Magic PEX of the flat tile (RC, and
a second C-only extraction with the nets named after the schematic, parallel fingers merged and floating
nodes eliminated: the view the extracted transients run on), schematic transistor-level transients (power
at tt/ss/ff; the noise-shaping run at tt with a PSD plot `build/modulator/psd_schematic_tt.png`, compared with
the behavioural loop on the same stimulus), the in-place trim of the extracted view and a 48-cycle
extracted transient (toggling, power), then `build/modulator/report.json` (rows power_total and
area_total) and `docs/modulator/datasheet.md`. The extracted view is trimmed in place and run (48 cycles, power) at every corner. Measured (sixth session, 2026-12-17, short form, 847 s on the idle development machine): tile 681.2 x 420.2 um = 0.2863 mm2, DRC 0 with density, LVS match, PEX 23.6 pF; schematic tt 320 cycles shaping 21.1 dB, 15.65 mW (the make run just before measured 24.3 dB with the same resonator codes but DAC full-scale code 164 against 166 here, where the calibration's report existed, and a direct-path step of 121 against 129 uV); power from the supply current, schematic 15.65 / 15.12 / 15.99 mW, extracted 14.82 / 14.28 / 15.22 mW at tt / ss / ff (limit 20). Earlier measurements of the extracted view's behaviour in the loop: PORTING.md, Whole modulator, items 27-33 (made with the double-counted RC extraction, item 38).
`--long` adds the extracted 320-cycle noise-shaping run on the schematic's stimulus and the three-way
comparison (extracted / schematic / behavioural, `build/modulator/psd_compare_three_tt.png`). `make test`
runs the cheap top-level forms (`tests/test_modulator.py`: netlist checks, the LVS of the unfilled tile with
three planted faults, the spacing fault on a DRC window, the exactness of the finger merge on the bias
cell), about 10 min.
