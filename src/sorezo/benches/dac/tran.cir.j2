{% include 'common.j2' %}
.option reltol={{ reltol }} abstol=1e-13 vntol=1e-7 method={{ method }}
Vlp lp 0 {vdd}
Vln ln 0 {vdd}
Vldp ldp 0 {vdd}
Vldn ldn 0 {vdd}
Rlp lp outp {{ r_load }}
Rln ln outn {{ r_load }}
Rldp ldp dirp {{ r_dir_load }}
Rldn ldn dirn {{ r_dir_load }}
Clp outp 0 {{ c_load_ff }}f
Cln outn 0 {{ c_load_ff }}f
Cldp dirp 0 {{ c_dir_load_ff }}f
Cldn dirn 0 {{ c_dir_load_ff }}f
* complementary rail-to-rail NRZ data (the quantizer's SR latch), {{ t_rise * 1e12 }} ps edges
* through {{ r_drive }} ohm: the latch's output resistance
Vd ds 0 pwl({{ pwl_d }})
Vdb dbs 0 pwl({{ pwl_db }})
Rd ds d {{ r_drive }}
Rdb dbs db {{ r_drive }}
Xdut vdd vss d db outp outn dirp dirn ib_fs dac
.control
{{ corner.control_lines() }}tran {{ t_step }} {{ t_stop }} 0 {{ t_max }}
let vo = v(outn)-v(outp)
let vdir = v(dirn)-v(dirp)
let vcm = (v(outn)+v(outp))/2
let iss = i(vss)
linearize vo vdir vcm iss v(d)
wrdata {{ out_file }} vo vdir vcm iss v(d)
echo "SOREZO done 1"
.endc
.end
