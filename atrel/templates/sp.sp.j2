{% if package %}
{% set board = "board" %}
* lna {{ name }}: s-parameters, noise figure and stability in a package, 0.1 GHz to 30 GHz
* band figures over {{ band.low_ghz }} GHz to {{ band.high_ghz }} GHz
* {{ generated }}
* ngspice reads every node named GND as node 0, the block's own ground port too, so node 0 is the
* down-bonded paddle here and the supply and both ports return to a board ground of their own
vvcc vcc {{ board }} {vdd}
lvcc vcc vcc_pad {{ package.vcc }}
lgnd {{ board }} 0 {{ package.gnd }}
xdut in out vcc_pad 0 lna
{% else %}
{% set board = "0" %}
* lna {{ name }}: s-parameters, noise figure and stability, 0.1 GHz to 30 GHz
* band figures over {{ band.low_ghz }} GHz to {{ band.high_ghz }} GHz
* {{ generated }}
vvcc vcc 0 {vdd}
xdut in out vcc 0 lna
{% endif %}
* blocks large enough to stay out of the ports down to 0.1 GHz
cin pin in 1u
cout out pout 1u
vp1 pin {{ board }} dc 0 ac 1 portnum 1 z0 {{ rs }}
vp2 pout {{ board }} dc 0 ac 0 portnum 2 z0 {{ rl }}
* circuit temperature, for the noise figure against a 290 K source
btemp tcel 0 v=temper
rtemp tcel 0 1meg

.control
op
let kelvin = v(tcel) + 273.15
set kelvin = "$&kelvin"
sp lin {{ points }} {{ f_start }} {{ f_stop }} 1
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let s22 = db(s_2_2)

* ngspice refers NF to a source at the circuit temperature
let nf290 = 10*log10(1 + (10^(real(nf)/10) - 1)*$kelvin/290)

* edwards-sinsky mu
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))

{% for band, (low, high) in bands.items() %}
meas sp s21_min{{ band }}_db min s21 from={{ low }} to={{ high }}
meas sp s21_max{{ band }}_db max s21 from={{ low }} to={{ high }}
meas sp s11_max{{ band }}_db max s11 from={{ low }} to={{ high }}
meas sp s22_max{{ band }}_db max s22 from={{ low }} to={{ high }}
meas sp nf_max{{ band }}_db max nf290 from={{ low }} to={{ high }}
let flatness{{ band }}_db = s21_max{{ band }}_db - s21_min{{ band }}_db
echo flatness{{ band }}_db = $&flatness{{ band }}_db
{% endfor %}
meas sp nf_2g_db find nf290 at=2e9
meas sp s21_2g_db find s21 at=2e9
meas sp mu_min min mu from={{ f_start }} to={{ f_stop }}

* band sweep, edge to edge
* a second sp opens a plot of its own, so the responses are taken again there
* every meas spans the whole plot, because ngspice can step to a band edge a hair outside the band
sp lin {{ band.points }} {{ band.low }} {{ band.high }} 1
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let s22 = db(s_2_2)
let nf290 = 10*log10(1 + (10^(real(nf)/10) - 1)*$kelvin/290)
meas sp s21_min_db min s21
meas sp s21_max_db max s21
meas sp s11_max_db max s11
meas sp s22_max_db max s22
meas sp nf_max_db max nf290
let flatness_db = s21_max_db - s21_min_db
echo flatness_db = $&flatness_db
meas sp s21_p1db_db find s21 at={{ p1db_hz }}
.endc
.end
