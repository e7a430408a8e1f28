# Resonator datasheet

Gyrator-C active-inductor band-pass resonator, fully differential, with PMOS input coupler, cascoded M2 and a multi-tanh NIC (symmetric pair plus two 2:1 side pairs). IHP SG13G2, 1.2 V.
Bench form: short. Written from `build/resonator/report.json`.

## Pins

| pin | function |
|---|---|
| vdd, vss | 1.2 V supply, ground (substrate) |
| inp, inn | differential input (gates of the PMOS coupler) |
| outp, outn | buffered gyrator node y (NMOS followers): the loop model's low-pass (lp) output, -90 deg from the input at f0 |
| outxp, outxn | buffered resonator node x (PMOS followers): the band-pass (bp) output, in phase with the input current at f0 |
| ib_f0 | bias current input (into an NMOS diode): sets f0 |
| ib_q | bias current input: sets Q (NIC side pairs) |

## Layout

- size 212 x 150.2 um, DRC errors (full deck, no density) 0, LVS match
- extraction (Magic RC): 1056 finger devices, 6547 C (5896 fF), 16462 R

## Specification

| row | limit | unit | tt | ss | ff | tt (pex) | ss (pex) | ff (pex) | pass |
|---|---|---|---|---|---|---|---|---|---|
| Resonator f0 after bias trim | 297..303 | MHz | 300.4 | 300.2 | 299.9 | 299.6 | 299.7 | 300.1 | PASS |
| Resonator f0 at nominal bias (trim range needed) | 210..390 | MHz | 314.5 | 342.9 | 278 | 245.9 | 252.2 | 241.1 | PASS |
| Resonator Q after trim (-3 dB bandwidth) | >= 30 |  | 40.1 | 40.11 | 40.05 | 39.27 | 39.95 | 39.22 | PASS |
| NIC conductance over the loss conductance on the resonator node (eq. 17, below 1) | <= 1 |  | 0.9218 | 0.9171 | 0.9326 |  |  |  | PASS |
| Kick response late/early amplitude (ring-down, not oscillation) | <= 0.5 |  | 0.02579 | 0.02581 | 0.02565 | 0.01568 | 0.01694 | 0.01586 | PASS |
| .ac f0 over eq. (14) prediction (node C incl. C_nic) | 0.75..1.25 |  | 0.8898 | 0.8938 | 0.8874 |  |  |  | PASS |
| Output-noise peak frequency over eq. (14) prediction | 0.75..1.25 |  | 0.8898 | 0.8938 | 0.8874 |  |  |  | PASS |
| Input-referred noise integrated over f0 +-5 MHz | <= 22 | uVrms | 13.9 | 14.95 | 12.91 | 20.86 | 21.14 | 20.59 | PASS |
| Input 1 dB compression at f0 | >= 4 | mVpp | 0.3317 | 0.4004 | 0.2811 |  |  |  | FAIL |
| Resonator power (share of the total) | <= 3 | mW | 1.592 | 1.462 | 1.726 | 2.395 | 2.532 | 2.417 | PASS |
| Smallest saturation margin vds - vdsat | >= 50 | mV | 93.95 | 109.5 | 82.18 | 105.8 | -15.32 | 97.48 | FAIL |
| Resonator DRC errors (full deck, no density) | <= 0 |  | 0 |  |  |  |  |  | PASS |
| Resonator LVS match (pins and sizes) | >= 1 |  | 1 |  |  |  |  |  | PASS |
| Resonator f0 after calibration through the trim DACs | 297..303 | MHz |  |  |  |  |  |  | FAIL |
| Resonator Q after calibration (damped) | >= 30 |  |  |  |  |  |  |  | FAIL |
| g_nic/g_loss at the calibrated codes (eq. 17, below 1) | <= 1 |  |  |  |  |  |  |  | FAIL |
| Kick late/early amplitude at the calibrated codes | <= 0.5 |  |  |  |  |  |  |  | FAIL |

## Trimmed bias and other figures

| view/corner | ib_f0 (uA) | ib_q (uA) | f0 nominal bias (MHz) | Q nominal bias | gain at f0 (V/V) | P (mW) | worst headroom device | in. noise spot (nV/rtHz) | kick Q |
|---|---|---|---|---|---|---|---|---|---|
| schematic/tt | 47.14 | 2.952 | 314.5 | 10.48 | 169.8 | 1.592 | M2P (93.95 mV) | 4.396 | 40.36 |
| schematic/ss | 42.61 | 4.963 | 342.9 | 45.53 | 148.5 | 1.462 | M2P (109.5 mV) | 4.726 | 40.37 |
| schematic/ff | 51.62 | 1.543 | 278 | 4.101 | 196.6 | 1.726 | M2P (82.18 mV) | 4.082 | 40.29 |
| extracted/tt | 70.2 | 7.4 | 245.9 | 27.75 | 60.41 | 2.395 | 676 (105.8 mV) | 6.597 | 35.63 |
| extracted/ss | 71.6 | 17.2 | 252.2 | 29.69 | 59.27 | 2.532 | 729 (-15.32 mV) | 6.686 | 36.13 |
| extracted/ff | 71.1 | 5.5 | 241.1 | 11.68 | 62.35 | 2.417 | 966 (97.48 mV) | 6.51 | 35.58 |

## Quadrature (x) output against the y output at the trimmed f0 (.ac)

| view/corner | gain in->out (y) | gain in->outx (x) | \|outx/out\| | phase outx - out (deg) | phase in->outx (deg) | out CM (V) | outx CM (V) |
|---|---|---|---|---|---|---|---|
| schematic/tt | 169.8 | 80.57 | 0.4745 | -92.01 | 166.6 | 0.388 | 0.83 |
| schematic/ss | 148.5 | 76.01 | 0.5119 | -92.61 | 165.1 | 0.4366 | 0.9286 |
| schematic/ff | 196.6 | 85.44 | 0.4345 | -91.78 | 167.9 | 0.338 | 0.7376 |
| extracted/tt | 60.41 | 30.08 | 0.4979 | -98.65 | 124.8 | 0.481 | 0.8664 |
| extracted/ss | 59.27 | 31.34 | 0.5288 | -104.2 | 120.1 | 0.5331 | 0.9695 |
| extracted/ff | 62.35 | 30.12 | 0.4831 | -98.03 | 125.8 | 0.4297 | 0.7696 |

## Gain compression at f0 (schematic .tran; reference: the small-signal gain at 0.05 mVpp)

| corner | 0.05 mVpp | 0.25 mVpp | 0.5 mVpp | 1 mVpp | 2 mVpp | 4 mVpp | P1dB (mVpp) |
|---|---|---|---|---|---|---|---|
| tt | 0.00 dB | -0.34 dB | -2.36 dB | -5.51 dB | -9.34 dB | -13.08 dB | 0.3317 |
| ss | 0.00 dB | -0.21 dB | -1.52 dB | -4.85 dB | -8.36 dB | -12.34 dB | 0.4004 |
| ff | 0.00 dB | -0.65 dB | -3.44 dB | -6.45 dB | -10.12 dB | -14.01 dB | 0.2811 |

## .ac after trim

![ac](ac.png)

Hand analysis: [hand_analysis.md](hand_analysis.md). Porting notes: [../../PORTING.md](../../PORTING.md).
