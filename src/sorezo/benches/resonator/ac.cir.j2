{% include 'common.j2' %}
Vd vd 0 dc 0 ac 1
.control
{{ corner.control_lines() }}ac lin {{ n_points }} {{ f_start_hz }} {{ f_stop_hz }}
let h = v(outp)-v(outn)
let hr = real(h)
let hi = imag(h)
let hx = v(outxp)-v(outxn)
let xr = real(hx)
let xi = imag(hx)
wrdata {{ out_file }} hr hi xr xi
echo "SOREZO done 1"
.endc
.end
