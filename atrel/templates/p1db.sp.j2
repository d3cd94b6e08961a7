* lna p1db: one transient at {{ f_ghz }} GHz, source amplitude rising in {{ step_db }} dB steps
* {{ generated }}
vvcc vcc 0 {vdd}
xdut in out vcc 0 lna
cin pin in {{ block }}
cout out pout {{ block }}
rload pout 0 {{ rl }}
rsource emf pin {{ rs }}
* emf amplitude from the staircase, one step every {{ step_ns }} ns
vamp amp 0 pwl({{ staircase }})
bemf emf 0 v=v(amp)*sin(2*3.141592653589793*{{ f_hz }}*time)

.control
tran {{ t_step }} {{ t_stop }}

* collector-emitter voltages, one HBT of the input pair
{% for hbt in hbts %}
let vce_{{ hbt.name }} = {{ hbt.vce }}
{% endfor %}

linearize {{ columns }}
wrdata p1db.dat {{ columns }}
echo p1db_points = {{ steps }}
.endc
.end
