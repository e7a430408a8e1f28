# Resonator datasheet

Gyrator-C active-inductor band-pass resonator, fully differential: two NMOS differential-pair transconductors (Gm2 cascoded) with common-mode feedback, PMOS input coupler, NMOS multi-tanh NIC (symmetric pair plus two 2:1 side pairs) and a designed triode loss; MOS capacitors on the tank nodes (PORTING.md, topology changes 15 and 16). IHP SG13G2, 1.2 V. Schematic benches carry the layout estimate `c_layout_est_ff` on each tank node; the extracted benches carry the extracted netlist only.
Bench form: short. Written from `build/resonator/report.json`.

## Pins

| pin | function |
|---|---|
| vdd, vss | 1.2 V supply, ground (substrate) |
| inp, inn | differential input (gates of the PMOS coupler), common mode 0.48 V |
| outp, outn | gyrator node y (the tank node itself, 0.74-0.79 V measured): the loop model's low-pass (lp) output |
| outxp, outxn | resonator node x (the tank node itself, 0.64-0.79 V measured): the band-pass (bp) output |
| ib_f0 | bias current input (into an NMOS diode): sets f0 |
| ib_q | bias current input: sets Q (all NIC tails) |

## Layout

- size 210.4 x 138.8 um, DRC errors (full deck, no density) 0, LVS match
- extraction (Magic RC): 773 finger devices, 5892 C (3408 fF), 11852 R

## Specification

| row | limit | unit | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) | pass |
|---|---|---|---|---|---|---|---|---|---|
| Resonator f0 after bias trim | 297..303 | MHz | 299.8 | 299.4 | 299.6 | 300.5 | 300.5 | 300.5 | PASS |
| Resonator f0 at nominal bias (trim range needed) | 210..390 | MHz | 298.9 | 293.7 | 310.2 | 295.9 | 293.6 | 303.9 | PASS |
| Resonator Q after trim (-3 dB bandwidth) | >= 30 |  | 38.99 | 39.94 | 38.61 | 40.65 | 40.44 | 40.24 | PASS |
| NIC conductance over the loss conductance on the resonator node (eq. 17, below 1) | <= 1 |  | 0.5132 | 0.5345 | 0.4425 |  |  |  | PASS |
| Kick response late/early amplitude (ring-down, not oscillation) | <= 0.5 |  | 0.02324 | 0.02542 | 0.0224 | 0.01798 | 0.01765 | 0.01735 | PASS |
| .ac f0 over eq. (14) prediction (node C incl. C_nic) | 0.75..1.25 |  | 0.9523 | 0.9533 | 0.9546 |  |  |  | PASS |
| Output-noise peak frequency over eq. (14) prediction | 0.75..1.25 |  | 0.9523 | 0.9533 | 0.9546 |  |  |  | PASS |
| Input-referred noise integrated over f0 +-5 MHz | <= 22 | uVrms | 17.63 | 18.92 | 16.68 | 19.89 | 21.25 | 18.9 | PASS |
| Input 1 dB compression at f0 | >= 4 | mVpp | 1.452 | 1.511 | 1.414 |  |  |  | FAIL |
| Resonator power (share of the total) | <= 3 | mW | 2.188 | 2.165 | 2.124 | 2.121 | 2.069 | 2.089 | PASS |
| Smallest saturation margin vds - vdsat | >= 50 | mV | 78.03 | 62.8 | 67.72 | 65.21 | 55.03 | 67.67 | PASS |
| Resonator DRC errors (full deck, no density) | <= 0 |  | 0 |  |  |  |  |  | PASS |
| Resonator LVS match (pins and sizes) | >= 1 |  | 1 |  |  |  |  |  | PASS |
| Resonator f0 after calibration through the trim DACs | 297..303 | MHz | 299.7 | 300.3 | 299.7 |  |  |  | PASS |
| Resonator Q after calibration (damped) | >= 30 |  | 39.88 | 39.7 | 40.22 |  |  |  | PASS |
| g_nic/g_loss at the calibrated codes (eq. 17, below 1) | <= 1 |  | 0.5129 | 0.5303 | 0.4448 |  |  |  | PASS |
| Kick late/early amplitude at the calibrated codes | <= 0.5 |  | 0.02506 | 0.0247 | 0.02583 |  |  |  | PASS |

## Trimmed bias and other figures

| view/corner | ib_f0 (uA) | ib_q (uA) | f0 nominal bias (MHz) | Q nominal bias | gain at f0 (V/V) | P (mW) | worst headroom device | in. noise spot (nV/rtHz) | kick Q |
|---|---|---|---|---|---|---|---|---|---|
| schematic/tt | 43.38 | 21.47 | 298.9 | 6.907 | 48.32 | 2.188 | CP (78.03 mV) | 5.574 | 39.24 |
| schematic/ss | 44.44 | 24.82 | 293.7 | 6.108 | 47.02 | 2.165 | CP (62.8 mV) | 5.984 | 40.2 |
| schematic/ff | 40.7 | 14.01 | 310.2 | 9.036 | 47.86 | 2.124 | NR2 (67.72 mV) | 5.276 | 38.86 |
| extracted/tt | 43.77 | 25.36 | 295.9 | 5.873 | 51.74 | 2.121 | 144 (65.21 mV) | 6.291 | 36.35 |
| extracted/ss | 44.25 | 26.83 | 293.6 | 5.511 | 48.71 | 2.069 | 391 (55.03 mV) | 6.72 | 36.19 |
| extracted/ff | 41.67 | 19.2 | 303.9 | 6.924 | 51.6 | 2.089 | 450 (67.67 mV) | 5.976 | 36.03 |

## Quadrature (x) output against the y output at the trimmed f0 (.ac)

| view/corner | gain in->out (y) | gain in->outx (x) | \|outx/out\| | phase outx - out (deg) | phase in->outx (deg) | out CM (V) | outx CM (V) |
|---|---|---|---|---|---|---|---|
| schematic/tt | 48.32 | 43.18 | 0.8935 | -84.11 | 174 | 0.7366 | 0.7354 |
| schematic/ss | 47.02 | 41.47 | 0.882 | -84.16 | 173.6 | 0.7674 | 0.7921 |
| schematic/ff | 47.86 | 44.74 | 0.9348 | -84.03 | 174.3 | 0.788 | 0.6381 |
| extracted/tt | 51.73 | 44.41 | 0.8584 | -84.22 | 170.9 | 0.7425 | 0.74 |
| extracted/ss | 48.71 | 41.45 | 0.8509 | -84.1 | 170.4 | 0.784 | 0.7923 |
| extracted/ff | 51.6 | 45.97 | 0.8909 | -84.38 | 171.2 | 0.7846 | 0.6503 |

## Gain compression at f0 (schematic .tran; reference: the small-signal gain at 0.05 mVpp)

| corner | 0.05 mVpp | 0.25 mVpp | 0.5 mVpp | 1 mVpp | 2 mVpp | 4 mVpp | P1dB (mVpp) |
|---|---|---|---|---|---|---|---|
| tt | 0.00 dB | -0.03 dB | -0.10 dB | -0.41 dB | -1.71 dB | -4.75 dB | 1.452 |
| ss | 0.00 dB | -0.02 dB | -0.09 dB | -0.38 dB | -1.60 dB | -4.64 dB | 1.511 |
| ff | 0.00 dB | -0.03 dB | -0.11 dB | -0.44 dB | -1.80 dB | -4.87 dB | 1.414 |

## .ac after trim

![ac](ac.png)

Hand analysis: [hand_analysis.md](hand_analysis.md). Porting notes: [../../PORTING.md](../../PORTING.md).
