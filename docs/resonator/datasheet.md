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

- size 202.4 x 139.8 um, DRC errors (full deck, no density) 0, LVS match
- extraction (Magic RC): 765 finger devices, 5345 C (6195 fF), 12270 R

## Specification

| row | limit | unit | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) | pass |
|---|---|---|---|---|---|---|---|---|---|
| Resonator f0 after bias trim | 297..303 | MHz | 299.6 | 299.5 | 299.7 | 299.7 | 299.7 | 299.8 | PASS |
| Resonator f0 at nominal bias (trim range needed) | 210..390 | MHz | 301.8 | 295.4 | 314.4 | 298 | 295 | 307.5 | PASS |
| Resonator Q after trim (-3 dB bandwidth) | >= 30 |  | 39.14 | 39.95 | 38.78 | 39.74 | 39.33 | 39.58 | PASS |
| NIC conductance over the loss conductance on the resonator node (eq. 17, below 1) | <= 1 |  | 0.5115 | 0.5337 | 0.4377 |  |  |  | PASS |
| Kick response late/early amplitude (ring-down, not oscillation) | <= 0.5 |  | 0.02359 | 0.02544 | 0.02278 | 0.01658 | 0.01598 | 0.01635 | PASS |
| .ac f0 over eq. (14) prediction (node C incl. C_nic) | 0.75..1.25 |  | 0.9521 | 0.9532 | 0.9544 |  |  |  | PASS |
| Output-noise peak frequency over eq. (14) prediction | 0.75..1.25 |  | 0.9521 | 0.9532 | 0.9544 |  |  |  | PASS |
| Input-referred noise integrated over f0 +-5 MHz | <= 22 | uVrms | 17.7 | 18.97 | 16.79 | 19.48 | 20.81 | 18.5 | PASS |
| Input 1 dB compression at f0 | >= 4 | mVpp | 1.436 | 1.502 | 1.396 |  |  |  | FAIL |
| Resonator power (share of the total) | <= 3 | mW | 2.154 | 2.146 | 2.08 | 1.971 | 1.934 | 1.926 | PASS |
| Smallest saturation margin vds - vdsat | >= 50 | mV | 79.06 | 63.05 | 67.16 | 60.82 | 57.08 | 63.66 | PASS |
| Resonator DRC errors (full deck, no density) | <= 0 |  | 0 |  |  |  |  |  | PASS |
| Resonator LVS match (pins and sizes) | >= 1 |  | 1 |  |  |  |  |  | PASS |
| Resonator f0 after calibration through the trim DACs | 297..303 | MHz | 300 | 300.1 | 299.7 |  |  |  | PASS |
| Resonator Q after calibration (damped) | >= 30 |  | 39.82 | 39.74 | 40.19 |  |  |  | PASS |
| g_nic/g_loss at the calibrated codes (eq. 17, below 1) | <= 1 |  | 0.5088 | 0.5281 | 0.4384 |  |  |  | PASS |
| Kick late/early amplitude at the calibrated codes | <= 0.5 |  | 0.02492 | 0.02478 | 0.02576 |  |  |  | PASS |

## Trimmed bias and other figures

| view/corner | ib_f0 (uA) | ib_q (uA) | f0 nominal bias (MHz) | Q nominal bias | gain at f0 (V/V) | P (mW) | worst headroom device | in. noise spot (nV/rtHz) | kick Q |
|---|---|---|---|---|---|---|---|---|---|
| schematic/tt | 42.67 | 21.09 | 301.8 | 6.981 | 48.49 | 2.154 | CP (79.06 mV) | 5.599 | 39.39 |
| schematic/ss | 44.04 | 24.61 | 295.4 | 6.143 | 47.02 | 2.146 | CP (63.05 mV) | 5.998 | 40.21 |
| schematic/ff | 39.82 | 13.54 | 314.4 | 9.24 | 48.01 | 2.08 | NR2 (67.16 mV) | 5.309 | 39.03 |
| extracted/tt | 43.59 | 10.32 | 298 | 10.07 | 50.52 | 1.971 | 167 (60.82 mV) | 6.161 | 35.64 |
| extracted/ss | 44.3 | 11.99 | 295 | 8.87 | 47.33 | 1.934 | 83 (57.08 mV) | 6.581 | 35.32 |
| extracted/ff | 41 | 5.471 | 307.5 | 14.84 | 50.64 | 1.926 | 391 (63.66 mV) | 5.849 | 35.51 |

## Quadrature (x) output against the y output at the trimmed f0 (.ac)

| view/corner | gain in->out (y) | gain in->outx (x) | \|outx/out\| | phase outx - out (deg) | phase in->outx (deg) | out CM (V) | outx CM (V) |
|---|---|---|---|---|---|---|---|
| schematic/tt | 48.48 | 43.33 | 0.8938 | -84.07 | 174 | 0.7373 | 0.734 |
| schematic/ss | 47.02 | 41.47 | 0.882 | -84.13 | 173.6 | 0.7669 | 0.7916 |
| schematic/ff | 48.01 | 44.86 | 0.9344 | -83.96 | 174.2 | 0.7901 | 0.6355 |
| extracted/tt | 50.51 | 44.26 | 0.8763 | -80.62 | 171 | 0.7417 | 0.7343 |
| extracted/ss | 47.33 | 41.05 | 0.8673 | -80.58 | 170.5 | 0.782 | 0.7902 |
| extracted/ff | 50.64 | 45.95 | 0.9073 | -80.6 | 171.3 | 0.7869 | 0.6375 |

## Gain compression at f0 (schematic .tran; reference: the small-signal gain at 0.05 mVpp)

| corner | 0.05 mVpp | 0.25 mVpp | 0.5 mVpp | 1 mVpp | 2 mVpp | 4 mVpp | P1dB (mVpp) |
|---|---|---|---|---|---|---|---|
| tt | 0.00 dB | -0.03 dB | -0.10 dB | -0.42 dB | -1.75 dB | -4.81 dB | 1.436 |
| ss | 0.00 dB | -0.02 dB | -0.09 dB | -0.38 dB | -1.61 dB | -4.66 dB | 1.502 |
| ff | 0.00 dB | -0.03 dB | -0.11 dB | -0.45 dB | -1.84 dB | -4.93 dB | 1.396 |

## .ac after trim

![ac](ac.png)

Hand analysis: [hand_analysis.md](hand_analysis.md). Porting notes: [../../PORTING.md](../../PORTING.md).
