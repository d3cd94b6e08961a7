# provisional device list of bgr for the layout tests, until the circuit's own sizes file exists;
# the netlist bgr_provisional.spice beside it holds the same devices

[QA]
kind = "npn13G2"
pins = ["na", "na", "GND", "GND"]
nx = 1
units = 12

[QB]
kind = "npn13G2"
pins = ["nq", "nq", "GND", "GND"]
nx = 1
units = 96

[QD]
kind = "npn13G2"
pins = ["GND", "GND", "GND", "GND"]
nx = 1
units = 46

[Ra]
kind = "rppd"
pins = ["nb", "nq", "GND"]
w_um = 2.0
l_um = 16.0

[Rb1]
kind = "rppd"
pins = ["na", "GND", "GND"]
w_um = 1.0
l_um = 24.0

[Rb2]
kind = "rppd"
pins = ["nb", "GND", "GND"]
w_um = 1.0
l_um = 24.0

[Rout]
kind = "rppd"
pins = ["VREF", "GND", "GND"]
w_um = 2.0
l_um = 36.0

[MPA]
kind = "sg13_hv_pmos"
pins = ["na", "pg", "VCC", "VCC"]
w_um = 4.0
l_um = 2.0
ng = 2
units = 2

[MPB]
kind = "sg13_hv_pmos"
pins = ["nb", "pg", "VCC", "VCC"]
w_um = 4.0
l_um = 2.0
ng = 2
units = 2

[MPR]
kind = "sg13_hv_pmos"
pins = ["VREF", "pg", "VCC", "VCC"]
w_um = 4.0
l_um = 2.0
ng = 2
units = 2

[MPI]
kind = "sg13_hv_pmos"
pins = ["IBIAS", "pg", "VCC", "VCC"]
w_um = 4.0
l_um = 2.0
ng = 2
units = 2

[MPC]
kind = "sg13_hv_pmos"
pins = ["vcas", "pg", "VCC", "VCC"]
w_um = 4.0
l_um = 2.0
ng = 2
units = 1

[M1]
kind = "sg13_lv_nmos"
pins = ["x1", "na", "tail", "GND"]
w_um = 5.0
l_um = 4.0
ng = 1
units = 4

[M2]
kind = "sg13_lv_nmos"
pins = ["x2", "nb", "tail", "GND"]
w_um = 5.0
l_um = 4.0
ng = 1
units = 4

[MC1]
kind = "sg13_hv_nmos"
pins = ["y1", "vcas", "x1", "GND"]
w_um = 4.0
l_um = 1.0
ng = 1
units = 2

[MC2]
kind = "sg13_hv_nmos"
pins = ["pg", "vcas", "x2", "GND"]
w_um = 4.0
l_um = 1.0
ng = 1
units = 2

[MT]
kind = "sg13_hv_nmos"
pins = ["tail", "vcas", "GND", "GND"]
w_um = 4.0
l_um = 2.0
ng = 2
units = 1

[MB]
kind = "sg13_hv_nmos"
pins = ["vcas", "vcas", "GND", "GND"]
w_um = 4.0
l_um = 2.0
ng = 2
units = 1

[ML1]
kind = "sg13_hv_pmos"
pins = ["y1", "y1", "VCC", "VCC"]
w_um = 4.0
l_um = 2.0
ng = 1
units = 2

[ML2]
kind = "sg13_hv_pmos"
pins = ["pg", "y1", "VCC", "VCC"]
w_um = 4.0
l_um = 2.0
ng = 1
units = 2

[MS1]
kind = "sg13_hv_pmos"
pins = ["su", "GND", "VCC", "VCC"]
w_um = 1.0
l_um = 8.0
ng = 1
units = 1

[MS2]
kind = "sg13_hv_nmos"
pins = ["su", "na", "GND", "GND"]
w_um = 2.0
l_um = 1.0
ng = 1
units = 1

[MS3]
kind = "sg13_hv_nmos"
pins = ["pg", "su", "GND", "GND"]
w_um = 2.0
l_um = 1.0
ng = 1
units = 1

[Cc]
kind = "cap_cmim"
pins = ["pg", "VCC"]
w_um = 20.0
l_um = 20.0
units = 1
