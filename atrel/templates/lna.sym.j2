v {xschem version=3.4.7 file_version=1.2
* {{ generated }}
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 {{ -half_width }} {{ -half_height }} {{ half_width }} {{ -half_height }} {}
L 4 {{ half_width }} {{ -half_height }} {{ half_width }} {{ half_height }} {}
L 4 {{ half_width }} {{ half_height }} {{ -half_width }} {{ half_height }} {}
L 4 {{ -half_width }} {{ half_height }} {{ -half_width }} {{ -half_height }} {}
{% for pin in pins -%}
L 4 {{ pin.x }} {{ pin.y }} {{ pin.inner_x }} {{ pin.inner_y }} {}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }} sim_pinnumber={{ loop.index }}}
T {{ '{' }}{{ pin.name }}} {{ pin.text_x }} {{ pin.text_y }} 0 {{ pin.text_flip }} 0.2 0.2 {{ '{' }}{{ pin.text_align }}}
{% endfor -%}
T {@symname} 0 12 0 0 0.25 0.25 {hcenter=true}
T {@name} {{ half_width + 5 }} {{ -half_height - 20 }} 0 0 0.2 0.2 {}
