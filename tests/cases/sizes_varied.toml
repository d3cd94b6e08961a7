# layout test input: design/lna/sizes.toml with other nx, every rppd length times 1.5, C2 in 6 units, cap units cut to 75 um

[Q1]
nx = 6

[Q2]
nx = 3

[Q3]
nx = 1

[Q4]
nx = 10

[Qs1]
nx = 4

[Qs4]
nx = 9

[Qref]
nx = 2

[R1]
ohms = 156.3
w_um = 4.0
l_um = 2.138

[R2a]
ohms = 10.8
w_um = 30.0
l_um = 0.981

[R3]
ohms = 612.4
w_um = 2.0
l_um = 4.455

[R4]
ohms = 1332.5
w_um = 2.0
l_um = 10.011

[R5]
ohms = 432.5
w_um = 2.0
l_um = 3.067

[R6a]
ohms = 10.8
w_um = 30.0
l_um = 0.981

[R7]
ohms = 126.2
w_um = 4.0
l_um = 1.675

[Rc2]
ohms = 66.2
w_um = 4.0
l_um = 0.75

[Rpd]
ohms = 882.4
w_um = 2.0
l_um = 6.538

[Rinj]
ohms = 1032.6
w_um = 2.0
l_um = 7.697

[Rq]
ohms = 66.3
w_um = 4.0
l_um = 0.752

[Rref]
ohms = 2232.6
w_um = 2.0
l_um = 16.955

[Rsref]
ohms = 222.4
w_um = 2.0
l_um = 1.446

[Rs1]
ohms = 66.2
w_um = 4.0
l_um = 0.75

[Rs4]
ohms = 66.2
w_um = 4.0
l_um = 0.75

[C2]
w_um = 75.0
l_um = 75.0
units = 6

[C3]
w_um = 75.0
l_um = 75.0
units = 4

[Cq]
w_um = 30.0
l_um = 30.0
units = 1

[Cc2]
w_um = 20.0
l_um = 20.0
units = 1
