* sorezo resonator bench: {{ bench }} ({{ form }} form), corner {{ corner.name }}, {{ corner.temp_c }} C
{{ corner.lib_lines() }}
.include {{ dut }}
.param vdd={{ corner.vdd_v }} ibf={{ ib_f0_ua }}u ibq={{ ib_q_ua }}u vcm={{ vin_cm_v }}
Vdd vdd 0 {vdd}
Vss vss 0 0
* bias-current inputs: ideal stimulus from the bench, into the cell's mirror diodes
Ibf vdd ib_f0 {ibf}
Ibq vdd ib_q {ibq}
* the trim DAC's output capacitance on each bias pin (about 0.5 pF: its drains and wiring); without it the
* extracted netlist's transient stalls on the ideal current source feeding the milliohm-wired mirror diode
Cbf ib_f0 0 0.5p
Cbq ib_q 0 0.5p
* differential input: inp = vcm + vd/2, inn = vcm - vd/2 (bench-only ideal E sources)
Ein inp cmn vd 0 0.5
Eip cmn 0 vcmn 0 1
Vcm vcmn 0 {vcm}
Ein2 inn cmn vd 0 -0.5
* next-stage load on each output
Clp outp 0 {{ c_load_ff }}f
Cln outn 0 {{ c_load_ff }}f
Clxp outxp 0 {{ c_load_ff }}f
Clxn outxn 0 {{ c_load_ff }}f
Xres vdd vss inp inn outp outn ib_f0 ib_q outxp outxn resonator
