* lna op: supply current, collector currents and collector-emitter voltages
* {{ generated }}
vvcc vcc 0 {vdd}
xdut in out vcc 0 lna

.control
op
let idd_ma = -i(vvcc)*1000
let q1_ie_ma = -({% for name in q1 %}{{ "" if loop.first else " + " }}@q.xdut.x{{ name|lower }}.qnpn13g2[ie]{% endfor %})*1000
echo idd_ma = $&idd_ma
echo q1_ie_ma = $&q1_ie_ma
let vce = vector({{ hbts|length }})
{% for name, collector, emitter in hbts %}
let vce_{{ name|lower }}_v = {{ collector }} - {{ emitter }}
let ic_{{ name|lower }}_ma = @q.xdut.x{{ name|lower }}.qnpn13g2[ic]*1000
let vce[{{ loop.index0 }}] = vce_{{ name|lower }}_v
echo vce_{{ name|lower }}_v = $&vce_{{ name|lower }}_v
echo ic_{{ name|lower }}_ma = $&ic_{{ name|lower }}_ma
{% endfor %}
let vce_max_v = vecmax(vce)
echo vce_max_v = $&vce_max_v
.endc
.end
