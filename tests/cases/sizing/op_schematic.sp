* lna op on the schematic netlist: the figures that the sizing reads from the op bench
vvcc vcc 0 {vdd}
xdut in out vcc 0 lna

.control
op
let idd_ma = -i(vvcc)*1000
echo idd_ma = $&idd_ma

let vce_q1_v = v(xdut.c1) - v(xdut.e1)
let vce_q1b_v = v(xdut.c1) - v(xdut.e1)
let vce_q2_v = v(xdut.c2) - v(xdut.e2)
let vce_q4_v = v(out) - v(xdut.e4)
let vce_q3_v = v(out) - v(xdut.f4)
let vce_max_v = vce_q1_v
if vce_q2_v > vce_max_v
  let vce_max_v = vce_q2_v
end
if vce_q4_v > vce_max_v
  let vce_max_v = vce_q4_v
end
if vce_q3_v > vce_max_v
  let vce_max_v = vce_q3_v
end
echo vce_q1_v = $&vce_q1_v
echo vce_q1b_v = $&vce_q1b_v
echo vce_q2_v = $&vce_q2_v
echo vce_q4_v = $&vce_q4_v
echo vce_q3_v = $&vce_q3_v
echo vce_max_v = $&vce_max_v

let vbc_q1_v = v(in) - v(xdut.c1)
let vbc_q1b_v = v(in) - v(xdut.c1)
let vbc_q2_v = v(xdut.c1) - v(xdut.c2)
let vbc_q4_v = v(xdut.e2) - v(out)
let vbc_max_v = vbc_q1_v
if vbc_q2_v > vbc_max_v
  let vbc_max_v = vbc_q2_v
end
if vbc_q4_v > vbc_max_v
  let vbc_max_v = vbc_q4_v
end
echo vbc_q1_v = $&vbc_q1_v
echo vbc_q1b_v = $&vbc_q1b_v
echo vbc_q2_v = $&vbc_q2_v
echo vbc_q4_v = $&vbc_q4_v
echo vbc_max_v = $&vbc_max_v

let ic_q2_ma = @q.xdut.xq2.qnpn13g2[ic]*1000
let ic_q4_ma = @q.xdut.xq4.qnpn13g2[ic]*1000
* the diode's whole current leaves by its emitter
let ic_q3_ma = -@q.xdut.xq3.qnpn13g2[ie]*1000
echo ic_q2_ma = $&ic_q2_ma
echo ic_q3_ma = $&ic_q3_ma
echo ic_q4_ma = $&ic_q4_ma

* first unit of each output, read directly, which only the schematic netlist allows
let margin_ms1_v = v(xdut.e1b) - @n.xdut.xms1_1.nsg13_lv_nmos[vdss]
let margin_ms4_v = v(xdut.e4b) - @n.xdut.xms4_1.nsg13_lv_nmos[vdss]
let margin_mf4_v = v(xdut.f4) - @n.xdut.xmf4_1.nsg13_lv_nmos[vdss]
let sink_margin_min_v = margin_ms1_v
if margin_ms4_v < sink_margin_min_v
  let sink_margin_min_v = margin_ms4_v
end
if margin_mf4_v < sink_margin_min_v
  let sink_margin_min_v = margin_mf4_v
end
echo margin_ms1_v = $&margin_ms1_v
echo margin_ms4_v = $&margin_ms4_v
echo margin_mf4_v = $&margin_mf4_v
echo sink_margin_min_v = $&sink_margin_min_v

let lv = vector(8)
let lv[0] = abs(v(xdut.e1b))
let lv[1] = abs(v(xdut.g1))
let lv[2] = abs(v(xdut.e1b) - v(xdut.g1))
let lv[3] = abs(v(xdut.e4b))
let lv[4] = abs(v(xdut.g4))
let lv[5] = abs(v(xdut.e4b) - v(xdut.g4))
let lv[6] = abs(v(xdut.f4))
let lv[7] = abs(v(xdut.f4) - v(xdut.g4))
let lv_vmax_v = vecmax(lv)
echo lv_vmax_v = $&lv_vmax_v
.endc
.end
