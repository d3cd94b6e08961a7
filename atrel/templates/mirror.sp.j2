{% if amps is none %}
* lna mirror: current of the stage 1 reference feed {{ feed_name }} at the typical corner
{% else %}
* lna mirror: Q1's emitter current over temperature, with an ideal {{ amps }} A in place of {{ feed_name }}
{% endif %}
vvcc vcc 0 {{ vdd }}
xdut in out vcc 0 lna

.control
{% if amps is none %}
op
let feed_a = i(v.xdut.v{{ feed }}_sense)
echo feed_a = $&feed_a
{% else %}
save{% for name in pair %} @q.xdut.x{{ name }}.qnpn13g2[ie]{% endfor %}

dc temp {{ first }} {{ last }} {{ step }}
let ie = -({% for name in pair %}@q.xdut.x{{ name }}.qnpn13g2[ie]{{ " + " if not loop.last }}{% endfor %})
wrdata {{ data }} ie
let mirror_points = length(ie)
echo mirror_points = $&mirror_points
{% endif %}
.endc
.end
