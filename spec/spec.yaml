# sorezo specification table: data, not code.
# Each row: id, cell that measures it, named measurement in build/<cell>/report.json, unit,
# the brief's figure (the 0.18 um reference design), our limit (min/max), conditions, bench.
# Limits were set once at the first milestone; see PORTING.md "Spec limits" for the reasons.
# Rows that no cell measures yet stay in the table and print as "not measured" (not passing).
corners: [tt, ss, ff]
rows:
  # ---- system ----
  - id: sndr
    name: SNDR in 10 MHz around 300 MHz
    cell: modulator
    measure: sndr_db
    unit: dB
    brief: 75
    limit: {min: 55}
    conditions: "fs 1.2 GHz, f0 300 MHz, -6 dBFS tone; CT behavioural loop (src/sorezo/loop) fed with the cells' measured values (extracted view where present); not a transistor-level modulator run"
    bench: loop_model
    report: loop            # build/loop/report.json, written by `sorezo.cli run` (loop entry)
    views: [behavioural]
  - id: loop_sqnr_ideal
    name: Ideal CT loop SQNR (no circuit non-ideality)
    cell: modulator
    measure: sqnr_ideal_db
    unit: dB
    brief: 95
    limit: {min: 75}
    conditions: "-6 dBFS tone, 10 MHz at 300 MHz (OSR 60), 1-bit, 1.4 T excess delay, coefficients as used by the sndr row; same value in every corner"
    bench: loop_model
    report: loop
    views: [behavioural]
  - id: power_total
    name: Modulator power
    cell: modulator
    measure: power_mw
    unit: mW
    brief: 29
    limit: {max: 20}
    conditions: "1.2 V, transient supply current"
    bench: tran
  - id: area_total
    name: Modulator area
    cell: modulator
    measure: area_mm2
    unit: mm2
    brief: 0.9
    limit: {max: 0.3}
    conditions: "layout bounding box"
    bench: layout
  # ---- resonator ----
  - id: res_f0
    name: Resonator f0 after bias trim
    cell: resonator
    measure: f0_mhz
    unit: MHz
    brief: 300
    limit: {min: 297, max: 303}
    conditions: "ib_f0, ib_q trimmed per corner (bench currents), 1.2 V, 27 C, 20 fF load"
    bench: ac
  - id: res_f0_untrimmed
    name: Resonator f0 at nominal bias (trim range needed)
    cell: resonator
    measure: f0_nominal_bias_mhz
    unit: MHz
    brief: null
    limit: {min: 210, max: 390}
    conditions: "nominal ib_f0, ib_q; must fall inside the f0 trim range (+-30 %)"
    bench: ac
  - id: res_q
    name: Resonator Q after trim (-3 dB bandwidth)
    cell: resonator
    measure: q_3db
    unit: ""
    brief: 50
    limit: {min: 30}
    conditions: "Q trim through the NIC current, damped (phase slope < 0 at the peak)"
    bench: ac
  - id: res_gnic_ratio
    name: NIC conductance over the loss conductance on the resonator node (eq. 17, below 1)
    cell: resonator
    measure: gnic_over_gloss
    unit: ""
    brief: null
    limit: {max: 1.0}
    conditions: "op at the trimmed bias; g_loss = output conductances on x and y referred to x (pair gyrator, hand.py); leaves out the cascode's excess phase, so the .ac Q and the kick are the stability proof (PORTING.md, item 15)"
    views: [schematic]   # hand analysis needs the schematic's device roles (.op by device name)
    bench: op
  - id: res_ringdown
    name: Kick response late/early amplitude (ring-down, not oscillation)
    cell: resonator
    measure: kick_worst_late_over_early
    unit: ""
    brief: null
    limit: {max: 0.5}
    conditions: "worst of a 1 mV (linear) and a 10 mV (about 8x input P1dB) half-period kick, trimmed bias"
    bench: kick
  - id: res_f0_vs_hand
    name: .ac f0 over eq. (14) prediction (node C incl. C_nic)
    cell: resonator
    measure: f0_ac_over_hand
    unit: ""
    brief: null
    limit: {min: 0.75, max: 1.25}
    conditions: "eq. (14) with .op gm and the node capacitances (incl. C_nic, as in eq. 17); +-25 %: Miller/bootstrap and the NIC's own gyration are neglected"
    views: [schematic]   # hand analysis needs the schematic's device roles (.op by device name)
    bench: ac
  - id: res_f0_noise_vs_hand
    name: Output-noise peak frequency over eq. (14) prediction
    cell: resonator
    measure: f0_noise_over_hand
    unit: ""
    brief: null
    limit: {min: 0.75, max: 1.25}
    conditions: "peak of the .noise output spectrum (f0 +- 5 MHz sweep) over eq. (14); same tolerance as .ac"
    views: [schematic]   # hand analysis needs the schematic's device roles (.op by device name)
    bench: noise
  - id: res_noise_in
    name: Input-referred noise integrated over f0 +-5 MHz
    cell: resonator
    measure: inoise_int_uv
    unit: uVrms
    brief: null
    limit: {max: 22}
    conditions: "differential, trimmed bias; budget: 100 mVpp full scale, -6 dBFS tone, 55 dB, half the noise power thermal (PORTING.md)"
    bench: noise
  - id: res_linear_range
    name: Input 1 dB compression at f0
    cell: resonator
    measure: p1db_in_mv_pp
    unit: mVpp
    brief: 10
    limit: {min: 4}   # loop model: output 1 dB point >= 1.5 FS units at Q 40, V_FS 50 mV (PORTING.md)
    conditions: "differential sine at f0, trimmed bias (Q 40); compression referred to the gain at 0.05 mVpp (small signal)"
    views: [schematic]   # .tran on the schematic; post-layout reruns .op/.ac/.noise and the kick
    bench: tran
  - id: res_power
    name: Resonator power (share of the total)
    cell: resonator
    measure: power_mw
    unit: mW
    brief: null
    limit: {max: 3.0}
    conditions: "1.2 V, trimmed bias, including the bias input currents"
    bench: op
  - id: res_headroom
    name: Smallest saturation margin vds - vdsat
    cell: resonator
    measure: min_sat_margin_mv
    unit: mV
    brief: null
    limit: {min: 50}
    conditions: "all devices, trimmed bias"
    bench: op
  - id: res_drc
    name: Resonator DRC errors (full deck, no density)
    cell: resonator
    measure: drc_errors
    unit: ""
    brief: null
    limit: {max: 0}
    conditions: "kit KLayout deck, --antenna, --no_density"
    bench: drc
  - id: res_lvs
    name: Resonator LVS match (pins and sizes)
    cell: resonator
    measure: lvs_match
    unit: ""
    brief: null
    limit: {min: 1}
    conditions: "kit KLayout LVS, deep mode"
    bench: lvs
  # ---- subtractor (Fig. 9) ----
  - id: sub_gain
    name: Subtractor gain u -> out at 300 MHz (differential)
    cell: subtractor
    measure: gain_f0
    unit: V/V
    brief: null
    limit: {min: 0.4, max: 1.2}
    conditions: "ib 50 uA, input at 0.85 V common mode, 400 fF per output (resonator coupler), DAC I_fs/2 per summing node"
    bench: ac
  - id: sub_dac_fs
    name: Subtractor DAC full scale referred to the input (2 I_fs x transresistance / gain, 300 MHz)
    cell: subtractor
    measure: dac_fs_equiv_mvpp
    unit: mVpp
    brief: null
    limit: {min: 80, max: 120}
    conditions: "DAC current I_fs = 200 uA (cells/dac.py nominal) drawn from the summing nodes dacp/dacn"
    bench: ac
  - id: sub_bw
    name: Subtractor -3 dB bandwidth
    cell: subtractor
    measure: bw_3db_ghz
    unit: GHz
    brief: null
    limit: {min: 1.0}
    conditions: "400 fF per output"
    bench: ac
  - id: sub_delay
    name: Subtractor DAC-path delay at 300 MHz (phase lag / 2 pi f0)
    cell: subtractor
    measure: dac_delay_f0_ps
    unit: ps
    brief: null
    limit: {max: 167}
    conditions: "DAC current -> output; adds to the excess loop delay; 0.2 T"
    bench: ac
  - id: sub_noise_in
    name: Subtractor input-referred noise in 300 MHz +- 5 MHz
    cell: subtractor
    measure: inoise_int_uv
    unit: uVrms
    brief: null
    limit: {max: 16}
    conditions: "differential, referred to u, DAC current sinks ideal (noiseless)"
    bench: noise
  - id: sub_p1db
    name: Subtractor input 1 dB compression at 300 MHz
    cell: subtractor
    measure: p1db_in_mv_pp
    unit: mVpp
    brief: null
    limit: {min: 100}
    conditions: "differential sine on u; full scale about 100 mVpp (sub_dac_fs)"
    views: [schematic]
    bench: tran
  - id: sub_hd3
    name: Subtractor HD3 at 50 mVpp (-6 dBFS), 300 MHz
    cell: subtractor
    measure: hd3_50mvpp_dbc
    unit: dBc
    brief: null
    limit: {max: -40}
    conditions: "differential sine on u"
    views: [schematic]
    bench: tran
  - id: sub_offset
    name: Subtractor input-referred offset, sigma over fixed-seed mismatch runs
    cell: subtractor
    measure: offset_sigma_mv
    unit: mV
    brief: null
    limit: {max: 3}
    conditions: "mos_<corner>_mismatch, seeds 1..8 (short) / 1..30 (long), output offset / gain of the same seed"
    views: [schematic]
    bench: mc
  - id: sub_out_cm
    name: Subtractor output common mode
    cell: subtractor
    measure: out_cm_v
    unit: V
    brief: null
    limit: {min: 0.2, max: 0.5}
    conditions: "drives the resonator's PMOS input coupler"
    bench: op
  - id: sub_power
    name: Subtractor power
    cell: subtractor
    measure: power_mw
    unit: mW
    brief: null
    limit: {max: 2.5}
    conditions: "1.2 V, including the bias input current"
    bench: op
  - id: sub_headroom
    name: Subtractor smallest saturation margin vds - vdsat
    cell: subtractor
    measure: min_sat_margin_mv
    unit: mV
    brief: null
    limit: {min: 50}
    conditions: "all devices, no signal"
    bench: op
  - id: sub_drc
    name: Subtractor DRC errors (full deck, no density)
    cell: subtractor
    measure: drc_errors
    unit: ""
    brief: null
    limit: {max: 0}
    conditions: "kit KLayout deck, --no_density"
    bench: drc
  - id: sub_lvs
    name: Subtractor LVS match
    cell: subtractor
    measure: lvs_match
    unit: ""
    brief: null
    limit: {min: 1}
    conditions: "kit KLayout LVS, deep mode"
    bench: lvs
  # ---- adder (Fig. 3 Sigma) ----
  - id: add_weight_err
    name: Adder weight accuracy, largest relative error against A_H/A_L (common scale removed)
    cell: adder
    measure: weight_max_err_pct
    unit: "%"
    brief: null
    limit: {max: 5}
    conditions: "gain of each input at 300 MHz vs loop.ct.derive_scaled(); least-squares common scale"
    bench: ac
  - id: add_weight_sign
    name: Adder weight signs match the loop coefficients
    cell: adder
    measure: weight_sign_ok
    unit: ""
    brief: null
    limit: {min: 1}
    conditions: "real part of each input's gain at 300 MHz"
    bench: ac
  - id: add_bw
    name: Adder -3 dB bandwidth (slowest input)
    cell: adder
    measure: bw_3db_ghz
    unit: GHz
    brief: null
    limit: {min: 3}
    conditions: "20 fF per output (comparator input)"
    bench: ac
  - id: add_settle
    name: Adder 1 % settling after an input step
    cell: adder
    measure: settle_1pct_ps
    unit: ps
    brief: null
    limit: {max: 208}
    conditions: "50 mV differential step on the A_H1 input; T/4 at 1.2 GHz"
    bench: tran
  - id: add_power
    name: Adder power
    cell: adder
    measure: power_mw
    unit: mW
    brief: null
    limit: {max: 2.0}
    conditions: "1.2 V, including the bias input current"
    bench: op
  - id: add_headroom
    name: Adder smallest saturation margin vds - vdsat
    cell: adder
    measure: min_sat_margin_mv
    unit: mV
    brief: null
    limit: {min: 50}
    conditions: "all devices, inputs at 0.40 V common mode"
    bench: op
  - id: add_drc
    name: Adder DRC errors (full deck, no density)
    cell: adder
    measure: drc_errors
    unit: ""
    brief: null
    limit: {max: 0}
    conditions: "kit KLayout deck, --no_density"
    bench: drc
  - id: add_lvs
    name: Adder LVS match
    cell: adder
    measure: lvs_match
    unit: ""
    brief: null
    limit: {min: 1}
    conditions: "kit KLayout LVS, deep mode"
    bench: lvs
  # ---- later cells ----
  - id: dac_settling
    name: Feedback DAC settling to 0.5 LSB
    cell: dac
    measure: settling_ps
    unit: ps
    brief: null
    limit: {max: 208}
    conditions: "T/4 at 1.2 GHz; from the data edge (50 % of d), worst edge of an NRZ pattern; LSB = step / 2^9 (55 dB SNDR, PORTING.md); 250 ohm to 1.2 V || 50 fF per side, d/db through 1 kohm"
    bench: tran
  - id: dac_fs_error
    name: Feedback DAC full-scale current error (untrimmed, nominal ib_fs)
    cell: dac
    measure: fs_error_pct
    unit: "%"
    brief: null
    limit: {min: -10, max: 10}
    conditions: "I_fs target 200 uA at ib_fs = 25 uA; half-difference of the differential output current, d high vs low (.op)"
    bench: op
  - id: dac_k0
    name: Direct DAC-to-quantizer path over the main DAC (loop coefficient k0) error
    cell: dac
    measure: k0_error_pct
    unit: "%"
    brief: null
    limit: {min: -5, max: 5}
    conditions: "I_dir / I_fs against |k0| = 0.2928 from loop/ct.py derive()"
    bench: op
  - id: dac_glitch
    name: Feedback DAC transient error area per edge (glitch energy)
    cell: dac
    measure: glitch_pvs
    unit: pV*s
    brief: null
    limit: {max: 2.1}
    conditions: "integral of |vo - ideal step at vo's own 50 % crossing| over the bit period, worst edge, differential, loads as dac_settling"
    bench: tran
  - id: dac_glitch_isi
    name: Feedback DAC code-dependent glitch (rising minus falling error area)
    cell: dac
    measure: glitch_isi_pvs
    unit: pV*s
    brief: null
    limit: {max: 0.26}
    conditions: "|mean signed error area of rising edges - of falling edges| against the ideal step at the data edge"
    bench: tran
  - id: dac_zout
    name: Feedback DAC output impedance at 300 MHz (smaller of on/off side)
    cell: dac
    measure: zout_kohm
    unit: kohm
    brief: null
    limit: {min: 10}
    conditions: "d high, each output held at its loaded DC level, the other AC grounded"
    bench: ac
  - id: dac_power
    name: Feedback DAC power
    cell: dac
    measure: power_mw
    unit: mW
    brief: null
    limit: {max: 1.0}
    conditions: "1.2 V x mean vss-pin current over the NRZ pattern (supply, bias, output currents)"
    bench: tran
  - id: dac_headroom
    name: Feedback DAC smallest saturation margin (tails, cascodes, switches, reference)
    cell: dac
    measure: min_sat_margin_mv
    unit: mV
    brief: null
    limit: {min: 30}
    conditions: ".op, d high, loads as dac_settling"
    views: [schematic]   # .op by device name
    bench: op
  - id: dac_drc
    name: Feedback DAC DRC errors (full deck, no density)
    cell: dac
    measure: drc_errors
    unit: ""
    brief: null
    limit: {max: 0}
    conditions: "kit KLayout deck, --antenna, --no_density"
    bench: drc
  - id: dac_lvs
    name: Feedback DAC LVS match (pins and sizes)
    cell: dac
    measure: lvs_match
    unit: ""
    brief: null
    limit: {min: 1}
    conditions: "kit KLayout LVS, deep mode"
    bench: lvs
  - id: loop_delay
    name: Excess loop delay, comparator chain + quantizer clock-to-Q (DAC allocation 50 ps excluded)
    cell: comparator_chain
    measure: loop_delay_ns
    unit: ns
    brief: 1.17
    limit: {min: 1.033, max: 1.200}
    conditions: "chain 50 % delay for a 10 mV differential step + quantizer clock-to-Q at 10 mV, same corner; 1.4 T - 50 ps DAC = 1.117 ns +- 0.1 T (loop model: SNDR within 1.4 dB at +-0.1 T, unstable at +0.2 T; PORTING.md)"
    bench: tran
  # ---- comparator chain ----
  - id: cc_gain
    name: Comparator chain differential DC gain
    cell: comparator_chain
    measure: gain_dc
    unit: V/V
    brief: null
    limit: {min: 10}
    conditions: "small-signal .ac, 0.45 V input common mode, 10 fF per output, nominal ib"
    bench: ac
  - id: cc_bandwidth
    name: Comparator chain -3 dB bandwidth
    cell: comparator_chain
    measure: bw_mhz
    unit: MHz
    brief: null
    limit: {min: 300}
    conditions: "f0 inside the chain's pass band, so that the chain acts as a delay at f0, not a band limit"
    bench: ac
  - id: cc_power
    name: Comparator chain power
    cell: comparator_chain
    measure: power_mw
    unit: mW
    brief: null
    limit: {max: 0.5}
    conditions: "1.2 V, .op, including the bias current"
    bench: op
  - id: cc_drc
    name: Comparator chain DRC errors (full deck, no density)
    cell: comparator_chain
    measure: drc_errors
    unit: ""
    brief: null
    limit: {max: 0}
    conditions: "kit KLayout deck, --antenna, --no_density"
    bench: drc
  - id: cc_lvs
    name: Comparator chain LVS match
    cell: comparator_chain
    measure: lvs_match
    unit: ""
    brief: null
    limit: {min: 1}
    conditions: "kit KLayout LVS, deep mode"
    bench: lvs
  # ---- quantizer ----
  - id: q_resolve
    name: Quantizer smallest input resolved within the evaluation half period
    cell: quantizer
    measure: smallest_resolved_mv
    unit: mV
    brief: null
    limit: {max: 1.0}
    conditions: "1.2 GHz, fixed +-sign pattern, every decision right and q/qb at the rails before the next clock edge; amplitudes 10, 1, 0.3, 0.1, 0.01, 0.001 mV (short form)"
    bench: tran
  - id: q_clk_to_q
    name: Quantizer clock-to-Q (later of q, qb)
    cell: quantizer
    measure: t_cq_ps
    unit: ps
    brief: null
    limit: {max: 417}
    conditions: "10 mV differential input, 20 fF on q and qb, 20 ps clock edges; T/2: the StrongARM resets at T/2"
    bench: tran
  - id: q_metastability
    name: Quantizer probability of a decision later than T/2
    cell: quantizer
    measure: meta_p_error
    unit: ""
    brief: null
    limit: {max: 1.0e-3}
    conditions: "V_min = V_ref exp(-(T/2 - t_cq(V_ref))/tau), tau from t_cq against ln(1/vin); input uniform over +-200 mV"
    bench: tran
  - id: q_offset
    name: Quantizer input offset, Monte Carlo sigma
    cell: quantizer
    measure: offset_sigma_mv
    unit: mV
    brief: null
    limit: {max: 5.0}
    conditions: "mos_tt_mismatch seeds 1..20 (short form: tt only) / mos_<corner>_mismatch seeds 1..50 (long), coarse staircase 4 mV over +-60 mV, then 0.5 mV (short) / 0.1 mV (long) over +-5 mV around its trip point"
    views: [schematic]   # Monte Carlo on the schematic only
    bench: tran
  - id: q_kickback
    name: Quantizer kickback, differential peak at its input
    cell: quantizer
    measure: kick_diff_peak_mv
    unit: mV
    brief: null
    limit: {max: 20}
    conditions: "2.5 kOhm source resistance per side (the chain's last stage), +-1 mV input pattern"
    bench: tran
  - id: q_power
    name: Quantizer power at 1.2 GHz
    cell: quantizer
    measure: power_mw
    unit: mW
    brief: null
    limit: {max: 0.5}
    conditions: "vdd supply only (the clock drivers' power is reported as clk_power_mw), 10 mV input, decisions changing"
    bench: tran
  - id: q_drc
    name: Quantizer DRC errors (full deck, no density)
    cell: quantizer
    measure: drc_errors
    unit: ""
    brief: null
    limit: {max: 0}
    conditions: "kit KLayout deck, --antenna, --no_density"
    bench: drc
  - id: q_lvs
    name: Quantizer LVS match
    cell: quantizer
    measure: lvs_match
    unit: ""
    brief: null
    limit: {min: 1}
    conditions: "kit KLayout LVS, deep mode"
    bench: lvs
  # ---- trim DACs and calibration (issue 5) ----
  - id: cal_f0
    name: Resonator f0 after calibration through the trim DACs
    cell: resonator
    measure: f0_trimmed_mhz
    unit: "MHz"
    brief: 300
    limit: {min: 297, max: 303}
    conditions: "integer codes on the transistor-level trim_f0/trim_q DACs, searched from .ac responses; schematic and extracted resonator; 1.2 V, 27 C (sf/fs and -20/85 C in build/calibration/report.json)"
    report: calibration
    views: [schematic, extracted]
    bench: calibrate
  - id: cal_q
    name: Resonator Q after calibration (damped)
    cell: resonator
    measure: q_trimmed
    unit: ""
    brief: 50
    limit: {min: 30}
    conditions: "-3 dB Q at the calibrated codes, phase slope < 0 at the peak (else not measured)"
    report: calibration
    views: [schematic, extracted]
    bench: calibrate
  - id: cal_gnic
    name: g_nic/g_loss at the calibrated codes (eq. 17, below 1)
    cell: resonator
    measure: gnic_over_gloss
    unit: ""
    brief: null
    limit: {max: 1.0}
    conditions: ".op at the codes, hand analysis (PORTING.md topology change 6)"
    report: calibration
    views: [schematic]
    bench: calibrate
  - id: cal_ringdown
    name: Kick late/early amplitude at the calibrated codes
    cell: resonator
    measure: kick_late_over_early
    unit: ""
    brief: null
    limit: {max: 0.5}
    conditions: "10 mV half-period kick, 60 cycles"
    report: calibration
    views: [schematic, extracted]
    bench: calibrate
  - id: cal_dac_fs
    name: Feedback DAC full-scale error after trim
    cell: dac
    measure: dac_fs_error_pct
    unit: "%"
    brief: null
    limit: {min: -1, max: 1}
    conditions: "trim_fs code on ib_fs, I_fs from the output voltage over R_L, d high"
    report: calibration
    views: [schematic, extracted]
    bench: calibrate
  - id: trim_f0_dnl
    name: f0 trim DAC largest |DNL|
    cell: trim_f0
    measure: dnl_max_lsb
    unit: "LSB"
    brief: null
    limit: {max: 0.5}
    conditions: "all codes (schematic), carry codes (extracted), iout held mid-compliance"
    bench: op
  - id: trim_f0_compliance
    name: f0 trim DAC full-scale change over the output compliance range
    cell: trim_f0
    measure: compliance_error_pct
    unit: "%"
    brief: null
    limit: {max: 2}
    conditions: "full-scale code, iout swept over the load pin's range (params vout_min_v..vout_max_v)"
    bench: dc
  - id: trim_f0_fs
    name: f0 trim DAC full-scale error
    cell: trim_f0
    measure: full_scale_error_pct
    unit: "%"
    brief: null
    limit: {min: -5, max: 5}
    conditions: "ideal reference current ref_units x LSB"
    bench: op
  - id: trim_f0_drc
    name: f0 trim DAC DRC errors (full deck, no density)
    cell: trim_f0
    measure: drc_errors
    unit: ""
    brief: null
    limit: {max: 0}
    conditions: "kit KLayout deck, --antenna, --no_density"
    bench: drc
  - id: trim_f0_lvs
    name: f0 trim DAC LVS match
    cell: trim_f0
    measure: lvs_match
    unit: ""
    brief: null
    limit: {min: 1}
    conditions: "kit KLayout LVS, deep mode"
    bench: lvs
  - id: trim_q_dnl
    name: Q trim DAC largest |DNL|
    cell: trim_q
    measure: dnl_max_lsb
    unit: "LSB"
    brief: null
    limit: {max: 0.5}
    conditions: "all codes (schematic), carry codes (extracted), iout held mid-compliance"
    bench: op
  - id: trim_q_compliance
    name: Q trim DAC full-scale change over the output compliance range
    cell: trim_q
    measure: compliance_error_pct
    unit: "%"
    brief: null
    limit: {max: 2}
    conditions: "full-scale code, iout swept over the load pin's range (params vout_min_v..vout_max_v)"
    bench: dc
  - id: trim_q_fs
    name: Q trim DAC full-scale error
    cell: trim_q
    measure: full_scale_error_pct
    unit: "%"
    brief: null
    limit: {min: -5, max: 5}
    conditions: "ideal reference current ref_units x LSB"
    bench: op
  - id: trim_q_drc
    name: Q trim DAC DRC errors (full deck, no density)
    cell: trim_q
    measure: drc_errors
    unit: ""
    brief: null
    limit: {max: 0}
    conditions: "kit KLayout deck, --antenna, --no_density"
    bench: drc
  - id: trim_q_lvs
    name: Q trim DAC LVS match
    cell: trim_q
    measure: lvs_match
    unit: ""
    brief: null
    limit: {min: 1}
    conditions: "kit KLayout LVS, deep mode"
    bench: lvs
  - id: trim_fs_dnl
    name: DAC full-scale trim DAC largest |DNL|
    cell: trim_fs
    measure: dnl_max_lsb
    unit: "LSB"
    brief: null
    limit: {max: 0.5}
    conditions: "all codes (schematic), carry codes (extracted), iout held mid-compliance"
    bench: op
  - id: trim_fs_compliance
    name: DAC full-scale trim DAC full-scale change over the output compliance range
    cell: trim_fs
    measure: compliance_error_pct
    unit: "%"
    brief: null
    limit: {max: 2}
    conditions: "full-scale code, iout swept over the load pin's range (params vout_min_v..vout_max_v)"
    bench: dc
  - id: trim_fs_fs
    name: DAC full-scale trim DAC full-scale error
    cell: trim_fs
    measure: full_scale_error_pct
    unit: "%"
    brief: null
    limit: {min: -5, max: 5}
    conditions: "ideal reference current ref_units x LSB"
    bench: op
  - id: trim_fs_drc
    name: DAC full-scale trim DAC DRC errors (full deck, no density)
    cell: trim_fs
    measure: drc_errors
    unit: ""
    brief: null
    limit: {max: 0}
    conditions: "kit KLayout deck, --antenna, --no_density"
    bench: drc
  - id: trim_fs_lvs
    name: DAC full-scale trim DAC LVS match
    cell: trim_fs
    measure: lvs_match
    unit: ""
    brief: null
    limit: {min: 1}
    conditions: "kit KLayout LVS, deep mode"
    bench: lvs
