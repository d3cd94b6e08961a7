* lna op: supply current, collector currents and collector-emitter voltages
* {{ generated }}
vvcc vcc 0 {vdd}
xdut in out vcc 0 lna

.control
op
let idd_ma = -i(vvcc)*1000
* the input pair shares every net, so extraction cannot keep its names; its sink carries the same current
let q1_ie_ma = @q.xdut.x{{ q1_sink|lower }}.qnpn13g2[ic]*1000
echo idd_ma = $&idd_ma
echo q1_ie_ma = $&q1_ie_ma
let vce = vector({{ hbts|length }})
{% for name, collector, emitter in hbts %}
let vce_{{ name|lower }}_v = {{ collector }} - {{ emitter }}
let vce[{{ loop.index0 }}] = vce_{{ name|lower }}_v
echo vce_{{ name|lower }}_v = $&vce_{{ name|lower }}_v
{% if name not in q1 %}
let ic_{{ name|lower }}_ma = @q.xdut.x{{ name|lower }}.qnpn13g2[ic]*1000
echo ic_{{ name|lower }}_ma = $&ic_{{ name|lower }}_ma
{% endif %}
{% endfor %}
let vce_max_v = vecmax(vce)
echo vce_max_v = $&vce_max_v
.endc
.end
