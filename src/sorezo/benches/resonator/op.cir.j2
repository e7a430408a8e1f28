{% include 'common.j2' %}
Vd vd 0 0
.control
{{ corner.control_lines() }}op
let idd = -i(vdd)
echo "SOREZO idd_a $&idd"
let pw = idd*{{ corner.vdd_v }}
echo "SOREZO power_w $&pw"
let vocm = (v(outp)+v(outn))/2
echo "SOREZO out_cm_v $&vocm"
let vxcm = (v(outxp)+v(outxn))/2
echo "SOREZO outx_cm_v $&vxcm"
let voff = v(outp)-v(outn)
echo "SOREZO out_offset_v $&voff"
{% for dev in mos %}{% for q in quantities %}
echo "SOREZO op.{{ dev.name }}.{{ q }} $&@n.xres.x{{ dev.name|lower }}.n{{ dev.model }}[{{ q }}]"
{%- endfor %}
{% endfor %}
.endc
.end
