# layout test input: design/lna/sizes.toml with other nx, every rppd length times 1.5, a narrower R2a and R6a,
# C2 in 6 units of the largest MIM the kit allows (75 x 75 um) and C3 in 4

[Q1]
nx = 6

[Q1b]
nx = 9

[R2a]
ohms = 6.366
w_um = 60.0
l_um = 1.2

[R1]
ohms = 210.261
w_um = 4.0
l_um = 2.97

[Q2]
nx = 3

[Rc2]
ohms = 195.855
w_um = 10.0
l_um = 7.268

[Cc2]
w_um = 20.0
l_um = 20.0
units = 1

[R4]
ohms = 3916.466
w_um = 2.0
l_um = 29.947

[R3]
ohms = 685.389
w_um = 2.0
l_um = 5.018

[Rinj]
ohms = 2187.193
w_um = 2.0
l_um = 16.605

[Q4]
nx = 7

[R6a]
ohms = 24.578
w_um = 24.0
l_um = 2.0

[R7]
ohms = 153.796
w_um = 4.0
l_um = 2.1

[Q3]
nx = 1

[R5]
ohms = 641.580
w_um = 2.0
l_um = 4.68

[Rpd]
ohms = 448.200
w_um = 2.0
l_um = 3.188

[Qs1]
nx = 4

[Rs1]
ohms = 110.106
w_um = 10.0
l_um = 3.968

[C2]
w_um = 75.0
l_um = 75.0
units = 6

[Qs4]
nx = 9

[Rs4]
ohms = 13.533
w_um = 20.0
l_um = 0.772

[C3]
w_um = 75.0
l_um = 75.0
units = 4

[Rq]
ohms = 66.177
w_um = 4.0
l_um = 0.75

[Cq]
w_um = 30.0
l_um = 30.0
units = 1

[Rref]
ohms = 9094.821
w_um = 2.0
l_um = 69.9

[Qref]
nx = 2

[Rsref]
ohms = 1103.255
w_um = 2.0
l_um = 8.242
