{#- pin offsets of the kit symbols at rotation 0, in the kit's pin order -#}
{%- set PINS = {
  "npn13G2": [(20, -30, "up"), (-20, 0, "left"), (20, 30, "down"), (20, 0, "right")],
  "rppd": [(0, -30, "up"), (0, 30, "down")],
  "cap_cmim": [(0, -30, "up"), (0, 30, "down")],
  "sg13_lv_nmos": [(20, -30, "up"), (-20, 0, "left"), (20, 30, "down"), (20, 0, "right")],
} -%}
{#- wire stub from the pin outward, then a label whose text points away from the device -#}
{%- set STUB = {"up": (0, -20, 1, 0), "down": (0, 20, 3, 0), "left": (-20, 0, 0, 0), "right": (60, 0, 0, 1)} -%}
{%- macro label(instance, index, x, y, side, net) -%}
{%- set dx, dy, rotation, flip = STUB[side] -%}
N {{ x }} {{ y }} {{ x + dx }} {{ y + dy }} {lab={{ net }}}
C {devices/lab_pin.sym} {{ x + dx }} {{ y + dy }} {{ rotation }} {{ flip }} {name=l_{{ instance.name }}_{{ index }} sig_type=std_logic lab={{ net }}}
{% endmacro -%}
v {xschem version=3.4.7 file_version=1.2
* {{ generated }}
}
G {}
K {}
V {}
S {}
E {}
T {{ '{' }}{{ generated }}} {{ title_x }} {{ title_y }} 0 0 0.3 0.3 {}
{% for section in sections -%}
T {{ '{' }}{{ section.title }}} {{ section.x }} {{ section.y }} 0 0 0.5 0.5 {}
{% endfor -%}
{% for port in ports -%}
C {devices/{{ port.symbol }}.sym} {{ port.x }} {{ port.y }} 0 0 {name=p{{ loop.index }} lab={{ port.name }}}
{% endfor -%}
{% for instance in instances -%}
C {sg13g2_pr/{{ instance.kind }}.sym} {{ instance.x }} {{ instance.y }} 0 0 {name={{ instance.name }}
{%- for key, value in instance.properties %} {{ key }}={{ value }}{% endfor %}}
{% for dx, dy, side in PINS[instance.kind] -%}
{{ label(instance, loop.index, instance.x + dx, instance.y + dy, side, instance.nets[loop.index0]) }}
{%- endfor %}
{%- endfor -%}
