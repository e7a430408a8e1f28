# Porting from IBM 0.18 um to IHP SG13G2 (130 nm, 1.2 V)

Each change from the reference design (`000_*`: "A 1.2 GHz Band-Pass Sigma Delta Analog to Digital
Modulator with Active Inductor based Resonators", IBM 0.18 um) and why. Figures are measured by this
project's benches unless marked as hand analysis.

## Process and supply
| | reference | this port | why |
|---|---|---|---|
| process | IBM 0.18 um CMOS | IHP SG13G2 130 nm low-voltage MOS (PSP103) | the open kit the project targets |
| supply | not stated (1.8 V class process) | 1.2 V | SG13G2 low-voltage devices are 1.2 V devices |
| fs, f0 | 1.2 GHz, 300 MHz | same | |
| frequency-setting C | device capacitances (not stated) | MOS capacitors (gate over channel, d=s=b) on both gyrator nodes | keeps the cell to one primitive (no MIM in the first milestone); f0 set by gm/C with C = 2x(5 um x 2 um x 4) gate area per node |

## Resonator topology (Fig. 5 / Fig. 6)
1. **M1 is a source follower** (gate on the gyrator node y, source on the resonator node x); M2 a
   common-source stage on x, cascoded by M3 whose drain is y, loaded by a PMOS current source.
   At 1.2 V a stacked single-ended gyrator plus cascode leaves about 0.27 V for the load
   (y = Vgs1 + Vgs2, about 0.93 V at tt), so the loop is arranged so that each branch is at most
   three devices high. Headroom is the tightest constraint: with M3's gate at vdd the smallest
   saturation margin after trim was -22 mV (M3 at ff, schematic) and -13 mV at ss after
   extraction; item 2 and item 10 are the fixes.
2. **M3's gate sits on a bias vbc from two stacked NMOS diodes** (NC1/NC2, 5 x 4 um, fed by a
   PMOS copy PC of the load mirror, ib_f0/8, decoupled by an NMOS capacitor CB). M3's margin is
   about y - vbc + Vth3 with y = Vgs1 + Vgs2: with the gate at vdd it went to -22 mV at ff, where
   Vth is low. vbc is set to balance M3 against M2 (M2's drain is vbc - Vgs3) and against PC,
   whose drain is vbc: a first sizing (3 um diodes, M3 6 fingers) passed the schematic at every
   corner but left PC at -32 mV in the extracted cell at ss, where the larger trimmed ib_f0
   (72 uA) lifts vbc. Now M3 has 16 fingers (lower Vgs3, so M2 keeps its margin with a lower vbc)
   and the diodes are wider. Schematic .op at the trimmed biases (tt/ss/ff) and at the extracted
   cell's biases (71.5 / 72.4 / 72.3 uA): smallest margins M3 310-540 mV, M2 82-158 mV, PC
   125-338 mV; the PMOS load PL becomes the smallest at ss with the extracted bias (61 mV).
   Cost: 4 devices and 6-9 uA. Measured after trim (make run, short form): smallest margin
   93 / 109 / 82 mV schematic (M2) and 107 / -1 / 87 mV extracted at tt/ss/ff. The extracted ss
   failure is now a side-pair NIC tail (T1/T2, gate vbq): the extracted cell at ss trims Q with
   ib_q = 26 uA (schematic 5 uA), i.e. 104 uA per side-pair tail, because the main NIC pair (from
   ib_f0) cancels a smaller share of the extracted loss. Next step: a larger main-pair share so
   that ib_q stays small after layout.
   Third session: T1/T2 and their diode PQ0 drawn with twice the fingers (96 and 24; the same current
   per ib_q, so the trim's meaning is unchanged), which lowers T1's Vdsat from 133 to 120 mV (schematic
   .op at ss with the extracted bias 72 / 26 uA: T1 margin 71 -> 82 mV). Measured after trim (make run
   chain, short form): smallest margin 94 / 109 / 82 mV schematic (M2), 106 / -15 / 97 mV extracted at
   tt/ss/ff. The extracted ss cell now trims Q at ib_q = 17.2 uA (ib_f0 71.6 uA) and the NIC tails no
   longer limit; the failure is the PMOS load PL (gate vbp) at -15 mV. Extracted .op at ss (trimmed
   bias): y at 1.053 V, PL's sources at 1.187 V (13 mV of vdd wiring drop), so PL has 134 mV of Vsd;
   x at 0.495 V. The schematic at the same bias leaves PL 61-63 mV, so about 75 mV is lost to the layout
   (the extracted cell trims at 1.5-1.7x the schematic's ib_f0 because of the wiring capacitance, item 9,
   which raises Vgs1 + Vgs2, plus series resistance in the device strips). Not fixed this session
   (res_headroom FAILS at extracted ss by 65 mV). Candidates: smaller CX/CY so that the extracted
   trim current falls; M1 wider (weak inversion: Vgs1 falls by about nUt ln 2 per doubling at the same
   current and nearly the same gm1); lower-resistance device strips in the assembler.
3. **The NIC is PMOS with PMOS tails**, on node x: x sits at Vgs2, about 0.42 V, so an NMOS NIC there
   would leave no headroom for its tail.
4. **NIC current split**: the tail of the symmetric pair is mirrored from ib_f0 (so most of the loss
   cancellation tracks g_m1 when f0 is trimmed), the two 2:1 side-pair tails from ib_q, and the ib_q
   current is returned through a sink on x so that M1's current is unchanged. Measured: with all NIC
   current from ib_q, Q went from 27 to 760 for a 1 uA step; after the split, Q = 22 / 33 / 61 at
   ib_q = 20 / 22 / 24 uA (tt), and f0 moves only about 0.3 % with ib_q.
5. **Common mode is self-biased**: at DC each half's loop M2 -> y -> M1 -> x is the gyrator's
   inductor, i.e. a short, so x and y settle at Vgs2 and Vgs1 + Vgs2 with all currents set by the
   mirrors. No CMFB amplifier and no ideal element sits inside the cell.
6. **Eq. (17)'s g_m1 becomes g_loss**: with M1 a follower on the p-substrate, the conductance into
   node x is gm1 + gmb1 + the gds of every device on x. The literal condition g_nic < g_m1 cannot
   hold in this topology (measured g_nic/g_m1 about 1.2 at Q = 40) while the circuit is stable;
   the physical condition is g_nic < g_loss (measured about 0.95 at Q = 40). The spec row checks
   g_nic/g_loss < 1, and the report prints the literal ratio beside it.
7. **Sign of Re(Z) at the peak**: for a second-order resonance the sign of the phase slope of the
   transfer function at the peak is the same test (negative = left-half-plane poles = Re(Z) > 0);
   the .ac bench uses the phase slope because the extracted netlist has no access to the internal
   tank nodes, and the kick bench confirms it in the time domain (ring-down Q agrees with the
   -3 dB Q within 1 % at tt).

8. **A strong input coupler** (the paper: "draws a small amount of current"). With the paper's
   small coupler (0.23 mS per side) the tank's noise current (PMOS load, M2, NIC, M1, about
   9 pA/rtHz per side) referred through the coupler gave 75.5 nV/rtHz, 239 uVrms over f0 +- 5 MHz
   at the input (tt, trimmed). The coupler is now 5 um x 60 fingers per side at about 440 uA
   (8.5 mS), with its tail and the x-node sinks scaled to carry that current: 3.7 nV/rtHz,
   11.7 uVrms (tt). The coupler's own noise is now the largest share (17.5 % each side), then
   the PMOS loads (11.8 %). Cost: 2.3-2.6 mW instead of 1.1 mW, and the input-to-output gain at f0
   rose from 6 to about 155, so the input 1 dB compression point at f0 fell from 11 mVpp to
   2.3-2.9 mVpp (these P1dB figures were referred to the gain at 1 mVpp, already compressed:
   see item 14; referred to the small-signal gain the present cell gives 0.28-0.40 mVpp). The tank's own dynamic range (swing over noise at x) did not change: only where the
   input is referred. Whether the loop needs the brief's 10 mVpp at f0 (the closed loop keeps the
   in-band error at the resonator input small) is for the behavioural loop model (loop-synthesis
   issue) to settle; until then the row stays at the brief's 10 mVpp and fails.
9. **MOS capacitors sized for the extracted layout.** The compact multi-row layout (about
   217 x 113 um) adds roughly 200 fF of wiring and junction capacitance per tank node (estimated
   from the extracted f0: 242 MHz at the bias that gave 300 MHz in the schematic, i.e. 1.53x the
   C product). CX and CY were halved (4 -> 2 fingers of 5 x 2 um), so that the extracted cell trims
   to 300 MHz at about 68 uA of ib_f0 while the schematic alone trims at about 43 uA; both stay
   inside the trim range, and the schematic no longer represents the silicon's bias point.
10. **Input common mode 0.40 V** (0.5 V in the first draft, then 0.45 V) so that the large coupler's
   tail CT keeps its headroom: CT's margin at ss rose from 100 to 141 mV (schematic, trimmed); the
   coupler pair itself keeps more than 300 mV.
11. **Nominal ib_f0 52 uA** (was 58 uA): the schematic trims at 37-47 uA and the extracted cell at
   about 60-70 uA, so the nominal sits between them and the untrimmed f0 stays in the trim range
   for both views.
12. **NIC main pair widened (2 -> 4 um fingers, same count) against a hard-excited oscillation.**
   A kick sweep at the trimmed bias (tt, schematic) showed the tank stable in the small signal
   (Q 40, 1-5 mV kicks ring down with Q 40.4-41.4, the same as .ac) but locking into a
   differential limit cycle at 237 MHz after a 10 mV kick (late/early amplitude 1.11; y swings
   174 mV peak differential, x 81 mV): at that amplitude the loss (the follower M1, whose current
   is fixed by its sink) compresses faster than the multi-tanh NIC, whose side pairs are there to
   keep it linear, so the net conductance turns negative. Halving the main pair's overdrive
   (wider devices) makes the NIC compress first: after the change, kicks of 3, 6, 10, 15, 20 and
   50 mV all ring down at tt, ss and ff (late/early 0.01-0.03). The price is that the NIC is now
   the first thing to compress, which does not help the input 1 dB point (below). The ring-down row
   now takes the worse of a 1 mV (linear) and a 10 mV kick.
13. **A buffered band-pass output (pins outxp/outxn).** The loop (src/sorezo/loop/ct.py) taps each
   resonator's band-pass and low-pass outputs. In this cell the input current enters node x, so x is
   the band-pass output (zero at DC, in phase with the input current at f0) and y, the only output so
   far (outp/outn), is the low-pass one (gain at DC, -90 deg at f0). x sits at about 0.41 V, too low
   for an NMOS follower: each side has a PMOS follower XB (2 um x 0.13 um x 16 fingers, body at vdd)
   with a source current XS from the load mirror (4 load fingers, ib_f0/4 per side); outx sits at about
   0.83 V at tt (out at 0.39 V). XB is wide so that outx stays low: with 8 fingers and ib_f0/2 XS had
   31 mV of margin at ss with the extracted bias (72 uA), with 16 fingers and ib_f0/4 84 mV. Measured
   (.ac at the trimmed f0, tt/ss/ff): |outx/out| 0.47 / 0.51 / 0.43 schematic, 0.50 / 0.53 / 0.48
   extracted; phase of outx minus out -92.0 / -92.6 / -91.8 deg schematic, -98.7 / -104.2 / -98.0 deg
   extracted; phase from the input to outx 167 / 165 / 168 deg schematic, 125 / 120 / 126 deg extracted
   (the extracted cell adds 35-45 deg of lag at f0 from the input to both outputs: the loop's A_L / A_H
   taps and the excess-delay budget see it). Outx common mode 0.83 / 0.93 / 0.74 V schematic,
   0.87 / 0.97 / 0.77 V extracted. Tables in docs/resonator/datasheet.md. Cost: about 0.03 mW and the follower's gate on x (in the hand-analysis
   node capacitance).
