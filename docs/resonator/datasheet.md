# Resonator datasheet

Gyrator-C active-inductor band-pass resonator, fully differential: two NMOS differential-pair transconductors (Gm2 cascoded) with common-mode feedback, PMOS input coupler, NMOS multi-tanh NIC (symmetric pair plus two 2:1 side pairs) and a designed triode loss; MOS capacitors on the tank nodes (PORTING.md, topology change 15). IHP SG13G2, 1.2 V. Schematic benches carry the layout estimate `c_layout_est_ff` on each tank node; the extracted benches carry the extracted netlist only.
Bench form: short. Written from `build/resonator/report.json`.

## Pins

| pin | function |
|---|---|
| vdd, vss | 1.2 V supply, ground (substrate) |
| inp, inn | differential input (gates of the PMOS coupler), common mode 0.50 V |
| outp, outn | gyrator node y (the tank node itself, about 0.7-0.85 V): the loop model's low-pass (lp) output |
| outxp, outxn | resonator node x (the tank node itself, about 0.7-0.76 V): the band-pass (bp) output |
| ib_f0 | bias current input (into an NMOS diode): sets f0 |
| ib_q | bias current input: sets Q (all NIC tails) |

## Layout

- size 216.6 x 139.7 um, DRC errors (full deck, no density) 0, LVS match
- extraction (Magic RC): 815 finger devices, 5440 C (6446 fF), 12131 R

## Specification

| row | limit | unit | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) | pass |
|---|---|---|---|---|---|---|---|---|---|
| Resonator f0 after bias trim | 297..303 | MHz | 299.8 | 299.8 | 299.8 | 299.7 | 299.8 | 300 | PASS |
| Resonator f0 at nominal bias (trim range needed) | 210..390 | MHz | 295.2 | 293.2 | 299.1 | 285.1 | 286.9 | 283.2 | PASS |
| Resonator Q after trim (-3 dB bandwidth) | >= 30 |  | 38.83 | 39.84 | 39.38 | 38.48 | 39.27 | 40.03 | PASS |
| NIC conductance over the loss conductance on the resonator node (eq. 17, below 1) | <= 1 |  | 0.3465 | 0.368 | 0.3287 |  |  |  | PASS |
| Kick response late/early amplitude (ring-down, not oscillation) | <= 0.5 |  | 0.02289 | 0.02518 | 0.02412 | 0.01476 | 0.01589 | 0.01703 | PASS |
| .ac f0 over eq. (14) prediction (node C incl. C_nic) | 0.75..1.25 |  | 0.9606 | 0.9626 | 0.9584 |  |  |  | PASS |
| Output-noise peak frequency over eq. (14) prediction | 0.75..1.25 |  | 0.9606 | 0.9626 | 0.9584 |  |  |  | PASS |
| Input-referred noise integrated over f0 +-5 MHz | <= 22 | uVrms | 16.63 | 17.76 | 15.77 | 18.87 | 20.14 | 18.18 | PASS |
| Input 1 dB compression at f0 | >= 4 | mVpp | 1.754 | 1.88 | 1.586 |  |  |  | FAIL |
| Resonator power (share of the total) | <= 3 | mW | 2.513 | 2.491 | 2.514 | 2.319 | 2.261 | 2.437 | PASS |
| Smallest saturation margin vds - vdsat | >= 50 | mV | 73.21 | 42.81 | 52.67 | 14.9 | 11.43 | 5.174 | FAIL |
| Resonator DRC errors (full deck, no density) | <= 0 |  | 0 |  |  |  |  |  | PASS |
| Resonator LVS match (pins and sizes) | >= 1 |  | 1 |  |  |  |  |  | PASS |
| Resonator f0 after calibration through the trim DACs | 297..303 | MHz |  |  |  |  |  |  | FAIL |
| Resonator Q after calibration (damped) | >= 30 |  |  |  |  |  |  |  | FAIL |
| g_nic/g_loss at the calibrated codes (eq. 17, below 1) | <= 1 |  |  |  |  |  |  |  | FAIL |
| Kick late/early amplitude at the calibrated codes | <= 0.5 |  |  |  |  |  |  |  | FAIL |

## Trimmed bias and other figures

| view/corner | ib_f0 (uA) | ib_q (uA) | f0 nominal bias (MHz) | Q nominal bias | gain at f0 (V/V) | P (mW) | worst headroom device | in. noise spot (nV/rtHz) | kick Q |
|---|---|---|---|---|---|---|---|---|---|
| schematic/tt | 53.59 | 7.005 | 295.2 | 13.06 | 45.74 | 2.513 | T2 (73.21 mV) | 5.258 | 39.08 |
| schematic/ss | 54.17 | 8.274 | 293.2 | 12.09 | 43.82 | 2.491 | KXR (42.81 mV) | 5.615 | 40.09 |
| schematic/ff | 52.48 | 6.038 | 299.1 | 14.33 | 48.77 | 2.514 | M3P (52.67 mV) | 4.987 | 39.62 |
| extracted/tt | 58 | 6.516 | 285.1 | 13.74 | 49.43 | 2.319 | 795 (14.9 mV) | 5.968 | 34.65 |
| extracted/ss | 57.25 | 8.197 | 286.9 | 12.09 | 47.18 | 2.261 | 79 (11.43 mV) | 6.37 | 35.27 |
| extracted/ff | 59.35 | 8.419 | 283.2 | 12.68 | 53.35 | 2.437 | 795 (5.174 mV) | 5.749 | 35.86 |

## Quadrature (x) output against the y output at the trimmed f0 (.ac)

| view/corner | gain in->out (y) | gain in->outx (x) | \|outx/out\| | phase outx - out (deg) | phase in->outx (deg) | out CM (V) | outx CM (V) |
|---|---|---|---|---|---|---|---|
| schematic/tt | 45.73 | 45.35 | 0.9915 | -85.08 | 174.3 | 0.7636 | 0.736 |
| schematic/ss | 43.82 | 43.7 | 0.9974 | -85.36 | 173.8 | 0.8494 | 0.7817 |
| schematic/ff | 48.77 | 48.2 | 0.9882 | -84.89 | 174.6 | 0.6794 | 0.6866 |
| extracted/tt | 49.43 | 46.51 | 0.9408 | -87.01 | 171.6 | 0.8152 | 0.8134 |
| extracted/ss | 47.18 | 44.44 | 0.9418 | -87.49 | 170.6 | 0.8932 | 0.858 |
| extracted/ff | 53.35 | 50.58 | 0.9481 | -87.01 | 172 | 0.7384 | 0.781 |

## Gain compression at f0 (schematic .tran; reference: the small-signal gain at 0.05 mVpp)

| corner | 0.05 mVpp | 0.25 mVpp | 0.5 mVpp | 1 mVpp | 2 mVpp | 4 mVpp | P1dB (mVpp) |
|---|---|---|---|---|---|---|---|
| tt | 0.00 dB | -0.02 dB | -0.07 dB | -0.29 dB | -1.23 dB | -3.96 dB | 1.754 |
| ss | 0.00 dB | -0.02 dB | -0.06 dB | -0.26 dB | -1.10 dB | -3.77 dB | 1.88 |
| ff | 0.00 dB | -0.02 dB | -0.09 dB | -0.35 dB | -1.46 dB | -4.35 dB | 1.586 |

## .ac after trim

![ac](ac.png)

Hand analysis: [hand_analysis.md](hand_analysis.md). Porting notes: [../../PORTING.md](../../PORTING.md).
