* lna op: supply current, HBT voltages and currents, mirror output headroom, thin-oxide voltages
* {{ generated }}
vvcc vcc 0 {vdd}
xdut in out vcc 0 lna

* replica units of the mirror outputs
* extraction renumbers the MOS devices, so vdss is read from a replica biased at the output's own gate and
* drain voltage. mm_ok=0 holds the replica at the nominal draw in mismatch runs.
{% for sink in sinks %}
vrep_{{ sink.name }}_g rep_{{ sink.name }}_g 0 0
vrep_{{ sink.name }}_d rep_{{ sink.name }}_d 0 0
xrep_{{ sink.name }} rep_{{ sink.name }}_d rep_{{ sink.name }}_g 0 0 sg13_lv_nmos {{ sink.unit }} m=1 mm_ok=0
{% endfor %}

.control
op
let idd_ma = -i(vvcc)*1000
echo idd_ma = $&idd_ma

* collector-emitter voltages
let vce = vector({{ hbts|length }})
{% for hbt in hbts %}
let vce_{{ hbt.name }}_v = {{ hbt.vce }}
let vce[{{ loop.index0 }}] = vce_{{ hbt.name }}_v
echo vce_{{ hbt.name }}_v = $&vce_{{ hbt.name }}_v
{% endfor %}
let vce_max_v = vecmax(vce)
echo vce_max_v = $&vce_max_v

* base-collector voltages, diodes left out
{% set transistors = hbts|rejectattr("diode")|list %}
let vbc = vector({{ transistors|length }})
{% for hbt in transistors %}
let vbc_{{ hbt.name }}_v = {{ hbt.vbc }}
let vbc[{{ loop.index0 }}] = vbc_{{ hbt.name }}_v
echo vbc_{{ hbt.name }}_v = $&vbc_{{ hbt.name }}_v
{% endfor %}
let vbc_max_v = vecmax(vbc)
echo vbc_max_v = $&vbc_max_v

* collector currents, without the input pair, whose names extraction cannot keep
{% for hbt in hbts if hbt.probed %}
{% if hbt.diode %}
let ic_{{ hbt.name }}_ma = (@q.xdut.x{{ hbt.name }}.qnpn13g2[ic] + @q.xdut.x{{ hbt.name }}.qnpn13g2[ib])*1000
{% else %}
let ic_{{ hbt.name }}_ma = @q.xdut.x{{ hbt.name }}.qnpn13g2[ic]*1000
{% endif %}
echo ic_{{ hbt.name }}_ma = $&ic_{{ hbt.name }}_ma
{% endfor %}

* thin-oxide terminal voltages
let lv = vector({{ lv_pairs|length }})
{% for pair in lv_pairs %}
let lv[{{ loop.index0 }}] = abs({{ pair }})
{% endfor %}
let lv_vmax_v = vecmax(lv)
echo lv_vmax_v = $&lv_vmax_v

* replicas to the outputs' bias
{% for sink in sinks %}
let vds = {{ sink.vds }}
set vds_{{ sink.name }} = "$&vds"
alter vrep_{{ sink.name }}_g dc = {{ sink.vgs }}
alter vrep_{{ sink.name }}_d dc = {{ sink.vds }}
{% endfor %}
op

* saturation margins
let margin = vector({{ sinks|length }})
{% for sink in sinks %}
let margin_{{ sink.name }}_v = $vds_{{ sink.name }} - @n.xrep_{{ sink.name }}.nsg13_lv_nmos[vdss]
let margin[{{ loop.index0 }}] = margin_{{ sink.name }}_v
echo margin_{{ sink.name }}_v = $&margin_{{ sink.name }}_v
{% endfor %}
let sink_margin_min_v = vecmin(margin)
echo sink_margin_min_v = $&sink_margin_min_v
.endc
.end