14. **Input dynamic range: the res_linear_range row (input P1dB >= 4 mVpp at Q 40) is not met, and
   cannot be met by this tank at 1.2 V within the 3 mW power row (analysis below; open).**
   - *Measurement corrected.* The linearity bench referred compression to the gain at its first
     sweep amplitude (1 mVpp), where the tank had already compressed by 5.6 dB. Transient gain at f0
     (tt, schematic, trimmed): 158 at 0.02-0.05 mVpp (the .ac gain is 170; 50 cycles settle to about
     98 %), 154 at 0.2, 119 at 0.5, 83 at 1 mVpp. The bench now adds a 0.05 mVpp reference tone and
     sweeps 0.25, 0.5, 1, 2, 4 mVpp (long form 0.1 .. 10): P1dB = 0.33 / 0.40 / 0.28 mVpp at tt/ss/ff
     (schematic, trimmed; 0.22 mVpp at tt with the coarser 1, 2, 4, 8 sweep), not the 1.27-1.29 mVpp
     reported before. The row is measured on the schematic only (the extracted cell's gain at f0 is
     60 instead of 170 at the same Q, so its input P1dB would be higher; not measured: an extracted
     transient sweep takes hours on this netlist). Every earlier P1dB figure (item 8,
     the loop section's 1.23 mVpp) carries the same error: in loop units X = 0.09 FS, not 0.49.
   - *Mechanism (measured).* The compression is mostly a softening of f0: at 1 mVpp the gain is 122 at
     290 MHz, 96 at 297, 83 at 300 and 61 at 306 MHz. Its source is the follower M1, which carries the
     tank's circulating current: at resonance M1's signal current is i1 = w0 Cx vx = Q gmc vin (Q times
     the coupler's signal current, whatever the node capacitance). M1 runs in weak inversion (tt: 63 uA,
     gm1 1.29 mS, Vgs - Vth = -4 mV). At the measured P1dB (0.055 mV peak per side) i1 = 40 x 6.36 mS x
     0.055 mV = 14 uA, 0.22 of M1's bias. A weak-inversion device's fundamental gm falls by about a^2/8
     at a current modulation a, and f0 ~ sqrt(gm1 gm2), so a = 0.2-0.3 gives the 0.6 % detuning that
     costs 1 dB at Q 40: the model reproduces the measured point.
   - *Tried (schematic tt, trimmed; P1dB mVpp / input noise uVrms / power mW):* present cell 0.22 /
     13.9 / 1.55; CX 8 and CY 1 fingers 0.25 / 17.0 / 1.61; NIC main pair in strong inversion (1 um x 20
     fingers, tail x2) 0.13 (compression not monotonic: a jump) / 10.3 / 2.04; NIC main 2 um x 20, tail
     x1.5 0.15 / 12.1 / 1.63; M1 half width 0.24 / 12.8 / 1.78; M1 half and M2 double width 0.22 / 12.6 /
     1.60; the same with the x sink +20 % 0.36 / 16.7 / 1.36; coupler 60 -> 20 fingers (4.4 mS) 0.26 /
     18.4 / 1.48. None gains more than 1.6x; the row needs 18x.
   - *What it would take (hand estimate).* 4 mVpp is 1 mV peak per side, so M1 must carry
     I1 >= about 5 Q gmc vin = 0.2 gmc (in A per S): 1.3 mA per side at today's coupler. A smaller
     coupler lowers that in proportion but raises the input-referred noise (the tank's noise current
     over gmc: the 20-finger point above). With M1 in weak inversion (gm/I about 25 /V, the only region
     the 1.2 V stack allows: y = x + Vgs1 already leaves the PMOS load 61 mV at ss) the loss it adds
     grows with I1, and e_n^2 ~ 8kT F 5 Q vin / (nUt gmc): e_n <= 5 nV/rtHz (22 uVrms in 10 MHz with the
     extracted view's margin) needs gmc >= about 10 mS and I1 about 2 mA per side, i.e. about 5 mW for
     M1 alone, above the 3 mW row. A gyrator whose transconductors carry the circulating current at a
     large overdrive (source-degenerated differential pairs, I/gm about 0.2 V instead of nUt = 35 mV;
     with its own common-mode feedback on x and y) would by the same estimate need gmc of about 2 mS and
     about 0.25 mA per transconductor: that is the next session's redesign, not drawn here. The
     alternative is on the loop side (the loop section below: the requirement scales with V_FS).

15. **The gyrator redesigned with differential-pair transconductors (fourth session; this supersedes
   items 1-3, 5-7 and 11 for the drawn cell, which keep the history of the follower design).**
   - *Topology.* Gm1 (y -> x, gates crossed) and Gm2 (x -> y, cascoded by M3) are NMOS differential
     pairs with their own tails T1, T2 from ib_f0 (f0 trim). The tank nodes carry NMOS MOS capacitors
     (1.9 pF per node in the gate of 16 fingers of 5 x 2 um; 2.2 pF per node with the devices). PMOS
     loads, part fixed (PLX/PLY on vbp) and part driven by a common-mode feedback per node pair (NMOS
     sense pair against a 2x reference device at vref, PMOS diode PCX/PCY). The PMOS coupler's DC
     current feeds Gm1's pair on x, so the x nodes need almost no load of their own (the loads are the
     largest noise source after the coupler and the pairs). The multi-tanh NIC (symmetric pair plus
     the two 2:1 side pairs) is NMOS on x, all its tails from ib_q; PQS returns its DC current. RQ, a
     PMOS in triode between outxp and outxn, is a designed linear loss: the cascoded Gm2 has enough
     excess phase (its cascode node: about 250 fF over gm3 = 5.3 mS, about 0.08 rad at 300 MHz) that
     the tank alone stood above Q = 40 at ff with no NIC, and the NIC can only add.
   - *Why pairs (measured on the way, schematic tt, trimmed, short form).* The compression is a
     softening of f0 (a ring-down from 40 mV shows -0.5 % in f0 and -4 % in Q). A differential pair
     at Vov about 0.15 V loses 0.5 % of its fundamental gm at about 40 mV peak differential, where the
     follower lost it at a few mV. DC sweeps of one transconductor at the same current (650 uA):
     plain pairs give a(0.5 %) = 33-60 mV, multi-tanh doublets (8:4 .. 20:4) 40-55 mV at a lower
     gm/I, no gain at equal current. A pseudo-differential inverter (Nauta) transconductor is far more
     linear at a fixed rail (+0.07 % at 50 mV) and twice as efficient, but on a current-fed rail (the
     f0 trim) its even-order current pulls the rail down and it compressed like a pair; with its
     common-mode inverters its noise at equal power was worse (41.8 uV at 1.05 mW against 16.5 uV at
     2.34 mW for pairs; P1dB 2.1 against 1.9 mVpp). The PMOS-pair mirror of this cell (nodes at
     0.4 V) needs the coupler current sunk by NMOS loads, which doubled the x-node load noise.
   - *Headroom.* At 1.2 V every branch is three devices under the PMOS load: tail (about 0.2 V),
     pair, cascode. The window for vbc (M2 in saturation below, the vbc source above) was 20 mV wide
     with a 0.13 um cascode; the cascode is now 0.5 um long (its Vgs is 50 mV lower), its gate stack
     is fed from a wide PMOS diode PBC (vbpc, a quarter of vbp's current density, low Vdsat), and the
     coupler tail CT is on vbpc too, so the coupler stack fits between vdd and the x nodes. vref (PMOS
     copy into a pair-like NMOS diode over a weak-inversion NMOS diode) follows the NMOS threshold as
     the tails below the nodes need; a PMOS-over-NMOS diode reference moved the other way (the tails
     went into triode at ss). The coupler input common mode is 0.50 V (was 0.40): the x nodes sit at
     0.69-0.78 V (schematic), and the PMOS coupler must stay saturated (x <= vin_cm + |Vthp|).
   - *Layout and the schematic benches.* The first drawn cell (16-finger capacitors, 2.2 pF per node)
     trimmed nowhere after extraction: f0 179 MHz at the nominal bias, 264 MHz at 134 uA. The layout adds
     about as much again on each tank node: 0.4 pF of wiring to ground, 0.12 pF between the two x nodes
     (0.08 pF between the y nodes), and the drawn devices' junctions and overlaps (an extracted netlist
     with every parasitic capacitor removed still ran at 228 MHz against 299 MHz for the schematic at the
     same bias). The capacitors are now 6 fingers per node, sized for the extracted cell, and the
     schematic benches add `c_layout_est_ff` = 1.2 pF per tank node (a bench load, not part of the cell)
     so that the schematic view trims at the same bias as the layout: 53.6 / 54.2 / 52.5 uA against
     58.0 / 57.2 / 59.3 uA extracted (tt/ss/ff). The tank's Q leans on the cascode's excess phase, which
     scales with frequency: at the detuned 179 MHz the first layout's Q fell to 7.
   - *Measured (short form, trimmed, tt/ss/ff; schematic | extracted).*

     | row | schematic | extracted | limit |
     |---|---|---|---|
     | f0 (MHz) | 299.8 / 299.8 / 299.8 | 299.7 / 299.8 / 300.0 | 297..303 |
     | Q | 38.8 / 39.8 / 39.4 | 38.5 / 39.3 / 40.0 | >= 30 |
     | input noise (uVrms, f0 +- 5 MHz) | 16.6 / 17.8 / 15.8 | 18.9 / 20.1 / 18.2 | <= 22 |
     | power (mW) | 2.51 / 2.49 / 2.51 | 2.32 / 2.26 / 2.44 | <= 3 |
     | input P1dB (mVpp) | 1.75 / 1.88 / 1.59 | not run | >= 4 |
     | smallest saturation margin (mV) | 73 / 43 / 53 | 15 / 11 / 5 | >= 50 |
     | trimmed ib_f0, ib_q (uA) | 53.6, 7.0 / 54.2, 8.3 / 52.5, 6.0 | 58.0, 6.5 / 57.2, 8.2 / 59.3, 8.4 | |
     | x, y common mode (V) | 0.74, 0.76 / 0.78, 0.85 / 0.69, 0.68 | 0.81, 0.82 / 0.86, 0.89 / 0.78, 0.74 | |

     Layout 216.6 x 139.7 um (0.030 mm2), DRC 0 (full deck, no density), LVS match; PEX 815 devices,
     6.45 pF, 12131 R. The follower cell measured P1dB 0.33 / 0.40 / 0.28 mVpp.
     Two rows fail. res_linear_range: see the trade below. res_headroom: after extraction the tank
     nodes sit 50-90 mV above the schematic's (the CMFB holds them at vref in both views; doubling the
     sense pair, this session's last change, moved the extracted nodes by less than 20 mV), and the
     coupler (PMOS, drain on x) and M2 lose their margin; schematic ss is limited by the CMFB reference
     device KXR (43 mV). Cause, measured on the extracted operating point at tt (ib_f0 58 uA): the Gm1
     pair carries 343 uA per side against 395 uA in the schematic at 53.6 uA, because the tails' sources
     sit on the vss wiring 25 mV above ground and the ib_f0 diode NB0's at 12 mV (13 mV of difference
     at the tails' overdrive is about 13 % of current). The x node's current balance then needs less
     from the CMFB loads, so the nodes settle above vref (+22 mV, against -36 mV in the schematic; vref
     itself is 20 mV higher). Tried: the ib_f0 diode NB0 placed among the tails' fingers (same group,
     4 + 64 + 64 fingers): extracted headroom -1 / 2 / -28 mV and ib_q 20-37 uA (worse; not kept: the
     other copies of ib_f0, NBP, NBC and the CMFB tails, then sit on a different vss than NB0). Next
     step: strap the cell's vss (the 1.5 mA of tail current runs through the assembler's tie rails) or
     give the tail mirror more overdrive, then re-measure.
   - *Trade measured on the way (schematic tt, without the layout estimate).* Power 2.0 mW:
     P1dB 1.74 mVpp at 17.7 uV; 2.5 mW: 2.36 mVpp at 20.2 uV; a 15 % larger coupler: -10 % in P1dB and
     -10 % in noise. By these figures the row needs about twice the dynamic range (P1dB over noise) of
     this cell at 3 mW: the input P1dB goes as the transconductors' current over the coupler gm, the
     noise as the square root of the transconductors' gm over the coupler gm, and the overdrive that
     would buy linearity is not available at 1.2 V with three devices under each load.
   - *Interfaces changed.* Outputs are the tank nodes themselves (no followers: an NMOS follower from
     0.75 V has no room for its sink, a PMOS one none for its source); the previous stage must give
     0.50 V common mode at the coupler. Measured by the modulator session: Q 41.5 at 0.50 V input common
     mode, 15.9 at 0.40 V, 5.1 at 0.34 V (the coupler leaves saturation). In the modulator the inputs
     sit at 0.34 V (subtractor) and 0.26-0.29 V (NMOS-follower shifters): the interface (a 0.25 V
     down-shift from the tank nodes, an up-shift from the subtractor) is open.
   - *Hand analysis.* Rewritten for the pair gyrator (src/sorezo/hand.py), with the bench's capacitance
     on the tank nodes: eq. (14) gives 315.8 / 315.2 / 316.5 MHz, .ac over eq. (14) 0.961 / 0.963 / 0.958.
     The .op loss model (gds on each node, RQ twice, the cascode's gds3 gds2 / gm3) gives Q0 = 4.7 and
     Qn (17) = 7.3 at the trimmed NIC, against .ac Q 39-40: the gap is excess phase (the cascode node
     alone, about 250 fF over gm3, accounts for about 0.08 rad at 300 MHz), which the .op model leaves
     out. First cell (16-finger capacitors, no layout estimate): Q0 6.2 against a measured tank of about
     35 without NIC. So res_gnic_ratio (0.35 / 0.37 / 0.33) is no longer a stability proof here: a 12x
     NIC oscillates (kick, Q) well below a hand ratio of 1; the planted-fault test checks that the
     simulated rows (.ac Q with its phase slope, the kick) catch it (a 40x NIC latches the DC operating
     point, where the hand ratio means nothing; the row's ability to fail is tested on a hand-built
     operating point in tests/test_hand.py).

16. **Fifth session (issue 2): the headroom row closed in both views; the input 1 dB point measured to its
   mechanism, still failing.** This item supersedes the figures of item 15 for the drawn cell.
   - *What compresses (measured on the item-15 cell, schematic tt at its trimmed bias 53.6 / 7.0 uA).* A probe
     bench put a 0 V source on every element's drain connection to the tank nodes and took the fundamental of
     each element's current over its controlling voltage (a describing function), at 4 mVpp against
     0.05 mVpp at f0. At 4 mVpp (x swings 57 mV peak differential, the gain is 3.9 dB down): Gm1 -1.5 %,
     Gm2 (through the cascode) -1.4 %, NIC -4.0 %, RQ -1.1 %, PMOS loads < 0.2 %. Driving 4 mVpp at
     0.965 / 0.972 / 0.978 / 0.985 / 0.99 / 0.995 f0 gives a gain of 18.6 / 29.7 / 36.6 / 35.3 / 33.2 / 30.9
     (small signal 44.8): the peak moves to about 0.98 f0, so about 2.2 dB of the 3.9 dB is the tank detuned
     by the pairs' compression (f0 ~ sqrt(Gm1 Gm2); 2Q df/f0 = 1 at 1.4 %) and 1.7 dB is loss: the NIC cancels
     about 0.67 of the loss, so its 4 % adds about 12 % to the net conductance (the lead's estimate holds for
     this part). Changes tried (schematic tt, trimmed; P1dB mVpp / noise uVrms): NIC in stronger inversion
     (W / 4, ib_q 17 uA) 1.82 / 16.8; RQ halved (a smaller NIC share, ib_q 1.3 uA) 1.74 / 16.3; coupler
     72 -> 48 fingers 1.95 / 18.7; against 1.76 / 16.6. The NIC is not the lever; the transconductors are.
     At a fixed Gm (= w0 C) a pair's linear range grows with its current, and the gain at f0 is Q gmc / Gm, so
     the input P1dB goes as I_pair / (Q gmc) whatever C is; the noise goes as the pairs' and loads' noise
     current over gmc plus the coupler's own. The row needs 2.3-2.9x at Q 40: a 10 % smaller gmc costs the
     noise row's margin (extracted ss was 20.1 of 22 uVrms) for 11 %, and the 3 mW row leaves 20-40 % more
     current; no combination of these gives 2x. MOS capacitor curvature (the NMOS capacitors harden f0 with
     amplitude) was checked from the C-V (d2C/dV2 = -60 fF/V2 per 5 x 2 um finger at 0.75 V, -310 at 0.5 V):
     about 300 times too weak to cancel the detuning. Closing the row needs a different transconductor (more
     linear range per current than a pair: class AB, or an adaptive tail) or a smaller requirement from the
     loop; not done here. The same probe on the item-16 cell (tt, trimmed 42.7 / 21.1 uA, 4 mVpp: x 50 mV and y 55 mV
     peak differential, gain 4.8 dB down): Gm1 -1.7 %, Gm2 -1.7 %, NIC -1.6 % (it runs at three times the current),
     RQ -0.6 %: the detuning by the two pairs is now nearly all of the compression.
   - *Why the extracted nodes moved (measured, extracted .op of the item-15 layout at tt, 58 / 6.5 uA).* The node
     voltages of every finger: tails' sources 25-27 mV above the vss pin, the ib_f0 diode NB0's 12 mV; the
     coupler tail CT's sources 17 mV below vdd and its drains 24 mV above the coupler's sources (the ct net
     carries 0.55 mA between two bands); vref 19 mV up (PR's current follows the larger extracted ib_f0).
     Each unit of the assembler's strips brings a terminal to its track through one via stack: a 24-finger
     tail unit pushes 0.39 mA through single Via1-Via3 and the stub's Via3. Tried, extracted .op at the same
     bias: vss tracks and risers twice as wide (weight 6): tails 19-21 mV, NB0 7 mV, x 0.806 V (from 0.813):
     the difference between the mirror's diode and the tails stays; two vias per level (the assembler's opt-in
     n_via=2): tails 21-24 mV, x 0.799 V; tails drawn as 2 parallel devices (4 units) + n_via 2: 16-19 mV, x
     0.773 V, but 10 um wider; as 4 devices (8 units): 10-16 mV, x 0.716 V (x now 20 mV below the schematic,
     the tails matching NB0); the ib_f0 copies grouped with the tails: worse (NB0 lands on another part of the
     rail, 18 mV against the tails' 30 mV; x 0.869 V).
   - *Changes (cell parameters; no shared code changed: the cell's own draw_layout calls the assembler with
     its existing opt-in n_via=2).* Tails T1/T2 L 0.5 -> 0.35 um (the whole ib_f0 mirror family; lower Vdsat
     under the x node) and drawn as 4 parallel devices each (T1A-T1D, T2A-T2D; LVS merges them); coupler tail
     as 2 (CTA, CTB: its drains land beside the coupler's sources, 6-10 mV of ct drop instead of 24); two vias
     per stack level. Gm2 pair 3 um x 18 fingers (1.5x Gm1's width: Vgs2 lower, so tail + pair + coupler +
     coupler tail fit between the rails with 50 mV each; x's window at ss was 62 mV wide); cascode 4 um x 26
     (same W as 2 x 52, so the cell stays narrow). y's CMFB reference device split: half on vref, half on vbpc
     (KYQ, 8 fingers): vref follows the NMOS threshold twice (190 mV from ss to ff), vbpc the PMOS one the
     other way, and y now sits at 0.74 / 0.77 / 0.79 V (was 0.76 / 0.85 / 0.68), which gave the M2-M3 stack
     its room at ff. vref: NR1 1.4 um wide, NR2 4 fingers (NR2 keeps 67 mV as a diode at ff); the vbc stack
     NC1/NC2 5.5 um wide. Input common mode 0.48 V (was 0.50): the coupler tail's margin at ss (the coupler's
     Vsg is highest there) against the coupler's own. RQ 8 fingers (was 4): the extracted tank with the new
     layout has a higher intrinsic Q (ib_q 0 at ff with RQ 5), and the Q trim only adds. Layout estimate for
     the schematic benches 1.0 pF per node (the extracted cell now trims at 41-44.5 uA, the schematic with
     1.0 pF at 39.8-44.1 uA); nominal ib_f0 43 uA.
   - *Measured (sorezo.cli run --cell resonator, short form, trimmed, tt/ss/ff; schematic | extracted; 18 min wall).*

     | row | schematic | extracted | limit |
     |---|---|---|---|
     | f0 (MHz) | 299.6 / 299.5 / 299.7 | 299.7 / 299.7 / 299.8 | 297..303 |
     | Q | 39.1 / 40.0 / 38.8 | 39.7 / 39.3 / 39.6 | >= 30 |
     | input noise (uVrms, f0 +- 5 MHz) | 17.7 / 19.0 / 16.8 | 19.5 / 20.8 / 18.5 | <= 22 |
     | power (mW) | 2.15 / 2.15 / 2.08 | 1.97 / 1.93 / 1.93 | <= 3 |
     | input P1dB (mVpp) | 1.44 / 1.50 / 1.40 | not run | >= 4 (FAIL) |
     | smallest saturation margin (mV) | 79 / 63 / 67 (CP, CP, NR2) | 61 / 57 / 64 (M2, coupler, tail) | >= 50 |
     | ring-down late/early (worse of 1 and 10 mV kicks) | 0.024 / 0.025 / 0.023 | 0.017 / 0.016 / 0.016 | <= 0.5 |
     | trimmed ib_f0, ib_q (uA) | 42.7, 21.1 / 44.0, 24.6 / 39.8, 13.5 | 43.6, 10.3 / 44.3, 12.0 / 41.0, 5.5 | |
     | x, y common mode (V) | 0.73, 0.74 / 0.79, 0.77 / 0.64, 0.79 | 0.73, 0.74 / 0.79, 0.78 / 0.64, 0.79 | |
     | Q at the nominal bias (ib_q 1 uA) | 7.0 / 6.1 / 9.2 | 10.1 / 8.9 / 14.8 | |

     Layout 202.4 x 139.8 um (0.0283 mm2, smaller than item 15's 216.6 x 139.7), DRC 0 (full deck, no
     density), LVS match, PEX 765 devices, 6.20 pF, 12270 R. The cost of the headroom: P1dB 1.40-1.50 mVpp
     against 1.59-1.88 (the pairs run at less current, 40-44 uA of ib_f0 against 52-54, and the gain at f0 is
     47-51 against 44-49), noise +6 % (schematic). The schematic and extracted views now differ in ib_q
     (the extracted tank needs about half the NIC current): the 1.0 pF linear estimate does not carry the
     layout's effect on the excess phase.
   - *Trim and calibration.* trim_f0 9 bits x 0.15 uA = 0..76.65 uA (was x 0.2 uA; the same array, 0.075 uA per
     finger): half the range (38.25 uA) is below every extracted need, so the planted half-range fault still
     fails (extracted ff: 290.0 MHz at the top code 255). trim_q unchanged (largest need 24.6 uA of 51.1).
     `sorezo.cli calibrate --corners tt,ss,ff`: schematic codes f0/q 285/212, 295/246, 265/137 (f0 300.01 /
     300.10 / 299.68 MHz, Q 39.8 / 39.7 / 40.2), extracted 291/104, 296/121, 273/55 (299.91 / 299.82 / 299.91
     MHz, Q 40.3 / 40.1 / 39.9); all pass, kick late/early <= 0.026. sf/fs, temperature and the MC not rerun.
   - *Interfaces.* Input common mode 0.48 V (was 0.50); outputs are the tank nodes at the common modes above
     (x spreads 0.64-0.79 V over corners, y 0.74-0.79 V).

17. **Sixth session (issue 2): the input 1 dB point against linearised transconductors, measured; the row is
   not closed and the drawn cell is unchanged (item 16's; its DRC, LVS, PEX, benches and calibration stand).
   The subtracting auxiliary pairs tried here stay in the code as an option that is off by default (the
   default netlist is byte-identical to item 16's).**
   - *How measured.* Quick probes, schematic, short form: the cell's netlist with parameter overrides, trimmed
     to 300 MHz / Q 40 by the project's `trim_bias`, then the bench's own linearity sweep (0.05 mVpp reference,
     0.25 / 0.5 / 1 / 2 / 4 mVpp), `.noise` and `.op` (power as in the spec row). And a DC describing-function
     probe of one transconductor alone (ideal tails, drains held at 0.74 V, input common mode 0.74 V, tt): the
     fundamental of the differential drain current over a cosine input of amplitude A (peak differential).
   - *The amplitude that matters.* The main pairs alone (tt, DC): Gm1 (2 um x 18, 615 uA) -0.22 / -0.88 / -1.38
     / -1.67 / -2.69 / -5.42 % at A = 20 / 40 / 50 / 55 / 70 / 100 mV; Gm2 (3 um x 18, 622 uA) -0.30 / -1.18 /
     -1.85 / -2.23 / -3.59 / -7.21 % (item 16's in-tank probe: -1.7 / -1.7 % at 55 / 50 mV). The y gain at f0 is
     about 48, so at the row's 4 mVpp an uncompressed tank swings y by about 96 mV peak differential: there
     Gm1 Gm2 falls by about 11 % (f0 by 5.5 %, 2 Q df/f0 = 4.4). For 1 dB at 4 mVpp the product must stay
     within about 1.3 % up to about 100 mV, not only at item 16's 50-55 mV.
   - *Expanding offset doublets (multi-tanh beside a pair, same polarity, tails from ib_f0).* DC: a doublet of
     2 um x 16:2 fingers at 2 x 50 uA gives gm 0.42 mS and +0.7 % at 55 mV; 8 um x 30:2 at 2 x 100 uA, 0.64 mS
     and +9 % (57 uS): the offset pairs need weak inversion (0.4 uA/um, 240 um devices on the tank nodes) for an
     expansion, and even then flattening each pair's own compression costs about +100 uA and about 0.3 pF per
     node. In the tank (tt, P1dB mVpp / noise uVrms / power mW): beside Gm1 (16:2, 4-finger tails) 1.45 / 17.7 /
     1.99; beside Gm2 1.41 / 18.2 / 2.21; both 1.59 / 18.2 / 1.99; 8-finger tails pulled x out of its
     common-mode range (no operating point). Dropped.
   - *Subtracting auxiliary pairs (kept as the option A1/A2).* A balanced NMOS pair of low overdrive with its own
     tail TA1/TA2 from ib_f0, crossed against each main pair (A1 gates on y, drains on x; A2 gates on x, drains
     straight on y: on the cascode nodes it had 7-31 mV of saturation margin). It compresses first, so the net
     Gm = gm_main - gm_aux expands; the main pairs grow to make up the subtracted gm (tail1_nf for Gm1's tail).
     DC: 4 um x 10 at 40 uA subtracts 0.53 mS and gives +52 uS at 55 mV (1.3 S/A, against 0.3 S/A for the
     doublets). A DC design flat to 1 % up to 100 mV (aux 4 um x 30 / 60 uA on Gm1, 4 um x 40 / 80 uA on Gm2,
     mains x 1.22 / 1.26) costs about +435 uA. Measured in the tank (tt unless given; schematic, trimmed):

     | variant (aux w x nf, L; aux tail fingers; mains nf / tail nf) | P1dB mVpp | noise uVrms | power mW | trimmed ib_f0 uA |
     |---|---|---|---|---|
     | item 16 cell (no aux) | 1.44 | 17.7 | 2.16 | 42.7 |
     | A1 only 4 x 10, 0.25; 4; Gm1 24 / 64 | 2.09 | 19.9 | 2.38 | 40.2 |
     | A1 only 4 x 20, 0.25; 6; Gm1 24 / 64 | 2.95 | 19.0 | 2.71 | 44.9 |
     | A1 only 4 x 20, 0.25; 8; Gm1 26 / 68 | 3.02 | 19.2 | 2.76 | 44.8 |
     | A1 4 x 30 + A2 4 x 40 (A2 on the cascode nodes), 0.25; 5 / 6; 22 / 60, 23 / 60 | 1.08 (expands +2.9 dB at 2 mVpp) | 18.5 | 3.47 | 54.7 |
     | A1 2 x 30 + A2 2 x 40, 0.13; 2 / 2; 20 / 56 | 2.53 | 18.9 | 2.56 | 43.7 |
     | same; 3 / 3 | 3.23 | 18.5 | 2.76 | 47.0 |
     | A1 2 x 20 + A2 2 x 26, 0.13; 5 / 5; 22 / 60 | 3.30 | 19.4 | 2.77 | 44.5 |
     | same; 7 / 7 (f1), tt / ss / ff | >= 4 / 2.24 / 3.83 | 18.7 / 19.8 / 18.0 | 3.14 / 3.19 / 3.05 | 49.9 / 52.9 / 46.4 |
     | A1 1 x 20 + A2 1 x 26, 0.13; 7 / 7 (h1), tt / ss / ff | 2.08 / 2.22 / 1.90 | 19.3 / 20.5 / 18.4 | 2.79 / 2.81 / 2.74 | 44.6 / 46.8 / 41.8 |
     | A1 1.5 x 20 + A2 1.5 x 26, 0.13; 7 / 7 (k1), tt / ss / ff | 2.74 / >= 4 / 2.57 | 19.0 / 20.1 / 18.2 | 2.99 / 3.02 / 2.91 | 47.5 / 50.1 / 44.4 |
     | same; 8 / 8 (k2), tt / ss / ff | 2.77 / >= 4 / 2.58 | 18.8 / 19.8 / 17.9 | 3.15 / 3.18 / 3.07 | 49.9 / 52.6 / 46.7 |
     | A1 1.75 x 20 + A2 1.75 x 26, 0.13; 7 / 7 (m1), tt / ss / ff | 3.61 / >= 4 / 3.01 | 18.9 / 19.9 / 18.1 | 3.07 / 3.11 / 2.98 | 48.8 / 51.5 / 45.4 |
     (the f1 .. k2 rows: loadx_nf 8, loady_nf 23 to feed the larger pairs; ">= 4": under 1 dB at the sweep's
     last point, 4 mVpp.) The compression curve of f1 at tt: +0.02 / +0.11 / +0.41 / -0.14 dB at 0.5 / 1 / 2 / 4
     mVpp; at ss +0.21 / +0.86 / +1.98 dB at 1 / 2 / 4 mVpp (expansion also fails the row).
   - *What limits it (measured).* A2 2 x 26 / A1 2 x 20 with 5-finger tails (3.30 mVpp at tt), driven at 4 mVpp
     across frequency: gain against the 0.05 mVpp gain at f0 -6.28 / -0.19 / +0.18 / -1.51 / -4.08 / -6.86 dB at
     0.97 / 0.98 / 0.99 / 1.00 / 1.01 / 1.02 f0: the loss is no longer the limit (+0.18 dB at the moved peak), the
     tank is still detuned, by about 1 % downwards: by 100 mV the aux pairs are fully compressed and the mains'
     compression takes over. A wider-range aux (higher overdrive) subtracts more gm, so the mains and the trimmed
     ib_f0 grow (the aux gates also add capacitance): every variant that reaches 4 mVpp at one corner is at or
     above 3 mW. And the corners: weak-inversion aux (2 um fingers) compress alike at every corner while the
     mains' overdrive moves with the process, so ss over-compensates (expands) while ff under-compensates; 1 um
     aux track the corners (2.08 / 2.22 / 1.90) but are too weak; 1.5 and 1.75 um land between (m1: 3.61 / >= 4
     / 3.01, ss expanding +0.48 / +0.60 dB at 2 / 4 mVpp, at 3.0-3.1 mW).
   - *Other costs seen.* Headroom: the vbc source PC falls to 34-46 mV at ss (61 mV with the 1 um aux; 40 mV for m1) and the cascode M3 to 50-62 mV at
     tt in f1 .. k2 (33 mV with 4-finger CMFB tails: y's common mode fell by 30 mV); noise +0.5-1.5 uVrms schematic (ss 19.8-20.5
     against 19.0: with item 16's extracted / schematic ratio at ss, 1.095, 21.7-22.4 extracted against the 22
     limit); layout of f1 (the assembler's own choice of bands, generated only) 238.6 x 147.6 um, 36 um wider
     than the cell (the slack is about 7 um).
   - *Not measured.* Source degeneration with split tails: at a fixed Gm and at the pairs' present overdrive
     (gm/Id 12-14, Vgs - Vth 0.09-0.10 V at tt: moderate inversion, no lower overdrive is available) the third
     order falls as 1/N^3 but the current grows as N; the 0.75 mA of power slack allows N <= 1.6, about 2x in
     P1dB on this estimate, before the tails' now differential noise; not simulated.
   - *For the next attempt.* The aux pairs work (2x at about 2.8 mW, and the row is met at single corners), but a
     passing design needs (1) an aux overdrive that tracks the mains' over the corners (its tail from a replica
     of the mains' overdrive instead of the plain ib_f0 mirror, or aux and mains of one device type and
     inversion level in a fixed W ratio), (2) the power back under 3 mW with margin (the CMFB tails and bias
     copies are about 0.6 mW; 4-finger CMFB tails dropped y's common mode by 30 mV and M3 to 33 mV), (3) the
     devices folded into the cell's width (taller fingers), and then the extracted noise at ss checked first.
     Probe scripts of this session (build/probe/exp2.py, par2.py, fsweep.py, build/probe/df/) are in the res
     worktree's git-ignored build/, not committed.
   - *Checks this session (cell unchanged).* `pytest tests/test_resonator*.py tests/test_hand.py tests/test_trim.py`:
     22 passed (the sign-off chain in it, 28 min at a machine load of 36-50: DRC 0, LVS match, PEX 765 devices,
     rows as in item 16 to the printed digit), 4 errors: test_trim's shared fixture timed out (1800 s) on the
     extracted ff .ac of the planted half-range fault (code 255; singular-matrix warnings, gmin stepping); not rerun.

## Hand analysis against simulation
`src/sorezo/hand.py` evaluates eqs. (10)-(17) with .op values; the node capacitances include
every device terminal on the node (the large coupler's drain junction and overlaps are a third of
node x). Measured at tt, trimmed (schematic): eq. (14) with C_nic gives 338 MHz against 300 MHz
from .ac (ratio 0.890 / 0.894 / 0.887 at tt/ss/ff, third session, with the band-pass followers on x;
0.856 before; the spec tolerance is +-25 %, the bootstrapped follower Cgs and Miller
effects are neglected). The NIC boundary g_nic/g_loss = 1 is where the tank starts to oscillate:
with the NIC main pair scaled by 1.0 / 1.1 / 1.2 the ratio is 0.945 / 1.035 / 1.133 and the kick
test shows ring-down / limit cycle / limit cycle. Eq. (17)'s Qn is a difference of nearly equal
conductances and predicts 17 where .ac gives 40: it locates the boundary, not the Q.

Fifth session (item 16 cell, schematic benches with the 1.0 pF layout estimate, trimmed): eq. (14) with C_nic
against .ac 0.952 / 0.953 / 0.954 (tt/ss/ff), the noise peak the same; g_nic/g_loss 0.51 / 0.53 / 0.44 at the
trimmed ib_q (21.1 / 24.6 / 13.5 uA). The hand ratio does not locate the oscillation boundary of this tank
(the excess phase of the cascoded Gm2 is not in the .op model): with the NIC main pair and its tail scaled
2 / 3 / 4 / 6x at the tt trimmed bias the ratio is 0.66 / 0.83 / 1.00 / 1.39 and every one of them grows
(kick late/early 23 / 13 / 4.4 / 1.7, .ac undamped); 12x latches the DC operating point. The planted NIC
fault (tests/test_resonator_faults_sim.py) is now 4x.

## Spec limits (set once, at the first milestone)
| row | brief (0.18 um) | limit here | engineering reason |
|---|---|---|---|
| SNDR | 75 dB | >= 55 dB | the brief's 75 dB came from noiseless Simulink/Cadence runs; a gyrator-C loop filter's thermal noise at 1.2 V (see noise row) makes 55 dB in 10 MHz the realistic target |
| power | 29 mW | <= 20 mW | 1.2 V supply instead of 1.8 V at similar currents |
| area | 0.9 mm2 | <= 0.3 mm2 | 130 nm devices, MOS capacitors, no spirals |
| resonator f0 after trim | 300 MHz | 300 MHz +- 1 % | f0 error shifts the NTF notch; +-1 % of 300 MHz is 3 MHz, under a third of the 10 MHz band |
| f0 at nominal bias | - | 210..390 MHz | must fall in the +-30 % trim range that the corners need (kit note: 258..347 MHz over MOS+MIM corners, 225..384 MHz with temperature) |
| Q after trim | 50 | >= 30 | trim aims at 40; Q is set by near-cancellation and moves by tens per uA, so 30 leaves room for trim step and mismatch |
| g_nic/g_loss | g_nic < g_m1 | < 1 | stability of the tank, see topology change 6 |
| kick late/early amplitude | - | <= 0.5 | a ring-down, not a limit cycle, after a 1 mV and after a 10 mV kick (topology change 12) |
| .ac f0 / eq. (14) | - | 0.75..1.25 | eq. (14) neglects the bootstrapped follower Cgs, junction and wiring C and the NIC C |
| input noise, f0 +- 5 MHz | - | <= 22 uVrms | 100 mVpp differential full scale at the resonator input, -6 dBFS tone (17.7 mVrms), 55 dB SNDR gives 31 uVrms total in-band noise; half the power for thermal noise gives 22 uVrms |
| input 1 dB compression at f0 | 10 mVpp | >= 4 mVpp | revised at this milestone from the brief's 10 mVpp by the loop model ("Resonator linearity in the loop" below): in the closed loop the resonator input carries almost no in-band signal (9 uV at -6 dBFS); what compresses is the output, which must hold 1.5 FS units (0.32 V peak differential at gain_pk/Q = 4.3, V_FS = 50 mV) for the loop to stay stable with 14 dB of margin, i.e. an open-loop input P1dB at f0 of 3.8 mVpp at Q 40; 4 mVpp rounds up. 10 mVpp (X = 4) is more than the loop needs |
| resonator power | - | <= 3 mW | three resonators within 9 mW of the 20 mW budget |
| saturation margin | - | >= 50 mV | every non-capacitor device in saturation with margin at the trimmed bias |
| f0 after calibration (trim DACs) | 300 MHz | 300 MHz +- 1 % | as the resonator f0 row; here the codes are integers on the transistor-level DACs, so the LSB (0.25 uA, 0.45 % of f0 at the smallest need, 43 uA) must leave the quantisation inside the window |
| Q after calibration | 50 | >= 30 | as the resonator Q row; the Q LSB (0.04 uA) moves Q by about 10 % near 40 |
| g_nic/g_loss, kick after calibration | g_nic < g_m1 | < 1, <= 0.5 | as the resonator rows, at the calibrated codes |
| DAC full scale after trim | - | +- 1 % | the loop coefficients scale with I_fs; 1 % is below the coefficient tolerance the loop model allows for the other cells |
| trim DAC \|DNL\| | - | <= 0.5 LSB | monotonic with margin, so the calibration's binary search cannot skip the target |
| trim DAC compliance | - | <= 2 % | the full-scale current may move at most 2 % over the load pin's voltage range (a fraction of one f0 LSB at the bias point, since f0 ~ I^0.75 and the code is searched on the part) |
| trim DAC full-scale error | - | +- 5 % | systematic mirror error; the calibration absorbs it, the range sizing (below) leaves more than 5 % margin |

## Trim DACs and calibration (issue 5)
`cells/trim_idac.py`: binary-weighted PMOS mirror DAC; each branch k (2^k unit cells) is switched by a
series PMOS whose gate is the inverted code bit (an inverter per bit, so code pins are plain rail-to-rail
logic); the chip's reference current is drawn out of the `iref` diode (a group of unit cells of the same
array). It sources current into an NMOS diode (the resonator's ib_f0 / ib_q, the feedback DAC's ib_fs).
Three parameter sets, registered as cells `trim_f0`, `trim_q`, `trim_fs`; figures in docs/trim/datasheet.md.

- **Range from the measured needs** (calibration code tables, docs/trim/datasheet.md; codes x LSB).
  Schematic resonator, all nine corners: ib_f0 39.9 uA (tt, -20 C) .. 58.2 uA (tt, 85 C), ib_q
  1.3 .. 5.3 uA. Extracted resonator (Magic RC netlist of the layout): first layout of the session
  (08:09 build, 8 pins): ib_f0 66.3 .. 68.3 uA over tt/ss/ff/sf/fs and 82.5 uA at tt 85 C, ib_q 12.4 ..
  26.1 uA (ss) and 20.3 uA at tt 85 C; present layout (08:36 build with the band-pass output and 2x NIC
  side tails): tt 70.35 / 7.40 uA, ss 71.73 / 17.38 uA, ff 71.20 / 5.52 uA (delivered currents at the
  calibrated codes; sf, fs and temperature not rerun on it: the extracted runs took about 3 min per .ac on
  the loaded machine). The old 8-bit x 0.3 uA f0 DAC (76.5 uA) could not
  reach the extracted hot corner. **trim_f0: 9 bits x 0.25 uA = 0..127.75 uA**: the largest measured
  need (82.5 uA) is 65 % of full scale; 0.25 uA is 0.63 % of the smallest need (39.9 uA), i.e. 0.47 % of
  f0 (f0 ~ ib_f0^0.75): a code always lands inside +-1 %. **trim_q: 9 bits x 0.1 uA = 0..51.1 uA**: twice
  the largest measured need; the step: one LSB moves Q by 7..12 around Q = 40 on the schematic (1/Q by
  0.005..0.008 per code, traces in the report), so the nearest code lands at Q 34..47 and the next
  over-compensated code is 3..4 codes above; on the extracted resonator the codes are larger for the
  same Q (ib_q 5..26 uA). The old 0.04 uA LSB was finer, but its 20.4 uA range was too short for the
  extracted view. **trim_fs: 8 bits x 0.15 uA** (unchanged): codes 164..168 at every corner.
  **Fourth session (differential-pair resonator, PORTING item 15): trim_f0 now 9 bits x 0.2 uA =
  0..102.2 uA.** Measured needs (ideal-bias trim, short form, tt/ss/ff): schematic benches with the
  layout estimate 53.6 / 54.2 / 52.5 uA, extracted 58.0 / 57.2 / 59.3 uA; ib_q 6.0-8.4 uA in both views
  (trim_q unchanged). Half the f0 range (51.1 uA) is below every extracted need, so the planted
  half-range fault still fails. The code tables in docs/trim/datasheet.md are of the previous resonator
  until `make run` recalibrates; sf/fs, temperature and the MC were not rerun on the new cell.
  tests/test_trim.py (schematic tt calibration, 2-seed MC, the fault at extracted ff): 10 passed.
- **Unit cell and matching.** A unit cell is two fingers of 0.3 x 6 um PMOS sharing one drain contact
  (trim_fs 0.3 x 10 um). 0.3 um is the narrowest contacted finger; the length is what the unit current
  needs for a saturation voltage of about 0.2 V: .op at tt, 27 C: 0.125 uA per 0.3/6 finger gives
  |Vgs| 0.55 V, gm/Id 8.6 /V, Vdsat 0.21 V (trim_q at 0.05 uA per finger: gm/Id 12.6, Vdsat 0.16 V).
  Needed area from the DNL target: the calibration needs a monotonic DAC whose largest step stays below
  2 LSB, i.e. |DNL| < 1 LSB at 3 sigma at the mid-scale carry, where sigma(DNL) = sqrt(2^N - 1) x
  sigma_unit: sigma_unit <= 1.47 % for 9 bits. With the kit's PMOS mismatch (sg13g2_moslv_mismatch.lib:
  delvto 2.2 mV um/sqrt(WL), mobility 0.33 % um/sqrt(WL), W 4 nm absolute per instance: 0.67 % on a
  0.6 um unit) that leaves 1.31 % for the threshold term, so sigma(Vt) <= 1.31 % / (gm/Id): WL >= 2.1 um2
  per unit at gm/Id 8.6 (trim_f0, drawn 3.6 um2) and >= 4.5 um2 at gm/Id 12.6 (trim_q, drawn 3.6 um2:
  slightly short, predicted 3 sigma 1.2 LSB, i.e. 0.12 uA: still far below the Q window, see above).
  Predicted unit sigma 1.2 / 1.6 / 1.0 % (f0 / q / fs). Measured, 30-seed mismatch Monte Carlo of each
  DAC (mos_tt_mismatch, codes around every carry): mid-scale DNL sigma 0.19 / 0.27 / 0.16 LSB, largest
  |DNL| over all seeds and carries 0.46 / 0.65 / 0.36 LSB, monotonic 30/30 for each. A thermometer segment
  of the 3 MSBs would halve the carry DNL, but trim_f0 and trim_fs meet the target with the smallest unit
  the LSB current allows in strong inversion, so segmentation would only add a decoder; not done.
- **Layout (`cells/trim_layout.py`, the cell's own `draw_layout`; flow.generate calls it when a cell
  module has one).** The generic banded assembler gave one Metal3 channel track and one Metal5 riser
  per net and an almost empty NMOS row per band: 0.030 mm2 (8 bits) and 0.054 mm2 (9 bits) for about
  550 um2 of gate; three resonators' trims were 0.25 mm2. The new drawing: all mirror units (reference
  and branches) in one array (104 rows x 5 unit columns for 9 bits) whose poly fingers cross all rows
  (the common gate) and whose S columns are Metal1 strips to the NWell tie ring; branch cells placed as a
  palindrome in column-major order (every branch's centroid at the array centre); each run of one branch
  in a column is one drain strip lifted on its own Metal2 line to a Metal3 bus; NWell tie strips between
  column blocks keep every P+ diffusion within the latch-up distance (LU.a, 20 um); one slice per bit
  (switch, inverter) above the bus. Measured areas: trim_f0 5897 um2 (71.8 x 82.1 um), trim_q 5897 um2,
  trim_fs 5055 um2; three resonators' f0 + Q trims plus trim_fs 0.040 mm2 (13 % of the 0.3 mm2). DRC 0
  on the full deck, LVS match, PEX for all three. A shared reference was not drawn inside the cells: the
  reference diode is 9 of 520 cells (1.7 % of the array), and the top level (cells/modulator.py) feeds
  every DAC's iref from one bias diode.
- Calibration (`src/sorezo/calibrate.py`, `sorezo.cli calibrate`): integer codes on the code pins of the
  transistor-level DACs in one bench netlist with the resonator, schematic or extracted (KLU for .ac/.op,
  Gear for the kick on the extracted netlist); measures the .ac peak, steps the f0 code by
  f0 ~ ib_f0^0.75 (bisection fallback) and the Q code by a secant on the signed 1/Q, repeats both until
  they stop moving; verifies with a kick ring-down, the sign of the phase slope at the peak (damped) and,
  on the schematic, the .op hand analysis (g_nic/g_loss < 1; the extracted netlist's devices are unnamed
  fingers). The delivered bias currents are measured by 0 V sensors at the bias pins. The old end-of-range
  pre-check (f0 at the top and bottom codes) was dropped: f0 is not monotonic at the ends (the extracted
  resonator at ss peaks at 224 MHz with the full 128 uA, its devices leaving saturation; at the lowest
  codes it does not resonate). A code pinned at the end of its range with f0 outside the window, or f0
  below the window at the top f0 code even with Q code 0 (ib_q only lowers f0), is "f0 out of trim range".
- Planted fault (tests/test_trim.py, and every `calibrate` run): the f0 DAC with its range cut in half
  (8 bits x 0.25 uA = 63.75 uA) on the extracted resonator, which needs 66-83 uA. Measured on the present
  layout at ff: f0 283.0 MHz at the top code 255 even with Q code 0 -> "f0 out of trim range" (3
  measurements); the same search with the full DAC lands inside +-1 % at the same corner with a code
  above 255 (tests/test_trim.py). On the schematic the half range still covers every corner, so the fault
  is planted where it is a fault.
- **Large-signal finding (Monte Carlo)**, kept from the first version: the 10 mV kick drives the tank to
  about 120 mV at the output; a run at a small-signal Q of 41 once did not ring down (large-signal limit
  cycle). The calibration evaluates the hand analysis on both halves and decides on their mean, and on a
  kick or g_nic failure steps the Q code down (less NIC current) while Q stays >= 30, re-checking f0.
## Loop sensitivities and the spec limits
Behavioural CT loop (`src/sorezo/loop/`; issue 3): 3rd-order low-pass prototype (optimised zeros,
H_inf = 1.5) mapped z^-1 -> -z^-2 to the 6th-order band-pass NTF at fs/4, coefficients of our reading of
Fig. 3 (three resonators, adder weights A_H/A_L, direct DAC path k0) by the impulse-invariant fit of eq. (2)
for NRZ with 1.4 T excess delay, state-scaled. Band: 10 MHz around 300 MHz, i.e. OSR = fs/(2 x 10 MHz) = 60
(the spec's 10 MHz and the noise row's f0 +- 5 MHz; the prototype is designed at OSR 60, not 30). -6 dBFS
tone. Figures below: long form (2^16 clock cycles), one parameter at a time around the ideal loop
(`build/loop/report.json`, plots `build/loop/sndr_sensitivity.png`, `sndr_vs_x1db.png`).

Ideal: DT NTF loop 84.3 dB at -6 dBFS (peak 85.0 dB over amplitude), CT loop 86.7 dB. No published
peak-SQNR figure for this case was found in the references searched, so the tests check the closed form
instead: in-band noise gain (4/175) wb^7 / (pi D(1)^2) for the optimised zeros (numerical integral within
0.1 %, the band-pass NTF equal to the prototype within 1e-6), 8 dB gained by optimising the zeros
(simulated 7.2 dB), and the linear white-noise prediction 80.0 dB that the 1-bit loop beats by about 6 dB.

| parameter | SNDR at -6 dBFS (ideal otherwise) | conclusion |
|---|---|---|
| resonator Q | 15: 55.5, 20: 61.1, 30: 67.0, 40: 70.8, 50: 73.9, 100: 80.5, inf: 86.7 dB | Q >= 30 keeps the Q-limited SNDR 12 dB above 55 dB, so Q loss costs < 0.3 dB once thermal noise sets 55 dB; Q 15 alone would use the whole budget. Limit Q >= 30 stands. |
| f0 error (all three) | -2 %: 60.1, -1 %: 70.7, -0.5 %: 79.2, +0.5 %: 80.0, +1 %: 70.8, +2 %: 59.7 dB | +-1 % keeps >= 70.7 dB (15 dB margin); +-2 % uses almost all of it. Limit 297..303 MHz stands. |
| excess loop delay error | -0.3 T: unstable, -0.2 T: 81.0, -0.1 T: 86.0, +0.1 T: 84.2, +0.2 T: unstable (2^16; it still looked stable at 2^13 and 2^14) | stable window about -0.2..+0.1 T around 1.4 T; +-0.1 T = +-83 ps. The loop_delay row (now 1.033..1.2 ns = 1.24..1.44 T, i.e. -0.16..+0.04 T around the 1.4 T design) lies inside it: keep it; its late end has at least 0.06 T to spare. A 2 T delay without re-derivation is unstable (planted fault). |
| DAC first-order settling tau (coefficients for a rectangular pulse) | 0.05 T: 87.6, 0.1 T: 84.6, 0.2 T: unstable, 0.3 T: unstable | tau <= 0.1 T (83 ps) is harmless; the dac_settling row (<= 208 ps to 0.5 LSB, i.e. tau of about 30 ps) is inside. A larger lag must be designed in: the subtractor's measured DAC-path bandwidth (0.63 GHz extracted, tau = 0.31 T) makes the rectangular design unstable, and re-deriving the adder weights for that lag (`derive(..., dac_tau=)`) gives 87.6 dB ideal, 71.5 dB at Q 40 (2^14 cycles); `make run` uses that re-derived design. |
| 1-bit DAC level asymmetry (+level error) | 1 %: 86.5, 3 %: 87.3, 10 %: 86.6 dB | no effect: two levels are always linear (offset + gain). No limit needed. |
| DAC clock jitter (rms, NRZ edges) | 0.5 ps: 70.0, 1 ps: 63.7, 2 ps: 57.8, 5 ps: 50.4 dB | <= about 1 ps rms (63.7 dB alone) costs 0.5 dB next to 55 dB of thermal noise; 2 ps alone nearly uses the budget. The behavioural runs use 0.5 ps (hand value: no clock cell yet). |
| input-referred white noise | per held sample rms 1e-3 FS: 69.6, 2e-3: 63.7, 4e-3: 57.7, 8e-3: 51.7 dB | 6 dB per doubling, as for white noise; conversion vn -> sample rms checked in the tests (SNDR within 0.4 dB of signal / (vn^2 BW / V_FS^2)). |
| resonator gain (all g) | -20 %: 83.6, +20 %: 89.1 dB | benign; the ss/ff gain_pk/Q spread (-15 %/+19 % around tt) is not a concern. |

Behavioural SNDR with the measured cell values (`make run`, tt/ss/ff; each input printed with its source,
long form, cell reports as of 05:10 UTC on the day of writing; they move as those cells change, and
`make run` prints the current ones: a later short run with a 0.46 T lag gave 48.9 / 49.7 / 48.0 dB):
49.3 / 48.2 / 47.6 dB, FAIL. Inputs: resonators from `build/resonator/report.json` (schematic
view: f0, Q, gain, in-band input noise 14 uVrms, input P1dB 1.23 mVpp); subtractor from
`build/subtractor` (extracted: noise 26 uVrms, DAC-path bandwidth 0.63 GHz -> tau 0.32 T; schematic P1dB
as a cubic on u); adder from `build/adder` (extracted bandwidth 1.7 GHz -> tau 0.11 T, added to the DAC
lag: a lag at the adder output gives the same loop as one after the DAC); no DAC / comparator / quantizer
report yet (ideal values, said so in the printout). The loop is designed once, for the tt lag
(0.44 T, adder weights re-derived); with the rectangular-pulse coefficients it reaches only 39 dB.
Without the resonators' compression: 54.6 / 54.6 / 54.8 dB, i.e. the loop is then thermal-noise
limited: resonator 4.4 nV/rtHz (+) subtractor 8.3 nV/rtHz = 9.4 nV/rtHz at the input, 29.6 uVrms in
10 MHz against a 17.7 mVrms tone (V_FS = 50 mV): 55.5 dB on its own. The subtractor's noise alone exceeds
the 22 uVrms that the res_noise_in row budgets for all thermal noise.

Adder weight errors (the adder reports only the largest, 2-3 % schematic, 19-22 % extracted): each of
A_H, A_L, k0 scaled by 1 +- err with 6 random sign patterns, design with the 0.44 T lag, 2^16 cycles:
worst / median SNDR 85.0 / 85.4 dB at 2 %, 84.6 / 84.8 dB at 10 %, unstable / 82.3 dB at 20 % (at least
one pattern unstable). Up to 10 % is harmless; the extracted adder's 20 % can destabilise the loop.

### Resonator linearity in the loop (the res_linear_range row)
Model: a cubic f(x) = x - a x^3 (held at its turning point beyond, so it saturates instead of folding
back) on each resonator's band-pass output, seen by the next resonator and by the adder; the same on the
first resonator's input e = u - dac for the coupler. Sub-stepped simulator (`loop/fine.py`), equal to the
exact one within 1e-7 without cubics. Swings at -6 dBFS, ideal loop, FS units (1 FS = the DAC level,
50 mV peak differential at the first resonator's input):

| node | rms | peak |
|---|---|---|
| resonator 1 input e = u - dac (broadband) | 0.94 | 1.50 |
| resonator 1 input, in-band part only | 1.2e-4 (1.7e-4 peak at the tone) | |
| resonator 2 / 3 input (g2 bp1, g3 bp2) | 0.38 / 0.054 | 1.46 / 0.20 |
| resonator 1 / 2 / 3 band-pass output | 0.72 / 0.82 / 1.06 | 2.77 / 3.03 / 2.38 |

The in-band signal at the resonator input is tiny (the loop cancels the tone there to 1.7e-4 FS, 9 uV):
what compresses is the output, which carries the full in-band swing (up to 3 FS units), and the coupler,
which sees the whole DAC square wave. SNDR at -6 dBFS against the output-referred 1 dB amplitude X
(ideal rectangular-DAC loop, 2^16 cycles):

| X (FS units, output) | 0.5 | 0.75 | 1.0 | 1.5 | 2.0 | 3.0 | 5.0 | 10 |
|---|---|---|---|---|---|---|---|---|
| cubic at all three outputs | unstable | unstable | unstable | 68.8 | 74.2 | 79.6 | 84.7 | 87.0 |
| resonator 1 only | unstable | 56.8 | 61.1 | 68.5 | 73.0 | 79.7 | 85.4 | 87.4 |
| coupler, cubic on e (X at the input) | 44.3 | 35.7 | 39.0 | 47.2 | 52.5 | 59.8 | 68.8 | 79.9 |

- Needed: X >= 1.5 FS units at all three outputs (68.8 dB, 14 dB margin for the noise; 1.0 is unstable).
  The table is for the ideal rectangular-DAC loop; with the design used (0.44 T lag) and every other
  measured tt value (2^14): no cubic 55.3 dB, X = 1.5: 55.1 dB, X = 5: 55.3 dB; with the thermal noise
  removed, X = 1.5: 66.0 dB, X = 5: 68.8 dB. X >= 1.5 holds there too (about 0.3 dB cost).
  Referred to the bench's figure (open-loop input P1dB at f0) for Q = 40 and V_FS = 50 mV:
  P1dB_in = 2 X V_FS / Q = 3.8 mVpp. In volts at the cell's output: X (gain_pk/Q) V_FS = 1.5 x 4.3 x 50 mV
  = 0.32 V peak differential, against about 0.11 V measured (1.23 mVpp x 173 / 2).
- (Correction, topology change 14: the 1.23 mVpp was referred to an already-compressed 1 mVpp gain;
  the small-signal-referred figure is 0.33 / 0.40 / 0.28 mVpp at tt/ss/ff, X = 0.13 / 0.16 / 0.11,
  far from the 1.5 needed.)
- Measured 1.23 mVpp is X = 0.49: the ideal loop is unstable with it, and with the design used and the
  measured values it gives the 47-49 dB above (FAIL). The brief's 10 mVpp at f0 (X = 4) is more than the loop
  needs; 4 mVpp at Q 40 (X = 1.6) is the figure the model supports. The requirement scales with V_FS:
  halving the full scale halves it, but costs 6 dB of the (already marginal) thermal SNR. Lowering the
  coupler gm (A/w0 = 4.3 now) lowers the output swing for the same X but raises the input-referred noise
  (topology change 8): the trade is between those two rows.
- The coupler sees e up to 1.5 FS (75 mV peak, broadband): a cubic on e needs X >= 3 FS units (150 mV
  peak) for 55 dB. If the DAC current is summed at the resonator node instead of through the coupler,
  this requirement goes away.
The res_linear_range limit is set from this at 4 mVpp (Q 40); see the spec-limit table.

Spec row added: `loop_sqnr_ideal` (ideal CT loop SQNR at -6 dBFS, the design the sndr row uses with its
own DAC lag and no other non-ideality), brief 95 dB (the paper's "theoretical" Simulink figure, OSR and
amplitude not stated), limit >= 75 dB: quantization noise 20 dB under the 55 dB target costs < 0.05 dB of
SNDR. Measured 85.6 dB (design with the 0.44 T lag, 2^16; 86.7 dB for the rectangular design); a 1-bit
3rd-order prototype at OSR 60 peaks at about 85-87 dB, so the paper's 95 dB is not reachable with this
NTF and is not our limit.

Bench forms: the short form (`make run`, 2^14 cycles) and the long form (`--long`, 2^16) run the same
sweeps; the limits above come from the long form, because a shorter run can miss a slow-onset
instability (at 2^13 and 2^14, +0.2 T of delay and a 0.2 T DAC lag still looked stable, and the
short-form conclusions printed by `make run` are correspondingly wider).

## Subtractor (Fig. 9) and adder (Fig. 3 Sigma) (issue 4)
Cells `subtractor` and `adder` (`src/sorezo/cells/subtractor.py`, `adder.py`); measured figures in
`docs/subtractor/datasheet.md`, `docs/adder/datasheet.md`.
1. **The DAC is a current into the subtractor's load** (the project's DAC, `cells/dac.py`, is current-steering
   with loads returned to vdd): the pins `dacp`/`dacn` are the subtractor's summing nodes, one NMOS pair
   converts u, `out = R (gm u - i_dac)`. The DAC full scale referred to the input is I_fs / gm (97 mVpp at
   200 uA, schematic tt): it follows gm, which moves the STF gain and the full scale, not the NTF. A first
   version with the DAC as a voltage into a second matched pair (measured: gain 0.56, DAC/u balance 0 % /
   +1.8 % schematic / extracted, noise 22.8 uVrms, 1.94 mW) was replaced: one pair halves the pair noise.
   Modulator input common mode 0.85 V; the DAC outputs sit at 0.68..0.81 V (its required compliance).
2. **Subtractor load**: PMOS diodes with a weaker cross-coupled PMOS pair beside them: the wide total lifts
   the summing nodes so the NMOS follower buffer's output sits at 0.23..0.45 V (ss..ff), and the cross pair
   sets the gain (0.66). A version with PMOS current sources beside the diodes (to lift the nodes) was
   dropped: the signal current switched a diode off (+1.2 dB expansion, HD3 -28 dBc at 200 mVpp).
   The output common mode is below the resonator's 0.45 V bench value; the coupler stays saturated down to
   0.2 V and f0/Q move with it (nominal bias, tt: 369.5 / 354.7 / 346.5 MHz at 0.45 / 0.30 / 0.20 V), which
   the trim absorbs: the resonator should be trimmed at the common mode the subtractor delivers.
3. **Adder: one PMOS pair + PMOS tail per weight**, pair and tail widths proportional to |weight| (same
   current density, gm proportional to the weight), sign by drain orientation, NMOS diode loads on the
   summing nodes. Weights are `loop.ct.derive_scaled()`'s A_H/A_L (d = 1.4 T, dac_tau = 0). If the loop
   adopts the lag-re-derived coefficients (`derive(..., dac_tau=)`), the adder's defaults must follow.
4. **k0 is not a transconductor in the adder**: the DAC's direct path (`cells/dac.py` dirp/dirn) is a
   current; it can be drawn from the adder's summing nodes (0.48..0.58 V: the DAC's compliance there must be
   checked) or enter at the comparator chain. The adder report gives the summing-node transresistance
   (149 ohm at 300 MHz, schematic tt) and the k0 current per volt of state swing on the adder's scale.
5. **The resonator has no low-pass (quadrature) output**: its outputs are the buffered node y only. The adder
   has the l_k inputs Fig. 3 needs; the resonator needs a second buffered output (node x), or the loop must
   be re-derived with one tap per resonator.
6. **Layout parasitics dominate both cells' speed** (extracted view). **Adder accuracy fixed in the cell
   (issue 4)**: weight error 20 % -> 2.9-3.1 % extracted (0.2-0.5 % schematic), headroom at ss 32 -> 68 mV.
   Two measured causes: the vdd IR drop between one shared PMOS reference diode and the tails (now one
   diode per term in the tail's placement group, fed by its own NMOS copy of ib), and, larger, the single
   contact/via stack (about 40 ohm) per drawn strip: a 16-finger tail strip lost 15 % of its current, a
   1-finger one nothing; wide pairs/tails are now parallel strips of <= 8 / 4 fingers. The price: a 2.3x
   larger cell (0.031 mm2) and extracted bandwidth 1.6-1.8 -> 1.08-1.18 GHz (settling 470-508 -> 660-724
   ps), both still failing (3 GHz / 208 ps): the summing nodes' wiring capacitance (with all extracted C
   removed: 4.9 GHz) on the ~170 ohm diode load. Needs a layout with the pairs in one band and short
   outp/outn tracks, or a low-impedance (common-gate) summing node; not done.
   **Subtractor: not fixed.** Measured (tt, extracted, existing netlist): with all extracted R shorted the
   bandwidth is 0.65 GHz and the noise 18.1 uVrms (C alone costs the bandwidth), with all C removed 0.91 GHz
   and 23.0 uVrms (R alone costs the noise, through lost gain: strip source degeneration). Splitting wide
   devices into <= 8-finger strips (`SubtractorParams.strip_nf`, default off) measured 19.8 uVrms, gain 0.58,
   0.51 GHz; with a smaller follower (48 fingers) and load (40) 18.8 uVrms, 0.56 GHz. The constraint found:
   the DAC full-scale row (80..120 mVpp = 2 I_fs / gm) pins the pair gm at about 4 mS, so gain x bandwidth
   is gm / (2 pi C_sum) with C_sum about 1 pF extracted (devices + 390 fF wiring + DAC), and noise is
   (gm_p + gm_load + gm_cross) / gm_p^2: more pair current (900 uA tail, 96 um pair: 13.1 uVrms, 1.42 GHz
   schematic) pushes the DAC full scale to 59 mVpp. Offset (4.5 mV, schematic) needs a larger pair or
   weaker loads. A redesign (no cross pair, smaller load/summing-node capacitance, I_fs re-scaled with gm)
   is left.

| row | brief | limit here | engineering reason |
|---|---|---|---|
| subtractor gain at f0 | - | 0.4..1.2 | u and dac share the output, so the NTF does not depend on it; below 0.4 the resonators' noise referred to the modulator input grows past the subtractor's own, above 1.2 the resonator input (P1dB a few mVpp) is overdriven sooner |
| DAC full scale referred to the input | - | 80..120 mVpp | 100 mVpp is the full scale the resonator's noise row assumes; +-20 % covers the gm spread (the DAC's trim_fs re-centres it) |
| subtractor bandwidth | - | >= 1 GHz | 1 GHz keeps the DAC-path lag tau <= 0.19 T, near the 0.1-0.2 T where the loop model becomes unstable without re-derivation |
| subtractor DAC-path delay at f0 | - | <= 167 ps (0.2 T) | the loop is stable within -0.2..+0.1 T of excess-delay error (loop sensitivity table); the subtractor's share must be designed in, 0.2 T is the most any single block may take |
| subtractor input noise, f0 +- 5 MHz | - | <= 16 uVrms | full scale 100 mVpp: -6 dBFS tone 17.7 mVrms, 55 dB gives 31.5 uVrms, half the power thermal 22 uVrms; the resonator's 11.7 uVrms referred through the gain (0.66) is 17.7 uVrms, leaving 16 uVrms |
| subtractor input P1dB at f0 | - | >= 100 mVpp | the full scale |
| subtractor HD3 at 50 mVpp (-6 dBFS) | - | <= -40 dBc | 3 f0 = 900 MHz aliases onto f0 at the quantizer but passes the first resonator's selectivity first (Q 40 at 3 f0: about 40 dB), leaving < -80 dBc |
| subtractor offset sigma | - | <= 3 mV | 3 sigma <= 10 mV, 10 % of the 100 mVpp full scale: DC is out of band, but it unbalances the resonator's coupler |
| subtractor output common mode | - | 0.2..0.5 V | the resonator coupler's saturated input range (measured down to 0.2 V) and its bench 0.45 V |
| subtractor power | - | <= 2.5 mW | 20 mW budget: 9 mW resonators, 2.5 mW subtractor, 2 mW adder, the rest for comparators, DAC, clock |
| adder weight accuracy | - | <= 5 % | coefficient errors move the NTF poles; 5 % is where the loop model's gain sensitivity (all g +-20 %: 83.6..89.1 dB) is still benign; per-weight sensitivity is for the loop owner to confirm |
| adder weight signs | - | all right | a wrong sign is a different loop |
| adder bandwidth | - | >= 3 GHz | the settling row in the frequency domain: 1 % in 208 ps needs tau <= 45 ps, f-3dB >= 3.5 GHz |
| adder 1 % settling | - | <= 208 ps (T/4) | as the DAC row: the adder's lag adds to the excess loop delay |
| adder power | - | <= 2 mW | budget above |
| saturation margin (both) | - | >= 50 mV | as the resonator row |

## Comparator chain and quantizer (issue 4)

1. **Quantizer = PMOS-input StrongARM + driven SR latch + output inverters** (replaced by a double-tail latch in the third session: section "Fast cells after layout" below). The paper's clocked comparator [9]
   with an SR flip-flop for the NRZ output. PMOS input because the chain's NMOS-diode loads put its output
   common mode near one NMOS Vgs (0.5-0.6 V). The NOR SR latch of the first draft was replaced: its series
   PMOS pull-up made the second output 100 ps later than the first; now each latch node has an NMOS pull-down
   (own StrongARM output) and a PMOS pull-up (other output, inverted), with a weak keeper. `clk` drives a
   PMOS equaliser between the StrongARM outputs and carries an antenna diode (off NMOS, drain and source on
   clk): without it the kit's Ant.b rules fail on the clk riser (its only gate is 0.13 um2).
2. **Comparator chain = N PMOS-input stages with NMOS diode loads**, no resistors; the chain's cascade of
   poles is the delay element. The last stage is `last_scale` (2) times wider at the same current density so
   that its output resistance holds the quantizer's input against the kickback: with about 10 kOhm per side
   (the first draft's last stage) the StrongARM's tail step moved the input common mode by 590 mV and no
   decision was right; with 2.5 kOhm it resolves (kickback below).
3. **Loop-delay split.** 1.4 T = 1166.7 ps = chain 50 % delay (10 mV step) + quantizer clock-to-Q (10 mV, later
   of q/qb) + 50 ps allocated to the DAC (not measured: no DAC cell yet). The row `loop_delay` stays on the
   comparator chain (its id kept) and measures chain + clock-to-Q, with the quantizer benched at the same
   corner inside the chain's flow (its extracted netlist for the chain's extracted view when
   build/quantizer exists). Limit 1.033..1.200 ns = 1.117 ns +- 0.1 T.
   Tolerance from `sndr_vs_delay_error` (run here, 2^15 cycles, -6 dBFS): -0.3 T unstable, -0.2 T 81.7,
   -0.15 T 84.5, -0.1 T 85.4, 0 86.8, +0.05 T 87.2, +0.1 T 85.5, +0.15 T 80.4 dB, +0.2 T unstable; the loop
   section above (2^16) gives the same window. +-0.1 T costs at most 1.4 dB.
4. **Layout parasitics set the delay.** The generic assembler adds about 50 fF of wiring per internal node
   (Metal3 track + Metal5 risers), 3-5 times the devices' own capacitance in these small cells. Chain
   (3 stages, 50 uA bias, short form, tt): 50 % delay 411 ps in the schematic, 873 ps extracted (ss 574 /
   1146 ps, ff 363 / 769 ps); the chain is sized for the extracted view, so the schematic's loop delay is short
   by design. The quantizer's StrongARM regenerates in about 350 ps after extraction instead of about 100 ps:
   in the extracted view it gives no valid decision within the period at any corner, even at 10 mV. In the
   schematic at the chain's 0.57 V output common mode it resolves 10 mV at tt (clock-to-Q 438 ps, above T/2),
   0.3 mV at ff (tau 25.8 ps) and nothing at ss. So `loop_delay` is inf wherever the quantizer fails and
   0.85 ns (tt) / 0.68 ns (ff) in the schematic; it cannot be judged until the quantizer works after layout.
   What is needed: a compact hand-placed quantizer layout (short lp/ln/xp/xn nets) or an assembler mode with
   local routing, and a lower chain output common mode (or an NMOS-input latch sized for it: an NMOS-input
   trial at 0.57 V was slower still). Larger devices alone (2x input pair, tail, cross pairs) did not help
   in a trial.
   The assembler also gave 16 Cnt.b errors for 1.5 um (and 0.75 um x 2) NMOS fingers in the chain; 1.0 um
   fingers are clean, so the load is 1.0/0.33 um (same W/L as 1.5/0.5).
5. **Monte Carlo offset**: short form (CI, `make run`) at mos_tt_mismatch only, seeds 1..20, 0.5 mV
   staircase; the long form runs tt/ss/ff with seeds 1..50 and 0.1 mV steps. Schematic only.
6. **Extracted transients of the quantizer** need reltol 1e-3 (1e-4 stalls on milliohm wiring resistors,
   "timestep too small"); the schematic runs use 1e-4, vntol 1e-7. Inputs are PWL sources (not B sources).

| row | brief | limit here | engineering reason |
|---|---|---|---|
| loop_delay (chain + clock-to-Q) | 1.17 ns (1.4 T, total) | 1.033..1.200 ns | 1.4 T minus the 50 ps DAC allocation, +-0.1 T from the loop model (<= 1.4 dB SNDR loss; +0.2 T is unstable) |
| chain DC gain | - | >= 10 | the quantizer resolves about 1 mV within T/2 (schematic); gain 10 makes a 0.1 mV difference at the adder a full-speed decision, and keeps the quantizer's offset (below) under 0.5 mV referred to the adder |
| chain -3 dB bandwidth | - | >= 300 MHz | f0 inside the pass band so that the chain acts as a delay at f0 rather than a band limit |
| chain power | - | <= 0.5 mW | 20 mW budget: the subtractor/adder table leaves a few mW for comparators, DAC and clock |
| quantizer smallest resolved input | - | <= 1 mV | with the chain's gain >= 10, <= 0.1 mV at the adder output |
| quantizer clock-to-Q (10 mV) | - | <= 417 ps (T/2) | the StrongARM resets at T/2; the SR latch must be set before |
| quantizer P(decision later than T/2) | - | <= 1e-3 | a late decision keeps the previous output (a valid level); it happens only for inputs near zero where either decision has the same quantization error magnitude, so 1e-3 costs nothing measurable; the limit catches a slow latch |
| quantizer offset sigma (MC) | - | <= 5 mV | referred to the adder through gain >= 10: 0.5 mV; DC is out of band for the band-pass loop |
| quantizer kickback (diff. peak) | - | <= 20 mV | 10 % of the chain's 200 mV output step for a 10 mV input; it decays through the chain's last pole before the next decision |
| quantizer power (vdd, 1.2 GHz) | - | <= 0.5 mW | as the chain |

## Feedback DAC (Fig. 10) (issue 4)
The paper's DAC turns the quantizer's rail-to-rail output into a voltage equal to the input full scale.
Here it is a 1-bit NRZ current-steering DAC (`cells/dac.py`, datasheet `docs/dac/datasheet.md`):
1. **Current, not voltage.** A cascoded NMOS tail (NT/NTC, mirrored from `ib_fs` through a wide-swing
   reference NR/NRC) steered by an NMOS switch pair into outp/outn; the current is summed at the
   subtractor's load nodes (cells/subtractor.py, pins dacp/dacn). **Full scale 200 uA** (tail 24 : reference 3
   at ib_fs = 25 uA): into the bench load of 250 ohm per side returned to 1.2 V it gives 50 mV per side,
   i.e. the 100 mVpp differential input full scale that the resonator noise budget assumes (the paper's
   "voltage equal to the maximum peak to peak analog input"). The bench load is this ideal R || 50 fF; the
   subtractor's own summing nodes sit lower (about 0.75 V) with a diode-load impedance: the DAC's switches
   keep > 0.3 V of Vds there (schematic .op margin on the switch 0.5 V at 1.15 V), not yet benched together.
2. **Direct DAC-to-quantizer path in the same cell** (dirp/dirn): the same tail/cascode/switch structure
   with 7 tail fingers against 24, I_dir / I_fs = 0.2917 against |k0| = 0.2928 from `loop/ct.py derive()`
   (-0.4 %); it shares the switch gate drive with the main pair, so both paths switch at the same instant.
3. **Switch drive**: one skewed inverter per switch (4 x 2 um PMOS, 2 x 1 um NMOS), d -> gn, db -> gp, so the
   turning-on gate rises before the other falls (high crossing point: the tail is never cut off). A two-stage
   driver was 20-30 ps slower at ss (the data edge to output delay is part of the 208 ps); a low-swing final
   stage (pull-down to a diode-biased rail) was tried and dropped: its rail bounced and the output drifted
   beyond 0.5 LSB for the whole bit. The bench drives d/db through 1 kohm (the latch's output stage) with
   25 ps edges; the DAC's input load is the inverter gate (12 um PMOS + 2 um NMOS; its capacitance not measured).
4. **Cgd neutralisation**: gate-overlap MOS capacitors (d = s) from each switch gate to the opposite output
   cancel the gate feedthrough in the differential output.
5. **Decoupled bias lines**: MOS capacitors on the tail gate line (ib_fs) and the cascode gate (vbc); without
   them the switching kicks moved these slow nodes and the output crept by about 50 uV over 600 ps, half an LSB.
6. **Headroom**: the switch source node sits at 1.2 V - Vgs(switch) (0.44 V at ss); the tail (L = 0.25 um,
   48 um) and the narrow cascode (0.7 um fingers, small capacitance on the switch source node, whose recovery
   sets the settling) share it. Smaller switches and cascodes settle faster but pushed the tail into triode at
   ss (margin -73 mV in a trial). The cascode gate vbc trades the tail's margin against the wide-swing
   reference cascode NRC's: measured smallest margins 42 / 38 / -11 mV at tt / ss / ff (schematic; NRC at ff),
   so the headroom row fails at ff. A fix needs a reference whose cascode tracks the tail cascode's Vgs over
   corners (e.g. NRC at a separate, lower gate bias), not tried yet.
7. **Layout parasitics.** The generic assembler adds about 80-150 fF of wiring per net (outputs: about 83 fF
   to ground plus 35 fF outp-outn coupling between the adjacent pin risers), 2-3x the 50 fF load. In the
   extracted view (tt) the output crosses zero about 300 ps after the data edge (schematic: about 60 ps) and is
   not within 0.5 LSB by the end of the bit; |Zout| at 300 MHz is 5.7 kohm (schematic 74 kohm); the full scale
   drops to 189.7 uA (-5.2 %) and k0 rises to 0.302 (+3 %). The extracted settling, glitch and
   output-impedance rows fail (docs/dac/datasheet.md). As for the
   quantizer (item 4 of the section above), the DAC needs a compact hand-placed layout or an assembler mode
   with local routing; no sizing change in the schematic can absorb 100 fF per node.

| row | brief | limit here | engineering reason |
|---|---|---|---|
| dac_settling | - (T/4) | <= 208 ps | T/4 at 1.2 GHz, as the row stood; **0.5 LSB = step / 2^10**: LSB of the 9-bit resolution that 55 dB SNDR needs (ENOB 8.85); from the data edge, so the driver delay counts |
| dac_fs_error (untrimmed) | - | +-10 % | the full scale is trimmed by the trim_fs DAC (issue 5, row cal_dac_fs +-1 %); the untrimmed error must stay well inside that trim range over corners and layout |
| dac_k0 | - | +-5 % | k0 compensates the excess delay; the loop's delay tolerance (+-0.1 T, loop section) is wider than a 5 % k0 error's effect on the sampled pulse |
| dac_glitch | - | <= 2.1 pV*s | 5 % of the full-scale pulse area V_fs T = 50 mV x 833 ps = 41.7 pV*s: the linear part of the transient error only changes the DAC pulse area per transition, and 5 % is the loop-gain budget given to the full scale |
| dac_glitch_isi | - | <= 0.26 pV*s | the code-dependent part (rising minus falling area) is the nonlinear ISI error: with transition density 0.5 and white spreading over OSR 60, half the difference 0.13 pV*s = 0.31 % of V_fs T keeps the ISI noise 10 dB below the 55 dB target at -6 dBFS |
| dac_zout at 300 MHz | - | >= 10 kohm | the DAC shunts the 250 ohm summing load by < 2.5 % |
| dac_power | - | <= 1 mW | 20 mW budget: 9 mW for three resonators, the rest for subtractor, adder, comparators, clock; the DAC's 200 + 58 uA of output current is most of it |
| dac_headroom | - | >= 30 mV | saturation of tails, cascodes, switches and reference at every corner; less than the resonator's 50 mV because the current-source accuracy matters only through the trimmed full scale |

## Fast cells after layout: compact assembler mode and the quantizer redesign (issue 4, third session)

1. **Where the post-layout capacitance came from (measured, Magic RC, per net to ground).** Default banded
   assembler, quantizer (old StrongARM): latch nodes 47 fF, x nodes 35-44 fF, SR nodes 49-52 fF, inputs
   47-60 fF; 86 x 53 um for 30 devices. Causes, in order: (a) every matched device is cut into two strips
   placed on both sides of the axis (ABBA), so nearly every net spans the whole row; (b) nets of more than
   one band and all pins reach Metal5 risers at the cell edges through full-width Metal3 tracks; (c) nets
   with 8 or more terminals get double-width tracks; (d) partner pin nets (inp/inn) sit in adjacent left
   risers, so their wiring differs (inp 25.5 fF, inn 15.4 fF in one trial), and a q riser beside the inp
   riser coupled 4.1 fF of the rail-to-rail output into the input.
2. **Compact mode** (`layout_circuit(compact=True, ...)`, opt-in per cell through the cell module's
   `layout_options()` and `draw_layout()`; described in `layout/assemble.py`): one strip per partner device,
   one each side of the axis (min_pair_units = 1); row group order chosen by greedy insertion for the
   smallest sum of net extents (pin and band-crossing nets count their way to the edge); single-width
   signal tracks; partner pins mirrored left/right; options `bands`, `band_of` (designer's band per device),
   `riser_order` (supplies between inputs and outputs/clocks), `net_weight`. The default path is unchanged:
   the resonator and the three trim DAC layouts generated with and without this change XOR to 0 shapes.
   Measured per-net C against the default layout (same circuits): comparator chain stage nodes 40-48 ->
   15-24 fF, inputs 31 -> 7 fF (area 85 x 43 -> 116 x 22 um); DAC outputs 36-42 -> 30-38 fF, gp/gn 50 -> 18
   fF, total 1526 -> 809 fF (band 0 = switch core, band 1 = bias); subtractor summing nodes 213 -> 158 fF,
   inputs 52 -> 20 fF (DRC 0, LVS match for the compact chain, DAC, quantizer and subtractor). Adder:
   summing nodes 322-339 -> 185-193 fF, but the compact adder layout has 32 Cnt.b DRC errors (not yet
   debugged; the chain's 1.5 um fingers showed the same rule in the default mode), so the adder keeps the
   default layout.
3. **Quantizer: double-tail latch instead of the PMOS-input StrongARM** (cells/quantizer.py). At the chain's
   0.57 V output common mode the StrongARM's input pair runs at 0.1-0.17 V overdrive and had to move the x
   nodes by about 1 V (reset to vss) before the cross pair conducted: schematic tt clock-to-Q 438 ps at
   10 mV (SR latch set only at the clock's falling edge), nothing resolved at ss. An NMOS-input StrongARM
   (x precharged to vdd) was no better (488 ps tt, nothing at ss): its kickback pulled the input common
   mode down by about 130 mV behind the 2.5 kOhm source, leaving the pair at threshold. The double tail
   (Schinkel, ISSCC 2007) separates an integrating NMOS input stage (precharged drains dip/din) from a
   latch with its own clkb-driven PMOS tail, so clkb now drives a gate (it was an antenna-diode pin
   before); MOS hold capacitors on inp/inn (2 x 2/0.5 um x 4) keep the kickback from starving the pair.
   Precharge switches 2 um: 1 um left dip/din short of vdd after layout, so the latch never reset.
4. **Quantizer after layout: better, still failing.** Flow run (compact, one band, short form): schematic ss
   resolves 1 mV, clock-to-Q 249 ps at 10 mV; extracted tt resolves 10 mV (not 1 mV), clock-to-Q 419 ps
   (limit 417), 0.51 mW (limit 0.5), kickback 10.0 mV differential; extracted ss resolves 10 mV at 519 ps,
   0.475 mW, kickback 9.5 mV (before: nothing resolved at any corner after layout). Diagnosis on the
   compact extracted netlist (tt, 10 mV): with every signal-to-signal coupling capacitor deleted it resolves
   10 mV but at 518 ps (the latch nodes carry 25 fF and the SR nodes 27-29 fF of wiring, 2-3x the devices'
   own); with the couplings the same side wins every decision: the channel's track order is not mirror
   symmetric, so lp and ln see different neighbours (tl-lp 3.4 fF against tl-ln 1.9 fF, clk-ln 3.2 fF
   against none on lp, lp-ln 3.6 fF), a systematic offset above 10 mV. With R shorted and C deleted it
   behaves as the schematic; with R only, 1 mV fails (supply and via resistance, about 40 ohm per strip
   stack). What it needs: mirror-symmetric track allocation for partner nets (or a hand-drawn latch core),
   several vias per strip, and then about half the present wiring on lp/ln and qi/qbi.
5. **PEX: negative capacitor lumps.** Magic's extresist wrote negative lumps (-14 fF on clk, -2.4 fF on the
   DAC's ib_fs) where a long riser runs beside another signal; a negative C behind a wire resistor made
   ngspice stop ("timestep too small"). flows/pex.py now folds each negative card into the positive cards
   between the same net and the same other node (net total kept; set to 0 if they do not cover it,
   i.e. more C), and counts them in the netlist header.
6. **DAC extracted transient with Gear integration** (benches/dac_bench.py, extracted view only): the
   trapezoidal run of the compact layout's netlist stopped with "timestep too small" at a data edge on
   ib_fs (the resonator's extracted transients use Gear for the same reason).

## Fast cells after layout, fourth session: symmetric tracks, via pairs, DAC bias (issue 4)

All figures measured in this session (short bench form, Magic RC extraction unless stated).

1. **Assembler options (opt-in, all in `layout/assemble.py`; the default path is unchanged: the resonator,
   the three trim DACs and the default adder, subtractor and chain layouts generated with and without the
   change XOR to 0 shapes).**
   - `sym_tracks`: mirror-symmetric Metal3 track allocation. Self-symmetric nets get spans symmetric about
     the axis; a partner pair whose spans do not overlap shares one slot; a *crossing* pair (both nets cross
     the axis: lp/ln, qi/qbi, lpb/lnb in the quantizer) takes two adjacent slots between full-width vss
     shield tracks (tapped at the vss risers), so each net of a pair sees the other and a grounded track.
     The right riser columns are the mirror images of the left ones, and a partner pin's riser goes on the
     side where its devices are. `track_side` puts a net below (analog) or above (clocks, digital) the pairs.
     Measured (quantizer, C-only PEX, per-net totals): lp/ln 25.29/24.90 fF before, 22.72/22.60 after;
     tl-lp/tl-ln coupling 3.44/1.91 fF before, 2.03/2.03 after; inp/inn 15.31/16.40 before, 14.06/14.07 after.
   - `short_risers`: a pin riser climbs only to its net's highest track (the pin stays at the bottom edge,
     as the floorplan requires); supplies keep full height.
   - `n_via` (here 2): a horizontal pair of vias per level in every device terminal stack
     (`primitives.via_stack(n=)`, `mos.draw_mos(n_via=)`). Magic's resistance is 9 ohm per via, 17 ohm per
     diffusion contact (kit extract tech).
2. **Quantizer.** The track symmetry alone did not make 1 mV resolve: the extracted staircase offset was
   already small (0.75 mV before, 0.25 mV after), and the failing 1 mV decisions were a memory effect, the
   previous decision biasing the next. Found by probes and by editing the extracted netlist:
   (a) the SR-latch pull-down driver on each latch node has a state-dependent gate load (its drain is high or
   low with the stored bit); 2 um x 2 drivers left 0.3 mV failing in the schematic, 1 um x 1 resolves 0.3 mV
   (schematic tt); (b) the input hold capacitors (2 x 2/0.5 um x 4) slowed the 2.5 kOhm input's recovery
   from the kickback, so the residue reached the next decision; 2 fingers resolve 1 mV at tt after extraction,
   4 do not; (c) the SR latch and output-inverter nodes' wiring: deleting their wiring C alone made 1 mV
   resolve at extracted ss; the keeper and output inverter are now named so that every device on qbi (qi)
   sits on one side of the axis, with heavier net weights for the latch and SR nodes; (d) an output
   inverter's drain stub crossed the input track (0.096 fF from q to inp): after a late decision at ss the
   input still carried 1-2 mV of it at the next decision; with the inputs outermost in the row order it is
   gone (0.2 mV), though 1 mV at extracted ss still fails.
   Flow run (build/quantizer/report.json): layout 89.4 x 26.9 um, DRC 0, LVS match, PEX 68 fingers, 329 fF.
   | view, corner | smallest resolved | clock-to-Q 10 mV | power | kickback diff. |
   |---|---|---|---|---|
   | schematic tt / ss / ff | 0.3 / 0.3 / 1 mV | 213 / 266 / 170 ps | 0.275 / 0.287 / 0.276 mW | 5.4 / 5.3 / 3.8 mV |
   | extracted tt / ss / ff | 1 / 10 / 1 mV | 410 / 498 / 332 ps | 0.455 / 0.442 / 0.466 mW | 3.2 / 4.0 / 2.7 mV |
   MC offset sigma (schematic tt, 20 seeds): 5.56 mV (limit 5: FAIL, as before). Still failing: 1 mV at
   extracted ss, clock-to-Q at extracted ss (498 ps), metastability (P >= 0.0015, a lower bound).
   At extracted ss the failing decisions are all -1 inputs decided +1 after a +1 decision (the same with the
   pattern negated), while the rising staircase trips at +0.125 mV: a decision-dependent bias of about
   0.8 mV in fast operation. Mirrored substrate/well tie columns (ties on both sides) did not change it.
   With the extracted cell's ports swapped (inp<->inn, q<->qb) the sticky output swaps too, so the bias
   belongs to one physical side of the layout; balancing the RC netlist's remaining lp/ln (13.59/13.49 fF) and
   lpb/lnb (7.59/7.51 fF) difference with added caps did not change it. Not found this session.
   Diagnosis of extracted ss: with a 10 ohm source instead of 2.5 kOhm it resolves 1 mV (t_cq 633 ps), so the
   input's kickback residue behind the chain's output resistance sets it. Tried without gain (extracted):
   wider input pair (6 or 8 fingers), stronger keeper, 6-finger latch NMOS, 1 or 6 hold fingers, via pairs
   (n_via 2: 413 ps at tt, cell 13 % wider), cross-coupled kickback-neutralisation capacitors (4 more devices,
   117 um wide: 444 ps, 1 mV failed at tt), a narrower latch reset device (0.6 um: 10 mV failed at ss).
   Extracted delay split (tt, 10 mV, ps after clk): dip/din 50 % 175-186 (schematic 104-109), latch node
   0.6 V at 165-171 (94), qi/qbi 297-333 (158-171), q/qb 382-416 (198-213). Sensitivities (extracted tt
   t_cq 415 ps, one change each): wiring C of lpb/lnb/qi/qbi deleted 339 ps, of lp/ln/tl 385, of q/qb 396,
   of dip/din/ts 405; all R / 1000 365, supply R / 1000 394, analog-net R / 1000 397.
3. **PEX finding (flows/pex.py, shared file; not changed).** On the same quantizer GDS, the C-only Magic
   extraction gives lp 23.1, qi 22.1, ts 19.9 fF; the RC extraction (extresist) gives lp 13.5, qi 11.9,
   ts 7.7 fF and has no signal-to-signal coupling on these nets (e.g. lp-ln 4.7 fF in C-only, none in RC;
   their caps go to vss). The extracted quantizer with full C and no R: tt t_cq 443 ps (RC: 407), 1 mV still
   resolved. So the RC view is optimistic on internal nodes; the owner of pex.py should look at how the
   coupling capacitors of extresist-split nets are written.
4. **DAC.** Layout: switch core, cascodes and tails in band 0 (cs, cd, t1, t2 inside one band: t1/t2 had
   90-100 fF through the edge risers), reference and bias in band 1, outputs' risers innermost with the
   supplies between them and d/db (d's riser beside outn coupled 12.8 fF), sym_tracks, short risers, via
   pairs. Bias: cascodes 1.4 um per finger (was 0.7) and the cascode-bias diode NBC 0.3/0.85 um (was 0.5/2.2):
   the long NBC's Vgs did not track the short-channel reference over the corners and left the reference
   cascode NRC at -11 mV saturation margin at ff; the reference branch's two margins cannot both reach 30 mV
   at ff by moving vbc alone (their sum was about 35-40 mV there), so the cascodes' overdrive had to drop.
   Schematic smallest margin now 36.6 / 44.9 / 30.4 mV (tt/ss/ff, PASS), settling 197 / 204 / 190 ps (was
   169-183: the wider cascodes load cs). Extracted (tt/ss/ff): Zout 12.7 / 12.8 / 12.7 kOhm (was 6.5, PASS),
   settling 462 / 483 / 438 ps (was not settled, FAIL), glitch area 3.39 / 3.85 / 3.00 pV*s (was 8.2, FAIL),
   full-scale error -3.3 / -4.2 / -2.3 % (via pairs; single vias -5.1 %), k0 +1.7 %. Layout 119.6 x 48.7 um,
   DRC 0, LVS match. Extracted probe at tt: the switch gates cross about 100 ps after the data edge (d rises
   through the bench's 1 kOhm into about 40 fF) at about 0.8 V, the common node cs dips by about 100 mV and
   recovers over about 200 ps, and the output overshoots by about 12 mV 200 ps after the edge. Tried without
   gain: two driver stages (540 ps), a stronger skew (6/1 fingers: 484 ps, glitch 2.91), net weights on the
   outputs (478 ps). Even with ideal switching, 250 ohm x (50 fF load + about 35 fF own output C) needs
   6.9 tau = 147 ps after the switching ends.
5. **Adder: compact layout now DRC clean.** The compact mode with sym_tracks, short risers and via pairs:
   DRC 0, LVS match, 185.8 x 131.7 um (default 178.8 x 173.0). Extracted tt/ss/ff: weight error 4.0 / 3.8 /
   4.3 % (PASS; with single vias the compact layout gave 11-13 %: the tails' source stacks), bandwidth 2.39 /
   2.31 / 2.54 GHz (default layout 1.12 / 1.08 / 1.19; limit 3: FAIL), settling 352 / 364 / 334 ps (default
   698 / 724 / 660; limit 208: FAIL). The 32 Cnt.b errors of the previous session did not reappear with the
   present adder parameters.
6. **Subtractor and comparator chain rebenched on their compact layouts (with sym_tracks, short risers, via
   pairs).** Subtractor extracted tt/ss/ff: gain 0.551 / 0.552 / 0.568, bandwidth 0.66 / 0.66 / 0.67 GHz
   (limit 1: FAIL; 0.62 before the options), delay 296 / 297 / 293 ps (FAIL), DAC-equivalent full scale
   126 / 126 / 122 mVpp (FAIL, 80..120), noise 24.4 / 24.3 / 23.7 uVrms (FAIL), headroom 128 / 43 / 176 mV
   (FAIL at ss); DRC 0, LVS match, 115.4 x 69.0 um. Chain extracted tt/ss/ff: gain 9.44 / 9.23 / 9.18
   (FAIL, >= 10), bandwidth 287 / 189 / 337 MHz (FAIL at tt/ss, 269 / 180 / 314 before the options), 50 %
   delay 611 / 838 / 536 ps; loop delay with the extracted quantizer 1.02 / 1.34 / 0.87 ns (limit
   1.033..1.2: FAIL at every corner, tt just below). DRC 0, LVS match, 117.2 x 23.5 um.

## Quantizer and comparator chain, fifth session (issue 4)

All figures measured in this session (short bench form; extracted = Magic RC; "estimate" = the schematic
with an estimated wiring load of 12 fF per stage node, 26 fF per output, 30 fF per tail node and 13 fF per
input, taken from the fourth session's chain extraction: stage nodes 10-12 fF, outputs 26 fF, tails
30-37 fF).

1. **Why the old chain failed over corners.** Its stages 2 and 3 took their PMOS inputs at the previous
   stage's diode-load output (0.58-0.65 V), so the tails had almost no Vds. Schematic .op, stage-2 tail
   (100 uA nominal): 59 / 24 / 84 uA at tt / ss / ff with Vds 95 / 33 / 176 mV; stage 3 (200 uA): 148 / 132 /
   173 uA, Vds 134 / 113 / 189 mV. The bandwidth and delay followed the starved tails (old chain with the
   wiring estimate: 337 / 225 / 391 MHz, 50 % delay 528 / 721 / 467 ps; extracted 287 / 189 / 337 MHz,
   611 / 838 / 536 ps).
2. **New chain: NMOS triode loads on a replica bias** (`cells/comparator_chain.py`). Stages 1-3: PMOS pair
   2 um x 4 (L 0.13), tail 4 x 2/0.5 um (50 uA), NMOS loads 1.0/0.68 um in triode with their gate at `nb`,
   the drain-gate node of the replica diode NB0 (the same 1.0/0.68 um finger) fed with 50 uA by PBN from the
   `ib` mirror. The load's resistance 1/(beta (Vov - Vds)) follows 1/sqrt(beta I_ref), the pair's gm in
   moderate inversion hardly moves, so gain and pole stay put over the corners; the triode output common
   mode (about 0.2 V) leaves the next tail 0.4-0.5 V. Stage 4: PMOS pair 2 um x 8, tail 8 fingers (100 uA),
   NMOS diode loads 2 x 1/0.33 um: output common mode one NMOS Vgs for the quantizer's NMOS input, about
   2 kOhm per side against its kickback. Pins unchanged; no resistor or capacitor in the cell. The
   `ib` reference (PB0) and bias current are unchanged (50 uA), so the modulator's bias cell needs nothing.
   Alternatives measured on the estimate and not kept: diode loads with an NMOS sink in parallel (the diode
   carrying 10 uA): gain 9.7 / 13.0 / 8.5, bandwidth 315 / 250 / 339 MHz, delay 603 / 737 / 565 ps (the diode
   current is the difference of two mirrored currents and moved with the tail headroom); three stages (two
   triode + diode, load L 0.7): gain 9.9 / 10.1 / 9.6, bandwidth 305 MHz at every corner, delay 608 / 605 /
   607 ps (flat, but not enough gain-bandwidth); a replica at a quarter or half of the current did not hold
   the loads' operating point (4x longer finger: gain 115-223; a 0.5 um narrow finger: 15.6-22.9, both
   moving 10-30 % over the corners): the replica is the loads' own finger.
   A replica of two stacked diodes (more load overdrive at ss, meant to make the chain faster at ss) was
   still slower at ss (gain 4.5 / 5.6 / 3.8, delay 560 / 583 / 546 ps): the mobility term wins; not kept.
3. **Chain flow run** (build/comparator_chain/report.json): schematic tt / ss / ff gain 11.70 / 12.74 /
   10.76, bandwidth 465 / 462 / 468 MHz, 50 % delay 464 / 465 / 462 ps; extracted gain 11.37 / 12.35 / 10.47
   (PASS), bandwidth 317 / 313 / 320 MHz (PASS), 50 % delay 709 / 715 / 702 ps, power 0.470 / 0.462 / 0.476 mW
   (PASS), output common mode 0.557 / 0.612 / 0.503 V, output resistance 2.06 / 2.13 / 2.00 kOhm per side.
   Layout 115.2 x 26.5 um (compact mode, sym_tracks, short risers, via pairs as before), DRC 0, LVS match,
   PEX 79 devices, 714 C (408 fF), 1600 R. (The flow runs of this session used at most two ngspice jobs at
   a time on the shared machine, so the datasheets' run times are longer than before.) A first run with load L 0.65 um gave gain 10.81 / 11.74 / 9.95
   (ff FAIL), bandwidth 323 / 319 / 327 MHz, delay 698 / 704 / 691 ps; 0.68 um keeps 4.7 % gain margin at ff.
4. **Loop delay: the quantizer's spread is the window.** loop_delay extracted 1.119 / 1.214 / 1.034 ns
   (FAIL at ss by 14 ps) with the unchanged extracted quantizer (clock-to-Q 410 / 498 / 332 ps). The
   quantizer's ss-ff spread (166 ps) equals the window (1.033..1.200 ns, 167 ps): with a corner-flat chain
   both limits hold only for a chain delay of 701-702 ps at every corner, so the row cannot pass until the
   quantizer's clock-to-Q is faster at ss (its own q_clk_to_q row fails there too). With the chain's
   own output common mode (0.554 / 0.610 / 0.500 V schematic) instead of the bench's fixed 0.57 V, the
   extracted quantizer measured 414 / 484 / 358 ps (spread 126 ps): the diode load's common mode tracks the
   quantizer's NMOS threshold. The row keeps its definition (quantizer at 0.57 V); this is only a pointer
   for the modulator-level check. A clock-synchronous output (q retimed at the falling clock edge) would
   make the delay corner-flat but puts clock-to-Q above T/2 = 417 ps (the q_clk_to_q row): not done.
5. **Quantizer: unchanged** (flow run this session, build/quantizer/report.json, same figures as the fourth
   session): schematic resolve 0.3 / 0.3 / 1 mV, clock-to-Q 213 / 266 / 170 ps; extracted 1 / 10 / 1 mV,
   410 / 498 / 332 ps, power 0.455 / 0.442 / 0.466 mW, kickback 3.2 / 4.0 / 2.7 mV; metastability P 1.6e-6 /
   4.3e-4 / >= 1.5e-3 (schematic), >= 1.5e-3 / 5e-3 / 1.5e-3 (extracted, lower bounds); MC sigma 5.56 mV over
   13 of 20 seeds; DRC 0, LVS match, 89.4 x 26.9 um. Tried this session (extracted, clock-to-Q at 10 mV
   tt / ss / ff), none kept:
   - extracted ss probe of the present cell (10 mV): dip/din fall from 1.27 V to 0.6 V in about 300 ps while
     lp/ln rise together to 0.25 V against the MR switches; lp reaches 0.6 V at about 225 ps, then lpb
     (about 320 ps), qi (405 ps), q (465 ps), qb (490 ps): three gates of 85-95 ps each after the decision.
   - outputs driven directly (q: PMOS pull-up 2 x 2 um gated by lpb, NMOS pull-down 1 um gated by ln; qb the
     mirror; no qi/qbi, no output inverters): 368 / 442 / 299 ps, 0.432 mW at tt, but 1 mV failed at ss (2 of
     7 right) and ff (6 of 7); with the outputs light in the row order: 403 ps, 10 mV failed at ss, 328 ps.
   - the same with a second buffer (lp and ln drive only an inverter each): 414 / 511 / 337 ps, 1 mV failed
     at every corner (421 / 522 / 344 with light outputs); the output stubs moved beside the inputs
     (q-inn, qb-inp 0.023-0.039 fF in these variants against 0.0016 fF in the present cell).
   - larger input stage (in_nf 6, tail_nf 8): 411 / 498 / 334 ps; input common mode 0.68 V: 404 / 493 /
     326 ps: stage 1 does not set the clock-to-Q. SR drivers 1.5 / 3 um: 392 / 473 / 317 ps, 1 mV failed at ss.
   - offset (schematic tt, seeds 1..20): the present 5.56 mV leaves out 7 seeds beyond +-12 mV. Input pair
     2x alone (in_nf 8, L 0.16, hold caps removed): 8.1 mV, 10 seeds outside. Latch larger (rst_nf 2 -> 6,
     xn_nf 4 -> 8): 6.93 mV with all 20 inside; + in_nf 8: 5.88; rst_nf 8, xn_nf 8, xp_nf 6, in_nf 12: 5.35;
     in_nf 20: 5.00. Split by switching mismatch off per device (mm_ok=0) on the 5.35 mV
     variant: input pair alone 4.15 mV, latch (MT, M2, M3, MR) alone 3.67 mV, SR latch and inverters none;
     with a 10 ohm source 5.11 mV (not kickback times hold-cap mismatch). After layout the 5.35 mV variant
     (and in_nf 16) took 0.68-0.82 mW and failed 10 mV at ss and 1 mV at tt/ss/ff: sizing for offset is not
     compatible with the post-layout speed; the row needs offset storage or a trim.
   - device scaling on the extracted netlist (instance multiplier m, wiring kept; ss, 10 mV, 498 ps as
     extracted): latch tail MT2 x1.5 487 ps, x0.7 514; input pair and its tail x1.5 496 (1 mV still fails);
     cross pairs M2, M3 x1.5 515, M3 x2 541, M3 x2 with M2 x0.7 567; latch (MT2, M2, M3, MR) x1.5 504 ps at
     0.558 mW; output path (lpb/lnb buffers, SR drivers, output inverters) x2 466 ps (tt 383) at 0.486 mW; latch
     and output path x2 477 ps at 0.739 mW; MR x0.5 failed 10 mV (3 of 7) at 0.278 mW: the MR switches carry the
     latch tail's current during the common-mode phase, most of the cell's power. With the input common mode
     at 0.68 V (ss) dip/din reach 0.6 V at about 125 ps instead of 300 ps, yet lp - ln grows from 0.17 to
     0.95 V only between 200 and 320 ps (e-folding about 65 ps; schematic tau 30.8 ps): after layout the
     latch's regeneration, not stage 1, sets the ss clock-to-Q. In the direct-drive variant at extracted ss
     and 1 mV, lp - ln reaches 0.3 V at 321-407 ps with the right sign, and the latch resets at T/2 before the
     outputs flip (the failing decisions keep the previous output).
6. **What is left.** Quantizer: extracted ss clock-to-Q (498 ps, limit 417) and 1 mV at ss, metastability
   (needs 1 and 0.3 mV resolved at every corner for the tau fit, and clock-to-Q at 0.3 mV below about
   400 ps), offset (sigma 5.56 mV over the 13 seeds inside +-12 mV; 7 seeds lie outside, so the spread is
   larger than the printed figure). Their common
   root is the latch's regeneration after layout (e-folding about 65 ps at ss against 31 ps in the
   schematic; resizing its devices does not help, so its node capacitance must drop: a hand-placed latch
   core with the lp/ln wiring of a few um) and the output path (three gates of 85-95 ps at ss after the
   decision; the direct-drive output saved 56 ps at ss but failed 1 mV in the assembler's layouts).
   loop_delay follows once the quantizer's ss clock-to-Q drops: the chain's delay is flat to +-7 ps over
   the corners and can be re-centred with the load length (tri_l_um).

**Fifth session, second pass (hand-placed layout).** All figures measured in this session (short form, extracted = Magic RC).

7. **Hand-placed quantizer layout (fifth session, second pass, `cells/quantizer_layout.py`, now the default;
   `quantizer.HAND_LAYOUT = False` draws the assembler's compact layout as before).** Two mirror-symmetric
   bands: band 1 = NMOS row (M3, MR, M1, MT1 halves, hold caps; gate side up) / channel 1 / PMOS row (M2,
   MT2 halves, precharge; gate side down); band 2 = PMOS row (BP, DP, KP, JO) / channel 2 / NMOS row (BN,
   DN, KN, IO); the latch pairs innermost, partners mirrored about the axis, MT1/MT2 as two strips of half
   the fingers (parallel devices, LVS adds them). Every device is a `draw_mos` strip; its access columns sit
   on the assembler's NMOS / PMOS half-pitch grids, so the stubs of the two rows facing a channel never meet.
   Sources on the row's supply (and the hold caps' drains) join the tap ring on Metal1, so no supply track.
   Hand-ordered channel slots: tracks span only their net's terminals; crossing pairs (lp/ln in channel 1,
   lpb/lnb and qi/qbi in channel 2) on adjacent slots between vss shields tapped at the vss columns; the
   inputs' slot has a shield above it. lp/ln reach band 2 on one straight Metal4 line (the M2 drain column
   and the BP gate column are put on one x). Pins: Metal5 columns left / right of the rows, pin shapes at the
   bottom edge (inputs innermost, outputs outermost); vdd, vss, clk and clkb have a column on both sides.
   Rows aligned at their gate side (short stubs for the narrower devices). No shared code changed.
   Measured on the way (extracted = Magic RC, ss, 10 mV, quick bench = quantizer_flow.bench_for, not the flow):
   - first hand layout, original sizes: PEX 191 fF in all (assembler 329); lp/ln 10.1, lpb 4.3, qi/qbi 10.1,
     q/qb 9.9, clk 18.7 fF (assembler 13.6, 7.6, 12.2, 22.8, 64.9); t_cq 461 ps (tt 373), 1 mV failed (3 of
     7). Probe: +10 mV decisions (lp wins at 183 ps) 50 ps faster than -10 mV ones (ln at 213 ps): the clk
     column sat on the left only, its track ran beside the inp track's extension to the inp column, so
     clk-inp was 0.55 fF against clk-inn 0.26 fF (a differential kick at every clock edge).
   - clk / clkb columns on both sides, a shield above the input slot, tighter strip packing: clk-inp =
     clk-inn = 0.33 fF, decisions symmetric (lp / ln at 195 / 193 ps), t_cq 446 ps, 1 mV resolved (7 of 7,
     568 ps). Delay split (ss, 10 mV, ps after clk): lp 195, lpb 291, qi 357, qb 450 (the 3-gate path lp ->
     lpb -> qi -> qb of each decision ends the clock-to-Q; the other output follows lp -> qbi -> q at 408).
   - gate-side row alignment and the channel slots ordered by terminal side: lp 10.0, qi/qbi 8.2 fF.
   - sizing (t_cq at ss, 10 mV). On the symmetric layout before the row alignment (446 ps with the original
     sizes): output inverters NMOS x1.5 / PMOS x0.5 448, NMOS x2 / PMOS x0.5 458 (the q rise through the
     smaller PMOS then comes last); buffer PMOS BP 1 um (was 2 = sr_p_w_um; new parameter buf_p_w_um: lower
     trip point, less lp and lpb load) 436. On the aligned layout: BP 1 um 428; + output NMOS 3 fingers 421;
     BP 1 um + SR drivers 2 fingers 413; all three 404 (1 mV at ss: 525 ps, 7 of 7): kept. Not kept: BP
     0.6 um with the other two 400 (1 mV 526 ps; 4 ps for a weaker lpb reset); SR drivers 3 fingers 413.
8. **Flow runs with the hand layout and the new sizes** (build/quantizer/report.json, then
   build/comparator_chain/report.json; short form, run through a wrapper that held the flows to 3 ngspice
   jobs at a time, so the datasheets' run times are long). Quantizer: layout 53.2 x 36.7 um (assembler
   89.4 x 26.9), DRC 0, LVS match, PEX 74 devices, 548 C (196.5 fF, assembler 329 fF), 972 R.
   | view, corner | smallest resolved | clock-to-Q 10 mV | 1 mV | power | kickback diff. |
   |---|---|---|---|---|---|
   | schematic tt / ss / ff | 1 / 0.3 / 1 mV | 194 / 243 / 155 ps | 243 / 313 / 186 ps | 0.283 / 0.295 / 0.284 mW | 5.4 / 5.3 / 4.4 mV |
   | extracted tt / ss / ff | 1 / 1 / 1 mV | 325 / 404 / 261 ps | 411 / 525 / 320 ps | 0.404 / 0.403 / 0.408 mW | 3.7 / 4.9 / 2.7 mV |
   q_resolve, q_clk_to_q, q_kickback and q_power now pass in both views at every corner. Still failing:
   q_metastability (0.3 mV not resolved in the extracted view at any corner, nor in the schematic at tt / ff:
   P >= 1.5e-3 as a lower bound; schematic ss 8.4e-5 with tau 25.3 ps; the schematic tt had resolved 0.3 mV
   with the previous sizes, the 2-finger SR pull-down driver on lp/ln is the likely cause, as the fourth
   session found for 2 um drivers) and q_offset (MC sigma 5.66 mV over the 13 of 20 seeds inside +-12 mV;
   the architecture is unchanged, see item 5: it needs offset storage or a trim). With the extracted ss 1 mV
   decision at 525 ps, a tau-fitted P below 1e-3 would need clock-to-Q at 0.3 mV well below T/2 = 417 ps,
   which this latch plus a 3-gate output path does not reach at ss: the row measures to q, so the SR latch
   and output delay (about 200 ps at ss) count against T/2.
9. **loop_delay with the new extracted quantizer** (chain unchanged, tri_l_um 0.68): extracted 1.034 /
   1.119 / 0.964 ns at tt / ss / ff (limit 1.033..1.200: ss now passes, tt at the edge, ff fails by 69 ps);
   chain 50 % delay 709 / 715 / 702 ps, bandwidth 317 / 313 / 320 MHz, gain 11.37 / 12.35 / 10.47 (rows
   pass). The quantizer's spread (ss - ff 143 ps) fits the 167 ps window, but both limits then need a chain
   delay of 772..796 ps (1.033 ns - 261 ps at ff, 1.200 ns - 404 ps at ss): 60-90 ps more than now. The chain
   cannot give that through tri_l_um: in the fifth session 0.65 -> 0.68 um added 11 ps and cost 6 MHz, so
   +70 ps would leave the bandwidth near 275 MHz (row >= 300 MHz). Not re-centred this session. Options for
   the lead: a chain with more delay at the same bandwidth (one stage more at a higher per-stage bandwidth
   gives about 11 % more delay at equal cascade bandwidth, but about 25 % more power against 0.47 of
   0.5 mW), or a quantizer whose clock-to-Q is flatter over the corners.
10. **Checks.** tests/test_modulator.py (builds the top level, top LVS and the planted top-level layout faults
   with this quantizer layout): 25 passed (410 s), with the final sizes. tests/test_quantizer.py and
   tests/test_comparator_chain.py (planted fault: latch without cross-coupling fails the resolve check, the
   good latch passes): 11 passed (2076 s on the loaded shared machine with at most 3 ngspice jobs).
11. **What is left.** Quantizer: metastability and offset (item 8); loop_delay at ff (item 9). Layout: the
   latch nodes still carry about 10 fF of wiring (device-local gate bars, drain straps and via stacks are
   about half of it, the Metal4 stubs across the 11-slot channel most of the rest); a shorter channel
   (fewer shields) or stacking the SR latch beside the latch would cut it further.

## DAC, subtractor and adder, fifth session (issue 4)

All figures measured in this session (short bench form, Magic RC extraction, tt/ss/ff unless stated).

1. **Subtractor redesigned for the extracted view** (`cells/subtractor.py`, datasheet `docs/subtractor/`).
   The previous cell's summing nodes carried about 1 pF after layout (PMOS diode loads 192 um, a cross-coupled
   pair, 320 um followers): 0.66 GHz, 296 ps. Now: NMOS pair (4 um x 26, L 0.13, 250 uA each, near weak
   inversion), PMOS *triode* load resistors (gate on vss, 2.05 um x 13, L 0.3, about 270 ohm) from a common
   node, one more triode PMOS (RC) from vdd to that node for about 70 mV of common-mode drop (its noise is
   common mode), and small NMOS followers (4 um x 8 in two strips, 600 uA each) into the 400 fF load. A PMOS
   diode load at this current sits 0.55 V below vdd; with the follower's 0.6 V Vgs the output would be near
   0.05 V, so the load had to be a resistor. Layout: designer's bands (pair, followers and resistors in band 0,
   so the summing nodes stay in one band: 65 fF of wiring each instead of 158-178 fF; tail, sinks and bias
   diode in band 1 with 4 um fingers): 83.6 x 36.6 um (was 115.4 x 69.0).

   | row | schematic tt/ss/ff | extracted tt/ss/ff | limit |
   |---|---|---|---|
   | gain at f0 | 0.805 / 0.927 / 0.712 | 0.853 / 0.981 / 0.761 | 0.4..1.2 |
   | DAC full scale | 82.5 / 81.8 / 80.7 mVpp | 92.4 / 91.2 / 90.8 | 80..120 |
   | bandwidth | 2.10 / 2.00 / 2.26 GHz | 1.30 / 1.23 / 1.39 | >= 1 |
   | DAC-path delay | 96 / 101 / 89 ps | 156 / 166 / 146 | <= 167 |
   | input noise | 16.8 / 15.6 / 17.8 uVrms | 18.1 / 16.7 / 19.2 | <= 16 (FAIL) |
   | offset sigma (8 seeds) | 5.5 / 4.9 / 6.0 mV | - | <= 3 (FAIL) |
   | output common mode | 0.431 / 0.368 / 0.498 V | 0.383 / 0.321 / 0.449 | 0.2..0.5 |
   | power | 2.36 / 2.27 / 2.45 mW | 2.20 / 2.12 / 2.28 | <= 2.5 |
   | headroom | 188 / 139 / 221 mV | 151 / 91 / 203 | >= 50 |

   P1dB 179-187 mVpp, HD3 -51 dBc, DRC 0, LVS match.
   - *Headroom row and the triode resistors*: RP, RN and RC are resistors by construction (gate on a rail), so
     their vds - vdsat is not a saturation margin; `subtractor_flow._triode_marked` excludes them like the MOS
     capacitors (schematic by name, extracted by a PMOS finger whose gate net is vss), as the resonator flow
     excludes its designed triode loss device.
   - *Noise* is structural here: per device (tt schematic, uVrms referred to u) each load resistor 7.3, each
     pair device 5.2, each follower 4.0, each sink 3.8. The kit's PSP triode device has about twice the channel
     noise of 4kT/R at its small-signal resistance (idid 10.5 uVrms against a 4kT/R estimate of 5.1; L 0.13,
     0.3 and 0.6 all gave the same), and the pair gm is pinned by the full-scale row (schematic ff at
     80.7 mVpp), so only a larger load resistance (the gain row at ss and the delay row at ss are both at their
     limits) or a quieter resistor lowers it: rppd poly resistors (the netlist writer supports them, the
     assembler does not place resistors yet) are the next step. A folded-cascode variant (PMOS current
     sources, PMOS cascodes, NMOS diode loads at the output) measured 13.9 uVrms but 152 ps delay and
     1.29 GHz in the schematic before layout, so it was not laid out.
   - *Offset*: a delvto-only sensitivity analysis (1 mV on each gate) gives 2.8-3.3 mV, two thirds from the
     followers (16 um instances at L 0.13 with a pre-follower gain of about 1); the kit's 2 nm per-instance
     length mismatch adds (L 0.2 load resistors measured 3.4 mV). 8 seeds scatter: the sizings of this session
     measured 2.2 to 6.0 mV. Larger followers (4 um x 16: 1.9 mV from them) lift the output common mode past
     0.5 V at ff, and more triode common-mode drop widens the gain spread (1.33 at ss).
   - The planted full-scale fault (`tests/test_subtractor.py`) now draws the pair at a quarter of its width:
     near weak inversion half the width moves gm by about 20 % (measured 104.5 mVpp, inside the +-20 %
     window by design); a quarter gives 137 mVpp (caught). The LVS fault (pair + 4 fingers) is unchanged.
2. **Adder** (`cells/adder.py`, datasheet `docs/adder/`). Extracted bandwidth 2.39 / 2.31 / 2.54 ->
   3.95 / 3.83 / 4.18 GHz (PASS), 1 % settling 352 / 364 / 334 -> 220 / 224 / 210 ps (limit 208: FAIL),
   weight error 4.0 / 3.8 / 4.3 -> 2.98 / 2.84 / 3.14 % (PASS; schematic 0.28 / 0.39 / 0.40 %), power
   1.84 / 1.74 / 1.94 mW (schematic; limit 2), headroom 58 mV at ss extracted; DRC 0, LVS match,
   190.2 x 99.0 um (was 185.8 x 131.7).
   - *Bleed*: PMOS current sources (5 x 4 um, L 0.3, about 250 uA each, own diode and ib copy) into the
     summing nodes raise the NMOS diode loads' current and gm without widening them; common mode, so the
     weights do not move. In the modulator the adder is drawn at half width (`adder_scale`), which scales the
     pairs and tails but not the bleed (its power stays about 0.6 mW there).
   - *Bands*: pairs, loads, bleed and the small terms' tails in band 0 (outp/outn had 272 fF of wiring each
     over four bands, about 120 fF now), the A_H1 tail in band 1, the A_H2/A_H3 tails in band 2, the ib
     copies and antenna capacitors in band 3. With the small tails out of band 0 too: 3.7-4.0 GHz and
     204-216 ps, but A_L1's extracted weight error 8.2-8.8 % (cause not found).
   - *Diode loads as strips*: a single 24-finger load strip's via stacks added about 60 ohm to the
     summing-node transresistance (189 ohm extracted, 122 ohm schematic); 28 fingers in strips of 2: 153 ohm.
   - *Finger widths within a mirror must match*: 8 um tail fingers gave A_L2 (one 3.35 um finger) a 1.8 %
     schematic weight error; tails stay at 4 um fingers (strips of 6), pairs at 4 um fingers (strips of 8).
   - Tried, not kept: an NMOS triode across outp/outn (gate on vdd, 3 x 2 um): settling 184 / 216 / 152 ps,
     but its resistance follows the corner (weight error 5.2 % at ff extracted). Settling against power, with
     the ib copies at 1 um fingers (half the bias current) and the per-term diodes halved: bleed 6 fingers
     218 / 224 / 206 ps at 1.71 / 1.57 / 1.84 mW (schematic power), bleed 9 fingers 202 / 208 / 192 ps at
     2.03 / 1.87 / 2.18 mW: the settling row needs about the power the 2 mW row leaves out.
3. **Feedback DAC: settling and glitch still fail after layout; the cell is unchanged** (flow run of this
   session on the committed cell: see `docs/dac/datasheet.md`). Measured findings:
   - *Where the time goes (extracted tt, one variant's RC netlist with wiring C deleted per net, the same NRZ
     edges)*: 429 ps with all C; without the C of d/db 368 ps, of the switch common node cs 382, of the
     switch gates 399, of the outputs 414, of the bias lines 415; with every wiring C deleted (R kept) 260 ps,
     against 197-205 ps in the schematic. No single net is the cause, and the via/contact resistance alone
     costs about 60 ps.
   - *Budget*: the output node alone needs 6.9 tau = 6.9 x 250 ohm x (50 fF + about 38 fF of its own wiring
     and drains) = 152 ps to settle to step/2^10 after the current has switched, and d charges about 35-45 fF
     (riser, track, driver gate) through the bench's 1 kohm: the gates cross 55-90 ps after the data edge in
     the extracted view. 208 ps needs about 10 fF on d and on each output, i.e. a hand-drawn switch core beside
     the pins; the generic assembler's edge risers and mirror-symmetric rows (the driver PMOS always near the
     axis, the data risers at the edges) do not give it.
   - *Probe*: the slow tail is the recovery of cs (tau about 20 ps schematic, 40-50 ps extracted) after the
     dip at the low gate crossing, feeding the on-side output; the off-side output settles with the load's
     own tau.
   - *Tried, not kept (extracted tt unless stated)*: wide fingers for the tails, cascodes and switches (NT
     8 x 6 um, cell 101.6 um wide): 443 ps, 3.34 pV*s, but k0 fell to 0.210: a 2 um-finger ND carried 28 %
     less current per um than a 6 um-finger NT (narrow-width effect; every device of a mirror needs the same
     finger width); with 6.86 um fingers for both, k0 0.287 schematic but 0.314 extracted and the full scale
     +6.3 % (a 6 um reference finger); a first inverter stage (2/2 um) before the skewed one: 471 ps,
     2.50 pV*s (schematic 230 ps); with a strong last stage (24 um PMOS, 6 um NMOS): 469 ps, 2.44 pV*s,
     schematic 249 ps (fails there too). On the schematic with estimated wiring C (a proxy, 381 ps): weak
     cross-coupled inverters on gp/gn, make-before-break cross-coupled NAND drivers and a heavier skew were
     all slower (399-586 ps); removing the cascode (cs = tail drain) left edges unsettled (the tail's Cgd
     kicks the bias line); an ideal 1 ohm data source gave 256 ps. The riser order with ib_fs away from d
     (8.2 fF d-ib_fs coupling in the RC netlist) was only tried together with the two-stage driver.
4. **Tests** (this session, on the committed cells): `pytest tests/test_dac.py tests/test_subtractor.py
   tests/test_adder.py` 37 passed in 103 s; `tests/test_modulator.py` 25 passed in 66 s (8-core machine at
   load 15-17).
5. **Feedback DAC: hand-placed layout** (`cells/dac_layout.py`, `dac.draw_layout` for the one-stage driver; the
   assembler's compact layout stays for driver_stages = 2). Every device is one `draw_mos` strip (via pairs) in
   its own tie ring (ptap; ntap + NWell for the PMOS), neighbouring rings joined by Metal1 bridges, sources on a
   supply strapped into their ring; nets on short Metal3 tracks between the rows and Metal4 verticals from the
   terminal stacks; pins on Metal5 at the bottom edge under their tracks (supplies 2 um wide, as the assembler's
   supply risers, for the top level's TopVia1 drop; signal pins >= 0.5 um apart). A net-tagged check of
   Metal3..5 (`DacLayout.check`) runs before the GDS is written. Floorplan, bottom up: channel with gp/gn
   (one slot, halves), outp, outn, dirp, dirn; the switch row, flipped, `[I2NP] NDSP CDFP CFP NSP | NSN CFN CDFN
   NDSN [I2NN]` (every gp-gated device left of the axis, every gn-gated one right: no gate crossing; the switch
   pair at the axis under the cascode) with the driver PMOS above their NMOS; channel cs/cd/vbc; cascodes
   NTC, NDC; channel ib_fs; tails NT, ND (t1/t2 straight Metal4 verticals) with CDI / CDC beside them; channel
   ib_fs/vbc/pb/nr; the bias row. The planted fault (NT at half its fingers) is drawn by the same code (NDC
   then sits beside NTC and ND over it).
   Flow run (build/dac/report.json, docs/dac/datasheet.md): 60.0 x 35.5 um (2.13e-3 mm2; assembler 119.6 x
   48.7 um), DRC 0, LVS match, PEX 126 fingers, 483 C (170 fF; assembler 538 fF), 2003 R.

   | row | schematic tt/ss/ff | extracted tt/ss/ff (assembler layout) | limit |
   |---|---|---|---|
   | settling | 197 / 204 / 190 ps | 331 / 344 / 318 (462 / 483 / 438) | <= 208 FAIL |
   | glitch area | 1.50 / 1.71 / 1.33 pV*s | 2.50 / 2.81 / 2.25 (3.39 / 3.85 / 3.00) | <= 2.1 FAIL |
   | full-scale error | +0.65 / -0.34 / +1.72 % | +1.64 / +0.65 / +2.77 (-3.3 / -4.2 / -2.3) | +-10 |
   | k0 error | -0.26 / -0.26 / -0.27 % | +0.27 / +0.25 / +0.25 (+1.7) | +-5 |
   | code-dependent area | 0.008 pV*s | 0.006 / 0.004 / 0.014 | <= 0.26 |
   | Zout at 300 MHz | 68.5 / 69.7 / 67.9 kohm | 27.9 / 28.2 / 27.8 (12.7) | >= 10 |
   | power | 0.385 / 0.380 / 0.390 mW | 0.395 / 0.390 / 0.400 | <= 1 |

   - *Wiring per net* (first variant, sum of the PEX netlist's capacitors on the net, coupling included):
     outp 8.4, outn 10.7, dirp 16.4, dirn 12.8, d and db 4.1, gp 5.9, gn 5.2, cs 12.5 (10.7 with the switch
     pair moved to the axis), vbc 10.3, t1 8.7, cd 8.7, ib_fs 29.4 fF; the assembler's outputs had 30-38 fF.
     The first variant (CDI / CDC at the ends of the bias row, 64.4 x 35.1 um) measured 346 ps / 2.52 pV*s
     at extracted tt, 338 ps / 2.51 pV*s with the switch pair at the axis.
   - *What is left (first variant, extracted tt, edited netlists, same bench)*: 346 ps as extracted; every
     wiring C deleted 267 ps; every wiring R shorted 295 ps; both 236 ps, against 197 ps in the schematic
     (gear and trap both 196.8 ps on the schematic, so not the integration method). So even a layout without
     wiring would fail the row; the 39 ps between the schematic and the wire-free extracted devices are not
     explained (junction areas of the switches and cascodes agree with the model's ng formula; v(d) reaches
     0.6 V 1 ps later; the output's 50 % point is 9 ps later). After the current has switched the error is an
     overshoot decaying with the cs recovery: schematic 5.0 mV at 100 ps after a rising edge, 0.92 mV at 150,
     0.10 mV at 200 (tolerance 0.098 mV), about 23 ps per e-fold; wire-free extracted 6.4 / 2.5 / 0.41 mV
     (about 28 ps); as extracted -10.7 / 7.5 / 2.5 mV and 0.6 mV at 250 ps.
   - *Schematic probes for the next step (tt only)*: casc_w_um 0.7 -> 174 ps, but the reference at -7.5 mV
     saturation margin; 1.0 -> 184 ps, 15.9 mV (row 30 mV); sw_nf 8 -> 203 ps; sw_nf 4 -> 194 ps;
     inv2_p_nf 6 -> 210 ps. The cascode's drain capacitance on cs looks like the lever, traded against the headroom row
     (a separate, lower-overdrive reference cascode bias would be needed); not done this session.
   - *PEX finding (flows/pex.py, shared; not changed)*: Magic writes as=0 ps=0 on one terminal of each finger
     of the d = s MOS capacitors (neutralisation CFP/CFN/CDFP/CDFN, decoupling CDI/CDC); the kit's model
     subcircuit (sg13g2_moslv_mod.lib) then recomputes both as and ad from its own formula (as = 0 means "not
     given"), so those fingers get as = ad = w z1 (0.102 p for a 0.3 um finger) instead of the extracted ad:
     about 0.45 pm2 more junction on each output than the schematic's estimate (by hand about 1 fF; not
     simulated separately). Small here, but
     every extracted MOS capacitor is affected; the owner of pex.py should look at it.
   - *Top level*: with the smaller DAC the automatic floorplan gives a 659.2 x 451.0 um tile (fill off) in which
     inp/inn drop straight to the bottom edge and have no channel track; `test_top_routing_has_no_shorts_...`
     (tests/test_modulator.py) now shorts the first labelled pair that has a track (inp/inn, else clk/clkb, else
     q/qb) and still fails when the short is not seen (ep/en carry no label: merged_labels cannot see them).

## Subtractor and adder, fifth session, second pass (issue 4)

All figures measured in this session (short bench form, Magic RC extraction, tt/ss/ff unless stated).

1. **rppd poly resistor primitive** (`layout/rppd.py`, our own drawing from the kit layers; the kit PCell code
   `rppd_code.py` was read for the layer stack and distances only). Straight body: PolyRes (128/0) w x l under
   SalBlock (28/0, 0.2 um beyond the long edges, ending at the short ones), GatPoly heads 0.43 um long with one
   contact column exactly 0.2 um from the SalBlock edge (Rppd.c is min and max), pSD and EXTBlock (111/0) as
   one rectangle 0.18 um beyond the heads. The kit LVS finds the body as PolyRes and EXTBlock and pSD and
   SalBlock (`res_derivations.lvs`), the ports as the touching GatPoly, W on the body/port edge and L along it;
   the CDL reader needs three terminals, so `netlist.lvs_netlist` now writes `R<name> plus minus bulk rppd`.
   Magic's cifin builds its `pres` layer from the same layers and writes `X.. a b bulk rppd l= w=`.
   Single resistor (4 x 4 um): DRC 0 (full deck, no density), LVS match; with the schematic's l = 4.2 um the
   LVS fails (W/L compared). The layer table (`kit/layers.py`) has SalBlock, EXTBlock and PolyRes, checked
   against the kit .lyp. The assembler places an `rppd` device in a PMOS row (over its NWell; its bulk must be
   the well net), access `d` = plus, `s` = minus (opt-in by device kind: cells without resistors are unchanged).
   Magic's extraction adds about 15 ohm per end (contacts and head) on top of the kit model's own head
   resistance: the extracted resistor is a few % high (the extracted gain is about 5 % above the schematic).
2. **Bench corners**: `flows/spice.Corner` pairs the rppd corner with the MOS corner (ss with res_wcs, ff with
   res_bcs, like the MIM pairing) and the mismatch runs use `res_<corner>_mismatch`. Measured rppd mismatch
   (40 seeds, 4 x 4 um pair): 0.36 % per resistor, 0.57 % between two (0.28 % at 8 x 8 um). No other cell has
   rppd, so their decks change only in the library line.
3. **Subtractor**: loads rppd 4 x 3.4 um; pair 8 um x 18, L 0.25 (was 4 um x 26, L 0.13), tail 400 uA; followers
   8 um x 8, L 0.13, in four strips of 2 fingers per side; RC 1.9 um x 4; band 1 at 8 um fingers (half the
   current density: the sinks' vdsat at ss extracted had left 26 mV of headroom); outp/outn on double tracks
   (`layout_circuit(track_weight=)`, new opt-in option: a net's track slots, riser width and riser tap vias).
   DRC 0, LVS match, 96.8 x 46.8 um (was 83.6 x 36.6).

   | row | schematic tt/ss/ff | extracted tt/ss/ff | limit |
   |---|---|---|---|
   | gain at f0 | 0.854 / 0.915 / 0.809 | 0.912 / 0.964 / 0.878 | 0.4..1.2 |
   | DAC full scale | 87.7 / 89.7 / 84.4 mVpp | 99.6 / 101.4 / 96.3 | 80..120 |
   | bandwidth | 2.29 / 2.17 / 2.47 GHz | 1.32 / 1.26 / 1.40 | >= 1 |
   | DAC-path delay | 91.9 / 96.9 / 85.6 ps | 157.0 / 164.1 / 148.5 | <= 167 |
   | input noise | 13.8 / 13.4 / 13.9 uVrms | 15.0 / 14.7 / 15.1 | <= 16 |
   | offset sigma (8 seeds) | 1.90 / 1.89 / 1.88 mV | - | <= 3 |
   | output common mode | 0.413 / 0.333 / 0.494 V | 0.372 / 0.292 / 0.451 | 0.2..0.5 |
   | power | 2.32 / 2.20 / 2.45 mW | 2.13 / 2.02 / 2.24 | <= 2.5 |
   | headroom | 224 / 170 / 179 mV | 179 / 103 / 178 | >= 50 |

   P1dB 164-168 mVpp, HD3 -49.6..-49.9 dBc (schematic). Every row passes; margins: delay 3 ps at ss
   extracted, noise 0.9 uVrms at ff extracted, common mode 6 mV at ff schematic.
   - *Offset*: 8 seeds scatter widely. With 100 seeds (schematic tt) the committed cell measures 2.28 mV;
     pair 8 um x 16: 2.73 mV, x 20: 1.92 mV; strips of 4 instead of 8 did not change x 16 (2.78 mV). The
     first pass's devices with rppd loads measured 3.48 mV over 48 seeds (5.45 mV over the row's 8).
   - *Steps, each a flow run*: rppd 4 x 4 with the pair 4 um x 40 L 0.25 and followers 4 um x 12 L 0.26 (121.6 um
     wide): delay 186 / 196 / 176 ps, headroom 26 mV at ss extracted; 8 um fingers: 81.6 x 45.6 um, delay
     186 / 196 / 176; outp/outn double tracks 180 / 190 / 169; followers in strips of 2 (L 0.2) 175 / 185 / 165;
     followers at L 0.13 173 / 181 / 163; rppd 3.6 um and pair x 16 154.5 / 161.5 / 146.1 (offset 2.73 mV over
     100 seeds); pair x 18 with rppd 3.6 um 160.2 / 167.6 / 151.4 (FAIL by 0.6 ps); rppd 3.4 um: committed.
   - *Where the extracted delay comes from* (RC netlist of the 81.6 um variant, tt, one change each): 186 ps as
     extracted; all R shorted 142; all wiring C removed 157; dacp/dacn C removed 166; outp/outn C removed 177;
     outp/outn R shorted 168; dacp/dacn R shorted 177; vdd/vss R shorted 175-185. Pin-to-terminal resistance on
     outp was about 40 ohm (a 27 ohm stack segment per strip pair, 10 ohm per finger terminal).
4. **Adder: not fixed; the cell is unchanged** (flow run on the committed cell: 220 / 224 / 210 ps). Measured
   (extracted tt, `AdderBench.step` on edited RC netlists): every wiring C removed 126 ps, only the outp/outn
   wiring C (148 fF per node) removed 120 ps, the ten largest internal nets' C removed 222 ps, h1p/h1n wiring C
   removed 216 ps, every R shorted 188 ps: the summing nodes' wiring is the whole excess. Tried, not kept:
   pair fingers 8 um with the diode loads as 14 single-finger 4 um strips (172.2 x 101.0 um): settling 218 / 224
   / 208 ps, weight error 8.2-8.5 % extracted (FAIL; schematic 0.26-0.62 %). The bleed is unchanged, so
   `adder_scale` was not touched (it still does not scale the bleed). What it needs: less outp/outn wiring
   (the pairs are spread over a 186 um row) or a lower summing-node impedance within the 2 mW budget.
5. **Tests** (this session): `pytest tests/test_subtractor.py tests/test_adder.py` 21 passed in 73 s (the
   planted faults: pair mis-size -> LVS, full-scale fault, adder weight mis-size); `tests/test_subtractor.py`
   with a new planted fault (the rppd load RP drawn 0.2 um longer: LVS fails and names device RP) 11 passed in
   22 s. `tests/test_modulator.py`: 38 passed, 1 FAILED: `test_top_routing_has_no_shorts_and_the_check_sees_one`
   (the same test passes on the branch's starting commit 43492ab). With the new subtractor (96.8 x 46.8 um) the
   floorplan places it in the bottom row (instance SUB at y 11.7 um; its row in the starting commit was not
   checked), so the top pins inp/inn (one connection each) go straight through the
   bottom edge and have no channel track; `top_faults.short_pair` then falls back to fbp/fbn, internal nets
   without labels, which `merged_labels` cannot see. The top-level LVS test with its planted faults passes.
   Needs a floorplan decision (keep the subtractor out of the bottom row, or a short fault on the inp/inn
   bottom-edge stubs); not changed here. Other layouts unchanged: the adder and DAC layouts generated with the
   branch's starting commit and with this one XOR to 0 shapes.

## Whole modulator (issue 6): top level, floorplan, sign-off

Generator: `cells/modulator.py` (hierarchical netlist of our cells, X instances; LVS netlist hierarchical too),
`layout/floorplan.py` (placement of the cells' own GDS as instances, routing, rails, decoupling, guard ring,
antenna diodes, fill), `benches/modulator_flow.py` / `modulator_bench.py` (chain and transients),
`layout/top_faults.py` (planted faults). Every leaf is rebuilt from its generator in each run (the trim DACs
through their own `draw_layout`, the others through the assembler); pins are read from the Circuit, so a pin a
cell gains shows up at the top (the resonator's band-pass pair outxp/outxn was picked up this way).

1. **Bias distribution.** The cells take bias currents at pins; a chip has one reference. `modulator_bias`
   (our cell) mirrors one input `ibias` (10 uA into an NMOS diode) into the seven trim-DAC references (sinks),
   the comparator chain (sink) and the subtractor / adder bias inputs (PMOS sources). Mirror outputs are whole
   unit widths where possible (W ratio = current ratio, same L); the trim references follow the trim cells'
   `iref_ua` at every build.
2. **Band-pass taps need a level shift.** The resonator's band-pass output (outx, a PMOS follower of the tank
   node) sits at about 0.8 V; the next resonator's PMOS coupler and the adder's PMOS pairs want about 0.4 V.
   `modulator_shift` (NMOS source followers, 50 uA per side from the bias diode) shifts each band-pass pair
   down; it feeds the next resonator and the adder's A_H input. Without it (measured, tt, 64 cycles) R2/R3
   stayed dead (R2's input pair cut off at 0.82 V) and the loop latched. (Fifth session: replaced by the
   AC-coupled interfaces, items 14-16; the shifters and attenuators remain as `interface="dc"`.)
3. **Tap orientation from measured phases.** `.ac` of the resonator (tt, nominal bias, 20 fF loads):
   at the peak (314.5 MHz) outx is at -17 deg from the input (the model's bp, 0 deg) and out at +75 deg (the
   model's lp is -90 deg, so out is -lp): the A_L taps are wired crossed, the cascade and A_H straight. The flow
   re-measures this each run (`resonator_wiring_check` in the report).
4. **Direct path k0.** The DAC's dirp/dirn are summed on the adder output (its NMOS diode loads, about 0.45 V);
   dirp goes to the adder's outn so that y gains +|k0| v as in ct.py (k0 < 0). The DAC was benched with
   250 ohm loads to vdd: here its direct-path switches have about 0.45 V at their drains. (Fifth session:
   the wiring follows the sign of the fitted k0, item 20; with d = 0.96 T k0 is small and positive.)
5. **Floorplan (revised in the fourth session: routing over the cells).** Rows of cells with a routing
   channel under each row (Metal4 tracks, one per net; Metal5 drops from the pins; differential pairs on
   adjacent tracks with one common span). The cells use Metal1..Metal5 only, so the top metals run over them:
   a net in several channels gets a TopMetal1 vertical over the cells (x near the middle of its pins, clear
   of the supply pads and the signal drops of the channels it lands in; Via4 + Metal5 pad + TopVia1 on each of
   its tracks) instead of the old Metal5 spine left of the rows (about 60 um of tile width); the vss/vdd rails
   are TopMetal2 (2 um, TM2.a) drawn over the channel's Metal4 tracks instead of a band of their own, each
   Metal5 supply drop reaching its rail through TopVia1, a TopMetal1 pad (TV1.d enclosure) and TopVia2;
   TopMetal1 straps across all channels join the rails where no pad or vertical is in the way. Small cells go
   on "shelves": the upper part of a taller row, mirrored so that their pins face the channel above the row
   (`_shelve`: never above a cell with top-edge pins, nor over the guard ring, pins 1.5 um in x from the
   drops of the row above). The row assignment is by instance name (`FloorplanParams.rows`); every size and
   pin position is read from the cells' GDS, so a grown cell grows the tile. Decoupling (`modulator_decap`,
   narrower fingers so it fits the small rows), the p+ guard ring around quantizer and DAC, the N+ antenna
   diodes (bottom-edge pins: below channel 0) and our fill as before; the Activ fill now comes in pairs of
   rows (a second row AFil.b from the first) with GatPoly rows where the second row is left out, because the
   smaller tile has less of the cells' own Activ (global Activ fell to 33-34 % with one Activ row per period).
6. **Area (fourth session; the fifth session's tile: items 22 and 25).** Present cells (the resonator of the working tree at 15:25 UTC, after ab33de9, adder at half its
   default widths, see 9): tile 715.0 x 397.9 um = 0.2845 mm2 (was 908.1 x 490.8 = 0.446); the same floorplan
   measured 726.4 x 396.1 = 0.288 mm2 with the resonator of ab33de9 (236.8 x 138.5 um). Slack to the
   0.3 mm2 limit: about 0.015 mm2, i.e. some 20 um more resonator height, or 7 um more resonator width (the
   three resonators side by side set the tile width). The area follows the cells' GDS: a resonator with
   larger node capacitors grows the tile by these rates.
7. **Measured (third session, 2026-12-16, first tile; superseded by 6 and 13). `build/modulator/report.json`, docs/modulator/datasheet.md).** Tile
   908.1 x 490.8 um = 0.446 mm2 (limit 0.3: FAIL). Full DRC deck with density after our fill: 0 errors (fill
   brings Activ to 36 %, GatPoly 22 %, Metal1..5 39-47 %, TopMetal1/2 47/50 %). LVS of the whole hierarchy
   (filled tile): match. PEX (Magic, flat): 11681 devices, 53091 C (42.6 pF), 117594 R, 28 min. Power from the
   supply current, schematic: tt 9.85 mW (320 cycles), ss 9.03 mW, ff 10.59 mW (48 cycles); extracted: see the
   report (the flat RC netlist runs some 20x slower per cycle). Transient at tt (schematic, 320 cycles,
   20 mV tone at 304.7 MHz): the loop toggles (49 % ones), the PSD in 300 +-30 MHz is 9.9 dB below the
   100..200 MHz flanks, but the spectrum carries tones near 125 and 170 MHz (largest bin 18 % of the power)
   and the input tone is not resolved: noise shaping is not shown. Variants measured on the way (tt, 200
   cycles): base (lp) outputs for the cascade -> 50 MHz limit cycle; band-pass taps flipped -> latched.
   Causes still open: trim codes are the resonator-alone calibration currents (no in-loop calibration), the
   cascade has no inter-stage gain scaling (the loop's g2, g3 = 0.53, 0.066 against resonator gains of
   about 45 at the peak), and the adder weights were derived without the level shifters' gain.
8. **Loop scaling from the cells' measured gains (`cells/modulator_scaling.py`, fourth session; with the AC
   interface the stages, trim and weights as in items 17-21).** The model
   (loop/ct.py) is in units of the DAC full scale with unit-coefficient resonators; the circuit maps onto it
   with one voltage scale V_u (volts at a resonator input per model unit) and measured gains only:
   Kx, Ky, Q and P1dB from build/resonator/report.json (V_u = 0.5 Q P1dB_peak / largest model state at
   -6 dBFS), and, measured on the modulator netlist itself, the subtractor's output per DAC full scale (.op,
   data high vs low), the open-loop stage transfers at 300 MHz (.ac of the modulator with the DAC data held:
   every node against the input), the adder's gain per unit weight and the direct path's step at y (.ac /
   .op of the adder with its neighbours). New cells of our own carry the scaling: `modulator_att<k>` (a
   differential divider of triode NMOS, series per side and one shunt, gate on vdd: no DC current, the common
   mode passes, the gain is a ratio of geometries) in front of each resonator, and `modulator_k0div` (a triode
   PMOS current divider on the DAC's direct-path drains: the direct tail alone is 50-100x too strong for the
   signal levels the resonators' linear range allows). The flow iterates: trim in place (Newton on f_peak and
   1/Q against the two codes per resonator, sensitivities from two perturbed .ac runs: the resonator-alone
   codes put the resonators at 340 MHz, Q 20 in place), the largest stage gains in place, the loop re-derived
   for the gains that exist, attenuators retuned by a secant on their in-place gain, the k0 fraction scaled
   to the measured step, the excess loop delay measured in a 48-cycle closed-loop run (chain delay by
   cross-correlation, clock-to-q, DAC-to-subtractor step), then a re-trim and a final check. The adder
   weights solve, per resonator, a 2x2 system from the measured complex tap transfers (narrow-band: a
   phase phi on a band-pass signal is cos(phi) x1 + sin(phi) x2), and ct.derive takes the measured stage
   lags (`g_lag_deg`, a new LoopCoeffs field, 0 by default: the old derivation is unchanged).
9. **Adder at half width.** With the weights the scaling asks for (several near the largest) the adder at
   its default widths grew to 237 x 144 um; `ModulatorParams.adder_scale` = 0.5 halves the largest pair and
   tail (176 x 110 um, half the current). Only the weights' ratios and the k0 level matter with a 1-bit
   quantizer, and the k0 divider is sized against the adder's measured gain.
10. **Measured with the previous resonator (follower outputs, commit 045cde8; schematic tt).** Design
   converged in 7 iterations (638 s): V_u 1.41 mV (wanted 1.68; P1dB 0.33 mVpp), stage 2 gain 0.0419 (0.0407),
   stage 3 0.0384 (0.0420), direct-path step 22.8 uV (19.6). In place the followers drive the next resonator's
   Miller-loaded input: the largest stage gain is 0.051 (g = 0.10 against the dynamic-range 0.53), so the
   loop was re-derived for g2 0.082, g3 0.084; stage lags -26 and -108 deg. Excess loop delay in place
   0.91 T (chain 510 ps, clock-to-q 161 ps, DAC + subtractor 88 ps) against the 1.4 T the coefficients
   assumed: a 0.5 T error, outside the +-0.1 T tolerance (behavioural model: 20.5 dB SNDR with that error).
   Behavioural model with the in-place Q and lags: 72.4 dB at -6 dBFS (d = 0.93 T). Transistor transients,
   320 cycles, -6 dBFS: with the 1.4 T coefficients in-band PSD 16.1 dB below the flanks but one bin (141 MHz)
   holds 52 % of the power; with the measured delay 4.5 dB, largest bin 17 % at 132 MHz, 9.43 mW. Not
   noise-shaped in either: the model and the circuit still differ by more than the figures above explain
   (open: the k0 divider's settling, the chain's gain compression at y = 25-29 mV rms). PSDs:
   docs/modulator/psd_prev_resonator_scaled_d1p4_tt.png, psd_prev_resonator_scaled_d0p91_tt.png.
11. **The redesigned resonator in the loop (commit ab33de9).** Its outputs are the tank nodes (0.72 /
   0.77 V) and its input coupler wants 0.5 V. In place the input common modes are 0.34 V (subtractor) and
   0.29 V (NMOS-follower shifters), and the resonators cannot be trimmed (R1 338 MHz Q 4.5, R2/R3 at the
   250 MHz edge of the sweep, Q 2-3). Resonator alone (tt, .ac, trimmed currents): Q 41.5 at 0.50 V input
   common mode, 15.9 at 0.40 V, 5.1 at 0.34 V, 1.7 at 0.29 V. The scaling stops with that message, the flow
   carries on with the structural defaults. Needed: an interface that takes 0.72-0.77 V down to 0.5 V
   with low output impedance (an NMOS follower gives 0.29 V), or a resonator input that accepts 0.3 V.
   (Done in the fifth session: items 14-16.)
   The A_L taps now get shifters too (`modulator_shift_l`, 20 uA): the low-pass node sits at 0.77 V, the
   adder's PMOS pairs want 0.4 V.
12. **make run.** The modulator's extracted transients are long form only (`sorezo run --cell modulator
   --long`); the short form runs the scaling, the tile DRC/LVS/PEX and the schematic transients. Measured
   (this machine, load 9-20): scaling design 638 s (previous resonator; 95-190 s to stop on the new one),
   closed-loop schematic transient 96 cycles 181 s, 320 cycles 436-1152 s, ss power (48 cycles) 237-344 s,
   full-deck DRC of the filled tile 346 s.
13. **Measured sign-off of the fourth session's tile (short form, 2026-12-16 15:28-15:40 UTC; superseded by item 22).**
   Tile 715.0 x 397.9 um = 0.2845 mm2 (limit 0.3: pass). Full DRC deck with density after our fill: 0 errors
   (230 s; Activ 37.2 %, GatPoly 16.8 %, Metal1..5 35-46 %, TopMetal1/2 39/42 %). LVS of the whole hierarchy:
   match (67 s). PEX (Magic, flat): 10576 devices, 43970 C (36.4 pF), 88821 R (187 s). Schematic power
   (supply current, structural default parameters because the scaling stopped, see 11): tt 12.13 mW (320
   cycles; the loop latched, ones 100 %), ss 10.98 mW, ff 13.18 mW (48 cycles). The modulator's short form
   took 723 s in all (the transients run beside DRC/LVS/PEX). Extracted transients were not run (long form).
   Planted top-level faults (tests/test_modulator.py) on this floorplan: short, open (now cut between two of
   the net's connection points: a pair's shared span can run past them), mis-sized bias mirror, spacing cut:
   all caught, good tile clean.
14. **AC-coupled interfaces (fifth session, `interface="ac"`, the default).** The tank nodes (0.72-0.77 V) and
   the subtractor output (0.34 V) reach the next cells through MIM series capacitors with on-chip bias, instead
   of level shifters and triode attenuators:
   * resonator inputs: `modulator_cs<k>` (a MIM pair, bottom plate on the driving node) onto the gate of an
     NMOS source follower `modulator_fol<k>` whose output is the resonator input. The gate is biased at vdd by
     a PMOS triode resistor (W/L 0.6/6, gate on vss) and shunted to vss by an NMOS MOS capacitor (in strong
     inversion at 1.2 V); Cs / (Cs + Csh + Cpar) with C_tot 150 fF is the stage's scaling (`FolParams.ratio`).
     Follower 16/0.13 um at 400 uA from a local L = 0.5 um mirror (10 uA from the bias cell): input common
     mode in place 0.512 V (R1 and R2), against the coupler's 0.50 V.
   * adder inputs: `modulator_ca<k>` (30 fF MIM per tap) biased by `modulator_vref` (instances VR1..VR3, one
     per resonator): a PMOS diode over an NMOS diode (0.40 V: measured 0.402 V in place) and one PMOS
     pseudo-resistor per input (W/L 0.6/0.5, gate vss: 2.7 / 13 / 0.63 Mohm at tt / ss / ff; an NMOS triode
     device of W/L 0.6/6 measured only 50 kohm, a 50 MHz high-pass corner on 60 fF).
   Resistor S/D diffusions are 0.6 um wide: the antenna deck counts a net as diode-protected only above
   0.16 um2 of diffusion (W 0.3 devices left the MIM-top-plate nets unprotected: Ant.b on TopMetal1/2).
15. **Why a follower, and the neutralisation.** The resonator's PMOS coupler has its drain on the tank, so its
   Cgd (145 fF, `cgdol + cgd` on the resonator's op) carries the tank swing back to the input: resonator alone
   (tt, trimmed bias, 1.2 pF tank estimate) input capacitance 0.66 pF off the peak, 7.5 pF at it, and -5 mS of
   input conductance at 300 MHz. Driven through a series capacitor the Miller current turns into tank loss
   (Q collapsed); driven by a follower of a few hundred ohms it forms a second resonance (stage 1's peak and Q
   jumped between neighbouring trim codes, 22..125). `modulator_cn` (one per resonator) cross-couples a MIM
   capacitor of the measured Cgd from each tank node to the opposite input (outxn -> inp): the follower output
   then follows its gate flat across the band (a1 / e 0.050 +-0.001 over 250..380 MHz) and the stages trim
   monotonically. The scaling re-measures Cgd every run (`coupler_cgd_ff`) and sizes the pair from it.
16. **Reverse coupling through the interfaces.** Two paths couple a later resonator back onto an earlier tank,
   both measured as a split or a shoulder in R1's peak: the next stage's series capacitor (stage-2 ratio 0.02:
   one clean peak; 0.4: a dip at R2's frequency; 0.9: two peaks, C_tot 250 fF) and the adder's input pairs,
   whose Cgd feeds the summing node y (mostly R2 / R3 at f0) onto their capacitively coupled gates and on into
   the tank (tap capacitors 300 fF: two peaks; 30 fF: one). Hence C_tot 150 fF, stage-2/3 ratios at most 0.4
   (`FOL_RATIO_MAX_CASCADE`) and 30 fF taps.
17. **In-place stages measured from their source node.** The follower's output (the resonator input) is part
   of the resonance, so each stage is measured from a node no later stage loads back: T1 = outx1 / e,
   Tk = outxk / outx(k-1). The trim targets their peaks and Q; their phase at 300 MHz, less the phase a
   resonator at the measured peak and Q has there, is the stage rotation; peak / Q over the resonator report's
   gain per Q is the stage gain. The trim is one axis at a time (secant on f0, then on 1/Q, then f0 again;
   measured: Q moves smoothly with the Q code at a fixed f0 code but by tens between neighbouring f0 codes), keeps
   the best codes, and signs Q by the phase slope through the peak: past the NIC's cancellation a right-half-
   plane pole pair still shows a peak in .ac (measured at ff before the fix: R1's "Q" 88 -> 236 -> 45 -> 40 for
   more NIC current, the last three unstable, and the ff power run used them).
18. **The loop's resonators are spread.** ct.derive puts the three resonators at the NTF's zeros, 296.1 / 300.0 /
   303.9 MHz; the scaling trimmed all three to 300 MHz, which moves the loop filter away from the one the
   coefficients were derived for. Now each is trimmed to its own frequency (also per corner).
19. **Schematic benches carry the resonator's layout estimate.** The resonator's capacitors are sized for the
   extracted cell, and its schematic benches add `c_layout_est_ff` (1.2 pF) on each tank node. The modulator's
   schematic benches (scaling decks, delay run, transients) add the same on the resonators' tank nodes through
   `bench_sim_netlist`, a bench-only netlist (`modulator_sch_bench.spice`); the LVS netlist, the layout and the
   extracted view do not have it. Without it the resonators sit near 380 MHz in place and no code reaches f0.
20. **Loop filter fitted over the band.** The per-resonator 2x2 solve at 300 MHz (item 8) matched the circuit's
   DAC -> y transfer to the model's only near f0: measured against the model with the in-place resonators it was
   2x high and 25..64 deg off at 260..280 MHz and 0.3..0.5x at 320..340 MHz, where |L| is a few and the loop
   gain crosses over, and the transient limit-cycled there (47 % of the power at 263 MHz; after items 17-18,
   39 % at 249 MHz). Two measures fix it. (a) The taps are measured with y held at AC ground (bench-only 1 uF;
   with y free b1 / outx1 was 0.23 at -176 deg, its own coupling 0.47 at 0 deg). (b) `wideband_refine`: the
   open-loop modulator driven from the DAC's data inputs (.ac, 230..370 MHz), once with y free and once with y
   grounded through 0 V probes; y = Z(f) I(f) with I the short-circuit current into y (split by least squares
   into g_u sum a_j T_j(f) and the direct path's flat current), Z = y / I; the adder weights and the k0 level
   are then a weighted (1 / |L|) linear least-squares fit of y to the model's loop filter with the in-place
   resonators, iterated three times. The k0 wiring follows the fitted sign.
21. **Excess loop delay re-derived.** Measured in place (48-cycle closed-loop run): 0.960 T (chain 490 ps,
   clock-to-q 212 ps, DAC to the subtractor output 98 ps) against the 1.4 T of `derive_scaled`; the loop is
   derived for the measured delay (d = 0.96 T: k0 = +0.022, the direct path now small and wired to the adder's
   outp, then set by the fit) and for the stage gains the dividers realise (g2 0.213, g3 0.145; the
   dynamic-range values 0.528 / 0.066 need a stage-2 ratio above the 0.4 cap, item 16).
22. **Measured, sign-off run (`python -m sorezo.cli run --cell modulator`, short form, 2026-12-16 18:45-19:00
   UTC, 891 s, build/modulator/report.json, docs/modulator/datasheet.md).** Scaling (schematic tt, 7
   iterations + 3 wideband steps, about 4 min): stages at 296.12 / 300.25 / 303.75 MHz (wanted 296.13 / 300.00
   / 303.87), Q 42.3 / 40.0 / 37.4; V_u 8.60 mV (wanted 8.53), stage gains 0.183 / 0.125 (0.202 / 0.127);
   divider ratios 0.584 / 0.383 / 0.231; neutralisation 145.3 fF; input common modes 0.512 V (R1, R2), adder
   inputs 0.402 V; loop filter rms relative error 0.985 -> 0.120 -> 0.063 -> 0.059; adder weights a_h (1.0,
   -0.820, 0.401), a_l (0.098, 0.219, -0.219), k0 fraction 0.046. ss and ff trimmed in place too (ff R1 now on
   the stable side, Q codes 34-40). Transient (schematic, tt, 320 cycles, -6 dBFS tone at 304.69 MHz, PSD of
   256 bits): noise shaped: shaping 19.5 dB (in-band PSD -19.4 dB against +0.1 dB on the flanks), SNDR in
   +-30 MHz 23.2 dB, largest non-tone bin 7.8 % of the power, 49 % ones, input tone resolved
   (docs/modulator/psd_schematic_tt.png). Power from the supply current: tt 15.65 mW (320 cycles), ss 15.04 mW,
   ff 16.20 mW (48 cycles) (limit 20; the followers take 2.4 mA). Tile 686.7 x 433.9 um = 0.2980 mm2 (limit
   0.3, 0.7 % to spare); full DRC deck with density after our fill: 0 (Activ 35.5 %, GatPoly 16.4 %, Metal1..5
   36-47 %, TopMetal1/2 38/40 %); LVS of the whole hierarchy: match; PEX 10794 devices, 46522 C (42.3 pF),
   90072 R. Extracted transients: long form only (not run).
23. **Against the behavioural loop, same stimulus and coefficients** (`behavioural_same_stimulus`: the
   coefficients of the wideband fit's target, the measured delay and lags, 320 cycles, the same tone, cut and
   PSD measures): with the in-place Q and frequencies shaping 24.8 dB and SNDR(+-30 MHz) 28.6 dB (a long run,
   2^14 cycles: 71.8 dB in 10 MHz); with ideal resonators 19.5 / 24.6 dB (86.8 dB long). The transistor loop is
   5 dB short of the model on this record (docs/modulator/psd_compare_schematic_tt.png: the same notch and tone,
   the circuit's notch about 10 dB shallower). Known differences, not in the model: the 5.9 % rms residual of
   the loop filter over 230..370 MHz (larger outside that band, where it was not fitted), the reverse coupling
   of item 16 (a later resonator seen on an earlier tank), the adder's feedback from y taken as a linear,
   weight-independent Z(f), the comparator chain's and quantizer's regeneration and the DAC's finite edges
   (the model has an ideal NRZ pulse at the measured delay), and the statistics of a 256-bit record (the two
   model runs differ by 4 dB between themselves). A longer record with the run's final parameters (probe
   outside the flow, `run_tran` on the same bench netlist, 640 cycles, 576 bits, tone at 302.08 MHz, 1505 s):
   transistor level shaping 23.5 dB (in-band -22.3 dB, flanks +1.3 dB), SNDR(+-30 MHz) 24.8 dB, largest bin
   5.2 %, 15.66 mW; behavioural, in-place Q and f, 25.6 dB / 27.9 dB (ideal resonators 26.0 / 28.9 dB): the
   gap is 3 dB there (docs/modulator/psd_compare_schematic_tt_640.png).
24. **Noise of the interfaces.** .noise of the open-loop modulator (tt, final codes): at R1's tank, referred to
   R1's input, 6.68 nV/rtHz at 300 MHz and 21.1 uVrms over 295..305 MHz (budget 22 uVrms); the resonator alone
   reports 5.26 nV/rtHz, so the subtractor, divider, follower, bias resistor and neutralisation add
   sqrt(6.68^2 - 5.26^2) = 4.1 nV/rtHz, below the resonator's own. Referred to the modulator input 28.7 nV/rtHz,
   90.6 uVrms in that band.
25. **Floorplan for the new cells.** The MIM cells carry TopMetal1: the floorplan keeps its TopMetal1 verticals
   off them where a vertical crosses their row, and its supply straps off them (narrower straps, 6 -> 2 um, only
   when no 13.6 um window is left). Rows are automatic (shelf packing), the best of 40 estimated row sets built
   and kept by the real tile area (the estimate ignores the shelves); a row being emptied may put cells at the
   ends of other rows as well as on shelves, and a host row moves its shelf cells along. Tracks 0.3 / 0.3 um
   (were 0.4 / 0.4: some 40 more nets in the channels) and 3 um between cells: 689.6 x 446.7 -> 686.7 x 433.9 um.
   GatPoly fill: a sparse GatPoly grid before the Activ grid (the tile measured GatPoly 14.4 %, GFil.g 15 %);
   Activ is now 35.5 % against AFil.g 35 %, so a larger tile or fewer cells' Activ may need the old order back
   (`FloorplanParams.fill_poly_grid_first`).
26. **Left open.** Extracted transients (long form) of the scaled tile; the area margin (0.7 %) and the Activ
   density margin (0.5 %); the ss/ff transients are power runs only (48 cycles), shaping measured at tt only; the
   wiring check of item 3 (`resonator_wiring_check`) reads the resonator alone at nominal bias without the
   layout estimate (peak at the 500 MHz sweep edge) and reports "does not match": with the AC interface the
   orientation is measured in place by the scaling instead; the remaining 5 dB to the behavioural model
   (item 23).
27. **An extracted view that simulates (fifth session, second pass).** The flat RC extraction (10794 fingers, 46.5k C,
   90k R, 76k of them on vdd / vss) never finished a transient. The transients now run on a second Magic
   extraction of the same flat tile, C only (no extresist: wiring capacitance to ground and between nets, no
   wire R), reduced by two exact steps (`flows/pex.py`, opt-in; every cell's own extraction is unchanged):
   * parallel fingers of one device (same model, gate, bulk, drain / source pair in either orientation, W, L)
     merged into one instance with m and the m-weighted mean AD / AS / PD / PS (`merge_parallel_fingers`; the
     kit's PSP `mult` scales channel and junctions together, both linear in the geometry). Measured: resonator
     cell (C only, tt, 52 / 1 uA, 20 fF loads) .op and .ac with 815 fingers and with the 60 merged
     instances: supply 1930.06 uA both, f0 419.98466 MHz both, Q 50.58896 both; bias cell: every pin current
     identical (test `test_merged_fingers_give_the_same_operating_point`; with one instance's m off by one the
     currents move by 2-16 %, so the check can fail).
   * capacitor-only nodes (fill and other floating pieces, 1694 on the tile) eliminated by node elimination of
     the capacitance network (`eliminate_floating_nodes`): resonator f0 419.98467 MHz, Q 50.58898 after it.
   * the top's internal nets named after the schematic (`net_labels`: each placed instance's pin texts copied
     into the flat top under the top net's name), so benches probe v(xmod.yp), the resonator taps etc. on the
     extracted view as on the schematic (same extraction otherwise: 10794 devices, 18707 C, 25.26 pF both).
   Tile: 10794 fingers -> 626 instances, 18707 -> 7586 C, no R; Magic 134 s (load about 40). The transients
   use KLU (before the node elimination: 64 cycles in 849 s with KLU; the default solver had not finished
   at 944 s, the same load).
28. **What the C-only view leaves out, measured on the resonator cell** (its GDS from this tile's build,
   tt, nominal bias 52 / 1 uA, 20 fF loads, `ResonatorBench.ac_wide` / `.op`):

   | view | f0 (MHz) | Q | supply (uA) | tank common modes (V) |
   |---|---|---|---|---|
   | RC, as the flow extracts it (12131 R) | 285.0 | 13.7 | 1656.5 | 0.802 / 0.796 |
   | RC, coupling no longer double counted (item 29) | 321.2 | 15.6 | 1656.5 | 0.802 / 0.796 |
   | C only, fingers merged (the transient view) | 420.0 | 50.6 | 1930.1 | 0.762 / 0.728 |
   | RC without the double count, R on vdd / vss only (10615 R; signal nets shorted) | 367.3 | 16.7 | 1675.0 | 0.799 / 0.791 |
   | RC without the double count, R on the signal nets only (1516 R) | 360.4 | 79.5 | 1893.4 | 0.766 / 0.737 |
   | RC without the double count, no R | 419.2 | 76.0 | 1930.1 | 0.762 / 0.728 |

   The wire resistance is what the C view leaves out, and on this cell it matters: the supply wiring's R
   sets the bias (14 % less current) and takes Q from 76 to 17, the signal wiring's R moves f0 by 14 %; both
   together 321 against 419 MHz. R only on the supplies would keep most of it but is no cheaper here: 76k of
   the tile's 91.8k resistors are on vdd / vss. The in-place trim (item 30) takes the f0 shift up in the
   codes; the bias and Q effects of the wiring are not in the C view.
29. **Magic's extresist double counts the coupling capacitance.** In the RC view every net's capacitance to
   vss equals its whole capacitance in the C-only view (resonator: outxp 363.3 fF to vss in the RC view, 363.3
   fF in all in the C view, of which 112.5 fF to outxn, 93.5 to vdd, 52.2 to vss), and the coupling capacitors
   are written as well (outxp-outxn 112.5 fF again): tile 42.3 pF (RC) against 25.3 pF (C only; 14.5 pF of it
   between signal nets). Known upstream (RTimothyEdwards/magic issue 550: extresist moves coupling to the
   substrate and ext2spice keeps the coupling cards). Consequence: the resonator's capacitors and the 1.2 pF
   tank layout estimate of the schematic benches (item 19, resonator item "Layout and the schematic
   benches") were matched to a view with about 1.6x the real wiring capacitance on the tank nodes; the RC
   view with the duplicate removed (scaled ground caps per net) puts the resonator at 321 MHz instead of 285.
   Not fixed in flows/pex.py in this session (every cell's sign-off uses it); see item 33.
30. **The schematic's codes on the extracted view, and the in-place trim there.** `in_place_ac` (loop held
   at q by bench sources on the output pins, clock static, .ac of any view, the scaling's own stage reading):
   with the schematic codes (f0 235 / 238 / 240, Q 50 / 58 / 56) on the C view R1 sits at 371.4 MHz with Q
   -74 (phase rising: a right-half-plane pair), R2 at the 380 MHz sweep edge (Q -60), R3 at the 250 MHz edge:
   the schematic codes are far off (the C-view tanks carry less capacitance than the schematic's estimate,
   item 29). `extracted_trim` (the scaling's trim with the extracted view's .ac, `trim_in_situ(ac_fn=...)`;
   start codes scaled by (f_target / f_R1)^2 = 0.654; 12 steps + best, 563 s): R2 299.8 MHz Q 37.5 (codes
   154 / 2), R3 303.8 MHz Q 39.8 (145 / 4); R1 not trimmable: with R2 / R3 at their Q its stage response
   (outx1 / e) shows one peak at R3's 303.8 MHz with a rising phase (R3 coupled back, item 16), at every Q
   code tried from 33 down to 0 (R1's own peak 296.1 MHz, Q 113 at 167 / 33 while R2 / R3 were unstable).
   The Q codes at 2-4 of 511: the C-view tank loses little (resonator alone Q 50.6 at 1 uA of NIC current).
   The same reading on the schematic bench netlist (the method checked against the scaling): R1 297.5 MHz
   Q 44.1, R2 300.4 MHz Q 40.7, R3 304.0 MHz Q 37.4 (the scaling's open-loop netlist: 296.1 / 300.25 /
   303.75 MHz, Q 42.3 / 40.0 / 37.4). The extracted stages are also weaker: gain at 300 MHz from each
   stage's source node 2.33 / 2.88 / 1.69 (schematic 10.06 / 8.61 / 3.83), peak / Q 0.069 / 0.077 / 0.060
   (0.303 / 0.212 / 0.145): the trimmed f0 codes are 35 % lower (less coupler current) and the follower
   dividers see the wiring capacitance at their gates. The adder weights and k0 (fitted on the schematic)
   are therefore not those of this loop filter; a wideband refit on the extracted view was not run.
31. **Extracted transients (C view, codes trimmed on it, tt, -6 dBFS tone at 304.69 MHz, KLU).** 64 cycles
   (733 s wall, 335 s CPU, load 35-60): power 13.09 mW (supply current after 16 cycles), the loop latched:
   ones 100 %, no toggle after the first 16 cycles. With the schematic's codes (R1 unstable on this view,
   item 30) it latched too (15.76 mW, 849 s). 320 cycles on the schematic short form's
   record (`run_tran`, same deck builder, 2338 s wall / 1448 s CPU): 13.11 mW, 99.2 % ones, 4 toggles in
   256 bits, shaping -0.2 dB (in-band -12.6 dB against flanks -12.8 dB), SNDR(+-30 MHz) -3.1 dB: not noise
   shaped. The same record on the schematic, re-run in this session (2319 s wall / 1411 s CPU): 15.65 mW,
   49 % ones, shaping 19.5 dB, SNDR 23.2 dB (the fifth session's figures to the digit); the behavioural loop
   (same coefficients, in-place Q and f of the schematic): 24.8 / 28.6 dB (ideal resonators 19.5 / 24.6)
   (docs/modulator/psd_compare_three_tt.png). Over the 320 cycles y grows from 1.6 to 2.7 mV rms with its
   spectrum at 285-295 MHz (R1, not trimmable on this view, item 30), around the same +0.5 mV, and the
   decision still stays high but for two bits.
   Why it latches, measured on the 64-cycle run: y (the adder output, probed on the named net) swings 0.72
   mV rms around +0.53 mV (the direct path k0, DC-coupled to the adder output, adds a constant with q held
   high; the schematic's y is 1.19 mV rms around 0), and reaches -0.4 .. -0.7 mV in 25-44 % of the cycles at
   any sampling phase from 0 to 0.7 ns before the clock edge, yet the decision stays high: the decision path
   in place does not resolve sub-mV inputs at y. Measured alone on the C view (this tile's cells): comparator
   chain DC offset 0 (the C view's DC is the schematic's), gain at 300 MHz 6.63 (schematic 8.14); quantizer
   offset +1.75 mV (schematic -0.25 mV; staircase of 0.5 mV), i.e. 0.26 mV at y: less than the negative
   excursions, so the rest is in place. Probed on the named nets (32-cycle runs of both views, same stimulus
   and the view's codes, v(cp) - v(cn): the chain output, i.e. the quantizer input): on the schematic it
   follows y (correlation 0.99 at 480 ps, gain 8.45) and spans -20.8 .. +23.4 mV at the clock edges; on the
   extracted view it carries 10.8 mV rms that y does not explain (correlation 0.43; y only 0.32 mV rms in
   that run) and sits at +4.7 .. +9.8 mV at every clock edge, mean +6.0 mV: a dynamic offset of the
   decision path in place (the quantizer's kickback and the clocks coupled unequally onto the routed cp / cn
   nets; the quantizer alone on its own C view: +1.75 mV), about 0.5-1 mV referred to y, larger than y
   itself on this view (its stages are 3-4x weaker, item 30). The margin is thin in the schematic too: y is about 1 mV rms there, so an
   input-referred offset of the decision path of a few mV (mismatch: not in these runs) would hold the
   loop the same way; the AC-coupled loop filter has no gain at DC to pull it back.
32. **Run times (fifth session, second pass, load 35-60 on the 8 shared cores, all under nice).** C-only extraction of
   the tile 134 s; finger merge and node elimination under 1 s; in-place .ac of the extracted view 36 s
   (schematic bench netlist 11 s); extracted trim 563 s (16 .ac runs); extracted transient 64 cycles 733 s
   wall / 335 s CPU (11.5 s per cycle at this load; 849 s before the node elimination); schematic
   transient 320 cycles 2319 s wall / 1411 s CPU (the extracted 320-cycle run: 2338 s / 1448 s, i.e. the reduced extracted view now costs what the schematic costs per cycle). The flow's short form now runs the extracted trim and a 48-cycle
   extracted transient (toggling, power; about 250 s of CPU by the 64-cycle figure) beside the schematic
   transients; `--long` adds the 320-cycle extracted noise-shaping run and the three-way comparison
   (`three_way`, datasheet table and `psd_compare_three_tt.png`). The extracted 320-cycle figures in
   report.json and the datasheet come from `run_tran` on the same deck builder outside the flow (the flow's
   long form was not run end to end in this session; its short-form extracted path `run_transients(view
   "extracted")` was run once: 48 cycles, 411 s wall, 13.09 mW, no toggle).
   Shared code: `flows/pex.py` is unchanged for every caller that does not opt in (net_labels, merge): a
   fresh default RC extraction of the tile with this session's code gives the same Magic .ext as the flow's
   18:59 run (identical after sorting; the header differs by time stamp), the same counts (10794 devices,
   46522 C, 90072 R) and total C (42318.96 fF); the RC netlists differ only in the order extresist splits
   nodes (run to run). `tests/test_modulator.py`: 40 passed in 211 s (with the new merge test).
33. **Left open (fifth session, second pass).** The loop latches on the extracted view (item 31): the decision path's
   in-place dynamic offset at the quantizer input (+5..+10 mV; symmetric routing and shielding of cp / cn
   against the clocks and q / qb, or more chain gain / an offset-cancelled comparator) and more swing at y; a wideband refit of
   the adder weights and k0 on the extracted view (item 30: its stages are 3-4x weaker); R1 cannot be
   trimmed in place on the extracted view (R3 coupled back); Magic's duplicated coupling capacitance in the RC
   view (item 29) still sizes the resonator's capacitors and the schematic's 1.2 pF tank estimate: either a
   de-duplicated RC view (per-net ground caps less the kept coupling) or the C view plus R on the supplies
   (76k resistors: needs a series-chain reduction) for sign-off; wire R is not in the transient view (item
   28: on the resonator it moves f0 by a quarter and Q by two thirds).

## Extraction fixed, sixth session (issues 2, 4, 6)

34. **The RC extraction takes its capacitors from the C-only extraction of the same run (`flows/pex.py`
   `restore_coupling_caps`).** Item 29's double count is removed in the flow every cell signs off with. One
   Magic session writes the C-only netlist, then runs extresist and writes the RC one; the RC netlist keeps its
   devices and resistor networks, and its capacitors are replaced: each net's capacitance to the ground node
   (vss, the node most RC capacitors end on) is the C-only value, spread over the net's resistor-network nodes in
   the proportions extresist gave them; every coupling capacitor is the C-only one, between the two nets' named
   nodes (where extresist keeps the coupling it writes) or, for a net whose name extresist dropped, its node with
   the largest share of ground capacitance (19 of 291 nets on the resonator: extresist also lost their coupling
   cards). Measured on the resonator (cx / cy 6 fingers, the earlier drawing): total 6195 fF -> 3321 fF, every
   net's ground part and coupling pairs equal to the C-only extraction (outp: 277.8 fF to vss before, 30.4 fF to
   vss and 247.5 fF of coupling after, as in the C-only view); f0 at the schematic's tt codes 285 / 212: 296.1 MHz
   (old RC view), 331.3 MHz (corrected), 385.1 MHz (C only: no wire R). Golden test `tests/test_pex_caps.py`
   (hand values on two small netlists, a renamed net among them).
   *Resonator re-sized for the corrected view.* The cell's capacitors and the schematic's tank estimate had been
   matched to the doubled capacitance (item 29). Extracted f0 at codes 285 / 212, tt: cx = cy = 6 fingers 331.3
   MHz, 7 fingers 321.6 MHz, 8 fingers 296.5 MHz (the drawing changes with the count: total C 3.32 / 3.54 / 3.41
   pF). Now 8 fingers, and `c_layout_est_ff` 1000 -> 780 fF, the value that puts the schematic at the extracted
   f0 at the same codes (schematic, 8 fingers: 324.3 MHz with 600 fF, 301.4 with 750, 294.5 with 800). The
   estimate is larger than the extracted tank wiring (0.28-0.38 pF per tank node) because it also stands for the
   wire resistance, which lowers f0 as much again (item 28). Cell run (short form, tt / ss / ff): trimmed ib_f0
   schematic 43.38 / 44.44 / 40.70 uA, extracted 43.77 / 44.25 / 41.67 uA (before: 42.67 / 44.04 / 39.82 and
   43.59 / 44.30 / 41.00); extracted Q after trim 40.7 / 40.4 / 40.2 with ib_q 25.4 / 26.8 / 19.2 uA (before 10.3 /
   12.0 / 5.5 uA: the doubled C had hidden loss); layout 210.4 x 138.8 um, DRC 0, LVS match, 3408 fF; every
   resonator row passes as before but the 1 dB compression (1.45 / 1.51 / 1.41 mVpp, unchanged).
35. **ngspice with KLU: a fallback.** CI (stop 10) failed after 38 min: one .ac deck of the calibration on the
   extracted resonator ran 30 min in source stepping (singular matrix on a PSP noise node, gmin stepping
   failed) and was killed. Magic writes the extracted netlist in a different node order on every run (same
   devices and values), and the operating point's path depends on it: on 12 shuffled orders of one extraction,
   KLU needed source stepping on 1 (65 s here; in CI longer than 30 min), the default sparse solver converged
   on all 24 decks by dynamic gmin stepping (14-20 s each). `run_deck` now runs a KLU deck first with source
   stepping replaced by the transient operating point (`optran 1 1 0 10n 2u 0`: fails in seconds if it fails)
   and, on failure or timeout, once more on the default solver (the failed log kept as `<name>_klu_failed.log`);
   the bad order: 33 s in all. Tests: `tests/test_spice_runner.py`.
36. **Quantizer offset: every seed measured.** The Monte Carlo staircase spanned +-12 mV and the sigma was taken
   over the seeds that tripped inside it (13 of 20 at tt: 5.66 mV), so the row understated the spread. The
   staircase is now coarse then fine (4 mV steps over +-60 mV, then 0.5 mV short / 0.1 mV long form over +-5 mV
   around the coarse trip point; 49 levels before, 31 + 21 now). Same cell, schematic tt, seeds 1..20: all 20
   trip; sigma 10.93 mV, mean +0.05 mV, trip points -19.75 .. +19.75 mV. Sizing probe (schematic tt, 20 seeds,
   short form; input pair nf, stage-2 input switch nf): 4 / 2 (the cell): 10.9 mV, t_cq 194 ps, resolves 1 mV,
   P(late) 1.5e-3, kick 5.4 mV, 0.28 mW; 8 / 2: 10.7 mV; 8 / 4: 7.1 mV, 206 ps, 0.1 mV, 0, 8.7 mV, 0.37 mW;
   4 / 8: 6.7 mV, 261 ps, 0.1 mV, 1e-4, 14.0 mV, 0.50 mW; 8 / 8: 5.5 mV, 243 ps, 0.3 mV, 2e-4, 18.1 mV, 0.48 mW;
   8 / 12: 5.2 mV, 280 ps, 0.3 mV, 1.2e-3, 25.5 mV, 0.58 mW; 8 / 8 with the latch NMOS at 8: 5.5 mV. The stage-2
   input switches (MRP / MRN, 1 um x 2 at 0.13 um: 7.6 mV of threshold sigma each) set most of the offset, not
   the input pair; past 8 fingers the kickback and power limits are reached before the 5 mV one.
37. **Loop report at the modulator's scale.** The behavioural run took the resonators' P1dB and input noise
   against the DAC report's step, 101.7 / 100.7 / 102.9 mV at tt / ss / ff (the DAC's step into its bench
   load resistors), or a nominal 50 mV without a DAC report, while the transistor loop is scaled to V_u =
   6.6-9.6 mV at resonator 1 (the scaling puts the largest resonator state at its 1 dB point). `gather_inputs`
   now takes V_FS from the modulator's report (scaling.got.v_u_at_r1) when the modulator has run (then the
   DAC's bench step, then 50 mV); the linearity requirement is stated at the same scale. The subtractor's input
   noise (referred to the modulator input) is scaled to resonator 1 by V_u / input full scale (6.63 / 46.8 mV =
   0.142; it had been added at one scale with the resonator's). Measured on the make-run build (resonator noise
   19.9 / 21.3 / 18.9 uVrms in 10 MHz extracted, subtractor 15.0 uVrms): behavioural SNDR 40.5 / 40.1 / 41.0 dB
   at tt / ss / ff (before: 43.7 / 46.3 / 38.4 dB at the DAC's 101 mV step, compression-limited); the same
   without the resonators' compression (40.5 / 39.9 / 41.1 dB): the loop is now noise-limited, input noise
   0.026 FS units per sample against 0.004 for 58 dB (the model's sweep). The resonators' dynamic range sets it:
   at a fixed noise the scale V_u must rise about 6.5x, i.e. P1dB from 1.45 to about 9.4 mVpp (the brief's
   resonator: 10 mVpp), or the noise fall 16 dB at this P1dB.
38. **What the corrected extraction (item 34) changes, measured (`make run` on a clean clone at bd84e2f, 40.5 min
   wall, 112 min CPU, 70 of 82 rows).** Totals fall (raw RC -> corrected = C-only: resonator 6334 -> 3408 fF,
   subtractor 621 -> 403, adder 3169 -> 1714, quantizer 197 -> 156, chain 408 -> 278, DAC 170 -> 154, trim_f0
   1614 -> 623, tile 42.3 -> 23.6 pF), but not on every signal node: extresist had dropped the coupling cards of
   the nets whose name it did not keep, and on the fast cells those are the internal nodes. Per net, raw RC ->
   corrected: quantizer latch nodes 9.98 -> 15.65 fF (of it 3.74 fF between the two latch nodes, 2.12 fF to the
   latch tail), chain stage nodes 9.9-10.2 -> 21.3-24.3 fF, DAC cascode bias 10.3 -> 28.2 fF, tail node 8.7 ->
   16.7 fF, switch gates 5.4-5.7 -> 10.2-10.4 fF; ground and supply nets lose their doubled share (vss 369 ->
   116 fF on the chain). The extracted rows move accordingly (tt / ss / ff):
   | row | before (fifth session) | now |
   |---|---|---|
   | adder settling (ps, <= 208) | 220 / 224 / 210 | 206 / 210 / 196 |
   | DAC settling (ps, <= 208) | 331 / 344 / 318 | 563 / 612 / 544 |
   | DAC glitch (pV s, <= 2.1) | 2.50 / 2.81 / 2.25 | 2.93 / 3.31 / 2.63 |
   | chain bandwidth (MHz, >= 300) | passed | 267.5 / 265.1 / 270.6 |
   | loop delay (ns, 1.033..1.2) | 1.034 / 1.119 / 0.964 | 1.233 / 1.336 / 1.146 |
   | quantizer clock-to-Q (ps, <= 417) | passed | 382 / 478 / 305 |
   | resonator (all rows but P1dB) | pass | pass (item 34) |
   The tile: DRC 0 with density, LVS match, 0.2863 mm2 (681.2 x 420.2 um); the extracted view is now trimmable
   in place (R1 296.2 MHz Q 38.9, R2 300.4 / 41.4, R3 304.2 / 37.4; before, R1 could not be trimmed, item 30);
   48-cycle extracted transient at tt 14.81 mW. Probes on the DAC (extracted tt, the bench's NRZ pattern): the
   late settling is a slow tail of +0.10..0.15 mV (0.1-0.15 % of the 100 mV step, against the 0.1 mV tolerance)
   that decays over 1-2 ns, in the RC view and in the C-only view alike (not wire R), absent in the schematic;
   at each edge the cascode bias vbc kicks +20 mV (schematic +3 mV) and the tail node t1 +21 mV (+5 mV).
   Removing single couplings from the netlist did not remove the tail (settling with the t1-cs 6.0 fF removed 570
   ps, t1-ib_fs 1.8 fF removed 572 ps, vbc-cd / vbc-cs 4.4 fF removed 560 ps, against 563 ps). A 1-2 ns decay
   fits the tail-mirror gate (ib_fs, about 1 pF of decoupling on the diode's 1-2 mS), and the probe confirms it:
   ib_fs kicks by several mV at each edge on the extracted view (+-0.2 mV, symmetric, on the schematic) and
   relaxes with a 0.25 mV tail over 2-3 ns that vo follows; with ib_fs held at its DC voltage by an ideal source
   (a probe only) the tail is gone but the step itself is slower (settling 425 ps on every edge, the main
   transition about 100 ps later than the schematic's: more capacitance on cs and the switch gates). Two things
   to fix: the charge into the tail-mirror gate (its path not found: the single couplings above are not it;
   next, the tail devices' own gate-drain charge with t1 kicking 4x the schematic's) and the switch node's
   capacitance; open. Quantizer probe:
   a grounded shield between the latch nodes' tracks (and between qi / qbi) drew DRC 0 / LVS match but left the
   extracted clock-to-Q as it was (383 / 480 / 306 ps): the latch-node coupling is not what slows it. Adder:
   the diode loads at 30 or 32 fingers (28 drawn) give 204 / 208 / 196 ps, at the limit, not adopted.
39. **ngspice's OpenMP threads (run time, all issues).** ngspice 45 here is built with OpenMP and runs 2 threads per
   process by default (its spinit; OMP_NUM_THREADS does not change it); the flows run several decks as parallel
   processes, and libgomp's spinning waits then starve each other: one quantizer resolve deck alone 1.3-1.8 s, two
   of them sharing two cores 135-242 s, the same two with `set num_threads=1` 1.6 s, with OMP_WAIT_POLICY=passive
   1.8 s, each pinned to its own core 1.9 s. A clean-clone `.ci/run` restricted to two cores (taskset) had spent
   over 35 min in the quantizer fixture alone. `run_deck` now appends `set num_threads=1` to its copy of the kit's
   .spiceinit and `kit_env` sets OMP_WAIT_POLICY=passive. The CI's quantizer fixture also benches the schematic at
   tt only (make run keeps tt / ss / ff).
